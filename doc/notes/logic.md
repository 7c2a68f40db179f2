# Loop logic

The loop logic runs on clk_ref, the buffered 120 MHz reference. It counts the TDC thermometer, scales the phase error, runs a PI filter and a first-order sigma-delta modulator onto the 63 fine lines, and sequences the start: band search, restart, normalisation, acquire, KDCO estimate and track, with hop, loss and fail handling. Only the frequency counter and the reference monitor run on ckr.

| Module | Content |
|---|---|
| `deltank_logic` | reset synchroniser, gain registers, instances, lock gate |
| `loop_filter` | raw capture, count, partial products, steps, integrator |
| `fine_modulator` | LFSR dither, sigma-delta, thermometer register |
| `gain_calculator` | kp and ki × norm × KDCO scale, one bit an edge |
| `loop_sequencer` | states, search, restart and mode switch, normalisation, acquire exit, KDCO estimate, lock, hop, loss |
| `frequency_counter` | 12-bit ckr edge count in Gray code, crossing to clk_ref |
| `reference_monitor` | ckr edges since the reference last toggled |
| `logic_registers` | APB-style register block (doc/registers.md) |
| `deltank_cosim` | d_cosim wrapper, 64-bit input and 85-bit output vector |

Every register has an asynchronous reset, so every output has its reset value with the clock stopped (design review, R19). The RTL has no initial blocks and no delays.

## Pipeline

We had planned three cycles from a TDC measurement to the fine lines. At ss_100C_1v60 a full adder of the kit takes about 0.9 ns, and the 40-input ones count alone fills most of a cycle, so the three-stage RTL timed at −9.5 ns of setup slack. The loop now has five stages:

| Edge | Stage |
|---|---|
| k | the TDC measures and holds its code in its own register a few ns later |
| k+1 | the raw thermometer is captured |
| k+2 | the ones are counted (tdc_code) |
| k+3 | the two errors × gain as partial products, reduced to a sum and a carry word |
| k+4 | the words are added, and the steps are registered with the saturation and open-loop cases |
| k+5 | the integrator takes its step, and the modulator sets the fine lines |

The word on the fine lines is the integrator before its update less the proportional step, so an integral step reaches the lines one edge after the proportional step of the same code. The integral path is slow enough for this not to matter, and the update and the word then run side by side.

A code of 0 or 40 says only which side the phase is on. After a restart ckr lags the reference by the divider's latency (1.95 ns in the typical plant parameters), far outside the TDC range. A saturated code therefore replaces the proportional step by a slew of 64 units, which drives the fine lines to the end of the range on the side that pulls the phase in (about 23 ps a cycle from mid code at 0.33 MHz a unit). The slew is only a word offset, so it drops on the first code inside the range and its frequency never reaches the integrator. The phase still moves for five cycles after that, about 115 ps, which the 32 codes on the late side and the proportional step absorb.

Both errors are held in half codes. The proportional path takes 2 (code − target), and the integral path 2 (code − target) − 1, which is never zero. Inside the target's bin the integrator therefore keeps stepping toward the next code, and the phase settles on the transition between codes 8 and 9, where every code says which side the phase is on. With a whole-code integral error the phase rested anywhere in the bin and walked across it with the residual frequency below one word LSB, and that walk set the jitter (see Model). On the transition the proportional step of one code (about 0.9 ps of phase a cycle) acts for five edges of latency before it turns, so a noise-free loop holds a limit cycle of about 5.6 ps pp there. A dithered TDC would remove both.

The integrator keeps the quarter unit a cycle toward the saturated side for a band residual beyond the proportional path, but only once a code has been inside the range since the loop last started. The first saturation after a restart is the divider's phase, not a frequency error. For 15 codes after any saturated code the integral steps are held at zero as well, because the phase is still sweeping in from the slew and the integrator would otherwise take 3 to 4 units of false frequency from it.

Whenever the loop starts to run (the preset start, and acquire after every restart of the divider) the integral path takes no step until a code comes within one of the target, or for 24 codes, whichever comes first. The proportional path runs throughout. The phase error at the start is not a frequency error, so the integrator is kept from winding it up, and a preset error of 0.2 MHz is held by the proportional path alone (about 5 ps) until the integrator takes it over. The count starts again whenever the filter is loaded or stops running (start, search, normalise and restart), and codes that are not valid are not counted. In the open-loop case of tests/test_logic_trace.py the first of 24 codes is valid on edge 6 and the integrator first moves on edge 32.

## Gains

With five cycles of latency the loop gain is L(z) = (α + ρ z^−1 z/(z−1)) z^−5/(z−1). We restated the tracking gains as α = 0.080 and ρ = 0.0007, which give 2.51 to 4.03 MHz and at most 0.96 dB of peaking over ±15 % of loop gain (per-cycle calculation, no circuit). The register reset values are kp 116/2^10 and ki 130/2^9 with norm 2731. With the convention of the Deltank architecture (Loop and logic) they give exactly these shares at 0.330 MHz a fine unit. The regulated DCO steps 0.495, 0.461 and 0.481 MHz a unit at its preset at tt, ss and ff (fitted fine step of the settle runs, `doc/notes/settle.md`), so before the KDCO estimate, and throughout a preset start, which has none, the loop gain is about 1.40 to 1.50 times that of the register design from the fine step alone.

The filter holds each gain per code with 6 fractional bits (kp 19799, ki 44378 at reset), so its multiplier has a 17-bit operand and a fixed shift of 7 on the half-code product. One code of error gives 309 word LSBs (1.21 units) and 693 integrator LSBs, and the code at the target gives −347 integrator LSBs. The gain calculator multiplies the mantissas by norm and by the KDCO scale one bit an edge and loads both gains on the same edge, every 19 edges.

Acquire runs at the tracking gains, and the logic has no separate acquire gain. Twice the gains, as first set for three cycles of latency, peak 5.5 dB with five, and in the quantised loop a 100 ps step then dips to code 4 (tests/test_sigma_delta.py). The acquire step keeps its other rules (saturation steps, exit, hop count, time-out).

## Sequencer

| Step | As built |
|---|---|
| start | mid codes and the divider held for 120 cycles (1.0 µs) in the cold start. The preset start leaves on the first edge after the reset synchroniser and releases the divider there. |
| band search | six probes from 32, windows of 64, 64, 128, 256, 512 and 512 cycles after 4 settling cycles. A count one or more above its window moves the probe up by 16, 8, 4, 2 and 1 bands in turn, one or more below moves it down, and a count within one keeps the probe for the next, longer window. The last count picks the bracket (the probe and its neighbour on the side of 3.84 GHz). The last two 512-cycle counts are kept, a bracket band without a count is counted, and the band with the smaller count error is kept. On equal errors the higher band is kept when it still counts fast. An end band more than one count off fails. |
| restart | divider held 4 cycles, the TDC mode moves on the falling edge of the second, release on a rising edge. Codes measured while the divider is held, and the first after a mode change, are dropped. |
| normalise | 64 mode-1 codes, period_codes = round(mean) − target, norm from a table for 9 to 31 codes, otherwise fail |
| acquire | at the tracking gains, with the integral path held at the start (see Pipeline). Saturated codes slew the word. It ends when the last eight codes are within one of the target and their errors sum to 0 to 8, within four of the lock point half a code above the target. Before the KDCO estimate the run of near codes must last 32. 256 saturated codes in a row start a 256-cycle hop count. acquire_timeout cycles fail it. |
| KDCO estimate | on entry the integrator takes the filter's mean word (see below). An open-loop step of +16 units for eight cycles, or of −8 units when the mean word is 47 units or more, because only 8 codes lie below the target. The sum of the four codes measured after 5 to 8 cycles of the step less the four measured before it, read the other way and doubled for the step down, times norm, picks a scale of 2^(k/4), k from −4 to 4, centred on 74973 (26 step-cycles of 16 units at 0.330 MHz a unit, 1.056 codes of a 24-code period each). A saturated or non-positive reading keeps k = 0. Acquire runs again after it. |
| track | lock after 64 codes in a row within two of the target, lock low after 8 saturated codes, and 256 saturated codes in a row start a 256-cycle hop count. A held lock sets the hop count back to 0. |
| hop | the band moves one step toward the side that pulls the phase in when every code of the 256-cycle count still saturates on the side that started it, or when the count is one or more off on that side; otherwise the loop goes back to acquire or track on the same band. At most four moves since the start or since lock was last held, and none past band 0 or 63, then fail. |
| loss | the reference monitor flags a stopped reference after three idle ckr edges and gates lock at once. When the reference returns, both starts search again, and the preset start then goes on as a cold start, because the reference can come back at another frequency. |

The sequencer reads registered copies of the code and its checks, the count differences and the bracket choice, one edge after their source.

A hop count starts after 256 saturated codes in a row, in acquire or in track. The slew holds the fine lines at the end of their range on the side that pulls the phase in for as long as the code saturates, so a phase that the range can bring back leaves saturation within the count: d units of slew margin at 0.49 MHz a unit move the phase about 1.06 d ps a cycle, and the 512 cycles of the run and the count bring back half a reference period (4.17 ns) with 8 units of margin. A code that still saturates on the same side through the whole count shows that the end of the fine range cannot hold the DCO, and the band moves one step, however small the residual. A DCO that drifts with temperature past the end of the fine range after calibration is that case: a residual of 0.02 % reads 256 in the count, as no error does. A count one or more off on the saturation's side moves the band too, also when the phase wrapped through the range within the count. After a move the divider restarts, and acquire starts from mid fine code on the new band. A held lock sets the hop count back to 0, so the limit of four moves bounds one search and not the drifts of a chip's life.

In a preset start the bank shows the preset from reset. The coarse register resets to 32 and loads the preset on the first edge in start, but the coarse lines are taken from the preset pins while the sequencer is in start with preset_en and preset_use high, and from the register otherwise. The output is thus known as soon as the pins are, with no clock edge, and a cold start still shows 32. The multiplexer hands over to the register on the edge that leaves start, which has just loaded the same preset. The reason is the coarse bank's bias. Each off plate is held at the rail through its resistor, so a bit that turns on in reset and off again on the first edge leaves its plates refilling for tens of ns. With preset 25 that was bit 5, and the tank started up to 15 MHz slow, a phase error that the loop model does not have. The fine lines still show 32 units in reset and take the preset on the third edge, as the model does bit-true. Showing the fine preset from reset would need a thermometer decode of preset_fine and a 63-line multiplexer, not a change of the select alone.

The filter keeps eight times the mean word of about the last eight edges, average ← average − average/8 + word, one edge late. When the loop opens for the KDCO step the integrator takes that mean, so the step starts from the frequency that held the phase. The integrator alone is still settling under the proportional path when the acquire exit is met, and at typical it was about 7 units from its end value, so the open cycles drifted by half a code a cycle and the estimate read twice the gain. The 32 near codes before the step keep the slew of an earlier saturation out of the mean.

The frequency counter's Gray count passes two synchroniser flops and a decode register, so an edge counted before clk_ref edge n reaches the sequencer's arithmetic on edge n+3. Only differences of the count are used.

The reference monitor toggles a flop every other clk_ref edge and counts ckr edges since the toggle last moved. Lock shows at most two idle edges in a row, so three flag a stop, and lock falls on the 4th or 5th ckr edge after the last reference edge in the logic bench. In lock ckr rises close to the reference, so the sampling flop can resolve either way on the edge where the toggle moves, but not on the one between. The sequencer clears lock on the second clk_ref edge after the reference returns, and the flag falls on the fourth ckr edge at the earliest, so the gated lock output cannot pulse.

## Timing

`make sta` synthesises deltank_logic with yosys (read_slang, Kogge-Stone carries, abc `map` on sky130_fd_sc_hd__ss_100C_1v60) and times it in OpenSTA with clk_ref at 8.333 ns, ckr as an asynchronous clock, therm arriving 7.1 ns after the reference edge and a 5 % derate.

| Run (make sta), logic with the hop rule for codes saturated through the count | Value |
|---|---|
| setup slack | +0.566 ns, state register to the falling-edge TDC mode flop |
| hold slack | +0.548 ns |
| cells, area | 9,644, 72,000 µm² |

The worst setup path is the half cycle from a state register to the TDC mode flop. The state decode that selects the coarse preset loads the same state bits, and that path went from +0.966 to +0.720 ns when the multiplexer was added (9,528 cells, 70,400 µm²). The hop rule adds one flop and its decode to the state logic, and the hop counter a clear at lock, and the same path now times at +0.566 ns. The logic before it, with the held integral path and no acquire gain, timed at +0.835 ns (therm into the raw capture) with 9,543 cells and 70,600 µm².

The revision before that, with the acquire gain register and its multiplexer, timed at +0.71 ns with 10,019 cells and 74,300 µm².

The falling-edge mode flop and therm into the raw capture timed at +0.68 and +0.83 ns, and hold at ff_n40C_1v95 at +0.10 ns (no clock tree), on the netlist before the search and slew rework. A run between the slew rework and the new KDCO thresholds gave +0.84 ns with the same RTL structure, so abc's mapping moves the figure by a few tenths. The area is still nearly four times the 2,500 cells of the power budget.

## Model

model/logic.py is bit-true to the RTL at the pins, one call per rising clk_ref edge. tests/test_logic_trace.py closes a phase-domain toy DCO, divider and TDC around the model, replays the same code and ckr-edge sequence into the RTL through tests/rtl/tb_trace.sv, and compares all ten outputs on every edge. The testbench places ckr edges at least 1 ns from every clk_ref edge, so the crossing is deterministic and nothing is left out of the comparison.

| Run (tests/test_logic_trace.py, RTL and toy plant) | RTL against model | Behaviour |
|---|---|---|
| cold start, band 25, +2.1 MHz, 11 ps bins | identical over 5000 edges | band 25, period_codes 24, scale −1, lock from edge 2635 (22.0 µs) |
| cold start, band 37, −3.3 MHz, 11 ps | identical | band 36, scale 0, lock from edge 2772 (23.1 µs) |
| cold start, band 14, +4.4 MHz, 9 ps, reference stopped for 30 cycles | identical | period_codes 29, lock from edge 2208 (18.4 µs), lock low within 8 ckr edges of the stop, search again after it |
| preset start, two presets | identical over 400 edges | locks |
| preset start at the target, then 12 codes of 40 | identical | lock falls on the edge that acts on the eighth |
| preset start, open loop, codes of 14 | identical over 60 edges | integrator first moves on edge 32, after 24 held codes |
| preset start, open loop, codes of 14 with 9 on edges 12 to 17 | identical | integrator first moves on edge 17 |
| DCO not running | identical | search ends on band 0 in cal_fail |
| cold start, band 25, +2.1 MHz, then the DCO walks 14 MHz slow over 20 µs (about 1 MHz past the fine range), rests for 20 µs and walks back, three times each way | identical over 31,500 edges | six band moves between bands 25 and 24, each after codes saturated through the hop count, lock again after each, hop count 0 at the end |
| preset start at the target, open loop, codes of 40 from edge 140 with one ckr edge a cycle, then held there or back at the target from edge 420 | identical over 800 edges | band 25 to 24 when the codes saturate through the count, which reads 256; back to track on band 25 when they come back within it |

The search takes 1,580 cycles of windows and settling, and 521 more when the bracket band has no count yet (1,701 or 2,222 edges from reset in these runs).

In the logic bench (`signoff sim signoff/deltank.toml logic`, model plant around the RTL in Icarus, corner files of tests/cases) all 35 cases pass on the logic with the hop rule for codes saturated through the count, in 88.9 CPU s. Cold starts at tt lock on cycle 2,253 for every start phase, and the slowest lock is cold_ss on cycle 2,806 (23.4 µs). The KDCO estimate gives α 0.0717 and ρ 0.000628 with the fine step 30 % low (−10 %) and 0.0793 and 0.000694 with it 30 % high (−1 %). The preset start locks on cycle 309, and after a stopped reference every start searches again and relocks within 2,640 cycles. The fast-corner residuals of −10 to +10 MHz lock on cycles 2,082 to 2,493. Of the eight drift cases, the heat walks at tt and ff and the cool walk at ff stay in the fine range (end codes 1, 3 and 62) with lock high throughout; the cool walk at tt moves the band twice (27 to 29) with lock low for 16.7 µs in all; each past-end walk moves the band once with lock low for 7.9 to 9.2 µs. On the sequencer before the hop rule, the same bench failed 5 of these 8 cases (the cool walk at tt and the four past-end walks), each ending with lock low, the code saturated and the loop alternating between track and the hop count, 400 to 2,670 ps from the lock phase. The table below keeps the one miss of an earlier run, with the earlier fast-corner file.

| Case | Cause |
|---|---|
| cold_ff | no band reached 3.84 GHz in the earlier fast plant, a DCO range fact, cal_fail on cycle 1,702; with the refreshed file it locks on cycle 2,589 in band 45 |

These figures come from the RTL and a toy plant, not from the schematic.

## Settling from presets

The per-cycle model (model/logic.py in model/plant.py with the corner files of tests/cases) starts from preset codes with the first comparison 100 ps late. Settling ends at the first comparison from which the phase stays within one TDC step of the lock phase for 12 comparisons. The lock phase is the transition between codes 8 and 9 in the fitted bins. The loop gain is varied by scaling the lock band's tuning about the preset, and the preset error by moving the whole band. The fast corner's lock band does not reach 3.84 GHz, so its table is moved down onto it first.

| Corner | Lock phase, TDC step | Nominal gain | First code within one | Over × 0.85 to × 1.15 and ± 0.2 MHz | Nominal and worst without the hold |
|---|---|---|---|---|---|
| tt | 7.48 ps, 11.23 ps | 150.0 ns | comparison 18 | 133.3 to 283.3 ns | 433.3 ns, 866.7 ns |
| ss | 5.66 ps, 13.27 ps | 141.7 ns | 17 | 125.0 to 266.7 ns | 358.3 ns, 775.0 ns |
| ff | 4.85 ps, 9.70 ps | 233.3 ns | 13 | 216.7 to 300.0 ns | 266.7 ns, 650.0 ns |

These figures come from the model, not from the schematic (tests/test_model_loop.py computes every case in under a CPU second). Four of the 27 cases pass 250 ns, and all four have the DCO 0.2 MHz fast: tt at × 1.15 (283.3 ns), ss at × 1.15 (266.7 ns), and ff at × 0.85 (300.0 ns) and nominal gain (258.3 ns). With the integral path held, the proportional path alone holds that error near the transition between codes 7 and 8, one TDC step below the lock phase, until the integrator takes it over. At ff the start also undershoots to −18 ps at nominal gain, because the preset start has no KDCO estimate and the fast plant's loop gain is about 1.5 times the register design (0.45 MHz a unit against 0.330, and 9.7 ps bins against 10.85). The four cases stay in the test as listed misses.

## Co-simulation wrapper

ngspice sees `deltank_cosim` as one 64-bit input vector and one 85-bit output vector, element k of each on din[k] or dout[k], fields LSB first. The register port is held idle inside the wrapper, so decks run on the reset values.

| Bits | Signal | Direction |
|---|---|---|
| din[0], din[1], din[2], din[3] | clk_ref, rst_n, ckr, preset_en | in |
| din[43:4] | therm[39:0] | in |
| din[49:44], din[63:50] | preset_coarse[5:0], preset_fine[13:0] (units × 256) | in |
| dout[5:0], dout[68:6] | coarse[5:0], fine[62:0] | out |
| dout[69], dout[70], dout[71] | div_rst, tdc_mode, bias_en | out |
| dout[77:72] | tdc_code[5:0] | out |
| dout[78], dout[79], dout[80] | acquiring, lock, cal_fail | out |
| dout[84:81] | state[3:0] | out |

The Icarus shim keeps each port in one 32-bit word, so the wrapper cuts the vectors into ports of at most 32 bits with ascending ranges. The top level brings ckr to the logic through a kit clkbuf_1 (scripts/gen_top.py).

The bridges show 0 V on every output until the logic's first event, whatever its reset values. loop_lock therefore still starts bias_en and div_rst high with `.ic`.

## Behavioural loop

`benches/loop_behavioural.sp` closes the loop around the compiled logic with a phase-domain DCO 0.7 MHz off its preset, a TDC of 11 ps bins and a behavioural ckr that follows the skew and stops while the divider is held. It is a development deck (tests/test_behavioural_loop.py).

| Result, behavioural deck, 150 cycles (RTL with the held integral path and behavioural blocks) | Value |
|---|---|
| coarse preset on the bank | from reset |
| fine preset on the lines, divider release | third edge after rst_n rises |
| first fine code from the filter | ninth edge, 10.3 units below the preset for a code 8 late |
| acquire | from the release to row 32 |
| last cycle with the code outside 8 ± 1 | 22 (code 10, on the way in) |
| codes and skew over the last 10 cycles | 8, 4.3 to 5.5 ps |
| mean fine units over the last 40 cycles (34.06 needed) | 34.13 |
| CPU time | 6.4 s user, 0.8 s system |

Before the integral path was held at the start, the same deck last left 8 ± 1 on cycle 45 (code 6, the integrator taking up the offset). With the coarse preset shown from reset the deck gave the same rows, except that the coarse lines read 20 from the first sample instead of from the first edge after the release.

## Transistor loop

`benches/loop_lock.py` runs the whole transistor loop from preset codes and a 100 ps phase error with the logic co-simulated, preset_en tied high and ckr connected. With five cycles of latency the loop needs more cycles before its last ten comparisons hold within one code, so the run has 28 comparisons (24 before). It ends once the last comparison's code can be read, and the table of fine codes stops three cycles short of the codes.

| Result, `signoff sim signoff/deltank.toml loop_lock --corner tt_027C_1v80` (schematic) | Value |
|---|---|
| preset | coarse 25, fine 26.22 units, 3840.08 MHz in the loop deck |
| initial error | 99.3 ps (code 17) |
| first fine move | 10.9 units down, acting between comparisons 5 and 6 |
| code within 8 ± 1 | from comparison 18 on |
| residual_lsb | 1 |
| mean skew over the last ten comparisons | −11.65 ps, codes 7 and 8 |
| CPU time | search 49 s, prerun 216 s, loop 1,850 s (27,808 points, 66.3 ms a point) |

The RTL of the slew and search rework gives exactly the same first 48 edges for a preset start 100 ps late (tests/test_logic_preset.py), and loop_lock was not run on it. The held integral path changes that start from edge 11 on (no integral step before the first code within one of the target), and loop_lock has not been run on it yet. A second run on the RTL with the 16-unit slew, the three-flop monitor and the longer search windows, gave the same table and figures (search 52 s, prerun 221 s, loop 1,839 s of CPU), because no code after the release saturates and no count is taken.

A first run with the three-stage RTL and 16 comparisons read residual_lsb 3 (−17.75 ps at the end, still coming back from its undershoot), and showed the new pins and the preset start working.

## Tests

| Test | What it checks |
|---|---|
| tests/test_rtl_latency.py | in Icarus, after acquire, a thermometer step to 18 and to 2 reaches tdc_code after 2 cycles and moves the fine code after exactly 5, by −12 to −13 and +6 to +8 units. tests/rtl/tb_reset.sv finds no unknown output and the reset values of every output with the clocks stopped, running, after a release, and in 200 cycles with ckr running. In each reset phase the coarse lines must read the preset (41) with preset_en high and 32 with it low, with no clock edge between. Without any reset it must find unknown bits. |
| tests/test_logic_trace.py | the RTL against model/logic.py on every edge, in the runs of the table above and in a cold start whose loop settles near 51 units, so the KDCO step goes down, the edge on which the held integrator first moves, the band moves of a DCO walking past the fine range and back, the hop rule on codes saturated through the count or back within it, and that the model raises on a code outside 0 to 40, a negative edge count or an unknown register |
| tests/test_model_drift.py | the model in the corner plants of tests/cases from a cold start to lock, then the whole DCO walked over 60 µs by its drift from −40 to 125 °C, or from 125 to −40 °C (tests/cases/temperature_drift.json), or just past an end of the locked band's fine range, and run on for 20 µs: lock high at the end, the phase within one TDC step of the lock phase over the last 16 comparisons and no cal_fail; how long lock was low is printed after the run |
| tests/test_logic_preset.py | the model's coarse lines before the first edge (the preset in a preset start, 32 in a cold start or with preset_use low), and a preset start 100 ps late (codes 16 down to 8, never saturated) in the model and the RTL, against its first 48 edges as recorded after the integral path was held at the start, so a change of the saturation, search or KDCO handling leaves the start that the transistor loop runs on unchanged |
| tests/test_model_loop.py | the per-cycle model in the corner plants from preset codes and 100 ps: settling within one TDC step of the lock phase for 12 comparisons, against known answers at nominal gain and against 250 ns over gain × 0.85 to × 1.15 and a preset error of ± 0.2 MHz (four listed misses, see Settling from presets) |
| tests/test_logic_registers.py | reset values of every setting, the status codes, write and read-back, a read-only write ignored, a written gain reaching the filter, and disable |
| tests/test_sigma_delta.py | the modulator mean, step, clamp and hold, the LFSR period, the steps per code at the reset gains, and a noise-free quantised loop: latency 5, settling from 100 ps without an undershoot below the target, and the undershoot of a step at twice the gains. Two cases of it, the integer fine code cycling over a whole bin and the modulator holding the cycle to a few fine steps, are listed misses since the integral error moved to half codes (about 7 ps and 5.6 ps pp on the transition above the target code) |
| tests/test_behavioural_loop.py | the behavioural deck's first code, latency and step, the acquire exit, the last ten codes, the integrator's mean and the preset-start outputs (the coarse preset from the first sample) |
| benches/logic_reset.py | unknown_bits and wrong_values from tb_reset. tests/cases/fault_coarse_reset.patch, applied to a copy, drops the coarse register's reset value and reads unknown_bits 18 and wrong_values 3, all from the reset phases with preset_en low. |

## Problems met

- Icarus does not support unpacked array parameters or these assignments to unpacked register arrays. The KDCO thresholds are one packed vector and the count history two named register sets.
- A `case` on a part-select and a `for` loop over bit selects in `always_comb` gave the Icarus "sorry" for constant selects. They are continuous assignments and a generate loop.
- yosys-slang rejected an implicit port connection of a signed signal to an unsigned port. The connection is cast.
- In the trace testbench rst_n started at 0, so the ckr-domain flops never saw a falling edge and the Gray count stayed unknown. rst_n now falls at 1 ps.
- The three-stage RTL timed at −26 ns with yosys's default carries and abc script, and −9.5 ns with Kogge-Stone carries and abc `map`. Its popcount, multiplier, shift and integrator could not share three cycles. The fix is the five-stage pipeline above, with the multiplier split at its carry-save words, gains computed one bit an edge, and every count and bracket comparison registered before the state logic.
- abc's default script turned the Kogge-Stone carries back into ripple chains of maj3 cells (about 0.9 ns a bit at ss_100C_1v60). The `map` script keeps them.
- The first acquire exit rule (eight codes within one and summing within two) was never met in the behavioural deck, because the TDC bin makes a dead zone and the loop rocks between codes 7 and 8. The limit is four over a sliding window of eight codes.
- Repeating a 512-cycle count within one of its target doubled the search time for no resolution. Taking every shorter window within one on to 512 cycles then fired at almost every step, because a 64-cycle count reads within one for any band within about 60 MHz, and the search alone took 41 µs in the corner plant. Each window now decides once.
- Deciding each search bit on the count's sign alone treated a count within one as slow. With 10 MHz bands the toy loop's probe at band 24 read within one at the 128-cycle window, the search went down and ended on band 24, 12 MHz out and beyond the fine range. A count within one now keeps the probe, and only a count one or more off, whose sign is certain, moves it.
- A tie between the two bracket bands was first counted again for 512 cycles. With the bracket count that took the search to 2,620 cycles and the cold start past 3,000. A tie is settled from the signs of the two counts instead.
- A slew of the whole fine range after a restart brought the phase in within about 110 cycles, but the integrator's quarter-unit steps during it walked 27 units and the loop then swung between codes 0 and 40. The quarter-unit step now waits for a first code inside the range.
- After the slew the phase sweeps through the range for about 20 cycles, and the integrator took about 4 units of false frequency from it. The preset start then sat at codes 5 to 7 for 150 cycles and did not lock within 360. Integral steps are held for 15 codes after a saturated code.
- The first toy TDC read a phase more than eight codes early as 40, and a proportional step on saturated codes then pushed the wrong way. The plant reads the nearest ckr edge, so 0 and 40 give the side up to half a period. With no step at all on saturated codes, a preset start behind the divider's 1.95 ns latency locked only after 911 cycles in the corner plant. A fixed slew of 16 units brought that to 561, and the slew of the whole range with the held integrator below brings it to 308.
- The KDCO thresholds were first centred on eight cycles of step and then on 6.5, then on 22 step-cycles. A trace of the model's KDCO window showed that the four later codes were measured after 5 to 8 cycles of step (26 step-cycles), not 4 to 7, so the reading came out 18 % high and the scale a quarter octave low. They are centred on 26 step-cycles.
- A code measured on the edge that holds the divider again still counted as valid, and one code of 0 entered the mode-1 mean (period_codes 23 for 24). Codes are valid only while the divider runs.
- Lock fell on the 9th ckr edge after a stopped reference with four idle edges to the flag. Three are enough, because lock shows at most two.
- On a returned reference the preset start restarted into acquire without a search, so a reference 1 % fast ended in cal_fail. Both starts now search again.
- The reference monitor, with its synchroniser flops reset to 0, read the first ckr edges after a release as idle and flagged a stopped reference once there were five flops. The flops reset to an alternating pattern, and three are enough now that the sequencer reads a registered stop flag.
- With a toggle every reference edge, ckr edges that fall on either side of the reference edge in lock left runs of four idle edges and flagged a stop. The toggle moves every other edge.
- Dropping the `.ic` on bias_en and div_rst from the loop deck left bias_gen off at the operating point, the tank's start-up kick decayed, and ckr never started (loop_lock: "no ckr or reference edge after the divider release"). The bridges show 0 V until the logic's first event whatever its reset values, so the `.ic` stays in loop_lock.
- The acquire step at twice the tracking gains was kept through the change to five cycles at first. The quantised loop then dipped to code 4 from a 100 ps start. The acquire gain register first reset to the tracking gains and is now removed, with its two gain registers and the gain multiplexer, so acquire cannot run above the tracking gains.
- With the integral path running from the first code, a preset start 100 ps late wound the integrator up during the approach. The design review's per-cycle calculation at ff's 9.7 ps bin has the phase undershoot to about −11 ps and return with the time constant of the integral path, α/ρ ≈ 114 cycles, so it enters one TDC step of the lock phase after 383 ns at nominal gain and 550 to 667 ns with gain × 0.85 or a 0.2 MHz preset error. In our model of the corner plants the same start took 433 ns at tt, 358 ns at ss and up to 867 ns over the spread (Settling from presets). The integral path is now held at the start until the first code within one of the target, or for 24 codes.
- In the model's cold start on the block fits the KDCO estimate read 34188 at typical (scale +4, twice the gains, 7.2 MHz and 6.6 dB) and 91756 at ss_125C_1v71 (scale −2). At typical the near check let the loop open right after a slew, with the integrator still about 7 units below its end value, so the open cycles drifted by about −0.5 code a cycle against +1.1 from the step. A +16 then −16 step over 16 open cycles, read as the middle eight codes less the outer eight, cancels a constant drift, but the drift still ran the phase to code 0. The fix is the mean word as the step's base and 32 near codes before the loop opens. In the model on the same fits the estimate then reads 72k to 95k over 72 cold starts a corner, scale 0 or −1.
- The step down (integrator above 47 units) moved the code down by about 9 codes and saturated the TDC, so every reading down was rejected, and its difference was read with the sign of a step up. The step down is 8 units and its difference is read the other way and doubled. tests/test_logic_trace.py has a case that takes it.
- The coarse register reset to 32 and took the preset on the first reference edge, so in the transistor loop's preset start bit 5 turned on for about one edge and off again. Its off plates then refilled through their bias resistors with a time constant near 40 ns, and the tank started up to 15 MHz slow and relaxed over about 150 ns. The coarse lines now show the preset pins in start (see Sequencer).
- The mean word was first formed from the integrator and step of the same edge, and with 32 edges of averaging the slew of an earlier saturation (word 64 units below the integrator) pulled it about 13 units low. The average takes eight edges and the word from a register.
- **Lock lost for good when the DCO drifts past the fine range.** A DCO that drifts with temperature after calibration by less than one count in 256 cycles (0.39 %, about one band) past the end of the fine range saturated the code, the 256-cycle hop count read no error, and the sequencer went back to track with the code still saturated. It then alternated between track and the hop count for ever without counting toward the hop limit, or, in acquire, ran into its time-out and cal_fail. In the toy loop of tests/test_logic_trace.py a walk of 14 MHz, about 1 MHz past the range, never moved the band on that sequencer. The band now moves when every code of the hop count still saturates on the side that started it, whatever the count (see Sequencer), and a held lock sets the hop count back to 0, so drifts over a chip's life are not bounded by the four moves of one search.
