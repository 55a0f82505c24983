package require Tcl 8.6

namespace eval fine_merge {
    variable source_cell dco_fine_unit

    # Instance parameters of a FinFET that grow with the count. The eo set
    # sizes the source and drain overlap to the substrate, the ej set the
    # junctions, and as, ad, ps and pd are the usual names.
    variable device_scaled {nfin as ad ps pd aseo adeo pseo pdeo asej adej psej pdej}
    variable device_kept {l nf m}
}

proc fine_merge::cell_name {count} {
    return dco_fine_x$count
}

# PARSING
# Continuation lines are joined first. A brace group is one token, so an
# expression may hold spaces.
proc fine_merge::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trimright $line "\r "]
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "fine_merge: continuation with no line before it: '$line'"
            }
            lset lines end "[lindex $lines end] [string trim [string range $line 1 end]]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc fine_merge::tokens {line} {
    set result [regexp -all -inline {[^\s=\{]+=\{[^\}]*\}|\{[^\}]*\}|[^\s\{]+} $line]
    if {[regsub -all {\s+} [join $result ""] ""] ne [regsub -all {\s+} $line ""]} {
        error "fine_merge: cannot split '$line'"
    }
    foreach token $result {
        if {[string match "=*" $token] || [string match "*=" $token]} {
            error "fine_merge: loose '=' in '$line'"
        }
    }
    return $result
}

# A value times count, or over count. A plain integer stays an integer, and
# anything else becomes an expression.
proc fine_merge::scaled {value count {operator *}} {
    if {$operator eq "*" && [string is integer -strict $value]} {
        return [expr {$value * $count}]
    }
    set inner [expr {[string match "\{*\}" $value] ? [string range $value 1 end-1] : $value}]
    if {[string trim $inner] eq {}} {
        error "fine_merge: empty value"
    }
    return "\{([string trim $inner])$operator$count\}"
}

proc fine_merge::split_parameter {token line} {
    if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(.+)$} $token -> name value]} {
        error "fine_merge: '$token' is not a parameter in '$line'"
    }
    return [list [string tolower $name] $value]
}

# LINES
# Capacitor and resistor lines: name, two nodes, value and at most m.
proc fine_merge::passive {tokens count line} {
    set tokens [lassign $tokens name plus minus value]
    if {$value eq {} || [string match "*=*" $value]} {
        error "fine_merge: no value on '$line'"
    }
    set operator [expr {[string match -nocase c* $name] ? "*" : "/"}]
    set result [list $name $plus $minus [scaled $value $count $operator]]
    foreach token $tokens {
        lassign [split_parameter $token $line] parameter setting
        if {$parameter ne "m"} {
            error "fine_merge: cannot scale parameter '$parameter' on '$line'"
        }
        lappend result $token
    }
    return [join $result " "]
}

# FinFET lines: name, nodes, model, then parameters. nfin must be there.
proc fine_merge::device {tokens count line} {
    variable device_scaled
    variable device_kept
    set first [lsearch -glob $tokens *=*]
    if {$first < 0} {
        error "fine_merge: no instance parameters on '$line'"
    }
    set positional [lrange $tokens 0 $first-1]
    if {[llength $positional] < 5 || [llength $positional] > 6} {
        error "fine_merge: expected name, 3 or 4 nodes and a model on '$line'"
    }
    set result $positional
    set fins 0
    foreach token [lrange $tokens $first end] {
        lassign [split_parameter $token $line] parameter value
        if {$parameter in $device_scaled} {
            lappend result "[lindex [split $token =] 0]=[scaled $value $count]"
            if {$parameter eq "nfin"} {
                incr fins
            }
        } elseif {$parameter in $device_kept} {
            lappend result $token
        } else {
            error "fine_merge: cannot scale instance parameter '$parameter' on '$line'"
        }
    }
    if {$fins != 1} {
        error "fine_merge: no single nfin on '$line'"
    }
    return [join $result " "]
}

# CELLS
# The body of the unit's .subckt as one cell of count units in parallel on
# one control line.
proc fine_merge::cell {text count} {
    variable source_cell
    if {![string is integer -strict $count] || $count < 2} {
        error "fine_merge: count '$count' must be an integer of at least 2"
    }
    set state before
    set body {}
    foreach line [logical_lines $text] {
        set trimmed [string trim $line]
        if {$trimmed eq {} || [string index $trimmed 0] eq "*"} {
            continue
        }
        set tokens [tokens $trimmed]
        set keyword [string tolower [lindex $tokens 0]]
        switch -glob -- $state,$keyword {
            before,.subckt {
                if {[lindex $tokens 1] ne $source_cell} {
                    error "fine_merge: expected .subckt $source_cell, found '$trimmed'"
                }
                lappend body ".subckt [cell_name $count] [join [lrange $tokens 2 end] { }]"
                set state inside
            }
            inside,.ends {
                if {[llength $tokens] > 1 && [lindex $tokens 1] ne $source_cell} {
                    error "fine_merge: '$trimmed' does not close $source_cell"
                }
                lappend body ".ends [cell_name $count]"
                set state after
            }
            inside,c* - inside,r* {
                lappend body [passive $tokens $count $trimmed]
            }
            inside,n* {
                lappend body [device $tokens $count $trimmed]
            }
            default {
                error "fine_merge: line not understood: '$trimmed'"
            }
        }
    }
    if {$state ne "after"} {
        error "fine_merge: no whole .subckt $source_cell"
    }
    return [join $body \n]
}

proc fine_merge::write {source target counts} {
    set in [open $source]
    set text [read $in]
    close $in
    set cells [lmap count $counts {cell $text $count}]
    set lines [list "* Generated by scripts/fine_merge.tcl from $source. Do not edit."]
    foreach count $counts body $cells {
        lappend lines "* $count units of $fine_merge::source_cell in parallel" $body ""
    }
    set draft $target.[pid]
    set out [open $draft w]
    puts -nonewline $out [join $lines \n]
    close $out
    file rename -force $draft $target
}

# COMPARISON
# Tcl reads nan and inf as doubles.
proc fine_merge::finite {value} {
    expr {[string is double -strict $value] && ![regexp -nocase {nan|inf} $value]}
}

# Frequency of the merged deck against the unit-by-unit deck, in ppm.
proc fine_merge::frequency_ppm {f_units f_merged} {
    foreach f [list $f_units $f_merged] {
        if {![finite $f] || $f <= 0} {
            error "fine_merge: '$f' is not a frequency"
        }
    }
    expr {($f_merged - $f_units) / $f_units * 1e6}
}

# Largest time between an edge of one deck inside the window and the
# nearest edge of the other, in ps. Every edge must have a partner within a
# quarter of its period, so a missing or extra edge fails.
proc fine_merge::edge_offset_ps {edges_units edges_merged t_start t_stop} {
    foreach edges [list $edges_units $edges_merged] {
        foreach t $edges {
            if {![finite $t]} {
                error "fine_merge: edge time '$t' is not a number"
            }
        }
        if {[lsort -real $edges] ne $edges} {
            error "fine_merge: edge times out of order"
        }
    }
    set inside [measure::within $edges_units $t_start $t_stop]
    set others [measure::within $edges_merged $t_start $t_stop]
    if {[llength $inside] < 2 || [llength $others] < 2} {
        error "fine_merge: fewer than two edges of each deck between $t_start and $t_stop"
    }
    set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    set largest 0.0
    foreach pair [list [list $inside $edges_merged] [list $others $edges_units]] {
        lassign $pair edges partners
        foreach t $edges {
            set nearest Inf
            foreach u $partners {
                set nearest [expr {min($nearest, abs($u - $t))}]
            }
            if {$nearest > $period / 4} {
                error "fine_merge: the edge at $t s has no partner in the other deck"
            }
            set largest [expr {max($largest, $nearest)}]
        }
    }
    expr {$largest * 1e12}
}

# COMMAND LINE
# tclsh scripts/fine_merge.tcl SOURCE TARGET COUNT...
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/fine_merge.tcl SOURCE TARGET COUNT..."
        exit 2
    }
    set counts [lrange $argv 2 end]
    if {[catch {fine_merge::write [lindex $argv 0] [lindex $argv 1] $counts} message]} {
        puts stderr $message
        exit 1
    }
}
