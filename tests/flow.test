package require tcltest 2.5
namespace import tcltest::test
source [file join [file dirname [info script]] .. scripts flow_reports.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

proc report {name} {
    global cases
    flow_reports::sections [file join $cases $name] finish
}

proc log {name} {
    global cases
    flow_reports::read_lines [file join $cases $name]
}

# SLACKS
test flow-1 {setup from the worst slack line and hold from the min paths, not swapped} -body {
    set sections [report flow_finish.rpt]
    format "%.5f %.5f" [flow_reports::setup_slack_ns $sections] [flow_reports::hold_slack_ns $sections]
} -result {0.12540 0.02035}

test flow-2 {a violated hold path ahead of a met one gives the violated slack} -body {
    format %.5f [flow_reports::hold_slack_ns [report flow_hold_violated_first.rpt]]
} -result -0.01250

test flow-3 {a violated hold path after a met one gives the violated slack} -body {
    format %.5f [flow_reports::hold_slack_ns [report flow_hold_violated_last.rpt]]
} -result -0.01250

test flow-4 {a negative setup slack keeps its sign, in ns} -body {
    format %.5f [flow_reports::setup_slack_ns [report flow_hold_violated_last.rpt]]
} -result -1.15864

test flow-5 {a garbled slack line fails} -body {
    flow_reports::hold_slack_ns [report flow_garbled_slack.rpt]
} -returnCodes error -match glob -result {*unread slack line*}

test flow-6 {a negative slack marked MET fails} -body {
    flow_reports::hold_slack_ns [report flow_sign_mismatch.rpt]
} -returnCodes error -match glob -result {*marked MET*}

test flow-7 {max paths under the min heading fail} -body {
    flow_reports::hold_slack_ns [report flow_max_in_min.rpt]
} -returnCodes error -match glob -result {*max path among the min paths*}

test flow-8 {a report without its worst slack section fails} -body {
    flow_reports::setup_slack_ns [report flow_no_worst_slack.rpt]
} -returnCodes error -match glob -result {*no section 'report_worst_slack'*}

test flow-9 {a missing report fails} -body {
    report no_such_report.rpt
} -returnCodes error -match glob -result {*no report at*}

test flow-10 {a report of another stage fails} -body {
    flow_reports::sections [file join $cases flow_finish.rpt] cts
} -returnCodes error -match glob -result {*not of stage cts*}

# POWER
test flow-11 {the slow and fast totals are told apart} -body {
    set sections [report flow_finish.rpt]
    format "%.2e %.2e" [flow_reports::power_w $sections slow] [flow_reports::power_w $sections fast]
} -result {3.60e-03 5.15e-03}

test flow-12 {a corner that the report lacks fails} -body {
    flow_reports::power_w [report flow_finish.rpt] typical
} -returnCodes error -match glob -result {*no power at corner typical*}

# CELLS AND AREA
test flow-13 {logic cells leave out fill and tap cells} -body {
    flow_reports::logic_cells [flow_reports::cell_usage [log flow_report.log]]
} -result 16329

test flow-14 {design area} -body {
    flow_reports::area_um2 [log flow_report.log]
} -result 2187

test flow-15 {cell rows that miss the total fail} -body {
    set lines [log flow_report.log]
    flow_reports::cell_usage [lreplace $lines end end "  Total                                 26160    2093.37"]
} -returnCodes error -match glob -result {*add up to 26159*}

# ROUTING
test flow-16 {the last count after an antenna repair, not the largest or the first} -body {
    flow_reports::route_violations [log flow_route.log]
} -result 0

test flow-17 {violations left at the end are counted} -body {
    flow_reports::route_violations [log flow_route_left.log]
} -result 3

test flow-18 {a garbled count fails} -body {
    flow_reports::route_violations [log flow_route_garbled.log]
} -returnCodes error -match glob -result {*unread violation line*}

test flow-19 {a routing log without a count fails} -body {
    flow_reports::route_violations [log flow_route_no_count.log]
} -returnCodes error -match glob -result {*no violation count*}

# IN-LOCK POWER
proc lock_report {name} {
    global cases
    flow_reports::sections [file join $cases $name] lock
}

test flow-20 {in-lock power at each corner, not swapped} -body {
    set sections [lock_report flow_lock.rpt]
    format "%.3e %.3e" [flow_reports::power_w $sections slow] [flow_reports::power_w $sections fast]
} -result {7.580e-04 1.190e-03}

test flow-21 {pins from the VCD and pins counted} -body {
    list [flow_reports::vcd_pins [lock_report flow_lock.rpt]] \
        [flow_reports::vcd_pins [lock_report flow_lock_partial.rpt]]
} -result {{43917 43917} {40000 43917}}

test flow-22 {no pin from the VCD fails} -body {
    flow_reports::vcd_pins [lock_report flow_lock_no_vcd.rpt]
} -returnCodes error -match glob -result {*no pin took its activity from the VCD*}

test flow-23 {a garbled activity line fails} -body {
    flow_reports::vcd_pins [lock_report flow_lock_garbled_activity.rpt]
} -returnCodes error -match glob -result {*unread line in report_activity_annotation*}

test flow-24 {ref_clk load from the larger end of the range, in either order, or a single value} -body {
    lmap name {flow_lock.rpt flow_lock_load_order.rpt flow_lock_partial.rpt} {
        format %.3f [flow_reports::net_load_ff [lock_report $name] ref_clk]
    }
} -result {7.042 7.042 7.042}

test flow-25 {pin and wire that miss the total fail} -body {
    flow_reports::net_load_ff [lock_report flow_lock_load_parts.rpt] ref_clk
} -returnCodes error -match glob -result {*do not add up*}

test flow-26 {a garbled capacitance line fails} -body {
    flow_reports::net_load_ff [lock_report flow_lock_garbled_load.rpt] ref_clk
} -returnCodes error -match glob -result {*unread Total capacitance line*}

test flow-27 {a report without the net fails, and so does another net} -body {
    list [catch {flow_reports::net_load_ff [lock_report flow_lock_no_net.rpt] ref_clk} message] $message \
        [catch {flow_reports::net_load_ff [lock_report flow_lock.rpt] rst_n} message] $message
} -result {1 {flow_reports: no section 'report_net ref_clk'} 1 {flow_reports: no section 'report_net rst_n'}}

test flow-32 {clock latency at each corner from the rise row, not swapped, in either order} -body {
    lmap name {flow_lock_latency.rpt flow_lock_latency_order.rpt} {
        set sections [lock_report $name]
        list [flow_reports::clock_latency_ps $sections slow] [flow_reports::clock_latency_ps $sections fast]
    }
} -result {{{121.52 154.15} {66.13 82.83}} {{121.52 154.15} {66.13 82.83}}}

test flow-33 {a latency row that misses its network rows fails} -body {
    flow_reports::clock_latency_ps [lock_report flow_lock_latency_rows.rpt] slow
} -returnCodes error -match glob -result {*does not match its network rows*}

test flow-34 {a garbled latency row fails, and so does a missing corner} -body {
    list [catch {flow_reports::clock_latency_ps [lock_report flow_lock_latency_garbled.rpt] slow} message] \
        [string match {*no latency row*} $message] \
        [catch {flow_reports::clock_latency_ps [lock_report flow_lock_latency.rpt] typical} message] $message
} -result {1 1 1 {flow_reports: no clock latency at corner typical}}

test flow-28 {window cycles from the testbench} -body {
    flow_reports::bench_count [log flow_power_tb.log] window_cycles
} -result 400

test flow-29 {a failed, garbled or doubled window line fails} -body {
    lmap name {flow_power_tb_failed.log flow_power_tb_garbled.log flow_power_tb_twice.log} {
        catch {flow_reports::bench_count [log $name] window_cycles} message
        set message
    }
} -result {{flow_reports: 0 window_cycles lines, expected 1} {flow_reports: unread line: window_cycles = 4o0} {flow_reports: 2 window_cycles lines, expected 1}}

test flow-30 {output traces: the same, differing at line 3, one cut short} -body {
    set reference [log flow_trace_rtl.txt]
    lmap name {flow_trace_rtl.txt flow_trace_differs.txt flow_trace_short.txt} {
        list [flow_reports::trace_mismatch $reference [log $name]] \
            [flow_reports::trace_mismatch [log $name] $reference]
    }
} -result {{0 0} {3 3} {5 5}}

test flow-31 {an empty trace fails} -body {
    flow_reports::trace_mismatch [log flow_trace_rtl.txt] [log flow_trace_empty.txt]
} -returnCodes error -match glob -result {*empty output trace*}
