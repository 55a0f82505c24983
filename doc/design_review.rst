Design review
=============

The plan was broken by working concrete cases through it, and each fault below
was shown with numbers. The table keeps the case, how bad it is, what changed,
and what covers it. A covering test marked *to come* does not exist yet and
stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR1
     - Gains set for an 8 MHz open-loop crossover (alpha 0.19, zero at 2 MHz)
       give 14.1 MHz closed-loop bandwidth with 1.65 dB of peaking, over the
       10 MHz limit at every corner.
     - binding row
     - The loop is designed to its closed-loop bandwidth. alpha = 0.124 and
       the zero at 1.5 MHz give 8.0 MHz and 63 degrees, and hold the rows for
       gain errors of -25% to +21%. The gains are derived in
       ``rtl/loop_gains.svh``.
     - model bench bandwidth and margin at every ratio and corner (*to come*);
       the tt lock run (``loop`` bench) uses these gains now
   * - DR2
     - A normalisation pattern of 4 fine LSB for 4 cycles moves the phase by
       1 to 3 TDC codes, so an integer TDC reads the gain to -40% to +49%, and
       a run just after the search wraps the TDC.
     - binding rows
     - Normalise only in lock with both paths held, size the pattern per ratio
       for a sweep from code 3 to 13, fit by least squares, average four
       patterns, store six gain sets.
     - logic bench normalisation cases on the stand-in plant (now); model
       bench gain error at ff N = 10 and ss N = 20 (*to come*)
   * - DR3
     - Counting div edges over 32 cycles resolves 3.1%, so the band search can
       end 8 coarse steps out at 2.5 GHz on ff and the hop takes 2.2 to
       3.7 us.
     - hop row
     - freq_counter counts f/2 edges, which resolves 0.63% at N = 10, so at
       most one band walk remains.
     - model hop at every corner with the ff 5.0 to 2.5 GHz residual as a
       named case (*to come*)
   * - DR4
     - At ss 5.0 GHz one fine step is 650 ppm, and an integer code resting on
       one value leaves the 4-cycle mean frequency 700 to 950 ppm off.
     - hop row
     - First-order sigma-delta on the fractional integrator bits at 250 MHz,
       in ``rtl/``.
     - ``loop`` bench ``freq_error_ppm`` on transistors at tt (now); model hop
       row at ss (*to come*)
   * - DR5
     - Acquisition at four times the gain (alpha 0.76) has 18 degrees of
       margin, and the gear change steps the code.
     - hop margin, risk of oscillation
     - Twice the gain (alpha 0.25), exit on \|e\| <= 2 for 8 cycles, bumpless
       switch by adding (Kp,acq - Kp) e to the integrator.
     - logic bench gear-change case (now); model hop at the gain bounds
       (*to come*)
   * - DR6
     - With band 0 sized for exactly 5.0 GHz at ss hot, lock needs fine code
       near 0, the walk fires and runs past band 0.
     - lock at ss
     - Size for f(band 0, fine 8) >= 5.0 GHz at ss hot and f(last band,
       fine 55) <= 2.5 GHz at ff cold. The walk holds at the end bands.
     - ``dco`` bench band ends at every corner and both temperature ends
       (now); logic end-band case, loop at ss (*to come*)
   * - DR7
     - An 8-bit bank against a 3.3 times spread reaches only 3.12 GHz at ff.
     - range row
     - Measure the spread first and choose 8 or 9 bits. The measurement and
       the choice are in ``doc/dco.md``.
     - ``dco`` bench: ``dco_range_high`` and ``dco_range_low`` at every corner
       and both temperature ends (now)
   * - DR8
     - The fixed 0.15 fF wire of each coarse cell makes the 127 to 128 step up
       to 61% of the fine range, and a walk in lock then saturates the TDC and
       trips loss of lock.
     - overlap margin, false loss of lock
     - Trim the upper cells for their wire, hold each transition error to
       5 fine LSB, learn the walk step per carry, blank loss of lock for
       32 cycles after a walk.
     - ``dco`` bench coarse step in fine LSB at the two major carries of the
       serving bands (now); every carry in ``make dco-sweep``, model walk
       during a temperature ramp (*to come*)
   * - DR9
     - A ring sized at tt runs at Cmin with 0.57 of its power at ss, and the
       jitter comes to 5.4 to 6.4 ps.
     - jitter row
     - Size the ring at ss band 0 for 3 ps (about 9 mW at ss, 15 mW at tt).
     - jitter row at every corner (*to come*); ``loop`` bench power at tt
       (now)
   * - DR10
     - About 1,460 devices at a 1 ps step make a 400 ns loop run take
       29 minutes and the loop bench 70 minutes a corner.
     - CI time
     - A shorter lock run, minutes set on every bench, the two-run form where
       a corner passes 30 minutes.
     - CPU time of the ``loop`` bench, recorded in the README (now)
   * - DR11
     - Integer TDC sequences compared between model and transistors measure
       rounding, 6 to 55% apart for identical dynamics.
     - model agreement rows
     - Compare the div edge-time error in ps from waveform crossings and the
       model's phase, with steps sized to peak at 6 to 7 TDC LSB.
     - ``model_phase_step`` and ``model_frequency_step`` with a known-answer
       test of the measurement (*to come*)

Second review
-------------

A second reading of the plan found six more cases. They were worked from the
plan's own numbers and were not simulated. Each holds for the plan as it
stands, so each is kept here and, where its part is not built, on the pending
list with the rule that the part must follow.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - During a hop from 4.5 to 5.0 GHz at ff the band search restarts from
       the top bit and the DCO reaches about 6.5 GHz for 140 ns a step, and
       dco_buffer drives clk_out with no gate, so the tile is clocked about
       30% over its target.
     - tile state corrupted on every hop
     - A glitch-free gate on clk_out, closed before the search and opened on
       the new lock, in the transistor loop and the mode timing. Not built
       with the search.
     - pending ``clk_out_gate`` (*to come*)
   * - R2
     - The transistor loop only divides by 10, freq_counter is idle in lock,
       and no bench covers moduli 5 to 9 or two successive count windows, so
       a wrong modulus or an uncleared counter passes every row.
     - wrong frequency or search result on silicon
     - ``benches/divider.tcl`` checks every modulus, a change of modulus
       mid-count and two successive windows. It is not yet a row at every
       corner because a full count deck takes 37 to 80 minutes a corner.
     - ``benches/divider.tcl`` (run at tt, see ``doc/divider.md``); pending
       ``divider_bench`` for every corner in CI
   * - R3
     - The divider runs freely during the search, so its edge can land up to
       2 ns from the reference while the TDC spans under 0.1 ns. Pulling that
       in at half the fine range, then unwinding the integrator, brings a
       full-range hop at ff to about 2.2 us against 2 us.
     - hop row
     - Restart div_counter from a reference edge when the search ends, and
       run the hop bench from several starting phases, reporting the slowest.
       The logic drives div_restart, and div_counter reloads its count while
       it is high, so the first div edge comes one div period after the
       pulse, late by a fixed delay and at most one f/2 period.
     - divider bench restart case at M = 5 and 10 at every corner (now);
       logic bench hops on the stand-in plant (now); pending ``hop_mode``
       and ``hop_settle`` for the model's hop with that delay (*to come*)
   * - R4
     - At N = 10 the pattern steps the fine code by 16, but lock can sit at
       any code from 4 to 59. From code 5 the steps applied are -5 and +16,
       the gain reads 34% low, and the stored gains push the bandwidth to
       about 12 MHz with cal_fail low.
     - bandwidth row
     - m = 8 at every ratio with a longer, even n, and a band walk before the
       pattern until the fine code lies within 8 to 54 (55 before the
       logic repairs, which stop the top step one LSB short of 63). Built
       in ``rtl/normaliser.sv`` and ``rtl/sequencer.sv``.
     - logic bench normalisation cases at five parameter sets (now); the
       model's bandwidth row (*to come*)
   * - R5
     - A ring that makes 5.0 GHz at ss in band 0 with fine 8 is searched at
       fine 32 (4.92 GHz), ends in band 0 with its count outside resolution
       and raises cal_fail although the loop could lock.
     - false calibration failure at ss
     - In an end band, widen the count tolerance by the fine range still
       available, and raise cal_fail for a fine code on its rail only if it
       stays there past the acquisition time. Built in ``rtl/sequencer.sv``.
     - logic bench cold start with band 0 at ss, walk beyond the end band,
       and the failed-calibration case (now)
   * - R6
     - Lock centres on code 8, so e = 0 across a whole bin (14 ps at ss).
       With 3 ps of ring jitter the quantiser's mean gain is only about 0.25
       to 0.6, so the bandwidth in lock falls near 5 MHz and the jitter rises
       above the linear budget.
     - bandwidth and jitter rows
     - Dither the TDC threshold with the error corrected for it, and
       compute bandwidth and jitter with the quantiser's gain at the
       estimated jitter. The first dither, half a cell on alternate cycles,
       did not make the locked gain one (DR37). The logic now drives a
       3-bit pseudo-random tdc_dither and takes d/8 - 7/16 of a cell out of
       the error, and the TDC retimes each bit on the falling edge and
       switches seven identical ``tdc_dither_load`` units. pll_top and the
       loop decks wire it, and the model's TDC takes the measured shift of
       each code. The tdc bench gives the in-lock gain from
       ``scripts/quantiser_gain.py``, and the loop bench's loop response
       takes it.
     - ``tdc`` bench rows ``tdc_dither_gap_error`` and ``tdc_in_lock_gain``
       at every corner (now); loop bench runs with the 3-bit dither and
       pending ``tdc_dead_zone`` for the bandwidth with the in-lock gain
       (*to come*)

Review of the first loop
------------------------

The first closed loop on transistors was read against the specification and
the plan, with two short runs of the DCO at ss and ff. Six more cases came
out of it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR12
     - The loop bench printed locked = 1 for a transistor run whose codes ran
       10 1 0 0 0 0 0 0 0 0 with the DCO 2.05% slow, and took power and spur
       from that slipping window.
     - binding rows pass for the wrong reason
     - The transistor run must start in lock. The whole deck runs in bypass
       up to a pause, where its own div edges give the preset frequency over
       two whole div periods (within 500 ppm) and place the closing edge,
       and after closing every code must stay
       inside 1 to 15, every div period must hold N DCO edges, the first
       correction must have the right sign and the div-to-reference error
       must shrink. Power and spur are printed only from a run that passes.
     - ``measure::check_decision`` with its unit tests (the slipping record
       gives 0, a centred record 1, each broken condition 0); the ``loop``
       bench at every corner
   * - DR13
     - Every deck fed vdd and vdd_dco from an ideal source through separate
       grid resistors with vss ideal, so the 250 MHz current of the TDC,
       divider and logic never reached the ring, and the spur covered
       code-line kickback alone.
     - ref_spur optimistic
     - Every deck with more than one block has the stated network: 50 mOhm
       and 50 pH on vdd and on vss to the tile nodes, 0.25 Ohm branches, the
       decoupling, and the logic as a 250 MHz pulse load.
     - ``ref_spur`` from the ``loop`` bench on the new network; the spur
       sensitivity to tile ripple, -31.4 dBc for 1 mV at tt
       (``make spur-sensitivity``, ``doc/loop.md``)
   * - DR14
     - At ff the DCO search stopped with a time step too small at 3.03 ns,
       just after the corner of the reference's falling edge, at every step.
     - lock rows at ff
     - The cause was a net with no capacitor, the output of the reference
       load cell. The kit's models do no voltage limiting, and one wild
       Newton iterate there turned every node to NaN. The net now carries
       its stated wire, and every net of the loop decks has a capacitor.
     - ``signoff sim signoff/dhara.toml loop --corner ff``
   * - DR15
     - The ring had no enable, reset left COARSE at band 0 (12.7 GHz at ff),
       and clk_out had no gate.
     - clock above the target at reset and at every search
     - COARSE resets to the slowest band, the logic drives enable_n and
       clk_enable, and clk_gate (a glitch-free gate on transistors) closes
       clk_out in reset and until lock. enable_n switches the header of
       ring stage 0 through dco_enable, which also holds ring_out low, so
       the ring stops with its clock low and restarts by itself, and
       enable_n clears the master of clk_gate.
     - the reset test (enable_n high, COARSE at the last band, clk_enable low after
       reset); the clock gate's own runs (Clock gate, Results); a
       transistor run from reset at ff with the logic through d_cosim, and
       the loop bench's transistor run at tt, ss and ff with no ``.ic``
       (DCO, Enable and start-up; Closed loop, CPU time)
   * - DR16
     - A clean-clone CI run took 74 minutes, and every bench still to come
       would push it further.
     - CI time
     - Search decks side by side at a relative tolerance of 1e-3, the whole
       deck judging its own bypass at a pause in place of the phase run and
       of a separate bypass deck, the loop model as the settling run in
       place of the deck with the transistor TDC, own gates in place of kit
       cells, a short reset and write sequence on fast reference edges, and
       each bench's minutes from its measured time. The benches of the
       DCO, the divider and the model still leave CI well over 45 minutes.
     - the wall time of ``.ci/run``, in the README
   * - DR17
     - The plate of every off bank cell floated, so the ring ran 0.73% fast
       for the first tens of ns after a start and drifted after every code
       change.
     - lock and DCO rows, model fit
     - Every off plate is held at vdd through a resistor switched by the
       cell's own control line (200 kOhm a fine unit, 67.5 kOhm over the
       weight a coarse cell), and frequencies are measured after a stated
       settle time.
     - ``fine_step_memory_pct`` of the ``loop`` bench (a fine step read one
       reference cycle later against a held run); the ``dco`` bench's step
       case at every corner and both temperature ends (row
       ``dco_step_settle``, at most 10% of a fine step), which also prints
       the coarse plates' time constant
   * - DR18
     - The coarse bank spanned about 17:1 in capacitance. The bands that
       serve 2.5 to 5.0 GHz at any corner are 3 to 179, so bit 8 never
       served, yet it cost 28 pF, 6% of Cmin in switch drain and one 140 ns
       search step in every hop.
     - area, power, hop time
     - Eight bits: COARSE resets to band 255, the search starts from bit 7
       and takes 8 steps, and the walk and the rail tests hold at bands 0
       and 255.
     - ``dco`` bench range and overlap rows at every corner and both
       temperature ends on the 8-bit bank (f(band 0, fine 8) 5.679 GHz at
       ss, 105 C, and f(band 255, fine 55) 1.801 GHz at ff, -20 C, each
       over 10% beyond its end); the logic bench's cold start in band 255,
       walk beyond band 255 and failed search at band 255; the reset test
       (COARSE 255)
   * - DR19
     - The transistor run's decision asked only that the mean of the last
       three error magnitudes be below the first, so a phase walking 8 ps a
       cycle through zero, and constant offsets of 500 to 2000 ppm with no
       loop action, passed as lock.
     - lock rows pass for the wrong reason
     - The error must shrink by more than a 500 ppm offset alone gives over
       the run (18 ps over nine cycles), and its last change must agree
       with the model's from the same start within 500 ppm of the interval.
     - unit tests of ``measure::check_decision`` with the walking record and
       constant offsets of 500, 1000 and 2000 ppm (each no lock); the
       ``loop`` bench at every corner
   * - DR20
     - The bypass frequency was judged over the two div periods after
       17 ns at every corner. At ss the plates settle about 30% more
       slowly, the two periods read +661 and +23 ppm, their mean passed, and
       the model comparison started on a DCO still slowing.
     - lock decision and model_phase_step at ss
     - The last two whole periods before the pause are judged, each against
       ±500 ppm, after eight plate time constants at the corner (2.9 ns at
       tt times res_scale·cap_scale), and fail when they differ by more
       than 250 ppm, the edge noise of one period. The coarse plates' lag
       in the model is left to the model bench.
     - unit tests with periods of +661 and +23 ppm and a spread of 420 ppm
       in both orders (each no lock); ``bypass_period_spread_ppm`` of the
       ``loop`` bench at every corner; the model's lag (*to come*)
   * - DR21
     - Acquisition had no exit: a RATIO write in Restart was dropped, and a
       ring slowed past band 0 stayed in Acquire with no status, since each
       phase slip reset the rail count.
     - sequencer hangs with no status
     - A RATIO write is taken in every state. Acquisition, tracking and
       Close without lock time out after 512 cycles (2.05 µs): the first
       time-out searches again, the second in a row raises cal_fail with
       the last good codes held. The rail count leaks one count every four
       cycles off the rail in place of restarting.
     - ``logic`` bench cases ``RATIO write in`` Idle, Close, Ring, Search,
       Restart, Acquire, Track, Prepare, Normalise and Fail, and ``band 0
       short of the target by`` 0.7, 1.5 and 2.0% at a cold start, from
       acquisition and in lock (cal_fail within 7 µs); on the RTL before the
       repair the Restart, Acquire, Track and Fail writes and five of the
       nine short cases fail
   * - DR22
     - The gear change added Kp,acq·e to the integrator, not
       (Kp,acq - Kp)·e, and the bench's reference carried the same fault,
       so a doubled KI passed every loop case.
     - gain and bump faults pass the logic bench
     - The bump adds (Kp,acq - Kp)·e, and the bench checks the filter's
       increments against the gains taken before the edge.
     - ``logic`` bench cases ``acquisition gear change`` and ``loop filter
       increments``; the deliberate-bug patches in tests/logic/bugs (a
       doubled Ki, a doubled Kp, a flipped error sign, the bump of the
       review, a doubled nominal Ki) each fail a named case in tests
       logic-4 to logic-8
   * - DR23
     - In band 0 a lock at fine 0 to 7 was treated as a loss, and the
       normalisation pattern clipped at code 0.
     - false cal_fail or wrong gains at the ss end
     - A loss only when the code is on its rail and the error persists, and
       an asymmetric pattern in an end band.
     - ``logic`` bench cases ``band-0 lock at fine`` 3, 5 and 6, each with
       its ``normalisation`` case (Kp·G within 0.093 to 0.150 at every
       ratio); on the RTL before the repair all six fail
   * - DR24
     - The jitter budget took the TDC as a white quantiser, where the
       integer error sits at 0 for most cycles and the phase wanders inside
       the code-8 bin, and the TDC had no dither input.
     - jitter, stretch and bandwidth rows optimistic
     - A dither input on the TDC, and a cycle-by-cycle budget with the RTL's
       arithmetic and the measured thresholds.
     - ``tdc`` bench dither gaps and in-lock gain at every corner (now,
       see DR37); model bench jitter and bandwidth rows (*to come*)
   * - DR25
     - At ss one .noise bias point converged onto a false operating point,
       and the budget printed 4.5e9 ps.
     - jitter row at ss
     - Nodesets from the transient for every held node, an operating-point
       check after each point, and a stop on a density beyond the largest
       branch's shot noise.
     - model bench jitter at ss and a unit test with the false point
       (*to come*)
   * - DR26
     - The budget left out supply noise, which at 13.7 GHz/V is first
       order.
     - jitter row without its supply condition
     - The row stays on a quiet supply, and the budget prints Kvdd and the
       vdd_dco density that takes the total to 5 ps.
     - model bench figures and the datasheet's supply table (*to come*)
   * - DR27
     - CI took 74 minutes, since the loop bench started behind the six DCO
       runs and about 20 ngspice shared 8 cores, and the CPU figures were
       ngspice's analysis time, which is wall time under load.
     - CI time
     - The closed-loop rows come first in the limits file, every other
       bench's ngspice runs at a lower priority, the TDC sample decks start
       at the bench's start, and every CPU figure comes from the process.
     - the wall time and summed CPU of ``.ci/run``, in the README
   * - DR28
     - The DCO bench read its first fine windows inside the coarse plates'
       settling, so the first steps read low by up to a third, and the
       search ran at a tolerance that moves the ring by 400 to 545 ppm.
     - DCO step rows; the loop bench's bypass error
     - The DCO bench's band-end decks and the mismatch seed decks start
       their first fine window after three coarse-plate time constants (the
       larger of 2.9 ns times res_scale·cap_scale and the one fitted in the
       same run). Every round of the loop bench's search after the first
       runs at 1e-4.
     - ``dco`` and ``dco_mismatch`` benches at every corner (the mismatch
       spread of the step from 7 to 8 fell from 20% to 3.8%); a deck held
       at fine 1 from its start read within 4% of a step of the bench's
       reading (tt, -20 C, band 34). At tt, -20 C the two steps of the top
       band still differ by 10% (open)
   * - DR29
     - Read with the plan's old fine LSB, the coarse LSB was 77% of the fine
       range. The built fine LSB is 1.0e-3 of Cmin, so the built coarse step
       is 31.5 LSB.
     - plan out of step with the build
     - The plan's DCO table carries the built LSBs.
     - ``dco`` bench overlap and step rows at every corner
   * - DR30
     - A flat-phase test at the end of the transistor run would fail a
       healthy loop, which still moves 2 to 3 ps a cycle after ten cycles.
     - lock rows would fail a good loop
     - The last change of the error is compared with the model's run from
       the same start, within 500 ppm of the interval.
     - unit tests: a model-matched record gives lock, a run that goes flat
       while the model still moves 3.5 ps a cycle gives no lock
   * - DR31
     - The normalisation text gave m·n per ratio, and in an end band a
       symmetric pattern clips.
     - wrong gain sets at the range ends
     - m = 8 at every ratio, and in an end band an asymmetric pattern
       (-min(8, c), +min(8, 62 - c)) with G = (s_up - s_down)/(m_up +
       m_down), eight patterns with the loop re-centring the phase between
       them, and no clipped reading stored.
     - ``logic`` bench ``normalisation`` cases of the band-0 sets; the
       model bench's bandwidth at every ratio (*to come*)
   * - DR32
     - A shot-noise bound on every .noise density would fire on legitimate
       flicker at 10 kHz.
     - blocks the jitter row
     - The bound applies to the white floor above the flicker corner.
     - a unit test with a normal point and the false ss point (*to come*)
   * - DR33
     - The bench budget did not close: the loop bench's transistor runs
       alone were about 62 CPU minutes a corner unmerged.
     - CI time
     - Budgets from the measured CPU of each deck, the units of each fine
       element merged into one equivalent cell in the whole deck (generated
       from the unit's netlist), and the transistor runs first. The decks
       that solve an operating point keep the units, since a search deck at
       ff found none with the merged cells.
     - the wall time and summed CPU of ``.ci/run``, in the README; the
       ``dco_merge`` bench holds merged against unit-by-unit decks within
       20 ppm at every corner
   * - DR34
     - Gains normalised at one temperature and used at the other move G by
       about 28% at tt, past the +21% that the bandwidth rows allow.
     - bandwidth rows across temperature
     - The model bench prints the bandwidth with the gains normalised at one
       end and G at the other, and a background correlation tracks the
       gains where needed.
     - the model bench's cross-temperature figures (*to come*)
   * - DR35
     - The settling run was the whole loop model, with a behavioural TDC
       and reference buffer, where the specification's two-run form lets
       only the oscillator and dividers be behavioural.
     - lock rows rest on a run the specification does not allow
     - The settling run holds the transistor TDC and reference buffer with
       the model's fitted DCO and dividers and the logic, at a forced 5 ps
       step, and runs until the lock detector has held 16 cycles. The model
       keeps its own TDC for the comparisons and the model bench.
     - the ``loop`` bench's settling figures at every corner;
       ``make settling-step`` (5 ps against 2.5 ps at tt, Closed loop)
   * - DR36
     - The netlists carried no junction areas. With them, by the rule of
       27 nm a fin and 25 nm of diffusion each side, the ring slowed by
       about 15%, and band 0 at fine 8 read 4.768 GHz at ss, 105 C with
       every wire load doubled, under the 5.0 GHz top of the range.
     - binding row
     - Every device carries junction areas, perimeters and oxide overlaps
       by that rule, written by the xschem device symbols. The kit's cards
       give no junction data, so the model's defaults apply and are named as
       such (DCO notes, Junction areas). The fixed node load came down from
       790 to 650 fF, so band 0 at fine 8 reads 5.33 GHz there.
     - the ``dco`` bench at every corner and both temperature ends;
       ``make dco-ends CORNER=ss WIRE_SCALE=2`` (DCO notes, Junction areas)
   * - DR37
     - In lock the half-cell dither did not make the TDC linear: the locked
       loop sits on one threshold, and the quantiser gain read 1.43, 1.77
       and 1.23 at 1 ps of random time error at tt, ss and ff.
     - loop bandwidth over 10 MHz at every corner
     - A 3-bit pseudo-random dither on seven identical units, each an eighth
       of a cell, with d/8 - 7/16 of a cell subtracted in the logic.
     - ``tdc`` bench rows ``tdc_dither_gap_error`` and ``tdc_in_lock_gain``
       at every corner; the ``loop`` bench's printed loop response of the six
       stored gain sets with the in-lock gain at every corner; the bandwidth
       rows on the model bench (*to come*)
   * - DR47
     - The lock point sits on one gap between dither thresholds, so that
       gap sets the in-lock gain, and binary loads off by 20% move it
       from 0.70 to 1.43.
     - bandwidth rows
     - Identical units, four, two and one on the three bits. With the
       correction centred the loop sits on the gap that closes the cell
       (the cell less the shift at code 7), so that gap is judged with the
       seven steps.
     - ``tdc`` bench row ``tdc_dither_gap_error`` (every gap within 2% of a
       cell) and ``tdc_in_lock_gain`` at half, one and twice the random
       error, at every corner
   * - DR48
     - Subtracting the whole dither moves the lock point 7/16 of a cell
       above the TDC's centre.
     - TDC range in the step runs
     - The logic subtracts d/8 - 7/16 of a cell.
     - ``logic`` bench dither checks of ``make logic-test``; the
       frequency-step run's codes (*to come*)
   * - DR41
     - The samplers hold the code for a whole cycle, but the retime flops
       took it on the falling edge, so the arithmetic had 1.7 ns and the
       flow missed setup by 1.025 ns at the kit's slow corner.
     - flow_setup_slack
     - The code is retimed on its own clock, a delay chain of the project's
       cells (``tdc_retime_delay``) after the sample edge, about 0.3 ns at
       ss. The latency from sample to code stays one reference cycle, and
       the SDC states the launch at both corners.
     - ``flow`` bench setup and hold slack; ``tdc`` bench retime delay and
       setup (``retime_delay_ps``, ``retime_setup_ps``) at every corner
   * - DR42
     - The logic mapped to about 14,000 generic cells and 834 flops, the
       normaliser 61% of it, every flop with a reset and a tie cell, and
       a minimum input delay counted before the tree added 355 hold
       buffers. The flow took 62 CPU minutes, so it was not in CI.
     - flow rows not in CI
     - The normaliser's products run a bit a cycle, flops keep only the
       reset they need, and the register port's delays count from the
       tree. The logic is 8,896 generic cells with 337 flops reset, and the
       flow bench is in CI. It still takes about 37 CPU minutes, over the
       15 planned (pending ``openroad_flow``).
     - ``flow`` bench in CI; ``logic`` bench cases and reset test; the six
       deliberate test bugs (``tests/logic.test``, logic-4 to logic-9)
   * - DR44
     - m and clk_enable were decoded after flops and missed their 500 ps
       output budget by 176 and 202 ps at ss after the tree.
     - flow_setup_slack
     - m, locked and clk_enable come from flops of their own, which take
       the next state, so the gate, locked and m follow register writes and
       lock on the same edges as before.
     - ``flow`` bench setup slack; ``make logic-test`` (the gate and lock
       checks) and the reset test
   * - DR39
     - The transistor run's decision compared the last change of the edge
       error with the model's within 2 ps, and one dither decision sets that
       change. In the clean-clone CI run of 3f8cf76 the ff run read -1.20 ps
       against the model's -3.39 ps and failed while both settled alike.
     - lock rows can fail a healthy loop
     - The decision compares the least-squares slope of the last five edge
       errors with the model's over the same edges, within 500 ppm of the
       interval (2 ps a cycle). The walking record, the constant offsets
       and a run that goes flat while the model moves 4 ps a cycle still
       give no lock.
     - unit tests check-22 to check-26f: the ff and tt records of that run
       give lock, the ff record no lock against a model 3 ps a cycle
       slower, and the tt record of d2259ab (rerun by ``signoff sim`` at
       that commit, last change -1.57 ps against -3.49 ps) gives lock, also
       against its model with the matched frequency moved by -50 ppm; the
       ``loop`` bench at every corner
   * - DR38
     - The phase-step comparison held the first two edges, which agree by
       construction (the lead is copied, the first correction reaches the
       ring after the next edge) and carry 43% of the power, so a model
       with G 25% high read 13 to 17% against the 20% limit.
     - model_phase_step weak
     - ``phase_step_error_pct`` leaves the two matched edges out of both
       sums. ``make model-sensitivity`` prints the figure with G times
       0.8, 1.25 and 2 and KP times 2, each a deliberate model bug applied
       to a copy of the model (Loop model notes, Sensitivity).
     - unit tests phase-1 to phase-7 and sens-1 to sens-5; the ``loop``
       bench's ``phase_step_error_pct`` at every corner; the sensitivity
       table on the loop folders of the clean-clone run of 3f8cf76
   * - DR40
     - Where the search kept a band other than its guess, it measured the
       kept band's fine step but the fit took the guess's, 4.2% low at ff in
       the clean-clone run of 3f8cf76.
     - model fit and loop gains
     - The kept band's two readings go into the fit, and the loop bench
       stops if the model's fine step in the kept band is more than 0.1%
       from the measured one.
     - unit test fit-5d (a kept band that steps 4% more than the guess);
       the ``loop`` bench's check at every corner
   * - DR49
     - A reference-frequency step that peaks at 6.5 TDC LSB is four to
       seven times the lock decision's 500 ppm, and over 20 cycles G times
       0.8 and 1.25 read about 17%.
     - model_frequency_step can neither be judged by the lock tests nor
       resolve G
     - The loop bench runs the whole deck a second time from the same
       bypass with FINE 7 LSB above the preset (8 at ff), which peaks at
       6.2 to 6.4 TDC cells on the model with div late, away from code 16.
       It runs 20 cycles after closing and has checks of its own, apart
       from the lock tests. A preset fine code outside 17 to 46 leaves it
       out and the row fails. It starts first at each corner, and
       ``freq_step_error_pct`` leaves out the two matched edges. The
       sensitivity runner prints the frequency step beside the phase step.
     - unit tests fstep-1 to fstep-12 and sens-1a, sens-3a, sens-3b and
       sens-6; the ``loop`` bench's ``freq_step_error_pct`` at every corner
       (18.3% at tt in ``signoff sim`` on b5404b0, while the ss and ff
       runs stopped in the start-up on the model before closing); the
       frequency-step column of the sensitivity table in the Loop model
       notes
   * - DR43
     - A target that band 0 reaches near fine 1 raised cal_fail. With the
       plant's band-0 period at 199.8 or 199.9 ps (5.0 GHz at fine 1.7 or
       0.85) the TDC stays at -16 half cells with the integrator on its
       rail, and the leaky rail count reached 255 in about 250 cycles while
       the phase closes at about 2 ps a cycle and needs about 1000.
     - false cal_fail at the ss end
     - The rail count is gone. A ring that cannot reach the target is told
       by its slips on the rail (DR53), and the time-out rests while a
       reachable one closes (DR54).
     - ``logic`` bench cases ``band-0 lock at fine 0.85`` and ``1.70``
       with their normalisation; both fail on the RTL of ab03fbc
   * - DR45
     - At the gear change the code took the bump and Kp,acq·e on the same
       edge, so for one cycle it was high by (Kp,acq - Kp)·e, 1.05 to
       1.26 LSB at tt.
     - a one-cycle kick in every hop
     - The switch edge runs at the acquisition gains with no bump. On the
       next edge the integrator takes (Kp,acq - Kp)·e' with e' the error
       of the switch edge, held in a flop of the filter, so the product
       comes from flops and the path from tdc_code is no longer. The
       difference is zero off that edge, so the product rests in lock.
     - ``logic`` bench ``acquisition gear change``, which now compares the
       filter's own y with the bench's on the switch edge and the edge
       after it; 280 of 280 switches miss on the RTL of ab03fbc
   * - DR51
     - One count threshold cannot tell a stale seed. One band is 0.8 counts
       at N = 10 on ff and 7.6 to 8.1 at N = 20 on ss, and a correct seed
       counted at fine 32 reads up to 6 or 7 counts off at ss, so a
       threshold that keeps it accepts a 9-band error at N = 10 on ff.
     - hop row, false cal_fail
     - The seed window counts at the stored band and fine code, so a
       correct seed reads within one count. Far off is more than that
       count plus two bands, by counts over 8 bands measured for each
       ratio at start-up with two windows. Nearer seeds move by the
       rounded number of bands. The search after a time-out is always the
       full one.
     - ``logic`` bench seeded hops at N = 10 on ff and N = 20 on ss with
       good seeds and seeds 3 and 9 bands high and low, and a seed 60
       bands off on tt
   * - DR52
     - Only the ratio in use walks, so the other seeds go stale by about 2
       bands every 10 °C at N = 10 on ff, and a fallback costs the seed
       window and the full search.
     - hop row near its stretch
     - At every walk in lock each other stored band moves by the walk
       times (s_k + 32)/(s_use + 32), by serial long division, kept with 8
       fractional bits. A fallback is 9 windows (1.26 µs), 10 with the
       band-0 step (1.40 µs).
     - ``logic`` bench ``seeded hop ff 2.5 to 5.0 GHz after a temperature
       ramp`` (11 walks at N = 10, one window at N = 20); with the upkeep
       cut out of a scratch copy the same hop took 9 windows and 1.36 µs
   * - DR53
     - A saturated TDC cannot show whether the error still grows: the
       reachable band-0 target and a ring 0.7% short both hold -16 half
       cells with the code on its rail. Only the short ring slips, every
       49 to 142 cycles from 2% to 0.7% short.
     - DR43 stays, or cal_fail is lost
     - Slips are counted with the code on the rail until lock or the next
       search, and the second raises cal_fail. A count cleared off the
       rail never reached two at 2% short, where the code spends about 6
       cycles of each slip on the rail.
     - ``logic`` bench band-0 locks at fine 0.85 to 6.40, and the rings
       0.7 to 2% short at a cold start, from acquisition and in lock
       (cal_fail 0.45 to 2.89 µs after the step or first search, against
       7 µs)
   * - DR54
     - The reachable case needs about 1000 cycles to close, but
       acquisition and tracking without lock time out at 512 cycles, so it
       searched again, timed out again and raised cal_fail.
     - DR43 stays
     - The time-out rests while the code sits on an end-band rail with the
       TDC saturated past it and no slip seen, for at most 1000 cycles a
       search.
     - ``logic`` bench ``band-0 lock at fine 0.85``; a scratch copy with
       the rest cut out timed out twice there and raised cal_fail
   * - DR46
     - The clean-clone CI took about 360 CPU minutes by the run folders'
       records (the shell's ``time`` saw 242): loop 180, dco 68, divider
       60, mismatch 24, model 14, tdc 12, with about 140 more to come.
     - CI time, and a 2-core host
     - The dco bench and the loop's search decks take the merged fine
       elements, and a search setting with no operating point is solved
       again in stages (the bank's levels as a nodeset, then vntol). The
       whole deck presets the preset band's off coarse plates through
       switches until the FINE write, and judges the bypass three plate
       time constants after their release. A divider count deck holds one
       window. ``signoff sim`` at tt, ss and ff (cpu23 branch) read the dco
       bench at 21.6 against 72.4 CPU minutes, the loop's searches at 126,
       119 and 242 s against 444, 437 and 710 s, its transistor runs at
       1377, 1217 and 1276 s against 1630, 1726 and 1570 s, and the divider
       at tt at 11.4 against 19.7 minutes.
     - the merged and unit-by-unit search settings agree within 3 ppm at
       every corner with the same preset; the ``dco_merge`` bench; unit
       tests of ``dco::nodeset``; the wall time and CPU of the clean-clone
       ``.ci/run`` in the README
   * - DR50
     - With the rows still to come and the flow, CI would need about 405
       CPU minutes against the 360 that 45 minutes on 8 cores hold.
     - CI time
     - CI's wall time and CPU are measured from the run folders and kept on
       the pending list (``ci_time``) against the 45-minute aim, with CI's
       120 minutes as the hard bound. The frequency-step run, the long pole,
       starts first at each corner.
     - the wall time and CPU of the clean-clone ``.ci/run`` in the README

Review of the logic's supply
----------------------------

The flow's power in lock put 7.5 pC a cycle on the stated network, where the
decks had carried 0.57 pC. The change that takes it (vdd_dco on a bump of its
own, the search read over one reference cycle) was read against the
specification and the plan with linear decks of the network, the ring as a
50 Ohm load and the other blocks as 89 Ohm (scratch decks, not kept). They
gave 56.8 mV of ringing on vdd_dco at 1.19 mW, against the 55 mV of the loop
bench's run on d12f1c6.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 28 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - DR55
     - With the logic's 1.19 mW on the shared package path, 0.71 mV of
       250 MHz ripple crossed the ring, and the loop bench read the spur at
       -34.34 dBc (tt, d12f1c6).
     - blocks ref_spur
     - vdd_dco takes a bump and package path of its own, and the return stays
       shared, so the logic's return current still reaches the ring
       (0.35 mV, about -40.3 dBc by the measured sensitivity, for the logic's
       share). The rest of the spur, through vdd to the code drivers, the
       buffer and the gate, is left to the transistor run.
     - ``loop`` bench ``spur_dbc`` at every corner
   * - DR56
     - The search read each setting from its first to its last crossing in
       a window that began on the logic's pulse, so a reading could come out
       up to 2,660 ppm high, and the fine-step memory read across 416% of a
       step at tt.
     - preset, fit and G
     - The pulses fall at 3 and 7 ns, 2 ns before each end of the 5 to 9 ns
       window, and the mean is taken over exactly the window from the ring's
       phase interpolated at each end (``measure::window_frequency``). The
       stepped run steps at 1 ns and is read over the same window.
     - unit tests window-1 to window-5; the ``loop`` bench's bypass error at
       every corner
   * - DR57
     - The pulse began 20 ps after the reference source edge, before the
       logic's clock had reached it, so the TDC's supply stood at 612 mV
       against 652 mV when it sampled, while the sample decks that fit its
       cell ran without the pulse. The phase step read 19.8% at tt (loop
       bench, e426ede).
     - model_phase_step
     - The pulse starts at the logic's clock pin, 40 ps after the source
       edge, peaks at the tree's mean latency from the flow bench at the
       corner and ends at twice it.
     - the ``flow`` bench's ``clock_latency_*`` figures; unit tests flow-32
       to flow-34; the ``loop`` bench's ``phase_step_error_pct`` at every
       corner
   * - DR58
     - The own bump gains its 6 dB only if its path is apart back to the
       source. With a quarter, half, three quarters or all of the 50 mOhm
       and 50 pH common, the logic's share reads -38.4, -36.8, -35.4 and
       -34.3 dBc.
     - ref_spur on a chip
     - The integration notes require vdd_dco on its own package net to the
       regulator, with at most a quarter of the path common to vdd.
     - the datasheet's supply table (*to come*)
   * - DR59
     - Each pulse rings the package at about 2 GHz, 120 mV peak to peak
       across the ring with the 200 ps pulse, and the sidebands 1.5 to
       2.5 GHz off the carrier reach -29.3 dBc, which the row at 250 MHz does
       not see.
     - deterministic jitter
     - The pulse now spreads over twice the tree's latency, which took the
       ringing to 81 mV in the same decks. The bench prints the largest
       sideband at 250 MHz to 2.5 GHz (``spur_offsets_dbc``) beside the row,
       and the datasheet states it.
     - unit test spur-6; the ``loop`` bench's ``spur_offsets_dbc`` at every
       corner
   * - DR60
     - The whole deck ran no reference edges between the register writes
       and the pause, so the logic's pulse load was off through the bypass
       that places the closing edge and matches the model. After closing the
       ring ran about 175 ppm faster, and the phase step read 21.7% at tt
       with the pulse spread over the tree's latency (loop bench, f59a297).
     - model_phase_step
     - The pulse load runs every 4 ns through the bypass. The reference
       stays still there, so the logic's state at closing and its dither
       sequence stay those of the model's run.
     - the ``loop`` bench's ``phase_step_error_pct`` and
       ``freq_step_error_pct`` at every corner
   * - DR61
     - The decks converted the flow's power at the kit's Liberty corner to a
       charge at the deck's own supply, which put 10% too much charge at ff
       (0.77 V against 0.735 V) and 10% too little at ss (0.63 V against
       0.665 V). The spur read -34.96 dBc at ff (loop bench, 5aeb38a).
     - ref_spur at ff
     - The decks draw the switched capacitance of the flow's figure (8.9 pF
       fast, 8.5 pF slow) at their own supply.
     - the ``loop`` bench's ``spur_dbc`` at every corner
