# Vernier TDC

## Design

The TDC compares the reference edge with the retimed divider edge in two lines of non-inverting delay cells. The start edge runs down the slow line and the stop edge down the fast line, and the stop edge gains one step at every stage. Arbiter k reads 1 while the start edge is still ahead at stage k, so the code is the number of ones in `therm` and rises as `ckr` lags `ref`. There are 40 measuring stages and the target code is 8.

The two cells share an input inverter (nfet 1.68/0.15, pfet 2.52/0.15). The fast cell repeats it as its output inverter, while the slow cell has a weaker output inverter (nfet 1.50/0.15, pfet 2.25/0.15). Most of the step still comes from load, because each start node carries the arbiter's input, tail and two reset gates, while each stop node carries one arbiter input. The weaker output inverter adds about 2 ps, and the mean bin at typical is 11.2 ps (sign-off run below) against 9.1 ps on the earlier 64-stage block with equal cells. We narrowed the device rather than lengthening it, because the step is very sensitive to channel length (see the failed attempts).

Every stage contains:

- one slow cell and one fast cell,
- a StrongARM arbiter clocked by the start node, comparing the start node against the stop node directly, so no complement is needed,
- an SR latch of two NAND2 gates, which holds the decision after the arbiter resets on the falling start edge,
- a TSPC flop clocked by `done`, which makes the output register.

With 40 stages the first arbiters no longer reset before `done` rises, but only by a few hundred ps at ss_125C_1v71. There the first start node falls 4.91 ns after `ref` and `done` rises at 4.56 ns (hand run of the testbench with extra measurements, schematic). The SR latch is kept so that the register does not depend on the duty cycle of `ref`.

An arbiter does not flip where the two edges cross half supply together. Its tail turns on early in the start edge, and it reads 1 only when the start edge leads by a few ps at half supply (the threshold bracket in the results). This offset is common to all stages, so it moves the whole code and leaves the bins alone.

The delay of a stage depends a little on how far apart its two edges are. While the start edge leads by more than about 100 ps, the bins are 11.0 to 11.4 ps at typical. Close to a transition they are 11.2 to 11.7 ps, and once the stop edge is ahead they widen as its margin grows, up to 12.2 ps (all from the typical sign-off run below). Only stages whose arbiter reads 1 shape the code, because every transition further down the line happens with the start edge still ahead at those stages.

### Zero-skew pre-delays

Eight pre-delay stages sit ahead of the lines. The start path runs through 8 fast cells and the stop path through 8 slow cells, so zero skew at the pins puts the transitions near the same place whatever the supply. Each pre-delay stage keeps an arbiter whose output is not read, clocked from its slow cell, so every slow cell sees the same load as in the measuring stages.

The second input of these arbiters is tied low, and the start line carries a plain nfet gate of the same size (0.84/0.15, drain and source at `vss`) in its place. With that input on the start line, its load depended on how close the two edges were. In mode 0 the start edge leads by 12 to 90 ps in the pre-delays, in mode 1 by a DCO period more, and mode 1 read about half a code high (see the failed attempts).

No trim cell is needed. In a hand run of the testbench with extra measurements (final circuit, schematic, typical), the stop mux output lags the start mux output by 12.8 ps at zero skew, because it drives the first pre-delay arbiter. This is about one step. The last pre-delay stage gains almost nothing (-2.6 ps), because its fast cell drives the first line arbiter and its slow cell drives a light node. The centre of code 8 lies within 2 ps of zero skew at all three corners (lock_ps in the results).

### Modes

Both inputs pass through identical NAND2 muxes, so mode 1 adds no delay of its own. Every input pin carries one selected and one deselected mux input in either mode. `ckr` drives one input of each mux, and `ref` and `ckr_late` each drive a dummy NAND2 whose other input is tied low, so the dummy output never switches.

| mode | start | stop | code |
|---|---|---|---|
| 0 | `ref` | `ckr` | 8 + skew/step |
| 1 | `ckr` | `ckr_late` | 8 + T_DCO/step |

`mode` must only change while `ref`, `ckr` and `ckr_late` are all low, to avoid a glitch at the mux outputs. The logic normalises the code with period_codes, the mode-1 code less 8, so the mode-1 reading must agree with T_DCO/mean_step (period_ratio) within half a code. The period also sets the length of the line, since 8 + T_DCO/step + 4 at ff_n40C_1v89 must not exceed 40. This holds for a mean bin of at least 9.4 ps at that corner.

### Done and the register

`done` is taken from the end of the start line through one spare slow cell and two inverters. It rises 367 ps after the last start node at typical (sign-off run below), which is the time the last arbiter has to resolve. Each TSPC flop stores the inverse of its latch's `held_b` node at the rising edge of `done`. Its output is driven while `done` is high and holds by charge while it is low. Note that a flop output can dip briefly just after the rising edge of `done`, which the logic never samples.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | buffered reference (`clk_ref`), CMOS |
| ckr | in | retimed divider clock, CMOS |
| ckr_late | in | `ckr` one DCO period later, CMOS |
| mode | in | 0 measures `ref` against `ckr`, 1 measures `ckr` against `ckr_late` |
| therm0 .. therm39 | out | thermometer code, one kit buffer input each |
| done | out | register clock, rising 3.6 ns after `ref` at typical and 4.6 ns at ss_125C_1v71 |
| vdd, vss | supply | |

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| line inverters | n 1.68/0.15, p 2.52/0.15 | self-load dominates, so the arbiter load sets most of the step |
| slow cell output inverter | n 1.50/0.15, p 2.25/0.15 | adds about 2 ps to the step |
| pre-delay start load | n 0.84/0.15 | same gate as an arbiter input |
| arbiter, latch, flop | 0.84/0.15 | twice the minimum area |
| mux and dummy gates | 1.26/0.15 | series pair |
| done driver | n 2.52, p 5.04 | 40 flop clocks and about 25 fF of wire |

The block holds 1,559 MOSFETs: 34 for each of the 40 stages, 18 for each of the 8 pre-delay stages, and 55 in the muxes, pin dummies, mode inverter, line ends and `done` driver. The count is taken from the subcircuit hierarchy of `circuits/tdc_vernier.sp`.

## Testbench

The testbench `tdc` drives `ref`, `ckr` and `ckr_late` from pulse sources with 200 ps edges through 50 ohm into kit buffers (buf_2), `mode` through a buf_1, and loads every `therm` line with a buf_1. The TDC has its own supply source. Zero skew means equal source edges. One transient of 22.5 ns holds three reference cycles:

1. a warm-up cycle in mode 0, from which nothing is taken,
2. mode 0 at zero skew,
3. mode 1 with `ckr_late` 260.4 ps after `ckr`.

Code bins are found from the line arrivals instead of a skew sweep. For each arbiter the gap is the stop arrival less the start arrival, both at half supply, and each bin is the drop of the gap across one stage. There are 39 bins between the 40 transitions. A bin is taken from cycle 2 below the zero-skew code and from cycle 3 above it, so every bin up to the mode-1 code comes from a stage whose arbiter reads 1. The registered codes of cycles 2 and 3 bracket the arbiter threshold, since the last stage that read 1 and the first that read 0 give an upper and a lower bound on the gap at which an arbiter flips. period_ratio divides the source gap of cycle 3 by the mean bin.

The run uses KLU and a 7 ps maximum step. On the earlier 64-stage block, a hand deck with the same drivers and loads, compared against a 1 ps step over the first 4.2 ns, gave these largest errors (schematic, typical):

| Max step | Arrival gap error | Bin error | CPU for 4.2 ns |
|---|---|---|---|
| 5 ps | 0.31 ps | 0.11 ps | 78 s |
| 7 ps | 0.60 ps | 0.18 ps | 67 s |
| 10 ps | 1.4 ps | 0.65 ps | 43 s |

| Figure | Meaning |
|---|---|
| step_ps | widest bin |
| narrowest_step_ps, mean_step_ps | narrowest and mean bin |
| range_ps | first to last transition, the mean bin times 39 |
| zero_skew_code | registered code at zero skew |
| mode1_code, period_codes | registered code in mode 1, and that code less 8 |
| period_ratio | T_DCO over the mean bin |
| threshold_low_ps, threshold_high_ps | bracket on the gap at which an arbiter reads 1 |
| lock_ps | source skew at the centre of code 8, taking the middle of the bracket |
| input_skew_ps | `ckr` pin edge less `ref` pin edge at zero skew |
| latency_ns, done_margin_ns | `ref` to `done`, and `done` to the next rising edge of `ref` |
| power_mw | mean TDC supply power over cycle 2 |

## Results

All figures are from the schematic. The corner figures come from `signoff sim signoff/deltank.toml tdc --corner CORNER --samples 0`, three corners running at once. CPU is the user time of each run.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| step_ps | 11.74 | 13.83 | 10.19 |
| narrowest_step_ps | 9.25 | 10.70 | 8.12 |
| mean_step_ps | 11.23 | 13.27 | 9.69 |
| range_ps | 438.0 | 517.5 | 377.9 |
| zero_skew_code | 8 | 8 | 8 |
| mode1_code | 31 | 28 | 35 |
| period_codes | 23 | 20 | 27 |
| period_ratio | 23.19 | 19.63 | 26.88 |
| threshold bracket (ps) | 2.42 to 9.91 | -2.44 to 8.89 | 0.26 to 9.18 |
| lock_ps | 1.87 | -0.85 | -0.62 |
| input_skew_ps | 0.02 | 0.02 | 0.02 |
| latency_ns | 3.60 | 4.56 | 2.92 |
| done_margin_ns | 4.73 | 3.77 | 5.42 |
| power_mw | 1.10 | 1.04 | 1.18 |
| CPU per run | 129 s | 125 s | 130 s |

The narrowest bin is the first at every corner. Stage 0 is driven by the last pre-delay stage, whose cells see the opposite loads.

Ten mismatch samples at typical come from `signoff sim signoff/deltank.toml tdc --corner tt_027C_1v80 --samples 10 -j 3` with the default seed. They took 1,127 CPU s in all, with the nominal run, or about 1.7 CPU minutes each. The kit buffers that drive the pins carry mismatch too, so input_skew_ps moves with the sample.

| Sample | step_ps | narrowest_step_ps | mean_step_ps | range_ps | zero_skew_code | mode1_code | period_codes | period_ratio | lock_ps | input_skew_ps |
|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 12.85 | 8.73 | 10.84 | 423.0 | 9 | 32 | 24 | 24.01 | -8.5 | 9.0 |
| 2 | 12.91 | 8.05 | 10.87 | 424.0 | 9 | 33 | 25 | 23.95 | -15.7 | 8.7 |
| 3 | 13.26 | 7.15 | 11.32 | 441.4 | 8 | 29 | 21 | 23.01 | 2.2 | -3.4 |
| 4 | 13.75 | 8.28 | 11.37 | 443.4 | 9 | 31 | 23 | 22.90 | -8.9 | 9.9 |
| 5 | 14.07 | 8.28 | 11.06 | 431.5 | 6 | 34 | 26 | 23.54 | 19.0 | -15.3 |
| 6 | 13.59 | 8.24 | 11.44 | 446.3 | 7 | 31 | 23 | 22.76 | 9.4 | -8.8 |
| 7 | 13.92 | 8.92 | 11.33 | 441.8 | 8 | 33 | 25 | 22.99 | 3.1 | -7.0 |
| 8 | 13.54 | 8.40 | 11.07 | 431.9 | 8 | 30 | 22 | 23.52 | 0.0 | -0.5 |
| 9 | 13.38 | 8.74 | 11.30 | 440.5 | 8 | 29 | 21 | 23.05 | 1.4 | 4.4 |
| 10 | 13.43 | 8.42 | 11.02 | 429.9 | 9 | 32 | 24 | 23.63 | -11.6 | 6.2 |

The widest bin of any sample is 14.07 ps and the shortest range 423.0 ps.

## Open points

- The bins of stages between the two transitions come from cycle 3, where the start edge leads by more than 100 ps. Close to a transition the same stages read up to about 0.5 ps wider at typical, so step_ps can read that much narrow there. A fourth cycle with the transition in the middle of the line would cover them, at about 0.8 CPU minutes.
- On the earlier 64-stage block, a mode-0 cycle that followed a mode-1 cycle read the lock point 4.5 ps later than one that followed mode 0, while two mode-0 cycles in a row agreed within 0.03 ps. This has not been measured on the 40-stage block. The logic should discard the first code after it leaves mode 1.
- The supply figure for the lock point needs its own bench (warm-up, mode 0 at vdd, mode 0 at vdd + 10 mV) at the three corners. The hand figure of 0.021 ps/mV at typical was taken on the 64-stage block.
- The threshold bracket is 7.5 to 11.3 ps wide, so lock_ps is known to a few ps only. A code reading at one or two more skews would narrow it, at about 0.8 CPU minutes a cycle.
- Under mismatch, period_codes differs from period_ratio by up to 2.5 codes (sample 5), because the `ckr` and `ckr_late` paths are offset like the `ref` and `ckr` paths. The offset is static, so averaging mode-1 codes over many cycles does not remove it, and the normalisation carries a gain error of up to about 10 % per part.
- Mismatch moves the lock point by up to 19 ps in ten samples, so zero skew reads 6 to 9. Most of this follows input_skew_ps, the mismatch of the kit buffers that drive the pins in the testbench. It is a static phase offset of the loop and does not change the step.

## Failed attempts

- **Complementary arbiter input, fast line as clock.** The arbiter sampled the start node against the mid node of its cell, clocked by the stop node. The tail and reset gates made the fast line slower than the slow line (72 ps against 65 ps per cell). We fixed this by clocking from the start line and comparing the two edges directly.
- **Slow cells with a longer channel.** A slow cell at L = 0.18 um gave a 19 ps step, and one at 0.64/0.25 gave 76 ps. The step is too sensitive to length to trim this way, so the slow cell now differs from the fast cell only in the width of its output inverter.
- **Pre-delays with dummy gates.** MOS gate loads in place of the arbiter left the pre-delay cells up to 25 ps a cell away from the line cells, because the reset gates and the dynamic load of a firing arbiter were missing. Pre-delay stages keep a real arbiter on the stop line, and only its second input is replaced by a plain gate.
- **No SR latch.** Without it, the arbiters of the early stages reset on the falling edge before `done` arrives, once the line is longer than half a period, and those bits read 0.
- **sign() in the testbench.** ngspice has no `sign` function in its control language, and the error voided the run. The testbench uses plain comparisons.
- **Readings from the first cycle.** The first cycle after the operating point reads bins up to 1 ps wider and a lock point about 5 ps away from later cycles. One warm-up cycle is enough, since cycles 2 and 4 of a run in mode 0 throughout agreed within 0.03 ps.
- **Supply step after mode 1.** A fourth cycle at vdd + 10 mV after the mode-1 cycle gave 0.47 ps/mV. The same run without the supply step gave a 4.5 ps shift, so the figure was the history effect of mode 1. The supply figure now comes from a run in mode 0 throughout.
- **Trim from the half-supply gaps.** On the 64-stage block a trim cell at n 0.88 put the centre of code 16 at zero skew by the arrival gaps, but zero skew read 15. The arbiters need the start edge a few ps ahead, which the testbench now brackets.
- **Coarse time step.** A 10 ps step moved the arrivals by up to 1.4 ps and read zero skew as 19 where a 5 ps step read 18. A 20 ps step was up to 6 ps off. We use 7 ps.
- **Stopping the run on an event.** `stop when` ended the transient once cycle 4 had reached stage 18, but ngspice reported "Too many iterations without convergence" as it stopped. The testbench uses a fixed end time.
- **Parse time.** Without the sign-off start-up file (which sets `ng_nomodcheck` and compatibility mode `hsa`), ngspice took about 3.5 minutes to read the 64-stage block. Under that file it took about 15 s, and the operating point about 6 s.
- **Solver.** On the 64-stage testbench the operating point and 3 ns of transient took 113 s with the default SPARSE solver and 51 s with KLU, so the testbench sets `.options klu`.
- **Two sign-off runs of one testbench at once.** The second stops with "another run is using" the output folder. Give each run its own `--out`.
- **Mismatch samples in parallel.** `signoff sim` without `--samples 0` starts every mismatch sample of the typical corner at once. Use `--samples 0` while designing on a shared machine, or `-j` to limit the runs.
- **Slow cell output inverter at n 1.56, p 2.34.** Sign-off runs at the three corners gave a mean bin of 10.51 ps at typical and 9.12 ps at ff_n40C_1v89 with the earlier bin rule (8.91 ps with the present one), under the 9.4 ps that the range needs there. The output inverter is now n 1.50, p 2.25.
- **Pre-delay arbiters reading the start line.** With the second arbiter input on the start line, the gap at stage 0 was 5.3 ps wider in mode 1 than the DCO period at typical, about half a code, and it grew by 0.2 to 1.2 ps in each pre-delay stage (hand run of the testbench with extra measurements, schematic). The input is now tied low and the start line carries a plain gate.
- **Bins from the nearer transition.** The testbench first took each bin from the cycle whose transition lay nearer. That mixed in cycle-2 bins of stages whose stop edge led, which are up to 12.2 ps wide at typical. Recomputed from the arrivals of the final ff_n40C_1v89 sign-off run, that rule gives a mean bin of 9.88 ps and a period_ratio of 26.35 against period_codes 27. The bins now come from stages whose arbiter reads 1.
- **Trim cell after the plain gates.** A first start cell with a weak output stage (n 1.22, p 1.83) left the start edge late once the pre-delays carried plain gates. Zero skew read 7 at typical and ss_125C_1v71, with lock_ps 7.7 and 12.4 ps (hand runs of the testbench, schematic). Without the trim cell lock_ps is within 2 ps at every corner.
