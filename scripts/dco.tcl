package require Tcl 8.6

namespace eval dco {
    variable coarse_bits 8
    variable fine_last 63
    variable edge_time 20e-12
    variable code_nets {}
    for {set k 0} {$k < $coarse_bits} {incr k} { lappend code_nets coarse_$k }
    for {set k 0} {$k < 7} {incr k} { lappend code_nets fine_therm_$k }
    for {set k 0} {$k < 3} {incr k} { lappend code_nets fine_bin_$k }

    # The ring nodes are held here for the operating point and released at
    # the start. Their mean is 0.444 of the supply, where the running ring
    # keeps it (tt, band 30), so every off plate starts near its running
    # level. With the loop's 0.45, 0.55 and 0.5 the frequency drifted by
    # 1000 ppm over 20 ns as the coarse plates followed.
    variable ring_preset {ring_out 0.444 ring_1 0.40 ring_2 0.49}

    variable netlist {}                ;# cell netlist in place of signoff's, for the mismatch decks
    variable fine_cells units          ;# or merged; the mismatch decks always take units
}

# CODES
# Levels of the 18 code lines: coarse, then thermometer, then binary fine.
proc dco::code_levels {band fine vdd} {
    variable coarse_bits
    variable fine_last
    if {![string is integer -strict $band] || $band < 0 || $band >= (1 << $coarse_bits)} {
        error "dco: band '$band' is out of range"
    }
    if {![string is integer -strict $fine] || $fine < 0 || $fine > $fine_last} {
        error "dco: fine code '$fine' is out of range"
    }
    set levels {}
    for {set k 0} {$k < $coarse_bits} {incr k} {
        lappend levels [expr {(($band >> $k) & 1) * $vdd}]
    }
    for {set k 0} {$k < 7} {incr k} {
        lappend levels [expr {(($fine >> 3) > $k) * $vdd}]
    }
    for {set k 0} {$k < 3} {incr k} {
        lappend levels [expr {(($fine >> $k) & 1) * $vdd}]
    }
    return $levels
}

# OPERATING POINT
# Every bank cell's plate and bias node, code line and driver input at its
# DC level for a code, as a .nodeset. ngspice solves the operating point
# with these nodes held first and then releases them. The kit's models do
# no voltage limiting, so a Newton iterate can run away to NaN in gmin and
# source stepping, and about one setting in ten at ff found no operating
# point either merged or unit by unit. A deck that fails so is solved once
# more from these levels. prefix is the path of the dco instance, and
# cells says whether its fine elements are merged or unit by unit.
proc dco::nodeset {prefix band fine vdd {cells merged}} {
    variable code_nets
    set items {}
    foreach net $code_nets level [code_levels $band $fine $vdd] {
        set on [expr {$level > 0}]
        lappend items "v(${prefix}.${net}_bank)=[expr {$on * $vdd}]" \
            "v(${prefix}.xdrive_$net.mid)=[expr {(1 - $on) * $vdd}]"
        dict set state $net $on
    }
    foreach node {ring_out ring_1 ring_2} {
        set groups {}
        for {set k 0} {$k < 8} {incr k} {
            lappend groups [list xcoarse_${node}_$k] coarse_$k
        }
        for {set k 0} {$k < 7} {incr k} {
            lappend groups [fine_paths xfine_${node}_t$k 8 $cells] fine_therm_$k
        }
        for {set k 0} {$k < 3} {incr k} {
            lappend groups [fine_paths xfine_${node}_b$k [expr {1 << $k}] $cells] fine_bin_$k
        }
        foreach {paths net} $groups {
            set level [expr {[dict get $state $net] ? 0 : $vdd}]
            foreach cell $paths {
                lappend items "v(${prefix}.$cell.plate)=$level" "v(${prefix}.$cell.bias)=$level"
            }
        }
    }
    return ".nodeset [join $items { }]"
}

# Paths of the cells that hold a fine element's plates: the element itself
# when merged or a single unit, its units otherwise.
proc dco::fine_paths {element count cells} {
    if {$cells eq "merged" || $count == 1} {
        return [list $element]
    }
    lmap k [lrange {0 1 2 3 4 5 6 7} 0 $count-1] {format %s.xunit_%d $element $k}
}

# DECK
# The DCO with its code drivers, dco_buffer and a closed clk_gate on the
# stated supply network. Every code line comes from a source through 1 kOhm
# and moves with a 20 ps edge at each time of the schedule, a list of
# {time band fine} starting at 0. The logic's pulse load is left out: its
# 250 MHz ripple would move every reading by an amount that depends on where
# the window falls.
proc dco::deck {path title schedule t_stop max_step options {extra {}} {header {}}} {
    variable code_nets
    variable edge_time
    variable ring_preset
    variable netlist
    variable fine_cells
    set vdd [spice::env SIGNOFF_VDD]
    set cells [expr {$netlist ne {} ? "units" : $fine_cells}]
    set preamble [spice::preamble $::root {dco} $cells]
    if {$netlist ne {}} {
        set preamble [string map [list [spice::env SIGNOFF_NETLIST] $netlist] $preamble]
    }
    if {$header ne {}} {
        set preamble [string map [list [spice::env SIGNOFF_HEADER] $header] $preamble]
    }
    set lines [list $title $preamble {*}$extra]

    lappend lines "* SUPPLY AND RETURN" {*}[spice::package_lines] {*}[spice::dco_grid_lines] \
        "cdecouple_dco vdd_dco vss {50p*cap_scale}" \
        "cdecouple vdd vss {20p*cap_scale}"

    lappend lines "* CODES"
    set columns [lmap entry $schedule {code_levels [lindex $entry 1] [lindex $entry 2] $vdd}]
    foreach net $code_nets index [lsearch -all $code_nets *] {
        set level [lindex $columns 0 $index]
        set points [list 0 $level]
        foreach entry [lrange $schedule 1 end] column [lrange $columns 1 end] {
            set next [lindex $column $index]
            if {$next != $level} {
                set t [lindex $entry 0]
                lappend points $t $level [expr {$t + $edge_time}] $next
                set level $next
            }
        }
        if {[llength $points] == 2} {
            lappend lines "v$net ${net}_source 0 $level"
        } else {
            lappend lines "v$net ${net}_source 0 pwl([join [lmap {t v} $points {format "%.6e %.4f" $t $v}] " "])"
        }
        lappend lines "r$net ${net}_source $net 1k" "cwire_$net $net vss {1f*cap_scale*wire_scale}"
    }

    lappend lines "* DCO AND LOADS" \
        "venable_n enable_n_source 0 0" \
        "renable_n enable_n_source enable_n 1k" \
        "xdco ring_out [join $code_nets { }] enable_n vdd_dco vdd vss dco" \
        "xbuffer ring_out dco_clk div_out vdd vss dco_buffer" \
        "venable enable vss 0" \
        "xgate dco_clk enable enable_n clk_out vdd vss clk_gate" \
        "cdco_clk dco_clk vss {1f*cap_scale*wire_scale}" \
        "cclk clk_out vss {20f*cap_scale*wire_scale}" \
        "cdiv div_out vss {1f*cap_scale*wire_scale}" \
        "cdiv_pin div_out vss {0.5f*cap_scale}"
    set held {}
    foreach {node level} $ring_preset {
        set name [expr {$node eq "ring_out" ? $node : "xdco.$node"}]
        lappend held "v($name)=[expr {$level * $vdd}]"
    }
    lappend lines ".ic [join $held { }] v(div_out)=0" \
        "*[nodeset xdco [lindex $schedule 0 1] [lindex $schedule 0 2] $vdd $cells]"

    set output [file rootname [file tail $path]].txt
    lappend lines ".options rshunt=1e12 $options" \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(dco_clk)" \
        "tran 1p $t_stop 0 $max_step" \
        "rusage time" \
        "wrdata $output v(dco_clk)" \
        ".endc" \
        ".end"
    spice::write $path [join $lines \n]
    return [file join [file dirname $path] $output]
}

# Stop times fall on a whole picosecond, so the last window ends on a sample
# that wrdata writes in full.
proc dco::whole_ps {t} {
    expr {round($t * 1e12) / 1e12}
}

# READINGS
# One frequency for each entry of the schedule, over the window from its
# settle time after the entry to the next entry (or the stop). The settle
# time is start after 0, coarse after a band change and fine otherwise.
# An entry {time band fine cycles} must hold that many cycles in its
# window, and one without a count must hold the default.
# The crossings of dco_clk carry about 0.05 ps of numerical jitter at 2 ps
# and reltol 1e-4, and 0.2 ps at 4 ps and 1e-3, so a period is fitted
# through every rising edge rather than taken from the first and last.
proc dco::readings {table schedule t_stop settle vdd {cycles 20}} {
    set times [measure::column $table time]
    set clock [measure::column $table v(dco_clk)]
    set result {}
    set band {}
    foreach entry $schedule next [concat [lrange $schedule 1 end] [list {}]] {
        lassign $entry t_entry band_now fine count
        if {$count eq {}} {
            set count $cycles
        }
        if {![string is integer -strict $count] || $count < 1} {
            error "dco: entry '$entry' asks for '$count' cycles"
        }
        if {$band eq {}} {
            set wait [dict get $settle start]
        } elseif {$band_now != $band} {
            set wait [dict get $settle coarse]
        } else {
            set wait [dict get $settle fine]
        }
        set band $band_now
        set t_end [expr {$next eq {} ? $t_stop : [lindex $next 0]}]
        set f [measure::fitted_frequency $times $clock [expr {$vdd / 2}] [expr {$t_entry + $wait}] $t_end $count]
        lappend result [list $band $fine $f]
    }
    return $result
}

# One frequency for each window {label t_start t_end cycles}, read over
# every rising crossing inside it. Returns a dict of label to frequency.
proc dco::window_readings {table windows vdd} {
    set times [measure::column $table time]
    set clock [measure::column $table v(dco_clk)]
    set result {}
    foreach window $windows {
        if {[llength $window] != 4} {
            error "dco: window '$window' is not {label start end cycles}"
        }
        lassign $window label t_start t_end count
        if {![string is integer -strict $count] || $count < 1} {
            error "dco: window '$label' asks for '$count' cycles"
        }
        if {[dict exists $result $label]} {
            error "dco: window '$label' is given twice"
        }
        dict set result $label [measure::fitted_frequency $times $clock [expr {$vdd / 2}] $t_start $t_end $count]
    }
    return $result
}

# RUNS
# Decks run at most slots at a time. Each job is {key deck}, and the
# result is a dict of key to {log cpu}, the log and the user CPU seconds of
# ngspice. The kit's models do no voltage limiting, and a deck can stop with
# a time step too small at one time point whatever the step (once at tt,
# -20 C, band 31, 12 ns). Such a deck runs once more at retry_step, whose
# time points fall elsewhere. A deck that finds no operating point runs
# once more with its nodeset line, written as a comment, put in force, and
# then with vntol at 10 uV, as the loop bench's search does (at ss, -20 C,
# band 51 found none with its nodeset). The
# log and CPU of a deck run again hold every run.
proc dco::run_all {folder jobs slots {retry_step 3.5p}} {
    set waiting $jobs
    set active {}
    set logs {}
    set failed {}
    while {[llength $waiting] || [dict size $active]} {
        while {[llength $waiting] && [dict size $active] < $slots} {
            set waiting [lassign $waiting job]
            lassign $job key deck
            dict set active $key [spice::start $folder $deck]
        }
        set done {}
        dict for {key run} $active {
            set status [lindex $run 2]
            if {[file exists $status] && [file size $status] > 0} {
                set done $key
                break
            }
        }
        if {$done eq {}} {
            after 1000
            continue
        }
        set run [dict get $active $done]
        dict unset active $done
        set seconds [spice::cpu_seconds $run]
        if {[catch {spice::finish $run} log]} {
            lassign $run deck path
            set in [open $path]
            set text [read $in]
            close $in
            set in [open $deck]
            set netlist [read $in]
            close $in
            set retries [expr {[dict exists $failed $done] ? [dict get $failed $done] : {}}]
            if {[string match "*Transient op failed*" $text] && "nodeset" ni [lmap item $retries {lindex $item 0}]
                    && [regsub -line {^\*(\.nodeset )} $netlist {\1} netlist]} {
                set how "with the bank's levels as a nodeset"
                set kind nodeset
            } elseif {[string match "*Transient op failed*" $text] && "vntol" ni [lmap item $retries {lindex $item 0}]
                    && [regsub -line {^\.control$} $netlist ".options vntol=1e-5\n.control" netlist]} {
                set how "with vntol at 10 uV"
                set kind vntol
            } elseif {[string match "*imestep too small*" $log] && "step" ni [lmap item $retries {lindex $item 0}]
                    && [regsub -line {^(tran \S+ \S+ 0 )\S+} $netlist "\\1$retry_step" netlist]} {
                set how "at $retry_step"
                set kind step
            } else {
                error $log
            }
            dict lappend failed $done [list $kind $text $seconds]
            spice::write $deck $netlist
            puts "note: [file tail $deck] [expr {$kind eq "step" ? "stopped with a time step too small" : "found no operating point"}], run again $how"
            lappend waiting [list $done $deck]
            continue
        }
        if {[dict exists $failed $done]} {
            set earlier {}
            foreach item [dict get $failed $done] {
                lassign $item kind first_log first_seconds
                append earlier $first_log \n
                set seconds [expr {$seconds + $first_seconds}]
            }
            set log "$earlier$log"
        }
        dict set logs $done [list $log $seconds]
    }
    return $logs
}

# COARSE STEP CASE
# The carry from band c+1 to c at fine 32 three plate time constants after
# the start, where the highest bit that changes turns off with its plate at
# vss, and its held twin at band c from the start. Both are read in the
# same windows: count cycles from a reference cycle after the carry, and
# windows of plate cycles back to back from 1.5 ns after it, past the slow
# edge of the upper code lines, up to four time constants, for the fit.
proc dco::coarse_step {band f_estimate tau t_ref count plate} {
    set next [expr {$band + 1}]
    set t_switch [whole_ps [expr {3 * $tau}]]
    set t_read [expr {$t_switch + $t_ref}]
    set t_stop [whole_ps [expr {max($t_read + ($count + 1) / $f_estimate, $t_switch + 4 * $tau)}]]
    set windows [list [list after $t_read $t_stop $count]]
    set length [expr {($plate + 1) / $f_estimate}]
    set index 0
    for {set t [expr {$t_switch + 1.5e-9}]} {$t + $length <= $t_stop} {set t [expr {$t + $length}]} {
        lappend windows [list plate_$index $t [expr {$t + $length}] $plate]
        incr index
    }
    dict create stepped [list [list 0 $next 32] [list $t_switch $band 32]] held [list [list 0 $band 32]] \
        windows $windows t_switch $t_switch t_stop $t_stop
}

# A exp(-t/tau) fitted to the stepped deck's readings less its twin's in
# the plate windows, t from the carry. Returns the fit of measure::decay_fit.
proc dco::plate_fit {stepped held windows t_switch} {
    set points {}
    foreach window $windows {
        lassign $window label t_start t_end
        if {[string match plate_* $label]} {
            set t [expr {($t_start + $t_end) / 2 - $t_switch}]
            set difference [expr {[dict get $stepped $label] - [dict get $held $label]}]
            puts "plate: [format %.3f [expr {$t * 1e9}]] ns after the carry: [format %+.4f [expr {$difference / 1e6}]] MHz"
            lappend points [list $t $difference]
        }
    }
    set fit [measure::decay_fit $points]
    puts "plate fit: [format %+.3f [expr {[dict get $fit amplitude] / 1e6}]] MHz at the carry, rms [format %.4f [expr {[dict get $fit rms] / 1e6}]] MHz"
    return $fit
}

# MISMATCH
# Copies of the cell netlists in which every device line carries its own
# threshold draw, delvtrand of 15 mV over the root of its fin count. The
# draws follow .option seed.
proc dco::mismatch_netlist {source target} {
    set in [open $source]
    set text [read $in]
    close $in
    set lines {}
    set devices 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+"?([^"]+)"?\s*$} $line -> path]} {
            set part [file join [file dirname $target] [file rootname [file tail $path]]_mismatch.sp]
            incr devices [mismatch_netlist $path $part]
            lappend lines ".include $part"
        } elseif {[regexp -nocase {^n\S*\s.*\snfin=(\{[^\}]+\}|\S+)} $line -> fins]} {
            lappend lines "$line delvtrand=\{agauss(0,0.015/sqrt([string trim $fins {{}}]),1)\}"
            incr devices
        } elseif {[regexp -nocase {^n\S*\s} $line]} {
            error "dco: no fin count on device line '$line'"
        } else {
            lappend lines $line
        }
    }
    spice::write $target [join $lines \n]
    return $devices
}

# A copy of signoff's header with its own seed. ngspice takes the first
# .option seed it reads, so a later line cannot replace the header's.
proc dco::seed_header {target seed} {
    set in [open [spice::env SIGNOFF_HEADER]]
    set text [read $in]
    close $in
    if {![regsub -all {seed=\d+} $text "seed=$seed" text]} {
        append text "\n.option seed=$seed"
    }
    spice::write $target $text
    return $target
}
