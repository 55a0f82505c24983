package require tcltest 2.5
namespace import tcltest::test
source [file join [file dirname [info script]] .. scripts measure.tcl]

set pi [expr {acos(-1)}]

# SIGNALS WITH KNOWN ANSWERS
proc sine {frequency t_stop step {phase_ps 0} {offset 0}} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {$offset + sin(2 * $pi * $frequency * ($t - $phase_ps * 1e-12))}]
    }
    return [list $times $values]
}

proc within_pct {value expected pct} {
    expr {abs($value - $expected) <= abs($expected) * $pct / 100.0}
}

test frequency-1 {a 5 GHz sine reads 5 GHz} -body {
    lassign [sine 5e9 20e-9 2e-12] times values
    within_pct [measure::mean_frequency $times $values 0.0 1e-9 19e-9] 5e9 0.01
} -result 1

test frequency-2 {a 2.5 GHz sine is not read as 5 GHz} -body {
    lassign [sine 2.5e9 20e-9 2e-12] times values
    within_pct [measure::mean_frequency $times $values 0.0 1e-9 19e-9] 2.5e9 0.01
} -result 1

test frequency-3 {too few edges in the window fail} -body {
    lassign [sine 5e9 2e-9 2e-12] times values
    measure::mean_frequency $times $values 0.0 0.1e-9 0.5e-9
} -returnCodes error -match glob -result {*too few*}

test crossings-1 {rising and falling edges of a 30% duty wave are told apart} -body {
    set times {0 1 2 3 4 5 6 7 8 9 10}
    set values {0 1 1 1 0 0 0 0 0 0 1}
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
} -result {{0.5 9.5} 3.5}

test crossings-2 {an unknown edge name fails} -body {
    measure::crossings {0 1} {0 1} 0.5 both
} -returnCodes error -match glob -result {*rise or fall*}

test ppm-1 {a fast clock reads positive ppm} -body {
    format %.3f [measure::ppm 5.0005e9 5e9]
} -result 100.000

test ppm-2 {a slow clock reads negative ppm} -body {
    format %.3f [measure::ppm 4.999e9 5e9]
} -result -200.000

test power-1 {0.7 V at 2 mA is 1.4 mW} -body {
    set times {0 1e-9 2e-9 3e-9}
    format %.4g [measure::mean_power $times {0.7 0.7 0.7 0.7} {2e-3 2e-3 2e-3 2e-3} 0 3e-9]
} -result 0.0014

test power-2 {a current ramp averages over the window only} -body {
    # 0 to 4 mA over 4 ns at 1 V; 1 ns to 3 ns averages 2 mA
    format %.4g [measure::mean_power {0 4e-9} {1 1} {0 4e-3} 1e-9 3e-9]
} -result 0.002

test power-3 {a window beyond the data fails} -body {
    measure::mean_power {0 1e-9} {1 1} {1 1} 0 2e-9
} -returnCodes error -match glob -result {*cover*}

# PM with a peak timing error of 1.13 ps at 250 MHz on 5 GHz is -35 dBc.
proc pm_signal {peak_s t_stop step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        lappend times $t
        set shift [expr {$peak_s * sin(2 * $pi * 250e6 * $t)}]
        lappend values [expr {sin(2 * $pi * 5e9 * ($t - $shift))}]
    }
    return [list $times $values]
}

test spur-1 {1.13 ps peak at 250 MHz reads -35 dBc} -body {
    lassign [pm_signal 1.13e-12 66e-9 4e-12] times values
    set dbc [measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12]
    expr {abs($dbc + 35.0) < 0.3}
} -result 1

test spur-2 {twice the modulation reads 6 dB higher} -body {
    lassign [pm_signal 2.26e-12 66e-9 4e-12] times values
    set dbc [measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12]
    expr {abs($dbc + 29.0) < 0.3}
} -result 1

test spur-3 {a clean carrier has no spur} -body {
    lassign [sine 5e9 66e-9 4e-12] times values
    expr {[measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12] < -80}
} -result 1

proc one_sideband {sign level t_stop step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {sin(2 * $pi * 5e9 * $t) + $level * sin(2 * $pi * (5e9 + $sign * 250e6) * $t)}]
    }
    return [list $times $values]
}

test spur-4 {the larger sideband wins when it is the lower one} -body {
    lassign [one_sideband -1 0.01 66e-9 4e-12] times values
    format %.1f [measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12]
} -result -40.0

test spur-5 {the larger sideband wins when it is the upper one} -body {
    lassign [one_sideband 1 0.01 66e-9 4e-12] times values
    format %.1f [measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12]
} -result -40.0

test spur-6 {a window beyond the waveform fails} -body {
    lassign [sine 5e9 10e-9 4e-12] times values
    measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6
} -returnCodes error -match glob -result {*cover*}

test code-1 {taps above half supply are counted} -body {
    measure::tdc_code {0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.69 0.1 0 0 0 0 0} 0.7
} -result 10

test code-2 {a short tap list fails} -body {
    measure::tdc_code {0.7 0.7} 0.7
} -returnCodes error -match glob -result {*16 taps*}

set lock_times {0 100e-9 100.01e-9 300e-9}
test lock-1 {asserted, held and centred is lock} -body {
    dict get [measure::lock_decision $lock_times {0 0 0.7 0.7} 0.7 7] locked
} -result 1

test lock-2 {a final code two off the centre is no lock} -body {
    dict get [measure::lock_decision $lock_times {0 0 0.7 0.7} 0.7 10] locked
} -result 0

test lock-3 {a detector that drops is no lock} -body {
    dict get [measure::lock_decision {0 1 2 3 4 5} {0 0.7 0.7 0 0.7 0.7} 0.7 8] locked
} -result 0

test lock-4 {a detector never asserted is no lock} -body {
    dict get [measure::lock_decision $lock_times {0 0 0 0} 0.7 8] locked
} -result 0

test lock-5 {lock asserted after the hold window opens is no lock} -body {
    dict get [measure::lock_decision $lock_times {0 0 0.7 0.7} 0.7 8 50e-9] locked
} -result 0

test settle-1 {settling starts after the last code off by more than one} -body {
    list [measure::settled_index {3 5 7 8 9 8 8}] [measure::settled_index {8 8 11 8 8}] [measure::settled_index {8 8 8 12}]
} -result {2 3 -1}

test table-1 {a missing table fails} -body {
    measure::read_table [file join [file dirname [info script]] cases no_such_table.txt]
} -returnCodes error -match glob -result {*no table*}

test table-2 {a garbled row fails} -body {
    measure::read_table [file join [file dirname [info script]] cases garbled_table.txt]
} -returnCodes error -match glob -result {*not a number*}

test table-3 {a short row fails} -body {
    measure::read_table [file join [file dirname [info script]] cases short_row_table.txt]
} -returnCodes error -match glob -result {*fields*}

test table-4 {a good table reads by column} -body {
    set table [measure::read_table [file join [file dirname [info script]] cases good_table.txt]]
    measure::column $table v(out)
} -result {0.0 0.7 0.35}

test table-5 {an unknown column fails} -body {
    measure::column [dict create time {0 1}] v(x)
} -returnCodes error -match glob -result {*no column*}

test drift-1 {a phase gaining 1e-3 cycle a microsecond at 250 MHz reads +4 ppm} -body {
    set times {0 1e-6 2e-6}
    format %.3f [measure::phase_drift_ppm $times {0 1e-3 2e-3} 0.5e-6 1.5e-6 250e6]
} -result 4.000

test drift-2 {a losing phase reads negative, ten times the rate ten times larger} -body {
    set times {0 1e-6 2e-6}
    format %.3f [measure::phase_drift_ppm $times {0 -1e-2 -2e-2} 0 2e-6 250e6]
} -result -40.000

test drift-3 {a window beyond the phase fails} -body {
    measure::phase_drift_ppm {0 1e-6} {0 1} 0 2e-6 250e6
} -returnCodes error -match glob -result {*cover*}

test count-1 {twenty clock edges a divided period are counted} -body {
    set clock {}
    for {set k 0} {$k < 60} {incr k} { lappend clock [expr {$k * 0.2e-9 + 0.05e-9}] }
    measure::edge_counts $clock {0 4e-9 8e-9}
} -result {20 20}

test count-2 {a period one edge short is seen} -body {
    set clock {}
    for {set k 0} {$k < 60} {incr k} { lappend clock [expr {$k * 0.2e-9 + 0.05e-9}] }
    measure::edge_counts $clock {0 3.8e-9 8e-9}
} -result {19 21}
