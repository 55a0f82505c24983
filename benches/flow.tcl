#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

set root [pwd]
set config [file join $root flow config.mk]
if {![file exists $config]} {
    fail "flow/config.mk missing, run from the project root"
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the flow's Makefile"
}

# WORK FOLDER
# Emptied first, so that no report of an earlier run can be read.
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work [file join [file normalize $env(SIGNOFF_DIR)] flow]
} else {
    set work [file join $root build flow]
}
file delete -force $work
file mkdir $work

# FLOW
set cores 2
set cpu_file [file join $work cpu.txt]
set flow_log [file join $work flow.log]
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores finish]
if {[catch {exec /usr/bin/time -f %U+%S -o $cpu_file {*}$make >& $flow_log} message]} {
    fail "the flow stopped ($message), its log is $flow_log"
}
set in [open $cpu_file]
set cpu_text [string trim [read $in]]
close $in
if {![regexp {^([0-9.]+)\+([0-9.]+)$} $cpu_text -> user system]} {
    fail "unread CPU time '$cpu_text'"
}
set cpu_s [expr {$user + $system}]

# STEP TIMES
set logs [file join $work logs asap7 dhara_logic base]
foreach log [lsort [glob -nocomplain -directory $logs {[0-9]_*.log}]] {
    set in [open $log]
    set text [read $in]
    close $in
    if {[regexp {CPU time: user ([0-9.]+) sys ([0-9.]+)} $text -> step_user step_system]} {
        puts [format "step %s: %.1f s of CPU" [file rootname [file tail $log]] [expr {$step_user + $step_system}]]
    }
}

# FINAL REPORTS
set reports [file join $work reports asap7 dhara_logic base]
if {[catch {
    set sections [flow_reports::sections [file join $reports 6_finish.rpt] finish]
    set setup [flow_reports::setup_slack_ns $sections]
    set hold [flow_reports::hold_slack_ns $sections]
    set power_slow [flow_reports::power_w $sections slow]
    set power_fast [flow_reports::power_w $sections fast]
    set final_log [flow_reports::read_lines [file join $logs 6_report.log]]
    set cells [flow_reports::logic_cells [flow_reports::cell_usage $final_log]]
    set area [flow_reports::area_um2 $final_log]
    set violations [flow_reports::route_violations [flow_reports::read_lines [file join $logs 5_2_route.log]]]
} message]} {
    fail $message
}

puts "route_violations = $violations"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
puts "cells = $cells"
puts "area_um2 = $area"
puts [format "power_slow_mw = %.3f" [expr {$power_slow * 1e3}]]
puts [format "power_fast_mw = %.3f" [expr {$power_fast * 1e3}]]
puts [format "cpu_s = %.0f" $cpu_s]
