package require tcltest 2.5
namespace import tcltest::test
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts spice.tcl]
source [file join $here .. scripts tdc.tcl]

# THRESHOLD
test threshold-1 {the step from 8 to 9 lies between 2 and 4.5 ps} -body {
    set gap [tdc::threshold {-5e-12 0 2e-12 4.5e-12 7e-12} {7 8 8 9 9}]
    format %.2f [expr {[dict get $gap threshold] * 1e12}]
} -result 3.25

test threshold-2 {the same pairs in reverse order give the same step} -body {
    set gap [tdc::threshold {7e-12 4.5e-12 2e-12 0 -5e-12} {9 9 8 8 7}]
    format %.2f [expr {[dict get $gap threshold] * 1e12}]
} -result 3.25

test threshold-3 {a step at a negative lead keeps its sign} -body {
    set gap [tdc::threshold {-8e-12 -6e-12 -4e-12 0} {8 8 9 10}]
    format "%.2f %.2f" [expr {[dict get $gap low] * 1e12}] [expr {[dict get $gap high] * 1e12}]
} -result {-6.00 -4.00}

test threshold-4 {the step is the one from 8 to 9, not from 9 to 10} -body {
    set gap [tdc::threshold {0 10e-12 20e-12 30e-12} {8 9 9 10}]
    format %.2f [expr {[dict get $gap threshold] * 1e12}]
} -result 5.00

test threshold-5 {a code that falls as the lead grows fails} -body {
    tdc::threshold {0 2e-12 4e-12 6e-12} {8 9 8 9}
} -returnCodes error -match glob -result {*code 9 at a lead of*but 8*}

test threshold-6 {leads that all read 9 or more fail} -body {
    tdc::threshold {0 2e-12 4e-12} {9 9 10}
} -returnCodes error -match glob -result {*do not step from 8 to 9*}

test threshold-7 {a garbled code fails} -body {
    tdc::threshold {0 2e-12 4e-12} {8 x 9}
} -returnCodes error -match glob -result {*'x', which is not an integer*}

test threshold-8 {unpaired leads fail} -body {
    tdc::threshold {0 2e-12 4e-12} {8 9}
} -returnCodes error -match glob -result {*at least two pairs*}

# READING
# A table with the line running at 10 ps a cell on rising div and 12 ps on
# falling div, and one sample at 3.8 ns where div reaches its pin 3 ps
# before ref_clk and the code that follows is 11.
proc ramp {t t_edge rising} {
    set level [expr {min(max(($t - $t_edge) / 2e-12 + 0.5, 0.0), 1.0)}]
    expr {0.7 * ($rising ? $level : 1.0 - $level)}
}

proc write_table {path code} {
    set out [open $path w]
    set names [list time v(div) v(ref_clk) v(xtdc.sample_clk)]
    for {set k 0} {$k < 16} {incr k} {
        lappend names v(xtdc.tap_$k)
    }
    for {set k 0} {$k < 16} {incr k} {
        lappend names v(tdc_code_$k)
    }
    puts $out [join $names " "]
    for {set step 0} {$step <= 4800} {incr step} {
        set t [expr {$step * 1e-12}]
        set div [expr {$t < 3.2e-9 ? [ramp $t 3.0e-9 1] : ($t < 3.6e-9 ? [ramp $t 3.4e-9 0] : [ramp $t 3.797e-9 1])}]
        set ref [ramp $t 3.8e-9 1]
        set row [list $t $div $ref [ramp $t 3.9e-9 1]]
        for {set k 0} {$k < 16} {incr k} {
            set level [expr {$t < 3.2e-9 ? [ramp $t [expr {3.0e-9 + ($k + 1) * 10e-12}] 1] : [ramp $t [expr {3.4e-9 + ($k + 1) * 12e-12}] 0]}]
            lappend row $level
        }
        for {set k 0} {$k < 16} {incr k} {
            lappend row [expr {$k < $code && $t > 4.3e-9 ? 0.7 : 0.0}]
        }
        puts $out [join $row " "]
    }
    close $out
}

close [file tempfile table tdc_samples.txt]
write_table $table 11
set samples [list [dict create t_sample 3.8e-9 lead 3e-12 dither 0 t_read 4.7e-9]]

test read-1 {the rising and falling cell delays are 10 and 12 ps} -body {
    set result [tdc::read $table 0.7 $samples]
    format "%.2f %.2f" [expr {[dict get $result rise mean] * 1e12}] [expr {[dict get $result fall mean] * 1e12}]
} -result {10.00 12.00}

test read-2 {div 3 ps ahead of ref_clk reads a lead of +3 ps, and the code after it} -body {
    set reading [lindex [dict get [tdc::read $table 0.7 $samples] readings] 0]
    format "%.2f %d" [expr {[dict get $reading lead] * 1e12}] [dict get $reading code]
} -result {3.00 11}

test read-2a {ref_clk crossing 25 ps after the source edge starts reads a buffer delay of 25 ps} -body {
    set reading [lindex [dict get [tdc::read $table 0.7 [list [dict create t_sample 3.775e-9 lead 3e-12 dither 0 t_read 4.7e-9]]] readings] 0]
    format "%.2f" [expr {[dict get $reading ref_delay] * 1e12}]
} -result {25.00}

test read-3 {a sample with no edges near it fails} -body {
    tdc::read $table 0.7 [list [dict create t_sample 2.0e-9 lead 0 dither 0 t_read 2.9e-9]]
} -returnCodes error -match glob -result {*0 div and 0 ref_clk rising edges*}

test read-4 {a missing table fails} -body {
    tdc::read $table.missing 0.7 $samples
} -returnCodes error -match glob -result {*no table*}

# DECK
test deck-1 {a lead that does not fit between samples fails} -body {
    tdc::deck $table.sp [file join $here ..] 0.7 {0 0.3e-9} 1p
} -returnCodes error -match glob -result {*does not fit*}

test deck-2 {fewer dither states than leads fail} -body {
    tdc::deck $table.sp [file join $here ..] 0.7 {0 1e-12} 1p {0}
} -returnCodes error -match glob -result {*2 leads but 1 dither states*}

test deck-3 {a dither code outside 0 to 7 fails} -body {
    list [catch {tdc::deck $table.sp [file join $here ..] 0.7 {0 1e-12} 1p {0 high}} message] [string match {*not 'high'*} $message] \
        [catch {tdc::deck $table.sp [file join $here ..] 0.7 {0 1e-12} 1p {0 8}} message] [string match {*not '8'*} $message]
} -result {1 1 1 1}

# tdc_dither moves 0.2 ns after the reference edge before the sample that
# needs the new code: the warm-up at 2 ns for the first sample, and the
# sample before it for the others. Codes 1, 0, 3, 4 at 3.8, 5.3, 6.8 and
# 8.3 ns.
test deck-4 {each bit of tdc_dither moves while the reference is high before the sample that needs it, before the falling edge that the TDC takes it on} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER header.sp SIGNOFF_NETLIST cells.sp SIGNOFF_VDD 0.7}
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -body {
    set samples [tdc::deck $table.sp [file join $here ..] 0.7 {0 0 1e-12 0} 1p {1 0 3 4}]
    set in [open $table.sp]
    set text [read $in]
    close $in
    set result {}
    for {set bit 0} {$bit < 3} {incr bit} {
        regexp -line "^vdither$bit tdc_dither_$bit 0 pwl\\((.*)\\)$" $text -> points
        lappend result [lmap {t v} $points {format "%.2f %s" [expr {$t * 1e9}] $v}]
    }
    lappend result [lmap sample $samples {dict get $sample dither}] [regexp -line {^xtdc div ref_clk tdc_dither_0 tdc_dither_1 tdc_dither_2 tdc_code_0 } $text]
} -result {{{0.00 0} {2.20 0} {2.23 0.7000} {4.00 0.7000} {4.03 0} {5.50 0} {5.53 0.7000} {7.00 0.7000} {7.03 0}} {{0.00 0} {5.50 0} {5.53 0.7000} {7.00 0.7000} {7.03 0}} {{0.00 0} {7.00 0} {7.03 0.7000}} {1 0 3 4} 1}

# DITHER
# Sample tables in tests/cases: one sample with tdc_dither low at 3.8 ns (div
# 3 ps ahead, code 8, sample clock 96 ps after ref_clk) and one with it high
# at 4.8 ns (div 2 ps ahead, code 9, sample clock 101 ps after ref_clk).
set dither_samples [list [dict create t_sample 3.8e-9 lead 3e-12 dither 0 t_read 4.7e-9] \
    [dict create t_sample 4.8e-9 lead 2e-12 dither 1 t_read 5.7e-9]]

test read-5 {the sample clock 96 and 101 ps after ref_clk, each with its code and state} -body {
    set result [tdc::read [file join $here cases tdc_dither_samples.txt] 0.7 $dither_samples]
    lmap r [dict get $result readings] {
        format "%.2f %d %.2f %d" [expr {[dict get $r lead] * 1e12}] [dict get $r code] [expr {[dict get $r clock_delay] * 1e12}] [dict get $r dither]
    }
} -result {{3.00 8 96.00 0} {2.00 9 101.00 1}}

test read-6 {a table without the sample clock fails} -body {
    tdc::read [file join $here cases tdc_dither_no_clock.txt] 0.7 $dither_samples
} -returnCodes error -match glob -result {*no column 'v(xtdc.sample_clk)'*}

proc reading {lead code dither clock} {
    dict create lead [expr {$lead * 1e-12}] code $code dither $dither clock_delay [expr {$clock * 1e-12}]
}

# CLOCK SHIFTS
# The sample clock 96 ps after ref_clk at code 0 and 1.25 ps later for each
# code above, with code 0 read twice (96.1 and 95.9 ps) and code 5 0.3 ps
# late.
set shift_readings {}
foreach code {0 7 1 6 2 5 3 4 0} clock {96.1 104.75 97.25 103.5 98.5 102.55 99.75 101.0 95.9} {
    lappend shift_readings [reading 0 8 $code $clock]
}

test clock-shifts-1 {the shift of each code against code 0, from the mean of its samples} -body {
    lmap shift [tdc::clock_shifts $shift_readings] {format %.2f [expr {$shift * 1e12}]}
} -result {0.00 1.25 2.50 3.75 5.00 6.55 7.50 8.75}

test clock-shifts-2 {the shift from the case table, code 0 then code 1, is 5 ps} -body {
    set result [tdc::read [file join $here cases tdc_dither_samples.txt] 0.7 $dither_samples]
    set readings [dict get $result readings]
    for {set code 2} {$code < 8} {incr code} {
        lappend readings [reading 0 8 $code [expr {96 + 5 * $code}]]
    }
    format %.2f [expr {[lindex [tdc::clock_shifts $readings] 1] * 1e12}]
} -result {5.00}

test clock-shifts-3 {a code with no sample fails} -body {
    tdc::clock_shifts [lrange $shift_readings 0 end-2]
} -returnCodes error -match glob -result {*no sample with tdc_dither at 4*}

test clock-shifts-4 {a garbled sample clock delay fails} -body {
    tdc::clock_shifts [concat $shift_readings [list [dict create lead 0 code 8 dither 3 clock_delay nan]]]
} -returnCodes error -match glob -result {*'nan', which is not a finite number*}

test clock-shifts-5 {a garbled dither code fails} -body {
    tdc::clock_shifts [concat $shift_readings [list [reading 0 8 on 101]]]
} -returnCodes error -match glob -result {*without a dither code of 0 to 7*}

# GAPS
test gaps-1 {eighths of a 10 ps cell read no error, a 1.5 ps step +0.025 cell and the gap that closes the cell -0.025} -body {
    set result [tdc::dither_gaps {0 1.25e-12 2.5e-12 3.75e-12 5e-12 6.5e-12 7.75e-12 9e-12} 10e-12]
    list [lmap gap [dict get $result gaps] {format %.2f [expr {$gap * 1e12}]}] [lmap e [dict get $result errors] {format %+.3f [expr {round($e * 1e6) / 1e6}]}]
} -result {{1.25 1.25 1.25 1.25 1.50 1.25 1.25 1.00} {+0.000 +0.000 +0.000 +0.000 +0.025 +0.000 +0.000 -0.025}}

test gaps-2 {a dither of half the size reads -0.0625 on each step and +0.4375 on the closing gap} -body {
    set result [tdc::dither_gaps [lmap k {0 1 2 3 4 5 6 7} {expr {$k * 0.625e-12}}] 10e-12]
    lmap e [dict get $result errors] {format %+.4f $e}
} -result {-0.0625 -0.0625 -0.0625 -0.0625 -0.0625 -0.0625 -0.0625 +0.4375}

test gaps-3 {seven shifts fail} -body {
    tdc::dither_gaps {0 1 2 3 4 5 6} 10
} -returnCodes error -match glob -result {*7 clock shifts*}

test gaps-4 {a garbled cell delay fails} -body {
    tdc::dither_gaps {0 1 2 3 4 5 6 7} x
} -returnCodes error -match glob -result {*'x', which is not a finite number*}

test gaps-5 {a cell delay of zero fails} -body {
    tdc::dither_gaps {0 1 2 3 4 5 6 7} 0
} -returnCodes error -match glob -result {*cell delay of 0*}

test worst-1 {the worst error keeps its sign and names its gap, in both orders} -body {
    list [tdc::worst_step {0.01 -0.03 0.02}] [tdc::worst_step {0.02 -0.03 0.01}] \
        [tdc::worst_step {-0.01 0.004 0.03}] [tdc::worst_step {0.03 0.004 -0.01}]
} -result {{-0.03 2} {-0.03 2} {0.03 3} {0.03 1}}

test worst-2 {a garbled error fails} -body {
    tdc::worst_step {0.01 x}
} -returnCodes error -match glob -result {*'x', which is not a finite number*}

test worst-3 {no errors fail} -body {
    tdc::worst_step {}
} -returnCodes error -match glob -result {*no step errors*}

# Low gap from 2 to 4.5 ps, source leads 0.1 ps above the pin leads: four
# samples at code 0 from 2.5 to 4 ps.
test second-round-1 {four leads at code 0 inside the gap} -body {
    lassign [tdc::second_round 2e-12 4.5e-12 0.1e-12] leads states
    list [lmap lead $leads {format %.2f [expr {$lead * 1e12}]}] $states
} -result {{2.60 3.10 3.60 4.10} {0 0 0 0}}

test second-round-2 {a gap that does not open fails} -body {
    tdc::second_round 4e-12 4e-12 0
} -returnCodes error -match glob -result {*a gap from*}

# IN-LOCK GAIN
test random-error-1 {the random error at tt is the rss of the ring's 0.229 ps and 0.2 ps, at ss of 0.307 and 0.2 ps} -body {
    list [format %.3f [expr {[tdc::random_error tt] * 1e12}]] [format %.3f [expr {[tdc::random_error ss] * 1e12}]]
} -result {0.304 0.366}

test random-error-2 {an unknown corner fails} -body {
    tdc::random_error sf
} -returnCodes error -match glob -result {*no jitter budget figures for corner 'sf'*}

test budget-gain-1 {G at tt for a 10 ps cell, N = 20 and N = 10} -body {
    list [format %.4f [tdc::budget_gain tt 10e-12 20]] [format %.4f [tdc::budget_gain tt 10e-12 10]]
} -result {0.1913 0.0956}

test in-lock-gain-1 {eighths of a cell give a gain within 5% of one, and the three figures agree with the deviation} -body {
    set shifts [lmap k {0 1 2 3 4 5 6 7} {expr {$k * 10e-12 / 8}}]
    set result [tdc::in_lock_gain [file join $here ..] 0.1913 2655 1601 0 10e-12 $shifts 0.304e-12]
    set worst [expr {100 * max(abs([dict get $result half] - 1), abs([dict get $result one] - 1), abs([dict get $result twice] - 1))}]
    list [expr {abs([dict get $result one] - 1) < 0.05}] [expr {abs($worst - [dict get $result deviation_pct]) < 0.01}]
} -result {1 1}

test in-lock-gain-2 {seven shifts fail} -body {
    tdc::in_lock_gain [file join $here ..] 0.19 2655 1601 0 10e-12 {0 1 2 3 4 5 6} 0.3e-12
} -returnCodes error -match glob -result {*7 clock shifts*}

test in-lock-gain-3 {a garbled random error fails} -body {
    tdc::in_lock_gain [file join $here ..] 0.19 2655 1601 0 10e-12 {0 1 2 3 4 5 6 7} abc
} -returnCodes error -match glob -result {*'abc', which is not a finite number*}

# RETIME CLOCK
# Case tables: sample clock rising at 3.9 and 5.4 ns, retime clock falling
# at 4.2 and 5.75 ns (300 and 350 ps later), and sampler 8 rising at
# 3.92 ns (4.25 ns in the late table), nothing moving at the second sample.
set retime_samples [list [dict create t_sample 3.8e-9 t_read 4.7e-9] [dict create t_sample 5.3e-9 t_read 6.2e-9]]

proc retime_figures {name samples} {
    set result [tdc::retime_timing [file join $::here cases $name] 0.7 $samples]
    set worst [tdc::retime_worst [dict get $result delays] [dict get $result setups]]
    format "%.2f %.2f" [expr {[dict get $worst delay] * 1e12}] [expr {[dict get $worst setup] * 1e12}]
}

test retime-1 {retime edges 300 and 350 ps after the sample edges give 350 ps, and the sampler 280 ps of setup} -body {
    retime_figures tdc_retime_samples.txt $retime_samples
} -result {350.00 280.00}

test retime-2 {the samples in the other order give the same figures} -body {
    retime_figures tdc_retime_samples.txt [lreverse $retime_samples]
} -result {350.00 280.00}

test retime-3 {a sampler that moves 50 ps after the retime edge reads -50 ps of setup} -body {
    retime_figures tdc_retime_late.txt $retime_samples
} -result {350.00 -50.00}

test retime-4 {a table without the retime clock fails} -body {
    retime_figures tdc_retime_no_clock.txt $retime_samples
} -returnCodes error -match glob -result {*no column 'v(xtdc.code_clk)'*}

test retime-5 {no sampler output moving fails} -body {
    retime_figures tdc_retime_still.txt $retime_samples
} -returnCodes error -match glob -result {*no sampler output moved*}

test retime-6 {two retime edges before the read fail} -body {
    retime_figures tdc_retime_two_edges.txt $retime_samples
} -returnCodes error -match glob -result {*2 falling edges of the retime clock*}

test retime-8 {a garbled setup fails} -body {
    tdc::retime_worst {300e-12} {280e-12 nan}
} -returnCodes error -match glob -result {*'nan', which is not a finite number*}

test retime-7 {a sample with no sample clock near it fails} -body {
    retime_figures tdc_retime_samples.txt [list [dict create t_sample 2.0e-9 t_read 2.9e-9]]
} -returnCodes error -match glob -result {*0 rising edges of the sample clock*}

file delete $table $table.sp
