# Loop logic

The logic (`dhara_logic`, rtl/) runs on ref_clk at 250 MHz. The TDC samples on rising edge k and its code is retimed on the falling edge, so the path from `tdc_code` to the code registers is combinational and the new DCO code is registered at edge k+1, one reference cycle after the sample. Reset (`rst_n`, active low) is asserted asynchronously and released through a two-flop synchroniser.

The RTL is split into five files:

- `dhara_logic.sv` holds the registers, the read-back, the phase error with its dither correction, the ring enable and the clock-gate enable.
- `sequencer.sv` holds the start-up and hop sequence, the band search, the band walk with its learned steps, the six stored gain sets, the acquisition gear and cal_fail.
- `loop_filter.sv` is the PI filter with the first-order sigma-delta on the fine code.
- `normaliser.sv` runs the gain-normalisation pattern, fits the slopes and divides out the gains.
- `lock_detect.sv` asserts lock and detects a loss of lock.

## Reset and start-up

In reset the ring is stopped (`enable_n` high), the band is the slowest (255) and clk_out is gated (`clk_enable` low), so no clock above the target reaches the tile. enable_n falls on the first ref_clk edge after the synchroniser releases, which is the third edge after rst_n rises, and the logic comes up in bypass with the ring running at the slowest band. One reference cycle later the gate may open in bypass and hold, so clk_out can be characterised at preset codes.

A CTRL write of lock mode with the start bit set (CTRL = 5, or 13 with dither) runs the start-up sequence:

1. The sequencer waits for the ring to run.
2. For each ratio N = 10, 12, ... 20 in turn, it sets the divider modulus, runs a band search, restarts the divider, acquires at twice the nominal gains, tracks at the nominal gains until lock has held for 128 cycles, walks the band if the fine code is outside 8 to 55, and normalises. The gain set measured at each ratio is stored.
3. It then sets the modulus from RATIO, searches again (unless RATIO is 20, where the loop is already locked), acquires and tracks on the stored gains of that ratio.
4. `locked` is asserted, and clk_out opens, after 32 consecutive cycles with |e| ≤ 1 in that last tracking stage. It stays low through the whole calibration.

On the bench plant the sequence locks 13 to 17 µs after the CTRL write. A RATIO write during the calibration changes only the final ratio.

| state | code | what it does | leaves on |
|---|---|---|---|
| Idle | 0 | bypass or hold, or lock mode waiting for a CTRL write | CTRL write of lock mode |
| Close | 1 | closed loop from the present codes, no search, walk or normalisation | RATIO write (to Search), mode change |
| Ring | 2 | waits for the ring to run | ring running |
| Search | 3 | binary band search, fine at 32 | end of the eighth step (or the band-0 step) |
| Restart | 4 | div_restart pulse, then two cycles for its TDC sample | 4 cycles |
| Acquire | 5 | closed loop at twice the gains in use | \|e\| ≤ 2 for 8 cycles |
| Track | 6 | closed loop at the gains in use, band walks, lock detection | lock in calibration (after 128 cycles), loss of lock, rail, RATIO write |
| Prepare | 7 | a walk if the fine code is outside 8 to 55 | 1 cycle |
| Normalise | 8 | both filter paths held, fine-code pattern | gain set stored, or a reading out of bounds |
| Fail | 9 | cal_fail, last good codes held, loop open | CTRL write, RATIO write |

A CTRL write of lock mode without the start bit (CTRL = 1) closes the loop straight from the present codes on the edge after the write. After reset it runs on the gains in KP and KI. This is the loop bench's mode: it writes COARSE and FINE in bypass and then CTRL = 1 at a placed reference edge. The codes it produces are the same, cycle by cycle, as those of the logic before the sequencer was added (a scratch harness drove both with the loop bench's write sequence and 600 cycles of random TDC codes, and every code line, m, count_gate, reg_error and enable_n matched). Only `locked`, and clk_enable with it, differ, because lock now drops on a loss of lock (the random codes saturated the TDC for 4 cycles after lock).

## Hop, hold and bypass

A RATIO write with a new value in lock mode starts a hop. Lock drops on the next edge, which closes the clock gate, m takes the new value, and the sequencer searches, restarts the divider, acquires and tracks on the stored gains of the new ratio (the nominal gains if it was never normalised). clk_out opens again on the new lock. On the bench plant a hop settles within ±500 ppm in 1.0 to 1.4 µs, of which the search takes 1.12 µs.

Hold freezes the codes, the integrator and the sigma-delta, and opens the loop. A later CTRL = 1 closes the loop from the held codes, on the stored gain set of the ratio if the start-up has measured one and on KP and KI otherwise. Bypass puts COARSE and FINE on the code lines. The integrator follows FINE in bypass, so a switch from bypass to lock starts from the preset without a jump.

## Loop filter

The phase error is e = popcount(tdc_code) - 8, from -8 to +8, carried in half cells. A positive e means the div edge is early and the DCO fast, and a larger fine code adds capacitance, so both filter paths move by +K·e. The PI filter keeps the integrator with 16 fractional bits:

- integrator = clamp(integrator + Ki·e), clamped to 0..63.0
- y = clamp(integrator + Kp·e), clamped to 0..63.0
- a first-order sigma-delta adds the fractional bits of y into a 16-bit accumulator, and its carry adds one LSB, so fine = integer(y) + carry, clamped to 63

The fine code leaves the logic as `fine_therm` (bit i set when fine[5:3] > i) and `fine_bin` = fine[2:0], both registered, so the code lines never glitch. Both the integrator and y are clamped at 63.0 and not 63 plus a fraction, so the sigma-delta mean equals y on the rail as well.

With the dither bit set in CTRL, `tdc_dither` toggles every reference cycle in lock mode. It is meant to move the TDC threshold by half a cell, so that the count goes up by half a cell on average when it is high, and the logic subtracts that half cell from the error of the sample it was applied to. The TDC circuit has no dither input yet, so the bit must stay clear in any deck with the transistor TDC.

## Band search

The search runs with the fine code at 32 and clk_out gated. It starts from band 128 (bit 7). Each of its 8 steps sets a trial band, opens `count_gate` one cycle later for W = 32 reference cycles, and reads `freq_count` two cycles after the gate falls. freq_counter has no clear, so the logic takes the count at the rising edge of the gate and subtracts it, modulo 1024. A step takes 35 cycles and the search 1.12 µs. The trial bit is kept when the count reaches the target 16·N, so the search ends on the slowest band that is still at or above the target at fine 32, and the loop pulls in with the fine code or one walk.

An end band widens the count tolerance by the fine range left, 32 LSB at the design fine step of 6.5e-4 of f at 5.0 GHz (scaled with N), plus one count. That is 2 counts at N = 10 and 8 at N = 20. Band 0 is never a trial, so when every trial was too slow it gets a step of its own. The search raises cal_fail if band 255 still counts above the target by more than the tolerance, or band 0 below it.

When the search ends, `div_restart` pulses for one cycle, and the divider is to restart on the next reference edge so that the loop starts with no phase error. The transistor div_counter has no restart input yet, so in the transistor decks the divider runs freely through a search, and div_restart drives only its wire load. The loop model's divider takes it.

## Band walk

When the integer part of the fine integrator reaches 59, the band steps up by one and the integrator down by the learned coarse step for that carry, and at 4 the reverse. The step is kept apart for each carry length (the index of the highest bit that toggles, 0 to 7), since the binary weights differ there. Every entry starts at 31.5 fine LSB and is learned from the walks: 96 cycles after a walk in acquisition or tracking, the change of the integrator since the walk is stored, limited to 16 to 47 LSB. Walks run in acquisition, tracking and preparation, and not in Close. The loss-of-lock count rests for 32 cycles after a walk in lock. At band 0 and band 255 the walk holds, and a walk asked for beyond them while locked counts as a loss of lock.

## Normalisation

Normalisation runs only in lock on the nominal gains of the ratio. Both filter paths are held and the fine code steps by -8 for L cycles, +8 for 2L cycles and -8 for L cycles, four times. L is 0.5/G at the nominal G of the ratio, rounded (5 at N = 10 and 3 at N = 20), so the phase sweeps by about ±4 to ±5 cells. The sample read at an edge is the one taken one edge earlier, so the weights follow the pattern one cycle late. Each segment of n cycles is fitted by least squares over its n + 1 samples with integer weights 2i - n, the two half segments of a pattern sharing one slope. The up and down slopes are averaged over the four patterns, which takes out the held code's residual frequency. A pattern that clips the TDC is run again at half the length, and one that sweeps under 2.5 cells at twice the length, at most three times.

The fit gives G nominal over G measured in 12 fractional bits by long division (16 cycles), and the stored Kp and Ki are the nominal gains times that ratio. A reading outside 0.25 to 4 times nominal, or a slope of the wrong sign, raises cal_fail.

## Acquisition, lock and failures

After a search the loop runs at twice the gains in use until |e| ≤ 2 for 8 cycles. At the switch to the normal gains, Kp·e (which is Kp,acq - Kp times e) is added to the integrator, so the code does not jump.

Lock is asserted after 32 consecutive cycles with |e| ≤ 1. Loss of lock is a saturated TDC (code 0 or 16) for 4 consecutive cycles while locked, or a walk asked for beyond an end band while locked. It sets `lock_lost`, which stays set until STATUS is read, and drops locked. In the sequenced modes the sequencer then searches again at the same ratio. In Close only the flag is set.

cal_fail is raised by a search that ends at an end band with the count outside its tolerance, by a normalisation reading out of bounds, and by a fine code on the rail that points past an end band (fine 0 in band 0, 63 in band 255) for 256 cycles in acquisition or tracking. The sequencer then holds the last codes that were locked (255 and 32 if there were none) with the loop open and clk_out gated. cal_fail clears on the next CTRL write.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference clock |
| rst_n | in | 1 | reset, active low |
| tdc_code | in | 16 | retimed TDC thermometer code |
| freq_count | in | 10 | freq_counter output, f/2 edges modulo 1024 |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register write, taken on the rising edge of ref_clk |
| reg_re | in | 1 | register read, taken on the rising edge of ref_clk |
| reg_rdata | out | 16 | read data, registered at the read edge |
| coarse | out | 8 | band code |
| fine_therm, fine_bin | out | 7, 3 | fine code |
| m | out | 4 | divider modulus, N/2 |
| count_gate | out | 1 | freq_counter window, high for 32 cycles a search step |
| div_restart | out | 1 | one-cycle pulse when a search ends |
| tdc_dither | out | 1 | half-cell TDC threshold step on alternate cycles |
| locked | out | 1 | lock status |
| lock_lost | out | 1 | loss of lock, held until STATUS is read |
| cal_fail | out | 1 | calibration failed, last good codes held |
| reg_error | out | 1 | a write was rejected |
| enable_n | out | 1 | ring stop, high in reset, low from the first edge after the release |
| clk_enable | out | 1 | clk_gate enable, low in reset and for one cycle after enable_n falls, then locked in lock mode and high otherwise |

## Registers

| addr | name | field | reset | accepted values |
|---|---|---|---|---|
| 0 | CTRL | mode [1:0], start [2], dither [3] | 0 (bypass) | mode 0 bypass, 1 lock, 2 hold; bits 15:4 clear |
| 1 | RATIO | N [4:0] | 20 (m = 10) | even, 10 to 20 |
| 2 | COARSE | [7:0] | 255 (slowest band) | 0 to 255 |
| 3 | FINE | [5:0] | 32 | 0 to 63 |
| 4 | KP | unsigned, 12 fractional bits | 2569 (0.627) | any |
| 5 | KI | unsigned, 16 fractional bits | 1550 (0.0236) | any |
| 6 | STATUS | locked [0], lock_lost [1], cal_fail [2], calibrated [3], state [7:4] | 0 | read only |
| 7 | CODES | coarse [7:0], fine [13:8] | 255, 32 | read only |

The whole 16-bit word is checked, so a value with any bit set above its field is out of range. An out-of-range value, a write to STATUS or CODES, or an unknown address changes nothing and sets `reg_error`. It stays set until the next accepted write to CTRL. A read of an unknown address returns 0. Reading STATUS clears lock_lost. The start and dither bits act only in lock mode. COARSE and FINE reach the code lines only in bypass.

clk_enable is decoded from flops (the ring-running flop, mode and locked). Lock is the only mode code that closes the gate, so no step between the codes in use can glitch it. At reset assertion it can glitch for the skew between the asynchronous resets of those flops. clk_gate passes only whole clock pulses whenever its enable moves (Clock gate, Results), so such a glitch can at most let one more whole pulse through.

## Loop gains

The reset values of KP and KI come from rtl/loop_gains.svh, which holds the derivation for N = 20 at tt: G = (df/f per fine LSB)·T_ref/tau_tdc, Kp = 0.124/G and Ki = Kp·2π·1.5 MHz·T_ref. The measured inputs are the fine step in band 30 at tt, 2.32 MHz at 4.98 GHz (df/f = 4.66e-4), from the DCO search of the loop bench, and the TDC cell delay at tt, 9.43 ps, from the TDC phase sweep (doc/tdc.md). They give G = 0.198, Kp = 0.627 and Ki = 0.0236. The blocks have changed since. The TDC bench reads 10.31 ps a cell at tt, and the loop bench's search reads a fine step of 2.41 MHz at 5.03 GHz in band 31 at tt (df/f = 4.79e-4), which give G = 0.186 and alpha = 0.116, about 6% under the design value and inside the -25% to +21% window that holds the rows.

The nominal gains of ratio N are those values times 20/N, because the fine step in df/f grows in proportion to f and G with it. The start-up sequence acquires and normalises on them, and stores the measured sets. The KP and KI registers serve only the loop closed from the present codes, and only at a ratio that has no stored set.

## Co-simulation

`make logic` (rtl/rtl.mk) compiles rtl/cosim/dhara_cosim.sv and the RTL into build/logic/dhara_cosim.vvp. spice/logic_cosim.sp holds `.subckt logic` with the port list of the logic followed by vdd and vss. Inside it every input passes an adc_bridge (thresholds 0.3 and 0.7 of vdd, 1 ps delays, measured against vss), the d_cosim instance runs Icarus (`simulation="ivlng"`, output delay 1 ps), and every output passes a dac_bridge (0 to vdd, 20 ps edges). The model loads `dhara_cosim.vvp` from the folder ngspice runs in, so a run folder links or copies build/logic/dhara_cosim.vvp there. A deck sets `.param vdd` before the include takes effect, as the corner params do.

```
.param vdd=0.7
.include spice/logic_cosim.sp
xlogic ref_clk rst_n tdc_code_0 ... tdc_code_15 freq_count_0 ... freq_count_9 reg_we
+ reg_addr_0 ... reg_addr_3 reg_wdata_0 ... reg_wdata_15 coarse_0 ... coarse_7
+ fine_therm_0 ... fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 m_0 ... m_3
+ count_gate locked reg_error enable_n clk_enable div_restart vdd vss logic
```

The wrapper ties reg_re low and leaves reg_rdata, tdc_dither, lock_lost and cal_fail inside, because the TDC has no dither pin and the decks have no use for the rest yet. div_restart is the last output. It reaches the loop model's divider, and in spice/pll_top.sp it drives only its 1 fF wire load until div_counter has a restart input.

The wrapper also prints a trace from the RTL's own signals, on the falling reference edge after the rising edge that made each change, with the time of that rising edge in ps. Each line is flushed at once, so ngspice's progress output cannot split it. The loop model reads it (Loop model notes, Deck and cases).

| line | printed when |
|---|---|
| `normalised: ratio N kp KP ki KI time_ps T` | the sequencer stores the gain set of ratio N (raw register units, Kp with 12 and Ki with 16 fractional bits) |
| `sequence: state S ratio N band B time_ps T` | the sequencer state changes (codes as in the state table, N = 2m) |
| `locked: L time_ps T` | locked changes |
| `cal_fail: F time_ps T` | cal_fail changes |

model/standin/logic_demo.sp shows the wrapper working: reset, a FINE write in bypass, the switch to lock with e = +1, and a rejected RATIO write (fine 32 after reset, 20 in bypass, 21 after 36 cycles in lock where y = 21.1, m = 10, and reg_error and locked asserted at 200 ns). A copy of the deck with its include path made absolute was run in ngspice with the present RTL and gave the same figures.

Points to know when the logic goes into a transistor deck:

- The outputs reach the deck only from the first input event, and read 0 V before it. The rst_n edge serves, so a deck should release reset early (the demonstration releases it at 1 ns).
- The wrapper keeps the last known level of each input while its bridge reads x, between the two thresholds. Without that, Icarus takes 0 to x and x to 1 as two rising edges and the logic is clocked twice per reference edge.
- The wrapper has two input ports (28 and 21 bits) and one output port (28 bits), in this order. The Icarus shim moves each port as one 32-bit VPI word, so one 49-bit input vector loses its upper bits. It also maps the first bridge of a port to the leftmost bit, so the port ranges ascend.

## Logic bench

The `logic` bench (benches/logic.tcl) runs two Icarus testbenches and prints two figures, `reset_unknown_outputs` and `failures`, with a line for every case and the name of every failed case. It takes about 14 s.

The second testbench, tests/logic/logic_tb.sv, closes the logic's loops around a behavioural plant, tests/logic/loop_plant.sv. The plant is a SystemVerilog stand-in for the ngspice loop model, which runs by hand only so far (`doc/model.md`) and has not been run around these cases. It holds:

- a DCO with 1/f = base + slope·C, where C is the fine code plus the binary coarse bank of 31.5 fine LSB a coarse LSB, each bit with its own weight error (0, +1, -1.5, +2, -2.5, +3, -2 and +1.5 fine LSB for bits 0 to 7), so the fine step in Hz grows with f squared
- a frequency offset that the cases use as a disturbance or a drift
- div2 and the counter of modulus N/2 as phase division, restarted with a div edge on the reference edge after div_restart, or a stated time before or after that edge
- a TDC quantiser, count = floor(8 + t/τ + dither/2) saturating at 0 and 16, where t is the time by which the div edge leads the reference edge (plus the jitter of the set), driven on the falling edge
- freq_counter counting f/2 edges while count_gate is high, from an arbitrary start value with no clear

| set | base (1/f at band 0, fine 0) | slope | TDC cell | note |
|---|---|---|---|---|
| tt | 103.2 ps | 0.096 ps | 10.3 ps | 5.0 GHz in band 31 at fine 32, fine step 2.4 MHz there |
| ss | 186.85 ps | 0.117 ps | 14.7 ps | band 0 at 5.35 GHz as in the DCO notes, 2.9 MHz step at 5.0 GHz |
| ff | 76.3 ps | 0.0597 ps | 7.6 ps | ring 2.45 times faster than ss at band 0, band 255 at fine 55 near 1.79 GHz |
| gain_0.5 | as tt | as tt | 20.6 ps | G half of tt |
| gain_2 | as tt | as tt | 5.15 ps | G twice tt |
| ss_band0 | 199.06 ps | 0.117 ps | 14.7 ps | 5.0 GHz only in band 0 near fine 8 |
| tt_jitter | as tt | as tt | 10.3 ps | 3 ps rms of Gaussian jitter on the div edge at the TDC, fixed seed |
| narrow | 227.27 ps | 0.117 ps | 14.7 ps | band 0 at 4.4 GHz, so 4.5 and 5.0 GHz are out of range |
| ff_band255 | 77.0 ps | 0.040 ps | 7.6 ps | 2.5 GHz only in band 255, near fine 41 |
| fast | 76.64 ps | 0.035 ps | 7.6 ps | band 255 at fine 63 near 2.78 GHz, so 2.5 GHz is out of range |

Frequency settling is judged on the DCO frequency averaged over every window of 4 reference cycles. A case settles at the end of the last window outside ±500 ppm, measured from the register write, and every window up to 150 cycles after lock must be inside. A hop passes if it locks, settles within 2 µs, pulses div_restart once, closes the gate within 2 cycles of the write with m already new, and never opens it before lock. Normalisation passes if Kp·G at every ratio, with the plant's own G at N·250 MHz, lies within 0.093 to 0.150.

| case | sets | result |
|---|---|---|
| cold start at N = 20 | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, locked after 13.3 to 15.8 µs |
| normalisation at all six ratios | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, Kp·G from 0.115 to 0.132 |
| hop 5.0 to 2.5 GHz | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, settled in 1.16, 1.34, 1.30, 1.16, 1.15, 1.15 µs |
| hop 2.5 to 5.0 GHz | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, settled in 1.16, 1.37, 1.24, 1.16, 1.00, 1.20 µs |
| hop 5.0 to 4.5 GHz | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, settled in 1.30, 1.34, 1.36, 1.25, 1.27, 1.32 µs |
| cold start at N = 10 | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, locked after 14.5 to 17.0 µs |
| hop 2.5 to 5.0 GHz after the cold start at N = 10 | tt | pass, settled in 1.16 µs |
| hop 5.0 to 2.5 GHz with the divider restarted 60 ps late | tt | pass, settled in 1.21 µs |
| hop 2.5 to 5.0 GHz with the divider restarted 60 ps early | tt | pass, settled in 1.18 µs |
| drift of +2% and back over 48 µs | tt | pass, two walks with lock held, step for a carry of 5 learned as 34.7 against 35.5 LSB, worst window 1776 ppm at the first walk and 369 ppm at the second |
| loss of lock and recovery (2% frequency step) | tt | pass, lock_lost after 6 cycles, STATUS bit 1 then 0, settled again in 1.15 µs |
| out-of-range RATIO, COARSE (256) and CTRL writes | tt | pass, reg_error set, m, COARSE and mode kept, lock held, no search |
| hold | tt | pass, no code change in 100 cycles with the DCO moved 0.3%, gate open |
| bypass | tt | pass, codes and DCO frequency from COARSE and FINE |
| cold start with 5.0 GHz only in band 0 | ss_band0 | pass, locked in band 0 at fine 9, no cal_fail |
| walk beyond the end band (ring slowed 0.8% in band 0) | ss_band0 | pass, lock_lost, then cal_fail with codes 0/5 held |
| cold start at N = 10 with 2.5 GHz only in band 255 | ff_band255 | pass, locked in band 255 at fine 42, no cal_fail |
| walk beyond the slowest band (ring sped up 0.8% in band 255) | ff_band255 | pass, lock_lost, then cal_fail with codes 255/59 held |
| calibration cannot succeed | narrow | pass, cal_fail at 10.2 µs, codes 5/38 held for 200 cycles, gate closed |
| calibration cannot succeed at the slowest band (N = 10) | fast | pass, cal_fail at 1.16 µs, at the end of the first search, codes 255/32 held for 200 cycles, gate closed |
| acquisition gear change | all | pass, 118 switches, the code after each within Ki·e plus one LSB of the code at acquisition gains |

The run above (`signoff sim signoff/dhara.toml logic --corner tt` on the 8-bit RTL) gave `failures = 0` and `reset_unknown_outputs = 0`. The first walk of the drift case uses the default step, 4 LSB short of the plant's carry into bit 5, so the frequency leaves ±500 ppm there for a few cycles while the loop holds lock. The walk back uses the learned step and stays inside. The ff_band255 and fast sets exercise the slow end: the search keeping band 255, the walk held there, the rail at fine 63 and the search failure at the last band. The gear check clamps the code at acquisition gains to 0 to 63 and adds a walk on the same edge, as the filter does.

The reset test checks every output after reset with the clock stopped, after four reference cycles in reset, and after each of eight edges from the release. An x or z bit, COARSE other than 255, or a wrong enable_n or clk_enable (high and low in reset, enable_n low from the third edge on and clk_enable high from the fourth) each add one to reset_unknown_outputs. The test also holds reg_we and reg_re at x after reset. Icarus takes an x condition as false, so the registers keep their reset values.

## Tests

| test | command | result |
|---|---|---|
| reset test and the bench around the plant | `tclsh benches/logic.tcl` | reset_unknown_outputs = 0, failures = 0 |
| reset test with enable_n, COARSE or clk_enable forced wrong | `tclsh tests/run.tcl` (logic-3) | a count above 0 for each |
| bench around the plant with the gear-change bump forced off, and with div_restart forced low | `tclsh tests/run.tcl` (logic-4, logic-5) | the gear-change and band-0 end-band cases fail, and only the 21 hops fail |
| filter, sigma-delta, lock, gate enable, dither and register checks | `make logic-test` (tests/logic/loop_tb.sv) | 37 passed, 0 failed |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top dhara_logic"` | 11885 generic cells with 792 flops, no read_slang warnings |

The loop testbench checks the reset gains, the gate open in bypass, the bypass codes and their decode, the switch to lock without a jump, the integrator slope (20 cycles of e = +1 give exactly 20·KI), the proportional step, the sigma-delta mean (the sum of 2^16 codes equals y exactly), the lock count (not at 31 cycles, asserted at 32, restarted by |e| = 2) with clk_enable closed until locked and open from it, the gate kept open into hold, both clamps without windup, every register rejection, the dither toggling every cycle with its half cell taken out of e, and the read-back of CTRL, STATUS and CODES.

## Not built

- div_counter has no restart input and the TDC has no dither input, so div_restart reaches only the loop model and tdc_dither no circuit yet. The bench stands in for the restart latency of a real divider with two hops whose restarted div edge comes 60 ps late and 60 ps early, and nothing longer has been tried.
- The bench closes the loop around the SystemVerilog plant only, not around the ngspice loop model. The plant has no coarse-plate transient (2.9 ns time constant), no supply pushing and no TDC offset or nonlinearity, and only the tt_jitter set has jitter.
- A trial faster than 6.5 GHz is possible at ff (band 32 near 7.3 GHz on the plant's fit, if band 64 falls just under 5.0 GHz), above the rate that div2_tspc and freq_counter are sized for.
- The logic has not been through the OpenROAD flow, so its timing and power are not known.
- The rail count restarts whenever the fine code leaves its rail, and acquisition has no time-out. An acquisition in an end band that keeps slipping whole div periods therefore never raises cal_fail. The band-0 case shows it with the gear-change bump forced off (logic-4), where cal_fail does not come within 8,000 cycles.

## Design notes

- Icarus cannot read `small`, `cell` or `step` as signal names. The first is a charge strength and the others are keywords of SystemVerilog configurations and timing, so they were renamed.
- Icarus takes no packed array parameters, so the per-ratio tables in loop_gains.svh are flat vectors.
- read_slang takes every uninstantiated module as a top, and then `synth -top dhara_logic` finds no dhara_logic once the cosim wrapper is read. The wrapper lives in rtl/cosim/ so that rtl/*.sv holds only synthesisable RTL.
- An include guard in loop_gains.svh hid the gains from the second module that included it, because the file is included inside each module. The guard was removed.
- An unsized `'0` in one arm of a conditional made the whole integrator sum unsigned, so the halved KI term was shifted logically and a negative error drove the integrator to the top rail. The zero is now signed.
- The first normalisation started as soon as lock asserted. The integrator was still moving, the phase drifted 4 cells over the four patterns and clipped the TDC, and the halved patterns then read G 3 times low at N = 10 with 2 times the gain. The sequencer now waits 128 cycles in lock first.
- A 49-bit d_cosim input port put ref_clk on a tdc_code bit, and the logic never saw a clock. The inputs were split into two ports under 33 bits.
- With 0.3/0.7 bridge thresholds, each reference edge clocked the logic twice, and an x sampled by the stand-in TDC reached the integrator and stayed there (fine code at 0.5 vdd from 75 ns on). The wrapper now holds the last known input level, and the stand-in TDC bridges use one threshold.
- The fine outputs reset to 0, so the stand-in DCO ran 2% fast during reset. They now reset to the FINE reset value, 32.
- d_cosim has its own output delay, which defaults to 1 ns, and it was not set. Every logic output reached the deck about 1 ns after its reference edge. It is now 1 ps.
- COARSE reset to band 0, the fastest, so at ff the ring ran far above the tile's maximum from reset until software wrote COARSE. It now resets to the slowest band with the ring stopped.
