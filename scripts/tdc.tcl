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
    variable spacing 1.0e-9              ;# one sample a nanosecond
    variable t_high 0.4e-9               ;# reference high, then the retime flops take the code
    variable t_read 0.9e-9               ;# code read after each sample

    variable taps {}
    variable code_nets {}
    for {set k 0} {$k < 16} {incr k} {
        lappend taps xtdc.tap_$k
        lappend code_nets tdc_code_$k
    }
}

# DECK
# div and ref_clk each come from a ref_buffer behind 1 kOhm, and each drives
# one tdc_cell input beside its 1 fF wire in the TDC parent, so the two pins
# cross close together when the two sources rise together. leads holds the
# source lead of div (s) at each sample, positive when div rises first.
proc tdc::deck {path root vdd leads max_step} {
    variable edge_time
    variable t_rise
    variable t_fall
    variable t_first
    variable spacing
    variable t_high
    variable t_read
    variable taps
    variable code_nets
    if {[llength $leads] < 1} {
        error "tdc: a deck needs at least one sample"
    }
    measure::require_numbers leads $leads number
    foreach lead $leads {
        if {abs($lead) > 0.2e-9} {
            error "tdc: a lead of $lead s does not fit between two samples"
        }
    }

    set v_high [format %.4f $vdd]
    set ref_points [list 0 0]
    set div_points [list 0 0 $t_rise 0 [expr {$t_rise + $edge_time}] $v_high \
        $t_fall $v_high [expr {$t_fall + $edge_time}] 0]
    set samples {}
    set k 0
    foreach lead $leads {
        set t_sample [expr {$t_first + $k * $spacing}]
        set t_release [expr {$t_sample + $t_high}]
        lappend ref_points $t_sample 0 [expr {$t_sample + $edge_time}] $v_high \
            $t_release $v_high [expr {$t_release + $edge_time}] 0
        lappend div_points [expr {$t_sample - $lead}] 0 [expr {$t_sample - $lead + $edge_time}] $v_high \
            $t_release $v_high [expr {$t_release + $edge_time}] 0
        lappend samples [dict create t_sample $t_sample lead $lead t_read [expr {$t_sample + $t_read}]]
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
    lappend lines \
        "* TDC" \
        "xtdc div ref_clk [join $code_nets { }] vdd vss tdc"
    foreach net $code_nets {
        lappend lines "c$net $net vss {1f*cap_scale*wire_scale}"
    }

    # The supply ramps from 0 V with uic, because decks with flops found no
    # operating point at ff.
    set saved [concat v(vdd) v(vss) v(div) v(ref_clk) [lmap net $taps {format v(%s) $net}] [lmap net $code_nets {format v(%s) $net}]]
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
# hold afterwards, and the reference buffer's delay from the start of the
# source edge to the ref_clk crossing.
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
        set bits [lmap column $code_waves {measure::interpolate $times $column [dict get $sample t_read]}]
        lappend readings [dict create lead [expr {[lindex $ref 0] - [lindex $div 0]}] code [measure::tdc_code $bits $vdd] \
            ref_delay [expr {[lindex $ref 0] - $t_sample}]]
    }
    return [dict create rise $rise fall $fall readings $readings]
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

# Runs decks side by side in folder, one for each list of leads, and returns
# every reading and the cell delays of the first deck.
proc tdc::run_samples {folder root vdd lead_sets max_step prefix} {
    set runs {}
    set k 0
    foreach leads $lead_sets {
        set name ${prefix}_$k
        set deck [file join $folder $name.sp]
        set samples [deck $deck $root $vdd $leads $max_step]
        lappend runs $name $samples [spice::start $folder $deck]
        incr k
    }
    set readings {}
    set first {}
    set cpu 0.0
    foreach {name samples run} $runs {
        spice::finish $run
        set cpu [expr {$cpu + [spice::cpu_seconds $run]}]
        set result [read [file join $folder $name.txt] $vdd $samples]
        if {$first eq {}} {
            set first $result
        }
        lappend readings {*}[dict get $result readings]
    }
    return [dict create rise [dict get $first rise] fall [dict get $first fall] readings $readings cpu $cpu]
}

# The threshold found in two rounds: leads 2.5 ps apart from -10 to +15 ps
# in two decks, then four leads inside the gap found.
proc tdc::find_threshold {folder root vdd max_step} {
    set first {}
    set second {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend [expr {$k % 2 ? "second" : "first"}] [expr {($k - 4) * 2.5e-12}]
    }
    set round [run_samples $folder $root $vdd [list $first $second] $max_step threshold_a]
    set cpu [dict get $round cpu]
    set cell_delay [dict get $round rise mean]
    set readings [dict get $round readings]
    set gap [threshold [lmap r $readings {dict get $r lead}] [lmap r $readings {dict get $r code}]]

    # The source lead that gave each pin lead, shifted by the mean offset,
    # places the second round inside the gap.
    set offsets [lmap r $readings source [concat $first $second] {expr {$source - [dict get $r lead]}}]
    set offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
    set low [dict get $gap low]
    set high [dict get $gap high]
    set inside [lmap k {1 2 3 4} {expr {$low + $k * ($high - $low) / 5 + $offset}}]
    set round [run_samples $folder $root $vdd [list $inside] $max_step threshold_b]
    set cpu [expr {$cpu + [dict get $round cpu]}]
    lappend readings {*}[dict get $round readings]
    set gap [threshold [lmap r $readings {dict get $r lead}] [lmap r $readings {dict get $r code}]]
    dict set gap readings $readings
    dict set gap cell_delay $cell_delay
    set delays [lmap r $readings {dict get $r ref_delay}]
    dict set gap ref_delay [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict set gap cpu $cpu
    return $gap
}
