package require Tcl 8.6

namespace eval flow_reports {
    namespace export *

    # The kit's Liberty is in ps, so every time in the reports is too.
    variable ps_per_ns 1000.0
}

proc flow_reports::read_lines {path} {
    if {![file readable $path]} {
        error "flow_reports: no report at $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    return $lines
}

# SECTIONS OF A STAGE REPORT
# report_metrics writes each section as a rule of '=', the stage and title,
# and a rule of '-'. The title is kept without the stage.
proc flow_reports::sections {path stage} {
    set lines [read_lines $path]
    set sections [dict create]
    set title ""
    set count [llength $lines]
    for {set i 0} {$i < $count} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^=+$} $line] && $i + 2 < $count
                && [regexp {^-+$} [lindex $lines [expr {$i + 2}]]]} {
            set heading [lindex $lines [expr {$i + 1}]]
            if {![string match "$stage *" $heading]} {
                error "flow_reports: section '$heading' in $path is not of stage $stage"
            }
            set title [string range $heading [string length "$stage "] end]
            if {[dict exists $sections $title]} {
                error "flow_reports: section '$title' twice in $path"
            }
            dict set sections $title {}
            incr i 2
            continue
        }
        if {$title ne ""} {
            dict lappend sections $title $line
        }
    }
    if {[dict size $sections] == 0} {
        error "flow_reports: no sections in $path"
    }
    return $sections
}

proc flow_reports::section {sections title} {
    if {![dict exists $sections $title]} {
        error "flow_reports: no section '$title'"
    }
    return [dict get $sections $title]
}

# SETUP
# report_worst_slack gives the worst max-path slack over every corner,
# recovery and path delay checks included.
proc flow_reports::setup_slack_ns {sections} {
    variable ps_per_ns
    set found {}
    foreach line [section $sections report_worst_slack] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^worst slack max (-?[0-9]+(?:\.[0-9]+)?)$} $line -> slack]} {
            error "flow_reports: unread line in report_worst_slack: $line"
        }
        lappend found $slack
    }
    if {[llength $found] != 1} {
        error "flow_reports: [llength $found] worst slack lines, expected 1"
    }
    return [expr {[lindex $found 0] / $ps_per_ns}]
}

# PATH SLACKS
# The worst path of every path group, each at its own worst corner. A path
# of the other type, or a sign that disagrees with MET or VIOLATED, fails.
proc flow_reports::path_slacks_ns {sections type} {
    variable ps_per_ns
    set lines [section $sections "report_checks -path_delay $type"]
    set types {}
    set slacks {}
    foreach line $lines {
        if {[regexp {^Path Type: (\S+)$} $line -> path_type]} {
            lappend types $path_type
        } elseif {[string match *slack* $line]} {
            if {![regexp {^\s*(-?[0-9]+(?:\.[0-9]+)?)\s+slack \((MET|VIOLATED)\)$} $line -> slack verdict]} {
                error "flow_reports: unread slack line: $line"
            }
            if {($slack < 0) != ($verdict eq "VIOLATED")} {
                error "flow_reports: slack $slack marked $verdict"
            }
            lappend slacks [expr {$slack / $ps_per_ns}]
        }
    }
    if {[llength $slacks] == 0} {
        error "flow_reports: no $type paths"
    }
    if {[llength $types] != [llength $slacks]} {
        error "flow_reports: [llength $types] paths and [llength $slacks] slacks"
    }
    foreach path_type $types {
        if {$path_type ne $type} {
            error "flow_reports: a $path_type path among the $type paths"
        }
    }
    return $slacks
}

proc flow_reports::hold_slack_ns {sections} {
    tcl::mathfunc::min {*}[path_slacks_ns $sections min]
}

# POWER
# The Total row of report_power at one corner, in W.
proc flow_reports::power_w {sections corner} {
    set lines [section $sections report_power]
    set start [lsearch -exact $lines "Corner: $corner"]
    if {$start < 0} {
        error "flow_reports: no power at corner $corner"
    }
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "Corner: *" $line]} {
            break
        }
        if {[string match "Total *" $line]} {
            set number {-?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
            if {![regexp "^Total\\s+($number)\\s+($number)\\s+($number)\\s+($number)\\s+100\\.0%$" \
                    $line -> internal switching leakage total]} {
                error "flow_reports: unread power total at $corner: $line"
            }
            if {abs($internal + $switching + $leakage - $total) > 0.02 * abs($total)} {
                error "flow_reports: power parts at $corner do not add up to $total"
            }
            return [expr {double($total)}]
        }
    }
    error "flow_reports: no power total at corner $corner"
}

# CELLS AND AREA
# From the final report's log: report_cell_usage and report_design_area.
# The rows must add up to the Total row.
proc flow_reports::cell_usage {lines} {
    set start [lsearch -regexp $lines {^Cell type report:}]
    if {$start < 0} {
        error "flow_reports: no cell type report"
    }
    set usage [dict create]
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {![regexp {^  (\S.*\S)\s+([0-9]+)\s+([0-9]+(?:\.[0-9]+)?)$} $line -> name count area]} {
            break
        }
        dict set usage $name [list $count $area]
    }
    if {![dict exists $usage Total]} {
        error "flow_reports: no total in the cell type report"
    }
    set count 0
    dict for {name row} $usage {
        if {$name ne "Total"} {
            incr count [lindex $row 0]
        }
    }
    if {$count != [lindex [dict get $usage Total] 0]} {
        error "flow_reports: cell rows add up to $count, not the total"
    }
    return $usage
}

# Fill, tap and end cells hold no logic.
proc flow_reports::logic_cells {usage} {
    set count [lindex [dict get $usage Total] 0]
    foreach name {{Fill cell} {Tap cell} {Endcap cell}} {
        if {[dict exists $usage $name]} {
            incr count -[lindex [dict get $usage $name] 0]
        }
    }
    return $count
}

proc flow_reports::area_um2 {lines} {
    set found [lsearch -all -inline -regexp $lines {^Design area }]
    if {[llength $found] != 1} {
        error "flow_reports: [llength $found] design area lines, expected 1"
    }
    if {![regexp {^Design area ([0-9]+(?:\.[0-9]+)?) um\^2 [0-9]+% utilization\.$} \
            [lindex $found 0] -> area]} {
        error "flow_reports: unread design area line: [lindex $found 0]"
    }
    return $area
}

# ROUTING
# detailed_route prints the count after each iteration, and runs again after
# an antenna repair, so its last count is the routed design's.
proc flow_reports::route_violations {lines} {
    set last {}
    foreach line $lines {
        if {[string match "*Number of violations*" $line]} {
            if {![regexp {^\[INFO DRT-0199\]\s+Number of violations = ([0-9]+)\.$} $line -> last]} {
                error "flow_reports: unread violation line: $line"
            }
        }
    }
    if {$last eq ""} {
        error "flow_reports: no violation count in the routing log"
    }
    return $last
}

# ACTIVITY
# report_activity_annotation counts the pins by the origin of their
# activity. Returns the pins from the VCD and the pins counted.
proc flow_reports::vcd_pins {sections} {
    set counts [dict create]
    foreach line [section $sections report_activity_annotation] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\S+)\s+([0-9]+)$} $line -> origin count]} {
            error "flow_reports: unread line in report_activity_annotation: $line"
        }
        if {[dict exists $counts $origin]} {
            error "flow_reports: origin $origin twice in report_activity_annotation"
        }
        dict set counts $origin $count
    }
    if {![dict exists $counts vcd] || [dict get $counts vcd] == 0} {
        error "flow_reports: no pin took its activity from the VCD"
    }
    return [list [dict get $counts vcd] [tcl::mathop::+ {*}[dict values $counts]]]
}

# NET LOAD
# report_net gives each row as a range over the min and max analyses. The
# load is the larger end of the Total row, in fF, and must be the pin and
# wire rows' larger ends added up.
proc flow_reports::capacitance_max {line caption} {
    set number {[0-9]+(?:\.[0-9]+)?}
    if {[regexp "^ $caption capacitance: ($number)-($number)$" $line -> low high]} {
        return [expr {max($low, $high)}]
    }
    if {[regexp "^ $caption capacitance: ($number)$" $line -> value]} {
        return $value
    }
    error "flow_reports: unread $caption capacitance line: $line"
}

proc flow_reports::net_load_ff {sections net} {
    set lines [section $sections "report_net $net"]
    if {[lsearch -exact $lines "Net $net"] < 0} {
        error "flow_reports: report_net is not of net $net"
    }
    set found [dict create]
    foreach caption {Pin Wire Total} {
        set rows [lsearch -all -inline -glob $lines " $caption capacitance:*"]
        if {[llength $rows] != 1} {
            error "flow_reports: [llength $rows] $caption capacitance lines for $net, expected 1"
        }
        dict set found $caption [capacitance_max [lindex $rows 0] $caption]
    }
    set total [dict get $found Total]
    if {abs([dict get $found Pin] + [dict get $found Wire] - $total) > 0.0015} {
        error "flow_reports: pin and wire capacitance of $net do not add up to $total"
    }
    return [expr {double($total)}]
}

# CLOCK TREE
# Rising edge to the flops' clock pins at one corner: the min and max rows
# of report_clock_latency, which must bound the network rows above them.
proc flow_reports::clock_latency_ps {sections corner} {
    set lines [section $sections report_clock_latency]
    set start [lsearch -exact $lines "Corner: $corner"]
    if {$start < 0} {
        error "flow_reports: no clock latency at corner $corner"
    }
    set number {-?[0-9]+(?:\.[0-9]+)?}
    set block {}
    set rising 0
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[string match "Corner: *" $line]} {
            break
        }
        if {[regexp {^(rise|fall) -> (rise|fall)$} [string trim $line] -> from to]} {
            set rising [expr {$from eq "rise" && $to eq "rise"}]
            continue
        }
        if {$rising} {
            lappend block $line
        }
    }
    if {![llength $block]} {
        error "flow_reports: no rise to rise latency at corner $corner"
    }
    set network {}
    foreach line $block {
        if {[regexp "^\\s*($number)\\s+network latency " $line -> value]} {
            lappend network $value
        }
        if {[regexp "^\\s*($number)\\s+($number) latency$" $line -> low high]} {
            if {$low > $high || $low < 0} {
                error "flow_reports: clock latency at $corner reads min $low above max $high"
            }
            if {[llength $network] != 2 || [tcl::mathfunc::min {*}$network] != $low
                    || [tcl::mathfunc::max {*}$network] != $high} {
                error "flow_reports: clock latency at $corner does not match its network rows"
            }
            return [list [expr {double($low)}] [expr {double($high)}]]
        }
    }
    error "flow_reports: no latency row at corner $corner"
}

# GATE-LEVEL SIMULATION
# A figure that the testbench prints as 'name = integer', exactly once.
proc flow_reports::bench_count {lines name} {
    set found [lsearch -all -inline -regexp $lines "^$name = "]
    if {[llength $found] != 1} {
        error "flow_reports: [llength $found] $name lines, expected 1"
    }
    if {![regexp "^$name = (\[0-9\]+)$" [lindex $found 0] -> count]} {
        error "flow_reports: unread line: [lindex $found 0]"
    }
    return $count
}

# The first line at which two output traces differ, or 0 if they are the
# same. An empty trace fails.
proc flow_reports::trace_mismatch {reference lines} {
    set reference [lsearch -all -inline -not -exact $reference ""]
    set lines [lsearch -all -inline -not -exact $lines ""]
    if {[llength $reference] == 0 || [llength $lines] == 0} {
        error "flow_reports: an empty output trace"
    }
    set count [expr {max([llength $reference], [llength $lines])}]
    for {set i 0} {$i < $count} {incr i} {
        if {[lindex $reference $i] ne [lindex $lines $i]} {
            return [expr {$i + 1}]
        }
    }
    return 0
}
