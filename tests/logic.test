package require tcltest 2.5
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file join $root build tests logic]
file mkdir $work

# A testbench of tests/logic, with the sources before it, on the RTL in rtl
proc compile {rtl image bench {defines {}} {extra {}}} {
    global root
    set sources [concat [lsort [glob [file join $rtl *.sv]]] \
                     [lmap name [concat $extra $bench] {file join $root tests logic $name.sv}]]
    set flags [lmap name $defines {format -D%s $name}]
    exec iverilog -g2012 -I $rtl {*}$flags -s $bench -o $image {*}$sources 2>@1
}

proc icarus {bench {defines {}}} {
    global root work
    set image [file join $work $bench[join $defines ""].vvp]
    compile [file join $root rtl] $image $bench $defines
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

# DELIBERATE TEST BUGS
# Each patch in tests/logic/bugs is applied to a copy of rtl/, and the plant
# bench is run on the copy. Each must fail, and name the cases given. The
# six runs go side by side, and each test reads its own.
proc bug_start {name} {
    global root work
    set copy [file join $work bug_$name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $root rtl] [file join $copy rtl]
    exec patch -p1 -s -d $copy -i [file join $root tests logic bugs $name.patch] 2>@1
    set image [file join $copy logic_tb.vvp]
    compile [file join $copy rtl] $image logic_tb {} loop_plant
    open [list | vvp -n $image 2>@1] r
}

proc bug_bench {name} {
    global bug_runs
    set channel [dict get $bug_runs $name]
    set output [read $channel]
    close $channel
    bench_failures $output
}

set bug_runs {}
foreach name {doubled_ki doubled_kp flipped_sign acquisition_bump doubled_ki_gains no_restart} {
    dict set bug_runs $name [bug_start $name]
}

# A doubled Ki still locks every case (9.5 MHz and 50.8 degrees by
# calculation), so only the checks of the increments name it.
test logic-4 {a doubled Ki in the integral path fails the gear and increments cases only} -body {
    bug_bench doubled_ki
} -result {2 {{failed: acquisition gear change} {failed: loop filter increments}}}

# The gear case reads the filter's own y on both sides of the switch, so a
# doubled Kp misses there as well.
test logic-5 {a doubled Kp in the proportional path fails the gear and increments cases} -body {
    bug_bench doubled_kp
} -result {3 {{failed: hop gain_0.5 5.0 to 4.5 GHz} {failed: acquisition gear change} {failed: loop filter increments}}}

test logic-6 {a flipped error sign in the filter fails the increments case} -body {
    lassign [bug_bench flipped_sign] count names
    list [expr {$count > 0}] [expr {"failed: loop filter increments" in $names}]
} -result {1 1}

test logic-7 {the gear bump of the corner review, Kp,acq·e, fails the gear and increments cases} -body {
    lassign [bug_bench acquisition_bump] count names
    list [expr {"failed: acquisition gear change" in $names}] [expr {"failed: loop filter increments" in $names}]
} -result {1 1}

test logic-8 {a doubled nominal Ki fails a normalisation case at every parameter set} -body {
    lassign [bug_bench doubled_ki_gains] count names
    llength [lsearch -all $names {failed: normalisation *}]
} -result 11

test logic-9 {a divider never restarted fails every hop} -body {
    lassign [bug_bench no_restart] count names
    list [expr {$count >= 21}] [llength [lsearch -all $names {failed: hop *}]]
} -result {1 21}
