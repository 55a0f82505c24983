#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
file mkdir $dir
set in [open [file join $root benches dco_spread.sp]]
set lines [split [read $in] \n]
close $in
set deck [file join $dir dco_spread.sp]
spice::write $deck [join [list [lindex $lines 0] [spice::preamble $root {dco}] {*}[lrange $lines 1 end]] \n]
set log [spice::run $dir $deck]
set figures [spice::values $log {f_cmin_ghz power_mw}]
dict for {name value} $figures {
    puts "$name = $value"
}
