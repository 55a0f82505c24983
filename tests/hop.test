package require tcltest 2.5
namespace import tcltest::test
set here [file dirname [info script]]
source [file join $here .. scripts measure.tcl]
source [file join $here .. scripts model.tcl]
source [file join $here .. scripts hop.tcl]
set cases [file join $here cases]

# SETTLING
# hop_two.txt holds two hops written at 100 ns (to N = 10) and 3.1 us (to
# N = 20). The first runs at -3000 ppm, then +2000 ppm to 1.002 us after
# its write, +700 ppm to 1.206 us and +100 ppm after that, so the last
# window outside 500 ppm ends at 1.200 us. Windows of 2 or 8 cycles end
# at 1.208 and 1.216 us, a limit of 1000 ppm gives 1.008 us and the start
# of the last window 1.184 us. The second leaves -5000 ppm at 0.5 us, is
# +800 ppm to 0.601 us and -200 ppm after, so it settles at 0.592 us.
proc two_hops {} {
    dict create first 25 cycles 1525 hops [list \
        [dict create phase 0 ratio 10 cycle 25 end 775] \
        [dict create phase 0 ratio 20 cycle 775 end 1525]]
}

proc settled_us {results} {
    lmap result $results {format %.3f [expr {[dict get $result settle] * 1e6}]}
}

test settle-1 {both hops of the known table settle where the windows say} -body {
    settled_us [hop::settle_run [file join $cases hop_two.txt] [two_hops] 0]
} -result {1.200 0.592}

test settle-2 {the first window holds a cycle of the old ratio, 5.0 GHz against 2.5 GHz and back} -body {
    set results [hop::settle_run [file join $cases hop_two.txt] [two_hops] 0]
    lmap result $results {format %.0f [dict get $result first_ppm]}
} -result {247750 -128737}

test settle-3 {windows of 2 or 8 cycles or a limit of 1000 ppm move the answer} -body {
    set result {}
    foreach {key value} {window_cycles 2 window_cycles 8 limit_ppm 1000} {
        set saved [set hop::$key]
        set hop::$key $value
        lappend result [lindex [settled_us [hop::settle_run [file join $cases hop_two.txt] [two_hops] 0]] 0]
        set hop::$key $saved
    }
    return $result
} -result {1.208 1.216 1.008}

test settle-4 {a hop that stays outside the limit fails} -body {
    set plan [dict create first 25 cycles 775 hops [list [dict create phase 0 ratio 10 cycle 25 end 775]]]
    hop::settle_run [file join $cases hop_never.txt] $plan 0
} -returnCodes error -match glob -result {*does not settle within the run*}

test settle-5 {a hop that settles too close to the next write fails} -body {
    set plan [dict create first 25 cycles 775 hops [list [dict create phase 0 ratio 10 cycle 25 end 775]]]
    hop::settle_run [file join $cases hop_late.txt] $plan 0
} -returnCodes error -match glob -result {*does not settle within the run*}

test settle-6 {a table without the frequency fails} -body {
    hop::settle_run [file join $cases hop_no_freq.txt] [two_hops] 0
} -returnCodes error -match glob -result {*no column 'v(freq)'*}

test settle-7 {a write that does not move the frequency fails} -body {
    set plan [dict create first 500 cycles 1500 hops [list [dict create phase 0 ratio 20 cycle 1000 end 1500]]]
    hop::settle_run [file join $cases hop_two.txt] $plan 0
} -returnCodes error -match glob -result {*the hop did not start*}

test settle-8 {a table that ends before the hop fails} -body {
    set plan [dict create first 25 cycles 2000 hops [list [dict create phase 0 ratio 10 cycle 1600 end 2000]]]
    hop::settle_run [file join $cases hop_two.txt] $plan 0
} -returnCodes error -match glob -result {*not over*}

test settle-9 {a garbled frequency fails} -body {
    hop::window_means {0 1e-9 2e-9} {5.0 x 5.0} 0 2e-9 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

test settle-10 {the mean of a step inside a window is exact} -body {
    lmap value [hop::window_means {0 1e-9 1e-9 4e-9} {1.0 1.0 3.0 3.0} 0 4e-9 2e-9] {format %.4g $value}
} -result {2e-09 2 4e-09 3}

# SLOWEST
test slowest-1 {the slowest hop is taken in either order} -body {
    set a [dict create phase 0.25 ratio 10 settle 1.3e-6 t_write 1e-6 first_ppm -1e6]
    set b [dict create phase 0.5 ratio 20 settle 0.9e-6 t_write 2e-6 first_ppm 1e6]
    list [dict get [hop::slowest [list $a $b]] phase] [dict get [hop::slowest [list $b $a]] phase]
} -result {0.25 0.25}

test slowest-2 {the report prints every hop and the slowest as hop_settle_us} -body {
    set a [dict create phase 0.75 ratio 10 settle 1.3e-6 t_write 1e-6 first_ppm -2750]
    set b [dict create phase 0.75 ratio 20 settle 1.45e-6 t_write 2e-6 first_ppm 3750]
    lsearch -all -inline -regexp [hop::report [list $a $b]] {_us = }
} -result {{hop_10_phase_75_us = 1.300} {hop_20_phase_75_us = 1.450} {hop_settle_us = 1.450}}

test slowest-3 {no hops fail} -body {
    hop::slowest {}
} -returnCodes error -result {hop: no hops to judge}

# PLAN AND DECK
test plan-1 {each phase takes a hop to 10 and back to 20, its offset set 10 cycles before} -body {
    set plan [hop::plan {0 0.5} 5000 750]
    list [dict get $plan writes] [dict get $plan offsets] [dict get $plan cycles] \
        [lmap hop [dict get $plan hops] {dict get $hop end}]
} -result {{5000 1 10 5750 1 20 6500 1 10 7250 1 20} {4990 0 6490 0.5} 8000 {5750 6500 7250 8000}}

test plan-2 {a phase of a whole period fails} -body {
    hop::plan {0 1}
} -returnCodes error -match glob -result {*is not a fraction*}

proc hop_deck {phases} {
    set parameters [dict create preset_band 31 bands 5 band_1 0 freq_1 8.6e9 fine_1 9.5e-14 band_2 30 freq_2 5.1e9 fine_2 9.5e-14 \
        band_3 31 freq_3 5.03e9 fine_3 9.5e-14 band_4 32 freq_4 4.95e9 fine_4 9.5e-14 band_5 128 freq_5 1.93e9 fine_5 9.5e-14 \
        lag_amplitude 0 lag_tau 2.9e-9 cell_delay 10e-12 threshold 2e-12 restart_delay 70e-12 restart_phase 0 \
        shift_1 1e-12 shift_2 2e-12 shift_3 3e-12 shift_4 4e-12 shift_5 5e-12 shift_6 6e-12 shift_7 7e-12]
    set channel [file tempfile path hop.sp]
    close $channel
    model::deck $path $parameters [hop::run [hop::plan $phases 100 50] hop 50p 0.7 /root]
    set in [open $path]
    set text [read $in]
    close $in
    file delete $path
    return $text
}

test deck-1 {the offset source steps half a cycle before the cycles of the plan} -body {
    regexp -line {^vrestart_offset restart_offset 0 pwl\((.*)\)$} [hop_deck {0.25 0.75}] -> points
    lmap value $points {format %.4g $value}
} -result {0 0 3.715e-07 0 3.715e-07 0.25 7.715e-07 0.25 7.715e-07 0.75}

test deck-2 {the deck records freq, pauses at the first write and takes the restart delay} -body {
    set text [hop_deck {0}]
    list [regexp -line {^stop when time > 4\.135000e-07$} $text] [regexp -line {^wrdata hop\.txt v\(freq\) } $text] \
        [regexp {restart_delay=7e-11 restart_phase=0} $text] [regexp -line {^ndco .* restart_offset phase .* lead freq freq_count_0 } $text]
} -result {1 1 1 1}

test deck-2a {the restart delay goes into the parameters with no phase of its own} -body {
    set fitted [hop::parameters [dict create bands 5 restart_phase 0.5] [dict create delay 70.6e-12 delays {70.6e-12}]]
    list [dict get $fitted restart_delay] [dict get $fitted restart_phase] [dict get $fitted bands]
} -result {70.6e-12 0 5}

test deck-3 {an offset of a whole period fails} -body {
    set parameters [dict create preset_band 31]
    model::deck [file join [tcltest::temporaryDirectory] never_written.sp] $parameters [dict create name bad cycles 10 start 1 \
        offsets {5 1.0} ratio 20 max_step 10p vdd 0.7 root /root]
} -returnCodes error -match glob -result {*restart offset '5 1.0'*}

# LOCK AND CPU
proc trace_log {events} {
    set lines {}
    foreach {ratio time} {10 2.3 12 4.4 14 6.7 16 9.0 18 11.2 20 13.4} {
        lappend lines [format "normalised: ratio %d kp 3000 ki 1800 time_ps %.0f" $ratio [expr {$time * 1e6}]]
    }
    foreach {level time} $events {
        lappend lines [format "locked: %d time_ps %.0f" $level [expr {$time * 1e6}]]
    }
    join $lines \n
}

proc written {times} {
    lmap t $times {dict create phase 0 ratio 10 settle 1e-6 t_write [expr {$t * 1e-6}] first_ppm 0}
}

test lock-1 {each hop takes its first lock after its write} -body {
    set results [hop::locks [trace_log {1 13.6 0 20.004 1 20.5 0 23.004 1 23.4}] [written {20 23}]]
    lmap result $results {format %.3f [expr {[dict get $result lock] * 1e6}]}
} -result {0.500 0.400}

test lock-2 {a run not locked at the first write fails} -body {
    hop::locks [trace_log {1 13.6 0 14.0 1 20.5}] [written {20}]
} -returnCodes error -result {hop: the loop is not locked at the first write}

test lock-3 {a hop that does not lock before the next write fails} -body {
    hop::locks [trace_log {1 13.6 0 20.004 1 23.4}] [written {20 23}]
} -returnCodes error -match glob -result {hop: no lock at N = 10 after the write at 20.0000 us}

test lock-4 {a gain set stored after the first write fails} -body {
    hop::locks [trace_log {1 13.6 0 20.004 1 20.5}] [written {12}]
} -returnCodes error -match glob -result {*stored after the first write}

test cpu-1 {the hops' share of the CPU gives a 2 us hop its cost} -body {
    set log "Total analysis time (seconds) = 300\nTotal analysis time (seconds) = 400\n"
    set cpu [hop::cpu $log 360.0 [dict create first 5000 cycles 6000]]
    list [dict get $cpu start_up] [format %.1f [dict get $cpu hop_2us]]
} -result {300 45.0}

test cpu-2 {a log without the pause fails} -body {
    hop::cpu "Total analysis time (seconds) = 400\n" 360.0 [dict create first 5000 cycles 6000]
} -returnCodes error -match glob -result {*1 analysis times*}

# RESTART DELAY
# In restart_div.txt the pulse ends at 8 ns, restart crosses vdd/2 16 ps
# later and div rises 45 ps after edge M of half, so the fixed delay is
# 61 ps, whatever the wait for edge 0.
test restart-1 {the fixed delay is the restart edge and the launch from half} -body {
    set restart [hop::restart_delay [file join $cases restart_div.sp] [file join $cases restart_div.txt] 0.7]
    format %.1f [expr {[dict get $restart delay] * 1e12}]
} -result 61.0

test restart-2 {a deck without the restart source fails} -body {
    hop::restart_delay [file join $cases fine_unit.sp] [file join $cases restart_div.txt] 0.7
} -returnCodes error -match glob -result {hop: no restart source in *}

test restart-3 {a table without half fails} -body {
    hop::restart_delay [file join $cases restart_div.sp] [file join $cases hop_two.txt] 0.7
} -returnCodes error -match glob -result {*no column 'v(div)'*}

test restart-4 {a divider bench that fails fails the run, and the caller's environment comes back} -body {
    close [file tempfile root]
    file delete $root
    file mkdir [file join $root benches]
    set out [open [file join $root benches divider.tcl] w]
    puts $out {puts "restarts in $env(SIGNOFF_DIR) with $env(DIVIDER_DECKS)"; exit 1}
    close $out
    set ::env(SIGNOFF_DIR) caller
    unset -nocomplain ::env(DIVIDER_DECKS)
    set failed [catch {hop::restart_run $root [file join $root run]} message]
    set log [string trim [tcltest::viewFile [file join $root run divider.log]]]
    file delete -force $root
    list $failed [string match {*restart deck failed*} $message] $::env(SIGNOFF_DIR) [info exists ::env(DIVIDER_DECKS)] \
        [string equal $log "restarts in [file join $root run] with restart"]
} -cleanup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -result {1 1 caller 0 1}
