package require tcltest 2.5
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work

proc icarus {bench {defines {}}} {
    global root work
    set image [file join $work $bench[join $defines ""].vvp]
    set sources [concat [lsort [glob [file join $root rtl *.sv]]] [list [file join $root tests logic $bench.sv]]]
    set flags [lmap name $defines {format -D%s $name}]
    exec iverilog -g2012 -I [file join $root rtl] {*}$flags -s $bench -o $image {*}$sources 2>@1
    exec vvp -n $image 2>@1
}

proc reset_count {output} {
    if {![regexp -line {^reset_unknown_outputs = (\d+)$} $output -> count]} {
        error "no reset_unknown_outputs line in\n$output"
    }
    return $count
}

test logic-1 {every output is known after reset, ring stopped, slowest band, gate closed} -body {
    reset_count [icarus reset_tb]
} -result 0

test logic-2 {the loop filter bench passes every check} -body {
    set output [icarus loop_tb]
    if {![regexp -line {^(\d+) passed, (\d+) failed$} $output -> passed failed]} {
        error "no count line in\n$output"
    }
    list [expr {$passed > 20}] $failed
} -result {1 0}

test logic-3 {a wrong enable_n, COARSE or clk_enable fails the reset test} -body {
    lmap fault {FAULT_ENABLE_N FAULT_COARSE FAULT_CLK_ENABLE} {
        expr {[reset_count [icarus reset_tb $fault]] > 0}
    }
} -result {1 1 1}
