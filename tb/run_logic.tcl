#!/usr/bin/env tclsh
# The logic's bench (command bench `logic` of signoff/avrin.toml): compiles and runs, in Icarus,
#   first, the loop model's filter and pump numbers against cells/loop_filter.sch and
#      model/bhv_charge_pump.sp (a difference stops the bench);
#   0. tb/model_test.sv, the loop model's own tests on known answers (model_test_failures must be 0:
#      a model that fails them cannot judge the logic, and the bench stops there);
#   1. tb/tb_logic.sv, the self-checking bench of avrin_ctrl around the loop model (tb/loop_model.sv
#      and its oscillator tables tb/osc_<corner>.svh), which prints `failures = N` and `cases = N`;
#   2. tb/reset_test.sv, the reset test, which prints `reset_unknowns = N`;
# and prints those three figures, as the limits name them (logic.failures, logic.cases,
# logic.reset_unknowns), and the bench's own run time (logic_cpu_s, this process and its children).
#
# It works in $SIGNOFF_DIR when that is set (signoff runs it from the project's root), else in
# build/logic/ under the project's root. Each step's command line and output go to a log there
# (model_test.log, tb_logic.log, reset_test.log). Exit status: 0 when every step compiled and ran and printed its
# figures (whatever their values); 1 when a file is missing, a compile or a run fails (a non-zero
# exit, a $fatal) or a figure is missing or garbled. A missing reset test is a failure, never a zero.
set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set dir [file normalize $env(SIGNOFF_DIR)]
} else {
    set dir [file join $root build logic]
}
file mkdir $dir
cd $root

set failed 0
proc problem {msg} {
    global failed
    puts "logic bench: $msg"
    set failed 1
}

# Run a command, its output to LOG; returns {ok output}.
proc run {log args} {
    set fh [open $log a]
    puts $fh "\$ [join $args { }]"
    set ok [expr {![catch {exec {*}$args 2>@1} out opts]}]
    if {!$ok && [dict get $opts -errorcode] eq "NONE"} { set ok 1 }   ;# output on stderr only
    puts $fh $out
    close $fh
    return [list $ok $out]
}

# The figure NAME from a run's output: the last line `NAME = <integer>`; "" if none.
proc figure {out name} {
    set value ""
    foreach line [split $out \n] {
        if {[regexp "^${name} = (-?\[0-9\]+)\\s*\$" [string trim $line] -> v]} { set value $v }
    }
    return $value
}

set rtl [lsort [glob -nocomplain [file join rtl *.sv]]]
if {[llength $rtl] == 0} { problem "no rtl/*.sv" }
if {![file readable rtl/avrin_params.svh]} { problem "rtl/avrin_params.svh is missing" }

set t0 [clock milliseconds]

# ---- the model's numbers against their sources ----
# The loop model states the filter's values and the pump's current as numbers (tb/loop_model.sv);
# they must still be the schematic's (cells/loop_filter.sch) and the behavioural pump's
# (model/bhv_charge_pump.sp), or the bench would judge the logic around another loop.
proc spice_number {text} {
    set mult {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^([0-9.]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkgt])?$} $text -> num suf]} { return "" }
    if {$suf eq ""} { return $num }
    return [expr {$num * [dict get $mult [string tolower $suf]]}]
}
proc model_param {text name} {
    set pat [format {localparam real %s\s*=\s*([0-9.eE+-]+);} $name]
    if {[regexp $pat $text -> v]} { return $v }
    return ""
}
if {[file readable tb/loop_model.sv] && [file readable cells/loop_filter.sch] && [file readable model/bhv_charge_pump.sp]} {
    set fh [open tb/loop_model.sv]; set mtext [read $fh]; close $fh
    set fh [open cells/loop_filter.sch]; set stext [read $fh]; close $fh
    foreach name {R1 C1 C2 R3 C3 R4} {
        set want ""
        set pat [format {name=%s value="\\\{([0-9.a-zA-Z]+)\*[rc]scale\\\}"} $name]
        if {[regexp $pat $stext -> v]} { set want [spice_number $v] }
        set have [model_param $mtext $name]
        if {$want eq "" || $have eq ""} {
            problem "$name: not found in cells/loop_filter.sch or tb/loop_model.sv"
        } elseif {abs($have - $want) > 1e-9 * abs($want)} {
            problem "$name is $want in cells/loop_filter.sch but $have in tb/loop_model.sv"
        }
    }
    set fh [open model/bhv_charge_pump.sp]; set ptext [read $fh]; close $fh
    set want ""
    if {[regexp -line {^\.subckt bhv_charge_pump .* icp=([0-9.a-zA-Z]+)} $ptext -> v]} { set want [spice_number $v] }
    set have [model_param $mtext ICP]
    if {$want eq "" || $have eq ""} {
        problem "icp: not found in model/bhv_charge_pump.sp or tb/loop_model.sv"
    } elseif {abs($have - $want) > 1e-9 * abs($want)} {
        problem "icp is $want in model/bhv_charge_pump.sp but $have in tb/loop_model.sv"
    }
} else {
    problem "tb/loop_model.sv, cells/loop_filter.sch or model/bhv_charge_pump.sp is missing"
}

# ---- 0. the model's own tests ----
set log [file join $dir model_test.log]
file delete $log
foreach f {tb/model_test.sv tb/loop_model.sv tb/osc_tt.svh tb/osc_ss_hot.svh tb/osc_ff_cold.svh} {
    if {![file readable $f]} { problem "$f is missing" }
}
if {!$failed} {
    set vvp [file join $dir model_test.vvp]
    lassign [run $log iverilog -g2012 -I tb -s model_test -o $vvp tb/model_test.sv tb/loop_model.sv] ok out
    if {!$ok || ![file exists $vvp]} {
        problem "model_test did not compile (see $log):\n$out"
    } else {
        lassign [run $log vvp -n $vvp] ok out
        set v [figure $out model_test_failures]
        set n [figure $out model_test_checks]
        if {!$ok} { problem "model_test stopped with an error (see $log)" }
        if {$v eq "" || $n eq ""} {
            problem "model_test printed no model_test_failures or model_test_checks (see $log)"
        } else {
            puts "model_test_failures = $v"
            puts "model_test_checks = $n"
            if {$v != 0} {
                foreach line [split $out \n] { if {[string match "  FAIL *" $line]} { puts $line } }
                problem "the loop model fails $v of its own $n checks: the bench cannot judge the logic"
            }
        }
    }
}

# ---- 1. the cases bench ----
set figs [dict create]
set log [file join $dir tb_logic.log]
file delete $log
set sources [list tb/tb_logic.sv tb/loop_model.sv]
foreach f [concat $sources [list tb/osc_tt.svh tb/osc_ss_hot.svh tb/osc_ff_cold.svh]] {
    if {![file readable $f]} { problem "$f is missing" }
}
if {!$failed} {
    set vvp [file join $dir tb_logic.vvp]
    lassign [run $log iverilog -g2012 -I rtl -I tb -s tb_logic -o $vvp {*}$sources {*}$rtl] ok out
    if {!$ok || ![file exists $vvp]} {
        problem "tb_logic did not compile (see $log):\n$out"
    } else {
        lassign [run $log vvp -n $vvp] ok out
        foreach line [split $out \n] {
            if {[string match "case *" $line] || [string match "  FAIL *" $line]} { puts $line }
        }
        if {!$ok} { problem "tb_logic stopped with an error (see $log)" }
        if {![regexp -line {\$finish called} $out]} { problem "tb_logic did not reach its end (see $log)" }
        foreach name {failures cases} {
            set v [figure $out $name]
            if {$v eq ""} { problem "tb_logic printed no $name" } else { dict set figs $name $v }
        }
        # the case lines must agree with the figures
        if {[dict exists $figs cases]} {
            set n [regexp -all -line {^case \S+: (pass|FAIL)} $out]
            if {$n != [dict get $figs cases]} { problem "tb_logic printed $n case lines for cases = [dict get $figs cases]" }
        }
    }
}

# ---- 2. the reset test ----
set log [file join $dir reset_test.log]
file delete $log
if {![file readable tb/reset_test.sv]} {
    problem "tb/reset_test.sv is missing: no reset test was run"
} elseif {[llength $rtl] > 0} {
    set vvp [file join $dir reset_test.vvp]
    lassign [run $log iverilog -g2012 -I rtl -s reset_test -o $vvp tb/reset_test.sv {*}$rtl] ok out
    if {!$ok || ![file exists $vvp]} {
        problem "reset_test did not compile (see $log):\n$out"
    } else {
        lassign [run $log vvp -n $vvp] ok out
        if {!$ok} { problem "reset_test stopped with an error (see $log)" }
        set v [figure $out reset_unknowns]
        if {$v eq ""} { problem "reset_test printed no reset_unknowns" } else { dict set figs reset_unknowns $v }
    }
}

# ---- figures ----
foreach name {failures cases reset_unknowns} {
    if {[dict exists $figs $name]} { puts "$name = [dict get $figs $name]" }
}
set cpu 0.0
if {![catch {exec sh -c {cat /proc/$PPID/stat} } stat]} {
    # utime stime cutime cstime of this tclsh (fields 14-17), in clock ticks
    set f [lrange [split [string range $stat [expr {[string last ")" $stat] + 2}] end]] 11 14]
    set ticks 0
    foreach x $f { incr ticks $x }
    set hz 100
    catch { set hz [exec getconf CLK_TCK] }
    set cpu [expr {double($ticks) / $hz}]
}
puts [format "logic_cpu_s = %.1f" $cpu]
puts [format "logic_wall_s = %.1f" [expr {([clock milliseconds] - $t0) / 1000.0}]]
exit $failed
