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
    set names [list time v(div) v(ref_clk)]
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
        set row [list $t $div $ref]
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
set samples [list [dict create t_sample 3.8e-9 lead 3e-12 t_read 4.7e-9]]

test read-1 {the rising and falling cell delays are 10 and 12 ps} -body {
    set result [tdc::read $table 0.7 $samples]
    format "%.2f %.2f" [expr {[dict get $result rise mean] * 1e12}] [expr {[dict get $result fall mean] * 1e12}]
} -result {10.00 12.00}

test read-2 {div 3 ps ahead of ref_clk reads a lead of +3 ps, and the code after it} -body {
    set reading [lindex [dict get [tdc::read $table 0.7 $samples] readings] 0]
    format "%.2f %d" [expr {[dict get $reading lead] * 1e12}] [dict get $reading code]
} -result {3.00 11}

test read-2a {ref_clk crossing 25 ps after the source edge starts reads a buffer delay of 25 ps} -body {
    set reading [lindex [dict get [tdc::read $table 0.7 [list [dict create t_sample 3.775e-9 lead 3e-12 t_read 4.7e-9]]] readings] 0]
    format "%.2f" [expr {[dict get $reading ref_delay] * 1e12}]
} -result {25.00}

test read-3 {a sample with no edges near it fails} -body {
    tdc::read $table 0.7 [list [dict create t_sample 2.0e-9 lead 0 t_read 2.9e-9]]
} -returnCodes error -match glob -result {*0 div and 0 ref_clk rising edges*}

test read-4 {a missing table fails} -body {
    tdc::read $table.missing 0.7 $samples
} -returnCodes error -match glob -result {*no table*}

# DECK
test deck-1 {a lead that does not fit between samples fails} -body {
    tdc::deck $table.sp [file join $here ..] 0.7 {0 0.3e-9} 1p
} -returnCodes error -match glob -result {*does not fit*}

file delete $table
