#!/usr/bin/env tclsh
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set ratio 20
set f_ref 250e6
set matched_edges 2
set variants {fitted gain_0.8 gain_1.25 gain_2 kp_2}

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
    dict create parameters $parameters gains $gains f_bypass $f_bypass errors $errors bench $bench vdd $vdd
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

proc start_variant {record folder variant} {
    global root ratio
    set model [variant_model $folder $variant]
    set parameters [$model eval [list model::match_frequency [dict get $record parameters] \
        [dict get $record parameters preset_fine] [dict get $record f_bypass]]]
    set cycles [expr {[llength [dict get $record errors]] - 1}]
    set deck [file join $folder phase_step.sp]
    set layout [$model eval [list model::deck $deck $parameters [dict create name phase_step cycles $cycles \
        lead [lindex [dict get $record errors] 0] step 0 step_cycle 0 fine_offset 0 ratio $ratio max_step 10p \
        vdd [dict get $record vdd] root $root {*}[dict get $record gains]]]]
    set osdi [list [file join $root build model dco.osdi] [file join $root build model tdc.osdi]]
    set run [$model eval [list model::start $folder $deck $osdi [file join $root build logic dhara_cosim.vvp]]]
    dict create model $model run $run folder $folder layout $layout
}

proc finish_variant {record started} {
    dict with started {}
    spice::finish $run
    set errors [$model eval [list model::run_leads [file join $folder phase_step.txt] [dict get $layout t_stop] \
        [dict get $record vdd]]]
    interp delete $model
    set count [llength [dict get $record errors]]
    if {[llength $errors] < $count} {
        error "sensitivity: [llength $errors] model edges in $folder, not $count"
    }
    lrange $errors 0 [expr {$count - 1}]
}

if {![info exists ::argv0] || [info script] ne $::argv0} {
    return
}

# RUNS
# Every variant of every folder runs side by side, one ngspice each.
if {[llength $argv] < 2} {
    puts stderr "usage: tclsh scripts/model_sensitivity.tcl WORK LOOP_FOLDER..."
    exit 2
}
set argv [lassign $argv work]
set work [file normalize $work]
set started {}
foreach loop $argv {
    set name [file tail [file normalize $loop]]
    set record [loop_record $loop]
    dict set records $name $record
    foreach variant $variants {
        dict set started $name $variant [start_variant $record [file join $work $name $variant] $variant]
    }
}

puts "| loop run | model | phase step, leaving out $matched_edges matched edges | phase step, every edge | model errors (ps) |"
puts "|---|---|---|---|---|"
foreach loop $argv {
    set name [file tail [file normalize $loop]]
    set record [dict get $records $name]
    set transistor [dict get $record errors]
    puts [format "| %s | transistor run | | | %s |" $name [join [lmap e $transistor {format %.1f [expr {$e * 1e12}]}] " "]]
    set models [dict create "loop bench's model" [lrange [dict get $record bench] 0 [llength $transistor]-1]]
    foreach variant $variants {
        dict set models $variant [finish_variant $record [dict get $started $name $variant]]
    }
    dict for {label model} $models {
        puts [format "| %s | %s | %.1f%% | %.1f%% | %s |" $name $label \
            [measure::phase_step_rms_pct $model $transistor $matched_edges] \
            [measure::normalised_rms_pct $model $transistor] \
            [join [lmap e $model {format %.1f [expr {$e * 1e12}]}] " "]]
    }
}
