#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# EDGES AT THE SOURCES
# The package and the decoupling ring for about 2 ns after the supply ramp
# (30 mV at 1 ns), so the first edge waits until the ripple is below 2 mV.
set edge_time 30e-12
set t_rise 3.0e-9                     ;# div rises down the line with the samplers open
set t_fall 3.4e-9                     ;# and falls
set t_sample 3.8e-9                   ;# div and the reference rise together
set t_release 4.2e-9                  ;# reference falls and the retime flops take the code
set t_read 4.7e-9
set t_stop 4.8e-9
set max_step 1p

set taps {}
set code_nets {}
for {set k 0} {$k < 16} {incr k} {
    lappend taps xtdc.tap_$k
    lappend code_nets tdc_code_$k
}

# DECK
# div and ref_clk each come from a ref_buffer behind 1 kOhm, and each drives
# one tdc_cell input beside its 1 fF wire in the TDC parent, so the two pins
# cross together when the two sources rise together. The wire on div and
# ref_clk is the one in the TDC parent and is not added again here.
set v_high [format %.4f $vdd]
set div_points [list 0 0 $t_rise 0 [expr {$t_rise + $edge_time}] $v_high \
    $t_fall $v_high [expr {$t_fall + $edge_time}] 0 \
    $t_sample 0 [expr {$t_sample + $edge_time}] $v_high]
set lines [list "dhara-tile TDC cell delay and centre code" [spice::preamble $root {tdc}]]

lappend lines \
    "* SUPPLY AND RETURN" \
    {*}[spice::package_lines 0.5e-9] \
    "rgrid tile vdd {0.25*res_scale}" \
    "cdecouple vdd vss {20p*cap_scale}"

lappend lines \
    "* REFERENCE AND DIV DRIVERS" \
    "vref ref_source 0 pulse(0 $v_high $t_sample $edge_time $edge_time [expr {$t_release - $t_sample - $edge_time}] 10n)" \
    "rref ref_source ref_in 1k" \
    "cref_in ref_in vss {1f*cap_scale*wire_scale}" \
    "xref_buffer ref_in ref_clk vdd vss ref_buffer" \
    "vdiv div_source 0 pwl([join [lmap {t v} $div_points {format "%.6e %s" $t $v}] " "])" \
    "rdiv div_source div_in 1k" \
    "cdiv_in div_in vss {1f*cap_scale*wire_scale}" \
    "xdiv_buffer div_in div vdd vss ref_buffer"

lappend lines \
    "* TDC" \
    "xtdc div ref_clk [join $code_nets { }] vdd vss tdc"
foreach net $code_nets {
    lappend lines "c$net $net vss {1f*cap_scale*wire_scale}"
}

# The supply ramps from 0 V with uic, because decks with flops found no
# operating point at ff.
set saved [concat v(vdd) v(vss) v(div) v(ref_clk) [lmap net $taps {format v(%s) $net}] [lmap net $code_nets {format v(%s) $net}]]
lappend lines \
    ".options method=trap rshunt=1e12" \
    ".control" \
    "set noaskquit" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "save [join $saved { }]" \
    "tran 1p $t_stop 0 $max_step uic" \
    "rusage time" \
    "wrdata tdc.txt [join $saved { }]" \
    ".endc" \
    ".end"
set deck [file join $dir tdc.sp]
spice::write $deck [join $lines \n]

# RUN
set log [spice::run $dir $deck]
if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> analysis]} {
    error "tdc: no analysis time in the log"
}
set waves [measure::read_table [file join $dir tdc.txt]]
set times [measure::column $waves time]
set half [expr {$vdd / 2}]
set tap_waves [lmap net $taps {measure::column $waves v($net)}]

# CELL DELAY
set rise [measure::line_delay $times $tap_waves $half rise $t_rise $t_fall]
set fall [measure::line_delay $times $tap_waves $half fall $t_fall $t_sample]
set rise_ps [expr {[dict get $rise mean] * 1e12}]
set fall_ps [expr {[dict get $fall mean] * 1e12}]
puts "cells rise (ps): [lmap d [dict get $rise cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cells fall (ps): [lmap d [dict get $fall cells] {format %.2f [expr {$d * 1e12}]}]"
puts "cell_delay_rise_ps = [format %.2f $rise_ps]"
puts "cell_delay_fall_ps = [format %.2f $fall_ps]"
puts "cell_delay_ps = [format %.2f [expr {($rise_ps + $fall_ps) / 2}]]"
puts "cell_delay_spread_pct = [format %.1f [expr {max([dict get $rise spread_pct], [dict get $fall spread_pct])}]]"

# CODE AT ZERO ERROR
# The error is the div crossing minus the ref_clk crossing at the TDC pins,
# so a positive error means div is late.
set t_end [expr {$t_sample + 0.3e-9}]
set div_edges [measure::within [measure::crossings $times [measure::column $waves v(div)] $half rise] $t_sample $t_end]
set ref_edges [measure::within [measure::crossings $times [measure::column $waves v(ref_clk)] $half rise] $t_sample $t_end]
if {[llength $div_edges] != 1 || [llength $ref_edges] != 1} {
    error "tdc: [llength $div_edges] div and [llength $ref_edges] ref_clk rising edges at the pins after [expr {$t_sample * 1e9}] ns, expected one each"
}
set error_ps [expr {([lindex $div_edges 0] - [lindex $ref_edges 0]) * 1e12}]
if {abs($error_ps) > 1.0} {
    error "tdc: div and ref_clk cross the pins [format %.2f $error_ps] ps apart, more than 1 ps"
}
set bits [lmap net $code_nets {measure::interpolate $times [measure::column $waves v($net)] $t_read}]
puts "code bits at [format %.1f [expr {$t_read * 1e9}]] ns: [lmap v $bits {expr {$v > $half}}]"
puts "zero_error_ps = [format %.3f $error_ps]"
puts "code_at_zero = [measure::tdc_code $bits $vdd]"
puts "analysis_s = $analysis"
