#!/usr/bin/env tclsh
source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

# A command under /usr/bin/time, with its output in log. Returns its user
# and system CPU in s.
proc timed {log args} {
    set cpu_file $log.cpu
    if {[catch {exec /usr/bin/time -f %U+%S -o $cpu_file {*}$args >& $log} message]} {
        fail "[file tail [lindex $args 0]] stopped ($message), its log is $log"
    }
    set in [open $cpu_file]
    set cpu_text [string trim [read $in]]
    close $in
    if {![regexp {^([0-9.]+)\+([0-9.]+)$} $cpu_text -> user system]} {
        fail "unread CPU time '$cpu_text' in $cpu_file"
    }
    return [expr {$user + $system}]
}

set root [pwd]
set config [file join $root flow config.mk]
if {![file exists $config]} {
    fail "flow/config.mk missing, run from the project root"
}
if {![info exists env(FLOW_HOME)] || ![file exists [file join $env(FLOW_HOME) Makefile]]} {
    fail "FLOW_HOME does not hold the flow's Makefile"
}
set cores 2

# IN-LOCK POWER
# The routed netlist runs in Icarus on the kit's cell models around the
# logic bench's plant, through the start-up to lock at N = 20, and dumps a
# window in lock. The RTL runs the same testbench, and both must give the
# same outputs on every cycle. openroad then reads the VCD into the final
# database and reports the power at both Liberty corners.
proc lock_power {work} {
    global root config cores env
    set lock [file join $work lock]
    file delete -force $lock
    file mkdir $lock
    set results [file join $work results asap7 dhara_logic base]
    set netlist [file join $results 6_final.v]
    foreach name {6_final.v 6_final.odb 6_final.spef 6_final.sdc} {
        if {![file exists [file join $results $name]]} {
            fail "no $name in $results"
        }
    }
    set cells [lsort [glob -nocomplain -directory \
        [file join $env(FLOW_HOME) platforms asap7 verilog stdcell] asap7sc7p5t_*_RVT_TT_*.v]]
    if {[llength $cells] != 5} {
        fail "[llength $cells] cell model files of the kit, expected 5"
    }
    set rtl [lsort [glob -directory [file join $root rtl] *.sv]]
    set bench [list [file join $root tests logic loop_plant.sv] [file join $root tests logic power_tb.sv]]
    set window 400
    set cpu 0.0

    # SIMULATIONS
    set cpu [expr {$cpu + [timed [file join $lock rtl_compile.log] \
        iverilog -g2012 -I [file join $root rtl] -s power_tb -o [file join $lock rtl.vvp] {*}$rtl {*}$bench]}]
    set cpu [expr {$cpu + [timed [file join $lock gate_compile.log] \
        iverilog -g2012 -s power_tb -o [file join $lock gate.vvp] $netlist {*}$cells {*}$bench]}]
    set vcd [file join $lock lock.vcd]
    set rtl_log [file join $lock rtl.log]
    set gate_log [file join $lock gate.log]
    set cpu [expr {$cpu + [timed $rtl_log vvp -n [file join $lock rtl.vvp] +window=$window \
        +trace=[file join $lock rtl_trace.txt]]}]
    set cpu [expr {$cpu + [timed $gate_log vvp -n [file join $lock gate.vvp] +window=$window \
        +trace=[file join $lock gate_trace.txt] +vcd=$vcd]}]
    if {[catch {
        set cycles [flow_reports::bench_count [flow_reports::read_lines $gate_log] window_cycles]
        set rtl_cycles [flow_reports::bench_count [flow_reports::read_lines $rtl_log] window_cycles]
        set mismatch [flow_reports::trace_mismatch \
            [flow_reports::read_lines [file join $lock rtl_trace.txt]] \
            [flow_reports::read_lines [file join $lock gate_trace.txt]]]
    } message]} {
        fail $message
    }
    if {$cycles != $window || $rtl_cycles != $window} {
        fail "windows of $rtl_cycles and $cycles cycles, expected $window"
    }
    if {$mismatch != 0} {
        fail "the routed netlist's outputs differ from the RTL's at cycle $mismatch of the trace"
    }

    # POWER
    set report [file join $lock lock_power.rpt]
    set env(DHARA_VCD) $vcd
    set env(DHARA_VCD_SCOPE) power_tb/dut
    set env(DHARA_LOCK_REPORT) $report
    set cpu [expr {$cpu + [timed [file join $lock lock_power.log] \
        make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores \
            RUN_SCRIPT=[file join $root flow lock_power.tcl] RUN_LOG_NAME_STEM=lock_power run]}]
    if {[catch {
        set sections [flow_reports::sections $report lock]
        lassign [flow_reports::vcd_pins $sections] vcd_pins pins
        set slow [flow_reports::power_w $sections slow]
        set fast [flow_reports::power_w $sections fast]
        set load [flow_reports::net_load_ff $sections ref_clk]
        set latency_slow [flow_reports::clock_latency_ps $sections slow]
        set latency_fast [flow_reports::clock_latency_ps $sections fast]
    } message]} {
        fail $message
    }

    puts [format "power_lock_slow_mw = %.3f" [expr {$slow * 1e3}]]
    puts [format "power_lock_fast_mw = %.3f" [expr {$fast * 1e3}]]
    puts "lock_window_cycles = $cycles"
    puts [format "lock_vcd_pins_pct = %.1f" [expr {100.0 * $vcd_pins / $pins}]]
    puts [format "ref_clk_load_ff = %.3f" $load]
    foreach corner {slow fast} latency [list $latency_slow $latency_fast] {
        puts [format "clock_latency_${corner}_min_ps = %.1f" [lindex $latency 0]]
        puts [format "clock_latency_${corner}_max_ps = %.1f" [lindex $latency 1]]
    }
    puts [format "lock_cpu_s = %.1f" $cpu]
}

# A rerun of the in-lock power alone on a finished flow run, while working
# on the testbench: tclsh benches/flow.tcl lock FOLDER
if {[lindex $argv 0] eq "lock"} {
    if {[llength $argv] != 2 || ![file isdirectory [lindex $argv 1]]} {
        fail "usage: tclsh benches/flow.tcl lock FOLDER, a finished flow run"
    }
    lock_power [file normalize [lindex $argv 1]]
    exit 0
}
if {[llength $argv] != 0} {
    fail "unknown arguments: $argv"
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
set cpu_s [timed [file join $work flow.log] \
    make -C $env(FLOW_HOME) DESIGN_CONFIG=$config WORK_HOME=$work NUM_CORES=$cores finish]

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

lock_power $work
