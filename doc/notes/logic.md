# Loop logic

The loop logic runs on clk_ref, the buffered 120 MHz reference. It turns the TDC thermometer into a fine code for the DCO through a proportional-integral filter and a first-order sigma-delta modulator, and holds the coarse code and the control lines at their preset-start values. Band search, divider restart, normalisation, the KDCO estimate, lock detection and the register block come later. Their places are kept in `deltank_logic`, where the gain settings and the sequencer outputs are tied to their reset values for now.

| Module | Content |
|---|---|
| `deltank_logic` | reset synchroniser, TDC capture, gain settings, coarse code, sequencer outputs |
| `loop_filter` | phase error, PI filter, integrator with freeze and clamp |
| `fine_modulator` | LFSR dither, sigma-delta, clamp, thermometer output register |
| `deltank_cosim` | d_cosim wrapper with one input and one output vector |

Every register has an asynchronous reset from rst_n or a synchronous load while the synchronised reset is low. The RTL has no initial blocks and no delays. Yosys (read_slang, then synth -noabc) elaborates deltank_logic with no latches into 2868 generic cells.

## Pipeline

The TDC holds its code in its own output register, clocked by its done strobe a few ns after reference edge k. We count the ones of therm[63:0] and register the count (tdc_code) on edge k+1. The filter, the modulator and the thermometer decoder act on tdc_code, and fine[62:0] is registered on edge k+2. The latency from measurement to DCO code is therefore exactly two reference cycles, as the design review asks in R2, and the model and the gains assume the same.

## Filter

With code the registered TDC code, each active edge computes:

- phase = (code − 16) × norm, with norm = round(2^16 / period_codes) = 2260 for period_codes = 29, so one DCO period of phase error is about 2^16.
- proportional = (phase × kp_mantissa) >> kp_shift, in fine-word LSBs (1/256 unit).
- integrator ← clamp(integrator − (phase × ki_mantissa) >> ki_shift, 0, 64 × 2^16 − 1), in 1/65536 unit. It holds while code is 0 or 64.
- word = (integrator >> 8) − proportional, the fine code with 8 fractional bits.

All shifts are arithmetic, so they round toward minus infinity. The integrator carries 8 guard bits below the word because one code of error adds only 0.0101 units a cycle, which the word's 1/256 LSB would cut by about a quarter.

Both paths subtract. A code above 16 means ckr lags, the DCO is slow, and a smaller fine code (less capacitance) speeds it up.

## Gains

One fine unit held for one reference period moves ckr by 8.333 ns × 0.45 MHz / 3840 MHz = 0.977 ps. A DCO period is 260.4 ps. To correct 0.10 of the phase error in one cycle the proportional path must give 0.10 × 260.4 / 0.977 = 26.6 units per DCO period of error. The integral path at 0.0011 a cycle needs 0.293 units per period per cycle.

| Register | Reset value | Gain | Per DCO period of error | Share of the error a cycle |
|---|---|---|---|---|
| kp_mantissa, kp_shift | 213, 11 | 0.1040 word LSB per phase LSB | 26.6 units | 0.0998 |
| ki_mantissa, ki_shift | 150, 9 | 0.293 integrator LSB per phase LSB | 0.293 units a cycle | 0.00110 |
| norm | 2260 | 2^16 / 29 | | |

One code of error gives a proportional step of 235/256 = 0.92 units and an integral step of 662/65536 = 0.0101 units. The gains scale with the fine step, so they will be restated once the DCO bench measures it.

## Modulator

The fraction of the word drives a first-order sigma-delta clocked by clk_ref. Its 9-bit accumulator holds the 8 fractional bits and one dither bit below them. The dither bit is the MSB of a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2F5A) that advances with the accumulator. The carry is added to the integer part, and the sum is clamped to 0..63, so integer + carry never leaves the bank. The dither raises the mean by 1/1024 unit, which the integrator absorbs in lock.

The result is decoded to the unary lines (fine[i] = 1 when i < units) and registered. In reset the thermometer register loads preset_fine directly, and the accumulator and the LFSR hold their reset values until the loop runs.

## Reset and preset start

rst_n asserts asynchronously and is released through a two-flop synchroniser (run). The divider is held in reset (div_rst high) until the first edge after run rises, so its first ckr edge comes a fixed latency after that reference edge and is compared at the next one. The filter waits three edges after run (track), because the codes read while the divider was held are saturated and would kick the proportional path. While track is low, coarse loads preset_coarse, the integrator loads preset_fine × 2^16 and the fine lines show preset_fine. tdc_mode is 0 and bias_en is 1. tdc_code resets to 16 so that the first active edge sees no error.

The code registers load on clock edges only, so clk_ref must run for at least one edge during reset. Before that edge their outputs are unknown.

## Co-simulation wrapper

ngspice sees `deltank_cosim` as one 78-bit input vector and one 79-bit output vector, with element k of each SPICE vector on din[k] or dout[k].

| Bits | Signal | Direction |
|---|---|---|
| din[0] | clk_ref | in |
| din[1] | rst_n | in |
| din[65:2] | therm[63:0] | in |
| din[71:66] | preset_coarse[5:0] | in |
| din[77:72] | preset_fine[5:0] | in |
| dout[5:0] | coarse[5:0] | out |
| dout[68:6] | fine[62:0] | out |
| dout[69] | div_rst | out |
| dout[70] | tdc_mode | out |
| dout[71] | bias_en | out |
| dout[78:72] | tdc_code[6:0], registered TDC code for observation | out |

The Icarus shim of d_cosim (ivlng) keeps each Verilog port in one 32-bit word, so the module splits each vector into ports of at most 32 bits (din_0 [0:31], din_1 [32:63], din_2 [64:77], dout_0 [0:31], dout_1 [32:63], dout_2 [64:78]). The shim joins the ports in declaration order and maps each port leftmost index first, so the ascending ranges give exactly the map above. A Verilator build through vlnggen would need single vectors instead, because vlnggen reorders ports. That build is not used.

`scripts/build_cosim.sh` compiles rtl/*.sv into build/cosim/deltank_cosim.vvp with deltank_cosim as the only root. It fails on any iverilog error and also on iverilog's "sorry" messages, which mark constructs that Icarus does not fully support. Decks name the file as `sim_args=["build/cosim/deltank_cosim.vvp"]` and run from the project root, with `simulation="ivlng"` and a `delay` of a few ps on the model. Every bridge also gets explicit delays of a few ps.

## Behavioural loop

`benches/loop_behavioural.sp` closes the loop in ngspice around the compiled logic. It is a development deck, not a sign-off bench, and it needs no PDK. Its blocks are behavioural:

- The reference is a 0 to 1.8 V pulse with 200 ps edges through 50 Ω.
- The DCO runs at 3.84 GHz + (32 − units) × 0.45 MHz + 0.7 MHz, where units is the sum of the 63 fine lines from the dac_bridges. The DCO and the divide-by-32 are modelled together in the phase domain. A current proportional to the frequency error charges 1 F, so the node lead holds the excess time of ckr in ps, and skew = 100 ps − lead.
- The TDC samples the skew at each reference crossing, copies it to its output 2 ns later (the done strobe), and drives 64 thermometer lines, with therm_k high while skew ≥ (k − 15) × 9 ps.
- The fine lines reach the DCO straight from the dac_bridges, without kit buffers, because the DCO here is behavioural.

The deck writes the registered code, the units and the skew once a reference cycle, 1.1 ns before each reference crossing.

| Result, behavioural loop deck at 150 cycles | Value |
|---|---|
| first code after reset (skew 94 ps) | 26 |
| fine code after that code | 32, 32, then 22 (two cycles of latency, downward) |
| last cycle with the code outside 16 ± 1 | 90 |
| codes over the last 10 cycles | 15 and 16 |
| skew over the last 10 cycles | −0.95 to 1.09 ps |
| mean units over the last 40 cycles (33.56 needed) | 33.75 |
| CPU time | 9.4 s user, 1.0 s system |

These figures come from behavioural blocks and the RTL, not from the schematic.

## Tests

| Test | What it checks |
|---|---|
| tests/test_rtl_latency.py | in Icarus (tests/rtl/tb_latency.sv), a step of the thermometer to 26 and to 6 reaches tdc_code after 1 cycle and the fine code after exactly 2, down for a late code and up for an early one. tests/rtl/tb_reset.sv finds no unknown output bit in reset or in 200 cycles after it, and must find some before the first clock edge. |
| tests/test_sigma_delta.py | the modulator's mean equals the fraction, the clamp, the LFSR period of 32767, the known one-code steps, the share of error corrected per cycle (0.10 and 0.0011 within 1 %), the integrator freeze, and bit-for-bit agreement of the RTL (tests/rtl/tb_trace.sv) with the model over three fixed-seed code sequences of 3000 cycles that rail the bank both ways. It also runs the noise-free quantised loop. |
| tests/test_behavioural_loop.py | builds the logic, runs the behavioural deck, and checks the first code, the latency and sign, lock within 16 ± 1 over the last 10 cycles, the integrator's mean, and the preset-start outputs. It fails on any ngspice error or when d_cosim cannot load the logic. |

The three files hold 30 cases, and all pass.

The noise-free quantised loop has 9 ps TDC bins, 0.977 ps fine steps, two cycles of latency, and an offset that needs 31.37 units. It reaches the bin from 100 ps in 24 cycles (a factor of 2 on the proportional gain gives 12 or 34).

| Quantised loop, Python model, cycles 2000 to 8000 | Without modulator | With modulator |
|---|---|---|
| peak to peak in a 64-cycle window, median | 10.5 ps | 1.03 ps |
| same, 99th percentile | 10.7 ps | 1.89 ps |
| same, largest | 10.7 ps | 2.15 ps |
| peak to peak over the whole run | 10.7 ps | 9.0 ps |

Without the modulator the phase cycles across about one bin every few tens of cycles, as R7 in the design review found. With it the cycle stays within two fine steps in 99 % of the windows. The largest windows reach 2.2 ps where the phase crosses a bin edge and the proportional step of 0.92 units is added. The test holds 99 % of windows to two fine steps and every window to four.

Note that the noise-free loop with the modulator still walks slowly across the bin. Inside a bin the integrator does not move, and it can only settle to within about one integral step (0.0101 units) of the needed code, so the phase drifts until it meets a bin edge. In the run above it crosses the bin in about 1,300 cycles (0.0067 ps a cycle on average). That wander is slow, but it lies inside the 10 kHz to 60 MHz band, so the model must show whether device noise breaks it up. Subtractive TDC dither remains the next step if it does not.

## Problems met

- A single 78-bit input port hung ngspice under ivlng. The shim stores each port in 32-bit words and shifts by the bit number, so wider ports are not supported. The wrapper now splits each vector into ports of at most 32 bits, with ascending ranges so that the SPICE element order matches the map.
- The shim maps element 0 of a port to its leftmost (most significant) bit. A probe deck with an 8-bit port showed this, and the ascending port ranges follow from it.
- `before` is a SystemVerilog keyword, and Icarus rejected it as a variable name in the latency testbench. It was renamed.
- In Icarus 13, `$isunknown` on one bit of an ascending-range vector reported x for known bits. The reset testbench compares each bit against 0 and 1 with `!==` instead.
- The trace testbench first waited for run with `@(posedge clk_ref)` and read run before the nonblocking update, so the RTL ran one extra active edge ahead of the model. It now uses `wait (dut.run === 1'b1)`.
- Icarus printed "sorry: constant selects in always_* processes are not fully supported" for bit selects in `always_comb`. The wrapper joins now use generate loops of continuous assignments, the clamp is a continuous assignment, and the build script treats any "sorry" as an error.
- yosys-slang rejected the gain and sequencer registers, which had an asynchronous reset and no else branch ("simple if-else pattern expected"). They are now continuous assignments of the reset values.
- Braces are not evaluated in the `.control` section, so `tran {tref} ...` aborted the run. The control section uses numbers.
- ngspice exits with status 0 when d_cosim cannot open the .vvp file and only warns about mismatched port counts. The behavioural test therefore also fails on "Unable to open" and "mismatched" in the log.
- At 5 ps into every run d_cosim warns once that an output was scheduled with a delay of −0.01 ps. It comes from the initial outputs and has no effect on the run.
