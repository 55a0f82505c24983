#!/usr/bin/env tclsh

set root [pwd]
source [file join $root scripts measure.tcl]
source [file join $root scripts spice.tcl]

set dir [spice::env SIGNOFF_DIR]
set vdd [spice::env SIGNOFF_VDD]
set corner [spice::env SIGNOFF_CORNER]
file mkdir $dir

# CORNER SETTINGS
# The band that serves 5.0 GHz at each corner, with the fine code at
# mid-range. The fine step and the TDC cell delay go to the budget's loop,
# and a caller that has measured them at the same corner passes its own as
# JITTER_FINE_STEP_HZ and JITTER_TDC_DELAY_S. With the junction areas, tt
# comes from the loop bench's search and ss and ff from the dco bench's top
# band at the corner's temperature; the cell delays are the tdc bench's.
set corners {
    tt {band 30 fine_step 2.378e6 tdc_delay 13.68e-12}
    ss {band 2  fine_step 3.311e6 tdc_delay 19.53e-12}
    ff {band 71 fine_step 1.502e6 tdc_delay 9.98e-12}
}
if {![dict exists $corners $corner]} {
    error "jitter: no band is known for corner '$corner'"
}
set setting [dict get $corners $corner]
foreach {name variable} {fine_step JITTER_FINE_STEP_HZ tdc_delay JITTER_TDC_DELAY_S} {
    if {[info exists env($variable)] && $env($variable) ne ""} {
        dict set setting $name $env($variable)
    }
}
set band [dict get $setting band]
set fine 32
set coarse_bits 8

# KICKS
# Charge kicks into ring_out, triangles of 2 ps base, much shorter than a
# stage edge. They are placed on the rising edges of ring_out in the
# unkicked run, which runs first: kick k falls in the period that starts 3k
# periods after the first edge past kick_first, at the fraction frac(0.618k)
# of it, so the phases spread over the cycle at any ring frequency. A
# golden step of a fixed time spread them at tt and ss but not at ff, where
# 2.618 periods of 5.0 GHz came to 0.627 of the ring's cycle, close to 5/8,
# and the kicks fell on eight phases. A kick's ringing has died out one
# period later, which leaves at least 1.6 periods of edges before the next.
# Every fourth kick carries twice the charge, for the linearity check. A
# 2 ps maximum step moved the shifts of four kicks at ss by 0.01 to 0.03 ps
# (about 5%) against 1 ps, and saves a quarter of the run time.
set kick_count 26
set kick_charge 10e-15
set kick_width 2e-12
set kick_first 2.0e-9
set kick_periods 3
set kick_double 4
set t_stop [expr {round(($kick_first + ($kick_periods * $kick_count + 6) / 5.0e9) * 1e12) / 1e12}]
set max_step 2p

# The ring has no stable operating point. Its nodes are held near mid-supply
# for the operating point and released at the start, as in the loop bench's
# search decks.
set ring_preset {ring_out 0.45 xdco.ring_1 0.55 xdco.ring_2 0.5}
set ring_nodes {ring_out xdco.ring_1 xdco.ring_2}

# NOISE
# Bias points over one cycle of the unkicked run, each with the ring nodes
# held by sources, for .noise of every device at ring_out. Each operating
# point needs gmin stepping (8 s of CPU a point at ss, 15 s at tt), so the
# points are few, the sweep is coarse and the node capacitance is read at
# every fourth point only.
set bias_count 16
set noise_sweep "dec 2 1e4 1e10"
set capacitance_every 4

# The node capacitance is read at the ring's frequency, since the reading
# moves with frequency (the first point at ff: 5.14 pF at 100 MHz, 3.07 pF
# at 1 GHz, 2.10 pF at 5 GHz), and at 1 GHz one point at ff read -0.12 pF.
set capacitance_frequency 5e9
set stage xdco.xstage_0
set devices {nfall npull nheader}

proc bits {value count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

proc code_levels {band fine} {
    global coarse_bits vdd
    set levels [lmap bit [bits $band $coarse_bits] {expr {$bit * $vdd}}]
    for {set k 0} {$k < 7} {incr k} {
        lappend levels [expr {(($fine >> 3) > $k) * $vdd}]
    }
    foreach bit [bits [expr {$fine & 7}] 3] {
        lappend levels [expr {$bit * $vdd}]
    }
    return $levels
}

set code_nets {}
for {set k 0} {$k < $coarse_bits} {incr k} { lappend code_nets coarse_$k }
for {set k 0} {$k < 7} {incr k} { lappend code_nets fine_therm_$k }
for {set k 0} {$k < 3} {incr k} { lappend code_nets fine_bin_$k }

# DCO DECK
# The DCO with its code drivers, dco_buffer and a closed clk_gate on the
# stated supply network, codes from sources through 1 kOhm, as in the loop
# bench's search decks but without the logic's pulse load, which would
# modulate the phase at 250 MHz.
proc dco_lines {title} {
    global root band fine code_nets
    set lines [list $title [spice::preamble $root {dco}]]
    lappend lines {*}[spice::package_lines] {*}[spice::dco_grid_lines] \
        "cdecouple_dco vdd_dco vss {50p*cap_scale}" \
        "cdecouple vdd vss {20p*cap_scale}"
    foreach net $code_nets level [code_levels $band $fine] {
        lappend lines "v$net ${net}_source 0 $level" "r$net ${net}_source $net 1k"
    }
    lappend lines "venable_n enable_n_source 0 0" \
        "renable_n enable_n_source enable_n 1k" \
        "xdco ring_out [join $code_nets { }] enable_n vdd_dco vdd vss dco" \
        "xbuffer ring_out dco_clk div_out vdd vss dco_buffer" \
        "venable enable vss 0" \
        "xgate dco_clk enable enable_n clk_out vdd vss clk_gate" \
        "cdco_clk dco_clk vss {1f*cap_scale*wire_scale}" \
        "cclk clk_out vss {20f*cap_scale*wire_scale}" \
        "cdiv div_out vss {1f*cap_scale*wire_scale}" \
        "cdiv_pin div_out vss {0.5f*cap_scale}"
    return $lines
}

proc kick_schedule {rises} {
    global kick_count kick_charge kick_first kick_periods kick_double
    set golden [expr {(sqrt(5) - 1) / 2}]
    set first [llength [lmap t $rises {expr {$t < $kick_first ? $t : [continue]}}]]
    set last [expr {$first + $kick_periods * ($kick_count - 1) + 2}]
    if {$last >= [llength $rises]} {
        error "jitter: the unkicked run has [llength $rises] rising edges, too few for $kick_count kicks"
    }
    set kicks {}
    for {set k 0} {$k < $kick_count} {incr k} {
        set index [expr {$first + $kick_periods * $k}]
        set start [lindex $rises $index]
        set period [expr {[lindex $rises [expr {$index + 1}]] - $start}]
        set fraction [expr {$k * $golden - floor($k * $golden)}]
        set charge [expr {$k % $kick_double == $kick_double - 1 ? 2 * $kick_charge : $kick_charge}]
        lappend kicks [expr {$start + $fraction * $period}] $charge
    }
    return $kicks
}

proc transient_deck {name kicks} {
    global dir vdd ring_preset ring_nodes t_stop max_step kick_width
    set lines [dco_lines "dco jitter $name"]
    if {[llength $kicks]} {
        set points [list 0 0]
        foreach {t charge} $kicks {
            set peak [expr {2.0 * $charge / $kick_width}]
            lappend points [expr {$t - $kick_width / 2}] 0 $t $peak [expr {$t + $kick_width / 2}] 0
        }
        lappend lines "ikick vss ring_out pwl([join [lmap {t i} $points {format "%.6e %.6e" $t $i}] " "])"
    }
    set saves "[join [lmap node $ring_nodes {format v(%s) $node}] { }] v(vdd_dco) i(vsense_dco)"
    lappend lines ".ic [join [lmap {node level} $ring_preset {format "v(%s)=%.4f" $node [expr {$level * $vdd}]}] { }]" \
        ".options method=trap rshunt=1e12" \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "save $saves" \
        "tran 1p $t_stop 0 $max_step" \
        "rusage time" \
        "wrdata $name.txt $saves" \
        ".endc" \
        ".end"
    spice::write [file join $dir $name.sp] [join $lines \n]
}

# One deck a bias point, so that every operating point starts afresh and a
# failed one cannot leave the plot of another point current. Each ring node
# is held by its own source, so the current into vhold_ring_out is the noise
# that the devices on ring_out inject there. A 1 Ohm transresistance makes
# that current a voltage for .noise. An AC run at 5 GHz gives the node's
# capacitance from the same source. At ff one operating point (ring nodes at
# 0.677, 0.138 and 0.217 V) failed in every stepping method until the supply
# network's nodes were given their levels as a nodeset, and another (0.609,
# 0.218 and 0.065 V) failed even so and converged with 1 GOhm on every node.
proc noise_deck {index levels shunt} {
    global dir noise_sweep stage devices capacitance_every capacitance_frequency vdd
    set name noise_$index
    set lines [dco_lines "dco jitter $name"]
    set supplies [lmap node {supply package tile grid vdd package_dco tile_dco grid_dco vdd_dco} {format "v(%s)=%s" $node $vdd}]
    lappend lines ".nodeset [join $supplies { }] v(vss)=0 v(package_return)=0"
    foreach node {ring_out xdco.ring_1 xdco.ring_2} level $levels {
        set source vhold_[string map {xdco. {}} $node]
        set stimulus [expr {$node eq "ring_out" ? "ac 1" : "ac 0"}]
        lappend lines "$source $node 0 dc $level $stimulus"
    }
    set vectors [list onoise_spectrum {*}[lmap device $devices {format onoise_n.$stage.%s $device}]]
    lappend lines "hsense sense 0 vhold_ring_out 1" "rsense sense 0 1k" \
        ".options rshunt=$shunt" \
        ".control" \
        "set noaskquit" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "noise v(sense) vhold_ring_out $noise_sweep 1" \
        "setplot noise1" \
        "wrdata $name.txt [join $vectors { }]"
    if {$index % $capacitance_every == 0} {
        lappend lines "ac lin 1 $capacitance_frequency $capacitance_frequency" \
            "let cnode_$index = -imag(i(vhold_ring_out)) / (2 * pi * $capacitance_frequency)" \
            "print cnode_$index"
    }
    lappend lines "rusage time" ".endc" ".end"
    spice::write [file join $dir $name.sp] [join $lines \n]
    return [file join $dir $name.sp]
}

# UNKICKED RUN
transient_deck isf_free {}
set run [spice::start $dir [file join $dir isf_free.sp]]
spice::finish $run
set seconds [spice::cpu_seconds $run]
puts "cpu_isf_free_s = $seconds"
set cpu $seconds
set waves [measure::read_table [file join $dir isf_free.txt]]
set times [measure::column $waves time]
set rises [measure::crossings $times [measure::column $waves v(ring_out)] [expr {$vdd / 2}] rise]

# KICKED RUN
set kicks [kick_schedule $rises]
set out [open [file join $dir kicks.txt] w]
foreach {t charge} $kicks {
    puts $out [format "%.6e %.6e" $t $charge]
}
close $out
transient_deck isf_kick $kicks
set kicked [spice::start $dir [file join $dir isf_kick.sp]]

# BIAS POINTS
# Phase zero is a rising crossing of ring_out at half supply, in the last
# whole cycle before the first kick's window of the unkicked run.
set before [lmap t $rises {expr {$t < $kick_first ? $t : [continue]}}]
if {[llength $before] < 3} {
    error "jitter: the unkicked run has [llength $before] rising edges before the first kick"
}
lassign [lrange $before end-1 end] t_start t_end
set points {}
set out [open [file join $dir bias.txt] w]
puts $out "phase v(ring_out) v(xdco.ring_1) v(xdco.ring_2)"
for {set j 0} {$j < $bias_count} {incr j} {
    set phase [expr {double($j) / $bias_count}]
    set t [expr {$t_start + $phase * ($t_end - $t_start)}]
    set levels [lmap node $ring_nodes {measure::interpolate $times [measure::column $waves v($node)] $t}]
    lappend points $j $levels
    puts $out [format "%.6f %s" $phase [join [lmap level $levels {format %.6f $level}] { }]]
}
close $out

# NOISE RUNS
# One deck at a time beside the kicked run. A point whose operating point
# fails is run once more with rshunt at 1 GOhm, which adds 2e-29 A^2/Hz to
# ring_out against the devices' 1e-22 and more. After a second failure the
# bench stops once the kicked run is done.
set queue {}
foreach {index levels} $points {
    lappend queue [list $index $levels 1e12]
}
set running {}
set failure {}
set noise_cpu 0.0
set out [open [file join $dir node.txt] w]
while {[llength $running] || ($failure eq {} && [llength $queue])} {
    while {$failure eq {} && [llength $queue] && [llength $running] < 1} {
        set queue [lassign $queue point]
        lassign $point index levels shunt
        lappend running $point [spice::start $dir [noise_deck $index $levels $shunt]]
    }
    set running [lassign $running point run]
    lassign $point index levels shunt
    if {[catch {spice::finish $run} log]} {
        set noise_cpu [expr {$noise_cpu + [spice::cpu_seconds $run]}]
        if {$shunt == 1e12} {
            puts "noise_$index: operating point failed, run again with rshunt at 1e9"
            set queue [linsert $queue 0 [list $index $levels 1e9]]
        } elseif {$failure eq {}} {
            set failure $log
        }
        continue
    }
    set noise_cpu [expr {$noise_cpu + [spice::cpu_seconds $run]}]
    if {$index % $capacitance_every == 0} {
        puts $out "cnode_$index [dict get [spice::values $log cnode_$index] cnode_$index]"
    }
}
close $out
if {[catch {spice::finish $kicked} log]} {
    error "jitter: the kicked run failed: $log"
}
set seconds [spice::cpu_seconds $kicked]
puts "cpu_isf_kick_s = $seconds"
set cpu [expr {$cpu + $seconds}]
if {$failure ne {}} {
    error "jitter: a bias point failed: $failure"
}
puts "cpu_noise_s = [format %.1f $noise_cpu]"
set cpu [expr {$cpu + $noise_cpu}]
puts "cpu_total_s = [format %.1f $cpu]"

# BUDGET
set budget [list python3 [file join $root scripts jitter_budget.py] $dir --vdd $vdd \
    --fine-step-hz [dict get $setting fine_step] --tdc-delay-s [dict get $setting tdc_delay] \
    --gains [file join $root rtl loop_gains.svh] --spectra [file join $dir jitter_spectra.txt]]
puts [exec {*}$budget]
