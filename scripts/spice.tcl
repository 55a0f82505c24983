package require Tcl 8.6

namespace eval spice {
    # The loop bench's transistor run is the longest run of the sign-off, so
    # every other bench's ngspice runs at a lower priority and yields a core
    # to it. The loop bench sets 0.
    variable niceness 10
}

proc spice::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "spice: environment variable $name is not set"
    }
    return $::env($name)
}

proc spice::write {path text} {
    set out [open $path w]
    puts $out $text
    close $out
}

# Runs one deck in its folder and returns the log. A run that stops early
# can still exit 0, so the log is searched for the usual failure lines.
proc spice::run {folder deck} {
    finish [start $folder $deck]
}

# A run in the background: ngspice writes its exit status beside the log,
# and the shell's times its CPU. Runs start side by side in one folder, so
# .spiceinit is replaced by a rename and never seen half written.
proc spice::start {folder deck} {
    init_file $folder
    background $folder $deck
}

# The shell's times after ngspice gives the CPU of the run itself, which
# ngspice's own analysis time (wall time) does not on a loaded machine.
proc spice::background {folder deck} {
    variable niceness
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set status [file join $folder $name.status]
    file delete -force $status [file join $folder $name.cpu]
    exec sh -c "cd '$folder' && { nice -n $niceness ngspice -b '[file tail $deck]' > '$log' 2>&1; code=\$?; times > '$name.cpu'; echo \$code > '$status'; }" &
    return [list $deck $log $status]
}

# CPU seconds (user and system) of a finished run, from the shell's times:
# its second line holds the children's.
proc spice::cpu_seconds {run} {
    lassign $run deck log status
    set path [file rootname $log].cpu
    if {![file readable $path]} {
        error "spice: no CPU time at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return [times_seconds $text $path]
}

# The children's line of the two that times prints, where they are the last
# two lines of a text, in seconds.
proc spice::times_seconds {text what} {
    set lines [lrange [lmap line [split $text \n] {expr {[string trim $line] eq "" ? [continue] : [string trim $line]}}] end-1 end]
    set pattern {^(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s$}
    if {[llength $lines] != 2 || ![regexp $pattern [lindex $lines 0]]
            || ![regexp $pattern [lindex $lines 1] -> user_m user_s system_m system_s]} {
        error "spice: CPU time in $what not understood"
    }
    expr {60 * $user_m + $user_s + 60 * $system_m + $system_s}
}

proc spice::init_file {folder} {
    set init [file join $folder .spiceinit]
    set draft $init.[pid]
    write $draft [join [list \
        "set num_threads=1" \
        "osdi [env PDK_ROOT]/asap7/models/osdi/bsimcmg.osdi"] \n]
    file rename -force $draft $init
}

# The wait goes through the event loop, so that open sessions are read
# meanwhile.
proc spice::finish {run} {
    lassign $run deck log status
    while {![file exists $status] || [file size $status] == 0} {
        after 2000 [list set ::spice::tick 1]
        vwait ::spice::tick
    }
    set in [open $status]
    set code [string trim [read $in]]
    close $in
    set in [open $log]
    set text [read $in]
    close $in
    check_log $deck $text $log
    if {$code != 0} {
        error "spice: ngspice exited with $code on $deck; see $log"
    }
    return $text
}

proc spice::check_log {deck text log} {
    foreach pattern {
        {[Tt]imestep too small} {Error[: ]} {simulation\(s\) aborted}
        {[Ff]atal} {no simulations run} {doAnalyses: TRAN: } {measure .* failed}
    } {
        if {[regexp -- "$pattern\[^\n\]*" $text line]} {
            error "spice: $deck: $line; see $log"
        }
    }
}

# INTERACTIVE RUNS
# ngspice reads commands on a pipe, so that a bench can pause a transient,
# read what it has written so far and alter sources before it resumes. Each
# batch of commands ends with an echoed marker, and the output is read up to
# it. Every session's output is read from the event loop as it comes, since
# a full pipe would stall that run while the bench waits on another.
namespace eval spice {
    variable sessions 0
}

proc spice::open_session {folder deck} {
    variable sessions
    init_file $folder
    set id [incr sessions]
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    variable niceness
    set script "cd '$folder' && nice -n $niceness ngspice -p '[file tail $deck]' 2>&1; times"
    set channel [open |[list sh -c $script] r+]
    fconfigure $channel -buffering line -blocking 0
    set ::spice::output($id) {}
    set ::spice::marks($id) 0
    set ::spice::ended($id) 0
    set out [open $log w]
    fconfigure $out -buffering line
    fileevent $channel readable [list spice::session_read $id $channel $out]
    set session [dict create id $id channel $channel deck $deck log $log out $out sent 0]
    return [send $session "set noaskquit\nset wr_singlescale\nset wr_vecnames"]
}

proc spice::session_read {id channel out} {
    while {[gets $channel line] >= 0} {
        puts $out $line
        if {$line eq "@@done"} {
            incr ::spice::marks($id)
        } else {
            append ::spice::output($id) $line \n
        }
    }
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ::spice::ended($id) 1
        incr ::spice::marks($id)
    }
}

# Sends commands without waiting. Returns the session, with the count of
# markers that a wait must see.
proc spice::send {session commands} {
    set channel [dict get $session channel]
    foreach command [split $commands \n] {
        puts $channel $command
    }
    puts $channel "echo @@done"
    flush $channel
    dict incr session sent
    return $session
}

# Waits until every batch sent so far has run, then returns the output since
# the last wait and fails on the usual failure lines.
proc spice::wait {session} {
    set id [dict get $session id]
    while {$::spice::marks($id) < [dict get $session sent]} {
        vwait ::spice::marks($id)
        if {$::spice::ended($id)} {
            break
        }
    }
    set text $::spice::output($id)
    set ::spice::output($id) {}
    check_log [dict get $session deck] $text [dict get $session log]
    if {$::spice::ended($id)} {
        error "spice: ngspice ended early on [dict get $session deck]; see [dict get $session log]"
    }
    return $text
}

proc spice::close_session {session} {
    set channel [dict get $session channel]
    puts $channel quit
    catch {flush $channel}
    set id [dict get $session id]
    while {!$::spice::ended($id)} {
        vwait ::spice::marks($id)
    }
    catch {close $channel}
    close [dict get $session out]
    set in [open [dict get $session log]]
    set text [read $in]
    close $in
    return $text
}

# Values echoed as "name = number" in a log. Every name asked for must be there.
proc spice::values {text names} {
    set result {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $text -> value]
            || ![string is double -strict $value]} {
            error "spice: no value for $name in the log"
        }
        dict set result $name $value
    }
    return $result
}

# Header and cell netlist from signoff, then the kit cells and the parents.
# The dco takes its fine elements either merged or unit by unit. A deck
# that draws mismatch must take units, since a merged device has one draw
# for the units it stands for.
proc spice::preamble {root parents {fine units}} {
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    lappend lines ".include [file join $root build kit asap7_cells.sp]"
    foreach parent $parents {
        if {$parent eq "dco"} {
            lappend lines ".include [fine_cells $root $fine]"
        }
        lappend lines ".include [file join $root spice $parent.sp]"
    }
    return [join $lines \n]
}

# The merged cells are generated from the unit's xschem netlist, so signoff's
# netlist must hold that same file. Where it gives another unit (a layout,
# say), the merged cells would not follow it.
proc spice::fine_cells {root fine} {
    switch -- $fine {
        merged {
            set path [file join $root build fine dco_fine_merged.sp]
            if {![file exists $path]} {
                error "spice: no merged fine cells at $path (make all builds them)"
            }
            set unit [file normalize [file join $root build netlist dco_fine_unit.sp]]
            set netlist [env SIGNOFF_NETLIST]
            if {[catch {open $netlist} in]} {
                error "spice: cannot read the cell netlist $netlist"
            }
            set included [regexp -all -inline -line {^\.include\s+"?([^"\s]+)"?\s*$} [read $in]]
            close $in
            if {$unit ni [lmap {line file} $included {file normalize $file}]} {
                error "spice: $netlist does not include $unit, from which the merged fine cells are made"
            }
            return $path
        }
        units {
            return [file join $root spice dco_fine_units.sp]
        }
        default {
            error "spice: fine cells must be merged or units, not '$fine'"
        }
    }
}

# PACKAGE AND RETURN
# The stated network from the ideal source to the tile node and from the
# tile's vss to ground, with the supply either at vdd or ramped from 0 V over
# ramp seconds. Each tile node carries 1 pF of grid capacitance, an estimate:
# without it the tile nodes are set by the inductors alone, and a step in
# current has no finite solution.
proc spice::package_lines {{ramp {}} {ripple 0}} {
    if {$ramp ne {}} {
        set source "pwl(0 0 $ramp [env SIGNOFF_VDD])"
    } elseif {$ripple != 0} {
        set source "sin([env SIGNOFF_VDD] $ripple 250e6)"
    } else {
        set source "{vdd}"
    }
    return [list \
        "vsupply supply 0 $source" \
        "rpackage supply package {0.05*res_scale}" \
        "lpackage package tile {50p}" \
        "rreturn vss package_return {0.05*res_scale}" \
        "lreturn package_return 0 {50p}" \
        "ctile tile 0 {1p*cap_scale}" \
        "ctile_return vss 0 {1p*cap_scale}"]
}

# DCO SUPPLY
# vdd_dco has a bump of its own beside the tile node's, so the logic's
# 250 MHz charge does not drop across the ring's share of the package. The
# return stays shared, and its drop still reaches the ring. The other blocks
# take vdd from the tile node.
proc spice::dco_grid_lines {} {
    return [list \
        "rpackage_dco supply package_dco {0.05*res_scale}" \
        "lpackage_dco package_dco tile_dco {50p}" \
        "ctile_dco tile_dco 0 {1p*cap_scale}" \
        "rgrid tile grid {0.25*res_scale}" "vsense_pll grid vdd 0" \
        "rgrid_dco tile_dco grid_dco {0.25*res_scale}" "vsense_dco grid_dco vdd_dco 0"]
}
