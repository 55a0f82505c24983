package require tcltest 2.5
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work

proc icarus {bench {defines {}} {extra {}}} {
    global root work
    set image [file join $work $bench[join $defines ""].vvp]
    set sources [concat [lsort [glob [file join $root rtl *.sv]]] \
                     [lmap name [concat $extra $bench] {file join $root tests logic $name.sv}]]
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

proc bench_failures {output} {
    if {![regexp -line {^failures = (\d+)$} $output -> count]} {
        error "no failures line in\n$output"
    }
    return [list $count [regexp -all -line -inline {^failed: .*$} $output]]
}

# Without the bump the band-0 case also fails: its acquisition slips whole
# div periods, each slip takes the fine code off the rail and restarts the
# rail count, so cal_fail never comes.
test logic-4 {the plant bench names the gear-change case when the bump is taken out} -body {
    lassign [bench_failures [icarus logic_tb FAULT_NO_BUMP loop_plant]] count names
    list $count $names
} -result {2 {{failed: walk beyond the end band} {failed: acquisition gear change}}}

test logic-5 {the plant bench fails every hop when the divider is never restarted} -body {
    lassign [bench_failures [icarus logic_tb FAULT_NO_RESTART loop_plant]] count names
    list $count [llength [lsearch -all $names {failed: hop *}]]
} -result {21 21}
