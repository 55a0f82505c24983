#!/usr/bin/env tclsh

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        puts stderr "divider: $name is not set"
        exit 2
    }
}
set root [pwd]
set dir $env(SIGNOFF_DIR)
file mkdir $dir

# CORNER FROM THE HEADER
set header [open $env(SIGNOFF_HEADER)]
set header_text [read $header]
close $header
if {![regexp -nocase {vdd\s*=\s*([0-9.eE+-]+)} $header_text -> vdd]} {
    puts stderr "divider: no vdd in $env(SIGNOFF_HEADER)"
    exit 2
}
set cap_scale 1.0
regexp -nocase {cap_scale\s*=\s*([0-9.eE+-]+)} $header_text -> cap_scale

# The fast corner also runs the search's top frequency, 6.5 GHz at the DCO.
set modulus_hz 5.0e9
if {$cap_scale < 1.0} {
    set count_hz 6.5e9
} else {
    set count_hz 2.5e9
}
if {[info exists env(DIVIDER_COUNT_GHZ)]} {
    set count_hz [expr {$env(DIVIDER_COUNT_GHZ) * 1e9}]
}
set decks {modulus count}
if {[info exists env(DIVIDER_DECKS)]} {
    set decks $env(DIVIDER_DECKS)
}

set out [open $dir/.spiceinit w]
puts $out "set num_threads=1"
if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
puts $out "osdi $env(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi"
close $out

# DECK PARTS
proc common {title period} {
    global env root
    set period_ps [expr {round($period * 1e12)}]
    return [join [list \
        "* $title" \
        ".include $env(SIGNOFF_HEADER)" \
        ".include $root/build/kit/asap7_cells.sp" \
        ".include $env(SIGNOFF_NETLIST)" \
        ".include $root/spice/divider.sp" \
        "" \
        "* supply ramp, so the counters start from whatever state power-up leaves" \
        "Vdd vdd 0 pwl(0 0 300p {vdd})" \
        "Vss vss 0 0" \
        "" \
        "* dco_buffer stand-in" \
        "Vclock source 0 pulse({vdd} 0 [expr {400 + $period_ps / 2}]p 20p 20p [expr {$period_ps / 2 - 20}]p ${period_ps}p)" \
        "Rclock source drive {1k*res_scale}" \
        "Xdrive vss vdd drive clk INVx4_ASAP7_75t_R" \
        "Cclk clk vss {1f*cap_scale*wire_scale}" \
        "" \
        "Xdivider clk m_0 m_1 m_2 m_3 count_gate" \
        "+ freq_count_0 freq_count_1 freq_count_2 freq_count_3 freq_count_4" \
        "+ freq_count_5 freq_count_6 freq_count_7 freq_count_8 freq_count_9" \
        "+ div vdd vss divider" \
        "" \
        "* div wire and the first TDC cell" \
        "Cdiv div vss {2f*cap_scale*wire_scale}" \
        [join [lmap bit {0 1 2 3 4 5 6 7 8 9} {
            format "Cread%d freq_count_%d vss {1f*cap_scale*wire_scale}" $bit $bit
        }] \n] \
        "" \
        ".options method=trap klu" \
        ] \n]
}

# Logic outputs reach the block through 1 kOhm with 30 ps edges.
proc logic_line {name node points} {
    set text "V$name ${node}_source 0 pwl("
    set level [lindex $points 1]
    append text "0 [expr {$level * $::vdd}]"
    foreach {time value} [lrange $points 2 end] {
        append text " [expr {$time * 1e12}]p [expr {$level * $::vdd}]"
        append text " [expr {$time * 1e12 + 30}]p [expr {$value * $::vdd}]"
        set level $value
    }
    append text ")\n"
    append text "R$name ${node}_source $node {1k*res_scale}\n"
    append text "C$name $node vss {1f*cap_scale*wire_scale}\n"
    return $text
}

# MODULUS DECK
# Each ratio is held for 2.5 periods of the longer of old and new, so the
# last whole period in a segment is clean; changes land mid-count.
set period [expr {round(0.5e12 / $modulus_hz) * 2e-12}]
set half_period [expr {2 * $period}]
set sequence {6 5 7 8 9 10 5}
set changes {}
set time [expr {0.4e-9 + 3 * 6 * $half_period + 0.37 * $period}]
set previous 6
foreach ratio [lrange $sequence 1 end] {
    lappend changes $time
    set longest [expr {max($ratio, $previous)}]
    set time [expr {$time + 2.5 * $longest * $half_period + 0.3 * $period}]
    set previous $ratio
}
set modulus_stop $time

set deck [common "divider modulus" $period]
append deck "\n* ratio steps\n"
foreach bit {0 1 2 3} {
    set points [list 0 [expr {([lindex $sequence 0] >> $bit) & 1}]]
    foreach change $changes ratio [lrange $sequence 1 end] {
        lappend points $change [expr {($ratio >> $bit) & 1}]
    }
    append deck [logic_line m$bit m_$bit $points]
}
append deck [logic_line gate count_gate {0 0}]
append deck "\n.tran [expr {$period / 50 * 1e12}]p [expr {$modulus_stop * 1e9}]n 0 [expr {$period / 50 * 1e12}]p\n"
append deck ".control\nrun\nrusage time\nwrdata $dir/modulus.txt v(div)\nquit\n.endc\n.end\n"
set out [open $dir/modulus.sp w]
puts $out $deck
close $out

# COUNT DECK
# Two windows of 32 reference cycles, read two cycles after each gate falls.
# The gate opens off the reference grid, so it is asynchronous to the clock.
set reference 4e-9
set cycles 32
if {[info exists env(DIVIDER_WINDOW_CYCLES)]} {
    set cycles $env(DIVIDER_WINDOW_CYCLES)
}
set window [expr {$cycles * $reference}]
set open_1 [expr {1.0937 * $reference}]
set close_1 [expr {$open_1 + $window}]
set open_2 [expr {$close_1 + 2 * $reference}]
set close_2 [expr {$open_2 + $window}]
set reads [list [expr {$open_1 - 0.2e-9}] [expr {$open_2 - 0.5e-9}] [expr {$close_2 + 2 * $reference}]]
set count_stop [expr {[lindex $reads end] + 0.2e-9}]

# The input period is a whole even number of ps. At 153.846 ps the pulse
# breakpoints drift and the run stops at 17.65 ns (timestep too small).
set period [expr {round(0.5e12 / $count_hz) * 2e-12}]
set count_hz [expr {1.0 / $period}]
set deck [common "divider count" $period]
# A step of 8 ps stalls the run at 2.5 GHz (timestep too small), so the
# maximum step is 4 ps at most.
set step [expr {min($period / 50, 4e-12)}]
append deck "\n* ratio 10, gate windows\n"
foreach bit {0 1 2 3} {
    append deck [logic_line m$bit m_$bit [list 0 [expr {(10 >> $bit) & 1}]]]
}
append deck [logic_line gate count_gate [list 0 0 $open_1 1 $close_1 0 $open_2 1 $close_2 0]]
append deck "\n"
foreach read {0 1 2} at $reads {
    foreach bit {0 1 2 3 4 5 6 7 8 9} {
        append deck ".meas tran read${read}_$bit find v(freq_count_$bit) at=[expr {$at * 1e9}]n\n"
    }
}
append deck ".tran [expr {$step * 1e12}]p [expr {$count_stop * 1e9}]n 0 [expr {$step * 1e12}]p\n"
append deck ".end\n"
set out [open $dir/count.sp w]
puts $out $deck
close $out

# RUN BOTH DECKS
set failed 0
cd $dir
set pipes {}
foreach deck $decks {
    lappend pipes $deck [open [list | sh -c "ngspice -b $deck.sp > $deck.log 2>&1; echo \$?"] r]
}
foreach {deck pipe} $pipes {
    set status [string trim [read $pipe]]
    close $pipe
    if {$status ne "0"} {
        puts stderr "divider: ngspice $deck exited with status $status"
        set failed 1
    }
}
cd $root

array set cpu {}
foreach deck $decks {
    set in [open $dir/$deck.log]
    set log [read $in]
    close $in
    if {[regexp -nocase {(simulation\(s\) aborted|timestep too small|singular matrix|error:)} $log match]} {
        puts stderr "divider: $deck run failed ($match)"
        set failed 1
    }
    if {[regexp {Total analysis time \(seconds\) = ([0-9.]+)} $log -> seconds]} {
        set cpu($deck) $seconds
    }
    set logs($deck) $log
}
if {$failed} {
    exit 1
}

# MODULUS CHECK
proc crossings {file threshold} {
    set in [open $file]
    set rises {}
    set falls {}
    set last_time ""
    while {[gets $in line] >= 0} {
        if {[scan $line {%g %g} time value] != 2} continue
        if {$last_time ne ""} {
            if {$last_value < $threshold && $value >= $threshold} {
                lappend rises [expr {$last_time + ($threshold - $last_value) / ($value - $last_value) * ($time - $last_time)}]
            } elseif {$last_value >= $threshold && $value < $threshold} {
                lappend falls [expr {$last_time + ($threshold - $last_value) / ($value - $last_value) * ($time - $last_time)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    close $in
    return [list $rises $falls]
}

if {"modulus" in $decks && ![file exists $dir/modulus.txt]} {
    puts stderr "divider: no div waveform"
    exit 1
}
if {"modulus" in $decks} {
    lassign [crossings $dir/modulus.txt [expr {$vdd / 2}]] rises falls
    set modulus_errors 0
    set bounds [concat [list 0.4e-9] $changes [list $modulus_stop]]
    foreach ratio $sequence start [lrange $bounds 0 end-1] stop [lrange $bounds 1 end] {
        set inside {}
        foreach edge $rises {
            if {$edge > $start && $edge <= $stop} {
                lappend inside $edge
            }
        }
        if {[llength $inside] < 2} {
            puts "M = $ratio: no whole period"
            incr modulus_errors
            continue
        }
        set first [lindex $inside end-1]
        set last [lindex $inside end]
        set fall ""
        foreach edge $falls {
            if {$edge > $first && $edge < $last} {
                set fall $edge
            }
        }
        set cycles [expr {($last - $first) / $half_period}]
        set high [expr {$fall eq "" ? 0 : ($fall - $first) / $half_period}]
        set ok [expr {abs($cycles - $ratio) < 0.05 && abs($high - $ratio / 2) < 0.05}]
        puts [format "M = %2d: period %.3f, high %.3f f/2 cycles %s" $ratio $cycles $high [expr {$ok ? "" : "WRONG"}]]
        if {!$ok} {
            incr modulus_errors
        }
    }

    # Every half period after the first segment must be a whole 2 to 5 f/2 cycles.
    set edges [lsort -real [concat $rises $falls]]
    set runts 0
    foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
        if {$earlier < [lindex $changes 0]} continue
        set cycles [expr {($later - $earlier) / $half_period}]
        if {abs($cycles - round($cycles)) > 0.05 || $cycles < 1.95 || $cycles > 5.05} {
            puts [format "half period of %.3f f/2 cycles at %.3f ns" $cycles [expr {$earlier * 1e9}]]
            incr runts
        }
    }
    incr modulus_errors $runts
    puts "modulus_errors = $modulus_errors"
}

# COUNT CHECK
if {"count" in $decks} {
    set count_errors 0
    set counts {}
    foreach read {0 1 2} {
        set value 0
        foreach bit {0 1 2 3 4 5 6 7 8 9} {
            if {![regexp "read${read}_$bit\\s+=\\s+(\[-0-9.eE+\]+)" $logs(count) -> level]} {
                puts stderr "divider: measure read${read}_$bit is missing"
                exit 1
            }
            if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
                puts "read $read bit $bit is not settled ($level V)"
                incr count_errors
            }
            if {$level > $vdd / 2} {
                incr value [expr {1 << $bit}]
            }
        }
        lappend counts $value
    }
    set expected [expr {$window * $count_hz / 2}]
    foreach earlier [lrange $counts 0 end-1] later [lrange $counts 1 end] index {1 2} {
        set difference [expr {($later - $earlier) % 1024}]
        puts [format "window %d: reads %d to %d, %d f/2 edges, %.1f expected" $index $earlier $later $difference $expected]
        if {abs($difference - $expected) > 1} {
            incr count_errors
        }
    }
    puts "count_errors = $count_errors"
}

foreach deck {modulus count} stop [list $modulus_stop $count_stop] {
    if {[info exists cpu($deck)]} {
        puts [format "%s_cpu_per_ns = %.2f" $deck [expr {$cpu($deck) / ($stop * 1e9)}]]
    }
}
