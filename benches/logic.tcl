#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# WORK FOLDER
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set work $env(SIGNOFF_DIR)
} else {
    set work [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] logic_[pid]]
}
file mkdir $work
set image [file join $work reset_tb.vvp]

# COMPILE
set sources [concat [lsort [glob -nocomplain rtl/*.sv]] [list tests/logic/reset_tb.sv]]
if {[llength $sources] < 2 || ![file exists tests/logic/reset_tb.sv]} {
    fail "sources missing, run from the project root"
}
if {[catch {exec iverilog -g2012 -I rtl -s reset_tb -o $image {*}$sources 2>@1} output]} {
    fail "iverilog failed\n$output"
}

# RUN
if {[catch {exec vvp -n $image 2>@1} output]} {
    fail "vvp failed\n$output"
}
if {![regexp -line {^reset_unknown_outputs = (\d+)$} $output -> unknown]} {
    fail "no reset_unknown_outputs line in\n$output"
}
puts "reset_unknown_outputs = $unknown"
