package require tcltest 2.5
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work

proc icarus {bench} {
    global root work
    set image [file join $work $bench.vvp]
    set sources [concat [lsort [glob [file join $root rtl *.sv]]] [list [file join $root tests logic $bench.sv]]]
    exec iverilog -g2012 -I [file join $root rtl] -s $bench -o $image {*}$sources 2>@1
    exec vvp -n $image 2>@1
}

test logic-1 {every output is known after reset} -body {
    regexp -line {^reset_unknown_outputs = 0$} [icarus reset_tb]
} -result 1

test logic-2 {the loop filter bench passes every check} -body {
    set output [icarus loop_tb]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        error "no count line in\n$output"
    }
    list [expr {$passed > 20}] $failed
} -result {1 0}
