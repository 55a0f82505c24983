#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts dco.tcl]

set mode [lindex $argv 0]

# Every thermometer element is one merged cell, as in the dco_merge bench,
# except in the mismatch decks, which take the units whatever is set here.
set dco::fine_cells merged
set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# Decks side by side: the bench's own number, or DCO_SLOTS on a shared
# machine.
proc deck_slots {count} {
    if {[info exists ::env(DCO_SLOTS)] && $::env(DCO_SLOTS) ne ""} {
        return [expr {min($count, $::env(DCO_SLOTS))}]
    }
    return $count
}

# SETTINGS
# A 4 ps maximum step is 50 steps a cycle at 5 GHz. At 6 ps the ring ran
# 0.17% slow, and at 8 ps and more trap stopped with a time step too small
# at the package node, also in the last band. reltol 1e-3 runs the ring 0.1%
# slow against 2 ps and 1e-4, and moves a fine step by 2% or less.
set max_step 4p
set options "method=trap reltol=1e-3"
set slots [deck_slots 2]
set f_top 5.0e9
set f_bottom 2.5e9
set last_band 255
set settle [dict create start 1.5e-9 coarse 3e-9 fine 0.8e-9]
set t_ref 4e-9

# The coarse plates settle with 2.9 ns at tt (67.5 kOhm over the weight
# against the plate), and the time constant follows res_scale*cap_scale.
# A deck that reads fine steps waits three of them after its start, since
# the plates of the off cells drift for that long and a first step read
# inside the drift came out a third low at ss, -20 C.
set plate_tau_tt 2.9e-9
proc plate_tau {} {
    global plate_tau_tt
    expr {$plate_tau_tt * [spice::env SIGNOFF_RES_SCALE] * [spice::env SIGNOFF_CAP_SCALE]}
}

# Cycles a reading must hold, by the figure it serves. A window is sized
# for one cycle more at the estimated frequency. The crossings wander by
# about 0.1 ps over a few cycles, so a fine step needs 20 cycles to read
# within about 4%. A carry is read to about 50 ppm, a few tenths of a
# percent of the fine range, and the last band within 5 ppm of a long
# window in 4 cycles, both far inside their margins. A reading that only
# places a band needs 8. The step case compares two decks in one window, so
# the reading after a fine step takes 40 cycles to bring the difference of
# two readings within about 2% of a step. The plate fit takes windows of 4
# cycles, back to back, up to four plate time constants after the carry.
set cycles [dict create high 20 low 4 guess 8 carry 12 top 20 bottom 20 place 8 seed 20 sweep 20 \
    step_before 12 step_after 40 coarse_after 20 plate 4]

# The ring runs at about 8.5 GHz at tt in band 0, 0.64 times that at ss
# and 1.51 times at ff, and band 255 at fine 63 about 8 times slower. Only
# the first deck's window and the first guess of the bands use these.
set expected_top [dict create tt 8.5e9 ss 5.45e9 ff 12.8e9]
set period_ratio 8.0

# DECKS
# Schedule of one band from readings {code cycles}: each code is read over
# one cycle more than it needs at the estimated frequency, after its settle
# time. Returns the entries {time band code cycles} and the stop time.
proc schedule {band readings f_estimate start} {
    global settle
    set entries {}
    set t 0.0
    set wait $start
    foreach reading $readings {
        lassign $reading code count
        lappend entries [list [dco::whole_ps $t] $band $code $count]
        set t [expr {$t + $wait + ($count + 1) / $f_estimate}]
        set wait [dict get $settle fine]
    }
    return [list $entries [dco::whole_ps $t]]
}

# A deck of one band from readings {code cycles}. An empty start takes the
# usual settle after the start.
proc band_plan {name key band readings f_estimate {start {}} {extra {}} {header {}}} {
    global dir max_step options settle
    if {$start eq {}} {
        set start [dict get $settle start]
    }
    lassign [schedule $band $readings $f_estimate $start] entries t_stop
    set deck [file join $dir ${name}_$key.sp]
    set output [dco::deck $deck "dco $name $key" $entries $t_stop $max_step $options $extra $header]
    return [dict create key $key deck $deck output $output kind band \
        entries $entries t_stop $t_stop waits [dict replace $settle start $start]]
}

# A deck of code changes {time band code} read in the given windows
# {label start end cycles}.
proc window_plan {name key changes windows t_stop} {
    global dir max_step options
    set deck [file join $dir ${name}_$key.sp]
    set output [dco::deck $deck "dco $name $key" $changes $t_stop $max_step $options]
    return [dict create key $key deck $deck output $output kind windows windows $windows]
}

# Runs the decks of plans, at most slots at a time, and returns a dict of
# key to readings: {band code f} for a band deck, and label to f for a
# window deck.
proc run_plans {name plans slots} {
    global dir vdd cpu
    set jobs [lmap plan $plans {list [dict get $plan key] [dict get $plan deck]}]
    set logs [dco::run_all $dir $jobs $slots]
    set result {}
    foreach plan $plans {
        set key [dict get $plan key]
        set seconds [lindex [dict get $logs $key] 1]
        set cpu [expr {$cpu + $seconds}]
        puts "$name $key: [format %.1f $seconds] s of CPU"
        set table [measure::read_table [dict get $plan output]]
        if {[dict get $plan kind] eq "band"} {
            set readings [dco::readings $table [dict get $plan entries] [dict get $plan t_stop] [dict get $plan waits] $vdd]
            foreach reading $readings {
                lassign $reading band code f
                puts "$name $key: band $band fine $code: [format %.6f [expr {$f / 1e9}]] GHz"
            }
        } else {
            set readings [dco::window_readings $table [dict get $plan windows] $vdd]
            dict for {label f} $readings {
                puts "$name $key: $label: [format %.6f [expr {$f / 1e9}]] GHz"
            }
        }
        dict set result $key $readings
    }
    return $result
}

# Runs one deck for each item {key band readings f_estimate start extra
# header} and returns a dict of key to readings {band code f}.
proc run_decks {name items slots} {
    run_plans $name [lmap item $items {band_plan $name {*}$item}] $slots
}

# Runs one deck a band, {band readings f_estimate start} each, with the
# window decks of others beside them, and adds the readings to the dict
# measured (band, then code, to frequency). Returns the readings of others.
proc run_bands {name bands {others {}}} {
    global measured slots
    set plans [lmap item $bands {band_plan $name band_[lindex $item 0] {*}$item}]
    set extra {}
    dict for {key readings} [run_plans $name [concat $plans $others] $slots] {
        if {![string match band_* $key]} {
            dict set extra $key $readings
            continue
        }
        foreach reading $readings {
            lassign $reading band code f
            dict set measured $band $code $f
        }
    }
    return $extra
}

# STEP CASE
# A thermometer element switched off (fine 16 to 8) in band c, and the
# carry from band c+1 to c at fine 32, where the highest bit that changes
# turns off with its plate at vss. Each stepped deck has a held twin at
# the new code from its start, read in the same windows, so that the drift
# after the start is common to both. The fine step comes from the twins before
# the switch (16 against 8). The carry comes three plate time constants
# after the start, and the plate fit reads the difference of the twins
# from 1.5 ns after it, past the slow edge of the upper code lines.
proc step_plans {band f_estimate} {
    global cycles settle t_ref
    set plans {}

    set before [dict get $cycles step_before]
    set after [dict get $cycles step_after]
    set start [dict get $settle start]
    set t_switch [dco::whole_ps [expr {$start + ($before + 1) / $f_estimate}]]
    set t_read [expr {$t_switch + $t_ref}]
    set t_stop [dco::whole_ps [expr {$t_read + ($after + 1) / $f_estimate}]]
    set windows [list [list before $start $t_switch $before] [list after $t_read $t_stop $after]]
    lappend plans [window_plan step fine_stepped [list [list 0 $band 16] [list $t_switch $band 8]] $windows $t_stop] \
        [window_plan step fine_held [list [list 0 $band 8]] $windows $t_stop]

    set coarse [dco::coarse_step $band $f_estimate [plate_tau] $t_ref [dict get $cycles coarse_after] [dict get $cycles plate]]
    dict with coarse {}
    lappend plans [window_plan step coarse_stepped $stepped $windows $t_stop] \
        [window_plan step coarse_held $held $windows $t_stop]
    return [list $plans $t_switch $windows]
}

# Figures of the step case from the readings of its four decks. The coarse
# case is given in percent of band c's mean fine step, coarse_step.
proc step_figures {readings t_switch windows coarse_step} {
    set stepped [dict get $readings fine_stepped]
    set held [dict get $readings fine_held]
    set fine_step [expr {([dict get $held before] - [dict get $stepped before]) / 8.0}]
    set fine_pct [measure::step_memory_pct [dict get $stepped after] [dict get $held after] $fine_step]

    set stepped [dict get $readings coarse_stepped]
    set held [dict get $readings coarse_held]
    set coarse_pct [measure::step_memory_pct [dict get $stepped after] [dict get $held after] $coarse_step]
    set fit [dco::plate_fit $stepped $held $windows $t_switch]
    puts "step case: fine step [format %.4f [expr {$fine_step / 1e6}]] MHz (fine 8 to 16), mean fine step [format %.4f [expr {$coarse_step / 1e6}]] MHz"
    return [dict create \
        step_fine_pct [format %.2f $fine_pct] \
        step_fine_abs_pct [format %.2f [expr {abs($fine_pct)}]] \
        step_coarse_pct [format %.2f $coarse_pct] \
        coarse_plate_tau_ns [format %.3f [expr {[dict get $fit tau] * 1e9}]]]
}

# Readings {band frequency} at one fine code.
proc at_code {code} {
    global measured
    set result {}
    dict for {band codes} $measured {
        if {[dict exists $codes $code]} {
            lappend result [list $band [dict get $codes $code]]
        }
    }
    return [lsort -integer -index 0 $result]
}

# Frequency at a band, from the period interpolated between the nearest
# readings at one fine code, for window sizes.
proc estimate {band code} {
    set points [at_code $code]
    set below [lindex $points 0]
    set above [lindex $points end]
    foreach point $points {
        if {[lindex $point 0] <= $band} { set below $point }
    }
    foreach point [lreverse $points] {
        if {[lindex $point 0] >= $band} { set above $point }
    }
    lassign $below band_a f_a
    lassign $above band_b f_b
    if {$band_a == $band_b} {
        return $f_a
    }
    set period [expr {1.0 / $f_a + ($band - $band_a) * (1.0 / $f_b - 1.0 / $f_a) / ($band_b - $band_a)}]
    return [expr {1.0 / $period}]
}

# Band at which one fine code reaches a frequency, 0 or the last band
# beyond the bands read.
proc place {code target} {
    global last_band
    set points [at_code $code]
    if {$target >= [lindex $points 0 1]} {
        return 0
    }
    if {$target <= [lindex $points end 1]} {
        return $last_band
    }
    measure::band_at $points $target
}

proc clamp_band {band} {
    global last_band
    expr {min(max($band, 0), $last_band)}
}

# BAND ENDS
# Band 0 at fine 0 and the last band at fine 63, and the codes that the
# range rows keep a margin at (fine 8 of band 0, fine 55 of the last band).
# The last band runs about 8 times slower than band 0, so its window is
# sized on 10. Its first period after the start ran 6 to 8% short, and the
# next ones held within 0.03%, so its reading starts a period later.
proc band_ends {process} {
    global expected_top cycles settle last_band
    set f_fast [dict get $expected_top $process]
    set f_slow [expr {$f_fast / 10.0}]
    run_bands ends [list \
        [list 0 [list [list 0 [dict get $cycles high]] [list 8 [dict get $cycles guess]] [list 63 [dict get $cycles guess]]] [expr {0.8 * $f_fast}]] \
        [list $last_band [list [list 63 [dict get $cycles low]] [list 55 [dict get $cycles low]]] $f_slow [expr {[dict get $settle start] + 1.0 / $f_slow}]]]
}

# Clears the readings and the CPU count, and returns the process.
proc start_corner {} {
    global measured cpu expected_top
    set measured {}
    set cpu 0.0
    set process [string tolower [spice::env SIGNOFF_PROCESS]]
    if {![dict exists $expected_top $process]} {
        error "dco: no expected frequency for process '$process'"
    }
    return $process
}

# Range ends alone, for the check with every wire load doubled.
proc end_figures {} {
    global measured cpu last_band
    band_ends [start_corner]
    dict create \
        f_high_ghz [format %.4f [expr {[dict get $measured 0 0] / 1e9}]] \
        f_high_fine8_ghz [format %.4f [expr {[dict get $measured 0 8] / 1e9}]] \
        f_low_ghz [format %.4f [expr {[dict get $measured $last_band 63] / 1e9}]] \
        f_low_fine55_ghz [format %.4f [expr {[dict get $measured $last_band 55] / 1e9}]] \
        cpu_minutes [format %.1f [expr {$cpu / 60}]]
}

# CORNER FIGURES
# The band ends are band 0 at fine 0 and band 255 at fine 63. The bands that
# serve 2.5 to 5.0 GHz are placed from 1/f, which is close to linear in the
# band above a few tens of bands. The overlap is read at the two carries
# with the most bits switched inside those bands (widened by a quarter of
# their span each way), where the binary error of the coarse bank is
# largest. The fine step grows with f squared, so the largest is read at
# the top of the fastest band that holds 5.0 GHz and the smallest at the
# bottom of the slowest band that holds 2.5 GHz, each with the segment
# boundary next to it, where the most units switch. The step case is read
# at the first carry.
proc corner_figures {} {
    global period_ratio f_top f_bottom last_band measured cpu cycles settle
    band_ends [start_corner]
    set f_high [dict get $measured 0 0]
    set f_low [dict get $measured $last_band 63]

    # First guess: the period grows linearly from band 0 to period_ratio
    # times at the last band.
    set period_0 [expr {1.0 / [dict get $measured 0 63]}]
    set slope [expr {($period_ratio - 1) * $period_0 / $last_band}]
    set guess_top [expr {(1.0 / $f_top - $period_0) / $slope}]
    set guess_bottom [expr {(1.0 / $f_bottom - $period_0) / $slope}]
    set margin [expr {0.25 * ($guess_bottom - $guess_top)}]
    set first [clamp_band [expr {int(floor($guess_top - $margin))}]]
    set last [clamp_band [expr {int(ceil($guess_bottom + $margin))}]]
    set carries [measure::major_carries $first $last 2]
    puts "guess: 5.0 GHz near band [format %.1f $guess_top], 2.5 GHz near band [format %.1f $guess_bottom], carries at $carries"

    set count [dict get $cycles carry]
    set bands {}
    foreach carry $carries {
        set f_estimate [expr {0.9 / ($period_0 + $slope * ($carry + 1))}]
        lappend bands [list $carry [list [list 0 $count] [list 63 $count]] $f_estimate] \
            [list [expr {$carry + 1}] [list [list 0 $count]] $f_estimate]
    }
    set step_band [lindex $carries 0]
    lassign [step_plans $step_band [expr {0.9 / ($period_0 + $slope * ($step_band + 1))}]] plans t_switch windows
    set step_readings [run_bands carries $bands $plans]
    set mean_step [expr {([dict get $measured $step_band 0] - [dict get $measured $step_band 63]) / 63.0}]
    set step_case [step_figures $step_readings $t_switch $windows $mean_step]
    puts "step case: band $step_band, carry from band [expr {$step_band + 1}] at [format %.3f [expr {$t_switch * 1e9}]] ns"

    # The fine decks start after three plate time constants, the larger of
    # the fitted one and the corner's estimate.
    set wait [expr {3 * max([plate_tau], 1e-9 * [dict get $step_case coarse_plate_tau_ns])}]
    set start [dco::whole_ps [expr {max([dict get $settle start], $wait)}]]
    puts "fine decks: first window [format %.2f [expr {$start * 1e9}]] ns after the start"

    # Bands that hold the range ends, placed between every band read so far
    # at fine 63, and fine 0 lies the coarse steps of one fine range
    # further. Each is taken a band further out, so that the step read is
    # at least that of the band that holds the range end.
    set coarse_lsb {}
    foreach carry $carries {
        set fast_top [dict get $measured $carry 0]
        set fast_bottom [dict get $measured $carry 63]
        lappend coarse_lsb [expr {63.0 * ($fast_top - [dict get $measured [expr {$carry + 1}] 0]) / ($fast_top - $fast_bottom)}]
    }
    set fine_bands [expr {63.0 * [llength $coarse_lsb] / [tcl::mathop::+ {*}$coarse_lsb]}]
    set band_top [clamp_band [expr {int(ceil([place 63 $f_top])) - 1}]]
    set band_bottom [clamp_band [expr {int(floor([place 63 $f_bottom] + $fine_bands)) + 1}]]
    puts "bands: 5.0 GHz is held from band $band_top, 2.5 GHz down to band $band_bottom"
    set top [lmap code {0 1 7 8} {list $code [dict get $cycles top]}]
    set bottom [lmap code {55 56 62 63} {list $code [dict get $cycles bottom]}]
    run_bands fine [list \
        [list $band_top $top [expr {0.97 * [estimate $band_top 63]}] $start] \
        [list $band_bottom $bottom [expr {0.97 * [estimate $band_bottom 63]}] $start]]

    # Overlap at each carry, and the carry's coarse step in fine LSB.
    set overlap {}
    foreach carry $carries {
        set next [expr {$carry + 1}]
        set fast_top [dict get $measured $carry 0]
        set fast_bottom [dict get $measured $carry 63]
        set slow_top [dict get $measured $next 0]
        set pct [measure::band_overlap_pct $fast_top $fast_bottom $slow_top]
        set lsb [expr {63.0 * ($fast_top - $slow_top) / ($fast_top - $fast_bottom)}]
        puts "carry $carry to $next: overlap [format %.1f $pct]% of the fine range, coarse step [format %.2f $lsb] fine LSB"
        lappend overlap $pct
    }

    set steps {}
    foreach band [list $band_top $band_bottom] {
        set readings {}
        dict for {code f} [dict get $measured $band] {
            lappend readings [list $code $f]
        }
        foreach pair [measure::fine_steps $readings] {
            lassign $pair code step
            puts "band $band fine $code to [expr {$code + 1}]: [format %.4f [expr {$step / 1e6}]] MHz"
            lappend steps [list "$band/$code" $step]
        }
    }
    lassign [measure::step_extremes $steps] largest smallest

    return [dict merge [dict create \
        f_low_ghz [format %.4f [expr {$f_low / 1e9}]] \
        f_high_ghz [format %.4f [expr {$f_high / 1e9}]] \
        f_low_fine55_ghz [format %.4f [expr {[dict get $measured $last_band 55] / 1e9}]] \
        f_high_fine8_ghz [format %.4f [expr {[dict get $measured 0 8] / 1e9}]] \
        overlap_min_pct [format %.2f [tcl::mathfunc::min {*}$overlap]] \
        fine_step_max_mhz [format %.4f [expr {[lindex $largest 1] / 1e6}]] \
        fine_step_min_mhz [format %.4f [expr {[lindex $smallest 1] / 1e6}]] \
        band_top $band_top \
        band_bottom $band_bottom \
        step_band $step_band] $step_case [dict create cpu_minutes [format %.1f [expr {$cpu / 60}]]]]
}

# MISMATCH AT TT
# Both a fine step and its error from a threshold offset scale with f
# squared times a capacitance, so the sign of a step under mismatch is
# nearly the same in every band. The seeds are read in the band that holds
# 5.0 GHz, where the steps are largest against the accuracy of a reading,
# at the first and the last thermometer boundary (7 to 8 and 55 to 56),
# where 15 units switch at once, after three plate time constants.
proc mismatch_figures {} {
    global root dir expected_top f_top measured cpu cycles
    set measured {}
    set cpu 0.0
    set in [open [file join $root tests cases dco_mismatch_seeds.txt]]
    set seeds {}
    foreach line [split [read $in] \n] {
        set line [string trim $line]
        if {$line eq {}} {
            continue
        }
        if {![string is integer -strict $line]} {
            error "dco: seed '$line' is not an integer"
        }
        lappend seeds $line
    }
    close $in
    if {[llength $seeds] != 16 || [llength [lsort -unique $seeds]] != 16} {
        error "dco: the seed list must hold 16 different seeds"
    }

    # Nominal devices place the band, from 1/f at fine 63 in bands 0, 32
    # and 128.
    set f_estimate [expr {0.8 * [dict get $expected_top tt]}]
    set place [list [list 63 [dict get $cycles place]]]
    run_bands place [list [list 0 $place $f_estimate] [list 32 $place [expr {$f_estimate / 2.2}]] \
        [list 128 $place [expr {$f_estimate / 5}]]]
    set band [clamp_band [expr {int(ceil([place 63 $f_top]))}]]
    set f_band [expr {0.97 * [estimate $band 63]}]
    puts "place: 5.0 GHz is held from band $band"

    set dco::netlist [file join $dir cells_mismatch.sp]
    puts "mismatch: [dco::mismatch_netlist [spice::env SIGNOFF_NETLIST] $dco::netlist] device lines draw a threshold offset in every instance"
    set readings [lmap code {7 8 55 56} {list $code [dict get $cycles seed]}]
    set start [dco::whole_ps [expr {3 * [plate_tau]}]]
    set items [lmap seed $seeds {
        list seed_$seed $band $readings $f_band $start {} [dco::seed_header [file join $dir header_seed_$seed.sp] $seed]
    }]
    set worst {}
    dict for {key readings} [run_decks mismatch $items [deck_slots 4]] {
        set steps [measure::fine_steps [lmap reading $readings {lrange $reading 1 2}]]
        foreach pair $steps {
            lassign $pair code step
            puts "$key: band $band fine $code to [expr {$code + 1}]: [format %.4f [expr {$step / 1e6}]] MHz"
            lappend worst [list "$key/$code" $step]
        }
    }
    lassign [measure::step_extremes $worst] largest smallest
    puts "smallest step: [lindex $smallest 0]"
    return [dict create \
        fine_step_min_mhz [format %.4f [expr {[lindex $smallest 1] / 1e6}]] \
        fine_step_max_mhz [format %.4f [expr {[lindex $largest 1] / 1e6}]] \
        band $band \
        cpu_minutes [format %.1f [expr {$cpu / 60}]]]
}

# FULL SWEEP
# Band ends of every band from first to last, and the 64 fine codes in each
# band of fine_bands. Each band adds its rows to sweep.csv when its deck is
# done, and a band already there is not run again, so a sweep can be
# stopped and resumed.
proc sweep {first last fine_bands} {
    global dir cpu expected_top period_ratio last_band cycles
    set cpu 0.0
    set table [file join $dir sweep.csv]
    set done {}
    if {[file exists $table]} {
        set in [open $table]
        foreach line [lrange [split [string trim [read $in]] \n] 1 end] {
            dict set done [lindex [split $line ,] 0] 1
        }
        close $in
    } else {
        spice::write $table "band,fine,frequency_ghz"
    }
    set all_codes {}
    for {set code 0} {$code <= 63} {incr code} {
        lappend all_codes $code
    }

    # Windows are sized on a period growing linearly from band 0 to
    # period_ratio times at the last band, less 15%.
    set f_first [expr {0.85 * [dict get $expected_top [string tolower [spice::env SIGNOFF_PROCESS]]]}]
    set order {}
    for {set band $first} {$band <= $last} {incr band} {
        if {$band ni $fine_bands} {
            lappend order $band
        }
    }
    set pending {}
    foreach band [concat $order $fine_bands] {
        if {[dict exists $done $band]} {
            continue
        }
        set codes {0 63}
        if {$band in $fine_bands} {
            set codes $all_codes
        }
        set f_estimate [expr {$f_first / (1 + ($period_ratio - 1) * $band / $last_band)}]
        lappend pending [list band_$band $band [lmap code $codes {list $code [dict get $cycles sweep]}] $f_estimate]
    }
    set slots [deck_slots 2]
    for {set index 0} {$index < [llength $pending]} {incr index $slots} {
        set batch [lrange $pending $index [expr {$index + $slots - 1}]]
        dict for {key readings} [run_decks sweep $batch $slots] {
            set out [open $table a]
            foreach reading $readings {
                lassign $reading band code f
                puts $out "$band,$code,[format %.6f [expr {$f / 1e9}]]"
            }
            close $out
        }
    }
    puts "sweep: [format %.1f [expr {$cpu / 60}]] minutes of CPU"
}

switch -- $mode {
    {} {
        dict for {name value} [corner_figures] {
            puts "$name = $value"
        }
    }
    ends {
        dict for {name value} [end_figures] {
            puts "$name = $value"
        }
    }
    mismatch {
        dict for {name value} [mismatch_figures] {
            puts "$name = $value"
        }
    }
    sweep {
        lassign [lrange $argv 1 end] first last fine_bands
        sweep $first $last $fine_bands
    }
    default {
        error "dco: unknown mode '$mode'"
    }
}
