package require Tcl 8.6

namespace eval model {
    namespace export *

    variable f_ref 250e6
    variable edge_time 20e-12
    variable coarse_bits 8
    variable table_size 8                ;# band entries in dco.va

    # Reset and register writes follow the loop bench. The model closes on
    # the first 250 MHz edge after them, not on the edge that the bench
    # places, and since the phase is held until closing the start is the same.
    variable fast_edges {1.5e-9 2.5e-9 3.5e-9 4.5e-9 5.5e-9 9.5e-9}
    variable edge_coarse 3
    variable edge_fine 4

    # The registers leave reset after the second edge, so the first write
    # that takes is on the third.
    variable edge_kp 2
    variable edge_ki 5
    variable t_close 13.5e-9
}

# FIT
# Parameters of the DCO law from the DCO decks at one corner. search holds
# frequencies keyed by {band fine}: bands at fine 32, and fine 16 and 48 in
# one band or more, which give the fine step there. The period is taken as
# linear in the fine code, so the step in frequency grows as f^2, and the
# fine period is interpolated between the bands that measured it. The table
# holds up to eight bands: the lowest and the highest, the bands in keep,
# every other band with a fine step, then those nearest the preset band.
proc model::fit {search preset_band tdc {lag {}} {keep {}}} {
    set parameters [law $search $preset_band $keep]
    tdc_fit parameters $tdc
    lag_fit parameters $lag
    return $parameters
}

proc model::law {search preset_band {keep {}}} {
    variable table_size
    check_band $preset_band
    set stepped {}
    set anchors {}
    dict for {setting frequency} $search {
        if {[llength $setting] != 2 || ![string is integer -strict [lindex $setting 0]]
                || ![string is integer -strict [lindex $setting 1]]} {
            error "model: search setting '$setting' is not a band and a fine code"
        }
        check_band [lindex $setting 0]
        if {![string is double -strict $frequency] || $frequency <= 0} {
            error "model: search frequency '$frequency' at $setting is not a positive number"
        }
        lassign $setting band fine
        switch -- $fine {
            32 { dict set anchors $band [expr {1.0 / $frequency}] }
            16 - 48 { dict set stepped $band $fine [expr {1.0 / $frequency}] }
        }
    }
    set steps {}
    dict for {band codes} $stepped {
        if {[dict size $codes] != 2} {
            error "model: band $band holds only one of fine 16 and 48"
        }
        set period_16 [dict get $codes 16]
        set period_48 [dict get $codes 48]
        set fine_period [expr {($period_48 - $period_16) / 32.0}]
        if {$fine_period <= 0} {
            error "model: the period at fine 48 is not longer than at fine 16 in band $band"
        }
        dict set steps $band $fine_period
        if {![dict exists $anchors $band]} {
            dict set anchors $band [expr {($period_16 + $period_48) / 2.0}]
        }
    }
    if {![dict size $steps]} {
        error "model: the search must hold fine 16 and 48 in one band at least"
    }

    # BAND TABLE
    set bands [lsort -integer [dict keys $anchors]]
    if {[llength $bands] < 5} {
        error "model: the search holds [llength $bands] bands at fine 32, 5 are needed"
    }
    set kept [list [lindex $bands 0] [lindex $bands end]]
    foreach band $keep {
        if {![dict exists $steps $band]} {
            error "model: band '$band' to keep in the table has no fine step"
        }
    }
    foreach band [concat $keep [lsort -integer [dict keys $steps]]] {
        if {$band ni $kept && [llength $kept] < $table_size} {
            lappend kept $band
        }
    }
    foreach candidate [lsort -command [list model::nearer $preset_band] [lrange $bands 1 end-1]] {
        if {$candidate ni $kept && [llength $kept] < $table_size} {
            lappend kept $candidate
        }
    }
    set step_bands [lsort -integer [dict keys $steps]]
    set step_values [lmap band $step_bands {dict get $steps $band}]
    set parameters [dict create preset_band $preset_band bands [llength $kept]]
    set k 0
    foreach b [lsort -integer $kept] {
        incr k
        dict set parameters band_$k $b
        dict set parameters freq_$k [expr {1.0 / [dict get $anchors $b]}]
        dict set parameters fine_$k [interpolate $step_bands $step_values $b]
    }
    dict set parameters fine_period [fine_period $parameters $preset_band]
    return $parameters
}

proc model::tdc_fit {name tdc} {
    upvar 1 $name parameters
    set keys {cell_delay threshold}
    for {set code 1} {$code < 8} {incr code} {
        lappend keys shift_$code
    }
    foreach key $keys {
        if {![dict exists $tdc $key] || ![string is double -strict [dict get $tdc $key]]} {
            error "model: the TDC fit needs a number for $key"
        }
        dict set parameters $key [dict get $tdc $key]
    }
    if {[dict get $parameters cell_delay] <= 0} {
        error "model: TDC cell delay must be positive"
    }
    set previous 0.0
    for {set code 1} {$code < 8} {incr code} {
        set shift [dict get $parameters shift_$code]
        if {$shift <= $previous || $shift >= [dict get $parameters cell_delay]} {
            error "model: the sample clock shift at dither code $code, $shift s, does not lie between the shift at code [expr {$code - 1}] and one cell delay"
        }
        set previous $shift
    }
}

# COARSE PLATES
# lag holds the fraction of a band step by which a faster band overshoots
# and its time constant, or nothing for no lag.
proc model::lag_fit {name lag} {
    upvar 1 $name parameters
    dict set parameters lag_amplitude 0
    dict set parameters lag_tau 2.9e-9
    if {[llength $lag]} {
        foreach key {amplitude tau} {
            if {![dict exists $lag $key] || ![string is double -strict [dict get $lag $key]]} {
                error "model: the plate lag needs a number for $key"
            }
        }
        if {[dict get $lag amplitude] < 0 || [dict get $lag tau] <= 0} {
            error "model: the plate lag needs an amplitude of 0 or more and a positive time constant"
        }
        dict set parameters lag_amplitude [dict get $lag amplitude]
        dict set parameters lag_tau [dict get $lag tau]
    }
}

# Linear interpolation through points in ascending x, held flat beyond
# the ends.
proc model::interpolate {xs ys x} {
    if {$x <= [lindex $xs 0]} {
        return [lindex $ys 0]
    }
    if {$x >= [lindex $xs end]} {
        return [lindex $ys end]
    }
    for {set k 1} {$k < [llength $xs]} {incr k} {
        set x_b [lindex $xs $k]
        if {$x <= $x_b} {
            set x_a [lindex $xs [expr {$k - 1}]]
            set y_a [lindex $ys [expr {$k - 1}]]
            set y_b [lindex $ys $k]
            return [expr {$y_a + ($x - $x_a) * ($y_b - $y_a) / double($x_b - $x_a)}]
        }
    }
}

proc model::check_band {band} {
    variable coarse_bits
    set last [expr {(1 << $coarse_bits) - 1}]
    if {![string is integer -strict $band] || $band < 0 || $band > $last} {
        error "model: band '$band' is outside 0 to $last"
    }
}

# The code of dhara_tdc in tdc.va for a lead, with the sampling edge
# delayed by delay (the shift of the dither code on tdc_dither).
proc model::tdc_code {lead threshold cell_delay {delay 0}} {
    set code [expr {8 + int(ceil(($lead + $delay - $threshold) / $cell_delay))}]
    expr {min(max($code, 0), 16)}
}

proc model::nearer {target a b} {
    set da [expr {abs($a - $target)}]
    set db [expr {abs($b - $target)}]
    expr {$da < $db ? -1 : ($da > $db ? 1 : $a - $b)}
}

# The law in dco.va, for the preset and the start phase: the segment is the
# first pair of entries whose upper band lies above the band, or the last.
proc model::segment {parameters band} {
    set count [dict get $parameters bands]
    for {set k 1} {$k < $count - 1} {incr k} {
        if {$band < [dict get $parameters band_[expr {$k + 1}]]} {
            break
        }
    }
    return $k
}

proc model::along {parameters band key transform} {
    set k [segment $parameters $band]
    set j [expr {$k + 1}]
    set band_a [dict get $parameters band_$k]
    set band_b [dict get $parameters band_$j]
    set value_a [apply $transform [dict get $parameters ${key}_$k]]
    set value_b [apply $transform [dict get $parameters ${key}_$j]]
    expr {$value_a + ($band - $band_a) * ($value_b - $value_a) / double($band_b - $band_a)}
}

proc model::fine_period {parameters band} {
    along $parameters $band fine {x {return $x}}
}

# The band that the logic's search keeps for a target: the slowest whose
# frequency at fine 32 still reaches it, or band 0.
proc model::serving_band {parameters target} {
    variable coarse_bits
    for {set band [expr {(1 << $coarse_bits) - 1}]} {$band > 0} {incr band -1} {
        if {[frequency $parameters $band 32] >= $target} {
            return $band
        }
    }
    return 0
}

# G at ratio N: the lead in TDC cells that one fine LSB moves in a reference
# cycle, in the band that serves N.
proc model::loop_gain {parameters ratio} {
    variable f_ref
    set band [serving_band $parameters [expr {$ratio * $f_ref}]]
    expr {$ratio * [fine_period $parameters $band] / [dict get $parameters cell_delay]}
}

# BANDS OF EVERY RATIO
# The band at a target period, from periods read at fine 32 in ascending
# bands: linear between the first pair whose upper band is slower than the
# target, or along the last pair beyond them. The band is fractional.
proc model::band_estimate {bands periods target} {
    if {[llength $bands] < 2 || [llength $bands] != [llength $periods]} {
        error "model: a band estimate needs two bands or more, each with a period"
    }
    measure::require_numbers "anchor bands" $bands integer
    measure::require_numbers "anchor periods" [concat $periods [list $target]] number
    foreach a [lrange $bands 0 end-1] b [lrange $bands 1 end] p_a [lrange $periods 0 end-1] p_b [lrange $periods 1 end] {
        if {$b <= $a || $p_b <= $p_a} {
            error "model: the period at fine 32 does not grow with the band (band $a [format %.4g $p_a] s, band $b [format %.4g $p_b] s)"
        }
    }
    for {set k 1} {$k < [llength $bands] - 1} {incr k} {
        if {$target < [lindex $periods $k]} {
            break
        }
    }
    lassign [lrange $bands [expr {$k - 1}] $k] band_a band_b
    lassign [lrange $periods [expr {$k - 1}] $k] period_a period_b
    expr {$band_a + ($target - $period_a) * ($band_b - $band_a) / ($period_b - $period_a)}
}

# First guess of the band that serves a target frequency: the slowest band
# whose estimated period at fine 32 does not pass the target's.
proc model::serving_guess {bands periods target} {
    variable coarse_bits
    set band [expr {int(floor([band_estimate $bands $periods [expr {1.0 / $target}]] + 1e-9))}]
    expr {min(max($band, 0), (1 << $coarse_bits) - 1)}
}

# The band that serves each ratio by a law, as a dict.
proc model::serving_bands {parameters ratios} {
    variable f_ref
    set result {}
    foreach ratio $ratios {
        dict set result $ratio [serving_band $parameters [expr {$ratio * $f_ref}]]
    }
    return $result
}

# Plate lag as the law takes it, from the fit of a carry read against its
# held twin: amplitude (Hz, positive when the ring runs fast) and tau at
# the carry, the frequency and the period of one band there, and the
# weight of the cell that turned off. A cell that turns on pulls its
# plate down at once, so the lag belongs to the weight that turned off,
# and the law's amplitude is a fraction of that many band steps.
proc model::plate_lag {amplitude tau frequency band_period weight} {
    measure::require_numbers "plate fit" [list $amplitude $tau $frequency $band_period] number
    if {![string is integer -strict $weight] || $weight < 1 || ($weight & ($weight - 1))} {
        error "model: the weight '$weight' of the cell that turned off is not a power of two"
    }
    if {$tau <= 0 || $frequency <= 0 || $band_period <= 0} {
        error "model: the plate fit needs a positive time constant, frequency and band period"
    }
    if {$amplitude <= 0} {
        error "model: the carry left the ring [format %.4g $amplitude] Hz fast, and the law's lag runs fast only"
    }
    dict create amplitude [expr {$amplitude / ($frequency ** 2 * $band_period * $weight)}] tau $tau
}

# Weight of the highest coarse cell that turns off from band + 1 to band.
proc model::carry_weight {band} {
    check_band [expr {$band + 1}]
    set next [expr {$band + 1}]
    expr {$next & -$next}
}

# LOOP RESPONSE
# Bandwidth and margin of each set {N G KP KI}, gains in register units,
# from scripts/loop_response.py. Returns a dict of N to bandwidth (Hz) and
# margin (deg), with the worst of them under bw_min, bw_max and pm_min.
proc model::loop_response {root t_ref sets} {
    set arguments [lmap set $sets {
        if {[llength $set] != 4} {
            error "model: gain set '$set' is not N, G, KP and KI"
        }
        measure::require_numbers "gain set" $set number
        format "%d:%.6g:%d:%d" {*}$set
    }]
    set text [exec python3 [file join $root scripts loop_response.py] $t_ref {*}$arguments]
    response_figures $text [lmap set $sets {lindex $set 0}]
}

proc model::response_figures {text ratios} {
    set result {}
    foreach line [split $text \n] {
        if {![string match "N = *" $line]} {
            continue
        }
        if {![regexp {^N = (\d+): bandwidth (\S+) MHz, phase margin (\S+) deg, peaking \S+ dB$} $line -> ratio bandwidth margin]
                || ![string is double -strict $bandwidth] || ![string is double -strict $margin]} {
            error "model: garbled loop response line '$line'"
        }
        dict set result $ratio [dict create bandwidth [expr {$bandwidth * 1e6}] margin $margin]
    }
    set missing [lmap ratio $ratios {expr {[dict exists $result $ratio] ? [continue] : $ratio}}]
    if {[llength $missing] || ![llength $ratios]} {
        error "model: no loop response for ratio [join $missing {, }]"
    }
    set bandwidths [lmap ratio $ratios {dict get $result $ratio bandwidth}]
    set margins [lmap ratio $ratios {dict get $result $ratio margin}]
    dict set result bw_min [tcl::mathfunc::min {*}$bandwidths]
    dict set result bw_max [tcl::mathfunc::max {*}$bandwidths]
    dict set result pm_min [tcl::mathfunc::min {*}$margins]
    return $result
}

# The worst of two loop responses: the smaller bandwidth and margin and the
# larger bandwidth.
proc model::worst_response {a b} {
    foreach response [list $a $b] {
        foreach key {bw_min bw_max pm_min} {
            if {![dict exists $response $key]} {
                error "model: a loop response without $key"
            }
            measure::require_numbers $key [list [dict get $response $key]] number
        }
    }
    dict create bw_min [expr {min([dict get $a bw_min], [dict get $b bw_min])}] \
        bw_max [expr {max([dict get $a bw_max], [dict get $b bw_max])}] \
        pm_min [expr {min([dict get $a pm_min], [dict get $b pm_min])}]
}

# TEMPERATURE
# The temperature of a header's .temp line, and the header with another.
proc model::header_temperature {text} {
    set lines [regexp -all -inline -line {^\s*\.temp\M.*$} $text]
    if {[llength $lines] != 1} {
        error "model: the header holds [llength $lines] .temp lines, not one"
    }
    if {![regexp {^\s*\.temp\s+(\S+)\s*$} [lindex $lines 0] -> temp] || ![string is double -strict $temp]} {
        error "model: garbled .temp line '[string trim [lindex $lines 0]]'"
    }
    return $temp
}

proc model::temperature_header {text temp} {
    header_temperature $text
    measure::require_numbers "temperature" [list $temp] number
    regsub -line {^\s*\.temp\M.*$} $text ".temp $temp"
}

proc model::frequency {parameters band fine} {
    set period [along $parameters $band freq {x {expr {1.0 / $x}}}]
    expr {1.0 / ($period + ($fine - 32) * [fine_period $parameters $band])}
}

# Edges counted by the freq_counter law in dco.va after a gated time, and
# the code its bits give.
proc model::counted {start frequency gated} {
    expr {$start + 0.5 * $frequency * $gated}
}

proc model::count_code {edges} {
    expr {int(floor($edges)) % 1024}
}

# Lead of div in s after a free run of elapsed s from zero lead.
proc model::drift_lead {frequency ratio f_ref elapsed} {
    set ahead [expr {($frequency / $ratio - $f_ref) * $elapsed}]
    expr {($ahead - floor($ahead + 0.5)) * $ratio / $frequency}
}

# Fine code nearest a frequency in a band.
proc model::preset_fine {parameters band target} {
    set at_32 [frequency $parameters $band 32]
    set period_step [fine_period $parameters $band]
    set fine [expr {int(round(32 + (1.0 / $target - 1.0 / $at_32) / $period_step))}]
    if {$fine < 0 || $fine > 63} {
        error "model: band $band needs fine code $fine for $target Hz"
    }
    return $fine
}

# The law moved in the preset band so that it gives frequency at one fine
# code, with its fine period kept. This fits the model to a transistor run's
# own DCO frequency before the two are compared.
proc model::match_frequency {parameters fine frequency} {
    if {![string is double -strict $frequency] || $frequency <= 0} {
        error "model: '$frequency' is not a positive frequency"
    }
    set band [dict get $parameters preset_band]
    set period_32 [expr {1.0 / $frequency - ($fine - 32) * [fine_period $parameters $band]}]
    for {set k 1} {$k <= [dict get $parameters bands]} {incr k} {
        if {[dict get $parameters band_$k] == $band} {
            return [dict replace $parameters freq_$k [expr {1.0 / $period_32}]]
        }
    }
    error "model: preset band $band is not in the band table"
}

# The .model card of the DCO law, with no line break.
proc model::law_card {name parameters {extra {}}} {
    set card ".model $name dhara_dco bands=[dict get $parameters bands]"
    for {set k 1} {$k <= [dict get $parameters bands]} {incr k} {
        append card " band_$k=[dict get $parameters band_$k] freq_$k=[format %.7e [dict get $parameters freq_$k]] fine_$k=[format %.6e [dict get $parameters fine_$k]]"
    }
    append card " lag_amplitude=[format %.4g [dict get $parameters lag_amplitude]] lag_tau=[format %.4e [dict get $parameters lag_tau]]"
    foreach key {restart_delay restart_phase} {
        if {[dict exists $parameters $key]} {
            append card " $key=[format %.4g [dict get $parameters $key]]"
        }
    }
    if {$extra ne {}} {
        append card " $extra"
    }
    return $card
}

# STIMULUS
proc model::bits {value count} {
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        lappend result [expr {($value >> $k) & 1}]
    }
    return $result
}

proc model::pwl {name node points} {
    return "v$name $node 0 pwl([join [lmap {t v} $points {format "%.6e %.4f" $t $v}] " "])"
}

# Reference source points. Edges from t_shift on are delayed by shift.
proc model::reference_points {edges vdd t_shift shift} {
    variable edge_time
    set points [list 0 0]
    foreach t $edges next [concat [lrange $edges 1 end] [list {}]] {
        set high [expr {$next eq {} ? 2e-9 : ($next - $t) / 2}]
        set delay [expr {$t >= $t_shift ? $shift : 0}]
        set t [expr {$t + $delay}]
        lappend points $t 0 [expr {$t + 1.5 * $edge_time}] $vdd
        lappend points [expr {$t + $high}] $vdd [expr {$t + $high + 1.5 * $edge_time}] 0
    }
    return $points
}

# A register write is held from the middle of the low phase before its
# rising edge to the middle of the low phase after it.
proc model::write_points {edges writes bit vdd} {
    variable edge_time
    set level 0
    set points [list 0 0]
    for {set k 1} {$k < [llength $edges]} {incr k} {
        set value [expr {[dict exists $writes $k] ? (([dict get $writes $k] >> $bit) & 1) : 0}]
        if {$value != $level} {
            set t [expr {[lindex $edges $k] - 0.25 * ([lindex $edges $k] - [lindex $edges [expr {$k - 1}]])}]
            lappend points $t [expr {$level * $vdd}] [expr {$t + $edge_time}] [expr {$value * $vdd}]
            set level $value
        }
    }
    return $points
}

proc model::edges {cycles} {
    variable fast_edges
    variable t_close
    variable f_ref
    set edges $fast_edges
    for {set k 0} {$k <= $cycles} {incr k} {
        lappend edges [expr {$t_close + $k / $f_ref}]
    }
    return $edges
}

# DECK
# run holds the case: cycles after closing, lead of div at closing (s), a
# reference delay step (s) and the cycle after closing where it falls, the
# fine code offset added to the preset, the ratio, the maximum step, vdd and
# the folder of the compiled models. With start set, the CTRL write at
# closing is the start-up (lock mode with the start bit) from reset, with
# no preset and the phase free from the start. kp and ki, where given, are
# written to KP and KI before the preset. dither (1 unless given) sets the
# CTRL bit that runs the pseudo-random tdc_dither in lock mode.
#
# blocks, where given, puts transistor blocks in place of the model's own:
# its preamble, supply and tdc lines replace the ideal supply and the
# behavioural TDC, the reference source then drives ref_source, the DCO's
# div drives div_model, and buffer_delay (s, from the start of a source edge
# to the ref_clk crossing) places the model's reference edges. With
# hold_cycles the run stops once the lock detector has held that many
# cycles, or after cycles.
#
# offsets {cycle value ...} steps the restart_offset input of the DCO (a
# fraction of an f/2 period added to restart_phase) half a cycle before
# those cycles after closing. It is 0 until the first step.
proc model::deck {path parameters run} {
    variable f_ref
    variable edge_coarse
    variable edge_fine
    variable edge_kp
    variable edge_ki
    variable fast_edges
    variable t_close
    variable coarse_bits
    set run [dict merge {start 0 lead 0 step 0 step_cycle 0 fine_offset 0 blocks {} hold_cycles 0 dither 1 writes {} record {} offsets {} pause {}} $run]
    dict with run {}
    set period [expr {1.0 / $f_ref}]
    set edges [edges [expr {$cycles + 1}]]
    set t_stop [expr {round(($t_close + $cycles * $period + 0.2e-9) * 1e12) / 1e12}]
    set t_shift [expr {$t_close + $step_cycle * $period - $period / 4}]
    set edge_lock [llength $fast_edges]
    if {$start} {
        set band {}
        set fine {}
        set f_preset {}
        set phase_start 0
        set closing 0
        set address [dict create $edge_lock 0]
        set data [dict create $edge_lock [expr {5 + 8 * $dither}]]
    } else {
        set band [dict get $parameters preset_band]
        check_band $band
        if {[dict exists $parameters preset_fine]} {
            set fine [dict get $parameters preset_fine]
        } else {
            set fine [preset_fine $parameters $band [expr {$ratio * $f_ref}]]
        }
        incr fine $fine_offset
        if {$fine < 0 || $fine > 63} {
            error "model: preset fine code $fine is outside 0 to 63"
        }
        set f_preset [frequency $parameters $band $fine]
        set phase_start [expr {$lead * $f_preset / $ratio}]
        set closing $t_close
        set address [dict create $edge_coarse 2 $edge_fine 3 $edge_lock 0]
        set data [dict create $edge_coarse $band $edge_fine $fine $edge_lock [expr {1 + 8 * $dither}]]
    }
    foreach {key edge register} [list kp $edge_kp 4 ki $edge_ki 5] {
        if {[dict exists $run $key]} {
            set value [dict get $run $key]
            if {![string is integer -strict $value] || $value < 0 || $value > 65535} {
                error "model: $key '$value' is not a 16-bit register value"
            }
            dict set address $edge $register
            dict set data $edge $value
        }
    }
    foreach {cycle register value} $writes {
        if {![string is integer -strict $cycle] || $cycle < 1 || $cycle > $cycles
                || ![string is integer -strict $register] || $register < 0 || $register > 15
                || ![string is integer -strict $value] || $value < 0 || $value > 65535} {
            error "model: write '$cycle $register $value' is not a cycle after closing, an address and a 16-bit value"
        }
        dict set address [expr {$edge_lock + $cycle}] $register
        dict set data [expr {$edge_lock + $cycle}] $value
    }
    set enable [dict map {edge value} $address {expr 1}]
    set offset_points {0 0}
    set previous 0
    foreach {cycle value} $offsets {
        if {![string is integer -strict $cycle] || $cycle <= $previous || $cycle > $cycles
                || ![string is double -strict $value] || $value < 0 || $value >= 1} {
            error "model: restart offset '$cycle $value' is not a later cycle after closing and a fraction from 0 to under 1"
        }
        set previous $cycle
        set t [expr {$t_close + ($cycle - 0.5) * $period}]
        lappend offset_points $t [lindex $offset_points end] [expr {$t + 1e-12}] $value
    }

    set transistors [dict size $blocks]
    if {$transistors} {
        foreach key {preamble supply tdc options buffer_delay} {
            if {![dict exists $blocks $key]} {
                error "model: transistor blocks need '$key'"
            }
        }
        set ref_node ref_source
        set div_node div_model
        set ref_edge [expr {$t_close + [dict get $blocks buffer_delay]}]
    } else {
        set ref_node ref_clk
        set div_node div
        # the middle of the source's 30 ps edge
        set ref_edge [expr {$t_close + 15e-12}]
    }
    set lines [list "dhara-tile loop model, $name"]
    if {$transistors} {
        lappend lines {*}[dict get $blocks preamble]
    }
    lappend lines ".param vdd=$vdd" ".include [file join $root spice logic_cosim.sp]"

    # SUPPLY, REFERENCE AND REGISTER PORT
    set release [expr {[lindex $edges 0] - 0.25e-9}]
    if {$transistors} {
        lappend lines {*}[dict get $blocks supply]
    } else {
        lappend lines "vsupply vdd 0 $vdd" "vground vss 0 0"
    }
    lappend lines [pwl ref $ref_node [reference_points $edges $vdd $t_shift $step]] \
        [pwl ref_delay ref_delay [list 0 0 $t_shift 0 [expr {$t_shift + 1e-12}] [expr {$step * 1e12}]]] \
        [pwl rst_n rst_n [list 0 0 $release 0 [expr {$release + 20e-12}] $vdd]] \
        [pwl restart_offset restart_offset $offset_points] \
        [pwl reg_we reg_we [write_points $edges $enable 0 $vdd]]
    set port {}
    foreach {field width} {reg_addr 4 reg_wdata 16} values [list $address $data] {
        for {set k 0} {$k < $width} {incr k} {
            lappend lines [pwl ${field}_$k ${field}_$k [write_points $edges $values $k $vdd]]
            lappend port ${field}_$k
        }
    }
    set counts [lmap k {0 1 2 3 4 5 6 7 8 9} {format freq_count_%d $k}]

    # LOGIC
    set codes [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tdc_code_%d $k}]
    set coarse_terms {}
    set code_nets {}
    for {set k 0} {$k < $coarse_bits} {incr k} {
        lappend coarse_terms "[expr {1 << $k}]*v(coarse_$k)"
        lappend code_nets coarse_$k
    }
    lappend code_nets {*}[lmap k {0 1 2 3 4 5 6} {format fine_therm_%d $k}] {*}[lmap k {0 1 2} {format fine_bin_%d $k}]
    set readback [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format reg_rdata_%d $k}]
    lappend lines "vreg_re reg_re 0 0" \
        "xlogic ref_clk rst_n [join $codes] [join $counts] reg_we reg_re [join $port] [join $code_nets] m_0 m_1 m_2 m_3 count_gate locked reg_error enable_n clk_enable div_restart [join $readback] tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail vdd vss logic"

    # DCO AND DIVIDER
    lappend lines [law_card dco $parameters] \
        "+ f_ref=$f_ref ref_edge=[format %.6e $ref_edge] phase_start=[format %.9f $phase_start] closing=$closing" \
        "ndco [join $code_nets] m_0 m_1 m_2 m_3 ref_delay count_gate div_restart restart_offset phase count behind $div_node clk lead freq [join $counts] vdd vss dco" \
        "bfine fine_code 0 v = (8*([join [lmap k {0 1 2 3 4 5 6} {format v(fine_therm_%d) $k}] +]) + 4*v(fine_bin_2) + 2*v(fine_bin_1) + v(fine_bin_0))/$vdd" \
        "bband band_code 0 v = ([join $coarse_terms +])/$vdd"

    # TDC
    if {$transistors} {
        lappend lines {*}[dict get $blocks tdc]
    } else {
        # The quantiser gives the tap levels from the lead. XSPICE flops
        # sample them on the rising reference edge and retime them on the
        # falling edge.
        set taps [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format tap_%d $k}]
        set shifts [lmap code {1 2 3 4 5 6 7} {format shift_%d=%.4e $code [dict get $parameters shift_$code]}]
        lappend lines ".model tdc dhara_tdc cell_delay=[format %.4e [dict get $parameters cell_delay]] threshold=[format %.4e [dict get $parameters threshold]] [join $shifts]" \
            "ntdc lead tdc_dither_0 tdc_dither_1 tdc_dither_2 [join $taps] vdd vss tdc" \
            ".model level adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p" \
            ".model sampler d_dff clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p" \
            ".model invert d_inverter rise_delay=1p fall_delay=1p" \
            ".model code_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=20p t_fall=20p" \
            "aclock \[ref_clk\] \[d_ref\] level" \
            "ainvert d_ref d_ref_n invert" \
            "ataps \[[join $taps]\] \[[join [lmap t $taps {format d_%s $t}]]\] level"
        for {set k 0} {$k < 16} {incr k} {
            lappend lines "asample_$k d_tap_$k d_ref NULL NULL d_sample_$k NULL sampler" \
                "aretime_$k d_sample_$k d_ref_n NULL NULL d_code_$k NULL sampler"
        }
        lappend lines "acode \[[join [lmap k {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {format d_code_%d $k}]]\] \[[join $codes]\] code_out"
    }

    # CONTROL
    # A start-up runs for tens of microseconds, so it keeps no waveform. The
    # logic prints its own trace, and the deck the state at the end.
    lappend lines [expr {$transistors ? [dict get $blocks options] : ".options method=trap rshunt=1e12"}] \
        ".control" "set noaskquit" "set wr_singlescale" "set wr_vecnames"
    if {$start} {
        # record {from step nets} keeps those nets from a time on, put on a
        # grid of step, in NAME.txt. With it, pause (s) prints the analysis
        # time once more at that time.
        set finals {locked band_code fine_code lead count phase}
        set saves [lmap net $finals {format v(%s) $net}]
        if {[llength $record]} {
            lassign $record t_from grid kept
            lappend saves {*}[lmap net $kept {format v(%s) $net}]
            lappend lines "save [join [lsort -unique $saves]]"
            if {$pause ne {}} {
                # The analysis time at the pause splits the CPU of the run.
                lappend lines "stop when time > [format %.6e $pause]" "tran $grid $t_stop [format %.6e $t_from] $max_step uic" \
                    "rusage time" "delete all" "resume"
            } else {
                lappend lines "tran $grid $t_stop [format %.6e $t_from] $max_step uic"
            }
            lappend lines "rusage time"
        } else {
            lappend lines "save [join $saves]" "tran 1p $t_stop 0 $max_step uic" "rusage time"
        }
        foreach net $finals {
            lappend lines "meas tran final_$net find v($net) at=[format %.6e [expr {$t_stop - 0.5e-9}]]"
        }
        if {[llength $record]} {
            set kept [lmap net [lindex $record 2] {format v(%s) $net}]
            lappend lines "linearize [join $kept]" "wrdata $name.txt [join $kept]"
        }
    } else {
        set saves [concat v(ref_clk) v(div) v(locked) v(phase) v(lead) v(fine_code) [lmap net $codes {format v(%s) $net}]]
        lappend lines "save [join $saves]"
        if {$hold_cycles} {
            # The run pauses when the lock detector asserts and goes on for
            # hold_cycles more. Where it never asserts, the run ends at t_stop.
            lappend lines "stop when v(locked) > [expr {0.75 * $vdd}]" "tran 1p $t_stop 0 $max_step uic" \
                "let t_locked = time\[length(time) - 1\]" \
                "let t_held = t_locked + [format %.6e [expr {$hold_cycles * $period + 0.2e-9}]]" \
                "echo lock paused at \$&t_locked, held to \$&t_held" \
                "delete all" "stop when time > \$&t_held" "resume"
        } else {
            lappend lines "tran 1p $t_stop 0 $max_step uic"
        }
        lappend lines "rusage time" "wrdata $name.txt [join $saves]"
    }
    lappend lines ".endc" ".end"
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return [dict create t_stop $t_stop band $band fine $fine f_preset $f_preset t_shift $t_shift]
}

# Lead of div at each rising reference edge from the first sample in closed
# loop, in seconds, from the model's lead node.
proc model::edge_leads {times leads ref_edges} {
    set result {}
    foreach t $ref_edges {
        lappend result [expr {1e-12 * [measure::interpolate $times $leads $t]}]
    }
    return $result
}

# The div lead at each reference edge of a model run's table, from the
# closing edge to t_stop.
proc model::run_leads {table t_stop vdd} {
    variable t_close
    set waves [measure::read_table $table]
    set times [measure::column $waves time]
    set ref_edges [measure::crossings $times [measure::column $waves v(ref_clk)] [expr {$vdd / 2}] rise]
    set t_pin [lindex [measure::within $ref_edges $t_close [expr {$t_close + 1e-9}]] 0]
    if {$t_pin eq ""} {
        error "model: no reference edge within 1 ns after closing in $table"
    }
    edge_leads $times [measure::column $waves v(lead)] [measure::within $ref_edges [expr {$t_pin - 1e-12}] $t_stop]
}

# RUNS
# A model run needs no kit, only the compiled models and the logic image,
# and each run has its own folder.
proc model::start {folder deck osdi_files vvp} {
    file mkdir $folder
    set init [open [file join $folder .spiceinit] w]
    puts $init "set num_threads=1"
    foreach path $osdi_files {
        if {![file readable $path]} {
            error "model: no compiled model at $path (make model)"
        }
        puts $init "osdi $path"
    }
    close $init
    if {![file readable $vvp]} {
        error "model: no logic image at $vvp (make logic)"
    }
    file copy -force $vvp [file join $folder [file tail $vvp]]
    # The CPU record holds ngspice and the logic together.
    spice::background $folder $deck
}

# GAIN SETS
# The gain sets that the logic stored, from the lines the cosim wrapper
# prints: a dict keyed by ratio of kp and ki in register units and the
# time of the storing edge in s. Every ratio in required must be there.
proc model::gain_sets {text {required {}}} {
    set sets {}
    # ngspice ends its progress lines with a bare carriage return.
    foreach line [split $text \r\n] {
        if {![string match normalised:* [string trimleft $line]]} {
            continue
        }
        if {![regexp {^\s*normalised: ratio (\d+) kp (\d+) ki (\d+) time_ps (\d+)\s*$} $line -> ratio kp ki time]} {
            error "model: garbled gain set line '[string trim $line]'"
        }
        if {$ratio < 10 || $ratio > 20 || $ratio % 2 || $kp > 65535 || $ki > 65535} {
            error "model: gain set out of range in '[string trim $line]'"
        }
        if {[dict exists $sets $ratio]} {
            error "model: ratio $ratio stored twice"
        }
        dict set sets $ratio [dict create kp $kp ki $ki time [expr {$time * 1e-12}]]
    }
    set missing [lmap ratio $required {expr {[dict exists $sets $ratio] ? [continue] : $ratio}}]
    if {[llength $missing]} {
        error "model: no gain set stored for ratio [join $missing {, }]"
    }
    return $sets
}
