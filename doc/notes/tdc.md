# Vernier TDC

## Design

The TDC compares the reference edge with the retimed divider edge in two lines of non-inverting delay cells. The start edge runs down the slow line and the stop edge down the fast line, and the stop edge gains one step at every stage. Arbiter k reads 1 while the start edge is still ahead at stage k, so the code is the number of ones in `therm` and rises as `ckr` lags `ref`.

Both lines use the same two-inverter cell (nfet 1.68/0.15, pfet 2.52/0.15). The step comes from load alone: each start node also carries the arbiter's input, tail and two reset gates, while each stop node carries one arbiter input. We chose this over cells of different length because the step then tracks the cell delay at every corner, and the junction between the pre-delays and the lines needs no special cell.

Every stage contains:

- one slow cell and one fast cell,
- a StrongARM arbiter clocked by the start node, comparing the start node against the stop node directly, so no complement is needed,
- an SR latch of two NAND2 gates, which holds the decision after the arbiter resets on the falling start edge,
- a TSPC flop clocked by `done`, which makes the output register.

The lines are longer than half a reference period, so the arbiters of the first stages reset before `done` arrives. The SR latch is what keeps their decisions for the register.

An arbiter does not flip where the two edges cross half supply together. Its tail turns on early in the start edge, and it reads 1 only when the start edge leads by a few ps at half supply (between 2.5 and 8.1 ps at typical, see the results). This offset is common to all stages, so it moves the whole code and leaves the bins alone.

### Zero-skew pre-delays

Sixteen pre-delay stages sit ahead of the lines. The start path runs through 16 fast cells and the stop path through 16 slow cells, so zero skew at the pins puts the transitions near the same place whatever the supply. Each pre-delay stage keeps an arbiter whose output is not read, clocked from its slow cell, so every cell sees the same load as in the measuring stages.

Without a trim, the start edge reached the arbiters about 22 ps too early at zero skew, and zero skew read 18. Two effects add up. The `ckr` pin carries two mux inputs against one on `ref`, so its edge reaches half supply about 11 ps later from the same driver. The pre-delay fast cells also see a lighter arbiter load than the line cells, because their arbiters are clocked by the other line. The first two start cells (`Xpre0`, `Xpre1`) are therefore a trim cell with a weak output stage (nfet 0.96, pfet 1.44), which adds about 11 ps each. The device count is unchanged.

### Modes

Both inputs pass through identical NAND2 muxes, so mode 1 adds no delay of its own.

| mode | start | stop | code |
|---|---|---|---|
| 0 | `ref` | `ckr` | 16 + skew/step |
| 1 | `ckr` | `ckr_late` | 16 + T_DCO/step |

`mode` must only change while `ref`, `ckr` and `ckr_late` are all low, to avoid a glitch at the mux outputs. Note that `ckr` is the slower pin of the two in mode 1, so the mode-1 code reads one to two codes below 16 + T_DCO/step.

### Done and the register

`done` is taken from the end of the start line through one spare slow cell and two inverters, which gives the last arbiter about 300 ps to resolve at typical. Each TSPC flop stores the inverse of its latch's `held_b` node at the rising edge of `done`. Its output is driven while `done` is high and holds by charge while it is low. Note that a flop output can dip briefly just after the rising edge of `done`, which the logic never samples.

## Ports

| Port | Direction | Description |
|---|---|---|
| ref | in | buffered reference (`clk_ref`), CMOS |
| ckr | in | retimed divider clock, CMOS |
| ckr_late | in | `ckr` one DCO period later, CMOS |
| mode | in | 0 measures `ref` against `ckr`, 1 measures `ckr` against `ckr_late` |
| therm0 .. therm63 | out | thermometer code, one kit buffer input each |
| done | out | register clock, rising 5.6 ns after `ref` at typical and 7.1 ns at ss_125C_1v71 |
| vdd, vss | supply | |

## Sizes

| Device | W/L (um) | Reason |
|---|---|---|
| line inverters | n 1.68/0.15, p 2.52/0.15 | self-load dominates, so the arbiter load sets a 9 ps step |
| trim cell output stage | n 0.96/0.15, p 1.44/0.15 | delays the start path so that zero skew reads 16 |
| arbiter, latch, flop | 0.84/0.15 | twice the minimum area |
| mux gates | 1.26/0.15 | series pair |
| done driver | n 4.2, p 8.4 | 64 flop clocks and about 40 fF of wire |

The block holds 2,495 MOSFETs: 34 for each of the 64 stages, 17 for each pre-delay stage, and 47 in the muxes, line ends and `done` driver.

## Testbench

The testbench `tdc` drives `ref`, `ckr` and `ckr_late` from pulse sources with 200 ps edges through 50 ohm into kit buffers (buf_2), `mode` through a buf_1, and loads every `therm` line with a buf_1. The TDC has its own supply source. Zero skew means equal source edges, so the 11 ps that the `ckr` pin loses to its second mux input counts against the TDC. One transient of 25 ns holds three reference cycles:

1. a warm-up cycle in mode 0, from which nothing is taken,
2. mode 0 at zero skew,
3. mode 1 with `ckr_late` 260.4 ps after `ckr`.

Code bins are found from the line arrivals instead of a skew sweep. For each arbiter the gap is the stop arrival less the start arrival, both at half supply, and each bin is the drop of the gap across one stage. A bin is taken from the cycle whose transition lies nearer, because an arbiter loads its start node slightly differently once the stop edge has passed. There are 63 bins between the 64 transitions. The registered codes of cycles 2 and 3 bracket the arbiter threshold, since the last stage that read 1 and the first that read 0 give an upper and a lower bound on the gap at which an arbiter flips.

The run uses KLU and a 7 ps maximum step. Against a 1 ps step over the first 4.2 ns, the largest errors were:

| Max step | Arrival gap error | Bin error | CPU for 4.2 ns |
|---|---|---|---|
| 5 ps | 0.31 ps | 0.11 ps | 78 s |
| 7 ps | 0.60 ps | 0.18 ps | 67 s |
| 10 ps | 1.4 ps | 0.65 ps | 43 s |

| Figure | Meaning |
|---|---|
| step_ps | widest bin |
| narrowest_step_ps, mean_step_ps | narrowest and mean bin |
| range_ps | first to last transition |
| zero_skew_code | registered code at zero skew |
| mode1_code, period_codes | registered code in mode 1, and that code less 16 |
| threshold_low_ps, threshold_high_ps | bracket on the gap at which an arbiter reads 1 |
| lock_ps | source skew at the centre of code 16, taking the middle of the bracket |
| input_skew_ps | `ckr` pin edge less `ref` pin edge at zero skew |
| latency_ns, done_margin_ns | `ref` to `done`, and `done` to the next rising edge of `ref` |
| power_mw | mean TDC supply power over cycle 2 |

## Results

All figures are from the schematic. The corner figures come from `signoff sim signoff/deltank.toml tdc --corner CORNER --samples 0` with the final trim.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| step_ps | 9.74 | 11.37 | 8.49 |
| narrowest_step_ps | 8.58 | 10.20 | 7.13 |
| mean_step_ps | 9.11 | 10.83 | 7.75 |
| range_ps | 573.9 | 682.4 | 488.4 |
| zero_skew_code | 16 | 16 | 16 |
| mode1_code (period_codes) | 43 (27) | 38 (22) | 49 (33) |
| threshold bracket (ps) | 2.48 to 8.10 | 0.96 to 8.59 | -0.50 to 4.84 |
| lock_ps | 1.68 | 1.46 | -1.23 |
| input_skew_ps | 10.9 | 13.3 | 9.9 |
| latency_ns | 5.57 | 7.09 | 4.49 |
| done_margin_ns | 2.76 | 1.25 | 3.84 |
| power_mw | 1.86 | 1.75 | 1.98 |
| CPU per run | 6.2 min | 6.4 min | 6.5 min |

Three mismatch samples at typical come from `signoff sim signoff/deltank.toml tdc --corner tt_027C_1v80 --samples 3`. They took about 6.6 CPU minutes each.

| Figure | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| step_ps | 11.92 | 10.60 | 12.01 |
| narrowest_step_ps | 6.48 | 7.00 | 6.71 |
| range_ps | 564.6 | 566.4 | 583.8 |
| zero_skew_code | 18 | 17 | 16 |
| mode1_code | 45 | 43 | 41 |
| lock_ps | -18.4 | -11.7 | 1.0 |

The lock point moves 0.021 ps/mV with the TDC supply at typical. This is from a separate deck that runs a warm-up, a mode-0 cycle at vdd and a mode-0 cycle at vdd + 10 mV, with the same drivers, loads and step as the testbench, and with the trim cell at n 0.88, p 1.32 (lock_ps 1.94 in that run). It is not in the sign-off testbench, see the open points.

## Open points

- A run of the testbench takes about 6.2 CPU minutes at typical. Three cycles at a 7 ps step are the least that gives the bins, the codes and a steady state, and every time point costs about 0.1 s at 2,800 devices. A coarser step moves the arrivals by more than 1 ps.
- At ss_125C_1v71 `done` rises 7.09 ns after `ref`, which leaves 1.25 ns before the logic reads the code at the next rising edge of `clk_ref`. The lines are unchanged.
- A mode-0 cycle that follows a mode-1 cycle reads the lock point 4.5 ps later than one that follows mode 0, while two mode-0 cycles in a row agree within 0.03 ps. The latches of the stages that held 1 in mode 1 load the lines differently. The logic should discard the first code after it leaves mode 1.
- The supply figure for the lock point needs its own bench (warm-up, mode 0 at vdd, mode 0 at vdd + 10 mV) at the three corners. Placed after the mode-1 cycle in this testbench, the history effect above read as 0.47 ps/mV.
- The threshold bracket is 3.5 to 7.6 ps wide, so lock_ps is known to a few ps only. A code reading at one or two more skews would narrow it, at about 2 CPU minutes a cycle.
- Mismatch moves the lock point by up to 18 ps (two codes) in three samples, so zero skew reads 16 only at nominal. This is a static phase offset of the loop and does not change the step.
- The device count is well over the 1,500 aimed at. The SR latch (512 devices) is needed because the lines are longer than half a period.

## Failed attempts

- **Complementary arbiter input, fast line as clock.** The arbiter sampled the start node against the mid node of its cell, clocked by the stop node. The tail and reset gates made the fast line slower than the slow line (72 ps against 65 ps per cell). We fixed this by clocking from the start line and comparing the two edges directly.
- **Slow cells with a longer channel.** A slow cell at L = 0.18 um gave a 19 ps step, and one at 0.64/0.25 gave 76 ps. The step is too sensitive to length to trim this way, so both lines now share one cell.
- **Pre-delays with dummy gates.** MOS gate loads in place of the arbiter left the pre-delay cells up to 25 ps a cell away from the line cells, because the reset gates and the dynamic load of a firing arbiter were missing. Pre-delay stages now keep a real arbiter.
- **No SR latch.** Without it, the arbiters of the early stages reset on the falling edge before `done` arrives, once the line is longer than half a period, and those bits read 0.
- **sign() in the testbench.** ngspice has no `sign` function in its control language, and the error voided the run. The testbench uses plain comparisons.
- **Readings from the first cycle.** The first cycle after the operating point reads bins up to 1 ps wider and a lock point about 5 ps away from later cycles. One warm-up cycle is enough, since cycles 2 and 4 of a run in mode 0 throughout agreed within 0.03 ps.
- **Supply step after mode 1.** A fourth cycle at vdd + 10 mV after the mode-1 cycle gave 0.47 ps/mV. The same run without the supply step gave a 4.5 ps shift, so the figure was the history effect of mode 1. The supply figure now comes from a run in mode 0 throughout.
- **Trim from the half-supply gaps.** A trim cell at n 0.88 put the centre of code 16 at zero skew by the arrival gaps, but zero skew read 15. The arbiters need the start edge a few ps ahead, so the trim was eased to n 0.96 and the testbench now brackets that threshold.
- **Coarse time step.** A 10 ps step moved the arrivals by up to 1.4 ps and read zero skew as 19 where a 5 ps step read 18. A 20 ps step was up to 6 ps off. We use 7 ps.
- **Stopping the run on an event.** `stop when` ended the transient once cycle 4 had reached stage 18, but ngspice reported "Too many iterations without convergence" as it stopped. The testbench uses a fixed end time.
- **Parse time.** Without the sign-off start-up file (which sets `ng_nomodcheck` and compatibility mode `hsa`), ngspice took about 3.5 minutes to read this block. Under that file it takes about 15 s, and the operating point about 6 s.
- **Solver.** On this testbench the operating point and 3 ns of transient took 113 s with the default SPARSE solver and 51 s with KLU, so the testbench sets `.options klu`.
- **Two sign-off runs of one testbench at once.** The second stops with "another run is using" the output folder. Give each run its own `--out`.
- **Mismatch samples in parallel.** `signoff sim` without `--samples 0` starts every mismatch sample of the typical corner at once. Use `--samples 0` while designing on a shared machine, or `-j` to limit the runs.
