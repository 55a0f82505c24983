#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]
source [file join $root scripts model.tcl]
source [file join $root scripts hop.tcl]

if {[llength $argv] < 4} {
    error "usage: tclsh benches/model.tcl FOLDER CORNER LOOP_FOLDER CASE..."
}
set argv [lassign $argv dir corner loop_dir]
# ngspice runs inside each case folder, so its log paths must not be relative.
set dir [file normalize $dir]
set cases $argv
set vdd 0.7
set ratio 20
set f_ref 250e6
set window_cycles 16
set max_step [expr {[info exists env(MODEL_MAX_STEP)] ? $env(MODEL_MAX_STEP) : "10p"}]

# CASES
# lead is the lead of div when the loop closes, step a delay of the
# reference from step_cycle on, fine_offset LSB added to the preset.
set case_table {
    settling         {cycles 100 lead 60e-12 step 0 step_cycle 0 fine_offset 0}
    phase_step       {cycles 100 lead 0 step 60e-12 step_cycle 0 fine_offset 0}
    frequency_step   {cycles 100 lead 0 step 0 step_cycle 0 fine_offset 6}
    frequency_step_5 {cycles 100 lead 0 step 0 step_cycle 0 fine_offset 5}
    long             {cycles 500 lead 60e-12 step 0 step_cycle 0 fine_offset 0}
    start_up         {cycles 5000 start 1}
    hop              {start 1 hop 1}
}
set ratios {10 12 14 16 18 20}

# FIT
# The model takes the DCO search lines, the preset and the TDC sample
# figures that the loop bench printed at the same corner.
proc search_table {path} {
    set in [open $path]
    set text [read $in]
    close $in
    set search {}
    foreach {- band fine frequency} [regexp -all -inline -line {^search: search_(\d+)_(\d+): ([0-9.]+) GHz} $text] {
        dict set search [list $band $fine] [expr {$frequency * 1e9}]
    }
    if {![regexp -line {^preset_band = (\d+)} $text -> band]
            || ![regexp -line {^preset_fine = (\d+)} $text -> fine]} {
        error "model: no preset band and fine code in $path"
    }
    if {![regexp -line {^tdc_cell_delay_ps = ([0-9.eE+-]+)$} $text -> cell_delay]
            || ![regexp -line {^tdc_threshold_ps = ([0-9.eE+-]+)$} $text -> threshold]} {
        error "model: no TDC cell delay and threshold in $path"
    }
    set tdc [dict create cell_delay [expr {$cell_delay * 1e-12}] threshold [expr {$threshold * 1e-12}]]
    for {set code 1} {$code < 8} {incr code} {
        if {![regexp -line "^tdc_clock_shift_${code}_ps = (\\S+)$" $text -> shift] || ![string is double -strict $shift]} {
            error "model: no sample clock shift for dither code $code in $path"
        }
        dict set tdc shift_$code [expr {$shift * 1e-12}]
    }
    return [list $search $band $fine $tdc]
}

proc write_edges {path edges errors} {
    set out [open $path w]
    puts $out "cycle time_ns error_ps"
    set cycle 0
    foreach t $edges error $errors {
        puts $out [format "%d %.4f %.3f" $cycle [expr {$t * 1e9}] [expr {$error * 1e12}]]
        incr cycle
    }
    close $out
}

lassign [search_table [file join $loop_dir command.log]] search preset_band preset_fine tdc
if {[info exists env(MODEL_TDC_THRESHOLD)]} {
    dict set tdc threshold $env(MODEL_TDC_THRESHOLD)
}
set parameters [model::fit $search $preset_band $tdc]
dict set parameters preset_fine $preset_fine

# HOP
# The hop case takes the divider's fixed restart delay from the restart
# deck of a divider bench run at the same corner, in MODEL_DIVIDER, and
# runs the hops at the restart phases in MODEL_HOP_PHASES.
set phases {0 0.25 0.5 0.75}
if {[info exists env(MODEL_HOP_PHASES)]} {
    set phases $env(MODEL_HOP_PHASES)
}
if {"hop" in $cases} {
    if {![info exists env(MODEL_DIVIDER)]} {
        error "model: the hop case needs MODEL_DIVIDER, a divider bench folder with its restart deck"
    }
    set restart [hop::restart_delay [file join $env(MODEL_DIVIDER) restart.sp] [file join $env(MODEL_DIVIDER) restart.txt] $vdd]
    puts "restart_delay_ps = [format %.1f [expr {[dict get $restart delay] * 1e12}]]"
    puts "hop: restart delays [lmap d [dict get $restart delays] {format %.1f [expr {$d * 1e12}]}] ps in $env(MODEL_DIVIDER)"
    set plan [hop::plan $phases]
}

puts "fit: [join [lmap {key value} $parameters {format %s=%.6g $key $value}] { }]"

# RUNS
# Two ngspice processes at a time, each in its own folder.
set osdi [list [file join $root build model dco.osdi] [file join $root build model tdc.osdi]]
set vvp [file join $root build logic dhara_cosim.vvp]
set pending $cases
set running {}
set finished {}
while {[llength $pending] || [llength $running]} {
    while {[llength $pending] && [llength $running] < 2} {
        set pending [lassign $pending name]
        if {![dict exists $case_table $name]} {
            error "model: no case '$name'"
        }
        set folder [file join $dir $name]
        file mkdir $folder
        set run [dict merge [dict get $case_table $name] \
            [dict create name $name ratio $ratio max_step $max_step vdd $vdd root $root]]
        set fitted $parameters
        if {[dict exists $run hop]} {
            set run [hop::run $plan $name $max_step $vdd $root]
            set fitted [hop::parameters $parameters $restart]
        }
        set layout [model::deck [file join $folder $name.sp] $fitted $run]
        dict set running $name [list [model::start $folder [file join $folder $name.sp] $osdi $vvp] $layout]
    }
    set name [lindex [dict keys $running] 0]
    lassign [dict get $running $name] handle layout
    set log [spice::finish $handle]
    dict unset running $name
    dict set finished $name [list $log $layout]
}

proc final_value {log net} {
    if {![regexp -line "^final_$net\\s+=\\s+(\\S+)" $log -> value] || ![string is double -strict $value]} {
        error "model: no final value of $net in the log"
    }
    return $value
}

# START-UP
# The logic's own trace gives the stored sets, lock and cal_fail. The run
# fails unless every ratio stored a set and the loop is locked at the end.
proc start_up_figures {name log layout parameters {t_limit inf}} {
    global ratios vdd f_ref
    set t_write $model::t_close
    set sets [model::gain_sets $log]
    set cal_fail [regexp -line {^cal_fail: 1 } $log]
    set lock_times [regexp -all -inline -line {^locked: (\d) time_ps (\d+)} $log]
    set final_locked [expr {[final_value $log locked] > $vdd / 2}]
    set locked_at {}
    foreach {- level time} $lock_times {
        if {$time * 1e-12 >= $t_limit} {
            break
        }
        set locked_at [expr {$level ? $time * 1e-12 : {}}]
    }
    puts "$name: [regexp -all -line {^sequence: } $log] sequencer states, [llength [regexp -all -inline -line {^sequence: state 4 } $log]] divider restarts"
    foreach ratio $ratios {
        if {![dict exists $sets $ratio]} {
            puts "$name: no gain set for N = $ratio"
            continue
        }
        set kp [dict get $sets $ratio kp]
        set ki [dict get $sets $ratio ki]
        set gain [model::loop_gain $parameters $ratio]
        puts "${name}_kp_$ratio = $kp"
        puts "${name}_ki_$ratio = $ki"
        puts "${name}_kp_g_$ratio = [format %.4f [expr {$kp / 4096.0 * $gain}]]"
        puts "${name}_stored_us_$ratio = [format %.3f [expr {([dict get $sets $ratio time] - $t_write) * 1e6}]]"
    }
    puts "${name}_calibrated = [expr {[dict size $sets] == [llength $ratios]}]"
    puts "${name}_cal_fail = $cal_fail"
    puts "${name}_locked = $final_locked"
    if {$locked_at ne ""} {
        puts "${name}_lock_us = [format %.3f [expr {($locked_at - $t_write) * 1e6}]]"
    }
    puts "$name: band [format %.0f [final_value $log band_code]], fine [format %.2f [final_value $log fine_code]], lead [format %.2f [final_value $log lead]] ps, [format %.3f [final_value $log count]] edges counted at the end"
    if {[dict size $sets] < [llength $ratios]} {
        model::gain_sets $log $ratios
    }
    if {!$final_locked || $locked_at eq ""} {
        error "model: $name is not locked at the end"
    }
}

# FIGURES
set half [expr {$vdd / 2}]
set tdc_nets [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tdc_code_%d $k}]
foreach name $cases {
    lassign [dict get $finished $name] log layout
    set folder [file join $dir $name]
    if {![regexp {Total analysis time \(seconds\) = ([0-9.eE+-]+)} $log -> analysis]} {
        error "model: no analysis time in the log of $name"
    }
    set t_stop [dict get $layout t_stop]
    if {$name eq "hop"} {
        set log [string map {\r \n} $log]
        set cpu [hop::cpu $log [spice::cpu_seconds [list $name.sp [file join $folder $name.log] {}]] $plan]
        puts "${name}_total_cpu_s = [format %.1f [dict get $cpu total]]"
        puts "${name}_start_up_analysis_s = [format %.1f [dict get $cpu start_up]]"
        puts "${name}_analysis_s = [format %.1f [dict get $cpu analysis]]"
        puts "${name}_cpu_s_2us = [format %.1f [dict get $cpu hop_2us]]"
        puts "${name}_simulated_us = [format %.3f [expr {$t_stop * 1e6}]]"
        start_up_figures $name $log $layout $parameters [expr {$model::t_close + [dict get $plan first] / $f_ref}]
        set results [hop::locks $log [hop::settle_run [file join $folder $name.txt] $plan]]
        puts [join [hop::report $results] \n]
        continue
    }
    if {$name eq "start_up"} {
        set log [string map {\r \n} $log]
        puts "${name}_cpu_s = $analysis"
        puts "${name}_total_cpu_s = [format %.1f [spice::cpu_seconds [list $name.sp [file join $folder $name.log] {}]]]"
        puts "${name}_simulated_us = [format %.3f [expr {$t_stop * 1e6}]]"
        start_up_figures $name $log $layout $parameters
        continue
    }
    puts "$name: preset band [dict get $layout band], fine [dict get $layout fine], [format %.6f [expr {[dict get $layout f_preset] / 1e9}]] GHz"
    puts "${name}_cpu_s = $analysis"
    puts "${name}_simulated_ns = [format %.1f [expr {$t_stop * 1e9}]]"

    set waves [measure::read_table [file join $folder $name.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(ref_clk)] $half rise]
    set t_pin [lindex [measure::within $ref_edges $model::t_close [expr {$model::t_close + 1e-9}]] 0]
    if {$t_pin eq ""} {
        error "model: no reference edge at closing in $name"
    }

    set columns [lmap net $tdc_nets {measure::column $waves v($net)}]
    set codes {}
    foreach t_edge [measure::within $ref_edges [expr {$t_pin + 1e-9}] $t_stop] {
        set index [lsearch -sorted -real -bisect $times [expr {$t_edge - 50e-12}]]
        lappend codes [measure::tdc_code [lmap column $columns {lindex $column $index}] $vdd]
    }
    puts "$name: codes after closing: $codes"

    set t_window [expr {$t_stop - $window_cycles / $f_ref}]
    set final_code [lindex $codes end]
    set decision [measure::lock_decision $times [measure::column $waves v(locked)] $vdd $final_code $t_window]
    puts "$name: lock decision: [dict get $decision reason]"
    if {[dict get $decision asserted] ne ""} {
        puts "${name}_lock_asserted_ns = [format %.1f [expr {([dict get $decision asserted] - $t_pin) * 1e9}]]"
    }
    set settled [measure::settled_index $codes]
    if {$settled >= 0} {
        puts "${name}_settle_ns = [format %.1f [expr {($settled + 1) / $f_ref * 1e9}]]"
    }
    puts "${name}_locked = [dict get $decision locked]"
    puts "${name}_freq_error_ppm = [format %.2f [measure::phase_drift_ppm $times [measure::column $waves v(phase)] $t_window $t_stop $f_ref]]"

    # Lead of div at every reference edge from the closing edge on.
    set edges [measure::within $ref_edges [expr {$t_pin - 1e-12}] $t_stop]
    set leads [model::edge_leads $times [measure::column $waves v(lead)] $edges]
    write_edges [file join $folder ${name}_edges.txt] $edges $leads
    puts "$name: div lead at the first edges [lmap lead [lrange $leads 0 9] {format %.1f [expr {$lead * 1e12}]}] ps"
    set peak 0
    foreach lead $leads {
        if {abs($lead) > abs($peak)} {
            set peak $lead
        }
    }
    puts "${name}_peak_lead_ps = [format %.1f [expr {$peak * 1e12}]]"
}
