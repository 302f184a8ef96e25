#!/usr/bin/env tclsh
# The main job: the whole transistor loop at typical (`signoff sim signoff/avrin.toml loop --corner tt`),
# its lock plot (build/plots/lock_tt.png, with the run's name in build/plots/lock_tt.txt; `make plots`
# copies it to docs/plots/) and a plain list of the loop bench's rows that are not met.
#
# Progress: signoff keeps the bench command's stdout and stderr in the run folder's command.log and
# prints nothing of it until the bench has ended, so this script follows that file while signoff runs
# (it reads what is new every few seconds) and prints each of its lines as it comes, prefixed "loop: ".
# The bench's stderr lines arrive as they are written (the fixture's "name: ..." lines, the main run's
# steps); its stdout lines arrive in blocks, as Tcl's buffer of a file fills. After each minute with no
# new line it prints one saying that the bench is still running, for how long, and which file of the run
# folder changed last (the ngspice run that is going on). A command.log that is not there yet, is left
# from an earlier run (older than this start), or is emptied or made anew, is waited for and read from
# its start.
#
# `signoff sim` exits non-zero while any row of the bench has no value or misses its limit, so its exit
# code alone does not say whether the bench ran. This script judges that by what the run left: the bench
# ran when spec/values.csv, written by this run, holds the lock row at tt. Then it draws the plot, prints
# every row of the bench that is not met (as signoff printed it) and exits 0; otherwise it exits 1. It
# judges no row itself: the rows' verdicts are signoff's lines, repeated.
#
# Usage (from the project's root): tclsh scripts/main_job.tcl
# Test mode: with AVRIN_MAIN_JOB_RUN=FOLDER (a prepared run folder, e.g. under tests/cases/main_job/)
# signoff sim is not run, and the script says so: it reads FOLDER as signoff's out folder (spec/values.csv,
# spec/loop/tt/) and FOLDER/signoff_sim.txt as the lines signoff printed, and draws into the folder
# AVRIN_MAIN_JOB_PLOTS names, or else build/tests/main_job/NAME/, never into build/plots/. Sourced by
# another script, it defines its procs and runs nothing.

namespace eval ::mainjob {
    # how often the log is read (ms), and the silence (s) after which a still-running line is printed
    variable poll_ms 3000
    variable silence_s 60
    variable prefix "loop: "
}

# A follower of the file PATH: the state that ::mainjob::poll reads and returns. A file last changed
# before SINCE (clock seconds) is taken as an earlier run's and not read.
proc ::mainjob::follower {path since} {
    return [dict create path $path since $since offset 0 ino {} partial {}]
}

# poll STATE: {STATE LINES}, the whole lines added to the followed file since the last poll. A file that
# is missing or older than SINCE gives none; a file made anew (another inode) or shorter than what was
# read (emptied) is read again from its start. A last line without its newline is held until it ends.
proc ::mainjob::poll {state} {
    set path [dict get $state path]
    if {[catch {file stat $path st}]} { return [list $state {}] }
    if {$st(mtime) < [dict get $state since]} { return [list $state {}] }
    if {$st(ino) ne [dict get $state ino] || $st(size) < [dict get $state offset]} {
        dict set state ino $st(ino)
        dict set state offset 0
        dict set state partial {}
    }
    if {$st(size) == [dict get $state offset]} { return [list $state {}] }
    if {[catch {open $path rb} fh]} { return [list $state {}] }
    seek $fh [dict get $state offset]
    set data [read $fh]
    close $fh
    dict incr state offset [string length $data]
    set parts [split "[dict get $state partial]$data" \n]
    dict set state partial [lindex $parts end]
    set lines {}
    foreach raw [lrange $parts 0 end-1] {
        lappend lines [string trimright [encoding convertfrom utf-8 $raw] \r]
    }
    return [list $state $lines]
}

# finish STATE: {STATE LINES}, what poll gives and then the last line even without its newline.
proc ::mainjob::finish {state} {
    lassign [poll $state] state lines
    if {[dict get $state partial] ne ""} {
        lappend lines [string trimright [encoding convertfrom utf-8 [dict get $state partial]] \r]
        dict set state partial {}
    }
    return [list $state $lines]
}

# "12 min 5 s" for SECONDS
proc ::mainjob::duration {seconds} {
    if {$seconds < 60} { return "$seconds s" }
    if {$seconds < 3600} { return "[expr {$seconds / 60}] min [expr {$seconds % 60}] s" }
    return "[expr {$seconds / 3600}] h [expr {$seconds % 3600 / 60}] min"
}

# latest FOLDER SINCE: "NAME, changed N s ago" for the file of FOLDER changed last (command.log and its
# .cmd left out), or "" where none has changed since SINCE.
proc ::mainjob::latest {folder since} {
    set best {}; set best_t -1
    foreach file [glob -nocomplain -types f -directory $folder *] {
        set name [file tail $file]
        if {$name in {command.log command.log.cmd}} { continue }
        if {[catch {file mtime $file} t] || $t < $since} { continue }
        if {$t > $best_t} { set best $name; set best_t $t }
    }
    if {$best eq ""} { return "" }
    return "$best, changed [duration [expr {[clock seconds] - $best_t}]] ago"
}

# say TEXT: prints one line at once.
proc ::mainjob::say {text} {
    puts $text
    flush stdout
}

# follow COMMAND LOG: runs COMMAND (an `open |` pipeline, as a list) while following the file LOG. Prints
# each line of LOG as it comes, prefixed, and after each silence_s seconds with nothing printed a line
# saying that the command is still running; prints the command's own lines unprefixed. Returns
# {STATUS MESSAGE LINES}: the catch status of closing the pipeline, its message ("exited N" for an exit
# code N other than 0) and the command's lines.
proc ::mainjob::follow {command log} {
    variable poll_ms
    variable run
    array unset run
    set run(start) [clock seconds]
    set run(quiet) $run(start)
    set run(log) $log
    set run(state) [follower $log $run(start)]
    set run(lines) {}
    set run(done) 0
    set run(pipe) [open |$command r]
    fconfigure $run(pipe) -blocking 0 -buffering line
    fileevent $run(pipe) readable ::mainjob::on_pipe
    set run(timer) [after $poll_ms ::mainjob::tick]
    vwait ::mainjob::run(done)
    after cancel $run(timer)
    fconfigure $run(pipe) -blocking 1
    set status [catch {close $run(pipe)} message options]
    if {$status && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        set message "exited [lindex [dict get $options -errorcode] 2]"
    }
    return [list $status $message $run(lines)]
}

# The log's new lines, printed (FINAL: the last one even without its newline).
proc ::mainjob::show_log {{final 0}} {
    variable run
    variable prefix
    lassign [expr {$final ? [finish $run(state)] : [poll $run(state)]}] run(state) lines
    foreach line $lines { say "$prefix$line" }
    if {[llength $lines]} { set run(quiet) [clock seconds] }
}

proc ::mainjob::tick {} {
    variable run
    variable poll_ms
    variable silence_s
    variable prefix
    show_log
    set now [clock seconds]
    if {$now - $run(quiet) >= $silence_s} {
        set where [latest [file dirname $run(log)] $run(start)]
        say "${prefix}still running, [duration [expr {$now - $run(start)}]] since the start; no new line in [file tail $run(log)] for [duration [expr {$now - $run(quiet)}]][expr {$where eq {} ? {} : "; last changed in its folder: $where"}]"
        set run(quiet) $now
    }
    set run(timer) [after $poll_ms ::mainjob::tick]
}

proc ::mainjob::on_pipe {} {
    variable run
    # the log first, its last line even without its newline: signoff prints once the bench has ended,
    # so the bench's last lines come before signoff's summary of them
    show_log 1
    while {[gets $run(pipe) line] >= 0} {
        say $line
        lappend run(lines) $line
        set run(quiet) [clock seconds]
    }
    if {[eof $run(pipe)]} {
        fileevent $run(pipe) readable {}
        show_log 1
        set run(done) 1
    }
}

# ran VALUES SINCE: 1 when the file VALUES (signoff's spec/values.csv), changed at or after SINCE, holds
# the lock row at tt.
proc ::mainjob::ran {values since} {
    if {![file readable $values] || [file mtime $values] < $since} { return 0 }
    set fh [open $values]
    set rows [split [read $fh] \n]
    close $fh
    foreach row $rows {
        if {[string match "lock_tt,tt,*" $row]} { return 1 }
    }
    return 0
}

# unmet LINES: signoff's row lines among LINES whose status is neither met nor measured (a row with no
# limit), in their order. Fails where LINES hold no row line at all.
proc ::mainjob::unmet {lines} {
    set rows 0
    set found {}
    foreach line $lines {
        if {![regexp {^row \S+, } $line]} { continue }
        incr rows
        if {![regexp {^row \S+, (met|measured)( on the schematic)?: } $line]} { lappend found $line }
    }
    if {$rows == 0} { error "signoff printed no row line ('row NAME, STATUS: ...')" }
    return $found
}

# run_name: "commit abc1234" of the tree (with uncommitted changes, where tracked files differ from it).
proc ::mainjob::run_name {} {
    if {[catch {exec git rev-parse --short HEAD 2>@1} commit]} { return "an unknown commit (no git)" }
    if {[catch {exec git diff --quiet HEAD}]} { append commit " with uncommitted changes" }
    return "commit $commit"
}

proc ::mainjob::main {} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    set test [expr {[info exists ::env(AVRIN_MAIN_JOB_RUN)] && $::env(AVRIN_MAIN_JOB_RUN) ne ""}]
    set command [list signoff sim signoff/avrin.toml loop --corner tt 2>@1]
    set name "signoff sim at tt on [run_name]"
    if {$test} {
        set out [file normalize $::env(AVRIN_MAIN_JOB_RUN)]
        set plots [expr {[info exists ::env(AVRIN_MAIN_JOB_PLOTS)] ? $::env(AVRIN_MAIN_JOB_PLOTS) : [file join build tests main_job [file tail $out]]}]
        say "main job: test mode (AVRIN_MAIN_JOB_RUN=$::env(AVRIN_MAIN_JOB_RUN)): signoff sim is not run; the run folder is $out, signoff's printed lines are its signoff_sim.txt, the plot goes to $plots/"
        if {[catch {open [file join $out signoff_sim.txt]} fh]} {
            say "main job: test mode: $fh"
            exit 1
        }
        set lines [split [string trimright [read $fh] \n] \n]
        close $fh
        set since 0
        set status 0; set message ""
        set name "the prepared folder $out (test mode)"
    } else {
        set out [file join build signoff avrin.sim.loop]
        set plots [file join build plots]
        set log [file join $out spec loop tt command.log]
        file mkdir $plots
        file delete [file join $plots lock_tt.png] [file join $plots lock_tt.txt]
        say "main job: [lrange $command 0 end-1] (about an hour of one core); the bench's output, $log, follows as it comes, each line prefixed \"loop: \""
        set since [clock seconds]
        if {[catch {follow $command $log} result]} {
            say "main job: signoff sim could not be run: $result"
            exit 1
        }
        lassign $result status message lines
    }
    set run [file join $out spec]
    set values [file join $run values.csv]
    if {![ran $values $since]} {
        say "main job: the loop bench did not run to its figures (no lock_tt value at tt in $values[expr {$test ? {} : { from this run}}]); signoff sim: [expr {$status ? $message : {exited 0}}]"
        exit 1
    }

    if {[catch {unmet $lines} found]} {
        say "main job: the rows could not be read: $found"
        exit 1
    }

    set folder [file join $run loop tt]
    set model [file exists [file join $folder loop_phase_model.csv]]
    set png [file join $plots lock_tt.png]
    set title "Lock at typical, transistors[expr {$model ? { and model} : {}}] ([expr {$test ? {test mode} : $name}])"
    file mkdir $plots
    if {[catch {exec python3 scripts/plot_lock.py $folder $png $title 2>@1} plot_message]} {
        say "main job: the lock plot could not be drawn: $plot_message"
        exit 1
    }
    set fh [open [file join $plots lock_tt.txt] w]
    puts $fh "drawn from $folder ($name, [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]; transistors[expr {$model ? { and model} : {}}])"
    close $fh
    say "main job: lock plot drawn, $png[expr {$test ? {} : { (`make plots` copies it to docs/plots/)}}]"

    if {[llength $found] == 0} {
        say "main job: every row of the loop bench is met at tt"
    } else {
        say "main job: rows of the loop bench not met at tt ([llength $found]; signoff/pending gives each one's reason):"
        foreach line $found { say "  $line" }
    }
    exit 0
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    ::mainjob::main
}
