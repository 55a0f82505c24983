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
