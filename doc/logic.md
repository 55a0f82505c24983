# Loop logic

The logic (`dhara_logic`, rtl/) runs on ref_clk at 250 MHz. The TDC samples on rising edge k and its code is retimed on the falling edge, so the path from `tdc_code` to the code registers is combinational and the new DCO code is registered at edge k+1, one reference cycle after the sample. Reset (`rst_n`, active low) is asserted asynchronously and released through a two-flop synchroniser.

In reset the ring is stopped (`enable_n` high), COARSE holds the slowest band (511) and clk_out is gated (`clk_enable` low), so no clock above the target reaches the tile. enable_n falls on the first ref_clk edge after the synchroniser releases, which is the third edge after rst_n rises. One reference cycle later (20 DCO cycles at 5 GHz) the gate may open, so the first cycles of the starting ring never reach clk_out. From then on clk_enable is high in bypass and hold, so clk_out can be characterised at preset codes, and equals `locked` in lock mode, so clk_out opens on lock and closes when lock is cleared. The start-up sequencer will take enable_n over once it is built.

The phase error is e = popcount(tdc_code) - 8, from -8 to +8. A positive e means the div edge is early and the DCO fast, and a larger fine code adds capacitance, so both filter paths move by +K·e. The PI filter keeps the integrator with 16 fractional bits:

- integrator = clamp(integrator + Ki·e), clamped to 0..63.0
- y = clamp(integrator + Kp·e), clamped to 0..63.0
- a first-order sigma-delta adds the fractional bits of y into a 16-bit accumulator, and its carry adds one LSB, so fine = integer(y) + carry, clamped to 63

The fine code leaves the logic as `fine_therm` (bit i set when fine[5:3] > i) and `fine_bin` = fine[2:0], both registered, so the code lines never glitch. Both the integrator and y are clamped at 63.0 and not 63 plus a fraction, so the sigma-delta mean equals y on the rail as well.

Lock is asserted after 32 consecutive cycles with |e| <= 1 in lock mode. It clears on reset, on a mode change and on a change of RATIO. Loss-of-lock detection (saturated TDC, walk beyond the end bands) is not built yet, so once asserted, locked stays until one of those events.

## Ports

| port | dir | width | meaning |
|---|---|---|---|
| ref_clk | in | 1 | 250 MHz reference clock |
| rst_n | in | 1 | reset, active low |
| tdc_code | in | 16 | retimed TDC thermometer code |
| freq_count | in | 10 | frequency counter (not used yet) |
| reg_we, reg_addr, reg_wdata | in | 1, 4, 16 | register write, taken on the rising edge of ref_clk |
| coarse | out | 9 | coarse code, from COARSE in every mode for now |
| fine_therm, fine_bin | out | 7, 3 | fine code |
| m | out | 4 | divider modulus, N/2 |
| count_gate | out | 1 | held low until the band search is built |
| locked | out | 1 | lock status |
| reg_error | out | 1 | a write was rejected |
| enable_n | out | 1 | ring stop, high in reset, low from the first edge after the release |
| clk_enable | out | 1 | clk_gate enable, low in reset and for one cycle after enable_n falls, then locked in lock mode and high otherwise |

## Registers

| addr | name | field | reset | accepted values |
|---|---|---|---|---|
| 0 | CTRL | mode [1:0] | 0 (bypass) | 0 bypass, 1 lock, 2 hold |
| 1 | RATIO | N [4:0] | 20 (m = 10) | even, 10 to 20 |
| 2 | COARSE | [8:0] | 511 (slowest band) | 0 to 511 |
| 3 | FINE | [5:0] | 32 | 0 to 63 |
| 4 | KP | unsigned, 12 fractional bits | 2569 (0.627) | any |
| 5 | KI | unsigned, 16 fractional bits | 1550 (0.0236) | any |

The whole 16-bit word is checked, so a value with any bit set above its field is out of range. An out-of-range value or an unknown address changes nothing and sets `reg_error`. It stays set until the next accepted write to CTRL.

| mode | codes |
|---|---|
| bypass | coarse from COARSE, fine from FINE, integrator follows FINE and the sigma-delta is cleared |
| lock | closed loop starting from the present codes |
| hold | codes, integrator and sigma-delta frozen |

Because the integrator follows FINE in bypass, the switch from bypass to lock starts from the preset and the code does not jump. The fine outputs reset to 32, the FINE reset value, so the DCO starts mid-range.

clk_enable is decoded from flops (the ring-running flop, mode and locked). Lock is the only mode code that closes the gate, so no step between the codes in use can glitch it. At reset assertion it can glitch for the skew between the asynchronous resets of those flops. clk_gate passes only whole clock pulses whenever its enable moves (Clock gate, Results), so such a glitch can at most let one more whole pulse through.

## Loop gains

The reset values of KP and KI come from rtl/loop_gains.svh, which holds the derivation for N = 20 at tt: G = (df/f per fine LSB)·T_ref/tau_tdc, Kp = 0.124/G and Ki = Kp·2π·1.5 MHz·T_ref. The measured inputs are the fine step in band 30 at tt, 2.32 MHz at 4.98 GHz (df/f = 4.66e-4), from the DCO search of the loop bench, and the TDC cell delay at tt, 9.43 ps, from the TDC phase sweep (doc/tdc.md). They give G = 0.198, Kp = 0.627 and Ki = 0.0236. The blocks have changed since. The TDC bench reads 10.31 ps a cell at tt, and the loop bench's search reads a fine step of 2.41 MHz at 5.03 GHz in band 31 at tt (df/f = 4.79e-4), which give G = 0.186 and alpha = 0.116, about 6% under the design value and inside the -25% to +21% window that holds the rows. The reset gains stay as derived until normalisation sets them at each corner. The stand-in loop below still ran with the first-cut values (6.5e-4 and 10 ps, G = 0.26).

## Not built yet

The start-up sequencer (enable_n falls at the first edge out of reset for now), band search (count_gate stays low, freq_count is ignored), band walk, gain normalisation, acquisition gear, loss of lock and cal_fail are later parts.

## Co-simulation

`make logic` (rtl/rtl.mk) compiles rtl/cosim/dhara_cosim.sv and the RTL into build/logic/dhara_cosim.vvp. spice/logic_cosim.sp holds `.subckt logic` with the port list of the logic followed by vdd and vss. Inside it every input passes an adc_bridge (thresholds 0.3 and 0.7 of vdd, 1 ps delays, measured against vss), the d_cosim instance runs Icarus (`simulation="ivlng"`, output delay 1 ps), and every output passes a dac_bridge (0 to vdd, 20 ps edges). The model loads `dhara_cosim.vvp` from the folder ngspice runs in, so a run folder links or copies build/logic/dhara_cosim.vvp there. A deck sets `.param vdd` before the include takes effect, as the corner params do.

```
.param vdd=0.7
.include spice/logic_cosim.sp
xlogic ref_clk rst_n tdc_code_0 ... tdc_code_15 freq_count_0 ... freq_count_9 reg_we
+ reg_addr_0 ... reg_addr_3 reg_wdata_0 ... reg_wdata_15 coarse_0 ... coarse_8
+ fine_therm_0 ... fine_therm_6 fine_bin_0 fine_bin_1 fine_bin_2 m_0 ... m_3
+ count_gate locked reg_error enable_n clk_enable vdd vss logic
```

model/standin/logic_demo.sp shows it working: reset, a FINE write in bypass, the switch to lock with e = +1, and a rejected RATIO write (fine 32 after reset, 20 in bypass, 21 after 36 cycles in lock where y = 21.1, m = 10, and reg_error and locked asserted at 200 ns). A copy of that deck with the two new outputs on the instance line (and 1 fF on each) gave the same codes, enable_n at vdd, clk_enable at 0 V and coarse_0 and coarse_8 at vdd in reset, enable_n falling at 20.04 ns (the third reference edge after the release at 10 ns) and clk_enable rising at 24.04 ns, clk_enable at 0 V in lock at 100.5 ns and at vdd once locked at 199.5 ns.

Points to know when the logic goes into a transistor deck:

- The outputs reach the deck only from the first input event, and read 0 V before it. The rst_n edge serves, so a deck should release reset early (the demonstration releases it at 1 ns).
- The wrapper keeps the last known level of each input while its bridge reads x, between the two thresholds. Without that, Icarus takes 0 to x and x to 1 as two rising edges and the logic is clocked twice per reference edge.
- The wrapper has two input ports (28 and 21 bits) and one output port (28 bits), in this order. The Icarus shim moves each port as one 32-bit VPI word, so one 49-bit input vector loses its upper bits. It also maps the first bridge of a port to the leftmost bit, so the port ranges ascend.

## Tests

| test | command | result |
|---|---|---|
| reset test, every input x before and after reset | `tclsh benches/logic.tcl` | reset_unknown_outputs = 0 |
| reset test with enable_n, COARSE or clk_enable forced wrong | `tclsh tests/run.tcl` (logic-3) | a count above 0 for each |
| filter, sigma-delta, lock, gate enable and register checks | `make logic-test` (tests/logic/loop_tb.sv) | 31 passed, 0 failed |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top dhara_logic"` | 1605 generic cells, 0 warnings |

The reset test checks every output after reset with the clock stopped, after four reference cycles in reset, and after each of eight edges from the release. An x or z bit, COARSE other than 511, or a wrong enable_n or clk_enable (high and low in reset, enable_n low from the third edge on and clk_enable high from the fourth) each add one to reset_unknown_outputs. The test also holds reg_we at x after reset. Icarus takes an x condition as false, so the registers keep their reset values. The loop testbench checks the reset gains, the gate open in bypass, the bypass codes and their decode, the switch to lock without a jump, the integrator slope (20 cycles of e = +1 give exactly 20·KI), the proportional step, the sigma-delta mean (the sum of 2^16 codes equals y exactly), the lock count (not at 31 cycles, asserted at 32, restarted by |e| = 2) with clk_enable closed until locked and open from it, the gate kept open into hold, both clamps without windup, and every register rejection.

## Design notes

- Icarus cannot read `small` as a signal name, because it is a Verilog keyword (a charge strength). It was renamed.
- read_slang takes every uninstantiated module as a top, and then `synth -top dhara_logic` finds no dhara_logic once the cosim wrapper is read. The wrapper lives in rtl/cosim/ so that rtl/*.sv holds only synthesisable RTL.
- An include guard in loop_gains.svh hid the gains from the second module that included it, because the file is included inside each module. The guard was removed.
- A 49-bit d_cosim input port put ref_clk on a tdc_code bit, and the logic never saw a clock. The inputs were split into two ports under 33 bits.
- With 0.3/0.7 bridge thresholds, each reference edge clocked the logic twice, and an x sampled by the stand-in TDC reached the integrator and stayed there (fine code at 0.5 vdd from 75 ns on). The wrapper now holds the last known input level, and the stand-in TDC bridges use one threshold.
- The fine outputs reset to 0, so the stand-in DCO ran 2% fast during reset. They now reset to the FINE reset value, 32.
- d_cosim has its own output delay, which defaults to 1 ns, and it was not set. Every logic output reached the deck about 1 ns after its reference edge (in the demonstration deck with the two new outputs, reg_error crossed half supply at 73.04 ns for the reference edge at 72 ns). It is now 1 ps, and the same crossing is at 72.04 ns. Loop runs made before the change saw the DCO codes move 1 ns late.
- COARSE reset to band 0, the fastest, so at ff the ring ran far above the tile's maximum from reset until software wrote COARSE. It now resets to 511 with the ring stopped.
