# Tests of the set-up's Python checks (scripts/setup.sh) and of the Makefile's refusal to sign off
# nothing. setup.sh meets a stand-in python3 and apt-get (tests/cases/setup/, first on PATH, installing
# nothing): a Python under 3.11 and a garbled version stop it, naming 3.11; a module missing from a
# Python of its own is asked of pip (Pillow by its pip name), from the system's of apt (python3-numpy,
# python3-pil), and one still missing after that stops it; with numpy, matplotlib and PIL there it goes
# on to the tools' check. The Makefile's
# signoff target fails, saying so, in a copy of the tree with no configuration in signoff/ (empty, or
# a limits file alone), and passes its check with one.
set here [file dirname [file normalize [info script]]]
set root [file normalize [file join $here ..]]
source [file join $here check.tcl]
set stubs [file join $here cases setup]
set tmp [file join $root build test_setup]
file delete -force $tmp
file mkdir $tmp
set log [file join $tmp calls.log]

# setup VERSION HAS MANAGED: {status output calls} of scripts/setup.sh with the stand-ins
proc setup {version has managed} {
    global stubs tmp log root env
    file delete -force $log
    set st [catch {exec env PATH=$stubs:$env(PATH) HOME=$tmp STUB_LOG=$log STUB_VERSION=$version \
        STUB_HAS=$has STUB_MANAGED=$managed bash [file join $root scripts setup.sh] 2>@1} out]
    set calls ""
    if {[file exists $log]} { set f [open $log]; set calls [read $f]; close $f }
    return [list $st $out $calls]
}

lassign [setup 3.10 {numpy matplotlib PIL} 0] st out calls
check "Python 3.10 stops the set-up, naming 3.11" [expr {$st != 0 && [string match "*Python '3.10'*3.11 or later*" $out]}]
check "nothing is installed for it" [expr {![string match "*pip*" $calls] && ![string match "*apt-get*" $calls]}]
lassign [setup 2.7 {numpy matplotlib} 0] st out calls
check "Python 2.7 stops it" [expr {$st != 0 && [string match "*3.11 or later*" $out]}]
lassign [setup "Python three" {numpy matplotlib} 0] st out calls
check "a garbled version stops it" [expr {$st != 0 && [string match "*3.11 or later*" $out]}]
lassign [setup 3.9 {numpy matplotlib} 0] st out calls
check "3.9 stops it (a minor version read as a number, not as text: 3.9 < 3.11)" [expr {$st != 0}]

lassign [setup 3.12 {matplotlib} 0] st out calls
check "numpy missing from a Python of its own: pip install numpy is asked" [string match "*python3 -m pip install -q numpy*" $calls]
check "and, still missing, it stops the set-up, naming numpy" [expr {$st != 0 && [string match "*still can't import numpy*" $out]}]
check "apt is not asked for that Python" [expr {![string match "*apt-get*" $calls]}]
lassign [setup 3.13 {matplotlib} 1] st out calls
check "numpy missing from the system's Python: apt-get install python3-numpy" [string match "*apt-get install -y -q python3-numpy*" $calls]
check "pip is not asked to change the system's Python" [expr {![string match "*pip*" $calls]}]
check "and, still missing, it stops the set-up" [expr {$st != 0 && [string match "*still can't import numpy*" $out]}]
lassign [setup 3.12 {numpy} 0] st out calls
check "matplotlib missing: pip install matplotlib, then it stops" [expr {[string match "*pip install -q matplotlib*" $calls] && $st != 0 && [string match "*still can't import matplotlib*" $out]}]
lassign [setup 3.12 {numpy matplotlib} 0] st out calls
check "PIL missing: pip install pillow (its pip name), then it stops" [expr {[string match "*pip install -q pillow*" $calls] && $st != 0 && [string match "*still can't import PIL*" $out]}]
lassign [setup 3.13 {numpy matplotlib} 1] st out calls
check "PIL missing from the system's Python: apt-get install python3-pil" [string match "*apt-get install -y -q python3-pil*" $calls]
lassign [setup 3.11 {numpy matplotlib PIL} 0] st out calls
check "Python 3.11 with numpy, matplotlib and PIL: nothing installed" [expr {![string match "*pip*" $calls] && ![string match "*apt-get*" $calls]}]
check "and the set-up goes on past Python (its tools' check: done, or a tool named as missing)" [expr {[string match "*setup: done*" $out] || [string match "*setup: * is missing*" $out]}]

# the signoff target in a copy of the Makefile: no configuration is a failure that says so
proc make_in {dir} {
    set st [catch {exec make -s -C $dir signoff-configs 2>@1} out]
    return [list $st $out]
}
set tree [file join $tmp tree]
file mkdir [file join $tree signoff]
file copy [file join $root Makefile] [file join $tree Makefile]
lassign [make_in $tree] st out
check "make signoff with signoff/ empty fails, saying so" [expr {$st != 0 && [string match "*holds no configuration*" $out]}]
set f [open [file join $tree signoff x.limits.toml] w]; puts $f "kind = \"models\""; close $f
lassign [make_in $tree] st out
check "a limits file alone is no configuration" [expr {$st != 0 && [string match "*holds no configuration*" $out]}]
set f [open [file join $tree signoff x.toml] w]; puts $f "include = \"signoff/x.limits.toml\""; close $f
lassign [make_in $tree] st out
check "with signoff/x.toml the check passes" [expr {$st == 0}]
if {$st} { puts $out }

file delete -force $tmp
puts "$passed passed, $failed failed"
