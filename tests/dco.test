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

# CODE LINES
test codes-1 {the last of 256 bands sets every coarse line, and band 256 is out of range} -body {
    list [lrange [dco::code_levels 255 0 0.7] 0 8] [llength [dco::code_levels 255 0 0.7]] \
        [catch {dco::code_levels 256 0 0.7} message] $message
} -result {{0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.7 0.0} 18 1 {dco: band '256' is out of range}}

test codes-2 {fine 16 to 8 switches one thermometer element off and nothing else} -body {
    set before [dco::code_levels 63 16 0.7]
    set after [dco::code_levels 63 8 0.7]
    lmap net $dco::code_nets a $before b $after {expr {$a == $b ? [continue] : "$net $a $b"}}
} -result {{fine_therm_1 0.7 0.0}}

# WINDOWS
test windows-1 {two windows of a stepped clock read their own frequencies} -body {
    set table [stepped_clock {{0 5e9} {4e-9 4e9}} 8e-9 1e-12]
    set readings [dco::window_readings $table {{before 0.5e-9 3.9e-9 12} {after 4.5e-9 7.9e-9 12}} 0.7]
    dict map {label f} $readings {format %.4f [expr {$f / 1e9}]}
} -result {before 5.0000 after 4.0000}

test windows-2 {a window given twice fails} -body {
    set table [stepped_clock {{0 5e9}} 4e-9 1e-12]
    dco::window_readings $table {{after 0.5e-9 3.9e-9 12} {after 0.5e-9 3.9e-9 12}} 0.7
} -returnCodes error -match glob -result {*given twice*}

test windows-3 {a garbled window fails} -body {
    set table [stepped_clock {{0 5e9}} 4e-9 1e-12]
    dco::window_readings $table {{after 0.5e-9 3.9e-9}} 0.7
} -returnCodes error -match glob -result {*not {label start end cycles}*}

# STEP MEMORY
test memory-1 {a stepped deck 0.12 MHz above its held twin is +5% of a 2.4 MHz step, and below it -5%} -body {
    list [format %.2f [measure::step_memory_pct 5.00012e9 5.0e9 2.4e6]] \
        [format %.2f [measure::step_memory_pct 5.0e9 5.00012e9 2.4e6]]
} -result {5.00 -5.00}

test memory-2 {a garbled reading fails} -body {
    measure::step_memory_pct 5.0e9 {} 2.4e6
} -returnCodes error -match glob -result {*not a frequency*}

test memory-3 {a fine step that is not positive fails} -body {
    measure::step_memory_pct 5.0e9 5.0e9 -2.4e6
} -returnCodes error -match glob -result {*not a positive frequency*}

# PLATE DECAY
proc decay_points {amplitude tau times} {
    lmap t $times {list $t [expr {$amplitude * exp(-$t / $tau)}]}
}
set decay_times {1.5e-9 2.9e-9 4.3e-9 5.7e-9 7.1e-9 8.5e-9 9.9e-9}

test decay-1 {a decay of 2.9 ns from +12 MHz is read back, and one from -12 MHz keeps its sign} -body {
    lmap amplitude {12e6 -12e6} {
        set fit [measure::decay_fit [decay_points $amplitude 2.9e-9 $::decay_times]]
        list [format %.3f [expr {[dict get $fit tau] * 1e9}]] [format %.2f [expr {[dict get $fit amplitude] / 1e6}]]
    }
} -result {{2.900 12.00} {2.900 -12.00}}

test decay-2 {a decay of 5.8 ns is not read as 2.9 ns, and alternating noise of 0.2 MHz moves 2.9 ns by under 10%} -body {
    set slow [dict get [measure::decay_fit [decay_points 12e6 5.8e-9 $::decay_times]] tau]
    set noisy {}
    set sign 1
    foreach point [decay_points 12e6 2.9e-9 $::decay_times] {
        lappend noisy [list [lindex $point 0] [expr {[lindex $point 1] + $sign * 0.2e6}]]
        set sign [expr {-$sign}]
    }
    set tau [dict get [measure::decay_fit $noisy] tau]
    list [format %.3f [expr {$slow * 1e9}]] [expr {abs($tau / 2.9e-9 - 1) < 0.1}]
} -result {5.800 1}

test decay-3 {a flat difference is no decay} -body {
    measure::decay_fit [lmap t $::decay_times {list $t 3e6}]
} -returnCodes error -match glob -result {*no decay*}

test decay-4 {noise alone is not resolved} -body {
    measure::decay_fit {{1.5e-9 0.2e6} {2.9e-9 -0.2e6} {4.3e-9 0.2e6} {5.7e-9 -0.2e6} {7.1e-9 0.2e6} {8.5e-9 -0.2e6}}
} -returnCodes error -match regexp -result {no decay|not resolved}

test decay-5 {a garbled point fails} -body {
    measure::decay_fit {{1.5e-9 8e6} {2.9e-9 5e6} {4.3e-9 nan} {5.7e-9 2e6}}
} -returnCodes error -match glob -result {*not {time value}*}

test decay-6 {times out of order fail} -body {
    measure::decay_fit {{1.5e-9 8e6} {4.3e-9 3e6} {2.9e-9 5e6} {5.7e-9 2e6}}
} -returnCodes error -match glob -result {*must rise*}

test decay-7 {three points are too few} -body {
    measure::decay_fit {{1.5e-9 8e6} {2.9e-9 5e6} {4.3e-9 3e6}}
} -returnCodes error -match glob -result {*at least four*}

# COARSE STEP PLAN
test coarse-1 {the carry from band 64 to 63 falls three plate time constants in, and the plate windows follow from 1.5 ns after it} -body {
    set plan [dco::coarse_step 63 3.0e9 2.9e-9 4e-9 20 4]
    set plates [lmap window [dict get $plan windows] {expr {[string match plate_* [lindex $window 0]] ? $window : [continue]}}]
    list [dict get $plan stepped] [dict get $plan held] [format %.3f [expr {[dict get $plan t_switch] * 1e9}]] \
        [format %.3f [expr {([lindex $plates 0 1] - [dict get $plan t_switch]) * 1e9}]] [llength $plates] \
        [format %.3f [expr {[dict get $plan t_stop] * 1e9}]]
} -result {{{0 64 32} {8.7e-9 63 32}} {{0 63 32}} 8.700 1.500 6 20.300}

test coarse-2 {the plate fit reads the stepped deck less its twin, so +20 MHz decaying with 2.9 ns is read back and swapped twins read -20 MHz} -body {
    set plan [dco::coarse_step 63 3.0e9 2.9e-9 4e-9 20 4]
    set t_switch [dict get $plan t_switch]
    set stepped {}
    set held {}
    foreach window [dict get $plan windows] {
        lassign $window label t_start t_end
        set t [expr {($t_start + $t_end) / 2 - $t_switch}]
        dict set held $label 3.0e9
        dict set stepped $label [expr {3.0e9 + 20e6 * exp(-$t / 2.9e-9)}]
    }
    set fit [dco::plate_fit $stepped $held [dict get $plan windows] $t_switch]
    set swapped [dco::plate_fit $held $stepped [dict get $plan windows] $t_switch]
    list [format %.3f [expr {[dict get $fit amplitude] / 1e6}]] [format %.3f [expr {[dict get $fit tau] * 1e9}]] \
        [format %.3f [expr {[dict get $swapped amplitude] / 1e6}]]
} -result {20.000 2.900 -20.000}

test coarse-3 {a plate window missing from a twin fails} -body {
    set plan [dco::coarse_step 63 3.0e9 2.9e-9 4e-9 20 4]
    set held {}
    foreach window [dict get $plan windows] {
        dict set held [lindex $window 0] 3.0e9
    }
    dco::plate_fit [dict remove $held plate_2] $held [dict get $plan windows] [dict get $plan t_switch]
} -returnCodes error -match glob -result {*key "plate_2" not known*}

# CPU TIME
source [file join [file dirname [info script]] .. scripts spice.tcl]

proc times_run {name} {
    list $name.sp [file join [file dirname [info script]] cases $name.log] {}
}

test cpu-1 {the children's user and system time is read from the shell's times} -body {
    spice::cpu_seconds [times_run times_run]
} -result 126.75

test cpu-2 {a times file without the children's line fails} -body {
    spice::cpu_seconds [times_run times_garbled]
} -returnCodes error -match glob -result {*not understood*}

test cpu-3 {a missing times file fails} -body {
    spice::cpu_seconds [times_run no_such_times]
} -returnCodes error -match glob -result {*no CPU time at*}

# OPERATING POINT NODESET
proc nodeset_levels {line} {
    set result {}
    foreach item [lrange $line 1 end] {
        regexp {^v\(([^)]+)\)=(\S+)$} $item -> node level
        dict set result $node $level
    }
    return $result
}

test nodeset-1 {band 74 fine 43: on cells hold their plates at vss, off cells at vdd} -body {
    set levels [nodeset_levels [dco::nodeset xdco 74 43 0.7]]
    lmap node {xcoarse_ring_out_1 xcoarse_ring_out_0 xcoarse_ring_2_6 xcoarse_ring_2_7
               xfine_ring_1_t4 xfine_ring_1_t5 xfine_ring_out_b0 xfine_ring_out_b1 xfine_ring_out_b2} {
        dict get $levels xdco.$node.plate
    }
} -result {0 0.7 0 0.7 0 0.7 0 0 0.7}

test nodeset-2 {the code lines and the drivers' first stage take opposite levels} -body {
    set levels [nodeset_levels [dco::nodeset xtop.xdco 1 8 0.7]]
    list [dict get $levels xtop.xdco.coarse_0_bank] [dict get $levels xtop.xdco.xdrive_coarse_0.mid] \
        [dict get $levels xtop.xdco.coarse_1_bank] [dict get $levels xtop.xdco.xdrive_coarse_1.mid] \
        [dict get $levels xtop.xdco.fine_therm_0_bank] [dict get $levels xtop.xdco.fine_therm_1_bank]
} -result {0.7 0.0 0.0 0.7 0.7 0.0}

test nodeset-3 {unit by unit, every unit of an element is set, and a merged deck names the element} -body {
    set units [nodeset_levels [dco::nodeset xdco 0 4 0.7 units]]
    set merged [nodeset_levels [dco::nodeset xdco 0 4 0.7]]
    list [dict size $units] [dict size $merged] \
        [dict get $units xdco.xfine_ring_1_b2.xunit_3.plate] [dict exists $units xdco.xfine_ring_1_b2.plate] \
        [dict get $units xdco.xfine_ring_1_b0.bias] [dict get $merged xdco.xfine_ring_1_t6.bias]
} -result {462 144 0 0 0.7 0.7}

test nodeset-4 {a code out of range fails} -body {
    dco::nodeset xdco 256 0 0.7
} -returnCodes error -match glob -result {*out of range*}
