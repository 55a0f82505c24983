#!/usr/bin/env tclsh
# Closed loop on transistors at one corner: preset search, phase run, lock run.

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
set corner [spice::env SIGNOFF_CORNER]
file mkdir $dir

# LOOP SETTINGS
set ratio 20
set f_ref 250e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {$ratio * $f_ref}]
set phase_error 60e-12                ;# div leads the reference at the first sample
set coarse_bits 9
set lock_cycles 64                    ;# reference cycles of closed loop in the lock run
set window_cycles 16                  ;# the last cycles, for frequency, power and spur
set ring_ic {xdco.n1 0.0 xdco.n2 0.7 xdco.n3 0.0}

proc bits {value count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

proc fine_lines {fine} {
    set therm {}
    for {set k 0} {$k < 7} {incr k} {
        lappend therm [expr {($fine >> 3) > $k}]
    }
    return [list $therm [bits [expr {$fine & 7}] 3]]
}

proc ic_line {pairs scale} {
    set items {}
    foreach {node level} $pairs {
        lappend items "v($node)=[expr {$level / 0.7 * $scale}]"
    }
    return ".ic [join $items { }]"
}

# DCO SEARCH
# Binary search of the coarse code at fine 32 on the DCO and its buffer, then
# two fine codes in the chosen band give the fine step and the preset.
set code_sources {}
for {set k 0} {$k < $coarse_bits} {incr k} {
    lappend code_sources "vcoarse$k coarse_$k 0 0"
}
lassign [fine_lines 32] therm binary
for {set k 0} {$k < 7} {incr k} {
    lappend code_sources "vtherm$k fine_therm_$k 0 [expr {[lindex $therm $k] * $vdd}]"
}
for {set k 0} {$k < 3} {incr k} {
    lappend code_sources "vbin$k fine_bin_$k 0 [expr {[lindex $binary $k] * $vdd}]"
}
set coarse_ports {}
for {set k 0} {$k < $coarse_bits} {incr k} { lappend coarse_ports coarse_$k }
set fine_ports {}
for {set k 0} {$k < 7} {incr k} { lappend fine_ports fine_therm_$k }
for {set k 0} {$k < 3} {incr k} { lappend fine_ports fine_bin_$k }

set search_control {
let code = 0
let bit = 2^(coarse_bits - 1)
while bit >= 1
  let trial = code + bit
  SET_COARSE
  tran 0.5p 7n
  meas tran t_first when v(clk_out)=half rise=6
  meas tran t_last when v(clk_out)=half rise=26
  let frequency = 20/(t_last - t_first)
  echo search trial = $&trial frequency = $&frequency
  if frequency >= target
    let code = trial
  end
  let bit = floor(bit/2)
end
let trial = code
SET_COARSE
SET_FINE 16
tran 0.5p 7n
meas tran t_first when v(clk_out)=half rise=6
meas tran t_last when v(clk_out)=half rise=26
let f_low_code = 20/(t_last - t_first)
SET_FINE 48
tran 0.5p 7n
meas tran t_first when v(clk_out)=half rise=6
meas tran t_last when v(clk_out)=half rise=26
let f_high_code = 20/(t_last - t_first)
echo band = $&code
echo f_fine16 = $&f_low_code
echo f_fine48 = $&f_high_code
}
set set_coarse {}
for {set k 0} {$k < $coarse_bits} {incr k} {
    append set_coarse "let level = vdd_level*(floor(trial/2^$k) - 2*floor(trial/2^[expr {$k + 1}]))\nalter vcoarse$k = level\n"
}
proc set_fine_lines {fine vdd} {
    lassign [fine_lines $fine] therm binary
    set text ""
    for {set k 0} {$k < 7} {incr k} {
        append text "alter vtherm$k = [expr {[lindex $therm $k] * $vdd}]\n"
    }
    for {set k 0} {$k < 3} {incr k} {
        append text "alter vbin$k = [expr {[lindex $binary $k] * $vdd}]\n"
    }
    return $text
}
set control [string map [list SET_COARSE $set_coarse \
    "SET_FINE 16" [set_fine_lines 16 $vdd] "SET_FINE 48" [set_fine_lines 48 $vdd]] $search_control]

spice::write [file join $dir dco_search.sp] [join [list \
    "dco preset search" \
    [spice::preamble $root {dco}] \
    "vdd_dco vdd_dco 0 {vdd}" \
    "vdd vdd 0 {vdd}" \
    {*}$code_sources \
    "xdco ring_out $coarse_ports $fine_ports vdd_dco vdd 0 dco" \
    "xbuffer ring_out clk_out div_out vdd 0 dco_buffer" \
    "cclk clk_out 0 {20f*cap_scale*wire_scale}" \
    "xdiv2 div_out q vdd 0 div2_tspc" \
    "cdiv div_out 0 {1f*cap_scale*wire_scale}" \
    "cq q 0 {2f*cap_scale*wire_scale}" \
    [ic_line $ring_ic $vdd] \
    ".options method=trap" \
    ".control" \
    "set noaskquit" \
    "let coarse_bits = $coarse_bits" \
    "let vdd_level = $vdd" \
    "let half = [expr {$vdd / 2}]" \
    "let target = $f_target" \
    $control \
    ".endc" \
    ".end"] \n]

set log [spice::run $dir [file join $dir dco_search.sp]]
set found [spice::values $log {band f_fine16 f_fine48}]
set band [expr {int([dict get $found band])}]
set f16 [dict get $found f_fine16]
set f48 [dict get $found f_fine48]
set fine_step [expr {($f16 - $f48) / 32.0}]
if {$fine_step <= 0} {
    error "loop: fine step at band $band is not positive ($f16 Hz at fine 16, $f48 Hz at fine 48)"
}
set fine [expr {int(round(16 + ($f16 - $f_target) / $fine_step))}]
if {$fine < 4 || $fine > 59} {
    error "loop: band $band needs fine code $fine for $f_target Hz, outside 4 to 59"
}
puts "preset_band = $band"
puts "preset_fine = $fine"
puts "fine_step_mhz = [format %.4f [expr {$fine_step / 1e6}]]"

# CLOSED-LOOP DECK
# Reference edges and register writes are listed edge by edge, so that the
# reference can take one phase jump while the loop is still in bypass.
set t_first 1e-9
set edge_ratio 3
set edge_coarse 4
set edge_fine 5
set edge_jump 7
set edge_lock 9
set edge_time 20e-12

proc ref_edge {k jump} {
    global t_first t_ref edge_jump
    expr {$t_first + $k * $t_ref + ($k >= $edge_jump ? $jump : 0.0)}
}

proc pwl_source {name node points} {
    set text "v$name ${name}_source 0 pwl("
    append text [join [lmap {t v} $points {format "%.6e %.4f" $t $v}] " "]
    append text ")\nr$name ${name}_source $node 1k"
    return $text
}

proc ref_points {cycles jump} {
    global vdd t_ref edge_time
    set points [list 0 0]
    for {set k 0} {$k < $cycles} {incr k} {
        set t [ref_edge $k $jump]
        lappend points $t 0 [expr {$t + 1.5 * $edge_time}] $vdd
        set t_fall [expr {$t + $t_ref / 2}]
        lappend points $t_fall $vdd [expr {$t_fall + 1.5 * $edge_time}] 0
    }
    return $points
}

# A register write is held from the falling edge before its rising edge to
# the falling edge after it.
proc write_points {writes bit cycles jump} {
    global vdd t_ref edge_time
    set level 0
    set points [list 0 0]
    for {set k 1} {$k < $cycles} {incr k} {
        set value [expr {[dict exists $writes $k] ? (([dict get $writes $k] >> $bit) & 1) : 0}]
        if {$value != $level} {
            set t [expr {[ref_edge $k $jump] - $t_ref / 2}]
            lappend points $t [expr {$level * $vdd}] [expr {$t + $edge_time}] [expr {$value * $vdd}]
            set level $value
        }
    }
    return $points
}

proc pll_deck {path cycles jump t_stop saves} {
    global root vdd t_first t_ref edge_time ring_ic band fine ratio
    global edge_ratio edge_coarse edge_fine edge_lock
    set address [dict create $edge_ratio 1 $edge_coarse 2 $edge_fine 3 $edge_lock 0]
    set data [dict create $edge_ratio $ratio $edge_coarse $band $edge_fine $fine $edge_lock 1]
    set enable [dict create $edge_ratio 1 $edge_coarse 1 $edge_fine 1 $edge_lock 1]

    set lines [list "dhara-tile closed loop" [spice::preamble $root {dco tdc divider logic_cosim pll_top}]]

    # SUPPLIES THROUGH THE GRID
    lappend lines "vsupply supply 0 {vdd}" \
        "rgrid supply grid {0.25*res_scale}" "vsense_pll grid vdd 0" \
        "rgrid_dco supply grid_dco {0.25*res_scale}" "vsense_dco grid_dco vdd_dco 0"

    # REFERENCE, RESET AND REGISTER PORT
    lappend lines [pwl_source ref ref_in [ref_points $cycles $jump]]
    set release [expr {$t_first + $t_ref / 2}]
    lappend lines [pwl_source rst_n rst_n [list 0 0 $release 0 [expr {$release + $edge_time}] $vdd]]
    lappend lines [pwl_source reg_we reg_we [write_points $enable 0 $cycles $jump]]
    set port_nets {}
    for {set k 0} {$k < 4} {incr k} {
        lappend lines [pwl_source reg_addr_$k reg_addr_$k [write_points $address $k $cycles $jump]]
        lappend port_nets reg_addr_$k
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend lines [pwl_source reg_wdata_$k reg_wdata_$k [write_points $data $k $cycles $jump]]
        lappend port_nets reg_wdata_$k
    }

    # PLL AND ITS LOAD
    lappend lines "xtop ref_in clk_out vdd vdd_dco 0 rst_n reg_we $port_nets locked reg_error pll_top" \
        "croot clk_out 0 {10f*cap_scale}" \
        [ic_line [string map {xdco. xtop.xdco.} $ring_ic] $vdd] \
        ".options method=trap" \
        ".tran 0.5p $t_stop 0 1p" \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saves { }]" \
        "run" \
        "rusage cputime" \
        "wrdata waves.txt [join $saves { }]" \
        ".endc" \
        ".end"
    spice::write $path [join $lines \n]
}

# The d_cosim image is named relative to the run folder.
file copy -force [file join $root build logic dhara_cosim.vvp] [file join $dir dhara_cosim.vvp]

set tdc_nets {}
for {set k 0} {$k < 16} {incr k} {
    lappend tdc_nets xtop.tdc_code_$k
}

# PHASE RUN
# Bypass only: where the div edges fall against the reference at the edge
# on which the loop closes.
set phase_stop [expr {[ref_edge [expr {$edge_lock + 1}] 0.0] + 0.5e-9}]
pll_deck [file join $dir phase.sp] [expr {$edge_lock + 3}] 0.0 $phase_stop {v(xtop.ref_clk) v(xtop.div)}
spice::run $dir [file join $dir phase.sp]
set waves [measure::read_table [file join $dir waves.txt]]
set times [measure::column $waves time]
set half [expr {$vdd / 2}]
set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
set div_edges [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise]
set t_close [lindex [measure::within $ref_edges [expr {[ref_edge $edge_lock 0.0] - 0.5e-9}] [expr {[ref_edge $edge_lock 0.0] + 1e-9}]] 0]
if {$t_close eq ""} {
    error "loop: no reference edge at the closing edge in the phase run"
}
set jump {}
foreach t_div $div_edges {
    set candidate [expr {$t_div + $phase_error - $t_close}]
    if {$candidate >= -1.5e-9 && $candidate < 2.5e-9} {
        set jump $candidate
    }
}
if {$jump eq ""} {
    error "loop: no div edge within reach of the closing reference edge"
}
puts "reference_jump_ps = [format %.2f [expr {$jump * 1e12}]]"

# LOCK RUN
set cycles [expr {$edge_lock + $lock_cycles + 2}]
set t_stop [expr {[ref_edge [expr {$edge_lock + $lock_cycles}] $jump] + 0.2e-9}]
set saves [list v(clk_out) v(xtop.ref_clk) v(xtop.div) v(locked) v(vdd) v(vdd_dco) i(vsense_pll) i(vsense_dco) {*}[lmap n $tdc_nets {format v(%s) $n}]]
pll_deck [file join $dir lock.sp] $cycles $jump $t_stop $saves
set start [clock seconds]
set log [spice::run $dir [file join $dir lock.sp]]
puts "lock_run_wall_s = [expr {[clock seconds] - $start}]"
if {[regexp {[Tt]otal [Cc][Pp][Uu] time[^=]*=\s*([0-9.eE+-]+)} $log -> cpu]} {
    puts "lock_run_cpu_s = $cpu"
}

# FIGURES
set waves [measure::read_table [file join $dir waves.txt]]
set times [measure::column $waves time]
set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
set div_edges [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise]
set t_loop [lindex [measure::within $ref_edges [expr {[ref_edge $edge_lock $jump] - 0.5e-9}] [expr {[ref_edge $edge_lock $jump] + 1e-9}]] 0]
set first_div [lindex [measure::within $div_edges [expr {$t_loop - 2e-9}] [expr {$t_loop + 2e-9}]] 0]
puts "phase_error_start_ps = [format %.2f [expr {($t_loop - $first_div) * 1e12}]]"

# Retimed codes, read just before each rising reference edge.
set codes {}
set tap_columns [lmap n $tdc_nets {measure::column $waves v($n)}]
foreach t_edge [measure::within $ref_edges [expr {$t_loop + 1e-9}] $t_stop] {
    set index [lsearch -sorted -real -bisect $times [expr {$t_edge - 50e-12}]]
    lappend codes [measure::tdc_code [lmap column $tap_columns {lindex $column $index}] $vdd]
}
if {[llength $codes] < $lock_cycles - 2} {
    error "loop: only [llength $codes] reference cycles after the loop closed"
}
puts "codes after closing: $codes"
set final_code [lindex $codes end]
set settled [measure::settled_index $codes]
set t_window [expr {$t_stop - $window_cycles * $t_ref}]
set decision [measure::lock_decision $times [measure::column $waves v(locked)] $vdd $final_code $t_window]
puts "lock decision: [dict get $decision reason]"
puts "locked = [dict get $decision locked]"
if {[dict get $decision asserted] ne ""} {
    puts "lock_asserted_ns = [format %.1f [expr {([dict get $decision asserted] - $t_loop) * 1e9}]]"
}
if {$settled >= 0} {
    puts "settle_ns = [format %.1f [expr {($settled + 1) * $t_ref * 1e9}]]"
} else {
    puts "phase error never settled within one code of the centre"
}
puts "final_code = $final_code"

set clock [measure::column $waves v(clk_out)]
set f_mean [measure::mean_frequency $times $clock $half $t_window $t_stop]
puts "frequency_ghz = [format %.6f [expr {$f_mean / 1e9}]]"
puts "freq_error_ppm = [format %.2f [expr {abs([measure::ppm $f_mean $f_target])}]]"

set power [expr {[measure::mean_power $times [measure::column $waves v(vdd)] [measure::column $waves i(vsense_pll)] $t_window $t_stop]
               + [measure::mean_power $times [measure::column $waves v(vdd_dco)] [measure::column $waves i(vsense_dco)] $t_window $t_stop]}]
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "spur_dbc = [format %.2f [measure::spur_dbc $times $clock $t_window $t_stop $f_mean $f_ref 1 1e-12]]"
