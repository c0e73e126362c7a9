#!/usr/bin/env tclsh
# Runs every tests/*.test.tcl and closes with the line 'N passed, N failed'

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set misses {}

proc check {name script} {
    upvar #0 passed passed failed failed
    if {[catch {uplevel #0 $script} result]} {
        incr failed
        puts "FAIL $name: $result"
    } elseif {$result ne "" && !$result} {
        incr failed
        puts "FAIL $name"
    } else {
        incr passed
        puts "ok   $name"
    }
}

proc fails_with {pattern script} {
    if {![catch {uplevel #0 $script} result]} {
        error "expected an error matching '$pattern', got '$result'"
    }
    if {![string match $pattern $result]} {
        error "error '$result' does not match '$pattern'"
    }
    return 1
}

proc near {value expected tolerance} {
    if {abs($value - $expected) > $tolerance} {
        error "$value is not within $tolerance of $expected"
    }
    return 1
}

foreach test [lsort [glob -directory $here *.test.tcl]] {
    source $test
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
