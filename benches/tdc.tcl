#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts tdc.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# The decks that find the step from 8 to 9 take the ring decks' 2.5 ps
# maximum step. At 2 ps, the transistor run's, the settling run at ff that
# the loop bench fits from them stopped with a time step too small.
set threshold_step 2.5p

# THRESHOLD ALONE
# The loop bench runs this beside its DCO search, since the sample decks
# need only the corner. Its ngspice keeps the loop bench's priority.
if {[lindex $argv 0] eq "threshold"} {
    set spice::niceness 0
    set gap [tdc::find_threshold $dir $root $vdd $threshold_step]
    foreach reading [lsort -real -index 1 [lmap r [dict get $gap readings] {list [dict get $r code] [dict get $r lead] [dict get $r dither]}]] {
        lassign $reading code lead dither
        puts "tdc sample: lead [format %.2f [expr {$lead * 1e12}]] ps, code $code, dither $dither"
    }
    foreach key {cell_delay threshold ref_delay cpu threshold_high dither_step clock_shift} {
        puts "$key = [format %.6e [dict get $gap $key]]"
    }
    exit 0
}

# CELL DELAY, CODE AT ZERO LEAD AND DITHER STEP
# Two samples at zero lead, the second with tdc_dither high. The dither
# step is the shift of the sample clock between them, judged against half
# the rising cell delay, since the code counts the rising div edge.
set max_step 1p
set samples [tdc::deck [file join $dir tdc.sp] $root $vdd {0 0} $max_step {0 1}]
set run [spice::start $dir [file join $dir tdc.sp]]
spice::finish $run
set result [tdc::read [file join $dir tdc.txt] $vdd $samples]
set rise [dict get $result rise]
set fall [dict get $result fall]
set rise_ps [expr {[dict get $rise mean] * 1e12}]
set fall_ps [expr {[dict get $fall mean] * 1e12}]
puts "cells rise (ps): [lmap d [dict get $rise cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cells fall (ps): [lmap d [dict get $fall cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cell_delay_rise_ps = [format %.2f $rise_ps]"
puts "cell_delay_fall_ps = [format %.2f $fall_ps]"
puts "cell_delay_ps = [format %.2f [expr {($rise_ps + $fall_ps) / 2}]]"
puts "cell_delay_spread_pct = [format %.1f [expr {max([dict get $rise spread_pct], [dict get $fall spread_pct])}]]"

# The error is the div crossing minus the ref_clk crossing at the pins, so
# a positive error means div is late.
set reading [lindex [dict get $result readings] 0]
set error_ps [expr {-[dict get $reading lead] * 1e12}]
if {abs($error_ps) > 1.0} {
    error "tdc: div and ref_clk cross the pins [format %.2f $error_ps] ps apart, more than 1 ps"
}
puts "zero_error_ps = [format %.3f $error_ps]"
puts "code_at_zero = [dict get $reading code]"
puts "code_at_zero_high = [dict get [lindex [dict get $result readings] 1] code]"
set step [tdc::clock_shift [dict get $result readings]]
set error_pct [tdc::step_error_pct $step [dict get $rise mean]]
puts "dither_step_ps = [format %.2f [expr {$step * 1e12}]]"
puts "dither_half_cell_ps = [format %.2f [expr {[dict get $rise mean] / 2 * 1e12}]]"
puts "dither_step_error_pct = [format %.1f $error_pct]"
puts "dither_step_error_abs_pct = [format %.1f [expr {abs($error_pct)}]]"
set retime [tdc::retime_timing [file join $dir tdc.txt] $vdd $samples]
puts "cpu_s = [format %.1f [spice::cpu_seconds $run]]"

# THRESHOLDS
# At the decks' 2.5 ps step a code can move by about 0.5 ps of lead from
# one sample to another, so the difference of the two thresholds is the
# coarser reading of the dither step, and the mean shift of the sample
# clock in the same decks the finer one.
set gap [tdc::find_threshold $dir $root $vdd $threshold_step]
foreach reading [lsort -real -index 1 [lmap r [dict get $gap readings] {list [dict get $r code] [dict get $r lead] [dict get $r dither]}]] {
    lassign $reading code lead dither
    puts "sample: lead [format %.2f [expr {$lead * 1e12}]] ps, code $code, dither $dither"
}
puts "threshold_ps = [format %.2f [expr {[dict get $gap threshold] * 1e12}]]"
puts "threshold_gap_ps = [format %.2f [expr {([dict get $gap high] - [dict get $gap low]) * 1e12}]]"
puts "threshold_high_ps = [format %.2f [expr {[dict get $gap threshold_high] * 1e12}]]"
puts "threshold_high_gap_ps = [format %.2f [expr {[dict get $gap gap_high] * 1e12}]]"
puts "threshold_step_ps = [format %.2f [expr {[dict get $gap dither_step] * 1e12}]]"
puts "threshold_clock_shift_ps = [format %.2f [expr {[dict get $gap clock_shift] * 1e12}]]"
puts "threshold_cpu_s = [format %.1f [dict get $gap cpu]]"

# RETIME CLOCK
# The longest delay of the retime edge after the sample edge, and the least
# setup of a sampler output to it, over every sample of every deck. The
# samples near the step from 8 to 9 give the slowest sampler.
set worst [tdc::retime_worst [concat [dict get $retime delays] [dict get $gap retime_delays]] \
    [concat [dict get $retime setups] [dict get $gap retime_setups]]]
puts "retime_delay_ps = [format %.1f [expr {[dict get $worst delay] * 1e12}]]"
puts "retime_setup_ps = [format %.1f [expr {[dict get $worst setup] * 1e12}]]"
