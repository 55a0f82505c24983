#!/usr/bin/env tclsh
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set child [interp create]
    $child eval [list set argv {}]
    $child eval {package require tcltest 2.5; tcltest::configure -verbose e}
    if {[catch {$child eval [list source $file]} message]} {
        puts "ERROR in [file tail $file]: $message"
        incr failed
    }
    set counts [$child eval {array get tcltest::numTests}]
    # cleanupTests resets the counters, so the test files leave it to us
    incr passed [dict get $counts Passed]
    incr failed [dict get $counts Failed]
    interp delete $child
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
