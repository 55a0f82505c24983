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
    foreach key {cell_delay threshold ref_delay cpu} {
        puts "$key = [format %.6e [dict get $gap $key]]"
    }
    set k 0
    foreach shift [dict get $gap clock_shifts] {
        puts "clock_shift_$k = [format %.6e $shift]"
        incr k
    }
    exit 0
}

# CELL DELAY, CODE AT ZERO LEAD AND DITHER STEPS
# Nine samples at zero lead, one at each dither code and code 0 twice, in
# an order that makes every load switch both ways. Each step is the shift
# of the sample clock from one code to the next, judged against an eighth
# of the rising cell delay, since the code counts the rising div edge. The
# eighth gap, the cell less the shift at code 7, is where the locked loop
# sits (TDC notes, Dither), so it is judged with them.
set max_step 1p
set order {0 7 1 6 2 5 3 4 0}
set samples [tdc::deck [file join $dir tdc.sp] $root $vdd [lrepeat [llength $order] 0] $max_step $order]
set run [spice::start $dir [file join $dir tdc.sp]]
spice::finish $run
set result [tdc::read [file join $dir tdc.txt] $vdd $samples]
set rise [dict get $result rise]
set fall [dict get $result fall]
set cell [dict get $rise mean]
set rise_ps [expr {$cell * 1e12}]
set fall_ps [expr {[dict get $fall mean] * 1e12}]
puts "cells rise (ps): [lmap d [dict get $rise cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cells fall (ps): [lmap d [dict get $fall cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cell_delay_rise_ps = [format %.2f $rise_ps]"
puts "cell_delay_fall_ps = [format %.2f $fall_ps]"
puts "cell_delay_ps = [format %.2f [expr {($rise_ps + $fall_ps) / 2}]]"
puts "cell_delay_spread_pct = [format %.1f [expr {max([dict get $rise spread_pct], [dict get $fall spread_pct])}]]"

# The error is the div crossing minus the ref_clk crossing at the pins, so
# a positive error means div is late.
set readings [dict get $result readings]
set reading [lindex $readings 0]
set error_ps [expr {-[dict get $reading lead] * 1e12}]
if {abs($error_ps) > 1.0} {
    error "tdc: div and ref_clk cross the pins [format %.2f $error_ps] ps apart, more than 1 ps"
}
puts "zero_error_ps = [format %.3f $error_ps]"
foreach reading $readings {
    puts "sample at zero lead: dither [dict get $reading dither], code [dict get $reading code], sample clock [format %.3f [expr {[dict get $reading clock_delay] * 1e12}]] ps after ref_clk"
}
puts "code_at_zero = [dict get [lindex $readings 0] code]"
set shifts [tdc::clock_shifts $readings]
set gaps [tdc::dither_gaps $shifts $cell]
set errors [dict get $gaps errors]
for {set k 1} {$k < 8} {incr k} {
    puts "dither_step_${k}_ps = [format %.3f [expr {[lindex [dict get $gaps gaps] [expr {$k - 1}]] * 1e12}]]"
}
puts "dither_gap_closing_ps = [format %.3f [expr {[lindex [dict get $gaps gaps] 7] * 1e12}]]"
puts "dither_eighth_ps = [format %.3f [expr {$cell / 8 * 1e12}]]"
puts "dither_gap_errors (cell): [lmap e $errors {format %+.4f $e}]"
lassign [tdc::worst_step $errors] worst position
puts "dither_worst_gap = $position"
puts "dither_step_error_pct_cell = [format %.2f [expr {100 * $worst}]]"
puts "dither_step_error_abs_pct_cell = [format %.2f [expr {100 * abs($worst)}]]"
puts "dither_span_ps = [format %.3f [expr {[lindex $shifts 7] * 1e12}]]"
set retime [tdc::retime_timing [file join $dir tdc.txt] $vdd $samples]
puts "cpu_s = [format %.1f [spice::cpu_seconds $run]]"

# IN-LOCK GAIN
# The quantiser gain of the locked loop, cycle by cycle with the logic's
# arithmetic and these shifts, at the random time error of the jitter
# budget and at half and twice it, for N = 20 and N = 10 at the design
# loop (Kp G = 0.124, zero at 1.5 MHz). The error and G are estimates from
# the jitter notes (tdc::random_error), since no bench measures the random
# error of a sample at the corner.
set corner [spice::env SIGNOFF_CORNER]
set sigma [tdc::random_error $corner]
puts "random_time_error_ps = [format %.3f [expr {$sigma * 1e12}]]"
set worst_gain 0.0
foreach ratio {20 10} {
    set gain [tdc::budget_gain $corner $cell $ratio]
    set kp [expr {round(0.124 / $gain * 4096)}]
    set ki [expr {round(0.124 / $gain * 2 * 3.14159265358979 * 1.5e6 * 4e-9 * 65536)}]
    set values [tdc::in_lock_gain $root $gain $kp $ki 0.0 $cell $shifts $sigma]
    puts "in-lock gain at N = $ratio (G [format %.4f $gain], KP $kp, KI $ki): [dict get $values half], [dict get $values one] and [dict get $values twice] at half, one and twice the random error"
    puts "in_lock_gain_n$ratio = [dict get $values one]"
    set worst_gain [expr {max($worst_gain, [dict get $values deviation_pct])}]
}
puts "in_lock_gain_deviation_pct = [format %.2f $worst_gain]"

# THRESHOLD AND CLOCK SHIFTS AT THE RING DECKS' STEP
# The loop model takes the step from 8 to 9 at code 0 and the clock shifts
# of these decks, at the ring decks' 2.5 ps step.
set gap [tdc::find_threshold $dir $root $vdd $threshold_step]
foreach reading [lsort -real -index 1 [lmap r [dict get $gap readings] {list [dict get $r code] [dict get $r lead] [dict get $r dither]}]] {
    lassign $reading code lead dither
    puts "sample: lead [format %.2f [expr {$lead * 1e12}]] ps, code $code, dither $dither"
}
puts "threshold_ps = [format %.2f [expr {[dict get $gap threshold] * 1e12}]]"
puts "threshold_gap_ps = [format %.2f [expr {([dict get $gap high] - [dict get $gap low]) * 1e12}]]"
puts "threshold_clock_shifts (ps): [lmap shift [dict get $gap clock_shifts] {format %.2f [expr {$shift * 1e12}]}]"
puts "threshold_cpu_s = [format %.1f [dict get $gap cpu]]"

# RETIME CLOCK
# The longest delay of the retime edge after the sample edge, and the least
# setup of a sampler output to it, over every sample of every deck. The
# samples near the step from 8 to 9 give the slowest sampler.
set worst [tdc::retime_worst [concat [dict get $retime delays] [dict get $gap retime_delays]] \
    [concat [dict get $retime setups] [dict get $gap retime_setups]]]
puts "retime_delay_ps = [format %.1f [expr {[dict get $worst delay] * 1e12}]]"
puts "retime_setup_ps = [format %.1f [expr {[dict get $worst setup] * 1e12}]]"
