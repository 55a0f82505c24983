package require Tcl 8.6

namespace eval hop {
    namespace export *

    variable f_ref 250e6
    variable ratio_register 1
    variable window_cycles 4
    variable limit_ppm 500
    variable hold_cycles 128             ;# inside the limit after the settling point
    variable start_cycles 5000           ;# the start-up, closing to the first write
    variable spacing 750                 ;# cycles from one write to the next
    variable restart_window {0 150e-12}  ;# fixed delay allowed by the divider bench
    variable restart_spread 5e-12
}

# PLAN
# Each restart phase takes a hop to N = 10 and one back to 20, each given
# spacing cycles. The restart offset steps 10 cycles before the first write
# of its pair, long after the previous hop has settled.
proc hop::plan {phases {start {}} {spacing {}}} {
    variable ratio_register
    variable start_cycles
    if {$start eq {}} {
        set start $start_cycles
    }
    if {$spacing eq {}} {
        set spacing $hop::spacing
    }
    if {![llength $phases]} {
        error "hop: no restart phases"
    }
    set writes {}
    set offsets {}
    set hops {}
    set cycle $start
    foreach phase $phases {
        if {![string is double -strict $phase] || $phase < 0 || $phase >= 1} {
            error "hop: restart phase '$phase' is not a fraction from 0 to under 1"
        }
        lappend offsets [expr {$cycle - 10}] $phase
        foreach target {10 20} {
            lappend writes $cycle $ratio_register $target
            lappend hops [dict create phase $phase ratio $target cycle $cycle end [expr {$cycle + $spacing}]]
            incr cycle $spacing
        }
    }
    dict create writes $writes offsets $offsets hops $hops cycles $cycle first $start
}

# The run dict of model::deck for a plan. The table keeps freq and the
# lock from 10 cycles before the first write on a 0.1 ns grid, which the
# window means need, since the fine code steps every cycle in lock. The run
# pauses at the first write to split the CPU of the start-up from the hops.
proc hop::run {plan name max_step vdd root {t_close 13.5e-9}} {
    variable f_ref
    set t_from [expr {$t_close + ([dict get $plan first] - 10) / $f_ref}]
    dict create name $name cycles [dict get $plan cycles] start 1 ratio 20 \
        writes [dict get $plan writes] offsets [dict get $plan offsets] \
        record [list $t_from 0.1n {freq locked band_code fine_code}] \
        pause [expr {$t_close + [dict get $plan first] / $f_ref}] \
        max_step $max_step vdd $vdd root $root
}

# The fitted model with the divider's fixed restart delay, and no phase of
# its own, since restart_offset gives it.
proc hop::parameters {parameters restart} {
    dict merge $parameters [dict create restart_delay [dict get $restart delay] restart_phase 0]
}

# CPU of a hop run from its log and the shell's record: the analysis time
# at the pause and at the end, and the CPU of a 2 us hop at the rate of
# the hops.
proc hop::cpu {log total plan} {
    variable f_ref
    set times [regexp -all -inline {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log]
    if {[llength $times] != 4} {
        error "hop: [expr {[llength $times] / 2}] analysis times in the log, expected one at the pause and one at the end"
    }
    set start_up [lindex $times 1]
    set whole [lindex $times 3]
    set simulated [expr {([dict get $plan cycles] - [dict get $plan first]) / $f_ref}]
    set share [expr {($whole - $start_up) / double($whole)}]
    dict create start_up $start_up analysis $whole total $total \
        hop_2us [expr {$total * $share * 2e-6 / $simulated}]
}

# SETTLING
# Mean of a piecewise linear signal over consecutive windows from t_start,
# the last ending at or before t_end: a list of window ends and means.
proc hop::window_means {times values t_start t_end window} {
    measure::require_numbers "times" $times real
    measure::require_numbers "values" $values real
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "hop: [llength $times] times against [llength $values] values"
    }
    if {[lindex $times 0] > $t_start || [lindex $times end] < $t_end} {
        error "hop: the table runs from [lindex $times 0] to [lindex $times end] s, not over $t_start to $t_end s"
    }
    set area [list 0.0]
    set total 0.0
    foreach ta [lrange $times 0 end-1] tb [lrange $times 1 end] va [lrange $values 0 end-1] vb [lrange $values 1 end] {
        if {$tb < $ta} {
            error "hop: times are not in order ($ta then $tb)"
        }
        set total [expr {$total + 0.5 * ($va + $vb) * ($tb - $ta)}]
        lappend area $total
    }
    set result {}
    set count [expr {int(floor(($t_end - $t_start) / $window + 1e-9))}]
    set previous [integral $times $values $area $t_start]
    for {set k 1} {$k <= $count} {incr k} {
        set t [expr {$t_start + $k * $window}]
        set here [integral $times $values $area $t]
        lappend result $t [expr {($here - $previous) / $window}]
        set previous $here
    }
    return $result
}

# The integral up to t from the running sums at the samples. It is not
# linear in time inside a sample interval, so the part of the interval up
# to t is added.
proc hop::integral {times values area t} {
    set index [lsearch -sorted -real -bisect $times $t]
    set t_a [lindex $times $index]
    set v_a [lindex $values $index]
    set v_t [measure::interpolate $times $values $t]
    expr {[lindex $area $index] + 0.5 * ($v_a + $v_t) * ($t - $t_a)}
}

# Settling of one hop: windows of window_cycles reference cycles from the
# write, and the end of the last whose mean lies outside limit_ppm of
# ratio x f_ref. The hop must leave the limit, and hold_cycles inside it
# must follow before t_end. Returns the time from the write (s), the
# windows read and the error of the first window in ppm.
proc hop::settle {times frequencies t_write t_end ratio} {
    variable f_ref
    variable window_cycles
    variable limit_ppm
    variable hold_cycles
    set target [expr {$ratio * $f_ref}]
    set window [expr {$window_cycles / $f_ref}]
    set means [window_means $times $frequencies $t_write $t_end $window]
    if {![llength $means]} {
        error "hop: no whole window between the write at $t_write s and $t_end s"
    }
    set settled {}
    foreach {t mean} $means {
        if {abs($mean / $target - 1) * 1e6 > $limit_ppm} {
            set settled $t
        }
    }
    set first [expr {([lindex $means 1] / $target - 1) * 1e6}]
    if {$settled eq {}} {
        error "hop: no window outside $limit_ppm ppm of N = $ratio after the write at $t_write s, so the hop did not start"
    }
    set held [expr {([lindex $means end-1] - $settled) * $f_ref}]
    if {$held < $hold_cycles} {
        error [format "hop: N = %d does not settle within the run: the last window outside %s ppm ends %.0f cycles before the end at %.4f us" \
            $ratio $limit_ppm $held [expr {$t_end * 1e6}]]
    }
    dict create settle [expr {$settled - $t_write}] windows [expr {[llength $means] / 2}] first_ppm $first
}

# Every hop of a plan from a run's table (time and v(freq) in GHz).
proc hop::settle_run {path plan {t_close 13.5e-9}} {
    variable f_ref
    set table [measure::read_table $path]
    set times [measure::column $table time]
    set frequencies [lmap value [measure::column $table v(freq)] {expr {$value * 1e9}}]
    set results {}
    foreach hop [dict get $plan hops] {
        set t_write [expr {$t_close + [dict get $hop cycle] / $f_ref}]
        set t_end [expr {$t_close + [dict get $hop end] / $f_ref}]
        lappend results [dict merge $hop [dict create t_write $t_write] \
            [settle $times $frequencies $t_write $t_end [dict get $hop ratio]]]
    }
    return $results
}

# The slowest of a list of results.
proc hop::slowest {results} {
    if {![llength $results]} {
        error "hop: no hops to judge"
    }
    set worst [lindex $results 0]
    foreach result [lrange $results 1 end] {
        if {[dict get $result settle] > [dict get $worst settle]} {
            set worst $result
        }
    }
    return $worst
}

# LOCK
# From the logic's trace: all six sets stored and the loop locked before
# the first write, and a lock after each write before the next. Adds the
# lock time from the write to each result.
proc hop::locks {log results} {
    set t_first [dict get [lindex $results 0] t_write]
    set sets [model::gain_sets $log {10 12 14 16 18 20}]
    dict for {ratio set} $sets {
        if {[dict get $set time] >= $t_first} {
            error "hop: the gain set of N = $ratio was stored after the first write"
        }
    }
    set events {}
    foreach {- level time} [regexp -all -inline -line {^locked: (\d) time_ps (\d+)} $log] {
        lappend events [expr {$time * 1e-12}] $level
    }
    set before 0
    foreach {t level} $events {
        if {$t < $t_first} {
            set before $level
        }
    }
    if {!$before} {
        error "hop: the loop is not locked at the first write"
    }
    set locked {}
    foreach result $results next [concat [lrange $results 1 end] [list {}]] {
        set t_write [dict get $result t_write]
        set t_next [expr {$next eq {} ? inf : [dict get $next t_write]}]
        set t_lock {}
        foreach {t level} $events {
            if {$level && $t > $t_write && $t < $t_next} {
                set t_lock $t
                break
            }
        }
        if {$t_lock eq {}} {
            error [format "hop: no lock at N = %d after the write at %.4f us" [dict get $result ratio] [expr {$t_write * 1e6}]]
        }
        lappend locked [dict merge $result [dict create lock [expr {$t_lock - $t_write}]]]
    }
    return $locked
}

# Lines of a result list, and the slowest as hop_settle_us.
proc hop::report {results} {
    set lines {}
    foreach result $results {
        set phase [dict get $result phase]
        set ratio [dict get $result ratio]
        set text [format "hop: restart phase %.2f, to N = %d, written at %.4f us, settled %.3f us, first window %+.0f ppm" \
            $phase $ratio [expr {[dict get $result t_write] * 1e6}] [expr {[dict get $result settle] * 1e6}] [dict get $result first_ppm]]
        if {[dict exists $result lock]} {
            append text [format ", locked %.3f us" [expr {[dict get $result lock] * 1e6}]]
        }
        lappend lines $text [format "hop_%d_phase_%02.0f_us = %.3f" $ratio [expr {$phase * 100}] [expr {[dict get $result settle] * 1e6}]]
    }
    set worst [slowest $results]
    lappend lines [format "hop_settle_us = %.3f" [expr {[dict get $worst settle] * 1e6}]] \
        [format "hop: slowest to N = %d at restart phase %.2f" [dict get $worst ratio] [dict get $worst phase]]
    return $lines
}

# RESTART DELAY
# The fixed part of div_counter's restart lag, from the divider bench's
# restart deck: from the reference edge that ends each pulse (the start of
# the falling edge of restart_source in the deck) to restart crossing
# vdd/2, plus edge M of half to the first div edge. q, the wait for edge 0
# of half, is left out, since the hop runs sweep it.
proc hop::restart_delay {deck table vdd} {
    variable restart_window
    variable restart_spread
    if {![file readable $deck]} {
        error "hop: no restart deck at $deck"
    }
    set in [open $deck]
    set text [read $in]
    close $in
    if {![regexp -line {^vrestart\s+restart_source\s+0\s+pwl\(([^)]*)\)} $text -> points]} {
        error "hop: no restart source in $deck"
    }
    measure::require_numbers "restart source points" $points real
    if {[llength $points] % 2 || [llength $points] < 4} {
        error "hop: the restart source in $deck is not a list of times and levels"
    }
    set ends {}
    foreach {t_a v_a} [lrange $points 0 end-2] {t_b v_b} [lrange $points 2 end] {
        if {$v_a > $vdd / 2 && $v_b < $vdd / 2} {
            lappend ends $t_a
        }
    }
    if {![llength $ends]} {
        error "hop: the restart source in $deck never falls"
    }
    set waves [measure::read_table $table]
    set times [measure::column $waves time]
    set level [expr {$vdd / 2}]
    set div_rises [measure::crossings $times [measure::column $waves v(div)] $level rise]
    set half_rises [measure::crossings $times [measure::column $waves v(half)] $level rise]
    set releases [measure::crossings $times [measure::column $waves v(restart)] $level fall]
    set delays {}
    foreach t_end $ends {
        set release [measure::within $releases $t_end [expr {$t_end + 0.2e-9}]]
        if {[llength $release] != 1} {
            error "hop: [llength $release] falling edges of restart within 0.2 ns of the edge at $t_end s"
        }
        set t_div [lindex [measure::within $div_rises $t_end inf] 0]
        if {$t_div eq {}} {
            error "hop: no div edge after the restart that ends at $t_end s"
        }
        lassign [measure::restart_release $half_rises [lindex $release 0] $t_div] cycles launch
        set delay [expr {[lindex $release 0] - $t_end + $launch}]
        lassign $restart_window earliest latest
        if {$delay < $earliest || $delay > $latest} {
            error [format "hop: restart delay %.1f ps at %.3f ns is outside %.0f to %.0f ps" \
                [expr {$delay * 1e12}] [expr {$t_end * 1e9}] [expr {$earliest * 1e12}] [expr {$latest * 1e12}]]
        }
        lappend delays $delay
    }
    set sorted [lsort -real $delays]
    if {[lindex $sorted end] - [lindex $sorted 0] > $restart_spread} {
        error "hop: the restart delays [lmap d $delays {format %.1f [expr {$d * 1e12}]}] ps differ by more than [expr {$restart_spread * 1e12}] ps"
    }
    set mean [expr {[tcl::mathop::+ {*}$delays] / [llength $delays]}]
    dict create delay $mean delays $delays
}

# The divider bench with its restart deck alone, in folder. It inherits the
# corner, header and netlist from the calling bench, and fails as it does.
proc hop::restart_run {root folder} {
    file mkdir $folder
    set saved [lmap name {SIGNOFF_DIR DIVIDER_DECKS DIVIDER_SLOTS} {
        expr {[info exists ::env($name)] ? [list $name $::env($name)] : [list $name]}
    }]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(DIVIDER_DECKS) restart
    set ::env(DIVIDER_SLOTS) 1
    set failed [catch {exec tclsh [file join $root benches divider.tcl] > [file join $folder divider.log] 2>@1} message]
    foreach pair $saved {
        if {[llength $pair] == 2} {
            set ::env([lindex $pair 0]) [lindex $pair 1]
        } else {
            unset -nocomplain ::env([lindex $pair 0])
        }
    }
    if {$failed} {
        error "hop: the divider's restart deck failed ($message), see [file join $folder divider.log]"
    }
    return $folder
}
