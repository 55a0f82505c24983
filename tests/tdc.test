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

test deck-3 {a dither state other than 0 or 1 fails} -body {
    tdc::deck $table.sp [file join $here ..] 0.7 {0 1e-12} 1p {0 high}
} -returnCodes error -match glob -result {*not 'high'*}

# tdc_dither moves 0.2 ns after the reference edge before the sample that
# needs the new level: the warm-up at 2 ns for the first sample, and the
# sample before it for the others.
test deck-4 {tdc_dither rises while the reference is high before each high sample, before the falling edge that the TDC takes it on} -setup {
    set saved [array get ::env SIGNOFF_*]
    array set ::env {SIGNOFF_HEADER header.sp SIGNOFF_NETLIST cells.sp SIGNOFF_VDD 0.7}
} -cleanup {
    array unset ::env SIGNOFF_*
    array set ::env $saved
} -body {
    set samples [tdc::deck $table.sp [file join $here ..] 0.7 {0 0 1e-12 0} 1p {1 0 1 1}]
    set in [open $table.sp]
    regexp -line {^vdither tdc_dither 0 pwl\((.*)\)$} [read $in] -> points
    close $in
    list [lmap {t v} $points {format "%.2f %s" [expr {$t * 1e9}] $v}] [lmap sample $samples {dict get $sample dither}]
} -result {{{0.00 0} {2.20 0} {2.23 0.7000} {4.00 0.7000} {4.03 0} {5.50 0} {5.53 0.7000}} {1 0 1 1}}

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

# Low: the step between 2 and 4 ps. High: between -3 and -1 ps, with the
# sample clock 5 ps later.
set low_readings [list [reading -3 8 0 96] [reading 2 8 0 96] [reading 4 9 0 96] [reading 9 9 0 96]]
set high_readings [list [reading -8 8 1 101] [reading -3 8 1 101] [reading -1 9 1 101] [reading 4 9 1 101]]

test thresholds-1 {a 5 ps later sample clock moves the step from 3 to -2 ps} -body {
    set result [tdc::thresholds [concat $low_readings $high_readings]]
    lmap key {threshold threshold_high dither_step gap_high} {format %.2f [expr {[dict get $result $key] * 1e12}]}
} -result {3.00 -2.00 5.00 2.00}

test thresholds-2 {a load that speeds the sample clock gives a negative step} -body {
    set early [list [reading 3 8 1 91] [reading 7 8 1 91] [reading 9 9 1 91] [reading 14 9 1 91]]
    format %.2f [expr {[dict get [tdc::thresholds [concat $low_readings $early]] dither_step] * 1e12}]
} -result {-5.00}

test thresholds-3 {no samples with tdc_dither high fail} -body {
    tdc::thresholds $low_readings
} -returnCodes error -match glob -result {*0 samples with tdc_dither at 1*}

test thresholds-4 {a garbled dither level fails} -body {
    tdc::thresholds [concat $low_readings [list [reading 0 8 on 101]]]
} -returnCodes error -match glob -result {*without a dither level of 0 or 1*}

test clock-shift-1 {the high level 5 ps later reads +5 ps, 5 ps earlier -5 ps} -body {
    set early [lmap r $high_readings {dict set r clock_delay 91e-12}]
    list [format %.2f [expr {[tdc::clock_shift [concat $low_readings $high_readings]] * 1e12}]] \
        [format %.2f [expr {[tdc::clock_shift [concat $low_readings $early]] * 1e12}]]
} -result {5.00 -5.00}

test clock-shift-2 {the shift from the case table is 5 ps} -body {
    set result [tdc::read [file join $here cases tdc_dither_samples.txt] 0.7 $dither_samples]
    format %.2f [expr {[tdc::clock_shift [dict get $result readings]] * 1e12}]
} -result {5.00}

test clock-shift-3 {no samples with tdc_dither high fail} -body {
    tdc::clock_shift $low_readings
} -returnCodes error -match glob -result {*no sample with tdc_dither at 1*}

test clock-shift-4 {a garbled sample clock delay fails} -body {
    tdc::clock_shift [concat $low_readings [list [dict create lead 0 code 8 dither 1 clock_delay nan]]]
} -returnCodes error -match glob -result {*'nan', which is not a finite number*}

# Low gap from 2 to 4.5 ps, shift 5 ps, source leads 0.1 ps above the pin
# leads: low samples at 2.5 to 4 ps, high samples from 2 - 5 - 1.5 to
# 4.5 - 5 + 1.5 ps, 1.1 ps apart.
test second-round-1 {four low leads inside the gap, six high leads around it moved down by the shift} -body {
    lassign [tdc::second_round 2e-12 4.5e-12 5e-12 0.1e-12] leads states
    list [lmap lead $leads {format %.2f [expr {$lead * 1e12}]}] $states
} -result {{-4.40 2.60 -3.30 3.10 -2.20 3.60 -1.10 4.10 0.00 1.10} {1 0 1 0 1 0 1 0 1 1}}

test second-round-2 {a gap that does not open fails} -body {
    tdc::second_round 4e-12 4e-12 5e-12 0
} -returnCodes error -match glob -result {*a gap from*}

test step-error-1 {half a cell reads 0, 6 ps of a 10 ps cell +20, a whole cell +100, a swapped step -200} -body {
    lmap step {5e-12 6e-12 10e-12 -5e-12} {format %.1f [tdc::step_error_pct $step 10e-12]}
} -result {0.0 20.0 100.0 -200.0}

test step-error-2 {a garbled cell delay fails} -body {
    tdc::step_error_pct 5e-12 x
} -returnCodes error -match glob -result {*'x', which is not a finite number*}

test step-error-3 {a cell delay of zero fails} -body {
    tdc::step_error_pct 5e-12 0
} -returnCodes error -match glob -result {*cell delay of 0*}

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
