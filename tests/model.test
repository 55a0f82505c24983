package require tcltest 2.5
namespace import tcltest::test
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model.tcl]
set cases [file join $here cases]

# NORMALISED RMS DIFFERENCE
test nrms-1 {a model 10% high reads 10%} -body {
    format %.3f [measure::normalised_rms_pct {66 55 33 11 -4.4} {60 50 30 10 -4}]
} -result 10.000

test nrms-2 {a model twice the transistors reads 100%} -body {
    format %.3f [measure::normalised_rms_pct {120 100 60 20 -8} {60 50 30 10 -4}]
} -result 100.000

test nrms-3 {the same pair in the other order reads 50%} -body {
    format %.3f [measure::normalised_rms_pct {60 50 30 10 -4} {120 100 60 20 -8}]
} -result 50.000

test nrms-4 {a model of the wrong sign reads 200%} -body {
    format %.3f [measure::normalised_rms_pct {-60 -50 -30 -10 4} {60 50 30 10 -4}]
} -result 200.000

test nrms-5 {sequences of unequal length fail} -body {
    measure::normalised_rms_pct {60 50 30} {60 50 30 10}
} -returnCodes error -match glob -result {*3 model errors against 4*}

test nrms-6 {a garbled error fails} -body {
    measure::normalised_rms_pct {60 5O 30} {60 50 30}
} -returnCodes error -match glob -result {*'5O', which is not a finite number*}

test nrms-7 {an all-zero reference fails} -body {
    measure::normalised_rms_pct {1 2 3} {0 0 0}
} -returnCodes error -match glob -result {*all zero*}

test nrms-8 {empty sequences fail} -body {
    measure::normalised_rms_pct {} {}
} -returnCodes error -match glob -result {*at least two*}

# PHASE STEP
test phase-1 {the two matched edges count in neither sum, so a model 10% high after them reads 10%} -body {
    format %.3f [measure::phase_step_rms_pct {40 40 33 22 11} {40 40 30 20 10} 2]
} -result 10.000

test phase-2 {the same records over every edge read far less, since the matched edges hold most of the power} -body {
    format %.3f [measure::normalised_rms_pct {40 40 33 22 11} {40 40 30 20 10}]
} -result 5.517

test phase-3 {a difference in the matched edges alone reads 0} -body {
    format %.3f [measure::phase_step_rms_pct {80 20 30 20 10} {40 40 30 20 10} 2]
} -result 0.000

test phase-4 {a model of the wrong sign after the matched edges reads 200%} -body {
    format %.3f [measure::phase_step_rms_pct {40 40 -30 -20 -10} {40 40 30 20 10} 2]
} -result 200.000

test phase-5 {fewer than two edges after the matched ones fail} -body {
    measure::phase_step_rms_pct {40 40 30} {40 40 30} 2
} -returnCodes error -match glob -result {*fewer than two after 2 matched edges*}

test phase-6 {a garbled count of matched edges fails} -body {
    measure::phase_step_rms_pct {40 40 30 20} {40 40 30 20} two
} -returnCodes error -match glob -result {*'two' matched edges is not a count*}

test phase-7 {records of unequal length fail} -body {
    measure::phase_step_rms_pct {40 40 30 20} {40 40 30 20 10} 2
} -returnCodes error -match glob -result {*4 model errors against 5*}

test step-1 {the model file against the transistor file reads 10% over the transistor cycles} -body {
    format %.3f [measure::step_match_pct [file join $cases edges_model.txt] [file join $cases edges_transistor.txt]]
} -result 10.000

test step-2 {a model run shorter than the transistor run fails} -body {
    measure::step_match_pct [file join $cases edges_transistor.txt] [file join $cases edges_model.txt]
} -returnCodes error -match glob -result {*holds 6 cycles, the transistor run 7*}

test step-3 {a skipped cycle fails} -body {
    measure::edge_error_table [file join $cases edges_skipped.txt]
} -returnCodes error -match glob -result {*cycle '2', expected 1*}

test step-4 {a garbled error fails} -body {
    measure::edge_error_table [file join $cases edges_garbled.txt]
} -returnCodes error -match glob -result {*not a finite number*}

test step-5 {a missing table fails} -body {
    measure::edge_error_table [file join $cases no_such_edges.txt]
} -returnCodes error -match glob -result {*no edge error table*}

test step-6 {a waveform table is not an edge table} -body {
    measure::edge_error_table [file join $cases good_table.txt]
} -returnCodes error -match glob -result {*header*}

# DCO FIT
# A law with 100 ps at band 0, 3 ps a band and 0.1 ps a fine code.
proc law {band fine} {
    expr {1.0 / (100e-12 + 3e-12 * $band + 0.1e-12 * ($fine - 32))}
}
set search {}
foreach setting {{0 32} {30 32} {32 32} {128 32} {31 16} {31 48}} {
    dict set search $setting [law {*}$setting]
}
set tdc {cell_delay 10e-12 threshold 2e-12 shift_1 1.25e-12 shift_2 2.5e-12 shift_3 3.75e-12 shift_4 5e-12
    shift_5 6.25e-12 shift_6 7.5e-12 shift_7 8.75e-12}

test fit-1 {the fine period of the law is found} -body {
    format %.4e [dict get [model::fit $search 31 $tdc] fine_period]
} -result 1.0000e-13

test fit-2 {the preset band at fine 32 comes from fine 16 and 48} -body {
    set fit [model::fit $search 31 $tdc]
    list [dict get $fit band_3] [format %.6e [dict get $fit freq_3]]
} -result [list 31 [format %.6e [law 31 32]]]

test fit-3 {the law at the preset code matches, so a swapped fine sign is caught} -body {
    set fit [model::fit $search 31 $tdc]
    format %.3f [expr {1e6 * ([model::frequency $fit 31 45] / [law 31 45] - 1)}]
} -result 0.000

test fit-4 {the preset for a target is the nearest code} -body {
    model::preset_fine [model::fit $search 31 $tdc] 31 [law 31 45.3]
} -result 45

test fit-5 {with more than eight bands the table holds the ends, the stepped bands and those nearest the preset} -body {
    set more $search
    foreach band {2 4 64 90 100 200} {
        dict set more [list $band 32] [law $band 32]
    }
    foreach fine {16 48} {
        dict set more [list 90 $fine] [law 90 $fine]
    }
    set fit [model::fit $more 31 $tdc]
    list [dict get $fit bands] [lmap k {1 2 3 4 5 6 7 8} {dict get $fit band_$k}]
} -result {8 {0 2 4 30 31 32 90 200}}

test fit-5c {the serving band is the slowest that reaches the target at fine 32, and G takes its fine period} -body {
    set fit [model::fit $search 31 $tdc]
    set band [model::serving_band $fit [law 40 32]]
    list $band [expr {[model::frequency $fit 41 32] < [law 40 32]}] [format %.4f [model::loop_gain $fit 20]]
} -result {40 1 0.2000}

# Fine periods of 0.1 ps in band 31 and 0.2 ps in band 91.
proc stepped_law {band fine} {
    set fine_period [expr {$band <= 31 ? 0.1e-12 : ($band >= 91 ? 0.2e-12 : 0.1e-12 + ($band - 31) * 0.1e-12 / 60)}]
    expr {1.0 / (100e-12 + 3e-12 * $band + $fine_period * ($fine - 32))}
}

test fit-5a {the fine period is read in every stepped band and interpolated between them, so the law holds at both} -body {
    set stepped {}
    foreach setting {{0 32} {30 32} {32 32} {128 32} {255 32} {31 16} {31 48} {91 16} {91 48}} {
        dict set stepped $setting [stepped_law {*}$setting]
    }
    set fit [model::fit $stepped 31 $tdc]
    lmap {band fine} {31 45 91 20 61 40} {
        format %.2f [expr {1e6 * ([model::frequency $fit $band $fine] / [stepped_law $band $fine] - 1)}]
    }
} -result {0.00 0.00 0.00}

# The search steps the guess and, where it keeps another band, that band
# too. Band 32 here steps 4% more than band 31.
test fit-5d {a kept band other than the guess takes its own fine period} -body {
    set kept $search
    foreach fine {16 48} {
        dict set kept [list 32 $fine] [expr {1.0 / (100e-12 + 3e-12 * 32 + 0.104e-12 * ($fine - 32))}]
    }
    list [format %.4e [dict get [model::fit $kept 32 $tdc] fine_period]] \
        [format %.4e [dict get [model::fit $search 32 $tdc] fine_period]]
} -result {1.0400e-13 1.0000e-13}

test fit-5b {the plate lag reaches the parameters, and a negative amplitude fails} -body {
    set fit [model::fit $search 31 $tdc {amplitude 0.4 tau 3.1e-9}]
    list [dict get $fit lag_amplitude] [dict get $fit lag_tau] \
        [catch {model::fit $search 31 $tdc {amplitude -0.4 tau 3.1e-9}} message] $message
} -result {0.4 3.1e-9 1 {model: the plate lag needs an amplitude of 0 or more and a positive time constant}}

test fit-6 {a search without fine 48 fails} -body {
    model::fit [dict remove $search {31 48}] 31 $tdc
} -returnCodes error -match glob -result {*band 31 holds only one of fine 16 and 48*}

test fit-7 {fine 48 faster than fine 16 fails} -body {
    set wrong $search
    dict set wrong {31 48} [law 31 16]
    dict set wrong {31 16} [law 31 48]
    model::fit $wrong 31 $tdc
} -returnCodes error -match glob -result {*not longer*}

test fit-8 {a garbled frequency fails} -body {
    model::fit [dict replace $search {0 32} 8.6e9x] 31 $tdc
} -returnCodes error -match glob -result {*not a positive number*}

test fit-9 {too few bands fail} -body {
    model::fit [dict remove $search {128 32}] 31 $tdc
} -returnCodes error -match glob -result {*4 bands at fine 32*}

test fit-10 {a missing TDC figure fails} -body {
    model::fit $search 31 {cell_delay 10e-12}
} -returnCodes error -match glob -result {*number for threshold*}

test fit-10a {a missing clock shift fails} -body {
    model::fit $search 31 [dict remove $tdc shift_5]
} -returnCodes error -match glob -result {*number for shift_5*}

test fit-10b {a dither that spans a whole cell fails} -body {
    model::fit $search 31 [dict replace $tdc shift_7 10e-12]
} -returnCodes error -match glob -result {*code 7, 10e-12 s, does not lie between the shift at code 6 and one cell delay*}

test fit-10c {shifts that do not grow with the code fail} -body {
    model::fit $search 31 [dict replace $tdc shift_3 2.4e-12]
} -returnCodes error -match glob -result {*code 3, 2.4e-12 s, does not lie between the shift at code 2*}

test fit-10d {the fit keeps every shift} -body {
    set fit [model::fit $search 31 $tdc]
    lmap code {1 4 7} {format %.2f [expr {[dict get $fit shift_$code] * 1e12}]}
} -result {1.25 5.00 8.75}

test fit-11 {a search band beyond the 8-bit bank fails} -body {
    model::fit [dict replace $search {256 32} [law 256 32]] 31 $tdc
} -returnCodes error -match glob -result {*band '256' is outside 0 to 255*}

test fit-12 {a preset band beyond the 8-bit bank fails} -body {
    model::fit $search 511 $tdc
} -returnCodes error -match glob -result {*band '511' is outside 0 to 255*}

# TDC LAW
test tdc-1 {code 8 at zero lead, 9 above the threshold, saturated at 0 and 16} -body {
    lmap lead {0 2.5e-12 -9e-12 -100e-12 100e-12} {model::tdc_code $lead 2e-12 10e-12}
} -result {8 9 7 0 16}

test tdc-2 {the shift of a dither code delays the sampling edge, so the code rises by one near the threshold only} -body {
    lmap lead {0 -4e-12 2.5e-12} {model::tdc_code $lead 2e-12 10e-12 5e-12}
} -result {9 8 9}

# FREQUENCY MATCH
test match-1 {the matched law gives the frequency at the code} -body {
    set fit [dict replace [model::fit $search 31 $tdc] preset_band 31]
    format %.1f [model::frequency [model::match_frequency $fit 45 4.999e9] 31 45]
} -result 4999000000.0

test match-2 {the matched law keeps its fine period, so the step keeps its sign} -body {
    set fit [dict replace [model::fit $search 31 $tdc] preset_band 31]
    set matched [model::match_frequency $fit 45 4.999e9]
    expr {[model::frequency $matched 31 46] < [model::frequency $matched 31 45]
        && [dict get $matched fine_period] == [dict get $fit fine_period]}
} -result 1

test match-3 {a band outside the table fails} -body {
    model::match_frequency [dict replace [model::fit $search 31 $tdc] preset_band 7] 45 5e9
} -returnCodes error -match glob -result {*not in the band table*}

test match-4 {a garbled frequency fails} -body {
    model::match_frequency [model::fit $search 31 $tdc] 45 5e9x
} -returnCodes error -match glob -result {*not a positive frequency*}

# DECK
proc deck_for {run {preset_band 31}} {
    global search tdc here
    set parameters [dict replace [model::fit $search 31 $tdc] preset_fine 45 preset_band $preset_band]
    set run [dict merge {name case cycles 5 lead 0 step 0 step_cycle 0 fine_offset 0 ratio 20 max_step 10p vdd 0.7} \
        [dict create root [file join $here ..]] $run]
    set channel [file tempfile path deck.sp]
    close $channel
    set layout [model::deck $path $parameters $run]
    set in [open $path]
    set text [read $in]
    close $in
    file delete $path
    return [list $layout $text]
}

test deck-1 {the frequency step writes the preset plus 6 and starts at zero lead} -body {
    lassign [deck_for {fine_offset 6}] layout text
    list [dict get $layout fine] [regexp {phase_start=0\.000000000 } $text]
} -result {51 1}

test deck-2 {div leading by 60 ps starts 60 ps of div phase ahead} -body {
    lassign [deck_for {lead 60e-12}] layout text
    regexp {phase_start=([-0-9.]+)} $text -> phase
    format %.3f [expr {$phase * 20 / [model::frequency [model::fit $search 31 $tdc] 31 45] * 1e12}]
} -result 60.000

test deck-3 {a reference step delays ref_delay by 60 ps at the closing edge} -body {
    lassign [deck_for {step 60e-12}] layout text
    regexp -line {^vref_delay ref_delay 0 pwl\((.*)\)$} $text -> points
    list [format %.4e [lindex $points 2]] [lindex $points end]
} -result {1.2500e-08 60.0000}

test deck-4 {a fine code beyond 63 fails} -body {
    deck_for {fine_offset 20}
} -returnCodes error -match glob -result {*outside 0 to 63*}

# Value on a register line's pwl at time t.
proc line_level {text net t} {
    regexp -line "^v$net $net 0 pwl\\((.*)\\)$" $text -> points
    set level 0
    foreach {time value} $points {
        if {$time <= $t} {
            set level $value
        }
    }
    return $level
}

proc register_word {text field width t} {
    set word 0
    for {set k 0} {$k < $width} {incr k} {
        if {[line_level $text ${field}_$k $t] > 0.35} {
            incr word [expr {1 << $k}]
        }
    }
    return $word
}

test deck-5 {the start-up writes CTRL = 13 (lock, start and dither) at closing and nothing else, with the phase free from the start} -body {
    lassign [deck_for {start 1 cycles 10}] layout text
    set writes {}
    foreach t {1.5e-9 2.5e-9 3.5e-9 4.5e-9 5.5e-9 9.5e-9 13.5e-9} {
        lappend writes [expr {[line_level $text reg_we $t] > 0.35}] [register_word $text reg_addr 4 $t] [register_word $text reg_wdata 16 $t]
    }
    list $writes [regexp -line { closing=0$} $text] [regexp -line {^vfreq_count} $text] \
        [regexp -line {^ndco .* count_gate div_restart restart_offset phase count .* lead freq freq_count_0 .* freq_count_9 vdd vss dco$} $text]
} -result {{0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 13} 1 0 1}

test deck-5a {without the dither the start-up writes CTRL = 5 and a closing writes 1, and the TDC takes the three bits of tdc_dither with the shift of each code} -body {
    lassign [deck_for {start 1 cycles 10 dither 0}] layout text
    lassign [deck_for {cycles 10 dither 0}] layout closed
    list [register_word $text reg_wdata 16 13.5e-9] [register_word $closed reg_wdata 16 13.5e-9] \
        [regexp -line {^ntdc lead tdc_dither_0 tdc_dither_1 tdc_dither_2 tap_0 } $text] \
        [regexp -line {^xlogic .* div_restart reg_rdata_0 .* reg_rdata_15 tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail vdd vss logic$} $text] \
        [regexp -line {^\.model tdc dhara_tdc .* shift_1=1\.2500e-12 .* shift_7=8\.7500e-12$} $text]
} -result {5 1 1 1 1}

test deck-6 {KP and KI are written on the third and sixth edges, ahead of the preset and the CTRL write} -body {
    lassign [deck_for {kp 2569 ki 1550}] layout text
    lmap t {2.5e-9 3.5e-9 4.5e-9 5.5e-9 9.5e-9 13.5e-9} {
        list [register_word $text reg_addr 4 $t] [register_word $text reg_wdata 16 $t]
    }
} -result {{0 0} {4 2569} {2 31} {3 45} {5 1550} {0 9}}

test deck-8 {eight coarse lines reach the logic and the DCO, and band_code weighs them 1 to 128} -body {
    lassign [deck_for {start 1 cycles 10}] layout text
    regexp -line {^xlogic (.*)$} $text -> logic_nets
    regexp -line {^ndco (.*)$} $text -> dco_nets
    regexp -line {^bband band_code 0 v = \((.*)\)/0.7$} $text -> terms
    set weights [lmap term [split $terms +] {
        if {![regexp {^(\d+)\*v\(coarse_(\d+)\)$} $term -> weight bit] || $weight != (1 << $bit)} {
            error "bad band_code term '$term'"
        }
        set weight
    }]
    list [lsearch -all -inline $logic_nets coarse_*] [lsearch -all -inline $dco_nets coarse_*] $weights
} -result {{coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7} {coarse_0 coarse_1 coarse_2 coarse_3 coarse_4 coarse_5 coarse_6 coarse_7} {1 2 4 8 16 32 64 128}}

test deck-9 {a preset band beyond the 8-bit bank fails} -body {
    deck_for {} 256
} -returnCodes error -match glob -result {*band '256' is outside 0 to 255*}

test deck-7 {a KP beyond 16 bits fails} -body {
    deck_for {kp 70000}
} -returnCodes error -match glob -result {*kp '70000' is not a 16-bit register value*}

# GAIN SETS
proc case_text {name} {
    global cases
    set in [open [file join $cases $name]]
    set text [read $in]
    close $in
    return $text
}

test gains-1 {six stored sets read with their times, through ngspice progress lines} -body {
    set sets [model::gain_sets [case_text gain_sets.log] {10 12 14 16 18 20}]
    list [dict keys $sets] [dict get $sets 10 kp] [dict get $sets 10 ki] [dict get $sets 20 kp] [dict get $sets 20 ki] \
        [format %.6f [expr {[dict get $sets 12 time] * 1e6}]]
} -result {{10 12 14 16 18 20} 5021 3105 2569 1550 5.600526}

test gains-2 {a garbled set fails} -body {
    model::gain_sets [case_text gain_sets_garbled.log] {10 12 14 16 18 20}
} -returnCodes error -match glob -result {*garbled gain set line 'normalised: ratio 16 kp 31O0*}

test gains-3 {a missing ratio fails} -body {
    model::gain_sets [case_text gain_sets_missing.log] {10 12 14 16 18 20}
} -returnCodes error -match glob -result {*no gain set stored for ratio 14}

test gains-4 {a set stored twice fails} -body {
    model::gain_sets "normalised: ratio 12 kp 1 ki 1 time_ps 5\nnormalised: ratio 12 kp 2 ki 2 time_ps 9\n"
} -returnCodes error -match glob -result {*ratio 12 stored twice*}

# MODEL SENSITIVITY
source [file join $here .. scripts model_sensitivity.tcl]

test sens-1 {the loop record gives the bypass frequency, the gains and the transistor errors in seconds} -body {
    set record [loop_record [file join $cases sensitivity_loop]]
    list [format %.1f [expr {[dict get $record f_bypass] - 5e9}]] [dict get $record gains] \
        [llength [dict get $record errors]] [format %.1e [lindex [dict get $record errors] 4]] \
        [dict get $record parameters preset_fine] [dict get $record vdd]
} -result {72750.0 {kp 3749 ki 2262} 11 2.2e-11 30 0.7}

test sens-1a {the loop record gives the frequency step's offset, bypass frequency and transistor errors} -body {
    set record [loop_record [file join $cases sensitivity_loop]]
    list [dict get $record step_offset] [format %.1f [expr {[dict get $record step_f_bypass] - 5e9}]] \
        [llength [dict get $record step_errors]] [format %.3e [lindex [dict get $record step_errors] 16]] \
        [llength [dict get $record step_bench]]
} -result {7 -16377000.0 21 -1.104e-10 21}

test sens-2 {a garbled transistor error fails} -body {
    loop_record [file join $cases sensitivity_garbled]
} -returnCodes error -match glob -result {*transistor errors*'4O.1', which is not a finite number*}

test sens-3 {a folder without the loop log fails} -body {
    loop_record [file join $cases no_such_loop]
} -returnCodes error -match glob -result {*no loop bench log*}

test sens-3a {a loop folder without the frequency-step run fails} -body {
    loop_record [file join $cases sensitivity_no_step]
} -returnCodes error -match glob -result {*no frequency-step run*}

test sens-3b {a frequency-step run that failed its checks is not compared} -body {
    loop_record [file join $cases sensitivity_step_failed]
} -returnCodes error -match glob -result {*frequency-step run in * failed its checks*}

test sens-4 {each gain patch scales the matched fine period and keeps the frequency at the preset} -body {
    set record [loop_record [file join $cases sensitivity_loop]]
    set parameters [dict get $record parameters]
    set folder [file join $here .. build tests sensitivity]
    lmap variant {fitted gain_0.8 gain_1.25 gain_2} {
        set model [variant_model [file join $folder $variant] $variant]
        set matched [$model eval [list model::match_frequency $parameters 30 5.0005e9]]
        set at_preset [$model eval [list model::frequency $matched 30 30]]
        interp delete $model
        list [format %.3f [expr {[dict get $matched fine_3] / [dict get $parameters fine_3]}]] \
            [format %.3f [expr {1e6 * ($at_preset / 5.0005e9 - 1)}]]
    }
} -result {{1.000 0.000} {0.800 0.000} {1.250 0.000} {2.000 0.000}}

test sens-5 {the KP patch writes twice the KP it is given, and KI as given} -body {
    set model [variant_model [file join $here .. build tests sensitivity kp_2] kp_2]
    set parameters [dict replace [model::fit $search 31 $tdc] preset_fine 45 preset_band 31]
    set channel [file tempfile path deck.sp]
    close $channel
    $model eval [list model::deck $path $parameters [dict create name case cycles 5 lead 0 step 0 step_cycle 0 \
        fine_offset 0 ratio 20 max_step 10p vdd 0.7 root [file join $here ..] kp 2569 ki 1550]]
    interp delete $model
    set in [open $path]
    set text [read $in]
    close $in
    file delete $path
    lmap t {3.5e-9 9.5e-9} {register_word $text reg_wdata 16 $t}
} -result {5138 1550}

test sens-6 {the fitted model's frequency step writes FINE 7 LSB above the preset and repeats the loop bench's own model run} -body {
    set record [loop_record [file join $cases sensitivity_loop]]
    set folder [file join $here .. build tests sensitivity step]
    set model [variant_model $folder fitted]
    set started [start_variant $record $model $folder freq_step]
    set in [open [file join $folder freq_step freq_step.sp]]
    set text [read $in]
    close $in
    set errors [finish_variant $record $started]
    interp delete $model
    list [register_word $text reg_wdata 16 5.5e-9] [llength $errors] \
        [format %.1f [measure::normalised_rms_pct $errors [dict get $record step_bench]]] \
        [format %.1f [measure::phase_step_rms_pct $errors [dict get $record step_errors] 2]]
} -result {37 21 0.0 18.3}

# BANDS OF EVERY RATIO
# A law whose period bends upward with the band, as the ring's does, so a
# guess along the anchors is off and the readings must correct it.
proc bent_law {band fine} {
    expr {1.0 / (120e-12 + 2.6e-12 * $band + 0.006e-12 * $band ** 2 + 0.095e-12 * ($fine - 32))}
}
proc true_band {target} {
    for {set band 255} {$band > 0} {incr band -1} {
        if {[bent_law $band 32] >= $target} {
            return $band
        }
    }
    return 0
}
set bent_anchors {}
foreach band {0 32 128} {
    dict set bent_anchors [list $band 32] [bent_law $band 32]
}
set ratios {10 12 14 16 18 20}

test guess-1 {the guess from the anchors is the slowest band whose period is within the target} -body {
    set periods {100e-12 196e-12 484e-12}
    list [model::serving_guess {0 32 128} $periods [expr {1.0 / 202e-12}]] \
        [model::serving_guess {0 32 128} $periods [expr {1.0 / 199e-12}]] \
        [model::serving_guess {0 32 128} $periods [expr {1.0 / 196e-12}]]
} -result {34 33 32}

test guess-2 {the estimate follows the loop search's guess, rounded, on either side of the middle anchor} -body {
    lmap period {150e-12 300e-12} {format %.3f [model::band_estimate {0 32 128} {100e-12 196e-12 484e-12} $period]}
} -result {16.667 66.667}

test guess-3 {anchors whose period falls with the band fail} -body {
    model::band_estimate {0 32 128} {196e-12 100e-12 484e-12} 150e-12
} -returnCodes error -match glob -result {*does not grow with the band*}

test guess-4 {a garbled anchor period fails} -body {
    model::band_estimate {0 32 128} {100e-12 19.6e-l1 484e-12} 150e-12
} -returnCodes error -match glob -result {*not a finite number*}

test serving-1 {readings at the guessed bands place every ratio in its true band, where the anchors alone miss some} -body {
    set periods [lmap band {0 32 128} {expr {1.0 / [bent_law $band 32]}}]
    set guessed [lmap ratio $ratios {model::serving_guess {0 32 128} $periods [expr {$ratio * 250e6}]}]
    set readings $bent_anchors
    foreach band $guessed {
        foreach fine {16 48} {
            dict set readings [list $band $fine] [bent_law $band $fine]
        }
    }
    set law [model::law $readings [lindex $guessed end] $guessed]
    set placed [dict values [model::serving_bands $law $ratios]]
    set truth [lmap ratio $ratios {true_band [expr {$ratio * 250e6}]}]
    list [expr {$guessed ne $truth}] [expr {$placed eq $truth}] $truth
} -result {1 1 {89 70 56 45 36 28}}

test serving-2 {the bands to keep come first in the table, ahead of other stepped bands} -body {
    set readings $bent_anchors
    foreach band {40 50 60 70 80 90 100} {
        foreach fine {16 48} {
            dict set readings [list $band $fine] [bent_law $band $fine]
        }
    }
    set law [model::law $readings 40 {100 90 70 60 50 40}]
    lmap k {1 2 3 4 5 6 7 8} {dict get $law band_$k}
} -result {0 40 50 60 70 90 100 128}

test serving-3 {a band to keep that holds no fine step fails} -body {
    model::law $search 31 {30}
} -returnCodes error -match glob -result {*band '30' to keep in the table has no fine step*}

# COARSE PLATES' LAG
test lag-1 {20 MHz at the carry of weight 32 at 5 GHz with 3 ps a band is 1/120 of the weight's step} -body {
    set lag [model::plate_lag 20e6 2.9e-9 5e9 3e-12 32]
    list [format %.6f [dict get $lag amplitude]] [dict get $lag tau]
} -result {0.008333 2.9e-9}

test lag-2 {a carry that leaves the ring slow fails, since the law lags only fast} -body {
    model::plate_lag -20e6 2.9e-9 5e9 3e-12 32
} -returnCodes error -match glob -result {*runs fast only*}

test lag-3 {a weight that is not a power of two fails} -body {
    model::plate_lag 20e6 2.9e-9 5e9 3e-12 48
} -returnCodes error -match glob -result {*not a power of two*}

test lag-4 {a garbled time constant fails} -body {
    model::plate_lag 20e6 2.9e-9x 5e9 3e-12 32
} -returnCodes error -match glob -result {*not a finite number*}

test lag-5 {the weight that turns off is the lowest set bit of the band above} -body {
    lmap band {30 31 63 127 0} {model::carry_weight $band}
} -result {1 32 64 128 1}

test lag-6 {a carry from beyond the last band fails} -body {
    model::carry_weight 255
} -returnCodes error -match glob -result {*outside 0 to 255*}

# LOOP RESPONSE
test response-1 {the design loop reads 8.0 MHz and 63 degrees, and twice its G more than twice the bandwidth} -body {
    set response [model::loop_response [file join $here ..] 4e-9 {{20 0.19770 2569 1550} {10 0.39540 2569 1550}}]
    list [format %.3f [expr {[dict get $response 20 bandwidth] / 1e6}]] [format %.2f [dict get $response 20 margin]] \
        [format %.3f [expr {[dict get $response bw_max] / 1e6}]] [format %.2f [dict get $response pm_min]]
} -result {8.025 63.00 20.219 59.82}

test response-2 {every ratio of a response is read, with the worst of them} -body {
    set in [open [file join $cases loop_response.txt]]
    set response [model::response_figures [read $in] $ratios]
    close $in
    list [format %.3f [expr {[dict get $response bw_min] / 1e6}]] [format %.3f [expr {[dict get $response bw_max] / 1e6}]] \
        [dict get $response pm_min] [format %.3f [expr {[dict get $response 14 bandwidth] / 1e6}]]
} -result {6.999 7.957 62.38 7.512}

test response-3 {a garbled bandwidth fails} -body {
    set in [open [file join $cases loop_response_garbled.txt]]
    set text [read $in]
    close $in
    model::response_figures $text $ratios
} -returnCodes error -match glob -result {*garbled loop response line 'N = 14*}

test response-4 {a missing ratio fails} -body {
    set in [open [file join $cases loop_response_missing.txt]]
    set text [read $in]
    close $in
    model::response_figures $text $ratios
} -returnCodes error -match glob -result {*no loop response for ratio 16*}

test response-5 {a gain set with a garbled G fails before the script runs} -body {
    model::loop_response [file join $here ..] 4e-9 {{20 0.19x 2569 1550}}
} -returnCodes error -match glob -result {*not a finite number*}

# TEMPERATURE CROSS
set cold_gains_hot {bw_min 6.8e6 bw_max 10.4e6 pm_min 59.1}
set hot_gains_cold {bw_min 5.7e6 bw_max 8.1e6 pm_min 64.0}

test cross-1 {the worst of both ways takes the lower bandwidth and margin and the higher bandwidth} -body {
    dict values [model::worst_response $cold_gains_hot $hot_gains_cold]
} -result {5700000.0 10400000.0 59.1}

test cross-2 {the same in the other order} -body {
    dict values [model::worst_response $hot_gains_cold $cold_gains_hot]
} -result {5700000.0 10400000.0 59.1}

test cross-3 {a way without its margin fails} -body {
    model::worst_response [dict remove $cold_gains_hot pm_min] $hot_gains_cold
} -returnCodes error -match glob -result {*without pm_min*}

test cross-4 {a garbled bandwidth fails} -body {
    model::worst_response [dict replace $cold_gains_hot bw_max 10.4e6x] $hot_gains_cold
} -returnCodes error -match glob -result {*not a finite number*}

test header-1 {the corner header reads 25 C and takes -20 C with nothing else changed} -body {
    set in [open [file join $cases header_tt.spice]]
    set text [read $in]
    close $in
    set cold [model::temperature_header $text -20]
    list [model::header_temperature $text] [model::header_temperature $cold] \
        [expr {[string map {".temp -20" ".temp 25"} $cold] eq $text}]
} -result {25 -20 1}

test header-2 {a header without .temp fails} -body {
    set in [open [file join $cases header_no_temp.spice]]
    set text [read $in]
    close $in
    model::temperature_header $text 105
} -returnCodes error -match glob -result {*0 .temp lines, not one*}

test header-3 {a garbled .temp fails} -body {
    set in [open [file join $cases header_garbled_temp.spice]]
    set text [read $in]
    close $in
    model::header_temperature $text
} -returnCodes error -match glob -result {*garbled .temp line '.temp 25C'*}
