# Loop logic

The logic (`dhara_logic`, rtl/) runs on ref_clk at 250 MHz. The TDC samples on rising edge k and retimes its code on its own clock a delay chain later (about 0.5 ns after the edge at the ref_clk pin at ss, TDC notes, Retime clock). The path from `tdc_code` to the code registers is combinational, and the new DCO code is registered at edge k+1, one reference cycle after the sample, so the arithmetic has about 3.5 ns. Every output that leaves the logic comes straight from a flop. Reset (`rst_n`, active low) is asserted asynchronously and released through a two-flop synchroniser.

The RTL is split into five files:

- `dhara_logic.sv` holds the registers, the read-back, the phase error with its dither correction, the ring enable and the clock-gate enable.
- `sequencer.sv` holds the start-up and hop sequence, the band search with its seeds, the band walk with its learned steps, the six stored gain sets, the acquisition gear and cal_fail.
- `loop_filter.sv` is the PI filter with the first-order sigma-delta on the fine code.
- `normaliser.sv` runs the gain-normalisation pattern, fits the slopes and divides out the gains.
- `lock_detect.sv` asserts lock and detects a loss of lock.

## Reset and start-up

In reset the ring is stopped (`enable_n` high), the band is the slowest (255) and clk_out is gated (`clk_enable` low), so no clock above the target reaches the tile. enable_n falls on the first ref_clk edge after the synchroniser releases, which is the third edge after rst_n rises, and the logic comes up in bypass with the ring running at the slowest band. One reference cycle later the gate may open in bypass and hold, so clk_out can be characterised at preset codes.

A CTRL write of lock mode with the start bit set (CTRL = 5, or 13 with dither) runs the start-up sequence:

1. The sequencer waits for the ring to run.
2. For each ratio N = 10, 12, ... 20 in turn, it sets the divider modulus, runs the full band search, counts two windows 8 bands apart around the band found, restarts the divider, acquires at twice the nominal gains, tracks at the nominal gains until lock has held for 128 cycles, walks the band if the fine code is outside 8 to 54 (except in an end band), and normalises. The gain set measured at each ratio is stored, and with it the seed of the ratio: the band and fine code of the lock and the counts over 8 bands.
3. It then sets the modulus from RATIO, searches again from the seed of that ratio (unless RATIO is 20, where the loop is already locked), acquires and tracks on the stored gains of that ratio.
4. `locked` is asserted, and clk_out opens, after 32 consecutive cycles with |e| ≤ 1 in that last tracking stage. It stays low through the whole calibration.

On the bench plant the sequence locks 16.1 to 17.1 µs after the CTRL write, and 17.3 to 20.6 µs when 5.0 GHz lies only in band 0. The serial products of the normaliser (Normalisation) take 41 cycles more than the parallel ones did at each of the six ratios, about 1.0 µs in all, and the two slope windows 70 cycles a ratio, 1.7 µs in all. The last search is seeded, which gives back about 1 µs of it.

A RATIO write is taken in every state. Out of calibration (Close, Search, Restart, Acquire, Track, Fail) it starts a search for the new ratio on the next edge. In calibration (Ring, Search, Restart, Acquire, Track, Prepare, Normalise) the sequencer goes on with the ratio it is measuring and searches for the one in RATIO once the last gain set is stored. In Idle, in bypass or hold, it sets the divider modulus and the search waits for the next CTRL write. In Fail it ends the failed calibration: the sequencer searches for the new ratio on the gain sets stored so far (the nominal gains for the rest), and cal_fail stays set until the next CTRL write.

| state | code | what it does | leaves on |
|---|---|---|---|
| Idle | 0 | bypass or hold, or lock mode waiting for a CTRL write | CTRL write of lock mode |
| Close | 1 | closed loop from the present codes, no search, walk or normalisation | RATIO write (to Search), time-out (to Search, then Fail), mode change |
| Ring | 2 | waits for the ring to run | ring running |
| Search | 3 | seed window at the stored codes, or binary band search at fine 32 followed in calibration by two slope windows | a seed within reach, the end of the eighth step (or the band-0 step) or of the slope windows, RATIO write out of calibration |
| Restart | 4 | div_restart pulse, then two cycles for its TDC sample | 4 cycles, RATIO write out of calibration |
| Acquire | 5 | closed loop at twice the gains in use | \|e\| ≤ 2 for 8 cycles, time-out, second slip on the rail, RATIO write out of calibration |
| Track | 6 | closed loop at the gains in use, band walks, lock detection | lock in calibration (after 128 cycles), loss of lock, time-out, second slip on the rail, RATIO write out of calibration |
| Prepare | 7 | a walk if the fine code is outside 8 to 54, except in an end band | 1 cycle |
| Normalise | 8 | both filter paths held, fine-code pattern; in an end band the loop runs between patterns | gain set stored, or a reading out of bounds or clipped |
| Fail | 9 | cal_fail, last good codes held, loop open | CTRL write, RATIO write |

| fixed setting | value | where |
|---|---|---|
| time-out | 512 cycles (2.05 µs) without lock in Acquire, Track or Close; the first runs the full search again, the second in a row raises cal_fail; lock or a CTRL or RATIO write ends the run of time-outs | sequencer.sv, WaitLimit |
| time-out rest | the time-out does not count while the code sits on its rail in an end band with the TDC saturated past it and no slip seen, for at most 1000 cycles a search | sequencer.sv, RailHoldLimit |
| slips | a saturated error that turns from past the end band to the other side in one cycle, with the code on its rail (0 in band 0, 63 in band 255); cal_fail at the second, cleared by lock or a search | sequencer.sv |
| seed window | 32 cycles at the stored band and fine code; within 1 count of 16 N the seed is kept, beyond 1 count plus 2 bands the full search follows | sequencer.sv, end_seed |
| slope windows | 32 cycles each at the band found less 4 and plus 4 (clamped to 0 to 255), fine 32, in calibration only | sequencer.sv |
| seed upkeep | every walk in lock moves each other stored band by (s_k + 32)/(s_use + 32), s in bands, 8 fractional bits | sequencer.sv, SeedOffset |
| loss past an end band | 16 cycles with the code on its rail and \|e\| > 1 cell pushing past it, while locked | sequencer.sv, BeyondLimit |
| end-band pattern | fine code c below 8 or above 54 in the band kept: steps -min(8, c) and +min(8, 62 - c), L halved, eight patterns, the loop re-centring the phase between them | normaliser.sv |

A CTRL write of lock mode without the start bit (CTRL = 1) closes the loop straight from the present codes on the edge after the write. After reset it runs on the gains in KP and KI. This is the loop bench's mode: it writes COARSE and FINE in bypass and then CTRL = 1 at a placed reference edge. The codes it produces are the same, cycle by cycle, as those of the logic before the sequencer was added (a scratch harness drove both with the loop bench's write sequence and 600 cycles of random TDC codes, and every code line, m, count_gate, reg_error and enable_n matched). Only `locked`, and clk_enable with it, differ, because lock now drops on a loss of lock (the random codes saturated the TDC for 4 cycles after lock).

## Hop, hold and bypass

A RATIO write with a new value in lock mode starts a hop. Lock drops on the next edge, which closes the clock gate, m takes the new value, and the sequencer searches from the seed of the new ratio (Seeded search), restarts the divider, acquires and tracks on the stored gains of the new ratio. A ratio that was never normalised has no seed, and its hop runs the full search on the nominal gains. clk_out opens again on the new lock. On the bench plant a hop with a good seed takes one window (0.14 µs) and locks 0.31 to 0.37 µs after the write, and one whose seed falls back takes nine windows and settles in 1.28 to 1.48 µs (Logic bench).

Hold freezes the codes, the integrator and the sigma-delta, and opens the loop. A later CTRL = 1 closes the loop from the held codes, on the stored gain set of the ratio if the start-up has measured one and on KP and KI otherwise. Bypass puts COARSE and FINE on the code lines. The integrator follows FINE in bypass, so a switch from bypass to lock starts from the preset without a jump.

## Loop filter

The phase error is e = popcount(tdc_code) - 8, from -8 to +8 cells, less the dither correction below. The loop filter takes it in sixteenths of a cell (9 bits, signed). The sequencer, the normaliser and the lock detector take it rounded to half cells (6 bits, signed), as before the dither had three bits, so their thresholds keep their meaning. A positive e means the div edge is early and the DCO fast, and a larger fine code adds capacitance, so both filter paths move by +K·e. KP and KI keep their meaning in fine LSB per cell of error, and the products drop the error's four fractional bits. The PI filter keeps the integrator with 16 fractional bits:

- integrator = clamp(integrator + Ki·e), clamped to 0..63.0
- y = clamp(integrator + Kp·e), clamped to 0..63.0
- a first-order sigma-delta adds the fractional bits of y into a 16-bit accumulator, and its carry adds one LSB, so fine = integer(y) + carry, clamped to 63

The fine code leaves the logic as `fine_therm` (bit i set when fine[5:3] > i) and `fine_bin` = fine[2:0], both registered, so the code lines never glitch. Both the integrator and y are clamped at 63.0 and not 63 plus a fraction, so the sigma-delta mean equals y on the rail as well.

With the dither bit set in CTRL, `tdc_dither[2:0]` carries a new code d every reference cycle in lock mode, the low three bits of a 15-bit LFSR (x^15 + x^14 + 1) that steps three bits a cycle, so every code occurs (code 0 once less in 32,767 cycles) and successive codes are uncorrelated. The TDC takes d on the falling edge of ref_clk and then delays its sample clock by d eighths of a cell (TDC notes, Dither). One cycle after d leaves the logic its sample's code arrives, and the logic subtracts d/8 - 7/16 of a cell from that sample's error, which in sixteenths is 2d - 7. The dither less its mean keeps the lock centred in the TDC's range. The corrected error is odd in sixteenths while the dither runs, so its rounding to half cells never ties. With the bit clear, or outside lock mode, d is 0 and nothing is subtracted. The loop bench closes its transistor and settling runs with the dither bit set, and the loop model's TDC takes the same code with the shift of each code measured at the corner.

## Band search

The search runs with the fine code at 32 and clk_out gated. It starts from band 128 (bit 7). Each of its 8 steps sets a trial band, opens `count_gate` one cycle later for W = 32 reference cycles, and reads `freq_count` two cycles after the gate falls. freq_counter has no clear, so the logic takes the count at the rising edge of the gate and subtracts it, modulo 1024. A step takes 35 cycles and the search 1.12 µs. The trial bit is kept when the count reaches the target 16·N, so the search ends on the slowest band that is still at or above the target at fine 32, and the loop pulls in with the fine code or one walk.

An end band widens the count tolerance by the fine range left, 32 LSB at the design fine step of 6.5e-4 of f at 5.0 GHz (scaled with N), plus one count. That is 2 counts at N = 10 and 8 at N = 20. Band 0 is never a trial, so when every trial was too slow it gets a step of its own. The search raises cal_fail if band 255 still counts above the target by more than the tolerance, or band 0 below it.

When the search ends, `div_restart` pulses for one cycle. div_counter holds its count loaded while the pulse lasts and releases it on the next edge of f/2 after the pulse ends, so the first div edge comes one div period later, on the reference edge after that, late by a fixed delay and at most one f/2 period (0.33 to 0.88 ns in the divider bench, Divider notes). The TDC then saturates with a known sign, and acquisition pulls the phase in. The loop model's divider takes the pulse too, and so far pulls div exactly onto the reference edge.

The logic does not bound the trial bands. The fastest trial that the search can reach is band 0 at fine 32, and at ff, -20 °C the divider bench counts f/2 edges right at 13.89 GHz, above band 0 there (12.81 GHz at fine 0 in the dco bench with junction areas, 13.93 GHz before them). The re-centred ring is slower at band 0 than the ring without junctions, so the fast count deck stays where it was. Scratch runs at ff counted right up to 20 GHz through dco_buffer, div2_tspc and freq_counter (Divider notes, Band-search ceiling). At tt the fast count deck stays at 6.49 GHz. From right counts the fastest tt trial is band 16, near 6.5 GHz when 5.0 GHz lies just under band 32, so band 0 at tt (about 9.6 GHz at -20 °C) is reached only after a wrong count and is not in the bench.

### Seeded search

The full search takes 8 windows (1.12 µs), and on the model that alone held every hop past the 1 µs stretch row. A hop therefore starts from a seed that the start-up stored for its ratio: the band and fine code of the lock there, and the counts over 8 bands beside that band (review item DR51).

- The seed window counts 32 cycles at the stored band and fine code, which also serve as the preset through Search and Restart. A correct seed reads 16 N within one count at every ratio, since these codes locked there. At fine 32 it could read 6 or 7 counts off at ss, because the lock fine code lies anywhere in 8 to 55.
- Within 1 count the seed is kept and the divider restarts.
- Within 1 count plus 2 bands, by the stored slope, the band moves by the number of bands that the count is off, rounded (up when the count is high), and the divider restarts with the stored fine code.
- Further off, the full search follows. A fallback then takes 9 windows (1.26 µs), or 10 with the band-0 step (1.40 µs), inside the 2 µs row.

One band is 0.8 counts at N = 10 on ff and 7.6 to 8.1 counts at N = 20 on ss, so no single count threshold serves every ratio. The slope is measured once, in calibration, with two windows 8 bands apart (the band found less 4 and plus 4, at fine 32) after the full search. The search at start-up, after a time-out and for a ratio without a stored set is always the full one. A loss of lock searches from the seed, which for the ratio in use follows the band and fine code on every cycle of lock.

Only the ratio in use walks, so the other seeds go stale with temperature, by about 2 bands every 10 °C at N = 10 on ff (review item DR52). Temperature scales the whole node capacitance alike, so one band at band s_use is worth (s_k + 32)/(s_use + 32) bands at band s_k, where 32 bands stand for the fixed load. At every walk in lock the sequencer moves each other stored band by that amount, kept with 8 fractional bits. The quotients run a bit a cycle by long division, one ratio after another (19 cycles a ratio, 114 a walk), and walks that come during a pass wait in a counter. On the ff plant 11 walks at N = 10 (band 171 to 182) moved the stored band at N = 20 from 65 to 70.18, and the hop there found band 71 with one window. With the upkeep cut out of a scratch copy, the same hop took 9 windows and settled in 1.36 µs.

| register | width | written |
|---|---|---|
| seed_band | 6 × 16 bits, 8 fractional | at the store of the gain set, on every cycle of lock at that ratio out of calibration, by the upkeep |
| seed_fine | 6 × 6 bits | with seed_band, from the integrator rounded |
| seed_slope | 6 × 10 bits | counts over 8 bands, at the second slope window |

The seeds have no reset. Each is written before its normalised bit is set, and a ratio without that bit runs the full search.

## Band walk

When the integer part of the fine integrator reaches 59, the band steps up by one and the integrator down by the learned coarse step for that carry, and at 4 the reverse. The step is kept apart for each carry length (the index of the highest bit that toggles, 0 to 7), since the binary weights differ there. Every entry starts at 31.5 fine LSB and is learned from the walks: 96 cycles after a walk in acquisition or tracking, the change of the integrator since the walk is stored, limited to 16 to 47 LSB. Walks run in acquisition, tracking and preparation, and not in Close. The loss-of-lock count rests for 32 cycles after a walk in lock.

At band 0 and band 255 the walk holds and the fine code uses its whole range, so a lock at fine 0 to 7 in band 0 (or 56 to 63 in band 255) that still reaches the target is a lock. It is lost only when the code sits on its rail and the error keeps pushing past it (more than one cell, negative in band 0 and positive in band 255) for 16 cycles.

## Normalisation

Normalisation runs only in lock on the nominal gains of the ratio. Both filter paths are held and the fine code steps by -m_down for L cycles, +m_up for 2L cycles and -m_down for L cycles. L is 0.5/G at the nominal G of the ratio, rounded (5 at N = 10 and 3 at N = 20), so the phase sweeps by about ±4 to ±5 cells. The sample read at an edge is the one taken one edge earlier, so the weights follow the pattern one cycle late. Each segment of n cycles is fitted by least squares over its n + 1 samples with integer weights 2i - n, the two half segments of a pattern sharing one slope. G = (s_up - s_down)/(m_up + m_down), summed over the patterns, which takes out the held code's residual frequency.

- Away from the ends (the held code c within 8 to 54, where Prepare's walk brings it) m_up = m_down = 8 and four patterns run back to back, each ending where the next begins.
- In an end band, where c cannot be walked into 8 to 54, m_down = min(8, c) and m_up = min(8, 62 - c). The top step stops one LSB short of 63 so that the fractional bits of the held code never clamp, and no step clips. With unequal steps the phase drifts over a pattern, by (m_up - m_down)·2L·G cells, so after each pattern the loop runs at the nominal gains until |e| ≤ 1 cell for 8 cycles (at most 128), and the next pattern starts from there. L starts at half its value, since the +m_up segment alone sweeps 2·m_up·L·G, and eight patterns are averaged.

A pattern that clips the TDC is run again at half the length, and one that sweeps under 2.5 cells at twice the length, at most three times. A reading that still clips after that is not stored, and the normalisation fails.

The fit gives G nominal over G measured in 12 fractional bits by long division (16 cycles), and the stored Kp and Ki are the nominal gains times that ratio. The wide products run a bit a cycle by shift and add, since they are needed once a pattern run, which takes hundreds of cycles:

| product | width | cycles |
|---|---|---|
| slope sum, sum_up·full - sum_down·half | 32 bits, signed | 11, beside the next two |
| factor, the product of the two least-squares sums times the summed steps | 28 bits | 8 |
| numerator, factor times 64·G nominal | 48 bits | 16 |
| Kp and Ki, the nominal gains times the quotient | 32 bits each, side by side | 16 |

The slope and the gains are built in the divider's own registers, and the products of the two least-squares sums come from a table of the eight pattern lengths. A reading outside 0.25 to 4 times nominal, a clipped reading, or a slope of the wrong sign raises cal_fail.

## Acquisition, lock and failures

After a search the loop runs at twice the gains in use until |e| ≤ 2 for 8 cycles. The switch edge still runs at the acquisition gains. On the next edge, the first at the nominal gains, the integrator takes (Kp,acq - Kp)·e', with e' the error of the switch edge held in a flop of the filter. That is the part of the last proportional step that the nominal gain drops, so the code runs on without a jump (review item DR45). Before, the bump and Kp,acq·e reached the code on the same edge, which left it high by (Kp,acq - Kp)·e for one cycle (1.05 to 1.26 LSB at tt). The sequencer gives the filter the difference (`bump_kp`) on that edge, which is Kp unless Kp,acq saturated at the register's top, and zero on every other edge. The product now comes from flops, off the path from tdc_code, and rests in lock. A RATIO write on the edge before cancels the bump, because the gains have already changed.

Acquisition, tracking and Close without lock time out after 512 cycles (2.05 µs, about four times what an acquisition takes after a hop on the bench plant). The first time-out runs the full search again at the same ratio. A second one in a row, with no lock between them, raises cal_fail with the last good codes held. Lock, a CTRL write or a RATIO write ends the run. So no ratio, write or drift leaves the sequencer waiting with clk_out gated and no status.

Lock is asserted after 32 consecutive cycles with |e| ≤ 1. Loss of lock is a saturated TDC (code 0 or 16) for 4 consecutive cycles while locked, or the code on its rail in an end band with the error pushing past it for 16 cycles while locked. It sets `lock_lost`, which stays set until STATUS is read, and drops locked. In the sequenced modes the sequencer then searches again at the same ratio. In Close only the flag is set, and the time-out then applies.

cal_fail is raised by:

- a search that ends at an end band with the count outside its tolerance
- a normalisation reading out of bounds or still clipped after its retries
- a second slip of the phase with the fine code on the rail that points past an end band (fine 0 in band 0, 63 in band 255) in acquisition or tracking (Rail and slips)
- a second time-out in a row

The sequencer then holds the last codes that were locked (255 and 32 if there were none) with the loop open and clk_out gated. cal_fail clears on the next CTRL write.

### Rail and slips

A target that an end band reaches near the rail closes slowly. With the plant's band-0 period at 199.9 ps (5.0 GHz at fine 0.85) the code sits at 0 and the TDC at -16 half cells while the phase closes at about 2 ps a cycle, which takes up to about 1000 cycles. The leaky rail count that stood here reached 255 in about 250 cycles and raised cal_fail on a ring that locks (review item DR43).

A saturated TDC cannot show whether the error still grows, but a ring that cannot reach the target slips. Its lead runs through half a divider period, and the saturated error turns from past the end band to the other side in one cycle, every 49 to 142 cycles for a ring 2% to 0.7% short at ss. A reachable target never slips with its code on the rail, because the ring is then faster than the target. The sequencer counts slips with the code on the rail and raises cal_fail at the second (review item DR53). The count clears on lock and at every search. A ring 2% short spends only about 6 cycles of each slip on the rail, so a count that clears off the rail would never reach two.

The reachable case still needs more than the 512 cycles of the time-out (review item DR54). The time-out therefore rests while the code sits on the rail with the TDC saturated past it and no slip seen, for at most 1000 cycles a search. A scratch copy of the RTL with that limit at 0 timed out twice at fine 0.85 and raised cal_fail, while fine 1.7 locked without the rest.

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
| tdc_dither | out | 3 | TDC dither code, a new pseudo-random value every cycle in lock mode with the dither bit set |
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
| 6 | STATUS | locked [0], lock_lost [1], cal_fail [2] (search, normalisation, second slip on the rail or second time-out), calibrated [3], state [7:4] (codes of the state table) | 0 | read only |
| 7 | CODES | coarse [7:0], fine [13:8] | 255, 32 | read only |

The whole 16-bit word is checked, so a value with any bit set above its field is out of range. An out-of-range value, a write to STATUS or CODES, or an unknown address changes nothing and sets `reg_error`. It stays set until the next accepted write to CTRL. A read of an unknown address returns 0. Reading STATUS clears lock_lost. The start and dither bits act only in lock mode. COARSE and FINE reach the code lines only in bypass.

clk_enable, locked and m come from flops of their own. clk_enable and locked take the lock detector's next state, and clk_enable the mode after a CTRL write, so the gate opens on the edge at which lock is asserted and follows a mode write on the write's edge, as it did when it was decoded. The one difference is a loss of the final stage while the detector still holds lock (a rail count that ends in Fail, or a CTRL write out of Close), where locked and the gate follow one cycle later. m takes a RATIO write on the write's edge and a calibration stage one cycle after the stage begins, 35 cycles or more ahead of the divider restart.

## Loop gains

The reset values of KP and KI come from rtl/loop_gains.svh, which holds the derivation for N = 20 at tt: G = (df/f per fine LSB)·T_ref/tau_tdc, Kp = 0.124/G and Ki = Kp·2π·1.5 MHz·T_ref. The measured inputs are the fine step in band 30 at tt, 2.32 MHz at 4.98 GHz (df/f = 4.66e-4), from the DCO search of the loop bench, and the TDC cell delay at tt, 9.43 ps, from the TDC phase sweep (doc/tdc.md). They give G = 0.198, Kp = 0.627 and Ki = 0.0236. The blocks have changed since. The TDC bench reads 10.31 ps a cell at tt, and the loop bench's search reads a fine step of 2.41 MHz at 5.03 GHz in band 31 at tt (df/f = 4.79e-4), which give G = 0.186 and alpha = 0.116, about 6% under the design value and inside the -25% to +21% window that holds the rows.

The nominal gains of ratio N are those values times 20/N, because the fine step in df/f grows in proportion to f and G with it. The start-up sequence acquires and normalises on them, and stores the measured sets. The KP and KI registers serve only the loop closed from the present codes, and only at a ratio that has no stored set.

## Co-simulation

`make logic` (rtl/rtl.mk) compiles rtl/cosim/dhara_cosim.sv and the RTL into build/logic/dhara_cosim.vvp. spice/logic_cosim.sp holds `.subckt logic` with the port list of the logic followed by vdd and vss. Inside it every input passes an adc_bridge (thresholds 0.3 and 0.7 of vdd, 1 ps delays, measured against vss), the d_cosim instance runs Icarus (`simulation="ivlng"`, output delay 1 ps), and every output passes a dac_bridge (0 to vdd, 20 ps edges). The model loads `dhara_cosim.vvp` from the folder ngspice runs in, so a run folder links or copies build/logic/dhara_cosim.vvp there. A deck sets `.param vdd` before the include takes effect, as the corner params do.

```
.param vdd=0.7
.include spice/logic_cosim.sp
xlogic ref_clk rst_n tdc_code_0 ... tdc_code_15 freq_count_0 ... freq_count_9 reg_we reg_re
+ reg_addr_0 ... reg_addr_3 reg_wdata_0 ... reg_wdata_15 coarse_0 ... coarse_7
+ fine_therm_0 ... fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 m_0 ... m_3
+ count_gate locked reg_error enable_n clk_enable div_restart
+ reg_rdata_0 ... reg_rdata_15 tdc_dither_0 tdc_dither_1 tdc_dither_2 lock_lost cal_fail vdd vss logic
```

Every port of the logic is a port of the subcircuit. The Icarus shim moves each Verilog port as one word of at most 32 bits, so the wrapper takes its inputs as two vectors (the clock, reset and block inputs, then the register port with reg_re last) and gives its outputs as two (the code and control lines, then reg_rdata, tdc_dither bits 0 to 2, lock_lost and cal_fail, 21 bits). In spice/pll_top.sp, div_restart drives div_counter's restart input, tdc_dither_0 to tdc_dither_2 the TDC's dither bits, and the register port, lock_lost and cal_fail are pins of pll_top, each with the stated 1 fF wire load between blocks.

The wrapper also prints a trace from the RTL's own signals, on the falling reference edge after the rising edge that made each change, with the time of that rising edge in ps. Each line is flushed at once, so ngspice's progress output cannot split it. The loop model reads it (Loop model notes, Deck and cases).

| line | printed when |
|---|---|
| `normalised: ratio N kp KP ki KI time_ps T` | the sequencer stores the gain set of ratio N (raw register units, Kp with 12 and Ki with 16 fractional bits) |
| `sequence: state S ratio N band B time_ps T` | the sequencer state changes (codes as in the state table, N = 2m) |
| `locked: L time_ps T` | locked changes |
| `cal_fail: F time_ps T` | cal_fail changes |

The loop and model benches run the wrapper in every deck with the logic: the start-up on the model, the settling run, the whole deck and the hop. An earlier stand-in deck that showed it alone (reset, a FINE write in bypass, the switch to lock and a rejected RATIO write) is gone. Register writes that the logic rejects are cases of the logic bench on the RTL, not of a deck with the wrapper.

Points to know when the logic goes into a transistor deck:

- The outputs reach the deck only from the first input event, and read 0 V before it. The rst_n edge serves, so a deck should release reset early (the demonstration releases it at 1 ns).
- The wrapper keeps the last known level of each input while its bridge reads x, between the two thresholds. Without that, Icarus takes 0 to x and x to 1 as two rising edges and the logic is clocked twice per reference edge.
- The wrapper has two input ports (28 and 21 bits) and one output port (28 bits), in this order. The Icarus shim moves each port as one 32-bit VPI word, so one 49-bit input vector loses its upper bits. It also maps the first bridge of a port to the leftmost bit, so the port ranges ascend.

## Logic bench

The `logic` bench (benches/logic.tcl) runs two Icarus testbenches and prints two figures, `reset_unknown_outputs` and `failures`, with a line for every case and the name of every failed case. It takes about 15 s. A run past 5 ms of simulated time (the bench takes 0.91 ms) stops without its failures line, which fails the bench.

The second testbench, tests/logic/logic_tb.sv, closes the logic's loops around a behavioural plant, tests/logic/loop_plant.sv. The plant is a SystemVerilog stand-in for the ngspice loop model, which runs by hand only so far (`doc/model.md`) and has not been run around these cases. It holds:

- a DCO with 1/f = base + slope·C, where C is the fine code plus the binary coarse bank of 31.5 fine LSB a coarse LSB, each bit with its own weight error (0, +1, -1.5, +2, -2.5, +3, -2 and +1.5 fine LSB for bits 0 to 7), so the fine step in Hz grows with f squared
- a frequency offset that the cases use as a disturbance or a drift
- div2 and the counter of modulus N/2 as phase division, restarted with a div edge on the reference edge after div_restart, or a stated time before or after that edge
- a TDC quantiser, count = floor(8 + t/τ + d/8) saturating at 0 and 16, with d the dither code, where t is the time by which the div edge leads the reference edge (plus the jitter of the set), driven on the falling edge
- freq_counter counting f/2 edges while count_gate is high, from an arbitrary start value with no clear
- a scale on the whole period, fixed load included, that stands in for temperature (1/f = scale·(base + slope·C))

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

| band0_fine_0.85, 1.70, 3.40, 5.40, 6.40 | 200 ps - 0.117 ps·c | 0.117 ps | 14.7 ps | 5.0 GHz only in band 0 at fine c = 0.85, 1.7, 3.4, 5.4 or 6.4 |
| band 0 short by x (cold start) | 200 ps/(1 - x) | 0.117 ps | 14.7 ps | band 0 at fine 0 short of 5.0 GHz by x = 0.7, 1.5 or 2% |
| band 0 short by x (acquisition, lock) | as ss_band0 | as ss_band0 | 14.7 ps | slowed in one step so that band 0 at fine 0 is short by x |

Frequency settling is judged on the DCO frequency averaged over every window of 4 reference cycles. A case settles at the end of the last window outside ±500 ppm, measured from the register write, and every window up to 150 cycles after lock must be inside. A hop passes if it locks, settles within 2 µs, pulses div_restart once, closes the gate within 2 cycles of the write with m already new, and never opens it before lock. A seeded hop with a good seed must open one search window and settle within the 1 µs stretch row. A seed moved 9 bands or more from the stored one must fall back to the full search (at least 9 windows) and settle within 2 µs, and one moved 3 bands must settle within 2 µs by either path. The bench moves a seed by writing the stored band of the target ratio just before the RATIO write. Normalisation passes if Kp·G at every ratio, with the plant's own G at N·250 MHz, lies within 0.093 to 0.150, and the PI zero Ki/(Kp·2π·T_ref) of every stored set lies within 5% of 1.5 MHz.

Two checks run on every cycle of every case:

- **Loop filter increments.** On each edge where the loop runs, the bench computes the integrator and the code after the edge from the integrator, the error and the gains before it: integrator + Ki·e, plus the walk step on a walk edge, plus (Kp,acq - Kp)·e' on the first edge at the nominal gains (e' and Kp,acq from the edge before), and y = integrator + Kp·e, each clamped to 0 to 63. The integrator must match to 2^-15 LSB and the code must be y rounded down or up by the sigma-delta's carry. A doubled gain or a flipped sign in either path misses here, and the case fails on the first miss.
- **Acquisition gear change.** At each switch the integrator must have taken (Kp,acq - Kp)·e' to within 2^-15 LSB, the gains of the switch edge must be twice those after it (or the register's top), and the filter's own y must match the bench's to 2^-15 LSB on the switch edge, at the acquisition gains with no bump, and on the edge after it. A kick of the code on either side misses here.

The bench's earlier gear reference took the gains after the switch, doubled them as acquisition gains, and doubled them again, so it asked for Kp,acq·e and passed the fault of the corner review.

| case | sets | result |
|---|---|---|
| cold start at N = 20 | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, locked after 16.1 to 16.9 µs |
| normalisation at all six ratios | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, Kp·G from 0.116 to 0.135, zero 1.50 MHz |
| hop 5.0 to 2.5, 2.5 to 5.0 and 5.0 to 4.5 GHz | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, one window each, locked 0.31 to 0.37 µs after the write, settled at 0.02 µs (0.20 µs for ss 2.5 to 5.0 GHz) |
| seeded hop with a good seed (4.5 to 2.5 and 2.5 to 5.0 GHz, and each hop back between the stale-seed cases) | ss, ff | pass, one window each, settled at 0.02 µs, locked at 0.32 µs |
| seeded hop to 5.0 GHz (ss) and to 2.5 GHz (ff) with the seed 3 bands high | ss, ff | pass, the full search after the seed window (9 windows), settled at 1.44 and 1.28 µs |
| seeded hop with the seed 3 bands low | ss, ff | pass, one window, locked in band 2 (ss) and 171 (ff), settled at 0.16 µs; at ss the band at N = 20 is 2, so this seed sits at band 0 |
| seeded hop with the seed 9 bands high and low | ss, ff | pass, 9 windows, settled in 1.28 to 1.48 µs |
| seeded hop 2.5 to 5.0 GHz after a temperature ramp (period scaled by 0.95 over 24,000 cycles at N = 10) | ff | pass, 11 walks at N = 10 moved the seed at N = 20 from band 65 to 70.18, one window to band 71, settled at 0.22 µs, locked at 0.51 µs |
| seeded hop 4.5 to 2.5 GHz with the seed 60 bands high | tt | pass, the full search follows (9 windows), settled at 1.29 µs |
| cold start at N = 10 | tt, ss, ff, gain_0.5, gain_2, tt_jitter | pass, locked after 16.3 to 17.0 µs |
| hop 2.5 to 5.0 GHz after the cold start at N = 10 | tt | pass, settled at 0.02 µs |
| hop 5.0 to 2.5 GHz with the divider restarted 60 ps late | tt | pass, settled at 0.20 µs |
| hop 2.5 to 5.0 GHz with the divider restarted 60 ps early | tt | pass, settled at 0.20 µs |
| drift of +2% and back over 48 µs | tt | pass, two walks with lock held, step for a carry of 5 learned as 34.7 against 35.5 LSB, worst window 1646 ppm at the first walk and 421 ppm at the second |
| loss of lock and recovery (2% frequency step) | tt | pass, lock_lost after 7 cycles, STATUS bit 1 then 0, locked again 0.28 µs after the step from the seed |
| out-of-range RATIO, COARSE (256) and CTRL writes | tt | pass, reg_error set, m, COARSE and mode kept, lock held, no search |
| hold | tt | pass, no code change in 100 cycles with the DCO moved 0.3%, gate open |
| bypass | tt | pass, codes and DCO frequency from COARSE and FINE |
| cold start with 5.0 GHz only in band 0 | ss_band0 | pass, locked in band 0 at fine 7, no cal_fail |
| walk beyond the end band (ring slowed 0.8% in band 0) | ss_band0 | pass, lock_lost, then cal_fail with codes 0/0 held (the last locked codes, taken as the ring slowed) |
| cold start at N = 10 with 2.5 GHz only in band 255 | ff_band255 | pass, locked in band 255 at fine 40, no cal_fail |
| walk beyond the slowest band (ring sped up 0.8% in band 255) | ff_band255 | pass, lock_lost, then cal_fail with codes 255/63 held |
| calibration cannot succeed | narrow | pass, cal_fail at 12.2 µs, codes 5/38 held for 200 cycles, gate closed |
| calibration cannot succeed at the slowest band (N = 10) | fast | pass, cal_fail at 1.16 µs, at the end of the first search, codes 255/32 held for 200 cycles, gate closed |
| RATIO write in Idle (bypass), Ring, Prepare, Normalise | tt, cold start | pass, the write seen in that state, locked at the ratio written 16.9 µs after the start write |
| RATIO write in Search, Restart, Acquire, Track (before lock) | tt, from lock at N = 20 and a hop to N = 10 begun | pass, seen in that state, locked at N = 14 0.93 to 1.12 µs after the hop write |
| RATIO write in Close | tt | pass, locked at N = 12 0.92 µs after the write |
| RATIO write in Fail | narrow, after the calibration failed at N = 18 | pass, locked at N = 12 0.92 µs after the write, cal_fail still set |
| band-0 lock at fine 0.85, 1.70, 3.40, 5.40 and 6.40 | band0_fine_0.85 to 6.40 | pass, locked in band 0 at fine 1, 2, 3, 6 and 7 after 20.6, 18.7, 17.9, 17.7 and 19.9 µs, held 2,000 cycles with no search, Kp·G at N = 20 0.120, 0.128, 0.122, 0.128 and 0.126 |
| band 0 short of the target at a cold start | 0.7, 1.5, 2% | pass, cal_fail 2.89, 1.26 and 1.26 µs after the first search at N = 20; the 1.5 and 2% cases at the end of that search, where the count at fine 32 is short by more than the tolerance, and the 0.7% case at its second slip on the rail |
| band 0 short of the target from acquisition | 0.7, 1.5, 2% | pass, cal_fail 1.38, 1.67 and 2.04 µs after the step |
| band 0 short of the target in lock | 0.7, 1.5, 2% | pass, lock_lost, then cal_fail 0.85, 0.52 and 0.45 µs after the step |
| acquisition gear change | all | pass, 284 switches, each with the integrator moved by (Kp,acq - Kp)·e' to within 2^-15 LSB and no code offset on either side |
| loop filter increments | all | pass, 112,590 cycles with the loop running, none off |

The run above (`signoff sim signoff/dhara.toml logic --out build/signoff/logic24` at f346c8c) gave `failures = 0` and `reset_unknown_outputs = 0` over 106 cases, and the same run at 884bfe1 (`--out build/signoff/logic24b`) printed the same case lines. A seeded hop settles at 0.02 µs on the plant because the stored codes give the target frequency exactly, the plant's DCO has no coarse-plate transient and its divider restarts onto the reference edge. Its lock at 0.31 µs is the seed window, the restart, the acquisition and 32 cycles of lock. The hops restarted 60 ps late or early settle at 0.20 µs, and the transistor divider lands 0.33 to 0.88 ns late, so the model bench's hop rows will read more. The limit of the band-0 short cases, 7 µs, is two searches (1.26 µs each with the count reads) and two time-outs (2.05 µs each) with 0.1 µs to spare. The first walk of the drift case uses the default step, 4 LSB short of the plant's carry into bit 5, so the frequency leaves ±500 ppm there for a few cycles while the loop holds lock. The walk back uses the learned step and stays inside. The ff_band255 and fast sets exercise the slow end: the search keeping band 255, the walk held there, the rail at fine 63 and the search failure at the last band.

With the three-bit dither and the filter on sixteenths of a cell, `signoff sim signoff/dhara.toml logic` at 4256772 gave failures = 0 and reset_unknown_outputs = 0 over the same 79 cases. The cold starts at N = 20 locked after 13.45 to 14.96 µs and those at N = 10 after 14.62 to 15.38 µs, Kp·G at every ratio and set lay within 0.113 to 0.134, the 18 hops of the six sets settled in 1.00 to 1.35 µs, the band-0 locks held in band 0 at fine 4, 5 and 6, and the increments case checked 78,788 cycles with none off. The plant's TDC takes the code with d/8 of a cell, so these cases exercise the correction and its alignment, not the in-lock gain of the transistor TDC (TDC notes, Dither). The six deliberate test bugs give the results in the table below, as before (flipped_sign 76 cases, no_restart the 21 hops).

### The new cases on the RTL before the seeded search

This bench was also run on the RTL of ab03fbc, before the repairs of review items DR43, DR45 and DR51 to DR54, with one line added to that copy of sequencer.sv to declare `seed_band`, which the bench writes, and nothing else changed (`git archive ab03fbc rtl`, then iverilog and vvp as in benches/logic.tcl, in build/old). It gave failures = 25:

| case | result on ab03fbc |
|---|---|
| band-0 lock at fine 0.85 and 1.70, and their normalisation | never locked in 20,000 cycles, cal_fail, no set stored at N = 20 (DR43) |
| acquisition gear change | 280 of 280 switches off, the code off the bench's y by up to 3.78 LSB on the switch edge (DR45) |
| loop filter increments | 280 misses, all on switch edges |
| the 14 seeded hops with a good seed, the one after the temperature ramp among them | 8 windows, settled in 1.15 to 1.44 µs against the 1 µs limit |
| the seeded hops with the seed 9 bands high or low, and 60 bands high | 8 windows, where the bench asks for the seed window and the full search |

The hops with the seed 3 bands off pass there, since the full search settles within their 2 µs.

### The cases on the RTL before the repairs

`make logic-before` runs this bench on the RTL of 5bbe991, whose sequences are those of 2814c5c, the landing that the corner review read, with the coarse bank widened to 8 bits. It gave failures = 16:

| case | result on 5bbe991 | fault |
|---|---|---|
| RATIO write in Restart | locked 0 at 9.7 µs, m 7 | DR21: Restart had no ratio branch, so the loop acquired at the old band for the new ratio |
| RATIO write in Fail | locked 0 at 8.6 µs | DR21: after a failed calibration the write was dropped |
| band 0 short of the target by 0.7% (cold start, from acquisition, in lock) and by 1.5 and 2% from acquisition | no cal_fail in 30,000 cycles, codes moving | DR21: each slip restarted the rail count, and nothing timed out |
| band-0 lock at fine 3 | never locked, 951 search cycles in 2,000 | DR23: the beyond test fired at integer code 4 or less |
| band-0 lock at fine 5 | cal_fail | DR23 |
| normalisation of band0_fine_3.4, 5.4 | no set stored at N = 20 | DR23 |
| normalisation of band0_fine_6.4 | Kp·G 0.158 at N = 20 | DR23: the -8 step clipped at code 0 |
| acquisition gear change | 254 of 256 switches off | DR22: Kp,acq·e added |
| loop filter increments | 254 misses, all on switch edges | DR22 |

The other RATIO cases and the 1.5 and 2% short cases at a cold start and in lock pass there too: the old RTL took those writes, and its search already fails a ring short by more than its count tolerance.

### Deliberate test bugs

tests/logic/bugs holds patches that tests/logic.test applies to a copy of rtl/ before running this bench on the copy. Each patch says at its head that it is a deliberate test bug. Their runs (`tclsh tests/logic.test`, logic-4 to logic-9):

| patch | what it breaks | failed cases |
|---|---|---|
| doubled_ki | Ki·e twice over in the integral path | acquisition gear change, loop filter increments (every loop case still locks and settles) |
| doubled_kp | Kp·e twice over in the proportional path | loop filter increments, acquisition gear change, hop gain_0.5 5.0 to 4.5 GHz |
| flipped_sign | the error's sign in both filter paths | 76 cases, the increments case among them |
| acquisition_bump | Kp,acq·e on the first edge at the nominal gains, the fault of DR22 | acquisition gear change, loop filter increments |
| doubled_ki_gains | the nominal Ki of every ratio doubled, so the zero moves to 3 MHz | the eleven normalisation cases (their zero check) |
| no_restart | div_restart never pulsed | the 21 hops |

A doubled Ki passes every lock, hop and settling case of the plant, so only the increment and gear checks name it. A doubled Kp did the same before the serial normaliser and the 3-bit dither were merged. On the merged logic it also failed the drift case with band walks and the cold start at gain 0.5 and N = 20 (`tclsh tests/run.tcl` on 8157d35 with this patch). With the seeded search and the gear change of review item DR45 those two pass and the hop from 5.0 to 4.5 GHz on gain_0.5 fails, and the gear case, which now reads the filter's y on both sides of the switch, names it as well. The two band-0 sets added for DR43 bring the normalisation cases that doubled_ki_gains fails from nine to eleven. The records of logic-5 and logic-8 in tests/logic.test were changed for these, and the other four are as before.

The reset test checks every output after reset with the clock stopped, after four reference cycles in reset, and after each of eight edges from the release. An x or z bit, COARSE other than 255, or a wrong enable_n or clk_enable (high and low in reset, enable_n low from the third edge on and clk_enable high from the fourth) each add one to reset_unknown_outputs. The test also holds reg_we and reg_re at x after reset. Icarus takes an x condition as false, so the registers keep their reset values.

## Tests

| test | command | result |
|---|---|---|
| reset test and the bench around the plant | `tclsh benches/logic.tcl` | reset_unknown_outputs = 0, failures = 0 |
| reset test with enable_n, COARSE or clk_enable forced wrong | `tclsh tests/run.tcl` (logic-3) | a count above 0 for each |
| bench around the plant on each deliberate test bug | `tclsh tests/run.tcl` (logic-4 to logic-9) | each fails the cases in the table above |
| filter, sigma-delta, lock, time-out, gate enable, dither and register checks | `make logic-test` (tests/logic/loop_tb.sv) | 41 passed, 0 failed |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top dhara_logic"` | 11,974 generic cells with 1,130 flops with the seeded search (884bfe1), 9,824 and 849 before it (ab03fbc), no read_slang warnings |
| parser of the flow's reports | `tclsh tests/run.tcl` (flow-1 to flow-31) | all pass |
| stock OpenROAD flow | `signoff sim signoff/dhara.toml flow` | route_violations = 0, setup_slack_ns = 0.0527, hold_slack_ns = 0.0187 (884bfe1) |

The loop testbench checks the reset gains, the gate open in bypass, the bypass codes and their decode, the switch to lock without a jump, the integrator slope (20 cycles of e = +1 give exactly 20·KI), the proportional step, the sigma-delta mean (the sum of 2^16 codes equals y exactly), the lock count (not at 31 cycles, asserted at 32, restarted by |e| = 2) with clk_enable closed until locked and open from it, the gate kept open into hold, both clamps without windup, every register rejection, the dither codes (all eight seen in 64 cycles, each sample's correction the code that delayed it, 2d - 7 sixteenths out of e and e in half cells rounded, none with the bit clear), the search that a loop closed from the present codes starts after 512 cycles without lock, and the read-back of CTRL, STATUS and CODES (CODES in bypass, since in lock the dither moves the fine code from cycle to cycle and the bench reads it a cycle apart).

## OpenROAD flow

The logic goes through the kit's stock OpenROAD-flow-scripts (`$FLOW_HOME`, platform asap7) with our own settings in flow/config.mk, constraints in flow/dhara_logic.sdc and the repair after the clock tree in flow/post_cts.tcl. Yosys reads rtl/*.sv with read_slang (rtl/cosim stays out), and the flow runs floorplan, placement, clock tree, routing and its final report. `tclsh benches/flow.tcl` (or `make flow`) runs it on two cores into build/flow, or into a bench's run folder under signoff, and always from an empty folder. It is the `flow` bench of signoff/dhara.toml, so CI runs it. The script reads the flow's own reports and prints:

| figure | taken from |
|---|---|
| route_violations | the last violation count of detailed routing, which runs again after an antenna repair |
| setup_slack_ns | `report_worst_slack` of the final report, the worst max-path slack over both corners, recovery and the rst_n bound included |
| hold_slack_ns | the least slack of the final report's `report_checks -path_delay min` paths, one a path group, removal included |
| cells | the final cell table less fill and tap cells |
| area_um2 | `report_design_area` of the final report |
| power_slow_mw, power_fast_mw | the Total row of `report_power` at each corner, with the tool's default activity |
| power_lock_slow_mw, power_lock_fast_mw | the same rows with the activity of a window in lock (Power in lock) |
| lock_window_cycles | reference cycles in that window |
| lock_vcd_pins_pct | share of the pins in `report_activity_annotation` whose activity came from the VCD |
| ref_clk_load_ff | the Total row of `report_net ref_clk` at the slow corner, its larger end |
| clock_latency_slow_min_ps, clock_latency_slow_max_ps, clock_latency_fast_min_ps, clock_latency_fast_max_ps | the rise row of `report_clock_latency` at each corner, from the ref_clk pin to the flops, on the final database and SPEF |
| lock_cpu_s | user and system CPU of the gate-level runs and the power step |
| cpu_s | user and system CPU of the whole flow from /usr/bin/time |

The bench fails on a flow that stops, a missing report, a line it cannot read, a slack whose sign disagrees with its MET or VIOLATED, a max path under the min heading, or cell rows that do not add up to their total. For the power in lock it also fails on a testbench that fails, gate-level outputs that differ from the RTL's, no pin annotated from the VCD, a ref_clk net whose pin and wire rows miss its total, or a latency row that is not bounded by its network rows. tests/flow.test checks the parser on reports in tests/cases (flow-1 to flow-34).

### Size

We cut the logic for the flow's run time, which follows the number of nets. The wide products of the normaliser run serially (Normalisation), and a flop keeps a reset only where its value is read before it is first written. The normaliser has none, because the sequencer holds abort from its own reset and the first edge brings every run back to Idle. The integrator and the sigma-delta are loaded from the preset on every edge of bypass, the mode that reset sets. The stored gain sets, the count start of a search step and the walk's record are each written before they are read. The learned walk steps keep their reset, stored as the offset from 31.5 LSB so that it is a reset and not a set. An asynchronous flop maps to DFFASRHQNx1, whose unused pin costs a tie cell, so the tie cells fell from 835 to 339.

Generic cells and flops by module, from Yosys with read_slang (`synth -top` on each module, flops included in the cells):

| module | cells before | flops before, all with a reset | cells after | flops after | with a reset |
|---|---|---|---|---|---|
| dhara_logic (whole) | 13,953 | 834 | 8,896 | 828 | 337 |
| normaliser | 8,631 | 230 | 3,527 | 226 | 0 |
| loop_filter | 2,556 | 50 | 2,536 | 50 | 12 |
| sequencer | 2,522 | 459 | 2,506 | 455 | 227 |
| lock_detect | 70 | 14 | 73 | 14 | 14 |

Before is the RTL of 1e314e7 and after that of 780791b.

The seeded search, the slip count and the delayed gear bump (RTL of 884bfe1) take the logic from 9,824 generic cells and 849 flops at ab03fbc to 11,974 cells and 1,130 flops, 377 of them with a reset (358 before). The sequencer grew from 2,506 to 4,577 cells: the three seed tables (192 flops without reset), the seed window's arithmetic, the slope windows and the serial divider of the seed upkeep. The filter gained the 9-bit flop of the last acquisition error and kept its size (3,461 and 3,470 cells).

### Settings

- Synthesis maps on the slow Liberty (CORNER = WC), since the platform's default is the fast one. Placement, the tree and routing repair at both Liberty corners (CORNERS = slow fast), with a hold margin of 20 ps. The kit's corners are SS at 0.63 V and 100 °C and FF at 0.77 V and 0 °C, so the slow one runs 35 mV under our ss supply.
- The platform's adder map is switched off. It builds every adder as a ripple chain of FAx1 cells. On the first netlist without wires (openroad's timer, the SDC of that time), the path from tdc_code missed by 3.21 ns at the slow corner and 0.68 ns at the fast one. With Yosys's Kogge-Stone adders mapped by ABC it missed by 1.57 ns at the slow corner and met with 0.28 ns at the fast one, for 1953 against 1626 µm² of cells. Booth multipliers (`SYNTH_ARGS = -booth`) and Yosys's wrapped operators were no faster.
- TNS_END_PERCENT = 5 and SKIP_LAST_GASP = 1 limit the setup repair to the worst 5% of failing endpoints. With the half-cycle path the full repair spent 243 s of CPU at the floorplan and 660 s at the tree on paths it could not mend, and the logic now meets without it.
- The repair after the clock tree is our own (SKIP_CTS_REPAIR_TIMING = 1 and POST_CTS_TCL). It reads the SDC again with the tree built, so the register port's budgets count from the registers' mean clock arrival, and then repairs setup and hold and legalises.
- 60% utilisation and a placement density of 0.7. The netlist of c4a5b20 at 35% and 0.5 took 1783 s of CPU in its routing step, and that of 780791b at 60% and 0.7 took 1675 s, both with no violation left.

### Constraints

The SDC is in ps and fF, as the kit's Liberty.

| constraint | value | reason |
|---|---|---|
| ref_clk | 4000 ps | 250 MHz reference |
| derate | 0.95 early, 1.05 late, on cells and nets | |
| tdc_code, freq_count | after the rising edge at the ref_clk pin, 520 ps max, 180 ps min | the TDC launches the code 507 ps after the edge at ss and 225 ps at ff (TDC notes, Retime clock), and the kit's Liberty corners lie outside ours on both sides. Its clock leaves the ref_clk net ahead of this block's tree, so the delays count before the tree. freq_count is static when read and is stated the same |
| reg_we, reg_re, reg_addr, reg_wdata | from the registers' mean clock arrival, 1000 ps max, 20 ps min | launched by a flop outside behind a tree like ours, with a quarter of the period for the wire |
| reg_rdata, locked, lock_lost, cal_fail, reg_error | output delay from the mean clock arrival, 1000 ps max, 0 min | read back the same way |
| coarse, fine_therm, fine_bin, m, count_gate, div_restart, tdc_dither, enable_n, clk_enable | output delay 3500 ps max, 0 min, from the edge at the pin | settled 500 ps after the edge, which costs the loop under 1° of phase at its 5.2 MHz crossover |
| every output | 1.7 fF | 1 fF of wire and the first inverter of code_driver, which has the fins of INVx1 (0.68 fF at ff) |
| every input | driven by BUFx2 | |
| rst_n | 4000 ps max delay to the synchroniser, no hold check | asserted asynchronously and released only through the two-flop synchroniser |

The register port's delays come from `at_mean_arrival` of signoff's sdc.tcl, which gives `-clock ref_clk` before the tree and adds a reference pin after it. The first constraints counted the 20 ps minimum from the pin, ahead of a tree of about 250 ps at the slow corner, and the flow added 355 hold buffers for it (DR42). With the delays counted from the tree it added 14 at the tree and none after routing.

### Results

`signoff sim signoff/dhara.toml flow` ran the bench once (at tt, its only corner) on each tree and printed:

| figure | seeded search (884bfe1) | merged logic (8157d35, RTL as ab03fbc) | before the 3-bit dither (5abfc55) | row |
|---|---|---|---|---|
| route_violations | 0 | 0 | 0 | flow_routed, met |
| setup_slack_ns | 0.0527 | 0.0339 | 0.0427 | flow_setup_slack, met |
| hold_slack_ns | 0.0187 | 0.0212 | 0.0245 | flow_hold_slack, met |
| cells | 14,490, of which 1,130 flops (377 with a reset) | 12,331, of which 849 flops (358 with a reset) | 10,755, of which 828 flops and 339 tie cells | |
| area_um2 | 1862 | 1545 | 1362, 61% of the core | |
| power_slow_mw, power_fast_mw | 2.03, 3.25 | 3.47, 5.65 | 3.20, 5.21 | |
| cpu_s | 3456 | 3105 | 2221 | |

The run of 884bfe1 (`nice -n 5 signoff sim signoff/dhara.toml flow --out build/signoff/flow24`) took about 32 minutes of wall time on two threads, 23 of them in detailed routing (2,700 s of CPU). Its worst setup path is the output coarse[3] from the band flop, 52.7 ps inside its budget, as before, and its worst hold path runs between two LFSR flops with 18.7 ps. The path from tdc_code to the code registers was not read out on its own. A first run at d596073, where the bump difference was Kp on every edge, gave 0 violations, setup +0.0322 ns, hold +0.0243 ns and 14,737 cells, with 12.3 and 20.1 mW of default-activity power (Design notes). At 884bfe1 the power reads 2.03 and 3.25 mW, 73% of it in combinational cells. No simulated activity is given to the tool, so neither figure is a measurement of the logic in lock.

The merged run took 52 minutes of CPU on two cores, beside three other benches, against the 15 minutes of CPU that the architecture allows the bench. The run at 5abfc55 took 37 minutes of CPU and about 21 minutes of wall time, of which detailed routing took 28.6, global routing with its repair 3.5 and the rest of the flow 5.0. The merged logic maps to about 1,600 more cells, and the filter's products now take a 9-bit error in place of a 6-bit one. The power is at 250 MHz with the tool's default switching activity, since the flow is given no activity from simulation, and combinational cells draw 89% of it (run at 5abfc55). The loop decks do not take it yet: at the stated decoupling the pulse load disturbs the DCO (Closed loop, Supply and return, and pending item logic_supply).

An openroad session on the final database, SPEF and SDC of the hand run at 780791b (`report_checks` at each corner, a scratch script not kept in the tree) gave:

- Slow: the worst setup path is the output coarse[3], from the band flop, 42.7 ps inside its 500 ps. The worst path from tdc_code (to fine_therm[1]) has 284.5 ps of slack: it reaches the flop 3.31 ns after the TDC's 520 ps launch at the kit's slow corner.
- Fast: the worst hold path is reg_wdata[9] to the KI register, 24.5 ps, and the least hold slack from tdc_code is 167.0 ps.

The miss of the earlier build (-1.025 ns, with the code retimed on the falling edge and m and clk_enable decoded) is gone, so the three rows are met. The run time is not, and stands in signoff/pending (openroad_flow).

### Power in lock

The loop decks draw the logic's supply charge once a reference cycle, so they need the charge of a locked cycle, when the search, the walk and the normaliser sit idle. The default activity of the final report is far above that. After the flow, the bench runs the routed netlist (6_final.v) in Icarus on the kit's cell models (the five RVT files of the platform's verilog/stdcell, taken for their function alone, without delays) in tests/logic/power_tb.sv. The testbench drives only the ports of dhara_logic. It resets the logic and writes RATIO = 20 and CTRL = 13 (start-up with dither) around the logic bench's plant with the tt set and 3 ps rms of random time error. Once locked asserts it waits 200 cycles and then dumps a VCD of the next 400 reference cycles, from one falling edge to another. It fails on cal_fail, on no lock within 20,000 cycles, and on any cycle of the window with locked low, lock_lost or cal_fail set, clk_enable low, m other than 10 or an unknown output bit. The RTL runs the same testbench, and the bench fails unless both give the same outputs on every cycle from reset to the end of the window. flow/lock_power.tcl then loads the final database, SDC and SPEF as the final report does, reads the VCD (`read_vcd -scope power_tb/dut`) and reports the power at both Liberty corners and the ref_clk net at the slow one.

`signoff sim signoff/dhara.toml flow --corner tt` on 94ea061 (the RTL of 54f1770) printed:

| figure | slow corner | fast corner |
|---|---|---|
| power in lock | 0.758 mW | 1.190 mW |
| power with the default activity, same run | 3.470 mW | 5.650 mW |
| charge a cycle in lock at 0.7 V and 250 MHz | 4.33 pC | 6.80 pC |
| charge a cycle with the default activity | 19.8 pC | 32.3 pC |

The logic locked 3,606 cycles after the CTRL write, and ended the window in band 31 at fine code 33. Every one of the 43,917 pins took its activity from the VCD (lock_vcd_pins_pct = 100.0), and the gate-level outputs matched the RTL's on all 4,215 traced cycles. At the fast corner the clock tree draws 0.306 mW in lock, the same as with the default activity, since the tree toggles every cycle in both. The flops draw 0.354 mW, and the combinational cells 0.532 mW against 5.02 mW with the default activity. The charge a cycle is the power over 0.7 V and 250 MHz, as the loop decks size their pulse load. A window of 800 cycles from the same lock (a scratch rerun of the testbench and the power step on the flow run of 54f1770, whose 6_final.v is identical) gave 0.744 and 1.17 mW.

The ref_clk input net presents 7.042 fF to its driver at the slow corner (ref_clk_load_ff): the input of the tree's root buffer (clkbuf_0_ref_clk, BUFx16f, 2.176 fF at the top of its Liberty range) and 4.866 fF of wire from the SPEF. The run at 5abfc55 read about 11.9 fF. The tree and its routing have changed since, and the difference was not looked into.

The loop decks draw the charge as a triangle from the logic's clock pin over twice the tree's mean latency (Closed loop notes, Supply and return). `tclsh benches/flow.tcl lock` on a copy of the flow folder of `signoff sim signoff/dhara.toml flow` at e426ede (0 violations, setup +0.0527 ns, hold +0.0187 ns, 14,490 cells, 3,726 s of CPU beside other runs on a machine loaded to about 12) read the tree's latency at 171.1 to 227.2 ps at the slow corner and 88.4 to 122.9 ps at the fast one, and gave the same 0.845 and 1.320 mW in lock.

The power step added lock_cpu_s = 41.6 s of CPU to the bench in that run, 23.4 s of it in the gate-level run and 16.5 s in openroad, against cpu_s = 2776 for the flow itself.

Two limits of the figure:

- The simulation has no delays, so the VCD holds the functional toggles only. Glitches in the combinational logic are not counted, so the combinational share is a lower bound.
- Flops without a reset that the start-up never writes stay unknown in both the RTL and the netlist: learn_before, learn_index and learn_up in the sequencer (no walk happened), and centred and recentre_timer in the normaliser (no end-band pattern ran). At the end of the window they are the only registers left unknown, in the RTL and in the netlist alike. In the netlist the unknown spreads through their fan-out cones, and about 1% of the value changes in the window's VCD (32,641 of 3.33 million, counted by a scratch script over every dumped net) go to or from x. read_vcd counts each as half a transition. Nothing is forced. Silicon holds some value there, and those cones then switch as any other.

## Not built

- The bench stands in for the restart latency of the divider with two hops whose restarted div edge comes 60 ps late and 60 ps early. The transistor div_counter lands it 0.33 to 0.88 ns late, and no hop has been run with that.
- The bench closes the loop around the SystemVerilog plant only, not around the ngspice loop model. The plant has no coarse-plate transient (2.9 ns time constant), no supply pushing and no TDC offset or nonlinearity, and only the tt_jitter set has jitter.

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
- The old gear check took the walk step as `-walk_step / 1024.0` on an unsigned 16-bit vector. The negation wrapped modulo 2^16 before the division, so a walk up on a switch edge was read as a walk down of 32.5 LSB. The increments check met it on its first run, and the step is now negated after the division.
- Icarus rejects a conditional whose two arms are strings built by `$sformatf` or concatenation ("data types string and bool do not match"), so the bench's messages pick their text with an if.
- COARSE reset to band 0, the fastest, so at ff the ring ran far above the tile's maximum from reset until software wrote COARSE. It now resets to the slowest band with the ring stopped.
- The kit's fast Liberty for its SIMPLE cells is a later release (250407) than the slow one (211120). Every openroad step of the flow warns (STA-1111) that an arc of XOR2, XNOR2 or HAxp5 at the fast corner has no match in the slow cell. What the fast corner then times through those cells was not checked.
- The first slip count cleared whenever a leaky rail count fell to zero. A ring 2% short spends about 6 cycles of each 42-cycle slip on the rail, so the count never reached two, and cal_fail came from two time-outs, 3.88 µs after the step in lock. The count now clears only on lock and at a search, and the rail count is gone.
- The first gear check of the delayed bump took the gains after the edge. A RATIO write on the switch edge had already changed them, and one switch in the RATIO write cases missed. The check now takes the gains before the edge, and a RATIO write on the edge before the bump cancels it, since it has changed the gains.
- Icarus takes no part select of a packed array element indexed by a variable (`seed_band[k][15:8]`), so the element is read into a vector first.
- Reads and writes of the stored seeds by a variable index into packed arrays mapped to shifters, and the sequencer grew from 2,506 to 5,171 generic cells. Decoding the index once per entry in a loop, and one read port for the upkeep, brought it to 4,551.
- With the bump product fed from the flop of the last error and a difference that was Kp on every edge, the flow's default-activity power rose from 3.47 to 12.3 mW at the slow corner (run of d596073), and `report_power -instances` on that run's database (a scratch openroad script) put 5.6 mW of it in 300 XOR2 and XNOR2 cells whose fan-in holds the filter's integrator, error flop and gains. On silicon the product would have toggled with the error on every cycle of lock. The difference is now zero off the switch edge. On the flow's synthesis alone (`make synth` and `report_power` at the slow corner on scratch copies of the tree) the estimate fell from 10.7 to 1.58 mW, against 1.06 mW with the bump taken from the live error as before, and the whole flow at 884bfe1 reads 2.03 mW.
