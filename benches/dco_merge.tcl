#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts dco.tcl]
source [file join $root scripts fine_merge.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# SETTINGS
# The dco bench's step and tolerance, coarser than those of the whole
# deck, which takes the merged cells.
set max_step 4p
set options "method=trap reltol=1e-3"
set settle [dict create start 1.5e-9 coarse 3e-9 fine 0.8e-9]
set cycles 12
set f_estimate 4.85e9

# A band and fine code near 5.0 GHz at each corner (5.008, 4.995 and
# 5.002 GHz at tt, ss and ff). The code ends in binary 011 and the next one
# in 100, so that every kind of element is read both on and off.
set settings [dict create tt {31 43} ss {5 27} ff {74 43}]

# DECKS
set process [string tolower [spice::env SIGNOFF_PROCESS]]
if {![dict exists $settings $process]} {
    error "dco_merge: no band and code for process '$process'"
}
lassign [dict get $settings $process] band code
set t_change [dco::whole_ps [expr {[dict get $settle start] + ($cycles + 1) / $f_estimate}]]
set t_stop [dco::whole_ps [expr {$t_change + [dict get $settle fine] + ($cycles + 1) / $f_estimate}]]
set schedule [list [list 0 $band $code] [list $t_change $band [expr {$code + 1}]]]

set jobs {}
set outputs {}
foreach fine {units merged} {
    set dco::fine_cells $fine
    set deck [file join $dir merge_$fine.sp]
    dict set outputs $fine [dco::deck $deck "dco merge $fine" $schedule $t_stop $max_step $options]
    set in [open $deck]
    set text [read $in]
    close $in
    if {![string match "*[file tail [spice::fine_cells $root $fine]]*" $text]} {
        error "dco_merge: $deck does not include its $fine fine cells"
    }
    lappend jobs [list $fine $deck]
}
dco::run_all $dir $jobs 2

# READINGS
set edges {}
set readings {}
foreach fine {units merged} {
    set table [measure::read_table [dict get $outputs $fine]]
    dict set readings $fine [dco::readings $table $schedule $t_stop $settle $vdd $cycles]
    dict set edges $fine [measure::crossings [measure::column $table time] [measure::column $table v(dco_clk)] [expr {$vdd / 2}]]
    set seconds [spice::cpu_seconds [list merge_$fine.sp [file join $dir merge_$fine.log] {}]]
    dict set cpu $fine $seconds
    foreach reading [dict get $readings $fine] {
        lassign $reading band_read code_read f
        puts "$fine: band $band_read fine $code_read: [format %.6f [expr {$f / 1e9}]] GHz"
    }
    puts "$fine: [format %.1f $seconds] s of CPU"
}

set largest 0.0
foreach unit_reading [dict get $readings units] merged_reading [dict get $readings merged] {
    set ppm [fine_merge::frequency_ppm [lindex $unit_reading 2] [lindex $merged_reading 2]]
    puts "fine [lindex $unit_reading 1]: merged against units [format %+.2f $ppm] ppm"
    set largest [expr {max($largest, abs($ppm))}]
}
set steps {}
foreach fine {units merged} {
    set pair [measure::fine_steps [lmap reading [dict get $readings $fine] {lrange $reading 1 2}]]
    dict set steps $fine [lindex $pair 0 1]
    puts "$fine: step $code to [expr {$code + 1}] [format %.4f [expr {[dict get $steps $fine] / 1e6}]] MHz"
}
set offset [fine_merge::edge_offset_ps [dict get $edges units] [dict get $edges merged] [dict get $settle start] $t_stop]

puts "freq_diff_ppm = [format %.2f $largest]"
puts "edge_diff_ps = [format %.3f $offset]"
puts "step_diff_pct = [format %.2f [expr {100.0 * abs([dict get $steps merged] - [dict get $steps units]) / [dict get $steps units]}]]"
puts "cpu_ratio = [format %.2f [expr {[dict get $cpu units] / [dict get $cpu merged]}]]"
