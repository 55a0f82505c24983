package require Tcl 8.6

namespace eval spice {}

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

# A run in the background: ngspice writes its exit status beside the log.
# Runs start side by side in one folder, so .spiceinit is replaced by a
# rename and never seen half written.
proc spice::start {folder deck} {
    set init [file join $folder .spiceinit]
    set draft $init.[pid]
    write $draft [join [list \
        "set num_threads=1" \
        "osdi [env PDK_ROOT]/asap7/models/osdi/bsimcmg.osdi"] \n]
    file rename -force $draft $init
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set status [file join $folder $name.status]
    file delete -force $status
    exec sh -c "cd '$folder' && { ngspice -b '[file tail $deck]' > '$log' 2>&1; echo \$? > '$status'; }" &
    return [list $deck $log $status]
}

proc spice::finish {run} {
    lassign $run deck log status
    while {![file exists $status] || [file size $status] == 0} {
        after 2000
    }
    set in [open $status]
    set code [string trim [read $in]]
    close $in
    set in [open $log]
    set text [read $in]
    close $in
    foreach pattern {
        {[Tt]imestep too small} {Error[: ]} {simulation\(s\) aborted}
        {[Ff]atal} {no simulations run} {doAnalyses: TRAN: } {measure .* failed}
    } {
        if {[regexp -- "$pattern\[^\n\]*" $text line]} {
            error "spice: $deck: $line; see $log"
        }
    }
    if {$code != 0} {
        error "spice: ngspice exited with $code on $deck; see $log"
    }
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
proc spice::preamble {root parents} {
    set lines [list ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    lappend lines ".include [file join $root build kit asap7_cells.sp]"
    foreach parent $parents {
        lappend lines ".include [file join $root spice $parent.sp]"
    }
    return [join $lines \n]
}

# PACKAGE AND RETURN
# The stated network from the ideal source to the tile node and from the
# tile's vss to ground, with the supply either at vdd or ramped from 0 V over
# ramp seconds. Each tile node carries 1 pF of grid capacitance, an estimate:
# without it the tile nodes are set by the inductors alone, and a step in
# current has no finite solution.
proc spice::package_lines {{ramp {}}} {
    set source [expr {$ramp eq {} ? "{vdd}" : "pwl(0 0 $ramp [env SIGNOFF_VDD])"}]
    return [list \
        "vsupply supply 0 $source" \
        "rpackage supply package {0.05*res_scale}" \
        "lpackage package tile {50p}" \
        "rreturn vss package_return {0.05*res_scale}" \
        "lreturn package_return 0 {50p}" \
        "ctile tile 0 {1p*cap_scale}" \
        "ctile_return vss 0 {1p*cap_scale}"]
}
