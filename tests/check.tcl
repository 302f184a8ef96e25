# The tests' one assertion: check NAME OK counts a pass or prints the failed case's name. Each test file
# sources this, calls check, and ends with "N passed, N failed" (what tests/run_all.tcl adds up).
set passed 0; set failed 0
proc check {name ok} {
    global passed failed
    if {$ok} { incr passed } else { incr failed; puts "FAIL $name" }
}
