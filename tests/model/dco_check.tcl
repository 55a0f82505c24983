#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts model.tcl]

set dir [file join $root build model_check]
set count_large 30000
file mkdir $dir
set vdd 0.7
# Seven bands, with a fine period that grows in the slower bands, so that
# both interpolations are read.
set parameters [dict create bands 7 \
    band_1 0 freq_1 8.623035e9 fine_1 9.5079e-14 band_2 30 freq_2 5.108504e9 fine_2 9.5079e-14 \
    band_3 31 freq_3 5.029992e9 fine_3 9.5079e-14 band_4 32 freq_4 4.952282e9 fine_4 9.6e-14 \
    band_5 128 freq_5 1.932868e9 fine_5 1.05e-13 band_6 200 freq_6 1.33e9 fine_6 1.10e-13 \
    band_7 255 freq_7 1.07e9 fine_7 1.12e-13 lag_amplitude 0 lag_tau 3e-9]
set lagged [dict replace $parameters lag_amplitude 0.5]
set failures 0

proc check {name ok detail} {
    global failures
    puts "[expr {$ok ? {pass} : {FAIL}}]: $name ($detail)"
    if {!$ok} {
        incr failures
    }
}

# Code line levels of one setting: coarse, thermometer, binary fine, m.
proc levels {band fine m} {
    global vdd
    set result [lmap bit [model::bits $band $model::coarse_bits] {expr {$bit * $vdd}}]
    for {set k 0} {$k < 7} {incr k} {
        lappend result [expr {(($fine >> 3) > $k) * $vdd}]
    }
    lappend result {*}[lmap bit [model::bits [expr {$fine & 7}] 3] {expr {$bit * $vdd}}]
    lappend result {*}[lmap bit [model::bits $m 4] {expr {$bit * $vdd}}]
    return $result
}

# DECK
# Free-running copies at six settings (three with the upper coarse bits, up
# to the slowest band), one copy held with a start phase,
# two counters gated twice (one started near the count a cold start
# reaches), one copy restarted once, two copies that step to a faster and
# a slower band with the plate lag, and the quantiser at six leads.
set tdc_shifts {1.2 2.5 3.7 5.0 6.2 7.5 9.0}
set lines [list "model check" [model::law_card dco $parameters] \
    [model::law_card held $parameters "phase_start=0.015 closing=1"] \
    [model::law_card lagged $lagged] \
    [model::law_card late $parameters "restart_delay=50e-12 restart_phase=0.5"] \
    [model::law_card shifted $parameters "restart_delay=50e-12 restart_phase=0.25"] \
    ".model tdc dhara_tdc cell_delay=10e-12 threshold=2e-12 [join [lmap code {1 2 3 4 5 6 7} shift $tdc_shifts {format shift_%d=%se-12 $code $shift}]]" \
    "vsupply vdd 0 $vdd" "vzero zero 0 0" \
    [model::pwl gate gate [list 0 0 10e-9 0 10.02e-9 $vdd 42e-9 $vdd 42.02e-9 0 60e-9 0 60.02e-9 $vdd 76e-9 $vdd 76.02e-9 0]] \
    [model::pwl restart restart [list 0 0 50e-9 0 50.02e-9 $vdd 54e-9 $vdd 54.02e-9 0]] \
    "voffset offset 0 0.25" \
    ".ic v(count_large)=$count_large"]
set settings {fast {31 45 10} slow {31 51 10} half {31 45 5} upper {200 20 10} slowest {255 45 10} between {160 10 10}
    held {31 45 10} small {31 45 10} large {31 45 10} restarted {31 51 10} late {31 51 10} shifted {31 51 10}
    faster {31 45 10} slower {30 45 10}}
set gates {small gate large gate}
set restarts {restarted restart late restart shifted restart}
set t_band 20e-9
set band_lines {faster {vdd 0} slower {0 vdd}}
foreach {name setting} $settings {
    set nets {}
    set k 0
    foreach level [levels {*}$setting] {
        if {$k == 0 && [dict exists $band_lines $name]} {
            lassign [string map [list vdd $vdd] [dict get $band_lines $name]] before after
            lappend lines [model::pwl ${name}_$k ${name}_$k [list 0 $before $t_band $before [expr {$t_band + 20e-12}] $after]]
        } else {
            lappend lines "v${name}_$k ${name}_$k 0 $level"
        }
        lappend nets ${name}_$k
        incr k
    }
    set card [expr {$name in {held late shifted} ? $name : ([dict exists $band_lines $name] ? "lagged" : "dco")}]
    set gate [expr {[dict exists $gates $name] ? [dict get $gates $name] : "zero"}]
    set restart [expr {[dict exists $restarts $name] ? [dict get $restarts $name] : "zero"}]
    set offset [expr {$name eq "shifted" ? "offset" : "zero"}]
    set bits [lmap k {0 1 2 3 4 5 6 7 8 9} {format count_%s_%d $name $k}]
    lappend lines "n$name [join $nets] zero $gate $restart $offset phase_$name count_$name behind_$name div_$name clk_$name lead_$name freq_$name [join $bits] vdd 0 $card"
}
# Each lead is read at a dither code, with unequal shifts. The code at 0
# and -4 ps moves only at code 4 and 0 ps, and the pairs at codes 7 and 3
# sit 0.1 ps either side of the threshold.
set leads {0 2.5 -100 100 0 -4 -6.9 -7.1 -0.6}
set dithers {0 0 0 0 4 4 7 7 3}
set k 0
foreach lead $leads dither $dithers {
    lappend lines "vlead_$k lead_in_$k 0 $lead"
    foreach bit {0 1 2} {
        lappend lines "vdither_${k}_$bit dither_${k}_$bit 0 [expr {(($dither >> $bit) & 1) * $vdd}]"
    }
    lappend lines "ntdc_$k lead_in_$k dither_${k}_0 dither_${k}_1 dither_${k}_2 [join [lmap t {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tap_%d_%d $k $t}]] vdd 0 tdc"
    incr k
}
set saves {v(phase_fast) v(phase_slow) v(phase_half) v(phase_upper) v(phase_slowest) v(phase_between) v(lead_held) v(div_fast)
    v(lead_restarted) v(lead_late) v(lead_shifted) v(phase_faster) v(phase_slower)
    v(freq_fast) v(freq_slow) v(freq_half) v(freq_upper) v(freq_slowest) v(freq_between) v(freq_faster)}
foreach name {small large} {
    lappend saves v(count_$name) {*}[lmap k {0 1 2 3 4 5 6 7 8 9} {format v(count_%s_%d) $name $k}]
}
for {set k 0} {$k < [llength $leads]} {incr k} {
    lappend saves {*}[lmap t {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format v(tap_%d_%d) $k $t}]
}
lappend lines ".options method=trap rshunt=1e12" ".control" "set wr_singlescale" "set wr_vecnames" \
    "save [join $saves]" "tran 1p 100n 0 10p uic" "wrdata check.txt [join $saves]" ".endc" ".end"
set out [open [file join $dir check.sp] w]
puts $out [join $lines \n]
close $out
set init [open [file join $dir .spiceinit] w]
puts $init "set num_threads=1"
foreach name {dco tdc} {
    set path [file join $root build model $name.osdi]
    if {![file readable $path]} {
        puts "FAIL: no compiled model at $path"
        exit 1
    }
    puts $init "osdi $path"
}
close $init
if {[catch {exec sh -c "cd '$dir' && ngspice -b check.sp > check.log 2>&1"} message]} {
    puts "FAIL: ngspice stopped: $message"
    exit 1
}

# CHECKS
set waves [measure::read_table [file join $dir check.txt]]
set times [measure::column $waves time]
foreach {name setting} {fast {31 45 20} slow {31 51 20} half {31 45 10} upper {200 20 20} slowest {255 45 20} between {160 10 20}} {
    lassign $setting band fine ratio
    set drift [measure::phase_drift_ppm $times [measure::column $waves v(phase_$name)] 10e-9 100e-9 250e6]
    set measured [expr {250e6 * (1 + 1e-6 * $drift) * $ratio}]
    set expected [model::frequency $parameters $band $fine]
    set ppm [measure::ppm $measured $expected]
    check "DCO frequency, band $band, fine $fine, N = $ratio" [expr {abs($ppm) < 1}] \
        "[format %.6f [expr {$measured / 1e9}]] GHz against [format %.6f [expr {$expected / 1e9}]] GHz"
    set output [expr {1e9 * [measure::interpolate $times [measure::column $waves v(freq_$name)] 50e-9]}]
    check "freq output, band $band, fine $fine" [expr {abs([measure::ppm $output $expected]) < 1}] \
        "[format %.6f [expr {$output / 1e9}]] GHz against [format %.6f [expr {$expected / 1e9}]] GHz"
}
set f_div [measure::mean_frequency $times [measure::column $waves v(div_fast)] [expr {$vdd / 2}] 10e-9 100e-9]
set expected [expr {[model::frequency $parameters 31 45] / 20}]
check "div edges at f/N" [expr {abs([measure::ppm $f_div $expected]) < 100}] \
    "[format %.4f [expr {$f_div / 1e6}]] MHz against [format %.4f [expr {$expected / 1e6}]] MHz"
set lead [measure::interpolate $times [measure::column $waves v(lead_held)] 50e-9]
set expected [expr {0.015 * 20 / [model::frequency $parameters 31 45] * 1e12}]
check "lead of a held phase" [expr {abs($lead - $expected) < 0.01}] \
    "[format %.3f $lead] ps against [format %.3f $expected] ps"

# PLATE LAG
# Band 31 to 30 overshoots by half the band step in period, decaying with
# 3 ns from the middle of the code edge, and band 30 to 31 has no lag. Each
# window's mean frequency from the phase drift against the law integrated
# over the same window.
proc lagged_mean {parameters band_from band_to fine t_step t_from t_to} {
    set base [expr {1.0 / [model::frequency $parameters $band_to 32]}]
    set before [expr {1.0 / [model::frequency $parameters $band_from 32]}]
    set offset [expr {($fine - 32) * [model::fine_period $parameters $band_to]}]
    set amplitude [dict get $parameters lag_amplitude]
    set tau [dict get $parameters lag_tau]
    set count 2000
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set t [expr {$t_from + ($k + 0.5) * ($t_to - $t_from) / $count - $t_step}]
        set behind [expr {min($base - $before, 0) * exp(-$t / $tau)}]
        set sum [expr {$sum + 1.0 / ($base + $amplitude * $behind + $offset)}]
    }
    expr {$sum / $count}
}
foreach {name band_from band_to} {faster 31 30 slower 30 31} {
    foreach {t_from t_to} {20.1e-9 23.1e-9 30e-9 40e-9} {
        set drift [measure::phase_drift_ppm $times [measure::column $waves v(phase_$name)] $t_from $t_to 250e6]
        set measured [expr {250e6 * (1 + 1e-6 * $drift) * 20}]
        set expected [lagged_mean $lagged $band_from $band_to 45 [expr {$t_band + 10e-12}] $t_from $t_to]
        set ppm [measure::ppm $measured $expected]
        check "band $band_from to $band_to with the plate lag, [format %.1f [expr {$t_from * 1e9}]] to [format %.1f [expr {$t_to * 1e9}]] ns" \
            [expr {abs($ppm) < 20}] "[format %.6f [expr {$measured / 1e9}]] GHz against [format %.6f [expr {$expected / 1e9}]] GHz"
    }
}

# COUNTER
# Edges from the start (half an edge in), before each window and after it,
# against the gated time at f/2. The bits must read floor(edges) modulo 1024.
set f_counter [model::frequency $parameters 31 45]
foreach {name start} [list small 0 large $count_large] {
    foreach {t_read gated} {5e-9 0 50e-9 32e-9 58e-9 32e-9 90e-9 48e-9} {
        set expected [model::counted [expr {$start + 0.5}] $f_counter $gated]
        set edges [expr {[measure::interpolate $times [measure::column $waves v(count_$name)] $t_read] + 0.5}]
        set levels [lmap k {0 1 2 3 4 5 6 7 8 9} {measure::interpolate $times [measure::column $waves v(count_${name}_$k)] $t_read}]
        set code [model::count_code $expected]
        set read 0
        set clean 1
        foreach level $levels weight {1 2 4 8 16 32 64 128 256 512} {
            if {$level > 0.9 * $vdd} {
                incr read $weight
            } elseif {$level > 0.1 * $vdd} {
                set clean 0
            }
        }
        check "count from $start at [format %.0f [expr {$t_read * 1e9}]] ns" \
            [expr {abs($edges - $expected) < 0.01 && $clean && $read == $code}] \
            "[format %.4f $edges] edges against [format %.4f $expected], bits read $read against $code"
    }
}

# RESTART
# The lead drifts from the start, is pulled to zero while div_restart is
# high (50 to 54 ns) and drifts again from there.
set f_restarted [model::frequency $parameters 31 51]
set lead_restarted [measure::column $waves v(lead_restarted)]
foreach {t_read t_from} {49e-9 0 54e-9 54.01e-9 66e-9 54.01e-9} {
    set lead [measure::interpolate $times $lead_restarted $t_read]
    set expected [model::drift_lead $f_restarted 20 250e6 [expr {max($t_read - $t_from, 0)}]]
    check "lead of a restarted divider at [format %.0f [expr {$t_read * 1e9}]] ns" \
        [expr {abs($lead - $expected * 1e12) < 0.5}] "[format %.2f $lead] ps against [format %.2f [expr {$expected * 1e12}]] ps"
}

# A restart with a delay of 50 ps and half an f/2 period leaves div that
# much behind the reference edge. The second copy takes a quarter period
# from restart_phase and a quarter from its restart_offset input.
set behind [expr {-(50e-12 + 0.5 * 2 / $f_restarted)}]
foreach name {late shifted} {
    set leads_read [measure::column $waves v(lead_$name)]
    foreach {t_read t_from} {54e-9 54.01e-9 66e-9 54.01e-9} {
        set lead [measure::interpolate $times $leads_read $t_read]
        set expected [expr {$behind + [model::drift_lead $f_restarted 20 250e6 [expr {max($t_read - $t_from, 0)}]]}]
        check "lead of a divider restarted late ($name) at [format %.0f [expr {$t_read * 1e9}]] ns" \
            [expr {abs($lead - $expected * 1e12) < 0.5}] "[format %.2f $lead] ps against [format %.2f [expr {$expected * 1e12}]] ps"
    }
}

set k 0
foreach lead $leads dither $dithers {
    set taps [lmap t {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {measure::interpolate $times [measure::column $waves v(tap_${k}_$t)] 50e-9}]
    set code [measure::tdc_code $taps $vdd]
    set shift [expr {$dither ? [lindex $tdc_shifts [expr {$dither - 1}]] : 0}]
    set expected [model::tdc_code [expr {$lead * 1e-12}] 2e-12 10e-12 [expr {$shift * 1e-12}]]
    check "TDC code at a lead of $lead ps, dither $dither" [expr {$code == $expected}] "$code against $expected"
    incr k
}
exit [expr {$failures > 0}]
