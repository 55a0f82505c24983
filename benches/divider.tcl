#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
set corner [spice::env SIGNOFF_CORNER]
file mkdir $dir

# SETTINGS
set t_ref 4e-9
set window_cycles 32
set modulus_hz 5.0e9
set count_hz [dict create slow 2.5e9 fast 6.5e9]
# The band search can reach band 0 at fine 32. At ff, -20 C the dco bench
# reads band 0 at 13.93 GHz at fine 0 and 13.85 GHz at fine 8, so the fast
# deck there runs at 72 ps (13.89 GHz), the whole even period just above.
if {$corner eq "ff"} {
    dict set count_hz fast 13.89e9
}
set sequence {10 6 5 7 8 9 10 5}
set restart_hz 2.5e9
set restart_ratio_low 5
set restart_ratio_high 10
set restart_move_ratio 7
set restart_skew 50e-12
set restart_window {0 150e-12}        ;# fixed delay of the first div edge, earliest and latest
set restart_launch {10e-12 150e-12}   ;# edge of half to div
set power_ramp 0.5e-9
set clock_start 1.0e-9
set edge_time 30e-12                  ;# logic outputs, behind 1 kOhm
set read_margin 0.2e-9                ;# clock-to-output of the logic and its setup

# Clock pins of the cells left out of a deck, as measured at ff, the largest
# of the three corners (charge of a 20 ps edge over vdd, clk_gate closed).
set counter_clock_pin 2.0f
set frequency_clock_pin 1.3f
set gate_clock_pin 1.4f

if {[info exists env(DIVIDER_WINDOW_CYCLES)] && $env(DIVIDER_WINDOW_CYCLES) ne ""} {
    set window_cycles $env(DIVIDER_WINDOW_CYCLES)
    puts "note: windows shortened to $window_cycles reference cycles"
}
set decks {fast slow modulus restart}
if {[info exists env(DIVIDER_DECKS)] && $env(DIVIDER_DECKS) ne ""} {
    set decks $env(DIVIDER_DECKS)
}
set slots 3
if {[info exists env(DIVIDER_SLOTS)] && $env(DIVIDER_SLOTS) ne ""} {
    set slots $env(DIVIDER_SLOTS)
}

# Input periods are a whole even number of ps, so both halves are whole ps.
proc whole_period {frequency} {
    expr {round(0.5e12 / $frequency) * 2e-12}
}

proc ps {t} {
    format %.0fp [expr {$t * 1e12}]
}

# DECK PARTS
# The ring node is a rail-to-rail sine through 1 kOhm into dco_buffer, and
# div_out clocks div2_tspc. clk_gate hangs on dco_clk, open as in lock. The
# count decks stand for the band search, where the gate is closed, and carry
# its clock pin as a capacitor instead.
proc common_lines {title period gate_open} {
    global root vdd power_ramp clock_start gate_clock_pin
    set high [format %.4f $vdd]
    set half_level [format %.4f [expr {$vdd / 2}]]
    set lines [list $title [spice::preamble $root {}]]
    lappend lines \
        "* SUPPLY AND RETURN" \
        {*}[spice::package_lines $power_ramp] \
        "rgrid tile vdd {0.25*res_scale}" \
        "cdecouple vdd vss {20p*cap_scale}" \
        "* RING NODE AND BUFFER" \
        "vring ring_source 0 sin($half_level $half_level [format %.6e [expr {1.0 / $period}]] [ps $clock_start] 0 -90)" \
        "rring ring_source ring_out 1k" \
        "cring ring_out vss {1f*cap_scale*wire_scale}" \
        "xbuffer ring_out dco_clk div_out vdd vss dco_buffer"
    if {$gate_open} {
        lappend lines \
            "venable_n enable_n_source 0 0" \
            "renable_n enable_n_source enable_n 1k" \
            "vclk_enable clk_enable_source 0 $high" \
            "rclk_enable clk_enable_source clk_enable 1k" \
            "xgate dco_clk clk_enable enable_n clk_out vdd vss clk_gate" \
            "croot clk_out vss {10f*cap_scale}"
        set wires {dco_clk 1f div_out 1f half 1f clk_out 10f enable_n 1f clk_enable 1f}
    } else {
        lappend lines "cgate_clock dco_clk vss $gate_clock_pin"
        set wires {dco_clk 1f div_out 1f half 1f}
    }
    foreach {net load} $wires {
        lappend lines "cwire_$net $net vss {$load*cap_scale*wire_scale}"
    }
    lappend lines "* DIVIDE BY 2" "xhalf div_out half vdd vss div2_tspc"
    return $lines
}

# A logic output: levels in units of vdd at the given times.
proc logic_lines {node points} {
    global vdd edge_time
    set level [lindex $points 1]
    set pwl [list 0 [expr {$level * $vdd}]]
    foreach {t value} [lrange $points 2 end] {
        lappend pwl [format %.6e $t] [expr {$level * $vdd}] [format %.6e [expr {$t + $edge_time}]] [expr {$value * $vdd}]
        set level $value
    }
    return [list \
        "v$node ${node}_source 0 pwl($pwl)" \
        "r$node ${node}_source $node 1k" \
        "cwire_$node $node vss {1f*cap_scale*wire_scale}"]
}

proc control_lines {step t_stop outputs} {
    set lines [list ".options method=trap klu rshunt=1e12" ".control" "set noaskquit" \
        "set wr_singlescale" "set wr_vecnames" \
        "tran [ps $step] [format %.4fn [expr {$t_stop * 1e9}]] 0 [ps $step]" "rusage time"]
    if {$outputs ne {}} {
        lappend lines "wrdata [lindex $outputs 0] [lrange $outputs 1 end]"
    }
    lappend lines "quit" ".endc" ".end"
    return $lines
}

# RESTART TIMING
# The logic's restart output rises at one reference edge and falls at the
# next. Both decks place their grid of reference edges half an input period
# after the input edges that can clock div2_tspc, so restart crosses vdd/2
# about a quarter or three quarters of a cycle of half before the next
# rising edge of half, clear of the first synchroniser stage's sampling
# instant. restart_skew is the delay through dco_buffer and div2_tspc less
# that of the restart edge, as measured at tt.
proc grid_edge {period k} {
    global clock_start t_ref restart_skew
    expr {$clock_start + 0.75 * $period + $restart_skew + $k * $t_ref}
}

# Three restarts from three phases of the divider: the first from where
# power-up left it, the second right after the first, so with div already
# aligned, and the third after a short change of M has moved it, as a band
# search does. Each is followed by its first div edge two reference edges
# after it rose and one whole period more. Returns the grid edges at which
# the pulses rise, the times of the change of M and the end.
proc restart_plan {period first} {
    global t_ref
    set settle [expr {0.3 * $t_ref}]
    set starts [list $first [expr {$first + 3}] [expr {$first + 8}]]
    set moves [list [expr {[grid_edge $period [expr {$first + 6}]] + $settle}] \
        [expr {[grid_edge $period [expr {$first + 7}]] + $settle}]]
    list $starts $moves [expr {[grid_edge $period [expr {$first + 11}]] + $settle}]
}

proc restart_points {period starts} {
    set points {0 0}
    foreach k $starts {
        lappend points [grid_edge $period $k] 1 [grid_edge $period [expr {$k + 1}]] 0
    }
    return $points
}

proc modulus_points {sequence changes bit} {
    set points [list 0 [expr {([lindex $sequence 0] >> $bit) & 1}]]
    foreach t $changes ratio [lrange $sequence 1 end] {
        lappend points $t [expr {($ratio >> $bit) & 1}]
    }
    return $points
}

# MODULUS DECK
# Each ratio is held for 2.5 periods of the longer of old and new, so the
# last whole period of a segment is clean, and the changes land mid-count.
# The first segment and the second of M = 10 hold the restarts at 5.0 GHz,
# which end on a whole period of 10. The third restart takes its phase from
# the changes before it.
set modulus_period [whole_period $modulus_hz]
set half_period [expr {2 * $modulus_period}]
set modulus_restarts [lrange [lindex [restart_plan $modulus_period 2] 0] 0 1]
set t [expr {[grid_edge $modulus_period 8] + 0.3 * $t_ref}]
set changes {}
set previous [lindex $sequence 0]
foreach ratio [lrange $sequence 1 end] {
    lappend changes $t
    if {$ratio == $restart_ratio_high} {
        # third restart, a reference period after the change
        set k [expr {int(ceil(($t + $t_ref - [grid_edge $modulus_period 0]) / $t_ref))}]
        lappend modulus_restarts $k
        set t [expr {[grid_edge $modulus_period [expr {$k + 3}]] + 0.3 * $t_ref}]
    } else {
        set t [expr {$t + 2.5 * max($ratio, $previous) * $half_period + 0.3 * $modulus_period}]
    }
    set previous $ratio
}
set modulus_stop $t

# At 4 ps the ff run stopped 0.5 ns after the clock started, with a time
# step too small at the package node, where the open clk_gate's edges into
# clk_out meet the tile's ringing. 2 ps ran through.
set modulus_step 2e-12

proc counter_lines {period m_points restart_points} {
    set lines [list \
        "* COUNTER OF MODULUS M" \
        "xcounter half m_0 m_1 m_2 m_3 restart div vdd vss div_counter" \
        "* div wire and the first TDC cell" \
        "cdiv div vss {2f*cap_scale*wire_scale}"]
    foreach bit {0 1 2 3} points $m_points {
        lappend lines {*}[logic_lines m_$bit $points]
    }
    lappend lines {*}[logic_lines restart $restart_points]
}

proc modulus_deck {path} {
    global sequence changes modulus_period modulus_stop modulus_step modulus_restarts frequency_clock_pin
    set lines [common_lines "dhara-tile divider modulus" $modulus_period 1]
    lappend lines {*}[counter_lines $modulus_period \
        [lmap bit {0 1 2 3} {modulus_points $sequence $changes $bit}] \
        [restart_points $modulus_period $modulus_restarts]] \
        "* freq_counter's clock pin" \
        "cfrequency_clock half vss $frequency_clock_pin"
    lappend lines {*}[control_lines $modulus_step $modulus_stop {modulus.txt v(div) v(half) v(restart)}]
    spice::write $path [join $lines \n]
}

# RESTART DECK
# M = 5 at 2.5 GHz with clk_gate closed, as in a hop. A change to M = 7 for
# one reference cycle moves the divider's phase before the third restart.
set restart_period [whole_period $restart_hz]
lassign [restart_plan $restart_period 2] restart_starts restart_moves restart_stop
set restart_sequence [list $restart_ratio_low $restart_move_ratio $restart_ratio_low]

# At 4 ps the ff run stopped at 4.39 ns with a time step too small at the
# package node, 34 ps after a rising edge of half. 3 ps ran through.
set restart_step 3e-12

proc restart_deck {path} {
    global restart_period restart_starts restart_moves restart_stop restart_sequence restart_step frequency_clock_pin
    set lines [common_lines "dhara-tile divider restart" $restart_period 0]
    lappend lines {*}[counter_lines $restart_period \
        [lmap bit {0 1 2 3} {modulus_points $restart_sequence $restart_moves $bit}] \
        [restart_points $restart_period $restart_starts]] \
        "* freq_counter's clock pin" \
        "cfrequency_clock half vss $frequency_clock_pin"
    lappend lines {*}[control_lines $restart_step $restart_stop {restart.txt v(div) v(half) v(restart)}]
    spice::write $path [join $lines \n]
}

# COUNT DECKS
# One window as the band search makes it: the gate opens off the reference
# grid, so asynchronous to the clock, and closes 32 reference cycles later.
# The count is read just before the gate opens, two cycles after it falls,
# less the logic's own delay, and once more a cycle later, where the search
# would open its next window. The counter has no clear, and its power-up
# value (1023 in every run so far) makes the window wrap modulo 1024.
set window [expr {$window_cycles * $t_ref}]
set open_1 [expr {2.4137e-9}]
set close_1 [expr {$open_1 + $window}]
set reads [list [expr {$open_1 - $read_margin}] [expr {$close_1 + 2 * $t_ref - $read_margin}] \
    [expr {$close_1 + 3 * $t_ref - $read_margin}]]
set count_stop [expr {[lindex $reads end] + 0.1e-9}]
set count_bits {0 1 2 3 4 5 6 7 8 9}

# A 36th of the input period, at most 4 ps. Against 1 ps at 13.89 GHz (ff)
# and 3 ps at 6.49 GHz (tt, ss) it gave the same counts and moved no edge by
# more than 1.2 ps.
proc count_step {period} {
    expr {min(floor($period / 36 * 1e12), 4) * 1e-12}
}

proc count_deck {path period} {
    global open_1 close_1 reads count_stop count_bits counter_clock_pin
    set nets [lmap bit $count_bits {format freq_count_%d $bit}]
    set lines [common_lines "dhara-tile divider count" $period 0]
    lappend lines \
        "* FREQUENCY COUNTER" \
        "xfrequency half count_gate [join $nets { }] vdd vss freq_counter" \
        "* div_counter's clock pin" \
        "ccounter_clock half vss $counter_clock_pin"
    foreach net $nets {
        lappend lines "cwire_$net $net vss {1f*cap_scale*wire_scale}"
    }
    lappend lines {*}[logic_lines count_gate [list 0 0 $open_1 1 $close_1 0]]
    foreach read {0 1 2} at $reads {
        foreach net $nets bit $count_bits {
            lappend lines ".meas tran read${read}_$bit find v($net) at=[format %.6e $at]"
        }
    }
    lappend lines {*}[control_lines [count_step $period] $count_stop {}]
    spice::write $path [join $lines \n]
}

# RUNS
# At most slots decks at a time, the longest first.
set jobs {}
foreach deck $decks {
    set path [file join $dir $deck.sp]
    switch -- $deck {
        modulus { modulus_deck $path }
        restart { restart_deck $path }
        slow - fast { count_deck $path [whole_period [dict get $count_hz $deck]] }
        default { error "divider: unknown deck '$deck'" }
    }
    lappend jobs $deck $path
}

set active {}
set logs {}
set runs {}
set failures {}
while {[llength $jobs] || [dict size $active]} {
    while {[llength $jobs] && [dict size $active] < $slots} {
        set jobs [lassign $jobs deck path]
        dict set active $deck [spice::start $dir $path]
    }
    set done {}
    dict for {deck run} $active {
        set status [lindex $run 2]
        if {[file exists $status] && [file size $status] > 0} {
            set done $deck
            break
        }
    }
    if {$done eq {}} {
        after 2000
        continue
    }
    if {[catch {spice::finish [dict get $active $done]} log]} {
        lappend failures $log
    } else {
        dict set logs $done $log
        dict set runs $done [dict get $active $done]
    }
    dict unset active $done
}
foreach failure $failures {
    puts stderr "divider: $failure"
}
if {[llength $failures]} {
    exit 1
}

proc cpu_seconds {deck} {
    global runs
    spice::cpu_seconds [dict get $runs $deck]
}

# RESTART CHECK
# The first div edge after a restart must come one reference period after
# the edge that ends the pulse, plus the fixed delay and at most one cycle
# of half. It must leave the state flop on the M-th rising edge of half
# after the restart input fell, and the period after it must be M cycles
# with floor(M/2) high. The restarts of one M must start from different
# phases of the divider.
proc restart_window {period} {
    global t_ref restart_window
    lassign $restart_window early late
    list [expr {$t_ref + $early}] [expr {$t_ref + 2 * $period + $late}]
}

proc check_restarts {edges period ratio starts} {
    global t_ref restart_launch
    lassign $edges rises falls half_rises releases
    set cycle [expr {2 * $period}]
    set window [restart_window $period]
    puts [format "restart window at M = %d: %.3f to %.3f ns after the reference edge that ends the pulse" \
        $ratio {*}[lmap t $window {expr {$t * 1e9}}]]
    set errors 0
    set phases {}
    foreach k $starts {
        set t_start [grid_edge $period $k]
        set t_end [grid_edge $period [expr {$k + 1}]]
        set t_stop [expr {[grid_edge $period [expr {$k + 3}]] + 0.3 * $t_ref}]
        set before [lmap t $rises {expr {$t < $t_start ? $t : [continue]}}]
        if {[llength $before]} {
            set phase [expr {($t_start - [lindex $before end]) / $cycle}]
            set text [format "div rose %.2f cycles of half before the pulse" $phase]
        } else {
            set phase {}
            set text "no div edge before the pulse"
        }
        set label [format "restart at M = %d, %.3f ns" $ratio [expr {$t_start * 1e9}]]
        set release [measure::within $releases $t_end [expr {$t_end + 0.2e-9}]]
        if {[llength $release] != 1} {
            puts "$label: $text, [llength $release] falling edges of restart after the reference edge"
            incr errors
            continue
        }
        if {[catch {
            set record [measure::restart_record $rises $falls $t_end $t_stop $cycle $ratio $window]
            set t_div [expr {$t_end + [dict get $record delay]}]
            lassign [measure::restart_release $half_rises [lindex $release 0] $t_div] launch_cycles launch_delay
        } message]} {
            puts "$label: $text, $message"
            incr errors
            continue
        }
        set launched [expr {$launch_cycles == $ratio && $launch_delay >= [lindex $restart_launch 0]
            && $launch_delay <= [lindex $restart_launch 1]}]
        set cycles [dict get $record cycles]
        puts [format "%s: %s, first div edge %.3f ns after the reference edge%s, %d cycles of half after the release and %.0f ps after half%s, then %s" \
            $label $text [expr {[dict get $record delay] * 1e9}] [expr {[dict get $record inside] ? "" : " (OUTSIDE)"}] \
            $launch_cycles [expr {$launch_delay * 1e12}] [expr {$launched ? "" : " (WRONG)"}] \
            [join [lmap pair $cycles {format "%.3f (%.3f high)" {*}$pair}] ", "]]
        if {![dict get $record inside]} {
            incr errors
        }
        if {!$launched} {
            incr errors
        }
        if {![llength $cycles]} {
            puts "$label: no whole period after the first edge"
            incr errors
        }
        incr errors [dict get $record wrong]
        foreach other $phases {
            if {$phase ne {} && $other ne {} && abs($phase - $other) < 0.5} {
                puts "$label: starts from the phase of an earlier restart"
                incr errors
            }
        }
        lappend phases $phase
    }
    return $errors
}

# Spans in which a restart holds div high, from the pulse to the latest
# first edge.
proc restart_spans {period starts} {
    set latest [lindex [restart_window $period] 1]
    lmap k $starts {
        list [grid_edge $period $k] [expr {[grid_edge $period [expr {$k + 1}]] + $latest}]
    }
}

# Every half period from t_start on must be a whole 2 to 5 cycles, so no
# runt. One that meets a restart span need only be whole.
proc check_halves {rises falls t_start cycle spans} {
    set errors 0
    foreach {t cycles} [measure::half_periods $rises $falls $t_start $cycle] {
        set end [expr {$t + $cycles * $cycle}]
        set held 0
        foreach span $spans {
            lassign $span from to
            if {$end > $from && $t < $to} {
                set held 1
            }
        }
        if {abs($cycles - round($cycles)) > 0.05 || $cycles < ($held ? 0.95 : 1.95) || (!$held && $cycles > 5.05)} {
            puts [format "half period of %.3f cycles of half at %.3f ns" $cycles [expr {$t * 1e9}]]
            incr errors
        }
    }
    return $errors
}

# Rising and falling edges of div, rising edges of half and falling edges of
# restart.
proc restart_edges {path} {
    global vdd
    set waves [measure::read_table $path]
    set times [measure::column $waves time]
    set level [expr {$vdd / 2}]
    set div [measure::column $waves v(div)]
    list [measure::crossings $times $div $level rise] [measure::crossings $times $div $level fall] \
        [measure::crossings $times [measure::column $waves v(half)] $level rise] \
        [measure::crossings $times [measure::column $waves v(restart)] $level fall]
}

# MODULUS CHECK
# The last whole period of each segment must be M cycles of half with
# floor(M/2) high.
set failed 0
set modulus_errors 0
if {[dict exists $logs modulus]} {
    set edges [restart_edges [file join $dir modulus.txt]]
    lassign $edges rises falls
    set bounds [concat [list $clock_start] $changes [list $modulus_stop]]
    foreach ratio $sequence start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        if {[catch {measure::last_period $rises $falls $start $stop} period]} {
            puts "modulus $ratio: $period"
            incr modulus_errors
            continue
        }
        lassign $period length high
        set cycles [expr {$length / $half_period}]
        set high_cycles [expr {$high / $half_period}]
        set right [expr {abs($cycles - $ratio) < 0.05 && abs($high_cycles - $ratio / 2) < 0.05}]
        puts [format "modulus %d: period %.3f, high %.3f cycles of half%s" $ratio $cycles $high_cycles [expr {$right ? "" : ", WRONG"}]]
        if {!$right} {
            incr modulus_errors
        }
    }
    incr modulus_errors [check_restarts $edges $modulus_period $restart_ratio_high $modulus_restarts]
    incr modulus_errors [check_halves $rises $falls [grid_edge $modulus_period [lindex $modulus_restarts 0]] \
        $half_period [restart_spans $modulus_period $modulus_restarts]]
    puts [format "modulus_cpu_s = %.0f" [cpu_seconds modulus]]
    puts [format "modulus_run_ns = %.1f" [expr {$modulus_stop * 1e9}]]
}
if {[dict exists $logs restart]} {
    set edges [restart_edges [file join $dir restart.txt]]
    lassign $edges rises falls
    set cycle [expr {2 * $restart_period}]
    incr modulus_errors [check_restarts $edges $restart_period $restart_ratio_low $restart_starts]
    incr modulus_errors [check_halves $rises $falls [grid_edge $restart_period [lindex $restart_starts 0]] \
        $cycle [restart_spans $restart_period $restart_starts]]
    puts [format "restart_cpu_s = %.0f" [cpu_seconds restart]]
    puts [format "restart_run_ns = %.1f" [expr {$restart_stop * 1e9}]]
}
if {"modulus" in $decks || "restart" in $decks} {
    puts "modulus_errors = $modulus_errors"
    if {$modulus_errors} {
        set failed 1
    }
}

# COUNT CHECK
# The window must hold window x f/2 edges within one, and the count must not
# move between the two reads after the gate falls.
set count_errors 0
foreach deck {slow fast} {
    if {![dict exists $logs $deck]} {
        continue
    }
    set log [dict get $logs $deck]
    set period [whole_period [dict get $count_hz $deck]]
    set expected [expr {$window / $period / 2}]
    set counts {}
    foreach read {0 1 2} {
        set names [lmap bit $count_bits {format read${read}_%d $bit}]
        set levels [dict values [spice::values $log $names]]
        if {[catch {measure::count_value $levels $vdd} value]} {
            puts "$deck read $read: $value"
            incr count_errors
            set value {}
        }
        lappend counts $value
    }
    lassign $counts before after later
    foreach read {0 1 2} value $counts {
        if {$value ne {}} {
            puts "${deck}_read_$read = $value"
        }
    }
    if {$after ne {} && $later ne {} && $after != $later} {
        puts "$deck: count moved from $after to $later with the gate low"
        incr count_errors
    }
    if {$before ne {} && $after ne {}} {
        set edges [measure::window_count $before $after]
        set right [expr {abs($edges - $expected) <= 1}]
        puts [format "%s_count = %d" $deck $edges]
        puts [format "%s window: %d edges of half against %.2f at %.4f GHz%s" $deck $edges $expected \
            [expr {1e-9 / $period}] [expr {$right ? "" : ", WRONG"}]]
        if {!$right} {
            incr count_errors
        }
    }
    puts [format "%s_cpu_s = %.0f" $deck [cpu_seconds $deck]]
    puts [format "%s_run_ns = %.1f" $deck [expr {$count_stop * 1e9}]]
}
if {"slow" in $decks || "fast" in $decks} {
    puts "count_errors = $count_errors"
    if {$count_errors} {
        set failed 1
    }
}

# A wrong count or period fails the run, since no specification row reads
# these figures.
if {$failed} {
    puts stderr "divider: wrong division or count"
    exit 1
}
