# The checks that every test file of the project uses. Each counts a pass, or
# prints the failure with what was got and wanted and counts a failure; the
# test file prints the two counts and exits 1 when any failed.

set passed 0
set failed 0

# a number within tol of want
proc near {name got want tol} {
    global passed failed
    if {[string is double -strict $got] && abs($got - $want) <= $tol} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got $got, want $want (within $tol)"
    }
}

# a value equal to want, as a string
proc same {name got want} {
    global passed failed
    if {$got eq $want} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: got '$got', want '$want'"
    }
}

# a script that must stop with an error matching pattern
proc fails {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message] && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: expected an error like '$pattern', got '$message'"
    }
}
