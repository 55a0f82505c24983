#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set ratio 20
set f_ref 250e6
set matched_edges 2
set variants {fitted gain_0.8 gain_1.25 gain_2 kp_2}
set steps {phase_step freq_step}
# Three model runs at a time, so that the runner leaves the other cores to
# sign-off runs on the same machine.
set parallel_runs 3

# LOOP RECORD
proc numbers_after {text pattern what path} {
    if {![regexp -line "^${pattern}(.*)\$" $text -> rest]} {
        error "sensitivity: no $what in $path"
    }
    set values [regexp -all -inline {\S+} $rest]
    measure::require_numbers "$what in $path" $values number
    return $values
}

proc loop_record {folder} {
    global ratio f_ref
    set path [file join $folder command.log]
    if {![file readable $path]} {
        error "sensitivity: no loop bench log at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in

    if {![regexp -line {^model: (.*)$} $text -> fields]} {
        error "sensitivity: no model parameters in $path"
    }
    set parameters {}
    foreach field [regexp -all -inline {\S+} $fields] {
        if {![regexp {^([a-z_0-9]+)=(\S+)$} $field -> key value] || ![string is double -strict $value]} {
            error "sensitivity: model field '$field' in $path is not key=number"
        }
        dict set parameters $key $value
    }
    foreach key {preset_band preset_fine bands} {
        if {![dict exists $parameters $key]} {
            error "sensitivity: no $key among the model parameters in $path"
        }
        dict set parameters $key [expr {int([dict get $parameters $key])}]
    }
    set gains {}
    foreach key {kp ki} {
        if {![regexp -line "^normalised_$key = (\\d+)\$" $text -> value]} {
            error "sensitivity: no normalised_$key in $path"
        }
        dict set gains $key $value
    }
    set bypass [numbers_after [string map {" ppm\n" \n} $text] \
        {bypass: DCO frequency over each of the last two div periods } "bypass periods" $path]
    if {[llength $bypass] != 2} {
        error "sensitivity: [llength $bypass] bypass periods in $path, not 2"
    }
    set errors [lmap e [numbers_after [string map {" ps\n" \n} $text] {check run: div-to-reference error } \
        "transistor errors" $path] {expr {$e * 1e-12}}]
    set bench [lmap e [numbers_after [string map {" ps\n" \n} $text] {phase step, model: div-to-reference error } \
        "model errors" $path] {expr {$e * 1e-12}}]

    # FREQUENCY STEP
    if {![regexp -line {^freq_step_passed = (\d)$} $text -> passed]} {
        error "sensitivity: no frequency-step run in $path"
    }
    if {!$passed} {
        error "sensitivity: the frequency-step run in $path failed its checks"
    }
    if {![regexp -line {^freq_step_offset_lsb = (\d+)$} $text -> offset]} {
        error "sensitivity: no frequency-step offset in $path"
    }
    set step_bypass [numbers_after [string map {" ppm\n" \n} $text] \
        {frequency step, bypass: DCO frequency over each of the last two div periods } "frequency-step bypass periods" $path]
    if {[llength $step_bypass] != 2} {
        error "sensitivity: [llength $step_bypass] frequency-step bypass periods in $path, not 2"
    }
    set step_errors [lmap e [numbers_after [string map {" ps\n" \n} $text] {frequency-step run: div-to-reference error } \
        "frequency-step transistor errors" $path] {expr {$e * 1e-12}}]
    set step_bench [lmap e [numbers_after [string map {" ps\n" \n} $text] {frequency step, model: div-to-reference error } \
        "frequency-step model errors" $path] {expr {$e * 1e-12}}]

    set deck [file join $folder phase_step phase_step.sp]
    if {![file readable $deck]} {
        error "sensitivity: no model phase-step deck at $deck"
    }
    set in [open $deck]
    set deck_text [read $in]
    close $in
    if {![regexp -line {^\.param vdd=([0-9.]+)$} $deck_text -> vdd]} {
        error "sensitivity: no vdd in $deck"
    }
    set f_bypass [expr {$ratio * $f_ref * (1 + ([lindex $bypass 0] + [lindex $bypass 1]) / 2 * 1e-6)}]
    set step_f_bypass [expr {$ratio * $f_ref * (1 + ([lindex $step_bypass 0] + [lindex $step_bypass 1]) / 2 * 1e-6)}]
    dict create parameters $parameters gains $gains vdd $vdd f_bypass $f_bypass errors $errors bench $bench \
        step_offset $offset step_f_bypass $step_f_bypass step_errors $step_errors step_bench $step_bench
}

# The start of each step: the fine code offset, the bypass frequency and
# the transistor run's errors.
proc step_start {record step} {
    switch -- $step {
        phase_step { list 0 [dict get $record f_bypass] [dict get $record errors] }
        freq_step { list [dict get $record step_offset] [dict get $record step_f_bypass] [dict get $record step_errors] }
        default { error "sensitivity: no step '$step'" }
    }
}

# VARIANTS
# Each variant sources its own copy of the model in its own interpreter.
proc variant_model {folder variant} {
    global root
    file delete -force $folder
    file mkdir [file join $folder scripts]
    file copy [file join $root scripts model.tcl] [file join $folder scripts model.tcl]
    if {$variant ne "fitted"} {
        set patch [file join $root tests model bugs $variant.patch]
        if {![file readable $patch]} {
            error "sensitivity: no patch for variant $variant at $patch"
        }
        exec patch -p1 -s -d $folder -i $patch 2>@1
    }
    set model [interp create]
    foreach script [list [file join $root scripts measure.tcl] [file join $root scripts spice.tcl] \
            [file join $folder scripts model.tcl]] {
        $model eval [list source $script]
    }
    return $model
}

proc start_variant {record model folder step} {
    global root ratio
    lassign [step_start $record $step] offset f_bypass errors
    set preset [dict get $record parameters preset_fine]
    set parameters [$model eval [list model::match_frequency [dict get $record parameters] \
        [expr {$preset + $offset}] $f_bypass]]
    set cycles [expr {[llength $errors] - 1}]
    set folder [file join $folder $step]
    file mkdir $folder
    set deck [file join $folder $step.sp]
    set layout [$model eval [list model::deck $deck $parameters [dict create name $step cycles $cycles \
        lead [lindex $errors 0] step 0 step_cycle 0 fine_offset $offset ratio $ratio max_step 10p \
        vdd [dict get $record vdd] root $root {*}[dict get $record gains]]]]
    set osdi [list [file join $root build model dco.osdi] [file join $root build model tdc.osdi]]
    set run [$model eval [list model::start $folder $deck $osdi [file join $root build logic dhara_cosim.vvp]]]
    dict create model $model run $run folder $folder layout $layout step $step
}

proc finish_variant {record started} {
    dict with started {}
    spice::finish $run
    set errors [$model eval [list model::run_leads [file join $folder $step.txt] [dict get $layout t_stop] \
        [dict get $record vdd]]]
    set count [llength [lindex [step_start $record $step] 2]]
    if {[llength $errors] < $count} {
        error "sensitivity: [llength $errors] model edges in $folder, not $count"
    }
    lrange $errors 0 [expr {$count - 1}]
}

if {![info exists ::argv0] || [info script] ne $::argv0} {
    return
}

# RUNS
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/model_sensitivity.tcl WORK LOOP_FOLDER..."
    exit 2
}
set argv [lassign $argv work]
set work [file normalize $work]
set jobs {}
foreach loop $argv {
    set name [file tail [file normalize $loop]]
    dict set records $name [loop_record $loop]
    foreach variant $variants {
        dict set models $name $variant [variant_model [file join $work $name $variant] $variant]
        foreach step $steps {
            lappend jobs [list $name $variant $step]
        }
    }
}

set running {}
set results {}
foreach job [concat $jobs [lrepeat $parallel_runs {}]] {
    if {[llength $running] >= $parallel_runs || ($job eq {} && [llength $running])} {
        set running [lassign $running done]
        lassign $done name variant step started
        dict set results $name $variant $step [finish_variant [dict get $records $name] $started]
    }
    if {$job ne {}} {
        lassign $job name variant step
        lappend running [list $name $variant $step [start_variant [dict get $records $name] \
            [dict get $models $name $variant] [file join $work $name $variant] $step]]
    }
}
dict for {name variants_of} $models {
    dict for {variant model} $variants_of {
        interp delete $model
    }
}

proc errors_ps {errors} {
    join [lmap e $errors {format %.1f [expr {$e * 1e12}]}] " "
}

puts "| loop run | model | phase step, leaving out $matched_edges matched edges | phase step, every edge | frequency step, leaving out $matched_edges matched edges | frequency step, every edge | phase-step errors (ps) | frequency-step errors (ps) |"
puts "|---|---|---|---|---|---|---|---|"
foreach loop $argv {
    set name [file tail [file normalize $loop]]
    set record [dict get $records $name]
    set transistor [dict get $record errors]
    set stepped [dict get $record step_errors]
    puts [format "| %s | transistor runs | | | | | %s | %s |" $name [errors_ps $transistor] [errors_ps $stepped]]
    set models [dict create "loop bench's model" [list [lrange [dict get $record bench] 0 [llength $transistor]-1] \
        [lrange [dict get $record step_bench] 0 [llength $stepped]-1]]]
    foreach variant $variants {
        dict set models $variant [list [dict get $results $name $variant phase_step] [dict get $results $name $variant freq_step]]
    }
    dict for {label model} $models {
        lassign $model phase frequency
        puts [format "| %s | %s | %.1f%% | %.1f%% | %.1f%% | %.1f%% | %s | %s |" $name $label \
            [measure::phase_step_rms_pct $phase $transistor $matched_edges] \
            [measure::normalised_rms_pct $phase $transistor] \
            [measure::phase_step_rms_pct $frequency $stepped $matched_edges] \
            [measure::normalised_rms_pct $frequency $stepped] \
            [errors_ps $phase] [errors_ps $frequency]]
    }
}
