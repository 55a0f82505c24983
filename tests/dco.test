package require tcltest 2.5
namespace import tcltest::test
source [file join [file dirname [info script]] .. scripts measure.tcl]

# FINE STEPS
test step-1 {a 2.5 MHz fall from code 7 to 8 reads +2.5 MHz, read in either order} -body {
    list [measure::fine_steps {{8 5.0e9} {7 5.0025e9}}] [measure::fine_steps {{7 5.0025e9} {8 5.0e9}}]
} -result {{{7 2500000.0}} {{7 2500000.0}}}

test step-2 {a frequency that rises with the code reads a negative step} -body {
    measure::fine_steps {{55 2.5e9} {56 2.5001e9}}
} -result {{55 -100000.0}}

test step-3 {codes that are not adjacent give no step} -body {
    measure::fine_steps {{0 5.1e9} {1 5.0975e9} {7 5.08e9} {62 4.9e9} {63 4.8975e9}}
} -result {{0 2500000.0} {62 2500000.0}}

test step-4 {no adjacent codes fail} -body {
    measure::fine_steps {{0 5.1e9} {2 5.0e9}}
} -returnCodes error -match glob -result {*no two adjacent*}

test step-5 {a garbled reading fails} -body {
    measure::fine_steps {{7 5.0e9} {8 nan}}
} -returnCodes error -match glob -result {*not {code frequency}*}

test step-6 {a code read twice fails} -body {
    measure::fine_steps {{7 5.0e9} {7 5.1e9} {8 4.9e9}}
} -returnCodes error -match glob -result {*read twice*}

test extremes-1 {the largest and smallest steps are picked in either order} -body {
    list [measure::step_extremes {{0 3e6} {7 1e6}}] [measure::step_extremes {{7 1e6} {0 3e6}}]
} -result {{{0 3e6} {7 1e6}} {{0 3e6} {7 1e6}}}

test extremes-2 {a negative step is the smallest} -body {
    lindex [measure::step_extremes {{0 3e6} {55 -2e5} {62 6e5}}] 1
} -result {55 -2e5}

test extremes-3 {no steps fail} -body {
    measure::step_extremes {}
} -returnCodes error -match glob -result {*no steps*}

# BAND OVERLAP
test overlap-1 {a slower band starting half way down the fine range overlaps by 50%} -body {
    format %.2f [measure::band_overlap_pct 5.10e9 4.90e9 5.00e9]
} -result 50.00

test overlap-2 {a gap reads negative} -body {
    format %.2f [measure::band_overlap_pct 5.10e9 4.90e9 4.80e9]
} -result -50.00

test overlap-3 {a fine range upside down fails} -body {
    measure::band_overlap_pct 4.90e9 5.10e9 5.00e9
} -returnCodes error -match glob -result {*not positive*}

test overlap-4 {a missing band edge fails} -body {
    measure::band_overlap_pct 5.10e9 {} 5.00e9
} -returnCodes error -match glob -result {*not a frequency*}

# BAND LOCATION
test band-1 {4 GHz lies a third of the way in period from 8 GHz at band 0 to 2 GHz at band 100} -body {
    list [format %.3f [measure::band_at {{0 8e9} {100 2e9}} 4e9]] [format %.3f [measure::band_at {{100 2e9} {0 8e9}} 4e9]]
} -result {33.333 33.333}

test band-2 {the bracketing pair of three readings is used} -body {
    format %.3f [measure::band_at {{0 8e9} {50 4e9} {150 2e9}} 2.5e9]
} -result 110.000

test band-3 {a target outside the readings fails} -body {
    measure::band_at {{0 8e9} {100 2e9}} 9e9
} -returnCodes error -match glob -result {*outside*}

test band-4 {a frequency that rises with the band fails} -body {
    measure::band_at {{0 2e9} {100 8e9}} 4e9
} -returnCodes error -match glob -result {*does not fall*}

test carry-1 {the carries with most bits switched come first} -body {
    measure::major_carries 16 93 3
} -result {63 31 47}

test carry-2 {a range with no carry fails} -body {
    measure::major_carries 30 30 2
} -returnCodes error -match glob -result {*no carry*}

# FITTED FREQUENCY
proc clock {frequency t_stop step} {
    set times {}
    set values {}
    for {set t 0.0} {$t <= $t_stop} {set t [expr {$t + $step}]} {
        lappend times $t
        lappend values [expr {0.35 + 0.35 * sin(2 * acos(-1) * $frequency * $t)}]
    }
    return [list $times $values]
}

test fitted-1 {a 5 GHz wave reads 5 GHz within 10 ppm} -body {
    lassign [clock 5e9 10e-9 1e-12] times values
    expr {abs([measure::fitted_frequency $times $values 0.35 1e-9 9.5e-9] / 5e9 - 1) < 1e-5}
} -result 1

test fitted-2 {a 2.5 GHz wave is not read as 5 GHz} -body {
    lassign [clock 2.5e9 20e-9 1e-12] times values
    format %.4f [expr {[measure::fitted_frequency $times $values 0.35 1e-9 19.5e-9] / 1e9}]
} -result 2.5000

test fitted-3 {fewer than 20 cycles in the window fail} -body {
    lassign [clock 5e9 10e-9 1e-12] times values
    measure::fitted_frequency $times $values 0.35 1e-9 4e-9
} -returnCodes error -match glob -result {*fewer than 20 cycles*}

# READINGS OF A SCHEDULE
source [file join [file dirname [info script]] .. scripts dco.tcl]

# A clock whose frequency changes, phase continuous, at each time of steps
# {time frequency}, sampled every step seconds up to t_stop.
proc stepped_clock {steps t_stop step} {
    set times {}
    set values {}
    set phase 0.0
    set t 0.0
    set f [lindex $steps 0 1]
    while {$t <= $t_stop} {
        foreach pair $steps {
            if {$t >= [lindex $pair 0]} {
                set f [lindex $pair 1]
            }
        }
        lappend times $t
        lappend values [expr {0.35 + 0.35 * sin(2 * acos(-1) * $phase)}]
        set phase [expr {$phase + $f * $step}]
        set t [expr {$t + $step}]
    }
    return [dict create time $times v(dco_clk) $values]
}

set waits [dict create start 1e-9 coarse 3e-9 fine 0.5e-9]

test readings-1 {5 GHz then 4 GHz read in their own windows, each held to its count} -body {
    set table [stepped_clock {{0 5e9} {4e-9 4e9}} 8e-9 1e-12]
    lmap reading [dco::readings $table {{0 30 0 12} {4e-9 30 1 12}} 8e-9 $waits 0.7] {
        lassign $reading band code f
        list $band $code [format %.4f [expr {$f / 1e9}]]
    }
} -result {{30 0 5.0000} {30 1 4.0000}}

test readings-2 {an entry that asks for more cycles than its window holds fails} -body {
    set table [stepped_clock {{0 5e9} {4e-9 4e9}} 8e-9 1e-12]
    dco::readings $table {{0 30 0 12} {4e-9 30 1 14}} 8e-9 $waits 0.7
} -returnCodes error -match glob -result {*fewer than 14 cycles*}

test readings-3 {an entry without a count must hold the default} -body {
    set table [stepped_clock {{0 5e9}} 4e-9 1e-12]
    list [catch {dco::readings $table {{0 30 0}} 4e-9 $waits 0.7 20} message] $message \
        [format %.4f [expr {[lindex [dco::readings $table {{0 30 0}} 4e-9 $waits 0.7 12] 0 2] / 1e9}]]
} -match glob -result {1 {*fewer than 20 cycles*} 5.0000}

test readings-4 {a garbled count fails} -body {
    set table [stepped_clock {{0 5e9}} 4e-9 1e-12]
    dco::readings $table {{0 30 0 many}} 4e-9 $waits 0.7
} -returnCodes error -match glob -result {*asks for 'many' cycles*}

test readings-5 {the start settle is taken from the settle dict} -body {
    set table [stepped_clock {{0 3e9} {2e-9 5e9}} 6e-9 1e-12]
    set late [dict replace $waits start 2.2e-9]
    list [format %.4f [expr {[lindex [dco::readings $table {{0 0 63 8}} 6e-9 $late 0.7] 0 2] / 1e9}]] \
        [expr {abs([lindex [dco::readings $table {{0 0 63 8}} 6e-9 $waits 0.7] 0 2] - 5e9) > 1e7}]
} -result {5.0000 1}
