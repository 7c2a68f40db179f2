# Loop logic

The loop logic runs on clk_ref, the buffered 120 MHz reference. It turns the TDC thermometer into a fine code for the DCO through a proportional-integral filter and a first-order sigma-delta modulator. The filter starts in acquire, at twice the tracking gains, and drops to the tracking gains once the code has settled near the target. The logic holds the coarse code and the control lines at their preset-start values. Band search, divider restart, normalisation, the KDCO estimate, lock detection and the register block come later. Their places are kept in `deltank_logic`, where the gain settings and the sequencer outputs are tied to their reset values for now.

| Module | Content |
|---|---|
| `deltank_logic` | reset synchroniser, TDC capture, gain settings, acquire state, coarse code, sequencer outputs |
| `loop_filter` | phase error, PI filter, integrator with freeze and clamp |
| `fine_modulator` | LFSR dither, sigma-delta, clamp, thermometer output register |
| `deltank_cosim` | d_cosim wrapper with one input and one output vector |

Every register has an asynchronous reset from rst_n. The RTL has no initial blocks and no delays. Yosys 0.69 (read_slang, then synth -noabc) elaborates deltank_logic with no latches into 2956 generic cells, 140 of them flip-flops.

## Pipeline

The TDC holds its code in its own output register, clocked by its done strobe a few ns after reference edge k. We count the ones of therm[39:0] and register the count (tdc_code, 0 to 40) on edge k+1. The filter, the modulator and the thermometer decoder act on tdc_code, and fine[62:0] is registered on edge k+2. The latency from measurement to DCO code is therefore exactly two reference cycles, as the design review asks in R2, and the model and the gains assume the same.

## Filter

With code the registered TDC code, each active edge computes:

- phase = (code − 8) × norm, with norm = round(2^16 / period_codes) = 2731 for period_codes = 24, so one DCO period of phase error is about 2^16.
- proportional = (phase × kp_mantissa) >> kp_shift, in fine-word LSBs (1/256 unit).
- integrator ← clamp(integrator − (phase × ki_mantissa) >> ki_shift, 0, 64 × 2^16 − 1), in 1/65536 unit. It holds while code is 0 or 40, because a saturated code says only that the phase is off the TDC range.
- word = (integrator >> 8) − proportional, the fine code with 8 fractional bits.

All shifts are arithmetic, so they round toward minus infinity. The integrator carries 8 guard bits below the word so that the integral step keeps its resolution. In word LSBs one code of error would give 4 instead of 4.14, a gain error of 3 %.

Both paths subtract. A code above 8 means ckr lags, the DCO is slow, and a smaller fine code (less capacitance) speeds it up.

## Gains

The DCO bench measures a fine step (KDCO) of 0.34 MHz a unit near 3.84 GHz (doc/notes/dco.md). One fine unit held for one reference period then moves ckr by 8.333 ns × 0.34 MHz / 3840 MHz = 0.738 ps, and a DCO period is 260.4 ps. A share s of the phase error corrected per cycle therefore needs s × 260.4 / 0.738 units per DCO period of error. In terms of the registers the shares are:

- proportional: 256 × (kp_mantissa / 2^kp_shift) × KDCO × 32 / 3.84 GHz
- integral: (ki_mantissa / 2^ki_shift) × KDCO × 32 / 3.84 GHz

The targets of 0.10 and 0.0011 a cycle give ideal gains of 0.1379 and 0.3882. With 8-bit mantissas the closest settings are 141/2^10 (282/2^11 would need 9 bits) and 199/2^9.

| Register | Reset value | Gain | Per DCO period of error | Share of the error a cycle |
|---|---|---|---|---|
| kp_mantissa, kp_shift | 141, 10 | 0.1377 word LSB per phase LSB | 35.3 units | 0.0999 |
| ki_mantissa, ki_shift | 199, 9 | 0.3887 integrator LSB per phase LSB | 0.389 units a cycle | 0.00110 |
| norm | 2731 | 2^16 / 24 (2731 × 24 = 65544) | | |

One code of error gives a proportional step of 376/256 = 1.47 units and an integral step of 1061/65536 = 0.0162 units. The gains scale with the fine step and with period_codes, so they must be restated when either changes.

## Acquire

The filter starts in acquire and falls back to the tracking gains of the table above once the phase has settled inside the TDC range. From a preset start with 100 ps of phase error this halves the number of cycles before the code stays within one of the target (see the quantised loop under Tests).

- In acquire both shifts are one less (kp 141/2^9, ki 199/2^8), which doubles both shares to 0.20 and 0.0022 a cycle. The gain registers keep the tracking values, and the shift registers must stay at 1 or more.
- One code late gives a proportional step of 752/256 = 2.94 units and an integral step of 2122/65536 = 0.0324 units. Because the shifts round toward minus infinity, one code early gives −753 and −2123.
- A 2-bit counter (near_count) counts the active edges whose registered code is within 8 ± 1 and clears on any other code. The edge that acts on the fourth such code in a row sets acquire_done and still uses the acquire gains. The tracking gains apply from the next edge on.
- Acquire does not return until rst_n is asserted again. The integrator keeps its value across the switch, and a saturated code holds it in both states.

The output acquiring is track and not acquire_done. It is 0 in reset, rises with track on E5, one edge before the filter first acts, and falls on the edge that sets acquire_done.

## Modulator

The fraction of the word drives a first-order sigma-delta clocked by clk_ref. Its 9-bit accumulator holds the 8 fractional bits and one dither bit below them. The dither bit is the MSB of a 15-bit LFSR (x^15 + x^14 + 1, seed 0x2F5A) that advances with the accumulator. The carry is added to the integer part, and the sum is clamped to 0..63, so integer + carry never leaves the bank. The dither raises the mean by 1/1024 unit, which the integrator absorbs in lock.

The result is decoded to the unary lines (fine[i] = 1 when i < units) and registered. Until the loop tracks, the thermometer register loads the integer part of preset_fine, and the accumulator and the LFSR hold their reset values.

## Reset and preset start

preset_fine carries the preset fine code in units with 8 fractional bits (14 bits, 0 to 63.996 units), so the search can hand over a code accurate to a fraction of a unit.

rst_n asserts asynchronously and is released through a two-flop synchroniser (run). The divider is held in reset (div_rst high) until the first edge after run rises, so its first ckr edge comes a fixed latency after that reference edge and is compared at the next one. The filter waits three edges after run (track), because the codes read while the divider was held are saturated and would kick the proportional path. Counted from the first edge after rst_n rises (E1), the divider is released on E3, ckr is first compared on E4, that code is registered on E5, and the filter acts on it on E6. The count does not depend on the number of TDC stages. It needs only the done strobe to come before the next reference edge, as R2 assumes.

While track is low, coarse loads preset_coarse, the integrator loads preset_fine × 2^8 and the fine lines show preset_fine[13:8]. On the first active edge the word carries the fraction of the preset into the modulator. tdc_mode is 0 and bias_en is 1. tdc_code resets to the target code, 8.

With the asynchronous resets no output is unknown in reset, even with the clock stopped (design review R19). The outputs are:

| Output | In reset | From the first edge after rst_n rises |
|---|---|---|
| coarse[5:0] | 32 | preset_coarse |
| fine[62:0] | 32 units | preset_fine[13:8] units |
| div_rst | 1 | 1 until E3 |
| tdc_mode, bias_en | 0, 1 | 0, 1 |
| tdc_code | 8 | the TDC code |
| acquiring | 0 | 0 until E5, then 1 until acquire ends |

The reset dominates the preset load, so the bank shows the mid codes for as long as rst_n is low, and the presets appear on E1, two edges before the divider starts.

In a deck the outputs are not known at the operating point. d_cosim evaluates the logic on its first event, so the dac_bridges hold 0 V on every line, bias_en and div_rst included, until then. In the behavioural deck the reset values are reached 25 ps into the run (5 ps of model delay and 20 ps of bridge rise). A deck that needs bias_en or div_rst high at the operating point must still set them with `.ic`.

## Co-simulation wrapper

ngspice sees `deltank_cosim` as one 62-bit input vector and one 79-bit output vector, with element k of each SPICE vector on din[k] or dout[k]. Multi-bit fields are LSB first.

| Bits | Signal | Direction |
|---|---|---|
| din[0] | clk_ref | in |
| din[1] | rst_n | in |
| din[41:2] | therm[39:0] | in |
| din[47:42] | preset_coarse[5:0] | in |
| din[61:48] | preset_fine[13:0], units × 256 | in |
| dout[5:0] | coarse[5:0] | out |
| dout[68:6] | fine[62:0] | out |
| dout[69] | div_rst | out |
| dout[70] | tdc_mode | out |
| dout[71] | bias_en | out |
| dout[77:72] | tdc_code[5:0], registered TDC code for observation | out |
| dout[78] | acquiring | out |

The Icarus shim of d_cosim (ivlng) keeps each Verilog port in one 32-bit word, so the module splits each vector into ports of at most 32 bits (din_0 [0:31], din_1 [32:61], dout_0 [0:31], dout_1 [32:63], dout_2 [64:78]). The shim joins the ports in declaration order and maps each port leftmost index first, so the ascending ranges give exactly the map above. A Verilator build through vlnggen would need single vectors instead, because vlnggen reorders ports. That build is not used.

`scripts/build_cosim.sh` compiles rtl/*.sv into build/cosim/deltank_cosim.vvp with deltank_cosim as the only root. It fails on any iverilog error and also on iverilog's "sorry" messages, which mark constructs that Icarus does not fully support. Decks name the file as `sim_args=["build/cosim/deltank_cosim.vvp"]` and run from the project root, with `simulation="ivlng"` and a `delay` of a few ps on the model. Every bridge also gets explicit delays of a few ps.

## Behavioural loop

`benches/loop_behavioural.sp` closes the loop in ngspice around the compiled logic. It is a development deck, not a sign-off bench, and it needs no PDK. Its blocks are behavioural:

- The reference is a 0 to 1.8 V pulse with 200 ps edges through 50 Ω. rst_n rises at 20.2 ns.
- The presets are coarse 20 and fine 0x214D (33.30 units).
- The DCO runs at 3.84 GHz + (32 − units) × 0.34 MHz + 0.7 MHz, where units is the sum of the 63 fine lines from the dac_bridges. The DCO and the divide-by-32 are modelled together in the phase domain. A current proportional to the frequency error charges 1 F, so the node lead holds the excess time of ckr in ps, and skew = 100 ps − lead.
- The TDC samples the skew at each reference crossing, copies it to its output 2 ns later (the done strobe), and drives 40 thermometer lines, with therm_k high while skew ≥ (k − 7) × 11 ps.
- The fine lines reach the DCO straight from the dac_bridges, without kit buffers, because the DCO here is behavioural.

The deck writes the registered code, the units, the skew and acquiring once a reference cycle, 1.1 ns before each reference crossing.

| Result, behavioural loop deck at 150 cycles | Value |
|---|---|
| fine code before the first edge after the release | 32 (mid code) |
| first code after reset (skew 96.7 ps) | 16 |
| fine code from E1, then after the first active edge | 33 (integer part of the preset), then 9 (downward, at the acquire gains) |
| acquiring | high from E5, low from E15 (codes 9, 9, 8, 8 acted on from E12 to E15) |
| first cycle with the code within 8 ± 1 | 13 |
| last cycle with the code outside 8 ± 1 | 38 (code 6 on cycles 35 to 38) |
| codes over the last 10 cycles | 7 and 8 |
| skew over the last 10 cycles | −0.37 to 1.37 ps |
| mean units over the last 40 cycles (34.06 needed) | 34.05 |
| CPU time | 6.0 s user, 0.8 s system |

These figures come from behavioural blocks and the RTL, not from the schematic.

Acquire brings the code into 8 ± 1 six cycles sooner than the tracking gains alone. With acquiring tied to 0 in a copy of the RTL, the same deck reaches the window on cycle 19 and stays there. Here, though, acquire ends before the integrator has taken up the 0.7 MHz offset (0.76 units above the preset), so the phase drifts on at the tracking gains and reads code 6 for four cycles before the integrator pulls it back.

The exit rule looks only at the phase, so acquire can end while the integrator is still far from its final value. The noise-free quantised loop shows a similar case. From 200 ps the integrator winds up at the doubled gain, the phase sits at code 6 after the switch, and the code stays within 8 ± 1 only from edge 78, against edge 18 at the tracking gains alone.

## Tests

| Test | What it checks |
|---|---|
| tests/test_rtl_latency.py | in Icarus (tests/rtl/tb_latency.sv), after acquire has ended, a step of the thermometer to 18 and to 2 reaches tdc_code after 1 cycle and the fine code after exactly 2, down by 15 to 16 units for the late code and up by 8 to 10 for the early one. tests/rtl/tb_reset.sv finds no unknown output bit and the values of the reset table in reset with the clock stopped, in reset with it running, after a release with it stopped, on the first edge and in 200 cycles after it. Without any reset it must find unknown bits. |
| tests/test_sigma_delta.py | the modulator's mean equals the fraction, the clamp, the LFSR period of 32767, the known one-code steps at both gain sets, the preset fraction in the word, the share of error corrected per cycle (0.10 and 0.0011 within 1 %), the integrator freeze in both states, the acquire exit on the fourth near code in a row and that acquire never returns. The RTL (tests/rtl/tb_trace.sv) must agree bit for bit with the model in the fine lines, acquiring, the integrator and both steps over four fixed-seed code sequences of about 3000 cycles that rail the bank both ways and pass through the switch, from presets of 32, 5.37, 60.75 and 20.5 units. The last one opens with 300 uniform codes, which keep acquire on through saturated codes. A short trace (20, then 9 six times) checks the RTL's steps and the edge of the switch. It also runs the noise-free quantised loop. |
| tests/test_measure.py | the ngspice readers and the edge, code and residual measurements of `deltank/measure.py`, including that `phase_errors_ps` and `residual_lsb` raise on NaN or infinite input (design review R27) |
| tests/test_behavioural_loop.py | builds the logic, runs the behavioural deck, and checks the first code, the latency and sign at the acquire gains, acquiring from the filter's start to the edge that acts on the fourth near code, lock within 8 ± 1 over the last 10 cycles, the integrator's mean, the mid codes before the first edge and the preset-start outputs. It fails on any ngspice error or when d_cosim cannot load the logic. |

`python3 -m pytest -q tests` runs 73 cases, and all pass.

The sign-off bench `logic_reset` (`benches/logic_reset.py`) builds the same tb_reset.sv with the RTL and prints `unknown_bits` and `wrong_values`. Its fault `coarse_reset_dropped` (`tests/cases/fault_coarse_reset.patch`) takes the asynchronous reset out of the coarse register, and in a patched copy the bench reads 6 unknown bits and 1 wrong value.

The noise-free quantised loop has 11 ps TDC bins, 0.738 ps fine steps and an offset that needs 31.37 units. The TDC code is held for one edge before the logic reads it, so the loop has the two cycles of latency of the RTL. Edge 0 is the filter's first active edge.

| Quantised loop from 100 ps, with modulator | Tracking gains only | With acquire |
|---|---|---|
| first edge whose code, and every later one, is within 8 ± 1 | 15 | 7 |
| last edge at the acquire gains | | 12 |
| first edge with the skew in the bins next to zero | 20 | 8 |

At the tracking gains a factor of 2 on the proportional gain alone gives 8 cycles to the bins next to zero, and a factor of 1/2 gives 31.

| Quantised loop with acquire, Python model, cycles 2000 to 8000 | Without modulator | With modulator |
|---|---|---|
| peak to peak in a 64-cycle window, median | 12.9 ps | 0.75 ps |
| same, 99th percentile | 13.1 ps | 0.80 ps |
| same, largest | 13.1 ps | 1.84 ps |
| peak to peak over the whole run | 13.2 ps | 9.80 ps |
| bin-edge crossings | 431 | 2 |

Without the modulator the phase cycles across about one bin, as R7 in the design review found. With it the median window holds one fine step. A window in which the phase crosses a bin edge also holds the proportional step of one code (1.47 units), so the test holds 99 % of windows to 2.47 fine steps and every window to four.

Note that the noise-free loop with the modulator still walks slowly across the bin. Inside a bin the integrator does not move, and it can only settle to within about one integral step (0.0162 units, 0.012 ps a cycle) of the needed code, so the phase drifts until it meets a bin edge. How often that happens depends on the offset. Over 40 offsets drawn between 31 and 34 units (NumPy seed 1, 6000 cycles each) the 99th percentile of the window is 2.6 fine steps at the median, and above three steps for 15 % of them, up to 6.3. At the behavioural deck's offset (34.06 units) the phase meets a bin edge every 230 cycles on average and the 99th percentile is 5.2 ps. That wander lies inside the 10 kHz to 60 MHz band, so the model must show whether device noise breaks it up. Subtractive TDC dither remains the next step if it does not.

## Problems met

- A single 78-bit input port hung ngspice under ivlng. The shim stores each port in 32-bit words and shifts by the bit number, so wider ports are not supported. The wrapper now splits each vector into ports of at most 32 bits, with ascending ranges so that the SPICE element order matches the map.
- The shim maps element 0 of a port to its leftmost (most significant) bit. A probe deck with an 8-bit port showed this, and the ascending port ranges follow from it.
- The quantised loop of tests/test_sigma_delta.py passed each TDC code to the logic on the edge that measured it, one cycle earlier than the RTL reads it. It now holds the code for one edge, as the TDC register does (design review R27).
- `before` is a SystemVerilog keyword, and Icarus rejected it as a variable name in the latency testbench. It was renamed.
- In Icarus 13, `$isunknown` on one bit of an ascending-range vector reported x for known bits. The reset testbench compares each bit against 0 and 1 with `!==` instead.
- The trace testbench first waited for run with `@(posedge clk_ref)` and read run before the nonblocking update, so the RTL ran one extra active edge ahead of the model. It now uses `wait (dut.track === 1'b1)`.
- Icarus printed "sorry: constant selects in always_* processes are not fully supported" for bit selects in `always_comb`. The wrapper joins now use generate loops of continuous assignments, the clamp is a continuous assignment, and the build script treats any "sorry" as an error.
- yosys-slang rejected the gain and sequencer registers, which had an asynchronous reset and no else branch ("simple if-else pattern expected"). They are now continuous assignments of the reset values.
- Braces are not evaluated in the `.control` section, so `tran {tref} ...` aborted the run. The control section uses numbers.
- ngspice exits with status 0 when d_cosim cannot open the .vvp file and only warns about mismatched port counts. The behavioural test therefore also fails on "Unable to open" and "mismatched" in the log.
- At 5 ps into every run d_cosim warns once that an output was scheduled with a delay of −0.01 ps. It comes from the initial outputs and has no effect on the run.
- Acquire ends on phase alone, after four codes in a row within one of the target. In the behavioural deck, whose DCO starts 0.7 MHz off, acquire ended before the integrator had taken up that offset, the phase share of the offset doubled at the tracking gains, and the code left the window again on cycles 35 to 38. The last ten cycles still hold within one code. In the transistor loop the preset is read to about 0.01 MHz, so this does not show there. The full sequencer's exit must also wait for the integrator, and that is listed with the sequencer in `signoff/pending`.
