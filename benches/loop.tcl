#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts tdc.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts dco.tcl]
source [file join $root scripts hop.tcl]

# The transistor run is the long pole of the sign-off, so this bench's
# ngspice keeps its priority while the other benches' yield. The model
# bench, this script in its own mode, yields with everything it starts.
set spice::niceness 0
if {[lindex $argv 0] eq "model"} {
    exec renice -n 10 -p [pid]
}

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# LOOP SETTINGS
set ratio 20
set f_ref 250e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {$ratio * $f_ref}]
set phase_error 60e-12                ;# div leads the reference at the first closed sample
set coarse_bits 8
set lock_cycles 100                   ;# closed-loop cycles of the settling run
set check_cycles 10                   ;# closed-loop cycles of the transistor run started in lock
set check_error 40e-12                ;# div leads by this much when the transistor run closes

# The frequency-step run closes with div on the reference and FINE written
# that many LSB above the preset, so the DCO runs slow and div falls behind,
# away from code 16. On the model with each corner's cell delay, fine step
# and gains the peak was 6.4 cells at tt and ss with 7 LSB and 6.2 at ff
# with 8, where 7 gave only 5.4. The bench prints the model's peak at its
# own corner beside the run's.
set freq_step_offsets {tt 7 ss 7 ff 8}
set freq_step_cycles 20               ;# the integral path needs more than ten
set freq_step_error 0                  ;# div lead when the frequency-step run closes
set freq_step_fine_range {17 46}      ;# preset fine codes with no band walk in the run

# The model copies the closing edge's lead, and the first correction reaches
# the ring after the next edge, so the two runs agree on these edges whatever
# the loop's gains.
set matched_edges 2
set window_cycles 16                  ;# last cycles of a lock, for the frequency error
set spur_harmonics 10                 ;# sidebands at 250 MHz to 2.5 GHz, printed beside the row's
set dither 1                          ;# CTRL dither bit at closing, so tdc_dither runs in lock
# The logic's power in lock from the flow bench's gate-level run (clean-clone
# run of a34f2e8) is 0.845 mW at the slow Liberty corner (0.63 V) and
# 1.320 mW at the fast one (0.77 V), that is 8.5 and 8.9 pF switched a
# cycle. The decks draw that capacitance's charge at their own supply, the
# slow corner's at ss and the fast one's else.
set logic_capacitances [dict create \
    tt [expr {1.320e-3 / (0.77 ** 2 * 250e6)}] \
    ss [expr {0.845e-3 / (0.63 ** 2 * 250e6)}] \
    ff [expr {1.320e-3 / (0.77 ** 2 * 250e6)}]]
if {![dict exists $logic_capacitances [spice::env SIGNOFF_CORNER]]} {
    error "loop: no logic capacitance for corner '[spice::env SIGNOFF_CORNER]'"
}
set logic_power [expr {[dict get $logic_capacitances [spice::env SIGNOFF_CORNER]] * $vdd ** 2 * $f_ref}]

# The logic's clock pin follows the source edge by the reference buffer,
# 41 ps at tt. The tree's mean latency to the flops is the flow bench's at
# its Liberty corner (171 to 227 ps slow, 88 to 123 ps fast, on the flow
# run of e426ede), and the mean of the two at tt.
set logic_delay 40e-12
set logic_latency [dict get {tt 152e-12 ss 199e-12 ff 106e-12} [spice::env SIGNOFF_CORNER]]
set edge_time 20e-12

# The decks with the ring take a 2.5 ps maximum step. At 5 ps the whole deck
# stopped with a time step too small at its first reference edge. The
# transistor run takes 2 ps, since at 2.5 ps the ss run stopped 3.2 ns after
# its pause in every clean-clone run, and its rerun put 8 minutes on CI's
# longest path.
set max_step 2.5p
set closed_step 2p
set closed_retry_step 1.6p

# XSPICE devices cut the truncation tolerance to 1, which drives the mean
# step of the whole deck down to 1.4 ps and triples its run time. xtrtol
# restores the analog default, and the maximum step still bounds the step.
# KLU is left out because it stopped these decks with a time step too small.
# The kit's models have no voltage limiting, so a Newton step on a nearly
# floating node can run away. rshunt puts 1 TOhm on every node, far below
# any device leakage, and the operating point then converges.
set options ".options method=trap xtrtol=7 rshunt=1e12"

# The first round of the search, which only guesses the band, runs at a
# relative tolerance of 1e-3 to cut its cost by a third. Every later round
# keeps the configuration's 1e-4, as the transistor run does, since 1e-3
# moves the ring by 400 to 545 ppm.
set guess_options ".options reltol=1e-3"

# The ring has no stable operating point. In the search decks its nodes are
# held near mid-supply for the operating point and released at the start, so
# the mean level of every node, and with it every off plate, starts close to
# where the running ring holds it.
set ring_preset {ring_out 0.45 ring_1 0.55 ring_2 0.5}

proc ring_ic {prefix} {
    global ring_preset vdd
    set items {}
    foreach {node level} $ring_preset {
        set path [expr {$node eq "ring_out" ? "${prefix}ring_out" : "${prefix}xdco.$node"}]
        lappend items "v($path)=[expr {$level * $vdd}]"
    }
    lappend items "v(${prefix}div_out)=0"
    return ".ic [join $items { }]"
}

# The decks with the dividers and the logic found no operating point at ff:
# the bistables of the counters and the logic's outputs leave too many
# devices near mid-supply for Newton without voltage limiting. They power up
# instead. Every node starts at 0 V with the supply, which ramps to vdd in
# 0.5 ns. The ring stays stopped, with ring_out held low, until the logic
# drops enable_n, and then starts by itself.
set power_ramp 0.5e-9

proc bits {value count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

# Levels of the 19 code lines: coarse, then thermometer, then binary fine.
proc code_levels {band fine} {
    global coarse_bits vdd
    set levels [lmap bit [bits $band $coarse_bits] {expr {$bit * $vdd}}]
    for {set k 0} {$k < 7} {incr k} {
        lappend levels [expr {(($fine >> 3) > $k) * $vdd}]
    }
    foreach bit [bits [expr {$fine & 7}] 3] {
        lappend levels [expr {$bit * $vdd}]
    }
    return $levels
}

set code_nets {}
for {set k 0} {$k < $coarse_bits} {incr k} { lappend code_nets coarse_$k }
for {set k 0} {$k < 7} {incr k} { lappend code_nets fine_therm_$k }
for {set k 0} {$k < 3} {incr k} { lappend code_nets fine_bin_$k }
set tdc_nets [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tdc_code_%d $k}]
set count_nets [lmap k {0 1 2 3 4 5 6 7 8 9} {format freq_count_%d $k}]

proc pwl_source {name node points} {
    set text "v$name ${name}_source 0 pwl("
    append text [join [lmap {t v} $points {format "%.6e %.4f" $t $v}] " "]
    append text ")\nr$name ${name}_source $node 1k"
    return $text
}

# SUPPLY AND RETURN
# Package and grid of every deck that holds more than one block. The logic
# draws its charge as a triangle from the edge at its clock pin, which
# peaks when the tree has reached the flops and ends at twice that.
proc supply_lines {rising_edges {ramp {}} {ripple 0}} {
    global logic_power logic_delay logic_latency vdd f_ref
    set peak [expr {$logic_power / ($vdd * $f_ref) / $logic_latency}]
    set points [list 0 0]
    foreach t $rising_edges {
        set start [expr {$t + $logic_delay}]
        lappend points $start 0 [expr {$start + $logic_latency}] $peak [expr {$start + 2 * $logic_latency}] 0
    }
    return [list {*}[spice::package_lines $ramp $ripple] {*}[spice::dco_grid_lines] \
        "ilogic vdd vss pwl([join [lmap {t i} $points {format "%.6e %.6e" $t $i}] " "])"]
}

# Mean supply power of the transistor blocks over a window. The logic's
# pulse load is taken out, since no transistor run holds the logic.
proc block_power {waves t_start t_stop} {
    global logic_power
    set times [measure::column $waves time]
    set total [expr {[measure::mean_power $times [measure::column $waves v(vdd)] [measure::column $waves i(vsense_pll)] $t_start $t_stop]
                   + [measure::mean_power $times [measure::column $waves v(vdd_dco)] [measure::column $waves i(vsense_dco)] $t_start $t_stop]}]
    return [expr {$total - $logic_power}]
}

# Stop times fall on a whole picosecond. wrdata writes times to 9 significant
# digits, so a stop time with more would lie past the last sample written,
# and every window that ends on it would run off the data.
proc whole_ps {t} {
    expr {round($t * 1e12) / 1e12}
}

proc control_lines {t_stop saves output extra} {
    global max_step options
    list $options {*}$extra \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saves { }]" \
        "tran 1p $t_stop 0 $max_step" \
        "rusage time" \
        "wrdata $output [join $saves { }]" \
        ".endc" \
        ".end"
}

# SLOTS
# LOOP_SLOTS caps the ngspice processes of this bench and its children on a
# shared machine. Unset, the loop bench starts every run as soon as it can,
# and the model bench keeps three at a time, since in CI its runs at three
# corners had starved the dco bench past its time-out. A child holds the
# most that it runs at once. Children wait in a queue, which is served
# ahead of any run of the bench's own.
set slots [expr {[lindex $argv 0] eq "model" ? 3 : "Inf"}]
if {[info exists env(LOOP_SLOTS)] && $env(LOOP_SLOTS) ne ""} {
    set slots $env(LOOP_SLOTS)
}
if {$slots ne "Inf" && (![string is integer -strict $slots] || $slots < 1)} {
    error "loop: LOOP_SLOTS '$slots' is not a positive count"
}
set running {}                        ;# status file to width
set queued {}                         ;# {width status script} of children not started

proc room_left {} {
    global running queued slots
    dict for {status width} $running {
        if {[file exists $status] && [file size $status] > 0} {
            dict unset running $status
        }
    }
    while {[llength $queued]} {
        lassign [lindex $queued 0] width status script
        if {[tcl::mathop::+ 0 {*}[dict values $running]] + min($width, $slots) > $slots} {
            break
        }
        set queued [lrange $queued 1 end]
        exec sh -c $script &
        dict set running $status $width
    }
    expr {$slots - [tcl::mathop::+ 0 {*}[dict values $running]]}
}

# Waits for room for a run of width, and books it against its status file.
proc book {width status} {
    global running slots
    while {[room_left] < min($width, $slots)} {
        after 1000 [list set ::slot_tick 1]
        vwait ::slot_tick
    }
    dict set running $status $width
}

# A child bench in a folder of its own, queued for room. Its output and
# exit status go to out and status.
proc queue_child {width folder command out status {environment {}}} {
    global root queued
    file mkdir $folder
    file delete -force $status
    set settings [join [lmap {name value} [concat [list SIGNOFF_DIR $folder] $environment] {format "%s='%s'" $name $value}] { }]
    lappend queued [list $width $status "cd '$root' && $settings $command > '$out' 2>&1; echo \$? > '$status'"]
    room_left
}

proc wait_child {status} {
    while {![file exists $status] || [file size $status] == 0} {
        room_left
        after 1000 [list set ::slot_tick 1]
        vwait ::slot_tick
    }
}

# DCO SEARCH
# One deck a setting, run side by side: the DCO with its code drivers,
# dco_buffer and a closed clk_gate on the stated supply network, codes from
# sources through 1 kOhm, div_out loaded by the clock pins of div2_tspc as a
# capacitor, because band 0 runs at 13 GHz at ff, far above the divider's
# range. The frequency is taken after a settle time that covers the start
# of the ring and the plates of the off cells, over exactly one reference
# cycle whose ends lie 2 ns after the logic's pulses, where the ringing has
# died away, so that the pulse moves every reading as it moves the whole
# deck.
set search_settle 5e-9
set search_stop 9e-9

# place, where given, holds the folder of the deck and a header in place of
# signoff's.
proc search_deck {name band fine {step {}} {ripple 0} {t_stop {}} {tolerance {}} {place {}}} {
    global root dir vdd code_nets search_stop edge_time
    # The run goes on a nanosecond past the window, for the ring's phase at
    # its end.
    if {$t_stop eq {}} {
        set t_stop [expr {$search_stop + 1e-9}]
    }
    set folder [expr {[dict exists $place folder] ? [dict get $place folder] : $dir}]
    set preamble [spice::preamble $root {dco} merged]
    if {[dict exists $place header]} {
        set preamble [string map [list [spice::env SIGNOFF_HEADER] [dict get $place header]] $preamble]
    }
    set lines [list "dco search $name" $preamble]
    lappend lines {*}[supply_lines {3e-9 7e-9} {} $ripple] \
        "cdecouple_dco vdd_dco vss {50p*cap_scale}" \
        "cdecouple vdd vss {20p*cap_scale}"
    set after [code_levels $band $fine]
    if {$step ne {}} {
        lassign $step t_step fine_before
        set before [code_levels $band $fine_before]
    } else {
        set before $after
    }
    foreach net $code_nets old $before new $after {
        if {$old == $new} {
            lappend lines "v$net ${net}_source 0 $new"
        } else {
            lappend lines "v$net ${net}_source 0 pwl(0 $old $t_step $old [expr {$t_step + $edge_time}] $new)"
        }
        lappend lines "r$net ${net}_source $net 1k"
    }
    lappend lines "venable_n enable_n_source 0 0" \
        "renable_n enable_n_source enable_n 1k" \
        "xdco ring_out [join $code_nets { }] enable_n vdd_dco vdd vss dco" \
        "xbuffer ring_out dco_clk div_out vdd vss dco_buffer" \
        "venable enable vss 0" \
        "xgate dco_clk enable enable_n clk_out vdd vss clk_gate" \
        "cdco_clk dco_clk vss {1f*cap_scale*wire_scale}" \
        "cclk clk_out vss {20f*cap_scale*wire_scale}" \
        "cdiv div_out vss {1f*cap_scale*wire_scale}" \
        "cdiv_pin div_out vss {0.5f*cap_scale}" \
        [ring_ic ""] \
        {*}[control_lines $t_stop {v(dco_clk) v(vdd) v(vdd_dco)} $name.txt $tolerance]
    spice::write [file join $folder $name.sp] [join $lines \n]
}

# Frequencies of a list of {band fine} settings, run side by side. Those
# held at one setting are kept for the model's fit, unless keep is 0.
set searched {}
set search_cpu 0.0
proc search_round {settings {tolerance {}} {keep 1} {place {}}} {
    global search_settle search_stop vdd t_ref searched
    set runs {}
    foreach setting $settings {
        lassign $setting band fine step
        set name search_${band}_$fine[expr {$step eq {} ? {} : "_from_[lindex $step 1]"}]
        lappend runs $name $setting [start_search $name $band $fine $step $tolerance $place]
    }
    set result {}
    foreach {name setting run} $runs {
        lassign $setting band fine step
        set waves [measure::read_table [finish_search $run]]
        set t_start [expr {$step eq {} ? $search_settle : [lindex $step 0] + $t_ref}]
        set frequency [measure::window_frequency [measure::column $waves time] [measure::column $waves v(dco_clk)] \
            [expr {$vdd / 2}] $t_start $search_stop]
        set where [expr {[dict exists $place label] ? " at [dict get $place label]" : ""}]
        puts "search: $name$where: [format %.6f [expr {$frequency / 1e9}]] GHz from [format %.1f [expr {$t_start * 1e9}]] ns"
        if {$step eq {} && $keep} {
            dict set searched [list $band $fine] $frequency
        }
        lappend result $frequency
    }
    return $result
}

# One search deck started, with what it takes to run it again.
proc start_search {name band fine step tolerance place {t_stop {}}} {
    global dir
    set folder [expr {[dict exists $place folder] ? [dict get $place folder] : $dir}]
    search_deck $name $band $fine $step 0 $t_stop $tolerance $place
    book 1 [file join $folder $name.status]
    set run [spice::start $folder [file join $folder $name.sp]]
    dict create run $run name $name band $band fine $fine step $step tolerance $tolerance place $place \
        t_stop $t_stop folder $folder
}

# Waits for a search deck and returns its table. At ff about one setting in
# ten finds no operating point, merged or unit by unit: every node runs to
# NaN in gmin and source stepping (DCO notes, Operating point at ff). Such
# a setting is solved again in stages, first from the DC levels of its bank
# as a nodeset and then with vntol at 10 uV, and its frequency is taken from
# the run that converged.
proc finish_search {search} {
    global vdd search_cpu
    dict with search {}
    set fine_start [expr {$step eq {} ? $fine : [lindex $step 1]}]
    set stages [list \
        [list nodeset [concat $tolerance [list [dco::nodeset xdco $band $fine_start $vdd]]]] \
        [list vntol=1e-5 [concat $tolerance [list ".options vntol=1e-5"]]]]
    while {[catch {spice::finish $run} message]} {
        set search_cpu [expr {$search_cpu + [spice::cpu_seconds $run]}]
        set in [open [lindex $run 1]]
        set log [read $in]
        close $in
        if {![string match "*Transient op failed*" $log] || ![llength $stages]} {
            error $message
        }
        set stages [lassign $stages stage]
        lassign $stage label lines
        puts "search: $name found no operating point, run again with [expr {$label eq "nodeset" ? "the bank's levels as a nodeset" : $label}]"
        search_deck $name $band $fine $step 0 $t_stop $lines $place
        book 1 [file join $folder $name.status]
        set run [spice::start $folder [file join $folder $name.sp]]
    }
    set search_cpu [expr {$search_cpu + [spice::cpu_seconds $run]}]
    return [file join $folder $name.txt]
}

# 1/f is close to linear in the bank capacitance, so three bands at fine 32
# give a piecewise-linear guess of the band for the target. The second round
# measures the guess at fine 16 and 48, for the fine step, and its two
# neighbours at fine 32, and the band nearest the target at fine 32 is kept.
# A fifth run steps the fine code from 24 to 16, one thermometer element
# off, and is read from one reference cycle after the step against the run
# held at 16.
proc find_preset {} {
    global coarse_bits f_target dir vdd search_stop t_ref guess_options
    set last [expr {(1 << $coarse_bits) - 1}]
    set anchors {0 32 128}
    set periods [lmap f [search_round [lmap b $anchors {list $b 32}] [list $guess_options]] {expr {1.0 / $f}}]
    set predicted [expr {int(round([model::band_estimate $anchors $periods [expr {1.0 / $f_target}]]))}]
    set predicted [expr {min(max($predicted, 1), $last - 1)}]

    set t_step 1e-9
    lassign [search_round [list [list $predicted 16] [list $predicted 48] \
        [list [expr {$predicted - 1}] 32] [list [expr {$predicted + 1}] 32] \
        [list $predicted 16 [list $t_step 24]]]] f16 f48 f_below f_above f_stepped
    set fine_step [expr {($f16 - $f48) / 32.0}]
    if {$fine_step <= 0} {
        error "loop: fine step at band $predicted is not positive ($f16 Hz at fine 16, $f48 Hz at fine 48)"
    }
    set measured [dict create [expr {$predicted - 1}] $f_below $predicted [expr {($f16 + $f48) / 2}] \
        [expr {$predicted + 1}] $f_above]

    # A guess more than one band out leaves the best band at an end of those
    # measured, so the search goes on outward a band at a time.
    for {set round 0} {$round < 4} {incr round} {
        set best {}
        dict for {band f32} $measured {
            set error [expr {abs($f32 / $f_target - 1)}]
            if {$best eq {} || $error < [lindex $best 1]} {
                set best [list $band $error $f32]
            }
        }
        lassign $best band error f32
        set bands [lsort -integer [dict keys $measured]]
        if {$band == [lindex $bands 0] && $band > 0} {
            set next [expr {$band - 1}]
        } elseif {$band == [lindex $bands end] && $band < $last} {
            set next [expr {$band + 1}]
        } else {
            break
        }
        dict set measured $next [lindex [search_round [list [list $next 32]]] 0]
    }
    # The fine step grows as f^2, so a band kept away from the guess takes
    # its own, and so does the model's fit. With the guess's step, two bands
    # away at ss, the preset came a whole code out (-719 ppm in bypass).
    set band_step $fine_step
    if {$band != $predicted} {
        puts "note: band $band is nearer the target than the guess $predicted, and its own fine step is measured"
        lassign [search_round [list [list $band 16] [list $band 48]]] band_16 band_48
        set band_step [expr {($band_16 - $band_48) / 32.0}]
        if {$band_step <= 0} {
            error "loop: fine step at band $band is not positive ($band_16 Hz at fine 16, $band_48 Hz at fine 48)"
        }
    }

    set t_read [expr {$t_step + $t_ref}]
    set waves [measure::read_table [file join $dir search_${predicted}_16.txt]]
    set f_held [measure::window_frequency [measure::column $waves time] [measure::column $waves v(dco_clk)] \
        [expr {$vdd / 2}] $t_read $search_stop]
    puts "fine_step_memory_pct = [format %.1f [expr {100.0 * ($f_stepped - $f_held) / $fine_step}]]"
    return [list $band $f32 $band_step]
}

# TDC SAMPLE DECKS
# They need only the corner, so a child runs them from the bench's start,
# beside the search. They give the TDC cell delay, the div lead at which the
# code steps from 8 to 9, and the reference buffer's delay.
proc start_samples {{name tdc_samples} {header {}}} {
    global dir
    set folder [file join $dir $name]
    set out [file join $folder samples.log]
    set status [file join $folder samples.status]
    queue_child 2 $folder "tclsh benches/tdc.tcl threshold" $out $status \
        [expr {$header eq {} ? {} : [list SIGNOFF_HEADER $header]}]
    return [list [file join $folder samples] $out $status]
}

# TEMPERATURE ENDS
# The model bench reads the blocks at both ends of the temperature range
# too. An end at the corner's own temperature is the corner's run. Each
# other end has a folder and a header of its own, signoff's with its
# .temp. Returns a dict of label to {temp place}.
proc temperature_ends {} {
    global dir
    set in [open [spice::env SIGNOFF_HEADER]]
    set text [read $in]
    close $in
    set own [model::header_temperature $text]
    set ends {}
    foreach {label temp} {cold -20 hot 105} {
        if {$temp == $own} {
            dict set ends $label [dict create temp $temp place {}]
            continue
        }
        set folder [file join $dir $label]
        file mkdir $folder
        set header [file join $folder header.spice]
        spice::write $header [model::temperature_header $text $temp]
        dict set ends $label [dict create temp $temp place [dict create folder $folder header $header label $label]]
    }
    return $ends
}

set mode [lindex $argv 0]
if {$mode in {{} settling-step model}} {
    set sample_run [start_samples]
}

# The jitter budget and the TDC sample decks of the other temperature ends
# run as children from the start, the budget first, since it is the long
# pole. Their numpy runs on one thread, as ngspice does.
if {$mode eq "model"} {
    set env(OPENBLAS_NUM_THREADS) 1
    set env(OMP_NUM_THREADS) 1
    set jitter_folder [file join $dir jitter]
    set jitter_status [file join $jitter_folder jitter.status]
    queue_child 2 $jitter_folder "tclsh benches/jitter.tcl" [file join $jitter_folder jitter.out] $jitter_status
    set ends [temperature_ends]
    set end_samples {}
    dict for {label end} $ends {
        if {[dict size [dict get $end place]]} {
            dict set end_samples $label [start_samples tdc_samples_$label [dict get $end place header]]
        }
    }
} else {
    lassign [find_preset] band f32 fine_step
    set fine [expr {int(round(32 + ($f32 - $f_target) / $fine_step))}]
    if {$fine < 4 || $fine > 59} {
        error "loop: band $band needs fine code $fine for $f_target Hz, outside 4 to 59"
    }
    puts "search_cpu_s = [format %.0f $search_cpu]"
    puts "preset_band = $band"
    puts "preset_fine = $fine"
    puts "fine_step_mhz = [format %.4f [expr {$fine_step / 1e6}]]"
}

# SPUR SENSITIVITY
# The search deck at the preset codes with 1 mV of 250 MHz ripple on the
# ideal source, read over ten reference periods. The loop's bandwidth is far
# below 250 MHz, so the open ring gives the closed loop's spur. It runs
# outside CI (make spur-sensitivity).
if {[lindex $argv 0] eq "ripple"} {
    # The logic's own 250 MHz charge would add to the sine's sideband.
    set logic_power 0
    set ripple 1e-3
    set t_start 5e-9
    set t_stop [expr {$t_start + 10 * $t_ref}]
    search_deck ripple $band $fine {} $ripple $t_stop
    set run [spice::start $dir [file join $dir ripple.sp]]
    spice::finish $run
    puts "ripple_run_cpu_s = [format %.0f [spice::cpu_seconds $run]]"
    set waves [measure::read_table [file join $dir ripple.txt]]
    set times [measure::column $waves time]
    set clock [measure::column $waves v(dco_clk)]
    set f_mean [measure::mean_frequency $times $clock [expr {$vdd / 2}] $t_start $t_stop]
    set grid [measure::resample $times [measure::column $waves v(vdd_dco)] $t_start $t_stop 1e-12]
    set at_dco [expr {[measure::amplitude $grid $t_start 1e-12 $f_ref] * 1e3}]
    puts "ripple_at_vdd_dco_mv = [format %.3f $at_dco]"
    puts "spur_dbc_per_mv = [format %.2f [measure::spur_dbc $times $clock $t_start $t_stop $f_mean $f_ref 1 1e-12]]"
    exit 0
}

# REFERENCE AND REGISTER WRITES
# The reset, its synchroniser and the register writes run on reference edges
# 1 ns apart, so that the transistor run spends little time before it
# closes. FINE reaches the code lines through the loop filter's output
# register, one edge after its write, so one more edge follows at 9.5 ns.
# COARSE and FINE take the preset in bypass. The writes of KP and KI, when
# the gains are given, come on two more edges 1 ns apart, and from the
# closing edge on the reference runs at 250 MHz. The logic ignores the TDC
# in bypass, and RATIO keeps its reset value, N = 20.
set fast_edges {1.5e-9 2.5e-9 3.5e-9 4.5e-9 5.5e-9 9.5e-9}
set edge_coarse 3
set edge_fine 4
# COARSE resets to the slowest band, so its write switches most of the bank
# off, and the off plates would then charge through their resistors with a
# time constant of 2.9 ns at tt, which scales with the corner's passives.
# Every cell is on until that write, so the plates cannot start charged.
# Instead each off coarse plate of the preset band is tied to vdd_dco
# through a switch and 5.4 kOhm over its weight (0.2 ns against its own
# capacitor) from 1 ns after the edge that follows the write until the edge
# that puts FINE on the code lines, and then let go. The ring's mean level
# moves when the plates are let go, and at tt the frequency took about two
# plate time constants to come within a few ppm of its settled value, so
# the bypass frequency is judged from three of them after the release.
set plate_tau [expr {2.9e-9 * [spice::env SIGNOFF_RES_SCALE] * [spice::env SIGNOFF_CAP_SCALE]}]
set t_preset [expr {[lindex $fast_edges [expr {$edge_coarse + 1}]] + 1e-9}]
set t_release [lindex $fast_edges end]
set t_codes_settled [expr {$t_release + 3 * $plate_tau}]

# The logic draws its charge every 4 ns through the bypass too, as it does
# in lock, so that the bypass frequency, which places the closing edge and
# matches the model, is read on the supply of the locked loop. Only the
# pulse load runs there. The reference stays still, so the logic's state at
# closing, its dither sequence included, is the model's.
set t_pause [whole_ps [expr {$t_codes_settled + 12.5e-9}]]

proc bypass_pulses {t_pause} {
    global t_release t_ref
    set pulses {}
    for {set t [expr {$t_release + $t_ref}]} {$t <= $t_pause - $t_ref} {set t [expr {$t + $t_ref}]} {
        lappend pulses $t
    }
    return $pulses
}

proc plate_preset_lines {} {
    global band coarse_bits t_preset t_release vdd edge_time
    set lines [list "* OFF PLATE PRESET" \
        [format "vplate_preset plate_preset 0 pwl(0 0 %.6e 0 %.6e %.4f %.6e %.4f %.6e 0)" \
            $t_preset [expr {$t_preset + $edge_time}] $vdd $t_release $vdd [expr {$t_release + $edge_time}]] \
        ".model plate_preset sw vt=[expr {$vdd / 2}] vh=0 ron=1 roff=1e12"]
    foreach node {ring_out ring_1 ring_2} {
        foreach bit [bits $band $coarse_bits] k [lsearch -all [bits $band $coarse_bits] *] {
            if {$bit} {
                continue
            }
            set name ${node}_$k
            lappend lines "splate_$name xtop.xdco.xcoarse_$name.plate plate_$name plate_preset 0 plate_preset" \
                "rplate_$name plate_$name vdd_dco [expr {5.4e3 / (1 << $k)}]"
        }
    }
    return $lines
}

# Rising edges: the writes, the gain writes if any, then the closing edge
# and the 250 MHz train.
proc edge_train {t_close cycles {gain_edges {}}} {
    global fast_edges t_ref
    set edges [concat $fast_edges $gain_edges]
    if {$t_close < [lindex $edges end] + 1e-9} {
        error "loop: the closing edge at $t_close s comes too soon after the register writes"
    }
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$t_close + $k * $t_ref}]
    }
    return $edges
}

proc ref_points {edges} {
    global vdd edge_time
    set points [list 0 0]
    foreach t $edges next [concat [lrange $edges 1 end] [list {}]] {
        set high [expr {$next eq {} ? 2e-9 : min(($next - $t) / 2, 2e-9)}]
        lappend points $t 0 [expr {$t + 1.5 * $edge_time}] $vdd
        lappend points [expr {$t + $high}] $vdd [expr {$t + $high + 1.5 * $edge_time}] 0
    }
    return $points
}

# A register write is on the port from 0.25 ns before its rising edge to
# 0.75 ns after it, and the port is low between writes. A write then never
# reaches the port before 0.25 ns ahead of its edge, so a run can place the
# later edges while it runs, once it has paused before them.
set write_setup 0.25e-9
set write_hold 0.75e-9

proc write_points {edges writes bit} {
    global vdd edge_time write_setup write_hold
    set level 0
    set points [list 0 0]
    set count [llength $edges]
    for {set k 0} {$k < $count} {incr k} {
        set t_edge [lindex $edges $k]
        set value [expr {[dict exists $writes $k] ? (([dict get $writes $k] >> $bit) & 1) : 0}]
        if {$value != $level} {
            set t [expr {$t_edge - $write_setup}]
            lappend points $t [expr {$level * $vdd}] [expr {$t + $edge_time}] [expr {$value * $vdd}]
            set level $value
        }
        set t_next [expr {$k + 1 < $count ? [lindex $edges [expr {$k + 1}]] - $write_setup : Inf}]
        set t_end [expr {$t_edge + $write_hold}]
        if {$level && $t_next > $t_end + $edge_time} {
            lappend points $t_end $vdd [expr {$t_end + $edge_time}] 0
            set level 0
        }
    }
    return $points
}

# Reference, reset and register port of every deck with the logic. gains
# holds KP and KI in register units, or nothing for their reset values. The
# closing edge writes CTRL to lock mode when close is set. Returns the
# source lines and the port nets.
proc stimulus {edges close {gains {}} {fine_code {}}} {
    global edge_coarse edge_fine band fine fast_edges vdd dither
    if {$fine_code eq {}} {
        set fine_code $fine
    }
    set edge_lock [llength $fast_edges]
    set address [dict create $edge_coarse 2 $edge_fine 3]
    set data [dict create $edge_coarse $band $edge_fine $fine_code]
    set enable [dict create $edge_coarse 1 $edge_fine 1]
    foreach {name register} {kp 4 ki 5} {
        if {[dict exists $gains $name]} {
            dict set address $edge_lock $register
            dict set data $edge_lock [dict get $gains $name]
            dict set enable $edge_lock 1
            incr edge_lock
        }
    }
    if {$close} {
        dict set address $edge_lock 0
        dict set data $edge_lock [expr {1 + 8 * $dither}]
        dict set enable $edge_lock 1
    }

    set lines [list [pwl_source ref ref_in [ref_points $edges]]]
    set release [expr {[lindex $edges 0] - 0.25e-9}]
    lappend lines [pwl_source rst_n rst_n [list 0 0 $release 0 [expr {$release + 20e-12}] $vdd]]
    lappend lines [pwl_source reg_we reg_we [write_points $edges $enable 0]]
    set port_nets {}
    foreach {name width} {reg_addr 4 reg_wdata 16} values [list $address $data] {
        for {set k 0} {$k < $width} {incr k} {
            lappend lines [pwl_source ${name}_$k ${name}_$k [write_points $edges $values $k]]
            lappend port_nets ${name}_$k
        }
    }
    return [list $lines $port_nets]
}


# WHOLE DECK
# Sources only, so that a run can alter them when it has placed its closing
# edge. The commands come over the pipe.
proc source_lines {edges {gains {}} {fine_code {}}} {
    global power_ramp t_pause
    lassign [stimulus $edges 1 $gains $fine_code] lines port
    set pulses [lsort -real [concat $edges [bypass_pulses $t_pause]]]
    return [split [join [list {*}[supply_lines $pulses $power_ramp] {*}$lines] \n] \n]
}

proc pll_deck {path edges {fine_code {}}} {
    global root options
    lassign [stimulus $edges 1 {} $fine_code] stimulus_lines port
    set readback [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format reg_rdata_%d $k}]
    set lines [list "dhara-tile closed loop" [spice::preamble $root {dco tdc divider logic_cosim pll_top} merged]]
    lappend lines {*}[source_lines $edges {} $fine_code] \
        "vreg_re reg_re 0 0" \
        "xtop ref_in clk_out vdd vdd_dco vss rst_n reg_we $port locked reg_error reg_re [join $readback] lock_lost cal_fail pll_top" \
        "croot clk_out vss {10f*cap_scale}" \
        {*}[plate_preset_lines] \
        $options ".end"
    spice::write $path [join $lines \n]
}

# alter commands that turn the sources written for one edge train into
# those for another. Only piecewise-linear sources may differ, and only
# after the pause.
proc source_alters {old new t_pause} {
    set commands {}
    foreach before $old after $new {
        if {$before eq $after} {
            continue
        }
        if {![regexp {^(\S+) \S+ \S+ pwl\(([^)]*)\)$} $before -> name points_before]
            || ![regexp {^(\S+) \S+ \S+ pwl\(([^)]*)\)$} $after -> name_after points_after]
            || $name ne $name_after} {
            error "loop: source line changed and is not a pwl source: $before"
        }
        foreach points [list $points_before $points_after] {
            set kept {}
            foreach {t v} $points {
                if {$t <= $t_pause} {
                    lappend kept $t $v
                }
            }
            lappend prefixes $kept
        }
        if {[lindex $prefixes end] ne [lindex $prefixes end-1]} {
            error "loop: $name changes before the pause at $t_pause s"
        }
        lappend commands "alter @$name\[pwl\] = \[ $points_after \]"
    }
    return $commands
}

# Retimed codes, read just before each rising reference edge after closing.
proc read_codes {waves ref_edges t_close t_stop prefix} {
    global tdc_nets vdd
    set times [measure::column $waves time]
    set columns [lmap net $tdc_nets {measure::column $waves v($prefix$net)}]
    set codes {}
    foreach t_edge [measure::within $ref_edges [expr {$t_close + 1e-9}] $t_stop] {
        set index [lsearch -sorted -real -bisect $times [expr {$t_edge - 50e-12}]]
        lappend codes [measure::tdc_code [lmap column $columns {lindex $column $index}] $vdd]
    }
    return $codes
}

# The closing reference edge at the TDC: the first rising ref_clk edge after
# the closing edge at the source.
proc edge_after {edges t} {
    set found [lindex [measure::within $edges $t [expr {$t + 1e-9}]] 0]
    if {$found eq ""} {
        error "loop: no reference edge within 1 ns after [format %.4g $t] s"
    }
    return $found
}

# RUNS
file copy -force [file join $root build logic dhara_cosim.vvp] [file join $dir dhara_cosim.vvp]
set half [expr {$vdd / 2}]

# The reference buffer's delay, from the start of the source edge at
# 5.5 ns to the ref_clk crossing.
proc buffer_delay {times ref_clk} {
    global fast_edges half
    set t_source [lindex $fast_edges 4]
    set crossing [edge_after [measure::crossings $times $ref_clk $half rise] $t_source]
    return [expr {$crossing - $t_source}]
}

# prefix names the figures of a run at another temperature.
proc finish_samples {run {prefix {}}} {
    wait_child [lindex $run 2]
    set text [spice::finish $run]
    foreach line [split $text \n] {
        if {[string match "tdc sample:*" $line]} {
            puts [expr {$prefix eq {} ? $line : "$prefix$line"}]
        }
    }
    # The model takes the shift of the sample clock at each dither code
    # (TDC notes, Dither).
    set keys {cell_delay threshold ref_delay cpu}
    for {set code 0} {$code < 8} {incr code} {
        lappend keys clock_shift_$code
    }
    set samples [spice::values $text $keys]
    if {[dict get $samples clock_shift_0] != 0} {
        error "loop: the sample clock shift at dither code 0 reads [dict get $samples clock_shift_0] s, not 0"
    }
    puts "${prefix}tdc_cell_delay_ps = [format %.2f [expr {[dict get $samples cell_delay] * 1e12}]]"
    puts "${prefix}tdc_threshold_ps = [format %.2f [expr {[dict get $samples threshold] * 1e12}]]"
    for {set code 1} {$code < 8} {incr code} {
        dict set samples shift_$code [dict get $samples clock_shift_$code]
        puts "${prefix}tdc_clock_shift_${code}_ps = [format %.3f [expr {[dict get $samples shift_$code] * 1e12}]]"
    }
    puts "${prefix}ref_buffer_delay_samples_ps = [format %.2f [expr {[dict get $samples ref_delay] * 1e12}]]"
    puts "${prefix}tdc_samples_cpu_s = [format %.0f [dict get $samples cpu]]"
    return $samples
}

# START-UP ON THE MODEL
# The loop model fitted at this corner: the DCO law from the search, the TDC
# cell delay and the step from 8 to 9 from the sample decks, and the logic.
# The logic's own start-up from reset runs on it: a band search,
# acquisition, tracking and normalisation at every ratio, then lock at
# N = 20. The gain set it stores for N = 20 serves both runs.
proc start_up {samples} {
    global root dir vdd ratio band fine fine_step searched
    set parameters [model::fit $searched $band [dict filter $samples key cell_delay threshold shift_*]]
    dict set parameters preset_fine $fine
    set f_32 [model::frequency $parameters $band 32]
    set model_step [expr {$f_32 ** 2 * [model::fine_period $parameters $band]}]
    if {abs($model_step / $fine_step - 1) > 1e-3} {
        error "loop: the model's fine step in the kept band $band, [format %.4f [expr {$model_step / 1e6}]] MHz, is not the measured [format %.4f [expr {$fine_step / 1e6}]] MHz"
    }
    puts "model: [join [lmap {key value} $parameters {format %s=%.6g $key $value}] { }]"
    set model_files [model_files]
    set run [start_model_start_up $parameters start_up]
    set sets [finish_model_start_up $run]
    puts "start_up_cpu_s = [format %.0f [spice::cpu_seconds $run]]"

    # The sets' loop response, with the TDC at its in-lock gain: the
    # quantiser gain of the locked loop with the set, the measured shifts
    # and the random time error of the jitter budget at the corner.
    set sigma [tdc::random_error [spice::env SIGNOFF_CORNER]]
    set arguments {}
    foreach n [lsort -integer [dict keys $sets]] {
        set gain [model::loop_gain $parameters $n]
        set in_lock [in_lock_gain $parameters $gain [dict get $sets $n] $sigma]
        puts "start-up: N = $n, KP [dict get $sets $n kp], KI [dict get $sets $n ki], Kp G [format %.4f [expr {[dict get $sets $n kp] / 4096.0 * $gain}]], in-lock gain [dict get $in_lock one] ([dict get $in_lock half] and [dict get $in_lock twice] at half and twice [format %.3f [expr {$sigma * 1e12}]] ps)"
        lappend arguments [format "%d:%.6g:%d:%d" $n [expr {$gain * [dict get $in_lock one]}] [dict get $sets $n kp] [dict get $sets $n ki]]
    }
    foreach line [split [exec python3 [file join $root scripts loop_response.py] 4e-9 {*}$arguments] \n] {
        puts [regsub {^(\w+) = } $line {normalised_\1 = }]
    }
    set gains [dict filter [dict get $sets $ratio] key kp ki]
    puts "normalised_kp = [dict get $gains kp]"
    puts "normalised_ki = [dict get $gains ki]"
    return [dict merge [dict create parameters $parameters gains $gains] $model_files]
}

proc model_files {} {
    global root
    dict create osdi [list [file join $root build model dco.osdi] [file join $root build model tdc.osdi]] \
        vvp [file join $root build logic dhara_cosim.vvp]
}

# The logic's start-up from reset on a fitted model, in a folder of its own.
proc start_model_start_up {parameters name} {
    global root dir vdd ratio
    set folder [file join $dir $name]
    file mkdir $folder
    set deck [file join $folder start_up.sp]
    model::deck $deck $parameters [dict create name start_up cycles 5000 start 1 \
        ratio $ratio max_step 10p vdd $vdd root $root]
    book 1 [file join $folder start_up.status]
    set files [model_files]
    model::start $folder $deck [dict get $files osdi] [dict get $files vvp]
}

# The gain sets that the start-up stored at every ratio.
proc finish_model_start_up {run} {
    set log [string map {\r \n} [spice::finish $run]]
    if {[regexp -line {^cal_fail: 1 } $log]} {
        error "loop: the logic raised cal_fail in its start-up on the model ([lindex $run 1])"
    }
    model::gain_sets $log {10 12 14 16 18 20}
}

# The TDC's mean quantiser gain in lock for a loop gain G and a gain set
# {kp ki}, with the thresholds and shifts of a fit.
proc in_lock_gain {parameters gain set sigma} {
    global root
    set shifts [concat 0.0 [lmap code {1 2 3 4 5 6 7} {dict get $parameters shift_$code}]]
    tdc::in_lock_gain $root $gain [dict get $set kp] [dict get $set ki] \
        [dict get $parameters threshold] [dict get $parameters cell_delay] $shifts $sigma
}

# MODEL BENCH
# The blocks at the codes of every ratio, the coarse plates' lag, the
# logic's start-up on the model fitted at the corner and at both
# temperature ends, and the loop response of the gains it stored against G
# of the blocks. It ends before the settling and transistor runs.
set ratios {10 12 14 16 18 20}
set anchor_bands {0 32 128}
set refinements 2                     ;# rounds after the first guess of each ratio's band

# FINE STEP DECKS
# The dco bench's deck, one a band, at fine 16 and then 48, each read over
# 20 cycles as that bench reads them: from three plate time constants after
# the start, and 0.8 ns after the step. The search's own decks read inside
# the start drift that its ring preset leaves (1000 ppm over 20 ns, DCO
# notes), and at tt the fine period of two such decks scattered from 0.066
# to 0.111 ps a code over the six bands, and a deck stepped at 13 ns read
# 0.165 ps in band 56. The windows are sized on a tenth less than the
# frequency that the anchors give.
proc step_round {bands anchors place} {
    global dir vdd plate_tau search_cpu
    set folder [expr {[dict exists $place folder] ? [dict get $place folder] : $dir}]
    set header [expr {[dict exists $place header] ? [dict get $place header] : {}}]
    set dco::fine_cells merged
    set start [dco::whole_ps [expr {max(1.5e-9, 3 * $plate_tau)}]]
    set settle [dict create start $start coarse 3e-9 fine 0.8e-9]
    set periods [lmap band [dict keys $anchors] {expr {1.0 / [dict get $anchors $band]}}]
    set jobs {}
    set plans {}
    foreach band $bands {
        set f_estimate [expr {0.9 / [anchor_period [dict keys $anchors] $periods $band]}]
        set t_step [dco::whole_ps [expr {$start + 21 / $f_estimate}]]
        set t_stop [dco::whole_ps [expr {$t_step + 0.8e-9 + 21 / $f_estimate}]]
        set entries [list [list 0 $band 16 20] [list $t_step $band 48 20]]
        set deck [file join $folder fine_$band.sp]
        set table [dco::deck $deck "dco fine step $band" $entries $t_stop 4p "method=trap reltol=1e-4" {} $header]
        lappend jobs [list $band $deck]
        dict set plans $band [list $table $entries $t_stop]
    }
    set logs [dco::run_all $folder $jobs [expr {min([llength $jobs], max(1, [room_left]))}]]
    set result {}
    set where [expr {[dict exists $place label] ? " at [dict get $place label]" : ""}]
    dict for {band plan} $plans {
        lassign $plan table entries t_stop
        set search_cpu [expr {$search_cpu + [lindex [dict get $logs $band] 1]}]
        lassign [dco::readings [measure::read_table $table] $entries $t_stop $settle $vdd] low high
        puts "search: fine_$band$where: [format %.6f [expr {[lindex $low 2] / 1e9}]] GHz at fine 16 from [format %.1f [expr {$start * 1e9}]] ns, [format %.6f [expr {[lindex $high 2] / 1e9}]] GHz at fine 48"
        dict set result [list $band 16] [lindex $low 2]
        dict set result [list $band 48] [lindex $high 2]
    }
    return $result
}

# Period at fine 32 of a band from the anchors, linear between them and
# along the last pair beyond them.
proc anchor_period {bands periods band} {
    for {set k 1} {$k < [llength $bands] - 1} {incr k} {
        if {$band < [lindex $bands $k]} {
            break
        }
    }
    lassign [lrange $bands [expr {$k - 1}] $k] band_a band_b
    lassign [lrange $periods [expr {$k - 1}] $k] period_a period_b
    expr {$period_a + ($band - $band_a) * ($period_b - $period_a) / double($band_b - $band_a)}
}

# Readings of one temperature end: the anchors at fine 32, then fine 16
# and 48 in the band that serves each ratio, first as guessed from the
# anchors and then as the law of the readings so far places it, until the
# law places every ratio in a band that it has read. Returns the readings,
# the band of each ratio, the law and the CPU seconds.
proc ratio_search {place} {
    global anchor_bands ratios guess_options f_ref search_cpu refinements
    set cpu_before $search_cpu
    set readings {}
    set settings [lmap band $anchor_bands {list $band 32}]
    foreach setting $settings frequency [search_round $settings [list $guess_options] 0 $place] {
        dict set readings $setting $frequency
    }
    set anchors [dict create]
    foreach band $anchor_bands {
        dict set anchors $band [dict get $readings [list $band 32]]
    }
    set periods [lmap band $anchor_bands {expr {1.0 / [dict get $anchors $band]}}]
    set serving {}
    foreach ratio $ratios {
        dict set serving $ratio [model::serving_guess $anchor_bands $periods [expr {$ratio * $f_ref}]]
    }

    set rounds 0
    for {set pass 0} {$pass < 8} {incr pass} {
        set bands [lsort -integer -unique [dict values $serving]]
        set new [lmap band $bands {expr {[dict exists $readings [list $band 16]] ? [continue] : $band}}]
        if {[llength $new]} {
            if {$rounds > $refinements} {
                error "loop: the bands [join $new {, }] still serve a ratio after $refinements refinements of the guess"
            }
            set readings [dict merge $readings [step_round $new $anchors $place]]
            incr rounds
        }
        set law [model::law $readings [dict get $serving 20] $bands]
        set placed [model::serving_bands $law $ratios]
        if {$placed eq $serving && ![llength $new]} {
            return [dict create readings $readings serving $serving law $law cpu [expr {$search_cpu - $cpu_before}]]
        }
        set serving $placed
    }
    error "loop: the bands of the ratios do not settle: [dict values $serving]"
}

proc print_ratio_bands {search label} {
    global f_ref
    set law [dict get $search law]
    dict for {ratio band} [dict get $search serving] {
        set f_32 [model::frequency $law $band 32]
        set step [expr {$f_32 ** 2 * [model::fine_period $law $band]}]
        puts "$label, ratio $ratio: band $band, [format %.6f [expr {$f_32 / 1e9}]] GHz at fine 32, fine step [format %.4f [expr {$step / 1e6}]] MHz"
    }
}

# COARSE PLATES' LAG
# The DCO bench's coarse step case at the carry with the most bits
# switched among the bands of the ratios, at the dco bench's step and
# tolerance, so that its fit is read as that bench reads it.
proc plate_lag {law bands} {
    global dir vdd t_ref plate_tau
    set dco::fine_cells merged
    set folder [file join $dir plate]
    file mkdir $folder
    set band [lindex [measure::major_carries [tcl::mathfunc::min {*}$bands] [tcl::mathfunc::max {*}$bands] 1] 0]
    # Windows are sized on a tenth less than the law's frequency, as the dco
    # bench sizes them, since its decks run slower than the search's.
    set f_estimate [expr {0.9 * [model::frequency $law $band 32]}]
    set coarse [dco::coarse_step $band $f_estimate $plate_tau $t_ref 20 4]
    set runs {}
    foreach twin {stepped held} {
        set deck [file join $folder coarse_$twin.sp]
        set table [dco::deck $deck "dco plate lag $twin" [dict get $coarse $twin] [dict get $coarse t_stop] 4p "method=trap reltol=1e-3"]
        book 1 [file join $folder coarse_$twin.status]
        lappend runs $twin $table [spice::start $folder $deck]
    }
    set cpu 0.0
    set readings {}
    foreach {twin table run} $runs {
        spice::finish $run
        set cpu [expr {$cpu + [spice::cpu_seconds $run]}]
        dict set readings $twin [dco::window_readings [measure::read_table $table] [dict get $coarse windows] $vdd]
    }
    set fit [dco::plate_fit [dict get $readings stepped] [dict get $readings held] [dict get $coarse windows] [dict get $coarse t_switch]]
    set band_period [expr {(1.0 / [model::frequency $law [expr {$band + 1}] 32] - 1.0 / [model::frequency $law [expr {$band - 1}] 32]) / 2}]
    set weight [model::carry_weight $band]
    set lag [model::plate_lag [dict get $fit amplitude] [dict get $fit tau] [dict get $readings held after] $band_period $weight]
    puts "plate lag: carry from band [expr {$band + 1}] to $band turns off weight $weight, [format %+.3f [expr {[dict get $fit amplitude] / 1e6}]] MHz at the carry with [format %.3f [expr {[dict get $fit tau] * 1e9}]] ns"
    return [dict merge $lag [dict create cpu $cpu]]
}

# LOOP RESPONSE OF STORED GAINS
# The sets that the start-up stored against G of the fit at the same or
# the other temperature end, with the TDC of that fit at its in-lock gain,
# and with a quantiser gain of 1. Returns both responses.
proc stored_response {sets parameters label} {
    global root ratios
    set sigma [tdc::random_error [spice::env SIGNOFF_CORNER]]
    set quantised {}
    set linear {}
    foreach ratio $ratios {
        set set [dict get $sets $ratio]
        set gain [model::loop_gain $parameters $ratio]
        set in_lock [in_lock_gain $parameters $gain $set $sigma]
        puts "$label, ratio $ratio: KP [dict get $set kp], KI [dict get $set ki], G [format %.5f $gain], Kp G [format %.4f [expr {[dict get $set kp] / 4096.0 * $gain}]], in-lock gain [dict get $in_lock one] ([dict get $in_lock half] and [dict get $in_lock twice] at half and twice [format %.3f [expr {$sigma * 1e12}]] ps)"
        lappend quantised [list $ratio [expr {$gain * [dict get $in_lock one]}] [dict get $set kp] [dict get $set ki]]
        lappend linear [list $ratio $gain [dict get $set kp] [dict get $set ki]]
    }
    set result [dict create quantised [model::loop_response $root 4e-9 $quantised] linear [model::loop_response $root 4e-9 $linear]]
    foreach ratio $ratios {
        lassign [lmap kind {quantised linear} {dict get $result $kind $ratio}] one linear
        puts "$label, ratio $ratio: bandwidth [format %.3f [expr {[dict get $one bandwidth] / 1e6}]] MHz ([format %.3f [expr {[dict get $linear bandwidth] / 1e6}]] linear), margin [format %.2f [dict get $one margin]] deg ([format %.2f [dict get $linear margin]] linear)"
    }
    return $result
}

# Figure lines of a response: name holds the place of min or max.
proc print_response {response pattern} {
    foreach {key unit} {bw_min mhz bw_max mhz pm_min deg} {
        set value [dict get $response $key]
        set text [expr {$unit eq "mhz" ? [format %.3f [expr {$value / 1e6}]] : [format %.2f $value]}]
        puts "[format $pattern [lindex [split $key _] 0] [lindex [split $key _] 1]]_$unit = $text"
    }
}

if {$mode eq "model"} {
    set cpu [dict create]

    # FIT AT EVERY RATIO
    set searches [dict create corner [ratio_search {}]]
    print_ratio_bands [dict get $searches corner] fit
    dict set cpu search [dict get $searches corner cpu]
    puts "search_cpu_s = [format %.0f [dict get $cpu search]]"
    set corner_bands [dict values [dict get $searches corner serving]]

    set lag [plate_lag [dict get $searches corner law] $corner_bands]
    puts "lag_amplitude = [format %.4f [dict get $lag amplitude]]"
    puts "lag_tau_ns = [format %.3f [expr {[dict get $lag tau] * 1e9}]]"
    puts "plate_cpu_s = [format %.0f [dict get $lag cpu]]"
    dict set cpu plate [dict get $lag cpu]
    set lag [dict filter $lag key amplitude tau]

    dict for {label end} $ends {
        if {[dict size [dict get $end place]]} {
            dict set searches $label [ratio_search [dict get $end place]]
            print_ratio_bands [dict get $searches $label] "fit at [dict get $end temp] C"
            dict set cpu ${label}_search [dict get $searches $label cpu]
            puts "${label}_search_cpu_s = [format %.0f [dict get $cpu ${label}_search]]"
        }
    }

    # FITS AND START-UPS
    proc end_fit {search samples lag} {
        set serving [dict get $search serving]
        set parameters [model::fit [dict get $search readings] [dict get $serving 20] \
            [dict filter $samples key cell_delay threshold shift_*] $lag [lsort -integer -unique [dict values $serving]]]
        set placed [model::serving_bands $parameters [dict keys $serving]]
        if {$placed ne $serving} {
            error "loop: the fitted table places the ratios in bands [dict values $placed], not the bands read ([dict values $serving])"
        }
        return $parameters
    }
    set samples [finish_samples $sample_run]
    dict set cpu tdc_samples [dict get $samples cpu]
    set fits [dict create corner [end_fit [dict get $searches corner] $samples $lag]]
    puts "model: [join [lmap {key value} [dict get $fits corner] {format %s=%.6g $key $value}] { }]"
    set start_ups [dict create corner [start_model_start_up [dict get $fits corner] start_up]]

    # HOP
    # Its own start-up, then 2.5 GHz and back at four restart phases, on the
    # corner's fit with the divider's fixed restart delay from its deck.
    book 1 [file join $dir divider_restart.status]
    set divider [hop::restart_run $root [file join $dir divider_restart]]
    set divider_cpu 0.0
    foreach path [glob -directory $divider *.cpu] {
        set in [open $path]
        set divider_cpu [expr {$divider_cpu + [spice::times_seconds [read $in] $path]}]
        close $in
    }
    set done [open [file join $dir divider_restart.status] w]
    puts $done 0
    close $done
    dict set cpu divider_restart $divider_cpu
    set restart [hop::restart_delay [file join $divider restart.sp] [file join $divider restart.txt] $vdd]
    puts "restart_delay_ps = [format %.1f [expr {[dict get $restart delay] * 1e12}]]"
    set hop_plan [hop::plan {0 0.25 0.5 0.75}]
    set hop_folder [file join $dir hop]
    file mkdir $hop_folder
    set hop_deck [file join $hop_folder hop.sp]
    model::deck $hop_deck [hop::parameters [dict get $fits corner] $restart] [hop::run $hop_plan hop 25p $vdd $root]
    book 1 [file join $hop_folder hop.status]
    set files [model_files]
    set hop_run [model::start $hop_folder $hop_deck [dict get $files osdi] [dict get $files vvp]]
    dict for {label run} $end_samples {
        set end_tdc [finish_samples $run ${label}_]
        dict set cpu ${label}_tdc_samples [dict get $end_tdc cpu]
        dict set fits $label [end_fit [dict get $searches $label] $end_tdc $lag]
        puts "model at [dict get $ends $label temp] C: [join [lmap {key value} [dict get $fits $label] {format %s=%.6g $key $value}] { }]"
        dict set start_ups $label [start_model_start_up [dict get $fits $label] start_up_$label]
    }
    set sets {}
    dict for {label run} $start_ups {
        dict set sets $label [finish_model_start_up $run]
        dict set cpu ${label}_start_up [spice::cpu_seconds $run]
        puts "[expr {$label eq "corner" ? "" : "${label}_"}]start_up_cpu_s = [format %.0f [dict get $cpu ${label}_start_up]]"
    }
    dict for {label end} $ends {
        if {![dict size [dict get $end place]]} {
            dict set fits $label [dict get $fits corner]
            dict set sets $label [dict get $sets corner]
        }
    }

    set hop_log [string map {\r \n} [spice::finish $hop_run]]
    dict set cpu hop [spice::cpu_seconds $hop_run]
    set hop_cpu [hop::cpu $hop_log [dict get $cpu hop] $hop_plan]
    puts [join [hop::report [hop::locks $hop_log [hop::settle_run [file join $hop_folder hop.txt] $hop_plan]]] \n]
    puts "hop_cpu_s = [format %.0f [dict get $cpu hop]]"
    puts "hop_cpu_s_2us = [format %.1f [dict get $hop_cpu hop_2us]]"

    # BANDWIDTH AND MARGIN
    set response [stored_response [dict get $sets corner] [dict get $fits corner] loop]
    print_response [dict get $response quantised] %s_%s
    print_response [dict get $response linear] %s_%s_linear

    # Gains stored at one end, G and the TDC of the other.
    set ways {}
    foreach {from to} {cold hot hot cold} {
        set way [stored_response [dict get $sets $from] [dict get $fits $to] "${from}_to_$to"]
        print_response [dict get $way quantised] "%s_${from}_to_${to}_%s"
        print_response [dict get $way linear] "%s_${from}_to_${to}_%s_linear"
        lappend ways $way
    }
    foreach kind {quantised linear} {
        print_response [model::worst_response [dict get [lindex $ways 0] $kind] [dict get [lindex $ways 1] $kind]] \
            "%s_cross_%s[expr {$kind eq "linear" ? "_linear" : ""}]"
    }

    # JITTER BUDGET
    wait_child $jitter_status
    set in [open [file join $jitter_folder jitter.out]]
    set text [read $in]
    close $in
    set in [open $jitter_status]
    set code [string trim [read $in]]
    close $in
    if {$code ne "0"} {
        error "loop: the jitter bench failed (exit $code): [join [lrange [split [string trim $text] \n] end-5 end] { | }]"
    }
    set relayed 0
    foreach line [split $text \n] {
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]* = \S} $line]} {
            puts $line
            incr relayed
        }
    }
    set jitter_cpu [dict get [spice::values $text {cpu_total_s jitter_rms_ps}] cpu_total_s]
    dict set cpu jitter $jitter_cpu

    # CPU
    dict for {part seconds} $cpu {
        puts "cpu: $part [format %.0f $seconds] s"
    }
    puts "model_cpu_min = [format %.1f [expr {[tcl::mathop::+ {*}[dict values $cpu]] / 60}]]"
    exit 0
}

# SETTLING RUN
# The fitted DCO and dividers of the model with the transistor TDC and
# reference buffer on the stated supply network, and the logic. It closes
# on the preset codes with div leading by the phase error, and runs until
# the lock detector has held 16 cycles. Its forced step is 5 ps, which gave
# the same settling figures as 2.5 ps (make settling-step).
set settling_step 5p
set settling_cycles 120
set hold_cycles 16

proc settling_blocks {samples edges} {
    global root power_ramp tdc_nets
    set tdc [list \
        "rref ref_source ref_in 1k" \
        "cref_in ref_in vss {1f*cap_scale*wire_scale}" \
        "xref_buffer ref_in ref_clk vdd vss ref_buffer" \
        "rdiv div_model div 1k" \
        "xtdc div ref_clk tdc_dither_0 tdc_dither_1 tdc_dither_2 [join $tdc_nets { }] vdd vss tdc" \
        "clogic_clock ref_clk vss {(2.18f + 5.24f*wire_scale)*cap_scale}"]
    foreach net [concat ref_clk div tdc_dither_0 tdc_dither_1 tdc_dither_2 $tdc_nets] {
        lappend tdc "cwire_$net $net vss {1f*cap_scale*wire_scale}"
    }
    set supply [list {*}[supply_lines $edges $power_ramp] "cdecouple vdd vss {20p*cap_scale}"]
    # xtrtol stays at 1 here. At 7 one step spanned a whole TDC transition
    # in this deck, which has no ring to bound the step.
    return [dict create preamble [split [spice::preamble $root {tdc}] \n] supply $supply tdc $tdc \
        options ".options method=trap rshunt=1e12" buffer_delay [dict get $samples ref_delay]]
}

proc start_settling {model samples {name settling} {step {}}} {
    global root dir vdd ratio phase_error settling_step settling_cycles hold_cycles
    if {$step eq {}} {
        set step $settling_step
    }
    set folder [file join $dir $name]
    file mkdir $folder
    set deck [file join $folder settling.sp]
    set blocks [settling_blocks $samples [model::edges [expr {$settling_cycles + 1}]]]
    set layout [model::deck $deck [dict get $model parameters] [dict create name settling cycles $settling_cycles \
        lead $phase_error ratio $ratio max_step $step vdd $vdd root $root blocks $blocks \
        hold_cycles $hold_cycles {*}[dict get $model gains]]]
    set osdi [list [file join [spice::env PDK_ROOT] asap7 models osdi bsimcmg.osdi] [file join $root build model dco.osdi]]
    set run [model::start $folder $deck $osdi [dict get $model vvp]]
    return [dict merge $layout [dict create run $run waves [file join $folder settling.txt] t_close $model::t_close step $step]]
}

# Waits for a settling run and reads it: the codes from closing on, the
# frequency error over the last cycles and the lock detector.
proc finish_settling {settling} {
    global half t_ref window_cycles f_ref
    set run [dict get $settling run]
    spice::finish $run
    set waves [measure::read_table [dict get $settling waves]]
    set times [measure::column $waves time]
    set t_stop [lindex $times end]
    set ref_edges [measure::crossings $times [measure::column $waves v(ref_clk)] $half rise]
    set t_pin [edge_after $ref_edges [dict get $settling t_close]]
    set t_window [expr {$t_stop - $window_cycles * $t_ref}]
    return [dict create cpu [spice::cpu_seconds $run] waves $waves times $times t_stop $t_stop t_pin $t_pin \
        codes [read_codes $waves $ref_edges $t_pin $t_stop ""] t_window $t_window \
        locked_volts [measure::column $waves v(locked)] \
        ppm [measure::phase_drift_ppm $times [measure::column $waves v(phase)] $t_window $t_stop $f_ref]]
}

# MODEL AGAINST TRANSISTORS
# Each transistor run is the loop's response to a step. The check run closes
# on its held preset with div leading by about the check error, a phase
# step. The frequency-step run closes with div on the reference and the
# fine code above the preset, so the loop must pull the DCO back. The model
# takes the same start, gains and codes, with its law moved to the DCO
# frequency that the transistor run had in bypass, and returns its div lead
# at each reference edge from closing on.
proc model_step {model name cycles lead f_bypass offset} {
    global dir vdd ratio fine root
    set parameters [model::match_frequency [dict get $model parameters] [expr {$fine + $offset}] $f_bypass]
    set folder [file join $dir $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set layout [model::deck $deck $parameters [dict create name $name cycles $cycles lead $lead \
        step 0 step_cycle 0 fine_offset $offset ratio $ratio max_step 10p vdd $vdd root $root {*}[dict get $model gains]]]
    spice::finish [model::start $folder $deck [dict get $model osdi] [dict get $model vvp]]
    model::run_leads [file join $folder $name.txt] [dict get $layout t_stop] $vdd
}

# TRANSISTOR RUN
# The whole deck starts in bypass on the preset codes, or with the fine code
# offset, and pauses two whole div periods after the plates have settled.
# Those last two periods before the pause are judged there, and the closing
# edge is placed on a later div edge, predicted from their mean period, so
# that div leads ref_clk by the error wanted. The reference, the gain
# writes, the write that closes the loop and the logic's load are then
# altered from the pause on. tail is the time kept after the last edge.
proc start_closed {name cycles saves {step {}} {offset 0} {tail 0.2e-9}} {
    global dir t_codes_settled t_ref closed_step fine t_pause
    if {$step eq {}} {
        set step $closed_step
    }
    set t_latest [whole_ps [expr {$t_pause + 7.5e-9 + $cycles * $t_ref + $tail}]]
    set provisional [edge_train 1.0 0]
    set fine_code [expr {$fine + $offset}]
    set deck [file join $dir $name.sp]
    pll_deck $deck $provisional $fine_code
    set session [spice::open_session $dir $deck]
    set session [spice::send $session [join [list \
        "save [join $saves { }]" \
        "stop when time > $t_pause" \
        "tran 1p $t_latest 0 $step uic" \
        "wrdata ${name}_bypass.txt v(xtop.dco_clk) v(xtop.div) v(xtop.ref_clk)"] \n]]
    return [dict create session $session name $name cycles $cycles saves $saves offset $offset \
        tail $tail fine $fine_code t_pause $t_pause t_latest $t_latest provisional $provisional]
}

# The bypass figures, printed once the transistor run has passed its end.
proc bypass_figures {bypass_ppm ref_delay} {
    puts "bypass_freq_error_ppm = [format %.1f [expr {([lindex $bypass_ppm 0] + [lindex $bypass_ppm 1]) / 2}]]"
    puts "bypass_period_spread_ppm = [format %.1f [expr {abs([lindex $bypass_ppm 0] - [lindex $bypass_ppm 1])}]]"
    puts "ref_buffer_delay_ps = [format %.2f [expr {$ref_delay * 1e12}]]"
}

# The check run's lines keep the bare prefix that the sensitivity runner
# reads, and the frequency-step run's are marked.
proc run_prefix {run} {
    expr {[dict get $run name] eq "check" ? "bypass" : "frequency step, bypass"}
}

# Waits for a run's pause, judges its bypass, places the closing edge and
# resumes the run without waiting for its end.
proc close_loop {run error gains} {
    global dir half ratio f_target t_codes_settled t_ref plate_tau
    set session [dict get $run session]
    set name [dict get $run name]
    set prefix [run_prefix $run]
    set t_pause [dict get $run t_pause]
    spice::wait $session

    # BYPASS JUDGEMENT
    set waves [measure::read_table [file join $dir ${name}_bypass.txt]]
    set times [measure::column $waves time]
    set div_edges [measure::within [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise] $t_codes_settled $t_pause]
    if {[llength $div_edges] < 3} {
        error "loop: [llength $div_edges] div edges in bypass of the $name run between [expr {$t_codes_settled * 1e9}] and [expr {$t_pause * 1e9}] ns, not 3"
    }
    set div_edges [lrange $div_edges end-2 end]
    set clock_edges [measure::crossings $times [measure::column $waves v(xtop.dco_clk)] $half rise]
    set counts [measure::edge_counts $clock_edges $div_edges]
    set periods [lmap a [lrange $div_edges 0 end-1] b [lrange $div_edges 1 end] {expr {$b - $a}}]
    set bypass_ppm [lmap p $periods {measure::ppm [expr {$ratio / $p}] $f_target}]
    puts "$prefix: plate time constant [format %.2f [expr {$plate_tau * 1e9}]] ns, periods judged from [format %.2f [expr {[lindex $div_edges 0] * 1e9}]] ns"
    puts "$prefix: DCO edges a div period $counts"
    puts "$prefix: DCO frequency over each of the last two div periods [lmap p $bypass_ppm {format %.1f $p}] ppm"
    set judged [expr {[lindex $periods 0] + [lindex $periods 1]}]
    set ppm [measure::ppm [expr {2 * $ratio / $judged}] $f_target]
    puts "$prefix: frequency over the two periods [format %.1f $ppm] ppm"
    if {[llength [lsearch -all -not -exact $counts $ratio]]} {
        error "loop: the whole deck counts $counts DCO edges in its div periods in bypass of the $name run, not $ratio"
    }
    set ref_delay [buffer_delay $times [measure::column $waves v(xtop.ref_clk)]]
    puts "$prefix: reference buffer delay [format %.2f [expr {$ref_delay * 1e12}]] ps"

    # CLOSING EDGE
    # The gain writes take two edges 1 ns apart after the pause.
    set gain_edges {}
    if {[dict size $gains]} {
        set gain_edges [list [expr {$t_pause + 1e-9}] [expr {$t_pause + 2e-9}]]
        set t_earliest [expr {$t_pause + 3e-9}]
    } else {
        set t_earliest [expr {$t_pause + 0.3e-9}]
    }
    set t_close {}
    for {set k 1} {$k <= 3} {incr k} {
        set candidate [expr {[lindex $div_edges end] + $k * $judged / 2 + $error - $ref_delay}]
        if {$candidate >= $t_earliest} {
            set t_close $candidate
            break
        }
    }
    if {$t_close eq {}} {
        error "loop: no div edge to close on within three periods after the pause of the $name run"
    }
    set edges [edge_train $t_close [expr {[dict get $run cycles] + 1}] $gain_edges]
    set t_stop [whole_ps [expr {$t_close + [dict get $run cycles] * $t_ref + [dict get $run tail]}]]
    if {$t_stop > [dict get $run t_latest]} {
        error "loop: the $name run would stop at $t_stop s, after its analysis ends"
    }
    set fine_code [dict get $run fine]
    set commands [list "delete all" \
        {*}[source_alters [source_lines [dict get $run provisional] {} $fine_code] [source_lines $edges $gains $fine_code] $t_pause] \
        "stop when time > $t_stop" \
        "resume" \
        "rusage time" \
        "wrdata $name.txt [join [dict get $run saves] { }]"]
    dict set run session [spice::send $session [join $commands \n]]
    dict set run closed [list $t_close $bypass_ppm $ref_delay $t_stop]
    return $run
}

# Waits for a resumed run to end. Returns the closing edge, the bypass
# figures, the stop time and the log.
proc end_closed {run} {
    spice::wait [dict get $run session]
    set log [spice::close_session [dict get $run session]]
    return [list {*}[dict get $run closed] $log]
}

proc finish_closed {run error gains} {
    end_closed [close_loop $run $error $gains]
}

# At ss and a 2.5 ps step the check run stopped with a time step too small
# at vdd_dco's sense branch 3.2 ns after the pause, among the gain writes
# and the closing edge, the runaway of a Newton iterate with no voltage
# limiting. A run that stops so starts once more at a smaller step, whose
# time points fall elsewhere, and runs through to its end.
proc retry_closed {run error gains message} {
    global dir closed_step closed_retry_step
    if {![string match "*imestep too small*" $message]} {
        catch {spice::close_session [dict get $run session]}
        error $message
    }
    set name [dict get $run name]
    set figure [expr {$name eq "check" ? "check_run" : $name}]
    set label [expr {$name eq "check" ? "check run" : "frequency-step run"}]
    # The stopped run's log is kept, and its failure line stays out of the
    # bench's output, which a sign-off run reads.
    if {![catch {spice::close_session [dict get $run session]} text] && ![catch {spice::times_seconds $text {the stopped run's log}} seconds]} {
        puts "${figure}_stopped_cpu_s = [format %.0f $seconds]"
    }
    file rename -force [file join $dir $name.log] [file join $dir ${name}_stopped.out]
    puts "$label: stopped before its end at the [string map {p { ps}} $closed_step] maximum step (${name}_stopped.out), run again at a [string map {p { ps}} $closed_retry_step] maximum step"
    set again [start_closed $name [dict get $run cycles] [dict get $run saves] $closed_retry_step \
        [dict get $run offset] [dict get $run tail]]
    finish_closed $again $error $gains
}

# The end of a run that close_loop resumed, or that failed before it
# resumed, with one retry at the smaller step.
proc complete_closed {run state error gains} {
    lassign $state status value
    if {$status eq "resumed"} {
        if {![catch {end_closed $value} closed]} {
            return $closed
        }
        return [retry_closed $value $error $gains $closed]
    }
    retry_closed $run $error $gains $value
}

proc resume_closed {run error gains} {
    if {[catch {close_loop $run $error $gains} resumed]} {
        return [list failed $resumed]
    }
    return [list resumed $resumed]
}

# FREQUENCY STEP
# The run is judged by its own checks, apart from the lock tests, and the
# model is compared with it only where it passes them.
proc judge_frequency_step {model closed} {
    global dir half ratio f_target t_ref freq_step_offset freq_step_cycles matched_edges
    lassign $closed t_close bypass_ppm ref_delay t_stop log
    puts "freq_step_cpu_s = [format %.0f [spice::times_seconds $log {the frequency-step run's log}]]"
    set waves [measure::read_table [file join $dir freq_step.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
    set t_pin [edge_after $ref_edges $t_close]
    set codes [read_codes $waves $ref_edges $t_pin $t_stop xtop.]
    set clock_edges [measure::crossings $times [measure::column $waves v(xtop.dco_clk)] $half rise]
    set div_edges [measure::within [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise] [expr {$t_pin - 1e-9}] $t_stop]
    set counts [measure::edge_counts $clock_edges $div_edges]
    set errors [measure::edge_errors [measure::within $ref_edges $t_pin $t_stop] $div_edges]

    set f_bypass [expr {$f_target * (1 + [tcl::mathop::+ {*}$bypass_ppm] / 2 * 1e-6)}]
    set model_errors [model_step $model freq_step $freq_step_cycles [lindex $errors 0] $f_bypass $freq_step_offset]
    set compared [expr {min([llength $model_errors], [llength $errors])}]
    if {$compared < $freq_step_cycles + 1} {
        error "loop: $compared div edges of the frequency step to compare with the model, not [expr {$freq_step_cycles + 1}]"
    }
    set model_errors [lrange $model_errors 0 [expr {$compared - 1}]]
    set errors [lrange $errors 0 [expr {$compared - 1}]]
    set cell [dict get $model parameters cell_delay]
    puts "frequency step, model: div-to-reference error [lmap e $model_errors {format %.1f [expr {$e * 1e12}]}] ps"
    puts "frequency-step run: codes $codes, DCO edges a div period $counts"
    puts "frequency-step run: div-to-reference error [lmap e $errors {format %.1f [expr {$e * 1e12}]}] ps"

    set decision [measure::frequency_step_decision [dict create bypass_ppm $bypass_ppm codes $codes \
        counts $counts ratio $ratio errors $errors least_periods [expr {$freq_step_cycles - 2}]]]
    puts "frequency-step run: [dict get $decision reason]"
    puts "freq_step_bypass_ppm = [format %.1f [expr {[tcl::mathop::+ {*}$bypass_ppm] / 2}]]"
    puts "freq_step_peak_ps = [format %.2f [expr {[dict get $decision peak] * 1e12}]]"
    puts "freq_step_peak_cells = [format %.2f [expr {-[dict get $decision peak] / $cell}]]"
    puts "freq_step_model_peak_cells = [format %.2f [expr {-[tcl::mathfunc::min {*}$model_errors] / $cell}]]"
    puts "freq_step_passed = [dict get $decision passed]"
    if {[dict get $decision passed]} {
        puts "freq_step_all_edges_pct = [format %.1f [measure::normalised_rms_pct $model_errors $errors]]"
        puts "freq_step_error_pct = [format %.1f [measure::phase_step_rms_pct $model_errors $errors $matched_edges]]"
    } else {
        puts "the model is not compared with a frequency-step run that failed its checks"
    }
}

# SETTLING STEP
# The settling run at its forced step and at half of it, side by side, and
# the figures of each. It runs outside CI (make settling-step).
if {[lindex $argv 0] eq "settling-step"} {
    set samples [finish_samples $sample_run]
    set model [start_up $samples]
    set runs [lmap step [list $settling_step 2.5p] {start_settling $model $samples settling_$step $step}]
    foreach settling $runs {
        set result [finish_settling $settling]
        dict with result {}
        set decision [measure::lock_decision $times $locked_volts $vdd [lindex $codes end] $t_window]
        set settled [measure::settled_index $codes]
        set step [dict get $settling step]
        puts "settling at $step: cpu [format %.0f $cpu] s, [format %.1f [expr {($t_stop - $t_pin) * 1e9}]] ns after closing, [dict get $decision reason]"
        puts "settling at $step: codes $codes"
        if {[dict get $decision asserted] ne ""} {
            puts "settling at $step: lock asserted [format %.1f [expr {([dict get $decision asserted] - $t_pin) * 1e9}]] ns after closing"
        }
        puts "settling at $step: settled from cycle [expr {$settled + 1}], frequency error [format %.2f $ppm] ppm"
    }
    exit 0
}

if {[lindex $argv 0] eq "whole"} {
    # WHOLE LOOP ON TRANSISTORS
    set saves [list v(clk_out) v(xtop.ref_clk) v(xtop.div) v(locked) v(vdd) v(vdd_dco) i(vsense_pll) i(vsense_dco) {*}[lmap n $tdc_nets {format v(xtop.%s) $n}]]
    lassign [finish_closed [start_closed lock $lock_cycles $saves] $phase_error {}] t_close bypass_ppm ref_delay t_stop log
    bypass_figures $bypass_ppm $ref_delay
    puts "lock_run_cpu_s = [format %.0f [spice::times_seconds $log {the lock run's log}]]"
    set waves [measure::read_table [file join $dir lock.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
    set t_pin [edge_after $ref_edges $t_close]
    set codes [read_codes $waves $ref_edges $t_pin $t_stop xtop.]
    set t_window [expr {$t_stop - $window_cycles * $t_ref}]
    set clock [measure::column $waves v(clk_out)]
    set f_mean [measure::mean_frequency $times $clock $half $t_window $t_stop]
    set locked_volts [measure::column $waves v(locked)]
    set power [block_power $waves $t_window $t_stop]
    set spur [measure::spur_dbc $times $clock $t_window $t_stop $f_mean $f_ref 1 1e-12]
    set spur_offsets [measure::spur_dbc $times $clock $t_window $t_stop $f_mean $f_ref $spur_harmonics 1e-12]
    set ppm [measure::ppm $f_mean $f_target]
    set check_locked 1
    set div_name v(xtop.div)
} else {
    # THREE RUNS
    # The frequency-step run is the longest of the bench, so it starts first,
    # right after the search, and the check run beside it. The model's
    # start-up and the settling run follow while both are in bypass.
    set saves [list v(xtop.dco_clk) v(xtop.ref_clk) v(xtop.div) v(vdd) v(vdd_dco) i(vsense_pll) i(vsense_dco) \
        {*}[lmap n $tdc_nets {format v(xtop.%s) $n}] \
        {*}[lmap n {0 1 2 3 4 5 6} {format v(xtop.fine_therm_%d) $n}] {*}[lmap n {0 1 2} {format v(xtop.fine_bin_%d) $n}]]
    set step_saves [list v(xtop.dco_clk) v(xtop.ref_clk) v(xtop.div) {*}[lmap n $tdc_nets {format v(xtop.%s) $n}]]
    set corner [spice::env SIGNOFF_CORNER]
    if {![dict exists $freq_step_offsets $corner]} {
        error "loop: no frequency-step offset for corner '$corner'"
    }
    set freq_step_offset [dict get $freq_step_offsets $corner]
    puts "freq_step_offset_lsb = $freq_step_offset"
    lassign $freq_step_fine_range fine_low fine_high
    set freq_step {}
    set freq_step_failure {}
    if {$fine < $fine_low || $fine > $fine_high} {
        set freq_step_failure "preset fine code $fine lies outside $fine_low to $fine_high, where a band walk could fall in the run, so it was not run"
    } else {
        # The last div edge falls the buffer delay and the error after its
        # source edge, 0.14 ns at tt and more at ss, so the run keeps 0.5 ns.
        set freq_step [start_closed freq_step $freq_step_cycles $step_saves {} $freq_step_offset 0.5e-9]
    }
    set check [start_closed check $check_cycles $saves]
    set samples [finish_samples $sample_run]
    set model [start_up $samples]
    set settling [start_settling $model $samples]
    set gains [dict get $model gains]
    if {$freq_step ne {}} {
        set freq_step_state [resume_closed $freq_step $freq_step_error $gains]
    }
    set closed [complete_closed $check [resume_closed $check $check_error $gains] $check_error $gains]
    lassign $closed t_close bypass_ppm ref_delay t_stop log
    bypass_figures $bypass_ppm $ref_delay
    puts "check_run_cpu_s = [format %.0f [spice::times_seconds $log {the transistor run's log}]]"

    set waves [measure::read_table [file join $dir check.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
    set t_pin [edge_after $ref_edges $t_close]
    set check_codes [read_codes $waves $ref_edges $t_pin $t_stop xtop.]
    # clk_out stays gated until the lock detector asserts, after 32 cycles,
    # so the run is read at the buffer output ahead of the gate.
    set clock [measure::column $waves v(xtop.dco_clk)]
    set clock_edges [measure::crossings $times $clock $half rise]
    set div_edges [measure::within [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise] [expr {$t_pin - 1e-9}] $t_stop]
    set counts [measure::edge_counts $clock_edges $div_edges]
    set errors [measure::edge_errors [measure::within $ref_edges $t_pin $t_stop] $div_edges]

    # The fine code just before closing, and once the first correction has
    # reached the code lines.
    set fine_columns [concat [lmap n {0 1 2 3 4 5 6} {measure::column $waves v(xtop.fine_therm_$n)}] \
        [lmap n {0 1 2} {measure::column $waves v(xtop.fine_bin_$n)}]]
    set fine_at {}
    foreach t [list [expr {$t_pin - 100e-12}] [expr {[lindex [measure::within $ref_edges [expr {$t_pin + 1e-9}] $t_stop] 0] + 1e-9}]] {
        set index [lsearch -sorted -real -bisect $times $t]
        set bits [lmap column $fine_columns {expr {[lindex $column $index] > $half}}]
        lappend fine_at [expr {8 * [tcl::mathop::+ {*}[lrange $bits 0 6]] + 4 * [lindex $bits 9] + 2 * [lindex $bits 8] + [lindex $bits 7]}]
    }
    lassign $fine_at fine_before fine_after

    # The model from the same start, at the mean bypass frequency.
    set f_bypass [expr {$f_target * (1 + [tcl::mathop::+ {*}$bypass_ppm] / 2 * 1e-6)}]
    set model_errors [model_step $model phase_step $check_cycles [lindex $errors 0] $f_bypass 0]
    set compared [expr {min([llength $model_errors], [llength $errors])}]
    if {$compared < $check_cycles} {
        error "loop: $compared div edges to compare with the model, not $check_cycles"
    }
    set model_errors [lrange $model_errors 0 [expr {$compared - 1}]]
    set errors [lrange $errors 0 [expr {$compared - 1}]]
    puts "phase step, model: div-to-reference error [lmap e $model_errors {format %.1f [expr {$e * 1e12}]}] ps"

    set check [measure::check_decision [dict create bypass_ppm $bypass_ppm codes $check_codes counts $counts ratio $ratio \
        first_error [expr {[lindex $check_codes 0] - 8}] fine_before $fine_before fine_after $fine_after errors $errors \
        ref_period $t_ref model_errors $model_errors]]
    puts "check run: codes $check_codes, DCO edges a div period $counts"
    puts "check run: first error [dict get $check first_error], fine code $fine_before to $fine_after"
    puts "check run: div-to-reference error [lmap e $errors {format %.1f [expr {$e * 1e12}]}] ps"
    puts "check run: trend of the last five errors [format %.2f [expr {[dict get $check trend] * 1e12}]] ps a cycle, model [format %.2f [expr {[dict get $check model_trend] * 1e12}]] ps"
    puts "check run: [dict get $check reason]"
    puts "check_lowest_code = [dict get $check lowest_code]"
    puts "check_highest_code = [dict get $check highest_code]"
    puts "check_wrong_counts = [dict get $check wrong_counts]"
    puts "check_error_start_ps = [format %.2f [expr {[dict get $check error_start] * 1e12}]]"
    puts "check_error_end_ps = [format %.2f [expr {[dict get $check error_end] * 1e12}]]"
    set check_locked [dict get $check locked]
    puts "check_locked = $check_locked"

    set t_window [expr {$t_pin + 1e-9}]
    set power [block_power $waves $t_window $t_stop]
    set f_check [measure::mean_frequency $times $clock $half $t_window $t_stop]
    set spur [measure::spur_dbc $times $clock $t_window $t_stop $f_check $f_ref 1 1e-12]
    set spur_offsets [measure::spur_dbc $times $clock $t_window $t_stop $f_check $f_ref $spur_harmonics 1e-12]
    puts "check_run_freq_error_ppm = [format %.1f [measure::ppm $f_check $f_target]]"
    if {$check_locked} {
        puts "phase_step_all_edges_pct = [format %.1f [measure::normalised_rms_pct $model_errors $errors]]"
        puts "phase_step_error_pct = [format %.1f [measure::phase_step_rms_pct $model_errors $errors $matched_edges]]"
    } else {
        puts "the model is not compared with a transistor run that failed its checks"
    }

    set result [finish_settling $settling]
    dict with result {}
    puts "settling_run_cpu_s = [format %.0f $cpu]"
    puts "settling run: [format %.1f [expr {($t_stop - $t_pin) * 1e9}]] ns after closing, at a [string map {p { ps}} $settling_step] maximum step"

    # A failure of the frequency-step run leaves its figures out and the
    # lock figures as they are.
    if {$freq_step ne {} && [catch {judge_frequency_step $model [complete_closed $freq_step $freq_step_state $freq_step_error $gains]} message]} {
        set freq_step_failure $message
    }
    if {$freq_step_failure ne {}} {
        puts "frequency-step run failed: $freq_step_failure"
    }
    set div_name v(div)
}

# FIGURES
set div_first [lindex [measure::within [measure::crossings $times [measure::column $waves $div_name] $half rise] [expr {$t_pin - 2e-9}] [expr {$t_pin + 2e-9}]] 0]
puts "phase_error_start_ps = [format %.2f [expr {($t_pin - $div_first) * 1e12}]]"
puts "codes after closing: $codes"
set final_code [lindex $codes end]
set decision [measure::lock_decision $times $locked_volts $vdd $final_code $t_window]
puts "lock decision: [dict get $decision reason]"
if {[dict get $decision asserted] ne ""} {
    puts "lock_asserted_ns = [format %.1f [expr {([dict get $decision asserted] - $t_pin) * 1e9}]]"
}
set settled [measure::settled_index $codes]
if {$settled >= 0} {
    puts "settle_ns = [format %.1f [expr {($settled + 1) * $t_ref * 1e9}]]"
} else {
    puts "phase error never settled within one code of the centre"
}
puts "final_code = $final_code"
puts "locked = [expr {[dict get $decision locked] && $check_locked}]"
puts "freq_error_ppm = [format %.2f [expr {abs($ppm)}]]"

# Power and spur come only from a transistor window in lock.
if {$check_locked} {
    puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
    puts "spur_dbc = [format %.2f $spur]"
    puts "spur_offsets_dbc = [format %.2f $spur_offsets]"
} else {
    puts "power and spur not given: the transistor run did not pass its checks (window figures [format %.3f [expr {$power * 1e3}]] mW, [format %.2f $spur] dBc)"
}
