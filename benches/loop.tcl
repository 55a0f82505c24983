#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
file mkdir $dir

# LOOP SETTINGS
set ratio 20
set f_ref 250e6
set t_ref [expr {1.0 / $f_ref}]
set f_target [expr {$ratio * $f_ref}]
set phase_error 60e-12                ;# div leads the reference at the first sample
set coarse_bits 9
set lock_cycles 90                    ;# closed-loop cycles of the settling run
set check_cycles 10                   ;# closed-loop cycles of the transistor run started in lock
set check_error 40e-12                ;# div leads by this much when the transistor run closes
set window_cycles 16                  ;# last cycles of a lock, for the frequency error
set ring_ic {ring_out 0 xdco.ring_1 1 xdco.ring_2 0}  ;# fractions of vdd

# Every run takes a 2.5 ps maximum step. At 1 ps the whole deck costs about
# four times as much, and at 5 ps or more trap stops it now and then with a
# time step too small.
set max_step 2.5p

# XSPICE devices cut the truncation tolerance to 1, which drives the mean
# step of the whole deck down to 1.4 ps and triples its run time. xtrtol
# restores the analog default, and the maximum step still bounds the step.
# KLU is left out because it stopped these decks with a time step too small.
set options ".options method=trap xtrtol=7"

# A run that stops with a time step too small is run once more at half the
# maximum step, and the log says so.
proc rerun_finer {deck message} {
    global dir max_step
    if {![string match "*imestep too small*" $message]} {
        error $message
    }
    set in [open $deck]
    set text [read $in]
    close $in
    set finer [expr {[string trimright $max_step p] / 2.0}]p
    if {![regsub -all " 0 $max_step uic" $text " 0 $finer uic" text]} {
        error $message
    }
    spice::write $deck $text
    puts "note: [file tail $deck] stopped with a time step too small, run again at a $finer maximum step"
    spice::run $dir $deck
}

proc run_deck {deck} {
    global dir
    if {[catch {spice::run $dir $deck} log]} {
        set log [rerun_finer $deck $log]
    }
    return $log
}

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

proc ic_line {pairs supply} {
    set items {}
    foreach {node level} $pairs {
        lappend items "v($node)=[expr {$level * $supply}]"
    }
    return ".ic [join $items { }]"
}

# DCO SEARCH
# 1/f is close to linear in the bank capacitance, so secant steps on the
# period find the band for the target, and the band and its two neighbours
# decide it. Two fine codes in that band give the fine step. div_out carries
# the clock pins of div2_tspc as a capacitor, because band 0 runs at 13 GHz
# at ff, far above the divider's range, and the search visits it. The
# supplies come through the same grid and decoupling as in pll_top, because
# the ring is starved and the grid drop alone slows it by about 2% at ss.
set coarse_ports {}
set fine_ports {}
set code_sources {}
for {set k 0} {$k < $coarse_bits} {incr k} {
    lappend coarse_ports coarse_$k
    lappend code_sources "vcoarse$k coarse_${k}_source 0 0" "rcoarse$k coarse_${k}_source coarse_$k 1k"
}
foreach {group count} {fine_therm 7 fine_bin 3} {
    for {set k 0} {$k < $count} {incr k} {
        lappend fine_ports ${group}_$k
        lappend code_sources "v${group}$k ${group}_${k}_source 0 0" "r${group}$k ${group}_${k}_source ${group}_$k 1k"
    }
}

proc alter_coarse {variable} {
    global coarse_bits vdd
    set text ""
    for {set k 0} {$k < $coarse_bits} {incr k} {
        append text "let level = $vdd*(floor($variable/[expr {1 << $k}]) - 2*floor($variable/[expr {2 << $k}]))\n"
        append text "alter vcoarse$k = level\n"
    }
    return $text
}

proc alter_fine {fine} {
    global vdd
    lassign [fine_lines $fine] therm binary
    set text ""
    for {set k 0} {$k < 7} {incr k} {
        append text "alter vfine_therm$k = [expr {[lindex $therm $k] * $vdd}]\n"
    }
    for {set k 0} {$k < 3} {incr k} {
        append text "alter vfine_bin$k = [expr {[lindex $binary $k] * $vdd}]\n"
    }
    return $text
}

# One frequency: 4 cycles of start-up, then 12 measured.
set measure_frequency "tran 1p 5n 0 $max_step uic
meas tran t_begin when v(clk_out)=[expr {$vdd / 2}] rise=4
meas tran t_end when v(clk_out)=[expr {$vdd / 2}] rise=16
"

# Each tran makes a new plot and a vector lives in its plot, so results are
# carried between runs in shell variables. Four secant steps from bands 0
# and 8 find the band, and its neighbours are then measured.
set secant_step "let result = floor(\$band_b + (1/$f_target - \$period_b)*(\$band_b - \$band_a)/(\$period_b - \$period_a) + 0.5)
if result < 1
  let result = 1
end
if result > [expr {(1 << $coarse_bits) - 2}]
  let result = [expr {(1 << $coarse_bits) - 2}]
end
if result = \$band_b
  let result = result + 1
end
set band = \"$&result\"
[alter_coarse {$band}]
$measure_frequency
let result = (t_end - t_begin)/12
set band_a = \$band_b
set period_a = \$period_b
set band_b = \$band
set period_b = \"$&result\"
"
set control "set band = 0
[alter_fine 32]
[alter_coarse {$band}]
$measure_frequency
let result = (t_end - t_begin)/12
set band_a = 0
set period_a = \"$&result\"
set band = 8
[alter_coarse {$band}]
$measure_frequency
let result = (t_end - t_begin)/12
set band_b = 8
set period_b = \"$&result\"
[string repeat $secant_step 4]
set predicted = \$band_b
"
append control "set best = -1
set best_error = 1
let result = \$predicted - 1
set band = \"$&result\"
while \$band <= \$predicted + 1
[alter_coarse {$band}]
$measure_frequency
  let frequency = 12/(t_end - t_begin)
  let error = abs(frequency/$f_target - 1)
  echo band \$band at fine 32: $&frequency Hz
  if error < \$best_error
    set best = \$band
    set best_error = \"$&error\"
  end
  let result = \$band + 1
  set band = \"$&result\"
end
[alter_coarse {$best}]
[alter_fine 16]
$measure_frequency
let f_fine16 = 12/(t_end - t_begin)
echo f_fine16 = $&f_fine16
[alter_fine 48]
$measure_frequency
let f_fine48 = 12/(t_end - t_begin)
echo f_fine48 = $&f_fine48
meas tran ref_delay trig v(ref_source) val=[expr {$vdd / 2}] rise=1 targ v(ref_clk) val=[expr {$vdd / 2}] rise=1
echo ref_delay = $&ref_delay
echo band = \$best
"

spice::write [file join $dir dco_search.sp] [join [list \
    "dco preset search" \
    [spice::preamble $root {dco}] \
    "vsupply supply 0 {vdd}" \
    "rgrid supply vdd {0.25*res_scale}" \
    "rgrid_dco supply vdd_dco {0.25*res_scale}" \
    "cdecouple_dco vdd_dco 0 {50p*cap_scale}" \
    "cdecouple vdd 0 {20p*cap_scale}" \
    {*}$code_sources \
    "xdco ring_out $coarse_ports $fine_ports vdd_dco vdd 0 dco" \
    "xbuffer ring_out clk_out div_out vdd 0 dco_buffer" \
    "cclk clk_out 0 {20f*cap_scale*wire_scale}" \
    "cdiv div_out 0 {1f*cap_scale*wire_scale}" \
    "cdiv_pin div_out 0 {0.5f*cap_scale}" \
    "vref ref_source 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)" \
    "rref ref_source ref_in 1k" \
    "xref ref_in ref_clk vdd 0 ref_buffer" \
    "xref_load ref_clk ref_load vdd 0 tdc_cell" \
    "cref ref_clk 0 {1f*cap_scale*wire_scale}" \
    [ic_line $ring_ic $vdd] \
    ".options method=trap" \
    ".control" \
    "set noaskquit" \
    $control \
    ".endc" \
    ".end"] \n]

set log [run_deck [file join $dir dco_search.sp]]
set found [spice::values $log {band f_fine16 f_fine48 ref_delay}]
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
set ref_delay [dict get $found ref_delay]
puts "fine_step_mhz = [format %.4f [expr {$fine_step / 1e6}]]"
puts "ref_buffer_delay_ps = [format %.2f [expr {$ref_delay * 1e12}]]"

# CLOSED-LOOP DECK
# Reference edges and register writes are listed edge by edge, so that the
# reference can take one phase jump while the loop is still in bypass.
set t_first 1e-9
set edge_coarse 3
set edge_fine 4
set edge_jump 5
set edge_lock 6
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

# Reference, reset and register port of both loop decks. RATIO keeps its
# reset value, N = 20. COARSE and FINE take the preset in bypass, and CTRL
# then closes the loop. Returns the source lines and the port nets.
proc stimulus {cycles jump} {
    global vdd t_ref edge_time edge_coarse edge_fine edge_lock band fine
    set address [dict create $edge_coarse 2 $edge_fine 3 $edge_lock 0]
    set data [dict create $edge_coarse $band $edge_fine $fine $edge_lock 1]
    set enable [dict create $edge_coarse 1 $edge_fine 1 $edge_lock 1]

    set lines [list [pwl_source ref ref_in [ref_points $cycles $jump]]]
    set release [expr {[ref_edge 0 0.0] + $t_ref / 2}]
    lappend lines [pwl_source rst_n rst_n [list 0 0 $release 0 [expr {$release + $edge_time}] $vdd]]
    lappend lines [pwl_source reg_we reg_we [write_points $enable 0 $cycles $jump]]
    set port_nets {}
    foreach {name width} {reg_addr 4 reg_wdata 16} values [list $address $data] {
        for {set k 0} {$k < $width} {incr k} {
            lappend lines [pwl_source ${name}_$k ${name}_$k [write_points $values $k $cycles $jump]]
            lappend port_nets ${name}_$k
        }
    }
    return [list $lines $port_nets]
}

proc pll_deck {path cycles jump t_stop saves output} {
    global root vdd ring_ic max_step options
    set lines [list "dhara-tile closed loop" [spice::preamble $root {dco tdc divider logic_cosim pll_top}]]

    # SUPPLIES THROUGH THE GRID
    lappend lines "vsupply supply 0 {vdd}" \
        "rgrid supply grid {0.25*res_scale}" "vsense_pll grid vdd 0" \
        "rgrid_dco supply grid_dco {0.25*res_scale}" "vsense_dco grid_dco vdd_dco 0"

    lassign [stimulus $cycles $jump] stimulus_lines port_nets
    lappend lines {*}$stimulus_lines

    # PLL AND ITS LOAD
    lappend lines "xtop ref_in clk_out vdd vdd_dco 0 rst_n reg_we $port_nets locked reg_error pll_top" \
        "croot clk_out 0 {10f*cap_scale}" \
        [ic_line [concat {*}[lmap {node level} $ring_ic {list xtop.$node $level}]] $vdd] \
        $options \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save [join $saves { }]" \
        "tran 0.5p $t_stop 0 $max_step uic" \
        "rusage cputime" \
        "wrdata $output [join $saves { }]" \
        ".endc" \
        ".end"
    spice::write $path [join $lines \n]
}

# RUNS
file copy -force [file join $root build logic dhara_cosim.vvp] [file join $dir dhara_cosim.vvp]
set half [expr {$vdd / 2}]
set tdc_nets {}
for {set k 0} {$k < 16} {incr k} {
    lappend tdc_nets tdc_code_$k
}

proc closing_edge {ref_edges jump} {
    global edge_lock
    set t [ref_edge $edge_lock $jump]
    set found [lindex [measure::within $ref_edges [expr {$t - 0.5e-9}] [expr {$t + 1e-9}]] 0]
    if {$found eq ""} {
        error "loop: no reference edge where the loop closes"
    }
    return $found
}

# Retimed codes, read just before each rising reference edge after closing.
proc read_codes {waves times ref_edges t_close t_stop prefix} {
    global tdc_nets vdd
    set columns [lmap net $tdc_nets {measure::column $waves v($prefix$net)}]
    set codes {}
    foreach t_edge [measure::within $ref_edges [expr {$t_close + 1e-9}] $t_stop] {
        set index [lsearch -sorted -real -bisect $times [expr {$t_edge - 50e-12}]]
        lappend codes [measure::tdc_code [lmap column $columns {lindex $column $index}] $vdd]
    }
    return $codes
}

# Phase run: bypass only, to find where the div edges fall against the
# closing reference edge; the lock run then moves the reference by one jump.
proc phase_jump {name error} {
    global dir edge_lock half
    set stop [expr {[ref_edge [expr {$edge_lock + 1}] 0.0] + 0.5e-9}]
    pll_deck [file join $dir $name.sp] [expr {$edge_lock + 3}] 0.0 $stop {v(xtop.ref_clk) v(xtop.div)} $name.txt
    run_deck [file join $dir $name.sp]
    set waves [measure::read_table [file join $dir $name.txt]]
    set times [measure::column $waves time]
    set t_close [closing_edge [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise] 0.0]
    foreach t_div [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise] {
        set jump [expr {$t_div + $error - $t_close}]
        if {$jump >= -1.5e-9 && $jump < 2.5e-9} {
            return $jump
        }
    }
    error "loop: no div edge within reach of the closing reference edge"
}

# SETTLING RUN
# Behavioural DCO and dividers fitted at this corner, with the TDC, the
# reference buffer and the logic. The oscillator is the fitted line of
# frequency against fine code in the preset band, and the divided phase is
# integrated as its offset from the reference (in cycles) so that the node
# stays small against the solver's relative tolerance.
proc settling_deck {path t_stop} {
    global root vdd t_ref f_ref ratio band fine f16 f48 ref_delay phase_error edge_lock options max_step
    set slope [expr {($f48 - $f16) / 32.0}]
    set f_preset [expr {$f16 + ($fine - 16) * $slope}]
    set t_close [expr {[ref_edge $edge_lock 0.0] + 15e-12 + $ref_delay}]
    set t_div [expr {$t_close - $phase_error}]
    set phase_0 [expr {-$f_preset / $ratio * $t_div}]
    set phase_0 [expr {$phase_0 - floor($phase_0)}]

    set cycles [expr {int(ceil($t_stop / $t_ref)) + 2}]

    set lines [list "dhara-tile settling run" [spice::preamble $root {tdc logic_cosim}]]
    lappend lines "vsupply supply 0 {vdd}" "rgrid supply grid {0.25*res_scale}" "vsense_pll grid vdd 0"
    lassign [stimulus $cycles 0.0] stimulus_lines port
    lappend lines {*}$stimulus_lines
    set codes {}
    for {set k 0} {$k < 9} {incr k} { lappend codes coarse_$k }
    for {set k 0} {$k < 7} {incr k} { lappend codes fine_therm_$k }
    for {set k 0} {$k < 3} {incr k} { lappend codes fine_bin_$k }
    set counts [lmap k {0 1 2 3 4 5 6 7 8 9} {format freq_count_%d $k}]
    set taps [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tdc_code_%d $k}]

    lappend lines "xref_buffer ref_in ref_clk vdd 0 ref_buffer" \
        "xtdc div ref_clk $taps vdd 0 tdc" \
        "xlogic ref_clk rst_n $taps $counts reg_we $port $codes m_0 m_1 m_2 m_3 count_gate locked reg_error vdd 0 logic"
    foreach net [concat ref_clk div $taps $codes m_0 m_1 m_2 m_3 count_gate] {
        lappend lines "cwire_$net $net 0 {1f*cap_scale*wire_scale}"
    }
    foreach net $counts {
        lappend lines "rcount_$net $net 0 1meg"
    }

    # FITTED OSCILLATOR AND DIVIDERS
    set fine_sum "8*([join [lmap k {0 1 2 3 4 5 6} {format v(fine_therm_%d) $k}] +]) + 4*v(fine_bin_2) + 2*v(fine_bin_1) + v(fine_bin_0)"
    lappend lines \
        "bfine fine_code 0 v = ($fine_sum)/$vdd" \
        "bfrequency frequency 0 v = time < $t_close ? $f_preset : [format %.6e $f16] + (v(fine_code) - 16)*[format %.6e $slope]" \
        "* offset of the divided phase from the reference, in cycles" \
        "bphase 0 phase i = 1e-9*(v(frequency)/$ratio - $f_ref)" \
        "cphase phase 0 1e-9" \
        "bdiv div_source 0 v = [expr {$vdd / 2}]*(1 + tanh(100*sin(2*pi*($f_ref*time + v(phase) + $phase_0))))" \
        "rdiv div_source div 100" \
        ".ic v(phase)=0" \
        $options \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save v(ref_clk) v(div) v(locked) v(phase) v(fine_code) [lmap net $taps {format v(%s) $net}]" \
        "tran 1p $t_stop 0 $max_step uic" \
        "rusage cputime" \
        "wrdata settling.txt v(ref_clk) v(div) v(locked) v(phase) v(fine_code) [lmap net $taps {format v(%s) $net}]" \
        ".endc" \
        ".end"
    spice::write $path [join $lines \n]
}

if {[lindex $argv 0] eq "whole"} {
    # WHOLE LOOP ON TRANSISTORS
    set jump [phase_jump phase $phase_error]
    puts "reference_jump_ps = [format %.2f [expr {$jump * 1e12}]]"
    set cycles [expr {$edge_lock + $lock_cycles + 2}]
    set t_stop [expr {[ref_edge [expr {$edge_lock + $lock_cycles}] $jump] + 0.2e-9}]
    set saves [list v(clk_out) v(xtop.ref_clk) v(xtop.div) v(locked) v(vdd) v(vdd_dco) i(vsense_pll) i(vsense_dco) {*}[lmap n $tdc_nets {format v(xtop.%s) $n}]]
    pll_deck [file join $dir lock.sp] $cycles $jump $t_stop $saves lock.txt
    set log [run_deck [file join $dir lock.sp]]
    if {[regexp {[Tt]otal [Cc][Pp][Uu] time[^=]*=\s*([0-9.eE+-]+)} $log -> cpu]} {
        puts "lock_run_cpu_s = $cpu"
    }
    set waves [measure::read_table [file join $dir lock.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
    set t_close [closing_edge $ref_edges $jump]
    set codes [read_codes $waves $times $ref_edges $t_close $t_stop xtop.]
    set t_window [expr {$t_stop - $window_cycles * $t_ref}]
    set clock [measure::column $waves v(clk_out)]
    set f_mean [measure::mean_frequency $times $clock $half $t_window $t_stop]
    set locked_volts [measure::column $waves v(locked)]
    set power [expr {[measure::mean_power $times [measure::column $waves v(vdd)] [measure::column $waves i(vsense_pll)] $t_window $t_stop]
                   + [measure::mean_power $times [measure::column $waves v(vdd_dco)] [measure::column $waves i(vsense_dco)] $t_window $t_stop]}]
    set spur [measure::spur_dbc $times $clock $t_window $t_stop $f_mean $f_ref 1 1e-12]
    set ppm [measure::ppm $f_mean $f_target]
    set counts_ok 1
    set sign_ok 1
} else {
    # TWO RUNS
    # The settling run goes in the background while the transistor run,
    # started in lock, takes its phase run and its ten cycles.
    set settle_stop [expr {[ref_edge [expr {$edge_lock + $lock_cycles}] 0.0] + 0.2e-9}]
    settling_deck [file join $dir settling.sp] $settle_stop
    set settling [spice::start $dir [file join $dir settling.sp]]

    set jump [phase_jump phase $check_error]
    set cycles [expr {$edge_lock + $check_cycles + 2}]
    set t_stop [expr {[ref_edge [expr {$edge_lock + $check_cycles}] $jump] + 0.2e-9}]
    set saves [list v(clk_out) v(xtop.ref_clk) v(xtop.div) v(vdd) v(vdd_dco) i(vsense_pll) i(vsense_dco) \
        {*}[lmap n $tdc_nets {format v(xtop.%s) $n}] \
        {*}[lmap n {0 1 2 3 4 5 6} {format v(xtop.fine_therm_%d) $n}] {*}[lmap n {0 1 2} {format v(xtop.fine_bin_%d) $n}]]
    pll_deck [file join $dir check.sp] $cycles $jump $t_stop $saves check.txt
    run_deck [file join $dir check.sp]

    set waves [measure::read_table [file join $dir check.txt]]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(xtop.ref_clk)] $half rise]
    set t_close [closing_edge $ref_edges $jump]
    set check_codes [read_codes $waves $times $ref_edges $t_close $t_stop xtop.]
    set clock [measure::column $waves v(clk_out)]
    set clock_edges [measure::crossings $times $clock $half rise]
    set div_edges [measure::within [measure::crossings $times [measure::column $waves v(xtop.div)] $half rise] $t_close $t_stop]
    set counts [measure::edge_counts $clock_edges $div_edges]
    set count_errors [llength [lsearch -all -not -exact $counts $ratio]]
    puts "check run: codes $check_codes, DCO edges a div period $counts"
    puts "count_errors = $count_errors"

    # The first sample after closing must move the fine code away from the
    # preset in the direction of the error.
    set fine_columns [concat [lmap n {0 1 2 3 4 5 6} {measure::column $waves v(xtop.fine_therm_$n)}] \
        [lmap n {0 1 2} {measure::column $waves v(xtop.fine_bin_$n)}]]
    set t_after [lindex [measure::within $ref_edges [expr {$t_close + 1e-9}] $t_stop] 1]
    set index [lsearch -sorted -real -bisect $times [expr {$t_after - 100e-12}]]
    set bits [lmap column $fine_columns {expr {[lindex $column $index] > $half}}]
    set therm [tcl::mathop::+ {*}[lrange $bits 0 6]]
    set fine_after [expr {8 * $therm + 4 * [lindex $bits 9] + 2 * [lindex $bits 8] + [lindex $bits 7]}]
    set first_error [expr {[lindex $check_codes 0] - 8}]
    set sign_ok [expr {$first_error != 0 && ($fine_after - $fine) * $first_error > 0}]
    puts "check run: first error $first_error, fine code $fine to $fine_after"
    puts "correction_sign_ok = $sign_ok"
    # Ten cycles hold nine whole div periods when div sits on the reference,
    # and eight once it has slipped past the last edge of the run.
    set counts_ok [expr {$count_errors == 0 && [llength $counts] >= $check_cycles - 2}]

    set t_window [expr {$t_close + 1e-9}]
    set power [expr {[measure::mean_power $times [measure::column $waves v(vdd)] [measure::column $waves i(vsense_pll)] $t_window $t_stop]
                   + [measure::mean_power $times [measure::column $waves v(vdd_dco)] [measure::column $waves i(vsense_dco)] $t_window $t_stop]}]
    set f_check [measure::mean_frequency $times $clock $half $t_window $t_stop]
    set spur [measure::spur_dbc $times $clock $t_window $t_stop $f_check $f_ref 1 1e-12]
    puts "check_run_freq_error_ppm = [format %.1f [measure::ppm $f_check $f_target]]"

    if {[catch {spice::finish $settling} message]} {
        rerun_finer [file join $dir settling.sp] $message
    }
    set waves [measure::read_table [file join $dir settling.txt]]
    set times [measure::column $waves time]
    set t_stop $settle_stop
    set ref_edges [measure::crossings $times [measure::column $waves v(ref_clk)] $half rise]
    set t_close [closing_edge $ref_edges 0.0]
    set codes [read_codes $waves $times $ref_edges $t_close $t_stop ""]
    set t_window [expr {$t_stop - $window_cycles * $t_ref}]
    set locked_volts [measure::column $waves v(locked)]
    set ppm [expr {[measure::phase_drift_ppm $times [measure::column $waves v(phase)] $t_window $t_stop $f_ref]}]
}

# FIGURES
set div_first [lindex [measure::within [measure::crossings $times [measure::column $waves [expr {[lindex $argv 0] eq "whole" ? "v(xtop.div)" : "v(div)"}]] $half rise] [expr {$t_close - 2e-9}] [expr {$t_close + 2e-9}]] 0]
puts "phase_error_start_ps = [format %.2f [expr {($t_close - $div_first) * 1e12}]]"
puts "codes after closing: $codes"
set final_code [lindex $codes end]
set decision [measure::lock_decision $times $locked_volts $vdd $final_code $t_window]
puts "lock decision: [dict get $decision reason]"
if {[dict get $decision asserted] ne ""} {
    puts "lock_asserted_ns = [format %.1f [expr {([dict get $decision asserted] - $t_close) * 1e9}]]"
}
set settled [measure::settled_index $codes]
if {$settled >= 0} {
    puts "settle_ns = [format %.1f [expr {($settled + 1) * $t_ref * 1e9}]]"
} else {
    puts "phase error never settled within one code of the centre"
}
puts "final_code = $final_code"
puts "locked = [expr {[dict get $decision locked] && $counts_ok && $sign_ok}]"
puts "freq_error_ppm = [format %.2f [expr {abs($ppm)}]]"
puts "power_mw = [format %.3f [expr {$power * 1e3}]]"
puts "spur_dbc = [format %.2f $spur]"
