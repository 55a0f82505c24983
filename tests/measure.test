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

# A clock at 5 GHz up to 3 ns and 4 GHz after it, as a sine of its phase.
proc stepped_clock {t_stop step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        set phase [expr {$t < 3e-9 ? 5e9 * $t : 15.0 + 4e9 * ($t - 3e-9)}]
        lappend times $t
        lappend values [expr {sin(2 * $pi * $phase)}]
    }
    return [list $times $values]
}

test window-1 {the mean over exactly the window, across a frequency step} -body {
    lassign [stepped_clock 8e-9 0.5e-12] times values
    set expected [expr {(5e9 * (3e-9 - 1.07e-9) + 4e9 * (5.13e-9 - 3e-9)) / (5.13e-9 - 1.07e-9)}]
    within_pct [measure::window_frequency $times $values 0.0 1.07e-9 5.13e-9] $expected 0.005
} -result 1

test window-2 {the first-to-last span is biased on the same clock} -body {
    lassign [stepped_clock 8e-9 0.5e-12] times values
    set expected [expr {(5e9 * (3e-9 - 1.07e-9) + 4e9 * (5.13e-9 - 3e-9)) / (5.13e-9 - 1.07e-9)}]
    within_pct [measure::mean_frequency $times $values 0.0 1.07e-9 5.13e-9] $expected 0.01
} -result 0

test window-3 {a 2.5 GHz sine is not read as 5 GHz} -body {
    lassign [sine 2.5e9 10e-9 1e-12] times values
    within_pct [measure::window_frequency $times $values 0.0 1.03e-9 9.11e-9] 2.5e9 0.005
} -result 1

test window-4 {a window end past the last crossing fails} -body {
    lassign [sine 5e9 4e-9 1e-12] times values
    measure::window_frequency $times $values 0.0 1e-9 3.99e-9
} -returnCodes error -match glob -result {*both sides*}

test window-5 {an empty window fails} -body {
    lassign [sine 5e9 4e-9 1e-12] times values
    measure::window_frequency $times $values 0.0 2e-9 1e-9
} -returnCodes error -match glob -result {*empty*}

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

proc far_sideband {multiple level t_stop step} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {sin(2 * $pi * 5e9 * $t) + $level * sin(2 * $pi * (5e9 - $multiple * 250e6) * $t)}]
    }
    return [list $times $values]
}

test spur-6 {a sideband 2 GHz off counts with ten offsets and not with one} -body {
    lassign [far_sideband 8 0.01 66e-9 4e-12] times values
    list [format %.1f [measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 10 4e-12]] \
        [expr {[measure::spur_dbc $times $values 1e-9 65e-9 5e9 250e6 1 4e-12] < -80}]
} -result {-40.0 1}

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

# 16 taps on a 0.5 ps grid, each a 10 ps ramp of 0.7 V centred on its arrival
proc line_taps {delays edge {first 50e-12}} {
    set times {}
    for {set n 0} {$n <= 800} {incr n} {
        lappend times [expr {$n * 0.5e-12}]
    }
    set arrival $first
    set taps {}
    foreach delay [concat 0 $delays] {
        set arrival [expr {$arrival + $delay}]
        set values {}
        foreach t $times {
            set level [expr {min(1.0, max(0.0, ($t - $arrival) / 10e-12 + 0.5))}]
            lappend values [expr {0.7 * ($edge eq "rise" ? $level : 1.0 - $level)}]
        }
        lappend taps $values
    }
    return [list $times $taps]
}

proc line_figures {result} {
    list [format %.3f [expr {[dict get $result mean] * 1e12}]] \
        [format %.3f [expr {[dict get $result largest] * 1e12}]] \
        [format %.2f [dict get $result spread_pct]]
}

set even_line [lrepeat 15 10e-12]
set slow_early [lreplace $even_line 2 2 13e-12]
set slow_late [lreplace $even_line 12 12 13e-12]

test line-1 {a rising edge through 15 cells of 10 ps reads 10 ps} -body {
    lassign [line_taps $even_line rise] times taps
    line_figures [measure::line_delay $times $taps 0.35 rise 0 400e-12]
} -result {10.000 10.000 0.00}

test line-2 {a falling edge through cells of 20 ps reads 20 ps} -body {
    lassign [line_taps [lrepeat 15 20e-12] fall] times taps
    line_figures [measure::line_delay $times $taps 0.35 fall 0 400e-12]
} -result {20.000 20.000 0.00}

test line-3 {a slow cell early in the line is the largest} -body {
    lassign [line_taps $slow_early rise] times taps
    line_figures [measure::line_delay $times $taps 0.35 rise 0 400e-12]
} -result {10.200 13.000 27.45}

test line-4 {a slow cell late in the line is the largest} -body {
    lassign [line_taps $slow_late rise] times taps
    line_figures [measure::line_delay $times $taps 0.35 rise 0 400e-12]
} -result {10.200 13.000 27.45}

test line-5 {a falling edge asked for on rising taps fails} -body {
    lassign [line_taps $even_line rise] times taps
    measure::line_delay $times $taps 0.35 fall 0 400e-12
} -returnCodes error -match glob -result {*tap 0 has 0 fall crossings*}

test line-6 {taps given last to first fail} -body {
    lassign [line_taps $even_line rise] times taps
    measure::line_delay $times [lreverse $taps] 0.35 rise 0 400e-12
} -returnCodes error -match glob -result {*no later than*}

test line-7 {a window that misses the last taps fails} -body {
    lassign [line_taps $even_line rise] times taps
    measure::line_delay $times $taps 0.35 rise 0 150e-12
} -returnCodes error -match glob -result {*0 rise crossings*}

test line-8 {a single tap fails} -body {
    lassign [line_taps $even_line rise] times taps
    measure::line_delay $times [lrange $taps 0 0] 0.35 rise 0 400e-12
} -returnCodes error -match glob -result {*at least two taps*}

test line-9 {a garbled tap value fails} -body {
    lassign [line_taps $even_line rise] times taps
    lset taps 4 100 0.7O
    measure::line_delay $times $taps 0.35 rise 0 400e-12
} -returnCodes error -match glob -result {*tap 4 holds '0.7O'*}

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

# WINDOW ENDS WITHIN ROUNDING
# Window ends are computed the way the loop bench does, t_first + k*t_ref +
# 0.2 ns, and land a rounding error past the sample written as 3.212e-7.
set rounded_stop [expr {1e-9 + 80 * 4e-9 + 0.2e-9}]
set rounded_start [expr {3.212e-7 - 2 * 4e-9}]
set tail_times {3.132e-7 3.172e-7 3.202e-7 3.212e-7}

test window-1 {the rounded end lies past the last sample} -body {
    expr {$rounded_stop > 3.212e-7 && $rounded_start < 3.132e-7}
} -result 1

test window-2 {phase drift over a window ending on the last sample within rounding} -body {
    set phase [lmap t $tail_times {expr {1e3 * $t}}]
    format %.3f [measure::phase_drift_ppm $tail_times $phase $rounded_start $rounded_stop 250e6]
} -result 4.000

test window-3 {the failing loop bench window reads the drift} -body {
    set times {3.2e-7 3.5e-7 3.852e-7}
    set phase [lmap t $times {expr {-1e3 * $t}}]
    set t_stop [expr {1e-9 + 96 * 4e-9 + 0.2e-9}]
    format %.3f [measure::phase_drift_ppm $times $phase [expr {$t_stop - 16 * 4e-9}] $t_stop 250e6]
} -result -4.000

test window-4 {phase one sample period past the end fails} -body {
    set phase [lmap t $tail_times {expr {1e3 * $t}}]
    measure::phase_drift_ppm $tail_times $phase $rounded_start [expr {3.212e-7 + 1e-9}] 250e6
} -returnCodes error -match glob -result {*phase does not cover*}

test window-5 {phase one sample period before the start fails} -body {
    set phase [lmap t $tail_times {expr {1e3 * $t}}]
    measure::phase_drift_ppm $tail_times $phase [expr {3.132e-7 - 4e-9}] $rounded_stop 250e6
} -returnCodes error -match glob -result {*phase does not cover*}

test window-6 {power over a window ending on the last sample within rounding} -body {
    format %.4g [measure::mean_power $tail_times {0.7 0.7 0.7 0.7} {2e-3 2e-3 2e-3 6e-3} $rounded_start $rounded_stop]
} -result 0.001575

test window-7 {power one sample period past the end fails} -body {
    measure::mean_power $tail_times {0.7 0.7 0.7 0.7} {2e-3 2e-3 2e-3 2e-3} $rounded_start [expr {3.212e-7 + 1e-9}]
} -returnCodes error -match glob -result {*power does not cover*}

test window-8 {resampling up to the last sample within rounding} -body {
    set volts [lmap t $tail_times {expr {1e9 * $t}}]
    set grid [measure::resample $tail_times $volts $rounded_start $rounded_stop 1e-9]
    list [llength $grid] [format %.3f [lindex $grid 0]] [format %.3f [lindex $grid end]]
} -result {8 313.200 320.200}

test window-9 {resampling one sample period past the end fails} -body {
    set volts [lmap t $tail_times {expr {1e9 * $t}}]
    measure::resample $tail_times $volts $rounded_start [expr {3.212e-7 + 1e-9}] 1e-9
} -returnCodes error -match glob -result {*waveform does not cover*}

test window-10 {an 80 ns window running 2 ps past the data fails} -body {
    measure::phase_drift_ppm {2.4e-7 3.212e-7} {0 0} [expr {$rounded_stop - 80e-9}] [expr {3.212e-7 + 2e-12}] 250e6
} -returnCodes error -match glob -result {*phase does not cover*}

test window-11 {an empty window fails} -body {
    measure::phase_drift_ppm $tail_times {0 0 0 0} $rounded_stop $rounded_start 250e6
} -returnCodes error -match glob -result {*empty phase window*}

# EDGE ERRORS
proc reference_edges {} {
    lmap k {0 1 2 3 4 5 6 7 8 9} {expr {1e-9 + $k * 4e-9}}
}

proc in_ps {errors} {
    lmap e $errors {format %.1f [expr {$e * 1e12}]}
}

test edge-1 {div 37 ps early reads +37 ps at every edge} -body {
    set ref [reference_edges]
    in_ps [measure::edge_errors $ref [lmap t $ref {expr {$t - 37e-12}}]]
} -result {37.0 37.0 37.0 37.0 37.0 37.0 37.0 37.0 37.0 37.0}

test edge-2 {div 37 ps late reads -37 ps} -body {
    set ref [reference_edges]
    lsort -unique [in_ps [measure::edge_errors $ref [lmap t $ref {expr {$t + 37e-12}}]]]
} -result -37.0

test edge-3 {the nearest div edge wins in either order} -body {
    set ref {1e-9 5e-9 9e-9 13e-9}
    set div {0.963e-9 1.05e-9 5.05e-9 4.963e-9 9.05e-9 8.963e-9 12.963e-9 13.05e-9}
    in_ps [measure::edge_errors $ref $div]
} -result {37.0 37.0 37.0 37.0}

test edge-4 {a div edge beyond half a period is not paired} -body {
    set ref [reference_edges]
    set div [lmap t $ref {expr {$t - 37e-12}}]
    lset div 3 [expr {[lindex $ref 3] + 2.1e-9}]
    lset div 6 [expr {[lindex $ref 6] - 2.1e-9}]
    in_ps [measure::edge_errors $ref $div]
} -result {37.0 37.0 37.0 37.0 37.0 37.0 37.0 37.0}

test edge-5 {fewer than half the reference edges paired fails} -body {
    set ref [reference_edges]
    measure::edge_errors $ref [lmap t [lrange $ref 0 3] {expr {$t - 37e-12}}]
} -returnCodes error -match glob -result {*only 4 of 10*}

test edge-6 {a garbled edge time fails} -body {
    measure::edge_errors {1e-9 5e-9 9e-9} {1e-9 5e-9x 9e-9}
} -returnCodes error -match glob -result {*'5e-9x', which is not a finite number*}

test edge-7 {reference edges out of order fail} -body {
    measure::edge_errors {1e-9 9e-9 5e-9} {1e-9 5e-9 9e-9}
} -returnCodes error -match glob -result {*time order*}

# SLOPE
test slope-1 {a line falling 3 ps a cycle reads -3 ps, and read backwards +3 ps} -body {
    set line {15e-12 12e-12 9e-12 6e-12 3e-12}
    list [format %.2f [expr {[measure::slope $line] * 1e12}]] [format %.2f [expr {[measure::slope [lreverse $line]] * 1e12}]]
} -result {-3.00 3.00}

test slope-2 {one value fails} -body {
    measure::slope {1e-12}
} -returnCodes error -match glob -result {*two values or more*}

test slope-3 {a garbled value fails} -body {
    measure::slope {1e-12 x 3e-12}
} -returnCodes error -match glob -result {*'x', which is not a finite number*}

# TRANSISTOR RUN DECISION
proc check_case {name} {
    set in [open [file join [file dirname [info script]] cases check_$name.txt]]
    set record [read $in]
    close $in
    return $record
}
set slipping [check_case slipping]
set centred [check_case centred]

proc decide {record args} {
    set result [measure::check_decision [dict replace $record {*}$args]]
    list [dict get $result locked] [dict get $result reason]
}

set walking [check_case walking]

test check-1 {the slipping record of the first transistor run is no lock} -body {
    decide $slipping
} -result {0 {bypass frequency error -20500 ppm is beyond 500 ppm}}

test check-2 {the slipping record fails on its codes too} -body {
    decide $slipping bypass_ppm {120 95}
} -result {0 {TDC code 0 in cycle 3 after closing is outside 1 to 15}}

test check-3 {the centred record, which follows the model, is lock} -body {
    decide $centred
} -result {1 ok}

test check-4 {the figures judged come back} -body {
    set result [measure::check_decision $centred]
    list [dict get $result lowest_code] [dict get $result highest_code] [dict get $result periods] \
        [dict get $result fine_step] [format %.1f [expr {[dict get $result error_start] * 1e12}]] \
        [format %.1f [expr {[dict get $result error_end] * 1e12}]] \
        [format %.1f [expr {[dict get $result allowance] * 1e12}]] \
        [format %.2f [expr {[dict get $result trend] * 1e12}]] \
        [format %.2f [expr {[dict get $result model_trend] * 1e12}]]
} -result {8 13 9 3 40.0 4.0 18.0 -1.50 -1.57}

test check-5 {one code of 0 is no lock} -body {
    decide $centred codes {13 11 10 9 9 0 8 8 8 8}
} -result {0 {TDC code 0 in cycle 6 after closing is outside 1 to 15}}

test check-6 {one code of 16 is no lock} -body {
    decide $centred codes {13 11 10 16 9 8 8 8 8 8}
} -match glob -result {0 {TDC code 16 in cycle 4 *}}

test check-7 {one count of 19 is no lock} -body {
    decide $centred counts {20 20 20 20 19 20 20 20 20}
} -result {0 {div period 5 after closing holds 19 DCO edges, not 20}}

test check-8 {seven whole div periods are too few} -body {
    decide $centred counts {20 20 20 20 20 20 20}
} -result {0 {only 7 whole div periods after closing, 8 needed}}

test check-9 {a fine code moving against the error is no lock} -body {
    decide $centred fine_after 25
} -result {0 {fine code went from 27 to 25 against a first error of 5}}

test check-10 {a fine code that does not move is no lock} -body {
    decide $centred fine_after 27
} -match glob -result {0 {fine code went from 27 to 27 *}}

test check-11 {a first code on the centre cannot show the sign} -body {
    decide $centred codes {8 11 10 9 9 8 8 8 8 8} first_error 0
} -match glob -result {0 {first code sits on the centre*}}

test check-12 {a growing edge error is no lock} -body {
    decide $centred errors {40e-12 45e-12 50e-12 55e-12 60e-12 65e-12 70e-12 75e-12 80e-12 85e-12}
} -result {0 {edge error shrank from 40.0 ps at closing to 80.0 ps over the last three cycles, not by more than the 18.0 ps that a 500 ppm offset gives alone}}

test check-13 {an edge error that returns to its start is no lock} -body {
    decide $centred errors {-40e-12 20e-12 5e-12 1e-12 -10e-12 20e-12 39e-12 -40e-12 41e-12 -39e-12}
} -match glob -result {0 {edge error shrank from 40.0 ps*}}

test check-14 {a bypass error of +600 ppm in the last period is no lock} -body {
    decide $centred bypass_ppm {400 600}
} -result {0 {bypass frequency error 600 ppm is beyond 500 ppm}}

test check-15 {a bypass error of -600 ppm in the first period is no lock} -body {
    decide $centred bypass_ppm {-600 -450}
} -result {0 {bypass frequency error -600 ppm is beyond 500 ppm}}

test check-15a {two bypass periods far apart are no lock, though their mean is within the allowance} -body {
    decide $centred bypass_ppm {+661 +23}
} -match glob -result {0 {bypass frequency error 661 ppm*}}

test check-15b {a DCO still moving inside the allowance is no lock, in either order} -body {
    list [decide $centred bypass_ppm {400 -20}] [decide $centred bypass_ppm {-20 400}]
} -result {{0 {bypass periods read 400 and -20 ppm, more than 250 ppm apart, so the DCO is still moving}} {0 {bypass periods read -20 and 400 ppm, more than 250 ppm apart, so the DCO is still moving}}}

test check-15c {a bypass error of two values is required} -body {
    measure::check_decision [dict replace $centred bypass_ppm 120]
} -returnCodes error -match glob -result {*two div periods*}

# A phase that walks 8 ps a cycle (div 2000 ppm slow) shrinks through zero
# by drift alone.
# FREQUENCY-STEP RUN
# The tt record is the model's own run at 7 LSB, read as the bench reads
# the whole deck.
proc step_case {name} {
    set in [open [file join [file dirname [info script]] cases freq_step_$name.txt]]
    set record [read $in]
    close $in
    return $record
}
set stepped [step_case tt]

proc step_decide {record args} {
    set result [measure::frequency_step_decision [dict replace $record {*}$args]]
    list [dict get $result passed] [dict get $result reason]
}

proc scaled {values factor {from 0}} {
    set k 0
    lmap value $values {expr {[incr k] > $from ? $value * $factor : $value}}
}

test fstep-1 {the tt record passes, with its peak of -85.6 ps at edge 13} -body {
    set result [measure::frequency_step_decision $stepped]
    list [dict get $result passed] [dict get $result reason] [format %.1f [expr {[dict get $result peak] * 1e12}]] \
        [dict get $result peak_edge] [format %.1f [dict get $result bypass_mean]]
} -result {1 ok -85.6 13 -3330.1}

test fstep-2 {the same errors with div early fail} -body {
    step_decide $stepped errors [scaled [dict get $stepped errors] -1]
} -result {0 {the largest edge error is +85.6 ps, with div early, against a DCO that runs slow}}

test fstep-3 {an error that walks on to the last edge, with no loop action, fails} -body {
    step_decide $stepped errors [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20} {expr {-13.3e-12 * $k}}]
} -result {0 {the edge error still grows at the last edge (-266.0 ps), so the loop has not turned it}}

test fstep-4 {a step inside the lock allowance fails} -body {
    step_decide $stepped bypass_ppm {-300 -310}
} -result {0 {bypass frequency error -305.0 ppm is not a step beyond -500 ppm, the slow side}}

test fstep-5 {a step of the same size on the fast side fails} -body {
    step_decide $stepped bypass_ppm {3331.6 3328.6}
} -result {0 {bypass frequency error 3330.1 ppm is not a step beyond -500 ppm, the slow side}}

test fstep-6 {a DCO still moving in bypass fails, in either order} -body {
    list [step_decide $stepped bypass_ppm {-3000 -3400}] [step_decide $stepped bypass_ppm {-3400 -3000}]
} -result {{0 {bypass periods read -3000 and -3400 ppm, more than 250 ppm apart, so the DCO is still moving}} {0 {bypass periods read -3400 and -3000 ppm, more than 250 ppm apart, so the DCO is still moving}}}

test fstep-7 {a saturated code fails, at either end} -body {
    set codes [dict get $stepped codes]
    list [step_decide $stepped codes [lreplace $codes 13 13 0]] [step_decide $stepped codes [lreplace $codes 2 2 16]]
} -result {{0 {TDC code 0 in cycle 14 after closing is outside 1 to 15}} {0 {TDC code 16 in cycle 3 after closing is outside 1 to 15}}}

test fstep-8 {a div period of 21 edges fails, and so do too few periods} -body {
    set counts [dict get $stepped counts]
    list [step_decide $stepped counts [lreplace $counts 6 6 21]] [step_decide $stepped counts [lrange $counts 0 16]]
} -result {{0 {div period 7 after closing holds 21 DCO edges, not 20}} {0 {only 17 whole div periods after closing, 18 needed}}}

test fstep-9 {a record without its errors fails} -body {
    measure::frequency_step_decision [dict remove $stepped errors]
} -returnCodes error -match glob -result {*has no 'errors'*}

test fstep-10 {a garbled edge error fails} -body {
    measure::frequency_step_decision [step_case garbled]
} -returnCodes error -match glob -result {*'-81,0e-12', which is not a finite number*}

test fstep-11 {one bypass period fails} -body {
    measure::frequency_step_decision [dict replace $stepped bypass_ppm -3330]
} -returnCodes error -match glob -result {*two div periods*}

test fstep-12 {the comparison leaves out the two matched edges: a model 20% high after them reads 20.0%, one of the wrong sign 220.0%} -body {
    set errors [dict get $stepped errors]
    list [format %.1f [measure::phase_step_rms_pct [scaled $errors 1.2 2] $errors 2]] \
        [format %.1f [measure::phase_step_rms_pct [scaled $errors -1.2 2] $errors 2]] \
        [format %.1f [measure::phase_step_rms_pct [scaled $errors 2.0 2] $errors 2]]
} -result {20.0 220.0 100.0}

test check-22 {the walking record is no lock} -body {
    decide $walking
} -result {0 {edge error shrank from 40.0 ps at closing to 24.0 ps over the last three cycles, not by more than the 18.0 ps that a 500 ppm offset gives alone}}

proc constant_offset {ppm} {
    set step [expr {$ppm * 1e-6 * 4e-9}]
    lmap k {0 1 2 3 4 5 6 7 8 9} {expr {40e-12 - $k * $step}}
}

test check-23 {a constant offset of 500 ppm with no loop action is no lock} -body {
    decide $centred errors [constant_offset 500]
} -match glob -result {0 {edge error shrank from 40.0 ps at closing to 24.0 ps*}}

test check-24 {a constant offset of 1000 ppm with no loop action is no lock} -body {
    decide $centred errors [constant_offset 1000]
} -result {0 {trend of the last 5 edge errors -4.00 ps a cycle against the model's -1.57 ps, more than 2.00 ps apart}}

test check-25 {a constant offset of 2000 ppm with no loop action is no lock} -body {
    decide $centred errors [constant_offset 2000]
} -match glob -result {0 {edge error shrank from 40.0 ps at closing to 24.0 ps*}}

test check-26 {a run that goes flat while the model still moves 4 ps a cycle over the last five edges is no lock} -body {
    decide $centred model_errors {40e-12 34e-12 30e-12 26e-12 22e-12 18e-12 14e-12 10e-12 6e-12 2e-12}
} -result {0 {trend of the last 5 edge errors -1.50 ps a cycle against the model's -4.00 ps, more than 2.00 ps apart}}

# The last-change form of the decision failed this model record (last
# change -1.00 against -3.50 ps). Over five edges the model moves -2.45 ps
# a cycle, so one late step no longer decides.
test check-26a {a model that moves 3.5 ps in its last step alone is lock} -body {
    decide $centred model_errors {40e-12 32e-12 26e-12 21e-12 17e-12 14e-12 11e-12 9e-12 7e-12 3.5e-12}
} -result {1 ok}

# The ff transistor run of the clean-clone CI run of 3f8cf76, with the 3-bit
# dither: its last change read -1.20 ps against the model's -3.39 ps and
# failed the last-change form, while both runs settle alike.
test check-26b {the ff record with the 3-bit dither is lock, and its trends are -3.25 and -3.95 ps a cycle} -body {
    set record [check_case ff_dither]
    set result [measure::check_decision $record]
    list [dict get $result locked] [format %.2f [expr {[dict get $result trend] * 1e12}]] \
        [format %.2f [expr {[dict get $result model_trend] * 1e12}]]
} -result {1 -3.25 -3.95}

test check-26c {the ff record against a model that settles 3 ps a cycle slower is no lock} -body {
    set record [check_case ff_dither]
    set model [lmap e [dict get $record model_errors] k {0 1 2 3 4 5 6 7 8 9 10} {expr {$e + $k * 3e-12}}]
    lindex [decide $record model_errors $model] 0
} -result {0}

# The tt transistor run of the same clean-clone run, against the model from
# the same start.
test check-26d {the tt record with the 3-bit dither is lock, and its trends are -3.42 and -3.21 ps a cycle} -body {
    set result [measure::check_decision [check_case tt_dither]]
    list [dict get $result locked] [format %.2f [expr {[dict get $result trend] * 1e12}]] \
        [format %.2f [expr {[dict get $result model_trend] * 1e12}]]
} -result {1 -3.42 -3.21}

# The tt transistor run of d2259ab (signoff sim of the loop bench at tt on
# that commit, with the 2-bit dither): its last change read -1.57 ps against
# the model's -3.49 ps, 1.92 of the 2 ps that the last-change form allowed.
# The second model record is the same start with the model's matched
# frequency moved by -50 ppm (model_phase_step of that tree, rerun).
test check-26e {the tt record of d2259ab is lock, and its trends are -3.50 and -3.50 ps a cycle} -body {
    set result [measure::check_decision [dict remove [check_case tt_d2259ab] model_errors_minus_50_ppm]]
    list [dict get $result locked] [format %.2f [expr {[dict get $result trend] * 1e12}]] \
        [format %.2f [expr {[dict get $result model_trend] * 1e12}]]
} -result {1 -3.50 -3.50}

test check-26f {the same record against the model moved by -50 ppm is lock, with the model's trend at -3.10 ps a cycle} -body {
    set record [check_case tt_d2259ab]
    set record [dict replace [dict remove $record model_errors_minus_50_ppm] model_errors [dict get $record model_errors_minus_50_ppm]]
    set result [measure::check_decision $record]
    list [dict get $result locked] [format %.2f [expr {[dict get $result model_trend] * 1e12}]]
} -result {1 -3.10}

test check-27 {a run within 2 ps of the model's last change is lock} -body {
    decide $centred model_errors {40e-12 32e-12 26e-12 21e-12 17e-12 14e-12 11e-12 9e-12 6.5e-12 3.6e-12}
} -result {1 ok}

test check-16 {a missing key fails} -body {
    list [catch {measure::check_decision [dict remove $centred errors]} one] $one \
        [catch {measure::check_decision [dict remove $centred model_errors]} two] $two
} -match glob -result {1 *no 'errors'* 1 *no 'model_errors'*}

test check-17 {a garbled code fails} -body {
    measure::check_decision [dict replace $centred codes {13 11 1O 9 9 8 8 8 8 8}]
} -returnCodes error -match glob -result {*'1O', which is not an integer*}

test check-18 {a garbled bypass error fails} -body {
    measure::check_decision [dict replace $centred bypass_ppm {120 1.2.0}]
} -returnCodes error -match glob -result {*not a finite number*}

test check-19 {a first error that is not the first code minus 8 fails} -body {
    measure::check_decision [dict replace $centred first_error 3]
} -returnCodes error -match glob -result {*does not match*}

test check-20 {too few edge errors to judge the trend fail} -body {
    measure::check_decision [dict replace $centred errors {40e-12 3e-12 3e-12}]
} -returnCodes error -match glob -result {*at least 6*}

test check-21 {a NaN edge error fails} -body {
    measure::check_decision [dict replace $centred errors {40e-12 30e-12 NaN 16e-12 12e-12}]
} -returnCodes error -match glob -result {*'NaN', which is not a finite number*}

test check-28 {fewer model errors than the run's fail} -body {
    measure::check_decision [dict replace $centred model_errors {40e-12 31e-12 23e-12}]
} -returnCodes error -match glob -result {*3 model edge errors against 10*}

test check-29 {a garbled reference period fails} -body {
    measure::check_decision [dict replace $centred ref_period 4ns]
} -returnCodes error -match glob -result {*'4ns', which is not a finite number*}

# DIVIDER
# A divided clock drawn from its edges: each modulus holds for its count of
# periods, high for floor(M/2) cycles of half and low for the rest.
proc divided_clock {moduli cycle} {
    set times {0.0}
    set values {0.0}
    set t [expr {$cycle / 2}]
    foreach {modulus periods} $moduli {
        for {set k 0} {$k < $periods} {incr k} {
            foreach level {1.0 0.0} length [list [expr {$modulus / 2}] [expr {$modulus - $modulus / 2}]] {
                lappend times $t [expr {$t + 10e-12}]
                lappend values [expr {1.0 - $level}] $level
                set t [expr {$t + $length * $cycle}]
            }
        }
    }
    lappend times $t
    lappend values 0.0
    return [list $times $values]
}

proc divided_edges {moduli cycle} {
    lassign [divided_clock $moduli $cycle] times values
    list [measure::crossings $times $values 0.5 rise] [measure::crossings $times $values 0.5 fall]
}

proc in_cycles {values cycle} {
    lmap value $values {format %.3f [expr {$value / $cycle}]}
}

test divider-1 {M = 7 reads a period of 7 cycles with 3 high} -body {
    lassign [divided_edges {7 3} 400e-12] rises falls
    in_cycles [measure::last_period $rises $falls 0 10e-9] 400e-12
} -result {7.000 3.000}

test divider-2 {the last period of each segment is read, not the first} -body {
    lassign [divided_edges {6 3 9 3} 400e-12] rises falls
    in_cycles [measure::last_period $rises $falls 0 20e-9] 400e-12
} -result {9.000 4.000}

test divider-3 {a window with one rising edge fails} -body {
    lassign [divided_edges {7 3} 400e-12] rises falls
    measure::last_period $rises $falls 0 1e-9
} -returnCodes error -match glob -result {*no whole period*}

test divider-4 {a runt inside the last period fails} -body {
    measure::last_period {0.0 4e-9} {1e-9 2e-9} 0 5e-9
} -returnCodes error -match glob -result {*2 falling edges*}

test divider-5 {a garbled edge fails} -body {
    measure::last_period {0.0 4e-9} {1e-9O} 0 5e-9
} -returnCodes error -match glob -result {*not a finite number*}

test halves-1 {M = 5 alternates 2 high and 3 low cycles} -body {
    lassign [divided_edges {5 3} 400e-12] rises falls
    in_cycles [lmap {t length} [measure::half_periods $rises $falls 0 400e-12] {set length}] 1
} -result {2.000 3.000 2.000 3.000 2.000}

test halves-2 {a change from 6 to 5 gives 3 3 then 2 3} -body {
    lassign [divided_edges {6 1 5 2} 400e-12] rises falls
    in_cycles [lmap {t length} [measure::half_periods $rises $falls 0 400e-12] {set length}] 1
} -result {3.000 3.000 2.000 3.000 2.000}

test halves-3 {halves before the start are left out} -body {
    lassign [divided_edges {6 1 5 2} 400e-12] rises falls
    llength [measure::half_periods $rises $falls 2.3e-9 400e-12]
} -result 6

test halves-4 {two rising edges in a row fail} -body {
    measure::half_periods {0.0 1e-9} {2e-9} 0 400e-12
} -returnCodes error -match glob -result {*two rise edges in a row*}

test halves-5 {a zero cycle fails} -body {
    measure::half_periods {0.0} {1e-9} 0 0
} -returnCodes error -match glob -result {*not a positive time*}

# RESTART
# div, half and restart around a restart at M = 5, from tests/cases: the
# pulse ends at 8 ns and restart crosses vdd/2 at 8.016 ns, half next rises
# at 8.65 ns (a cycle of half is 0.8 ns), div falls two cycles later and
# rises five cycles later, 45 ps after its edge of half, then runs on at
# M = 5.
proc restart_waves {name} {
    set table [measure::read_table [file join [file dirname [info script]] cases $name]]
    set times [measure::column $table time]
    set waves {}
    foreach column {v(div) v(half) v(restart)} {
        set values [measure::column $table $column]
        dict set waves $column rise [measure::crossings $times $values 0.35 rise]
        dict set waves $column fall [measure::crossings $times $values 0.35 fall]
    }
    return $waves
}

proc restart_edges {name} {
    set waves [restart_waves $name]
    list [dict get $waves v(div) rise] [dict get $waves v(div) fall]
}

proc restart_summary {record} {
    list [format %.3f [expr {[dict get $record delay] * 1e9}]] [dict get $record inside] \
        [lmap pair [dict get $record cycles] {format "%.3f %.3f" {*}$pair}] [dict get $record wrong]
}

test restart-1 {the first edge comes 4.695 ns after the pulse, then two periods of 5 with 2 high} -body {
    lassign [restart_edges restart_div.txt] rises falls
    restart_summary [measure::restart_record $rises $falls 8e-9 21e-9 0.8e-9 5 {4.0e-9 4.95e-9}]
} -result {4.695 1 {{5.000 2.000} {5.000 2.000}} 0}

test restart-2 {an edge past the window is outside} -body {
    lassign [restart_edges restart_div.txt] rises falls
    dict get [measure::restart_record $rises $falls 8e-9 21e-9 0.8e-9 5 {4.0e-9 4.6e-9}] inside
} -result 0

test restart-3 {the same periods are wrong at M = 10 or for a cycle twice as long} -body {
    lassign [restart_edges restart_div.txt] rises falls
    list [dict get [measure::restart_record $rises $falls 8e-9 21e-9 0.8e-9 10 {4.0e-9 4.95e-9}] wrong] \
        [dict get [measure::restart_record $rises $falls 8e-9 21e-9 1.6e-9 5 {4.0e-9 4.95e-9}] wrong]
} -result {2 2}

test restart-8 {falling edges taken for rising ones put the first edge outside} -body {
    lassign [restart_edges restart_div.txt] rises falls
    lrange [restart_summary [measure::restart_record $falls $rises 8e-9 21e-9 0.8e-9 5 {4.0e-9 4.95e-9}]] 0 1
} -result {2.295 0}

test restart-4 {a period one cycle short counts as wrong} -body {
    lassign [restart_edges restart_div.txt] rises falls
    set rises [lreplace $rises end end 19.895e-9]
    restart_summary [measure::restart_record $rises $falls 8e-9 21e-9 0.8e-9 5 {4.0e-9 4.95e-9}]
} -result {4.695 1 {{5.000 2.000} {4.000 2.000}} 1}

test restart-5 {no rising edge after the pulse fails} -body {
    lassign [restart_edges restart_div.txt] rises falls
    measure::restart_record $rises $falls 21e-9 21.5e-9 0.8e-9 5 {4.0e-9 4.95e-9}
} -returnCodes error -match glob -result {*no rising edge of div*}

test restart-6 {a garbled record fails} -body {
    restart_edges restart_div_garbled.txt
} -returnCodes error -match glob -result {*'0.7O' is not a number*}

test restart-7 {a garbled edge or a window that is not two delays fails} -body {
    lassign [restart_edges restart_div.txt] rises falls
    list [catch {measure::restart_record [lreplace $rises 0 0 1e-9O] $falls 8e-9 21e-9 0.8e-9 5 {4.0e-9 4.95e-9}} message] \
        [string match {*not a finite number*} $message] \
        [catch {measure::restart_record $rises $falls 8e-9 21e-9 0.8e-9 5 4.95e-9} message] \
        [string match {*not an earliest*} $message]
} -result {1 1 1 1}

test release-1 {div comes five cycles of half after the release, 45 ps after its edge} -body {
    set waves [restart_waves restart_div.txt]
    set t_release [lindex [dict get $waves v(restart) fall] 0]
    set t_div [lindex [measure::within [dict get $waves v(div) rise] 8e-9 21e-9] 0]
    lassign [measure::restart_release [dict get $waves v(half) rise] $t_release $t_div] cycles delay
    list [format %.3f [expr {$t_release * 1e9}]] $cycles [format %.1f [expr {$delay * 1e12}]]
} -result {8.016 5 45.0}

test release-2 {falling edges of half move the delay by half a cycle, every other rising edge halves the count} -body {
    set waves [restart_waves restart_div.txt]
    set every_other [lmap {a b} [dict get $waves v(half) rise] {set a}]
    lassign [measure::restart_release [dict get $waves v(half) fall] 8.016e-9 12.695e-9] cycles delay
    list $cycles [format %.1f [expr {$delay * 1e12}]] \
        [lindex [measure::restart_release $every_other 8.016e-9 12.695e-9] 0]
} -result {5 445.0 2}

test release-3 {div before a second edge of half fails} -body {
    set waves [restart_waves restart_div.txt]
    measure::restart_release [dict get $waves v(half) rise] 8.016e-9 8.7e-9
} -returnCodes error -match glob -result {*1 rising edges of half between*}

test release-4 {a garbled release time fails} -body {
    set waves [restart_waves restart_div.txt]
    measure::restart_release [dict get $waves v(half) rise] 8.016e-9x 12.695e-9
} -returnCodes error -match glob -result {*not a finite number*}

test readout-1 {bits are read least significant first} -body {
    measure::count_value {0.7 0.0 0.7 0.0 0.0 0.0 0.0 0.0 0.0 0.7} 0.7
} -result 517

test readout-2 {a bit half way up has not settled} -body {
    measure::count_value {0.7 0.35 0.7 0 0 0 0 0 0 0} 0.7
} -returnCodes error -match glob -result {*bit 1 at 0.350 V has not settled*}

test readout-3 {a garbled level fails} -body {
    measure::count_value {0.7 0.0 0.7O 0 0 0 0 0 0 0} 0.7
} -returnCodes error -match glob -result {*not a finite number*}

test readout-4 {no bits fail} -body {
    measure::count_value {} 0.7
} -returnCodes error -match glob -result {*no count bits*}

test wrap-1 {a window across the wrap counts 160} -body {
    measure::window_count 1000 136
} -result 160

test wrap-2 {the reads in the other order count the rest} -body {
    measure::window_count 136 1000
} -result 864

test wrap-3 {a count that is not an integer fails} -body {
    measure::window_count 136 1000.5
} -returnCodes error -match glob -result {*not an integer*}

test outside-1 {the first code outside the range, counted from 1, below or above} -body {
    list [measure::first_code_outside {8 9 16 0} 1 15] [measure::first_code_outside {8 0 16} 1 15] \
        [measure::first_code_outside {8 9 10} 1 15]
} -result {{3 16} {2 0} {}}
