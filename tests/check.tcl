# The tests' one assertion: check NAME OK counts a pass or prints the failed case's name. Each test file
# sources this, calls check, and ends with "N passed, N failed" (what tests/run_all.tcl adds up).
set passed 0; set failed 0
proc check {name ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}

# ok SCRIPT: SCRIPT's result (run at top level), or 0 with the error printed.
proc ok {script} {
    if {[catch {uplevel #0 $script} r]} { puts "  error: $r"; return 0 }
    return $r
}

# near A B TOL: |A - B| <= TOL, printing both when not (a test file may define its own).
proc near {a b tol} {
    if {abs($a - $b) <= $tol} { return 1 }
    puts "  $a, expected $b +- $tol"
    return 0
}

# refused SCRIPT ?PATTERN?: 1 when SCRIPT (run at top level) raises an error whose message matches
# PATTERN; else 0, printing what it returned or the wrong error (a test file may define its own).
proc refused {script {pattern "*"}} {
    if {![catch {uplevel #0 $script} r]} { puts "  no error, returned '$r'"; return 0 }
    if {![string match $pattern $r]} { puts "  wrong error: $r"; return 0 }
    return 1
}
