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

set rtl [lsort [glob -nocomplain rtl/*.sv]]
foreach file {tests/logic/reset_tb.sv tests/logic/logic_tb.sv tests/logic/loop_plant.sv} {
    if {![file exists $file]} {
        fail "$file missing, run from the project root"
    }
}
if {[llength $rtl] == 0} {
    fail "no RTL in rtl/, run from the project root"
}

proc simulate {top sources} {
    global work
    set image [file join $work $top.vvp]
    if {[catch {exec iverilog -g2012 -I rtl -s $top -o $image {*}$sources 2>@1} output]} {
        fail "iverilog failed on $top\n$output"
    }
    if {[catch {exec vvp -n $image 2>@1} output]} {
        fail "vvp failed on $top\n$output"
    }
    return $output
}

# RESET TEST
set output [simulate reset_tb [concat $rtl tests/logic/reset_tb.sv]]
if {![regexp -line {^reset_unknown_outputs = (\d+)$} $output -> unknown]} {
    fail "no reset_unknown_outputs line in\n$output"
}

# LOOP BENCH AROUND THE PLANT
# Every case line goes to the log, and the failed cases are named again
# under the figure.
set output [simulate logic_tb [concat $rtl tests/logic/loop_plant.sv tests/logic/logic_tb.sv]]
if {![regexp -line {^failures = (\d+)$} $output -> failures]} {
    fail "no failures line in\n$output"
}
set cases [regexp -all -line -inline {^logic_tb: .*$} $output]
if {[llength $cases] == 0} {
    fail "no case lines in\n$output"
}
foreach line $cases {
    puts $line
}
puts "reset_unknown_outputs = $unknown"
puts "failures = $failures"
foreach {line name} [regexp -all -line -inline {^failed: (.*)$} $output] {
    puts "failed case: $name"
}
