# Running ngspice from the benches' Tcl: one batch run, one thread, its log read for every sign of
# failure. ngspice can abort and still exit 0 (known here), so the log decides, not only the exit code.
#
#   ::avrin::ng::run DECK LOG ?MAYFAIL?  -> dict of the figures that the run printed as "name = number",
#                                        and analysis_s, ngspice's CPU time of the analysis
#   ::avrin::ng::env            -> the corner as the sign-off gives it (SIGNOFF_* variables), as a dict
#
# Every ngspice run of every bench (batch, in steps, or in the background) holds one of the machine's
# slots while it runs (::avrin::ng::slotted, below): never more ngspice processes at once than the
# machine has cores, however many benches the sign-off starts side by side; and every bench's own
# pool of child processes (::avrin::ng::pool) runs at most that many at once (::avrin::ng::workers).
namespace eval ::avrin::ng {
    # Lines that make a run's results worthless.
    variable fatal {^\s*(Error|ERROR|Fatal|FATAL)\M|error:|simulation\(s\) aborted|Timestep too small|doAnalyses|no such vector|Unable to open|cannot open|is not a valid|Too (few|many) parameters|Undefined parameter|singular matrix}
}

proc ::avrin::ng::env {} {
    set corner {}
    foreach {key name} {header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR vdd SIGNOFF_VDD corner SIGNOFF_CORNER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set: run this bench through the sign-off (signoff sim signoff/avrin.toml BENCH --corner tt)"
        }
        dict set corner $key $::env($name)
    }
    foreach key {header netlist} {
        if {![file readable [dict get $corner $key]]} { error "[dict get $corner $key] can't be read" }
    }
    return $corner
}

# Run one deck; return {name value ...} of its printed figures. A failed measure ("failed" in place of a
# number) is an error unless the name is in MAYFAIL.
proc ::avrin::ng::run {deck log {mayfail {}}} {
    variable fatal
    set status [catch {exec {*}[slotted [list ngspice -b $deck]] >& $log} message]
    if {![file exists $log]} { error "ngspice left no log for $deck: $message" }
    set fh [open $log]; set text [read $fh]; close $fh
    # A failed measure names itself twice: "Error: measure NAME ..." and ".meas tran NAME ... failed!".
    set failed {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*Error:\s*measure\s+(\S+)} $line -> name]
            || [regexp -nocase {^\s*\.meas\w*\s+\w+\s+(\S+).*failed!\s*$} $line -> name]} {
            lappend failed [string tolower $name]
            continue
        }
        if {[regexp $fatal $line]} { error "ngspice failed on [file tail $deck]: [string trim $line] (see $log)" }
    }
    foreach name [lsort -unique $failed] {
        if {$name ni $mayfail} { error "the measure $name failed in [file tail $deck] (see $log)" }
    }
    if {$status && ![regexp {^\s*$} $message] && ![string match "*child process exited abnormally*" $message]} {
        error "ngspice did not run on [file tail $deck]: $message"
    }
    if {$status} { error "ngspice exited non-zero on [file tail $deck] (see $log)" }
    # ngspice prints its row count only when an analysis ran to its end.
    if {![regexp {(?m)^\s*No\. of Data Rows\s*:\s*[1-9]} $text]} { error "ngspice ran no analysis to its end on [file tail $deck] (see $log)" }
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            if {[string is double -strict $value]} { dict set figures [string tolower $name] $value }
        }
    }
    # ngspice's own CPU time of the analysis, for planning CI's budget.
    if {[regexp {(?m)^\s*Total analysis time \(seconds\)\s*=\s*(\S+)} $text -> seconds]} { dict set figures analysis_s $seconds }
    return $figures
}

# CPU seconds of this process and of the children it has waited for (ngspice runs), from Linux's
# /proc/self/stat (utime, stime, cutime, cstime in clock ticks).
proc ::avrin::ng::cpu_s {} {
    return [tcl::mathop::+ {*}[cpu_parts]]
}

# {OWN CHILDREN}: CPU seconds of this process (utime + stime) and of the children it has waited for
# (cutime + cstime: each ngspice run, batch or pipe mode, once it has ended), from TEXT, a
# /proc/PID/stat line (this process's own when empty), at TCK clock ticks a second (getconf CLK_TCK's,
# read once, when empty). A child's CPU is measured from outside it: the kernel's count, which a pipe-mode
# ngspice run, printing no statistics, has too. Refused: a line that is not a stat line.
namespace eval ::avrin::ng { variable clk_tck "" }
proc ::avrin::ng::cpu_parts {{text ""} {tck ""}} {
    variable clk_tck
    if {$text eq ""} { set fh [open /proc/self/stat]; set text [read $fh]; close $fh }
    if {$tck eq ""} {
        if {$clk_tck eq ""} { set clk_tck [exec getconf CLK_TCK] }
        set tck $clk_tck
    }
    if {![string is integer -strict $tck] || $tck < 1} { error "ng: cpu_parts: '$tck' is not a count of clock ticks a second" }
    set at [string last ")" $text]
    set fields [expr {$at < 0 ? {} : [regexp -all -inline {\S+} [string range $text [expr {$at + 1}] end]]}]
    if {[llength $fields] < 15} { error "ng: cpu_parts: '[string range $text 0 60]' is not a /proc stat line" }
    foreach i {11 12 13 14} {
        if {![string is integer -strict [lindex $fields $i]] || [lindex $fields $i] < 0} { error "ng: cpu_parts: field [expr {$i + 3}] '[lindex $fields $i]' of the stat line is not a count of ticks" }
    }
    return [list [expr {double([lindex $fields 11] + [lindex $fields 12]) / $tck}] [expr {double([lindex $fields 13] + [lindex $fields 14]) / $tck}]]
}

# ---- a transient run in steps: the bench stops it, reads its waveforms and resumes it ----
# ngspice in pipe mode (-p) reads one command a line from the bench. A breakpoint (stop when time > T)
# halts the transient at T; `resume` goes on from there with the same state, so the run in steps is
# the same run as one in a piece. Everything ngspice prints goes to the log and is checked for the same
# signs of failure as a batch run (its own pause messages apart), and a vector that is not available.
#
#   ::avrin::ng::start DECK LOG       -> a handle: ngspice loaded with DECK, nothing run yet
#   ::avrin::ng::command H TEXT       -> what TEXT printed (an error on a sign of failure or on EOF)
#   ::avrin::ng::advance H T          -> 1 when the transient halted at T, 0 when it reached its end first
#   ::avrin::ng::finish H             -> quits ngspice; an error when it does not end cleanly
namespace eval ::avrin::ng {
    variable marker "@@avrin-command-done@@"
    variable pause {pause requested|simulation interrupted|condition met: stop}
    variable steps
}

proc ::avrin::ng::start {deck log} {
    variable steps
    if {![file readable $deck]} { error "can't read $deck" }
    set chan [open |[list {*}[slotted [list ngspice -p $deck]] 2>@1] r+]
    fconfigure $chan -buffering line -translation lf
    set logfh [open $log w]
    set steps($chan,log) $logfh
    set steps($chan,started) 0
    set steps($chan,ended) 0
    set steps($chan,deck) [file tail $deck]
    # the output of loading the deck, read up to the first command's end
    command $chan "echo loaded"
    return $chan
}

proc ::avrin::ng::command {h text} {
    variable steps
    variable marker
    if {![info exists steps($h,log)]} { error "no ngspice run $h" }
    set logfh $steps($h,log)
    if {[catch {puts $h $text; puts $h "echo $marker"} message]} { error "ngspice has ended on $steps($h,deck): $message" }
    # read up to the marker whatever happens, so that the next command starts in step
    set out {}
    set bad {}
    set prev {}
    while {1} {
        if {[gets $h line] < 0} {
            flush $logfh
            error "ngspice ended during '$text' on $steps($h,deck)"
        }
        if {[string trim $line] eq $marker} break
        puts $logfh $line
        if {$bad eq "" && [bad_line $prev $line]} { set bad [string trim $line] }
        if {[string trim $line] ne ""} { set prev $line }
        append out $line \n
    }
    flush $logfh
    if {$bad ne ""} { error "ngspice failed on $steps($h,deck) at '$text': $bad" }
    return $out
}

# Whether LINE, printed in a run in steps after the non-empty line PREV, is a sign of failure: the batch
# run's signs, and a vector that is not available. A halt at a breakpoint prints "condition met: stop ..."
# and then a doAnalyses line: "pause requested", or the last message that the analysis kept (such as the
# operating point's "Too many iterations without convergence", from before a gmin stepping that then
# converged); that line is the halt's, not a failure.
proc ::avrin::ng::bad_line {prev line} {
    variable fatal
    variable pause
    if {[regexp {^\s*doAnalyses:} $line] && [regexp {condition met: stop} $prev]} { return 0 }
    if {[regexp $pause $line]} { return 0 }
    return [expr {[regexp $fatal $line] || [regexp {is not available} $line]}]
}

proc ::avrin::ng::advance {h t} {
    variable steps
    if {![string is double -strict $t]} { error "advance: time '$t' is not a number" }
    if {$steps($h,ended)} { error "advance: the transient of $steps($h,deck) has already ended" }
    command $h "delete all"
    command $h "stop when time > $t"
    set out [command $h [expr {$steps($h,started) ? "resume" : "run"}]]
    set steps($h,started) 1
    if {[regexp {condition met: stop} $out]} { return 1 }
    if {[regexp {(?m)^\s*No\. of Data Rows\s*:\s*[1-9]} $out]} { set steps($h,ended) 1; return 0 }
    error "advance: the transient of $steps($h,deck) neither halted at $t nor reached its end"
}

proc ::avrin::ng::finish {h} {
    variable steps
    set logfh $steps($h,log)
    catch {puts $h "quit"; flush $h}
    set rest [read $h]
    puts $logfh $rest
    close $logfh
    set deck $steps($h,deck)
    array unset steps $h,*
    if {[catch {close $h} message]} { error "ngspice did not end cleanly on $deck: $message" }
}

# ---- the machine's cores: one cap for every bench -------------------------------------------------
# The sign-off starts its benches side by side, counting a core each, and a bench may run several
# ngspice processes at once (the fixture's runs, the model's block runs and cold starts, the mismatch
# bench's seeds). The cap lives here, in two parts:
#   ::avrin::ng::cores          -> the cores this process may run on (nproc, with OMP_* left out)
#   ::avrin::ng::workers N ?C?  -> how many of N child processes a bench's pool runs at once: N, at
#                                  most C (default: cores), at least 1
#   ::avrin::ng::slotted CMD    -> CMD (a list) as a command line that first takes one of the machine's
#                                  ngspice slots and holds it for the whole run
#   ::avrin::ng::pool NEXT DONE ?COUNT? -> child processes, COUNT at once (workers of it)
# A slot is a file in slot_dir locked with flock(1) by the shell that then becomes ngspice (exec), so the
# lock is the run's for its whole life and the kernel frees it when the run ends, however it ends. A
# run that finds every slot taken waits (polling every 0.2 s: a wait, not a limit), so at most
# slot_count ngspice runs of this project run on the machine at once. A slot folder that can't be made
# or written, or a missing flock, ends the command with a message (exit 70): the run fails, never runs
# unslotted. slot_dir is one folder for the whole machine (the benches of one sign-off and any other run
# on it); slot_count is the machine's cores.
namespace eval ::avrin::ng {
    variable slot_dir /tmp/avrin-ngspice-slots
    variable slot_count ""
    variable slot_script {
        dir=$1; n=$2; shift 2
        command -v flock >/dev/null 2>&1 || { echo "avrin slot: flock is not installed (util-linux)" >&2; exit 70; }
        mkdir -p "$dir" 2>/dev/null || { echo "avrin slot: can't make the slot folder $dir" >&2; exit 70; }
        while :; do
            k=0
            while [ "$k" -lt "$n" ]; do
                exec 9>>"$dir/slot$k" || { echo "avrin slot: can't open $dir/slot$k" >&2; exit 70; }
                flock -n -E 75 9; rc=$?
                if [ "$rc" -eq 0 ]; then exec "$@"; fi
                if [ "$rc" -ne 75 ]; then echo "avrin slot: flock failed on $dir/slot$k ($rc)" >&2; exit 70; fi
                exec 9>&-
                k=$((k + 1))
            done
            sleep 0.2
        done
    }
    variable pools
    variable pool_id 0
}

proc ::avrin::ng::cores {} {
    set n [exec env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc]
    if {![string is integer -strict $n] || $n < 1} { error "ng: cores: nproc gave '$n'" }
    return $n
}

# The number of child processes to run at once for N jobs: N, at most CORES (default: this machine's),
# at least 1. (The sign-off's nproc is read with OMP_NUM_THREADS left out: the sign-off sets it to 1 for
# the benches, and nproc takes it as its answer.) Refused: a garbled N or CORES.
proc ::avrin::ng::workers {n {cores ""}} {
    if {$cores eq ""} { set cores [cores] }
    if {![string is integer -strict $n] || $n < 1} { error "ng: workers: '$n' is not a count of at least 1" }
    if {![string is integer -strict $cores] || $cores < 1} { error "ng: workers: '$cores' is not a count of cores" }
    return [expr {min($n, $cores)}]
}

proc ::avrin::ng::slotted {cmd} {
    variable slot_dir
    variable slot_count
    variable slot_script
    set n [expr {$slot_count eq "" ? [cores] : $slot_count}]
    if {![string is integer -strict $n] || $n < 1} { error "ng: slotted: '$n' is not a count of slots" }
    if {[llength $cmd] == 0} { error "ng: slotted: no command" }
    return [list bash -c $slot_script avrin-slot $slot_dir $n {*}$cmd]
}

# A pool of child processes, COUNT at once (default: the machine's cores; never more: workers). NEXT is a
# command prefix called whenever a process may start; it returns "" (nothing can start now) or a dict:
#   name   the job's name (unique in this pool)
#   cmd    the child's command line, a list
#   input  (optional) text written to the child's standard input, which is then closed
#   stderr (optional) "capture" (default: with its output) or "pass" (to the bench's standard error)
# DONE is a command prefix called with the name, the child's output and its status ("" when it exited 0,
# else the message of its exit) as each child ends. An error raised by NEXT or DONE is a failure of the
# pool: no further child starts, those running are waited for, then one error names every failure.
# A child's non-zero exit is a failure only where DONE makes it one. Returns when NEXT gives "" with
# nothing running. Each child is waited for, so its CPU (with its ngspice runs') is in this process's
# children's time (cpu_s).
proc ::avrin::ng::pool {next done {count ""}} {
    variable pools
    variable pool_id
    set count [expr {$count eq "" ? [cores] : [workers $count]}]
    set id [incr pool_id]
    set pools($id,wake) 0
    set pools($id,running) 0
    set failures {}
    set names {}
    while {1} {
        while {[llength $failures] == 0 && $pools($id,running) < $count} {
            if {[catch {{*}$next} job]} { lappend failures "the plan of the runs: $job"; break }
            if {$job eq ""} break
            if {[catch {
                foreach key {name cmd} { if {![dict exists $job $key]} { error "a job without its $key: $job" } }
                set name [dict get $job name]
                if {$name in $names} { error "a second job named $name" }
                set how [expr {[dict exists $job stderr] ? [dict get $job stderr] : "capture"}]
                if {$how ni {capture pass}} { error "job $name: stderr '$how' is not capture or pass" }
                set redirect [expr {$how eq "pass" ? "2>@stderr" : "2>@1"}]
                set chan [open |[list {*}[dict get $job cmd] $redirect] [expr {[dict exists $job input] ? "r+" : "r"}]]
            } message]} { lappend failures $message; break }
            lappend names $name
            if {[dict exists $job input]} {
                fconfigure $chan -buffering full -translation lf
                puts -nonewline $chan [dict get $job input]
                flush $chan
                close $chan write
            }
            fconfigure $chan -blocking 0
            set pools($id,$name,out) ""
            fileevent $chan readable [list ::avrin::ng::pool_read $id $name $chan]
            incr pools($id,running)
        }
        if {$pools($id,running) == 0} break
        vwait ::avrin::ng::pools($id,wake)
        foreach key [array names pools $id,*,ended] {
            set name [lindex [split $key ,] 1]
            unset pools($key)
            set out $pools($id,$name,out); set status $pools($id,$name,status)
            unset pools($id,$name,out) pools($id,$name,status)
            if {[catch {{*}$done $name $out $status} message]} { lappend failures "$name: $message" }
        }
    }
    array unset pools $id,*
    if {[llength $failures]} { error "runs side by side failed: [join $failures {; }]" }
}
proc ::avrin::ng::pool_read {id name chan} {
    variable pools
    append pools($id,$name,out) [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set pools($id,$name,status) ""
    if {[catch {close $chan} message]} { set pools($id,$name,status) [expr {$message ne "" ? $message : "exited non-zero"}] }
    set pools($id,$name,ended) 1
    incr pools($id,running) -1
    set pools($id,wake) 1
}
