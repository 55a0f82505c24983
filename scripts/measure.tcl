package require Tcl 8.6

namespace eval measure {
    namespace export *

    # A window end computed as t_first + k*t_ref can land a rounding error
    # outside the data. An end within this fraction of the window length of
    # the first or last sample counts as covered.
    variable window_rounding 1e-9
}

# TABLES
# ngspice wrdata with wr_vecnames and wr_singlescale: a header of names, then
# one row of numbers a time point.
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "measure: no table at $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[llength $lines] < 2} {
        error "measure: $path holds no data"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set width [llength $names]
    foreach name $names {
        dict set table $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "measure: $path line $row has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![string is double -strict $value]} {
                error "measure: $path line $row: '$value' is not a number"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "measure: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# CROSSINGS
# Times where values cross threshold in the given direction, linearly
# interpolated between samples.
proc measure::crossings {times values threshold {edge rise}} {
    if {$edge ni {rise fall}} {
        error "measure: edge must be rise or fall, not '$edge'"
    }
    if {[llength $times] != [llength $values]} {
        error "measure: [llength $times] times against [llength $values] values"
    }
    set result {}
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set up [expr {$v0 < $threshold && $v1 >= $threshold}]
        set down [expr {$v0 > $threshold && $v1 <= $threshold}]
        if {($edge eq "rise" && $up) || ($edge eq "fall" && $down)} {
            lappend result [expr {$t0 + ($threshold - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

proc measure::require_cover {times t_start t_stop what} {
    variable window_rounding
    if {[llength $times] < 2} {
        error "measure: $what has fewer than two samples"
    }
    if {$t_stop <= $t_start} {
        error "measure: empty $what window $t_start to $t_stop"
    }
    set slack [expr {$window_rounding * ($t_stop - $t_start)}]
    if {[lindex $times 0] > $t_start + $slack || [lindex $times end] < $t_stop - $slack} {
        error "measure: $what does not cover $t_start to $t_stop"
    }
}

proc measure::within {times t_start t_stop} {
    set result {}
    foreach t $times {
        if {$t >= $t_start && $t <= $t_stop} {
            lappend result $t
        }
    }
    return $result
}

# Mean frequency from the rising crossings inside a window: whole periods
# between the first and the last crossing.
proc measure::mean_frequency {times values threshold t_start t_stop} {
    set edges [within [crossings $times $values $threshold rise] $t_start $t_stop]
    if {[llength $edges] < 3} {
        error "measure: [llength $edges] rising edges between $t_start and $t_stop, too few for a frequency"
    }
    return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
}

# Mean frequency over exactly the window: cycles counted from the phase at
# t_start to the phase at t_stop, each interpolated between the rising
# crossings either side of it. The first-to-last span leaves out up to a
# cycle at each end, which biases the mean where the frequency moves within
# the window. Both ends must lie where the frequency is steady.
proc measure::window_frequency {times values threshold t_start t_stop} {
    if {$t_stop <= $t_start} {
        error "measure: window from $t_start to $t_stop is empty"
    }
    set edges [crossings $times $values $threshold rise]
    set phases {}
    foreach t [list $t_start $t_stop] {
        set before {}
        set after {}
        set index 0
        foreach edge $edges {
            if {$edge <= $t} {
                set before [list $index $edge]
            } elseif {$after eq {}} {
                set after $edge
            }
            incr index
        }
        if {$before eq {} || $after eq {}} {
            error "measure: no rising crossing on both sides of [format %.4g $t] s, so its phase is unknown"
        }
        lassign $before count edge
        lappend phases [expr {$count + ($t - $edge) / ($after - $edge)}]
    }
    lassign $phases phase_start phase_stop
    if {$phase_stop - $phase_start < 2} {
        error "measure: fewer than two cycles between $t_start and $t_stop"
    }
    return [expr {($phase_stop - $phase_start) / ($t_stop - $t_start)}]
}

# Frequency from a least-squares line through every rising crossing in the
# window against its cycle number. The interpolation error of a single
# crossing then counts far less than in the first-to-last span.
proc measure::fitted_frequency {times values threshold t_start t_stop {cycles 20}} {
    set edges [within [crossings $times $values $threshold rise] $t_start $t_stop]
    set count [llength $edges]
    if {$count < $cycles + 1} {
        error "measure: $count rising edges between $t_start and $t_stop, fewer than $cycles cycles"
    }
    return [expr {1.0 / [slope $edges]}]
}

proc measure::ppm {frequency target} {
    if {$target <= 0} {
        error "measure: target frequency must be positive"
    }
    return [expr {1e6 * ($frequency - $target) / $target}]
}

# POWER
# Mean of v*i over the window by the trapezoid rule on the simulator's own
# time points. Current is taken positive into the block.
proc measure::mean_power {times volts amps t_start t_stop} {
    if {[llength $times] != [llength $volts] || [llength $times] != [llength $amps]} {
        error "measure: power columns differ in length"
    }
    require_cover $times $t_start $t_stop power
    set energy 0.0
    set covered 0.0
    set previous {}
    foreach t $times v $volts i $amps {
        set p [expr {$v * $i}]
        if {$previous ne {}} {
            lassign $previous tp pp
            set a [expr {max($tp, $t_start)}]
            set b [expr {min($t, $t_stop)}]
            if {$b > $a} {
                # linear power between the two points
                set pa [expr {$pp + ($p - $pp) * ($a - $tp) / ($t - $tp)}]
                set pb [expr {$pp + ($p - $pp) * ($b - $tp) / ($t - $tp)}]
                set energy [expr {$energy + 0.5 * ($pa + $pb) * ($b - $a)}]
                set covered [expr {$covered + $b - $a}]
            }
        }
        set previous [list $t $p]
    }
    return [expr {$energy / $covered}]
}

# SPUR
# Level of the sidebands at carrier +- k*offset against the carrier, from a
# Hann-windowed Fourier sum of the waveform resampled on a uniform grid.
# Returns the largest sideband in dBc.
proc measure::spur_dbc {times values t_start t_stop carrier offset {harmonics 1} {step 0.25e-12}} {
    set grid [resample $times $values $t_start $t_stop $step]
    set carrier_level [amplitude $grid $t_start $step $carrier]
    if {$carrier_level <= 0} {
        error "measure: no carrier at $carrier Hz"
    }
    set worst -1e9
    for {set k 1} {$k <= $harmonics} {incr k} {
        foreach sign {-1 1} {
            set level [amplitude $grid $t_start $step [expr {$carrier + $sign * $k * $offset}]]
            set dbc [expr {20.0 * log10(max($level, 1e-30) / $carrier_level)}]
            set worst [expr {max($worst, $dbc)}]
        }
    }
    return $worst
}

proc measure::resample {times values t_start t_stop step} {
    require_cover $times $t_start $t_stop waveform
    set count [expr {int(floor(($t_stop - $t_start) / $step))}]
    set result {}
    set index 0
    set last [expr {[llength $times] - 1}]
    for {set n 0} {$n < $count} {incr n} {
        set t [expr {$t_start + $n * $step}]
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $t} {
            incr index
        }
        set ta [lindex $times $index]
        set tb [lindex $times [expr {$index + 1}]]
        set va [lindex $values $index]
        set vb [lindex $values [expr {$index + 1}]]
        lappend result [expr {$tb > $ta ? $va + ($vb - $va) * ($t - $ta) / ($tb - $ta) : $va}]
    }
    return $result
}

proc measure::amplitude {grid t_start step frequency} {
    set count [llength $grid]
    set pi [expr {acos(-1)}]
    set re 0.0
    set im 0.0
    set weight_sum 0.0
    set n 0
    foreach v $grid {
        set w [expr {0.5 - 0.5 * cos(2 * $pi * $n / $count)}]
        set phase [expr {2 * $pi * $frequency * ($t_start + $n * $step)}]
        set re [expr {$re + $w * $v * cos($phase)}]
        set im [expr {$im - $w * $v * sin($phase)}]
        set weight_sum [expr {$weight_sum + $w}]
        incr n
    }
    return [expr {2.0 * hypot($re, $im) / $weight_sum}]
}

# TDC AND LOCK
# A code is the number of taps above half the supply.
proc measure::tdc_code {tap_volts vdd} {
    if {[llength $tap_volts] != 16} {
        error "measure: a TDC code needs 16 taps, got [llength $tap_volts]"
    }
    set code 0
    foreach v $tap_volts {
        if {$v > 0.5 * $vdd} {
            incr code
        }
    }
    return $code
}

# Delay of one edge down a delay line, from its crossing at every tap in
# order within the window. The mean cell comes from the first and last taps,
# and the spread is the slowest cell against that mean.
proc measure::line_delay {times taps threshold edge t_start t_stop} {
    if {[llength $taps] < 2} {
        error "measure: a line delay needs at least two taps, got [llength $taps]"
    }
    require_numbers times $times number
    set arrivals {}
    set index 0
    foreach values $taps {
        require_numbers "tap $index" $values number
        set found [within [crossings $times $values $threshold $edge] $t_start $t_stop]
        if {[llength $found] != 1} {
            error "measure: tap $index has [llength $found] $edge crossings between $t_start and $t_stop, expected 1"
        }
        lappend arrivals [lindex $found 0]
        incr index
    }
    set cells {}
    foreach earlier [lrange $arrivals 0 end-1] later [lrange $arrivals 1 end] {
        if {$later <= $earlier} {
            error "measure: the $edge edge reaches a tap no later than the one before it ($earlier then $later)"
        }
        lappend cells [expr {$later - $earlier}]
    }
    set mean [expr {([lindex $arrivals end] - [lindex $arrivals 0]) / [llength $cells]}]
    set largest [tcl::mathfunc::max {*}$cells]
    return [dict create mean $mean largest $largest \
        spread_pct [expr {100.0 * ($largest / $mean - 1.0)}] cells $cells arrivals $arrivals]
}

# Lock holds when the detector's output went high and stayed high to the end
# of the run, and the last code is within one of the centre.
proc measure::lock_decision {times locked_volts vdd final_code {hold_from {}}} {
    set rises [crossings $times $locked_volts [expr {0.5 * $vdd}] rise]
    set falls [crossings $times $locked_volts [expr {0.5 * $vdd}] fall]
    set high_at_end [expr {[lindex $locked_volts end] > 0.5 * $vdd}]
    if {![llength $rises] || !$high_at_end} {
        return [dict create locked 0 asserted {} reason "lock detector not asserted at the end"]
    }
    set asserted [lindex $rises end]
    if {[llength $falls] && [lindex $falls end] > [lindex $rises 0]} {
        return [dict create locked 0 asserted $asserted reason "lock detector dropped after asserting"]
    }
    if {$hold_from ne {} && $asserted > $hold_from} {
        return [dict create locked 0 asserted $asserted reason "lock asserted too late to hold the window"]
    }
    if {abs($final_code - 8) > 1} {
        return [dict create locked 0 asserted $asserted reason "final TDC code $final_code is not within 1 of 8"]
    }
    return [dict create locked 1 asserted $asserted reason ok]
}

# Settling: the first reference cycle from which every later code is within
# one of the centre. Returns its index, or -1 when the run never settles.
proc measure::settled_index {codes} {
    set index -1
    set n 0
    foreach code $codes {
        if {abs($code - 8) > 1} {
            set index -1
        } elseif {$index < 0} {
            set index $n
        }
        incr n
    }
    return $index
}

# PHASE DRIFT
# Mean frequency offset, in ppm of the reference, from a phase in cycles of
# the divided clock measured against the reference.
proc measure::phase_drift_ppm {times phase t_start t_stop f_ref} {
    require_cover $times $t_start $t_stop phase
    set start [interpolate $times $phase $t_start]
    set stop [interpolate $times $phase $t_stop]
    return [expr {1e6 * ($stop - $start) / ($t_stop - $t_start) / $f_ref}]
}

proc measure::interpolate {times values t} {
    set index [lsearch -sorted -real -bisect $times $t]
    if {$index < 0} {
        set index 0
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set ta [lindex $times $index]
    set tb [lindex $times [expr {$index + 1}]]
    set va [lindex $values $index]
    set vb [lindex $values [expr {$index + 1}]]
    expr {$tb > $ta ? $va + ($vb - $va) * ($t - $ta) / ($tb - $ta) : $va}
}

# Rising edges of a clock between successive rising edges of its divided
# clock; each count should be the ratio.
proc measure::edge_counts {clock_edges divided_edges} {
    set counts {}
    foreach start [lrange $divided_edges 0 end-1] stop [lrange $divided_edges 1 end] {
        set count 0
        foreach t $clock_edges {
            if {$t >= $start && $t < $stop} {
                incr count
            }
        }
        lappend counts $count
    }
    return $counts
}

# TRANSISTOR RUN
proc measure::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} bounded] && $bounded}
}

proc measure::require_numbers {name values kind} {
    set wanted [expr {$kind eq "integer" ? "an integer" : "a finite number"}]
    foreach value $values {
        if {$kind eq "integer" ? ![string is integer -strict $value] : ![finite $value]} {
            error "measure: $name holds '$value', which is not $wanted"
        }
    }
}

# Error of div against the reference at every reference edge, from the
# nearest div edge within half a reference period. Positive when div is
# early.
proc measure::edge_errors {ref_edges div_edges} {
    require_numbers "reference edges" $ref_edges number
    require_numbers "div edges" $div_edges number
    if {[llength $ref_edges] < 2} {
        error "measure: edge errors need at least two reference edges"
    }
    foreach earlier [lrange $ref_edges 0 end-1] later [lrange $ref_edges 1 end] {
        if {$later <= $earlier} {
            error "measure: reference edges are not in time order ($earlier then $later)"
        }
    }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1)}]

    set errors {}
    foreach t_ref $ref_edges {
        set nearest {}
        foreach t_div $div_edges {
            set offset [expr {$t_ref - $t_div}]
            if {abs($offset) < 0.5 * $period && ($nearest eq {} || abs($offset) < abs($nearest))} {
                set nearest $offset
            }
        }
        if {$nearest ne {}} {
            lappend errors $nearest
        }
    }
    if {2 * [llength $errors] < [llength $ref_edges]} {
        error "measure: only [llength $errors] of [llength $ref_edges] reference edges have a div edge within half a period"
    }
    return $errors
}

# Least-squares slope of values taken once a cycle, in their unit a cycle.
proc measure::slope {values} {
    require_numbers values $values number
    set count [llength $values]
    if {$count < 2} {
        error "measure: a slope needs two values or more, not $count"
    }
    set mean_x [expr {($count - 1) / 2.0}]
    set mean_y [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set numerator 0.0
    set denominator 0.0
    set x 0
    foreach y $values {
        set numerator [expr {$numerator + ($x - $mean_x) * ($y - $mean_y)}]
        set denominator [expr {$denominator + ($x - $mean_x) ** 2}]
        incr x
    }
    return [expr {$numerator / $denominator}]
}

# The first cycle, counted from 1, whose code lies outside low to high, and
# the code, or nothing.
proc measure::first_code_outside {codes low high} {
    set cycle 0
    foreach code $codes {
        incr cycle
        if {$code < $low || $code > $high} {
            return [list $cycle $code]
        }
    }
    return {}
}

# Lock decision of the transistor run, which starts in lock. The record holds
# the frequency error of the last two whole div periods in bypass, the TDC
# codes, DCO edge counts and edge errors after closing, the fine code around
# the first correction, the reference period, and the edge errors of the
# model's run from the same start. Returns locked, the first failed
# condition as reason, and the figures judged.
proc measure::check_decision {record} {
    set bypass_limit_ppm 500
    # One 4 ns period carries about 1 ps of edge noise, 250 ppm.
    set bypass_noise_ppm 250
    set code_low 1
    set code_high 15
    set least_periods 8
    set trend_edges 5

    # INPUT
    foreach key {bypass_ppm codes counts ratio first_error fine_before fine_after errors ref_period model_errors} {
        if {![dict exists $record $key]} {
            error "measure: check record has no '$key'"
        }
        set $key [dict get $record $key]
    }
    foreach key {ratio first_error fine_before fine_after ref_period} {
        if {[llength [set $key]] != 1} {
            error "measure: $key must be a single value, not '[set $key]'"
        }
    }
    if {[llength $bypass_ppm] != 2} {
        error "measure: bypass_ppm must hold the errors of two div periods, not '$bypass_ppm'"
    }
    require_numbers bypass_ppm $bypass_ppm number
    require_numbers codes $codes integer
    require_numbers counts $counts integer
    require_numbers ratio $ratio integer
    require_numbers first_error $first_error integer
    require_numbers fine_before $fine_before integer
    require_numbers fine_after $fine_after integer
    require_numbers errors $errors number
    require_numbers ref_period $ref_period number
    require_numbers model_errors $model_errors number
    if {$ref_period <= 0} {
        error "measure: reference period $ref_period is not positive"
    }
    if {![llength $codes]} {
        error "measure: check record holds no TDC codes"
    }
    if {$first_error != [lindex $codes 0] - 8} {
        error "measure: first_error $first_error does not match the first code [lindex $codes 0]"
    }
    # the first error must lie outside the last five
    if {[llength $errors] < $trend_edges + 1} {
        error "measure: [llength $errors] edge errors, at least [expr {$trend_edges + 1}] needed to judge the trend"
    }
    if {[llength $model_errors] < [llength $errors]} {
        error "measure: [llength $model_errors] model edge errors against [llength $errors] of the run"
    }

    # FIGURES
    set bad_code [first_code_outside $codes $code_low $code_high]
    set bad_count {}
    set wrong_counts 0
    set period 0
    foreach count $counts {
        incr period
        if {$count != $ratio} {
            incr wrong_counts
            if {$bad_count eq {}} {
                set bad_count [list $period $count]
            }
        }
    }
    lassign $bypass_ppm bypass_first bypass_last
    set fine_step [expr {$fine_after - $fine_before}]
    set error_start [expr {abs([lindex $errors 0])}]
    set error_end [expr {(abs([lindex $errors end-2]) + abs([lindex $errors end-1]) + abs([lindex $errors end])) / 3.0}]
    # An offset within the bypass allowance moves the error this much over
    # the run with no loop action at all.
    set allowance [expr {$bypass_limit_ppm * 1e-6 * $ref_period * ([llength $errors] - 1)}]
    # The trend is the slope of the last five edge errors, fitted by least
    # squares, so that one dither decision moves it by a fifth of what it
    # moved the last change alone.
    set count [llength $errors]
    set trend [slope [lrange $errors end-[expr {$trend_edges - 1}] end]]
    set model_trend [slope [lrange $model_errors [expr {$count - $trend_edges}] [expr {$count - 1}]]]
    set trend_limit [expr {$bypass_limit_ppm * 1e-6 * $ref_period}]
    set figures [dict create bypass_ppm $bypass_ppm \
        lowest_code [tcl::mathfunc::min {*}$codes] highest_code [tcl::mathfunc::max {*}$codes] \
        periods [llength $counts] wrong_counts $wrong_counts \
        first_error $first_error fine_step $fine_step \
        error_start $error_start error_end $error_end allowance $allowance \
        trend $trend model_trend $model_trend]

    # CONDITIONS IN ORDER
    set reason ok
    if {abs($bypass_first) > $bypass_limit_ppm || abs($bypass_last) > $bypass_limit_ppm} {
        set worst [expr {abs($bypass_first) > abs($bypass_last) ? $bypass_first : $bypass_last}]
        set reason "bypass frequency error $worst ppm is beyond $bypass_limit_ppm ppm"
    } elseif {abs($bypass_first - $bypass_last) > $bypass_noise_ppm} {
        set reason "bypass periods read $bypass_first and $bypass_last ppm, more than $bypass_noise_ppm ppm apart, so the DCO is still moving"
    } elseif {$bad_code ne {}} {
        lassign $bad_code cycle code
        set reason "TDC code $code in cycle $cycle after closing is outside $code_low to $code_high"
    } elseif {[llength $counts] < $least_periods} {
        set reason "only [llength $counts] whole div periods after closing, $least_periods needed"
    } elseif {$bad_count ne {}} {
        lassign $bad_count period count
        set reason "div period $period after closing holds $count DCO edges, not $ratio"
    } elseif {$first_error == 0} {
        set reason "first code sits on the centre, so the correction sign cannot be judged"
    } elseif {$fine_step * $first_error <= 0} {
        set reason "fine code went from $fine_before to $fine_after against a first error of $first_error"
    } elseif {$error_start - $error_end <= $allowance} {
        set reason [format "edge error shrank from %.1f ps at closing to %.1f ps over the last three cycles, not by more than the %.1f ps that a %d ppm offset gives alone" \
            [expr {$error_start * 1e12}] [expr {$error_end * 1e12}] [expr {$allowance * 1e12}] $bypass_limit_ppm]
    } elseif {abs($trend - $model_trend) > $trend_limit} {
        set reason [format "trend of the last %d edge errors %.2f ps a cycle against the model's %.2f ps, more than %.2f ps apart" \
            $trend_edges [expr {$trend * 1e12}] [expr {$model_trend * 1e12}] [expr {$trend_limit * 1e12}]]
    }
    return [dict create locked [expr {$reason eq "ok"}] reason $reason {*}$figures]
}

# Checks of the frequency-step run, which closes with the DCO slow by the
# fine code offset. The record holds the frequency error of the last two
# whole div periods in bypass, the TDC codes, DCO edge counts and edge
# errors after closing, the ratio and the least count of div periods.
# Returns passed, the first failed condition as reason, and the peak error.
proc measure::frequency_step_decision {record} {
    set lock_limit_ppm 500
    set bypass_noise_ppm 250
    set code_low 1
    set code_high 15

    # INPUT
    foreach key {bypass_ppm codes counts ratio errors least_periods} {
        if {![dict exists $record $key]} {
            error "measure: frequency-step record has no '$key'"
        }
        set $key [dict get $record $key]
    }
    if {[llength $bypass_ppm] != 2} {
        error "measure: bypass_ppm must hold the errors of two div periods, not '$bypass_ppm'"
    }
    foreach key {ratio least_periods} {
        if {[llength [set $key]] != 1} {
            error "measure: $key must be a single value, not '[set $key]'"
        }
    }
    require_numbers bypass_ppm $bypass_ppm number
    require_numbers codes $codes integer
    require_numbers counts $counts integer
    require_numbers ratio $ratio integer
    require_numbers least_periods $least_periods integer
    require_numbers errors $errors number
    if {![llength $codes]} {
        error "measure: frequency-step record holds no TDC codes"
    }
    if {[llength $errors] < 3} {
        error "measure: [llength $errors] edge errors, at least 3 needed to judge a frequency step"
    }

    # FIGURES
    lassign $bypass_ppm bypass_first bypass_last
    set bypass_mean [expr {($bypass_first + $bypass_last) / 2.0}]
    set peak 0.0
    set peak_edge 0
    set edge 0
    foreach error $errors {
        if {abs($error) > abs($peak)} {
            set peak $error
            set peak_edge $edge
        }
        incr edge
    }
    set bad_code [first_code_outside $codes $code_low $code_high]
    set bad_count {}
    set period 0
    foreach count $counts {
        incr period
        if {$count != $ratio} {
            set bad_count [list $period $count]
            break
        }
    }

    # CONDITIONS IN ORDER
    set reason ok
    if {abs($bypass_first - $bypass_last) > $bypass_noise_ppm} {
        set reason "bypass periods read $bypass_first and $bypass_last ppm, more than $bypass_noise_ppm ppm apart, so the DCO is still moving"
    } elseif {$bypass_mean > -$lock_limit_ppm} {
        set reason "bypass frequency error $bypass_mean ppm is not a step beyond -$lock_limit_ppm ppm, the slow side"
    } elseif {$bad_code ne {}} {
        lassign $bad_code cycle code
        set reason "TDC code $code in cycle $cycle after closing is outside $code_low to $code_high"
    } elseif {[llength $counts] < $least_periods} {
        set reason "only [llength $counts] whole div periods after closing, $least_periods needed"
    } elseif {$bad_count ne {}} {
        lassign $bad_count period count
        set reason "div period $period after closing holds $count DCO edges, not $ratio"
    } elseif {$peak >= 0} {
        set reason [format "the largest edge error is %+.1f ps, with div early, against a DCO that runs slow" [expr {$peak * 1e12}]]
    } elseif {abs([lindex $errors end]) >= abs($peak)} {
        set reason [format "the edge error still grows at the last edge (%.1f ps), so the loop has not turned it" [expr {[lindex $errors end] * 1e12}]]
    }
    return [dict create passed [expr {$reason eq "ok"}] reason $reason peak $peak peak_edge $peak_edge bypass_mean $bypass_mean]
}

proc measure::normalised_rms_pct {model reference} {
    require_numbers "model errors" $model number
    require_numbers "reference errors" $reference number
    if {[llength $model] != [llength $reference]} {
        error "measure: [llength $model] model errors against [llength $reference] reference errors"
    }
    if {[llength $reference] < 2} {
        error "measure: a normalised RMS difference needs at least two errors"
    }
    set difference 0.0
    set power 0.0
    foreach m $model r $reference {
        set difference [expr {$difference + ($m - $r) ** 2}]
        set power [expr {$power + $r ** 2}]
    }
    if {$power == 0} {
        error "measure: the reference errors are all zero"
    }
    return [expr {100.0 * sqrt($difference / $power)}]
}

# A phase step compared from the first edge that the loop could have moved.
# The leading edges that match by construction hold most of the power and
# would hide a wrong gain, so they count in neither sum.
proc measure::phase_step_rms_pct {model reference matched} {
    if {![string is integer -strict $matched] || $matched < 0} {
        error "measure: '$matched' matched edges is not a count"
    }
    if {[llength $reference] - $matched < 2} {
        error "measure: [llength $reference] reference errors leave fewer than two after $matched matched edges"
    }
    if {[llength $model] != [llength $reference]} {
        error "measure: [llength $model] model errors against [llength $reference] reference errors"
    }
    normalised_rms_pct [lrange $model $matched end] [lrange $reference $matched end]
}

# Edge errors as the loop model writes them: a header "cycle time_ns
# error_ps", then one row a reference edge, with cycles counted from 0.
proc measure::edge_error_table {path} {
    if {![file readable $path]} {
        error "measure: no edge error table at $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {cycle time_ns error_ps}} {
        error "measure: $path does not begin with the header 'cycle time_ns error_ps'"
    }
    set errors {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "measure: $path line $row has [llength $fields] fields, expected 3"
        }
        lassign $fields cycle t error
        if {$cycle ne [llength $errors]} {
            error "measure: $path line $row holds cycle '$cycle', expected [llength $errors]"
        }
        require_numbers "$path line $row" [list $t $error] number
        lappend errors $error
    }
    if {[llength $errors] < 2} {
        error "measure: $path holds [llength $errors] edge errors"
    }
    return $errors
}

# Model against transistors over every cycle of the transistor run.
proc measure::step_match_pct {model_path transistor_path} {
    set reference [edge_error_table $transistor_path]
    set model [edge_error_table $model_path]
    if {[llength $model] < [llength $reference]} {
        error "measure: the model run holds [llength $model] cycles, the transistor run [llength $reference]"
    }
    return [normalised_rms_pct [lrange $model 0 [expr {[llength $reference] - 1}]] $reference]
}

# DCO TUNING
# Steps between adjacent fine codes of one band, from {fine frequency}
# readings in any order. A step is positive when the frequency falls as the
# code rises. Returns {code step} for every code whose successor was read.
proc measure::fine_steps {readings} {
    set table {}
    foreach reading $readings {
        if {[llength $reading] != 2} {
            error "measure: fine reading '$reading' is not {code frequency}"
        }
        lassign $reading code f
        if {![string is integer -strict $code] || ![finite $f] || $f <= 0} {
            error "measure: fine reading '$reading' is not {code frequency}"
        }
        if {[dict exists $table $code]} {
            error "measure: fine code $code is read twice"
        }
        dict set table $code $f
    }
    set steps {}
    foreach code [lsort -integer [dict keys $table]] {
        set next [expr {$code + 1}]
        if {[dict exists $table $next]} {
            lappend steps [list $code [expr {[dict get $table $code] - [dict get $table $next]}]]
        }
    }
    if {![llength $steps]} {
        error "measure: no two adjacent fine codes were read"
    }
    return $steps
}

# Largest and smallest of {code step} pairs, each as {code step}.
proc measure::step_extremes {steps} {
    if {![llength $steps]} {
        error "measure: no steps"
    }
    set largest [lindex $steps 0]
    set smallest [lindex $steps 0]
    foreach pair $steps {
        if {[lindex $pair 1] > [lindex $largest 1]} {
            set largest $pair
        }
        if {[lindex $pair 1] < [lindex $smallest 1]} {
            set smallest $pair
        }
    }
    return [list $largest $smallest]
}

# STEP MEMORY
# Frequency of a deck stepped to a code against a deck held at that code
# from its start, read in the same window, in percent of a fine step.
proc measure::step_memory_pct {stepped held step} {
    foreach f [list $stepped $held] {
        if {![finite $f] || $f <= 0} {
            error "measure: reading '$f' is not a frequency"
        }
    }
    if {![finite $step] || $step <= 0} {
        error "measure: fine step '$step' is not a positive frequency"
    }
    return [expr {100.0 * ($stepped - $held) / $step}]
}

# Decay y = A exp(-t/tau) through points {t y}, t from the step, by least
# squares: A in closed form at each tau of a log scan, then a golden-section
# search between the neighbours of the best. A best tau at either end of the
# scan, or an amplitude within three times the residual, is no decay.
# Returns a dict of tau, amplitude and rms.
proc measure::decay_fit {points} {
    if {[llength $points] < 4} {
        error "measure: a decay fit needs at least four points, got [llength $points]"
    }
    set times {}
    set values {}
    foreach point $points {
        if {[llength $point] != 2 || ![finite [lindex $point 0]] || ![finite [lindex $point 1]]} {
            error "measure: decay point '$point' is not {time value}"
        }
        lassign $point t y
        if {$t < 0 || ([llength $times] && $t <= [lindex $times end])} {
            error "measure: decay times must rise from zero ($t after [lindex $times end])"
        }
        lappend times $t
        lappend values $y
    }
    set span [expr {[lindex $times end] - [lindex $times 0]}]
    set low [expr {log(0.05 * $span)}]
    set high [expr {log(20.0 * $span)}]
    set count 200
    set best {}
    for {set k 0} {$k <= $count} {incr k} {
        set tau [expr {exp($low + ($high - $low) * $k / $count)}]
        set residual [lindex [decay_residual $times $values $tau] 1]
        if {$best eq {} || $residual < [lindex $best 1]} {
            set best [list $k $residual]
        }
    }
    set index [lindex $best 0]
    if {$index == 0 || $index == $count} {
        error "measure: no decay within the points"
    }
    set a [expr {$low + ($high - $low) * ($index - 1) / $count}]
    set b [expr {$low + ($high - $low) * ($index + 1) / $count}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set k 0} {$k < 60} {incr k} {
        set c [expr {$b - $ratio * ($b - $a)}]
        set d [expr {$a + $ratio * ($b - $a)}]
        if {[lindex [decay_residual $times $values [expr {exp($c)}]] 1] < [lindex [decay_residual $times $values [expr {exp($d)}]] 1]} {
            set b $d
        } else {
            set a $c
        }
    }
    set tau [expr {exp(($a + $b) / 2)}]
    lassign [decay_residual $times $values $tau] amplitude residual
    set rms [expr {sqrt($residual / [llength $times])}]
    if {abs($amplitude) * exp(-[lindex $times 0] / $tau) <= 3 * $rms} {
        error "measure: the decay is not resolved against the residual"
    }
    return [dict create tau $tau amplitude $amplitude rms $rms]
}

proc measure::decay_residual {times values tau} {
    set num 0.0
    set den 0.0
    foreach t $times y $values {
        set e [expr {exp(-$t / $tau)}]
        set num [expr {$num + $y * $e}]
        set den [expr {$den + $e * $e}]
    }
    set amplitude [expr {$num / $den}]
    set residual 0.0
    foreach t $times y $values {
        set residual [expr {$residual + ($y - $amplitude * exp(-$t / $tau)) ** 2}]
    }
    return [list $amplitude $residual]
}

# Overlap of a band with the next slower one, in percent of the faster
# band's fine range, which is the larger of the two. Negative for a gap.
proc measure::band_overlap_pct {fast_top fast_bottom slow_top} {
    foreach f [list $fast_top $fast_bottom $slow_top] {
        if {![finite $f] || $f <= 0} {
            error "measure: band edge '$f' is not a frequency"
        }
    }
    if {$fast_top <= $fast_bottom} {
        error "measure: the fine range of the faster band is not positive ($fast_top to $fast_bottom)"
    }
    return [expr {100.0 * ($slow_top - $fast_bottom) / ($fast_top - $fast_bottom)}]
}

# Band, as a real number, where the frequency at one fine code reaches
# target. The period is interpolated linearly in the band between the two
# readings {band frequency} that bracket the target.
proc measure::band_at {readings target} {
    set points [lsort -integer -index 0 $readings]
    if {[llength $points] < 2} {
        error "measure: fewer than two bands to place $target Hz"
    }
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a band_a f_a
        lassign $b band_b f_b
        if {$band_a == $band_b || $f_b >= $f_a} {
            error "measure: frequency does not fall from band $band_a to band $band_b"
        }
        if {$target <= $f_a && $target >= $f_b} {
            set period [expr {1.0 / $target}]
            return [expr {$band_a + ($band_b - $band_a) * ($period - 1.0 / $f_a) / (1.0 / $f_b - 1.0 / $f_a)}]
        }
    }
    error "measure: $target Hz lies outside the bands read"
}

# Carries from band to band + 1 for bands first to last - 1, the most bits
# switched first (and the lower band first among equals). Returns the lower
# band of at most count carries.
proc measure::major_carries {first last count} {
    if {$last <= $first} {
        error "measure: no carry between band $first and band $last"
    }
    set carries {}
    for {set band $first} {$band < $last} {incr band} {
        set flipped 1
        for {set rest $band} {$rest & 1} {set rest [expr {$rest >> 1}]} {
            incr flipped
        }
        lappend carries [list $band $flipped]
    }
    set ordered [lsort -integer -decreasing -index 1 $carries]
    return [lmap pair [lrange $ordered 0 [expr {$count - 1}]] {lindex $pair 0}]
}

# DIVIDER
# The last whole period of a divided clock inside a window: its two last
# rising edges and the fall between them. Returns {period high} in seconds.
proc measure::last_period {rises falls t_start t_stop} {
    require_numbers "rising edges" $rises real
    require_numbers "falling edges" $falls real
    set inside [within $rises $t_start $t_stop]
    if {[llength $inside] < 2} {
        error "measure: [llength $inside] rising edges between $t_start and $t_stop, no whole period"
    }
    set first [lindex $inside end-1]
    set last [lindex $inside end]
    set between [lmap t $falls {expr {$t > $first && $t < $last ? $t : [continue]}}]
    if {[llength $between] != 1} {
        error "measure: [llength $between] falling edges inside the period from $first to $last"
    }
    return [list [expr {$last - $first}] [expr {[lindex $between 0] - $first}]]
}

# Every half period from t_start on, from each edge to the next of either
# sense, in units of cycle. Returns {start length} pairs, flat. Two edges of
# one sense in a row are a garbled record.
proc measure::half_periods {rises falls t_start cycle} {
    require_numbers "rising edges" $rises real
    require_numbers "falling edges" $falls real
    if {![finite $cycle] || $cycle <= 0} {
        error "measure: cycle '$cycle' is not a positive time"
    }
    set edges [lsort -real -index 0 [concat [lmap t $rises {list $t rise}] [lmap t $falls {list $t fall}]]]
    set result {}
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {[lindex $earlier 1] eq [lindex $later 1]} {
            error "measure: two [lindex $earlier 1] edges in a row at [lindex $earlier 0] and [lindex $later 0]"
        }
        if {[lindex $earlier 0] < $t_start} {
            continue
        }
        lappend result [lindex $earlier 0] [expr {([lindex $later 0] - [lindex $earlier 0]) / $cycle}]
    }
    if {![llength $result]} {
        error "measure: no half period after $t_start"
    }
    return $result
}

# A restart of the divider, judged from div's edges. The first rising edge
# after t_end, the reference edge that ends the restart pulse, must come
# within window ({earliest latest}, delays after t_end), and every whole
# period from it up to t_stop must be ratio cycles of half with
# floor(ratio/2) high, within 0.05. Returns a dict: delay (s), inside (0 or
# 1), cycles (each period and its high time, in cycles of half) and wrong
# (the periods that miss).
proc measure::restart_record {rises falls t_end t_stop cycle ratio window} {
    require_numbers "rising edges" $rises real
    require_numbers "falling edges" $falls real
    require_numbers "restart times" [list $t_end $t_stop $cycle] real
    require_numbers "restart window" $window real
    if {[llength $window] != 2 || [lindex $window 0] >= [lindex $window 1]} {
        error "measure: restart window '$window' is not an earliest and a later latest delay"
    }
    if {$cycle <= 0 || ![string is integer -strict $ratio] || $ratio < 2} {
        error "measure: restart needs a positive cycle and a whole ratio, not '$cycle' and '$ratio'"
    }
    set after [within $rises $t_end $t_stop]
    if {![llength $after]} {
        error "measure: no rising edge of div between $t_end and $t_stop after the restart"
    }
    set delay [expr {[lindex $after 0] - $t_end}]
    lassign $window earliest latest
    set cycles {}
    set wrong 0
    foreach first [lrange $after 0 end-1] last [lrange $after 1 end] {
        set between [lmap t $falls {expr {$t > $first && $t < $last ? $t : [continue]}}]
        if {[llength $between] != 1} {
            error "measure: [llength $between] falling edges inside the period from $first to $last"
        }
        set length [expr {($last - $first) / $cycle}]
        set high [expr {([lindex $between 0] - $first) / $cycle}]
        lappend cycles [list $length $high]
        if {abs($length - $ratio) > 0.05 || abs($high - $ratio / 2) > 0.05} {
            incr wrong
        }
    }
    dict create delay $delay inside [expr {$delay >= $earliest && $delay <= $latest}] \
        cycles $cycles wrong $wrong
}

# Where the first div edge after a restart came from: the rising edges of
# half from the first one after t_release (the restart input falling through
# vdd/2) up to the last one before t_div, the first div edge. Returns the
# cycles of half between those two edges of half and the delay from the
# second to div.
proc measure::restart_release {half_rises t_release t_div} {
    require_numbers "rising edges of half" $half_rises real
    require_numbers "release and div times" [list $t_release $t_div] real
    set edges [lmap t $half_rises {expr {$t > $t_release && $t <= $t_div ? $t : [continue]}}]
    if {[llength $edges] < 2} {
        error "measure: [llength $edges] rising edges of half between the release at $t_release and div at $t_div"
    }
    list [expr {[llength $edges] - 1}] [expr {$t_div - [lindex $edges end]}]
}

# Count read from its bit lines, least significant first. A line between
# 20% and 80% of the supply has not settled, and fails.
proc measure::count_value {levels vdd} {
    require_numbers "count bits" $levels real
    if {![llength $levels]} {
        error "measure: no count bits"
    }
    set value 0
    set bit 0
    foreach level $levels {
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "measure: count bit $bit at [format %.3f $level] V has not settled"
        }
        if {$level > 0.5 * $vdd} {
            incr value [expr {1 << $bit}]
        }
        incr bit
    }
    return $value
}

# Edges counted between two reads of a 10-bit counter with no clear.
proc measure::window_count {before after {bits 10}} {
    require_numbers "counts" [list $before $after] integer
    expr {($after - $before) % (1 << $bits)}
}
