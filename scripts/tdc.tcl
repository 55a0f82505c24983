package require Tcl 8.6

namespace eval tdc {
    variable edge_time 30e-12

    # The package and the decoupling ring for about 2 ns after the supply
    # ramp (30 mV at 1 ns), so the first edge waits until the ripple is below
    # 2 mV. div then runs down the line once with the samplers open, for the
    # cell delay, before the first sample.
    variable t_rise 3.0e-9
    variable t_fall 3.4e-9
    variable t_first 3.8e-9
    variable spacing 1.5e-9              ;# one sample every 1.5 ns
    variable t_high 0.4e-9               ;# reference high, then the retime flops take the code
    variable t_read 0.9e-9               ;# code read after each sample

    # The samplers leave the supply ramp holding ones. Where all 16 switched
    # at the first sample, its sample clock came 0.56 ps early at tt, so one
    # sample at zero lead before the line run, never read, leaves them
    # holding a code near 8, as in operation.
    variable t_warm 2.0e-9

    # tdc_dither moves once the sample clock has risen, as the logic moves
    # it just after a reference edge. The TDC takes it on the falling edge,
    # and the load then switches about 0.95 ns ahead of the next sample,
    # since its off plate takes about 0.7 ns to settle.
    variable t_dither 0.2e-9

    variable taps {}
    variable code_nets {}
    variable sampled_nets {}
    for {set k 0} {$k < 16} {incr k} {
        lappend taps xtdc.tap_$k
        lappend code_nets tdc_code_$k
        lappend sampled_nets xtdc.sampled_$k
    }
}

# DECK
# div and ref_clk each come from a ref_buffer behind 1 kOhm, and each drives
# one tdc_cell input beside its 1 fF wire in the TDC parent, so the two pins
# cross close together when the two sources rise together. leads holds the
# source lead of div (s) at each sample, positive when div rises first, and
# states the code on tdc_dither at each sample, 0 to 7 (all 0 if not given).
proc tdc::deck {path root vdd leads max_step {states {}}} {
    variable edge_time
    variable t_rise
    variable t_fall
    variable t_first
    variable spacing
    variable t_high
    variable t_read
    variable t_warm
    variable t_dither
    variable taps
    variable code_nets
    variable sampled_nets
    if {[llength $leads] < 1} {
        error "tdc: a deck needs at least one sample"
    }
    measure::require_numbers leads $leads number
    foreach lead $leads {
        if {abs($lead) > 0.2e-9} {
            error "tdc: a lead of $lead s does not fit between two samples"
        }
    }
    if {$states eq {}} {
        set states [lrepeat [llength $leads] 0]
    }
    if {[llength $states] != [llength $leads]} {
        error "tdc: [llength $leads] leads but [llength $states] dither states"
    }
    foreach state $states {
        if {![string is integer -strict $state] || $state < 0 || $state > 7} {
            error "tdc: a dither code is 0 to 7, not '$state'"
        }
    }

    set v_high [format %.4f $vdd]
    set warm_release [expr {$t_warm + $t_high}]
    set warm_up [list $t_warm 0 [expr {$t_warm + $edge_time}] $v_high \
        $warm_release $v_high [expr {$warm_release + $edge_time}] 0]
    set ref_points [list 0 0 {*}$warm_up]
    set div_points [list 0 0 {*}$warm_up $t_rise 0 [expr {$t_rise + $edge_time}] $v_high \
        $t_fall $v_high [expr {$t_fall + $edge_time}] 0]
    set dither_points {{0 0} {0 0} {0 0}}
    set level 0
    set t_previous $t_warm
    set samples {}
    set k 0
    foreach lead $leads state $states {
        set t_sample [expr {$t_first + $k * $spacing}]
        set t_release [expr {$t_sample + $t_high}]
        lappend ref_points $t_sample 0 [expr {$t_sample + $edge_time}] $v_high \
            $t_release $v_high [expr {$t_release + $edge_time}] 0
        lappend div_points [expr {$t_sample - $lead}] 0 [expr {$t_sample - $lead + $edge_time}] $v_high \
            $t_release $v_high [expr {$t_release + $edge_time}] 0
        if {$state != $level} {
            set t_switch [expr {$t_previous + $t_dither}]
            for {set bit 0} {$bit < 3} {incr bit} {
                set before [expr {($level >> $bit) & 1}]
                set after [expr {($state >> $bit) & 1}]
                if {$before != $after} {
                    lset dither_points $bit [concat [lindex $dither_points $bit] \
                        $t_switch [lindex [list 0 $v_high] $before] [expr {$t_switch + $edge_time}] [lindex [list 0 $v_high] $after]]
                }
            }
            set level $state
        }
        lappend samples [dict create t_sample $t_sample lead $lead dither $state t_read [expr {$t_sample + $t_read}]]
        set t_previous $t_sample
        incr k
    }
    set t_stop [expr {round(($t_first + ($k - 1) * $spacing + $t_read + 0.1e-9) * 1e12) / 1e12}]

    set lines [list "dhara-tile TDC samples" [spice::preamble $root {tdc}]]
    lappend lines \
        "* SUPPLY AND RETURN" \
        {*}[spice::package_lines 0.5e-9] \
        "rgrid tile vdd {0.25*res_scale}" \
        "cdecouple vdd vss {20p*cap_scale}"
    lappend lines \
        "* REFERENCE AND DIV DRIVERS" \
        "vref ref_source 0 pwl([points $ref_points])" \
        "rref ref_source ref_in 1k" \
        "cref_in ref_in vss {1f*cap_scale*wire_scale}" \
        "xref_buffer ref_in ref_clk vdd vss ref_buffer" \
        "vdiv div_source 0 pwl([points $div_points])" \
        "rdiv div_source div_in 1k" \
        "cdiv_in div_in vss {1f*cap_scale*wire_scale}" \
        "xdiv_buffer div_in div vdd vss ref_buffer"
    for {set bit 0} {$bit < 3} {incr bit} {
        lappend lines "vdither$bit tdc_dither_$bit 0 pwl([points [lindex $dither_points $bit]])"
    }
    lappend lines \
        "* TDC" \
        "xtdc div ref_clk tdc_dither_0 tdc_dither_1 tdc_dither_2 [join $code_nets { }] vdd vss tdc"
    foreach net $code_nets {
        lappend lines "c$net $net vss {1f*cap_scale*wire_scale}"
    }

    # The supply ramps from 0 V with uic, because decks with flops found no
    # operating point at ff.
    set saved [concat v(vdd) v(vss) v(div) v(ref_clk) v(xtdc.sample_clk) v(xtdc.code_clk) [lmap net $taps {format v(%s) $net}] \
        [lmap net $sampled_nets {format v(%s) $net}] [lmap net $code_nets {format v(%s) $net}]]
    set name [file rootname [file tail $path]]
    lappend lines \
        ".options method=trap rshunt=1e12" \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saved { }]" \
        "tran 1p $t_stop 0 $max_step uic" \
        "rusage time" \
        "wrdata $name.txt [join $saved { }]" \
        ".endc" \
        ".end"
    spice::write $path [join $lines \n]
    return $samples
}

proc tdc::points {points} {
    join [lmap {t v} $points {format "%.6e %s" $t $v}] " "
}

# READING
# Cell delay down the line with the samplers open, and at each sample the
# lead of div on ref_clk at the TDC pins, the code that the retime flops
# hold afterwards, the reference buffer's delay from the start of the source
# edge to the ref_clk crossing, and the delay from the ref_clk pin to the
# sample clock.
proc tdc::read {path vdd samples} {
    variable t_rise
    variable t_fall
    variable t_first
    variable taps
    variable code_nets
    set waves [measure::read_table $path]
    set times [measure::column $waves time]
    set half [expr {$vdd / 2}]
    set tap_waves [lmap net $taps {measure::column $waves v($net)}]
    set rise [measure::line_delay $times $tap_waves $half rise $t_rise $t_fall]
    set fall [measure::line_delay $times $tap_waves $half fall $t_fall $t_first]

    set div_edges [measure::crossings $times [measure::column $waves v(div)] $half rise]
    set ref_edges [measure::crossings $times [measure::column $waves v(ref_clk)] $half rise]
    set clock_edges [measure::crossings $times [measure::column $waves v(xtdc.sample_clk)] $half rise]
    set code_waves [lmap net $code_nets {measure::column $waves v($net)}]
    set readings {}
    foreach sample $samples {
        set t_sample [dict get $sample t_sample]
        set window [list [expr {$t_sample - 0.25e-9}] [expr {$t_sample + 0.35e-9}]]
        set div [measure::within $div_edges {*}$window]
        set ref [measure::within $ref_edges {*}$window]
        if {[llength $div] != 1 || [llength $ref] != 1} {
            error "tdc: [llength $div] div and [llength $ref] ref_clk rising edges at the pins near [expr {$t_sample * 1e9}] ns, expected one each"
        }
        set clock [measure::within $clock_edges {*}$window]
        if {[llength $clock] != 1} {
            error "tdc: [llength $clock] rising edges of the sample clock near [expr {$t_sample * 1e9}] ns, expected one"
        }
        set bits [lmap column $code_waves {measure::interpolate $times $column [dict get $sample t_read]}]
        lappend readings [dict create lead [expr {[lindex $ref 0] - [lindex $div 0]}] code [measure::tdc_code $bits $vdd] \
            ref_delay [expr {[lindex $ref 0] - $t_sample}] clock_delay [expr {[lindex $clock 0] - [lindex $ref 0]}] \
            dither [dict get $sample dither]]
    }
    return [dict create rise $rise fall $fall readings $readings]
}

# RETIME CLOCK
# At each sample, the delay from the rising sample clock to the falling
# edge of the retime clock, and the setup of the code to that edge: from
# the last sampler output to move after the sample clock, where one moves.
# A sampler that resolves after the retime edge gives a negative setup.
proc tdc::retime_timing {path vdd samples} {
    variable sampled_nets
    set waves [measure::read_table $path]
    set times [measure::column $waves time]
    set half [expr {$vdd / 2}]
    set clock_edges [measure::crossings $times [measure::column $waves v(xtdc.sample_clk)] $half rise]
    set retime_edges [measure::crossings $times [measure::column $waves v(xtdc.code_clk)] $half fall]
    set sampled_edges {}
    foreach net $sampled_nets {
        set column [measure::column $waves v($net)]
        lappend sampled_edges {*}[measure::crossings $times $column $half rise] {*}[measure::crossings $times $column $half fall]
    }
    set delays {}
    set setups {}
    foreach sample $samples {
        set t_sample [dict get $sample t_sample]
        set clock [measure::within $clock_edges [expr {$t_sample - 0.25e-9}] [expr {$t_sample + 0.35e-9}]]
        if {[llength $clock] != 1} {
            error "tdc: [llength $clock] rising edges of the sample clock near [expr {$t_sample * 1e9}] ns, expected one"
        }
        set t_clock [lindex $clock 0]
        set t_read [dict get $sample t_read]
        set retime [measure::within $retime_edges $t_clock $t_read]
        if {[llength $retime] != 1} {
            error "tdc: [llength $retime] falling edges of the retime clock between the sample clock at [expr {$t_clock * 1e9}] ns and the read, expected one"
        }
        set t_retime [lindex $retime 0]
        lappend delays [expr {$t_retime - $t_clock}]
        set moved [measure::within $sampled_edges $t_clock $t_read]
        if {[llength $moved]} {
            lappend setups [expr {$t_retime - [tcl::mathfunc::max {*}$moved]}]
        }
    }
    return [dict create delays $delays setups $setups]
}

# The longest retime delay and the least setup over the readings of several
# decks. A code that stays put at every sample leaves no setup to read.
proc tdc::retime_worst {delays setups} {
    measure::require_numbers "retime delays" $delays number
    measure::require_numbers "retime setups" $setups number
    if {![llength $delays]} {
        error "tdc: no retime edge was read"
    }
    if {![llength $setups]} {
        error "tdc: no sampler output moved at any sample, so the setup to the retime clock cannot be read"
    }
    return [dict create delay [tcl::mathfunc::max {*}$delays] setup [tcl::mathfunc::min {*}$setups]]
}

# THRESHOLD
# The lead of div at the pins at which the code steps from 8 to 9: the
# middle of the gap between the largest lead read as 8 or less and the
# smallest read as 9 or more. Codes must not fall as the lead grows.
proc tdc::threshold {leads codes} {
    measure::require_numbers leads $leads number
    measure::require_numbers codes $codes integer
    if {[llength $leads] != [llength $codes] || [llength $leads] < 2} {
        error "tdc: a threshold needs at least two pairs of lead and code, got [llength $leads] and [llength $codes]"
    }
    set pairs [lsort -real -index 0 [lmap lead $leads code $codes {list $lead $code}]]
    set previous {}
    foreach pair $pairs {
        lassign $pair lead code
        if {$previous ne {} && $code < [lindex $previous 1]} {
            error "tdc: code [lindex $previous 1] at a lead of [lindex $previous 0] s but $code at $lead s"
        }
        set previous $pair
    }
    set low {}
    set high {}
    foreach pair $pairs {
        lassign $pair lead code
        if {$code <= 8} {
            set low $lead
        } elseif {$high eq {}} {
            set high $lead
        }
    }
    if {$low eq {} || $high eq {}} {
        error "tdc: the leads [lmap p $pairs {lindex $p 0}] s read codes [lmap p $pairs {lindex $p 1}], which do not step from 8 to 9"
    }
    if {$high - $low < 1e-15} {
        error "tdc: two leads within 1 fs read codes on both sides of the step"
    }
    return [dict create threshold [expr {($low + $high) / 2}] low $low high $high]
}

# DITHER
# Readings grouped by the code on tdc_dither.
proc tdc::by_state {readings} {
    set groups [dict create]
    foreach reading $readings {
        if {![dict exists $reading dither] || ![string is integer -strict [dict get $reading dither]]
            || [dict get $reading dither] < 0 || [dict get $reading dither] > 7} {
            error "tdc: a sample without a dither code of 0 to 7"
        }
        dict lappend groups [dict get $reading dither] $reading
    }
    return $groups
}

# The delay of the sample clock at every dither code, from the mean of its
# samples, less the delay at code 0. Every code must be there.
proc tdc::clock_shifts {readings} {
    set groups [by_state $readings]
    for {set code 0} {$code < 8} {incr code} {
        if {![dict exists $groups $code]} {
            error "tdc: no sample with tdc_dither at $code"
        }
        set delays [lmap r [dict get $groups $code] {dict get $r clock_delay}]
        measure::require_numbers "sample clock delays" $delays number
        set mean($code) [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    }
    set shifts {}
    for {set code 0} {$code < 8} {incr code} {
        lappend shifts [expr {$mean($code) - $mean(0)}]
    }
    return $shifts
}

# The gaps between the eight thresholds of one cell, in s: the seven steps
# from code to code, and the cell less the shift at code 7, which closes
# the cell from code 7 back to code 0 of the next cell. Each gap's error is
# taken against an eighth of the cell delay, in cells, positive when the
# gap is larger.
proc tdc::dither_gaps {shifts cell_delay} {
    measure::require_numbers "clock shifts and cell delay" [concat $shifts [list $cell_delay]] number
    if {[llength $shifts] != 8} {
        error "tdc: [llength $shifts] clock shifts, one for each of the 8 codes expected"
    }
    if {$cell_delay <= 0} {
        error "tdc: a cell delay of $cell_delay s"
    }
    set gaps {}
    for {set code 1} {$code < 8} {incr code} {
        lappend gaps [expr {[lindex $shifts $code] - [lindex $shifts [expr {$code - 1}]]}]
    }
    lappend gaps [expr {$cell_delay - [lindex $shifts 7] + [lindex $shifts 0]}]
    set errors [lmap gap $gaps {expr {$gap / $cell_delay - 0.125}}]
    return [dict create gaps $gaps errors $errors]
}

# The error of largest magnitude, with its sign, and the gap it belongs to
# (1 for the step from code 0 to 1, 8 for the gap that closes the cell).
proc tdc::worst_step {errors} {
    measure::require_numbers "step errors" $errors number
    if {![llength $errors]} {
        error "tdc: no step errors"
    }
    set worst 0
    for {set k 1} {$k < [llength $errors]} {incr k} {
        if {abs([lindex $errors $k]) > abs([lindex $errors $worst])} {
            set worst $k
        }
    }
    return [list [lindex $errors $worst] [expr {$worst + 1}]]
}

# Runs decks side by side in folder, one for each list of leads with its
# list of dither states, and returns every reading and the cell delays of
# the first deck.
proc tdc::run_samples {folder root vdd lead_sets state_sets max_step prefix} {
    set runs {}
    set k 0
    foreach leads $lead_sets states $state_sets {
        set name ${prefix}_$k
        set deck [file join $folder $name.sp]
        set samples [deck $deck $root $vdd $leads $max_step $states]
        lappend runs $name $samples [spice::start $folder $deck]
        incr k
    }
    set readings {}
    set first {}
    set cpu 0.0
    set retime_delays {}
    set retime_setups {}
    foreach {name samples run} $runs {
        spice::finish $run
        set cpu [expr {$cpu + [spice::cpu_seconds $run]}]
        set result [read [file join $folder $name.txt] $vdd $samples]
        if {$first eq {}} {
            set first $result
        }
        lappend readings {*}[dict get $result readings]
        set retime [retime_timing [file join $folder $name.txt] $vdd $samples]
        lappend retime_delays {*}[dict get $retime delays]
        lappend retime_setups {*}[dict get $retime setups]
    }
    return [dict create rise [dict get $first rise] fall [dict get $first fall] readings $readings cpu $cpu \
        retime_delays $retime_delays retime_setups $retime_setups]
}

# Source leads of the second round, in one deck: four samples at code 0
# inside the gap from low to high. offset is the source lead less the pin
# lead.
proc tdc::second_round {low high offset} {
    measure::require_numbers "gap and offset" [list $low $high $offset] number
    if {$high <= $low} {
        error "tdc: a gap from $low to $high s"
    }
    set leads {}
    for {set k 1} {$k <= 4} {incr k} {
        lappend leads [expr {$low + $k * ($high - $low) / 5 + $offset}]
    }
    return [list $leads [lrepeat 4 0]]
}

# The step from 8 to 9 at code 0 found in two rounds, and the shift of
# the sample clock at every code. The first round reads leads 2.5 ps apart
# from -10 to +15 ps at code 0 in two decks, each with samples at zero lead
# at the other codes.
proc tdc::find_threshold {folder root vdd max_step} {
    set first {}
    set second {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend [expr {$k % 2 ? "second" : "first"}] [expr {($k - 4) * 2.5e-12}]
    }
    set first_states [lrepeat [llength $first] 0]
    set second_states [lrepeat [llength $second] 0]
    foreach code {7 1 5 3} {
        lappend first 0.0
        lappend first_states $code
    }
    foreach code {6 2 4} {
        lappend second 0.0
        lappend second_states $code
    }
    set round [run_samples $folder $root $vdd [list $first $second] [list $first_states $second_states] $max_step threshold_a]
    set cpu [dict get $round cpu]
    set retime_delays [dict get $round retime_delays]
    set retime_setups [dict get $round retime_setups]
    set cell_delay [dict get $round rise mean]
    set readings [dict get $round readings]
    set groups [by_state $readings]
    set gap [threshold [lmap r [dict get $groups 0] {dict get $r lead}] [lmap r [dict get $groups 0] {dict get $r code}]]

    # The source lead that gave each pin lead, shifted by the mean offset,
    # places the second round.
    set offsets [lmap r $readings source [concat $first $second] {expr {$source - [dict get $r lead]}}]
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    lassign [second_round [dict get $gap low] [dict get $gap high] $offset] leads states
    set round [run_samples $folder $root $vdd [list $leads] [list $states] $max_step threshold_b]
    set cpu [expr {$cpu + [dict get $round cpu]}]
    lappend readings {*}[dict get $round readings]
    lappend retime_delays {*}[dict get $round retime_delays]
    lappend retime_setups {*}[dict get $round retime_setups]

    set groups [by_state $readings]
    set result [threshold [lmap r [dict get $groups 0] {dict get $r lead}] [lmap r [dict get $groups 0] {dict get $r code}]]
    dict set result clock_shifts [clock_shifts $readings]
    dict set result readings $readings
    dict set result cell_delay $cell_delay
    set delays [lmap r $readings {dict get $r ref_delay}]
    dict set result ref_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict set result cpu $cpu
    dict set result retime_delays $retime_delays
    dict set result retime_setups $retime_setups
    return $result
}

# IN-LOCK GAIN
# The random time error of a sample and the fine step at 5.0 GHz at each
# corner, estimates of the jitter bench's runs of 11ecc5d (ss, tt) and
# 8b55412 (ff) in the jitter notes, Results. The error is the rss of the
# ring's share after the loop and one reference buffer edge (0.2 ps, the
# budget's hand estimate), which adds to each sample unshaped.
namespace eval tdc {
    variable budget {
        tt {ring 0.229e-12 fine_step 2.406e6 frequency 5.0314e9}
        ss {ring 0.307e-12 fine_step 3.316e6 frequency 4.9764e9}
        ff {ring 0.170e-12 fine_step 1.468e6 frequency 5.0163e9}
    }
    variable reference_edge 0.2e-12
}

proc tdc::random_error {corner} {
    variable budget
    variable reference_edge
    if {![dict exists $budget $corner]} {
        error "tdc: no jitter budget figures for corner '$corner'"
    }
    expr {hypot([dict get $budget $corner ring], $reference_edge)}
}

# G at a ratio from the budget's fine step, which scales with f squared.
proc tdc::budget_gain {corner cell_delay ratio} {
    variable budget
    if {![dict exists $budget $corner]} {
        error "tdc: no jitter budget figures for corner '$corner'"
    }
    set figures [dict get $budget $corner]
    expr {[dict get $figures fine_step] / [dict get $figures frequency] * 4e-9 / $cell_delay * $ratio / 20.0}
}

# The quantiser gain of the locked loop at sigma and at half and twice it
# (scripts/quantiser_gain.py), for a loop of G, KP and KI in register
# units, with the step from 8 to 9 at code 0 and the eight clock shifts.
proc tdc::in_lock_gain {root gain kp ki threshold cell_delay shifts sigma} {
    if {[llength $shifts] != 8} {
        error "tdc: [llength $shifts] clock shifts, one for each of the 8 codes expected"
    }
    measure::require_numbers "loop and TDC figures" [concat [list $gain $kp $ki $threshold $cell_delay $sigma] $shifts] number
    set text [exec python3 [file join $root scripts quantiser_gain.py] $gain $kp $ki $threshold $cell_delay $sigma \
        {*}[lmap shift [lrange $shifts 1 end] {format %.6e $shift}]]
    set values [spice::values $text {quantiser_gain_half quantiser_gain quantiser_gain_twice quantiser_gain_deviation_pct}]
    return [dict create half [dict get $values quantiser_gain_half] one [dict get $values quantiser_gain] \
        twice [dict get $values quantiser_gain_twice] deviation_pct [dict get $values quantiser_gain_deviation_pct]]
}
