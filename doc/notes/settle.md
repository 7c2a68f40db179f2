# Settling run

The settling run shows the loop settling from preset codes and a 100 ps phase error with the DCO, the divider and the retimer replaced by behavioural blocks that are fitted at the same corner. The transistor TDC (`tdc_vernier`), the transistor reference buffer (`ref_buffer`) and the logic in d_cosim stay as they are in the top level, with the top level's kit cells and wire loads at the logic boundary. `benches/settle.py` is the bench, and `benches/behavioural/dco_divider.py` writes the behavioural blocks into its deck.

## Fit at the corner

Each run first measures the blocks that it replaces, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Deck | Step | Content | What it gives |
|---|---|---|---|
| search | T_DCO/25 | `loop_lock`'s search deck, coarse 0, 21, 42 and 63 at fine 31 | the coarse band nearest 3.84 GHz |
| fit | T_DCO/100 | DCO, bias, buffer and divider with the loads of `loop_lock`'s search deck and 10 fF of div_rst wire, 10 ns at fine 31 and then fine 0, 10, 21, 31, 42, 52 and 63 for 2.1 ns each; the divider leaves reset at 4 ns | DCO frequency at the seven codes (four whole periods after 0.7 ns), the DCO edges from the release to every ckr and ckr_late edge, the delays from those DCO edges, the release delay of the kit buffer, and the 20 to 80 % edges of ckr |
| drive | operating point | two `retimer_tocmos` converters with their outputs held at half supply | the switching resistance of the retimer's output inverter, taken as 0.75 vdd over the current |

The search and fit decks take the DCO, its output buffer and divider, and their loads and wires from one function (`benches/dco_loads.py`), so a load changed for one deck reaches the other.

Every frequency is divided by the trapezoidal factor 1 − (2πh/T_DCO)²/12 of its deck's step (1.3 MHz at T_DCO/100, 21 MHz at T_DCO/25), so the table holds the DCO's own frequencies, which the behavioural DCO reproduces without a step error. The fit deck runs 24.7 ns because the divider needs about 20 ns after its release to show two true ckr edges, and seven codes fill that time. The bank's units are one cell, so the table is linear between them.

If 3.84 GHz lies outside the fitted band, the fit moves one band and runs again. The preset fine code is where the table crosses 3.84 GHz. Its integer part is on the fine lines until the filter starts, and its fraction is loaded into the integrator through the 14-bit preset.

## Behavioural blocks

All of these are XSPICE event models, so a rejected time point rolls them back with the rest of the simulation.

- The DCO is a `d_osc` whose control input is the count of fine lines on. Its frequency table holds the fitted frequencies at every count from 0 to 63. It keeps its phase as a real number and places each edge at its exact time, so the edges carry no time-step error.
- The divider is a `d_state` machine clocked by the DCO. It resets to its first state while the logic's div_rst, delayed by the fitted release delay, is high. After the release it steps through one state for each DCO edge up to the first true ckr edge, and then through a loop of 32 states. The states set ckr and ckr_late at the fitted DCO edges, which gives the false ckr pulse after a release, the first true ckr edge, a 16-cycle high time, and ckr_late one DCO edge after ckr.
- Each of ckr and ckr_late passes a `d_buffer` with the fitted rise and fall delays, then a dac bridge whose ramps give the retimer's 20 to 80 % edges at the TDC pin, and the retimer output's switching resistance. The bridge ramps are set once from the fit and then corrected from the edges that the prerun shows at the pin.

## Run

A prerun with the same deck stops after the first true ckr pulse and reads the skew of the first comparison. The settling run then moves the reference once, after the edge that released the divider, so that the first comparison reads ckr 100 ps late, as `loop_lock` does.

The settling run keeps ngspice open in pipe mode and pauses the transient with `stop when time > ...` just after the code of a given comparison is registered. At each pause the bench writes the waves, reads every comparison so far, and either ends the run or resumes it to the next pause. The first pause comes after 20 comparisons. Each later one comes after the count by which the hold could first be complete, which is the comparisons seen plus the 12 less those inside the band at their end. The run therefore ends exactly 12 comparisons after the entry, or after 60 comparisons (500 ns).

## Time step

The deck runs at T_DCO/25 (10.42 ps). We compared larger steps with one run at typical, each to its first pause (20 comparisons, schematic, the same fit and preset).

| Maximum step | Codes that differ from the T_DCO/25 run | Arbiter readings against the threshold | Lock phase from 20 comparisons | Prerun iterations |
|---|---|---|---|---|
| T_DCO/25, 10.42 ps | | 0 | −3.67 ps | 14,422 |
| T_DCO/18, 14.47 ps | 3 (comparisons 6, 10 and 12) | 1 | +0.07 ps | 11,314 |
| T_DCO/12.5, 20.83 ps | 4 (comparisons 9, 10, 11 and 17) | 3 | −2.44 ps | 8,686 |

The larger steps move the phase at the pins by 0.5 to 2 ps and the arrivals inside the lines by several ps, which is enough to change the code of a comparison near a transition and to move the lock phase by up to 3.7 ps. They save at most 40 % of the Newton iterations, so the step stays at T_DCO/25. The CPU time per iteration varied by half between these runs with the load of the machine, so only the iteration counts compare.

## Settling time

The phase of each comparison is ckr less clk_ref at half supply at the TDC pins. Its code is the count of ones that the TDC register holds just before the next reference edge, which is the word that the logic captures.

`settle_ns` is the time from the first comparison to the entry, the first comparison from which the phase stays within one TDC step of the lock phase for 12 comparisons (`hold_entry` in `deltank/measure.py`). A run that shows no such hold within 60 comparisons stops the bench with an error. An entry after 500 ns would still print its figure, which the row then fails.

The lock phase and the step come from the TDC's own bins in the same run. The deck saves the start and stop nodes of all 40 stages, and the bench takes the stop less start arrival at half supply (the gap) at every arbiter in every comparison.

- The arbiter threshold is the cut between the gaps of arbiters that read 1 and those that read 0. With exact edges every arbiter reading falls on its side of one threshold, and the bench prints the count that does not (`arbiter_misreads`), 0 at typical and 1 at slow (see the results).
- The lock phase is the skew at which arbiter 8 meets the threshold, the transition from code 8 to code 9 that the half-code integral error holds. Each comparison that reads 8 or 9 gives it as its skew less the distance of its arbiter-8 gap from the threshold, and the bench takes the mean.
- The band is the mean bin, from the gap differences of adjacent stages that both read 1, so that the start edge leads as in the TDC's own bench.

`tests/test_settle.py` holds the cases of the rule and the bins, and the comparisons of the typical run as `tests/cases/settle_cycles_tt.txt` (edge, phase, code and the 40 gaps of each comparison).

The bench also prints the fit, the preset, the pin edges, the phase and code of every comparison, the mean error of the last 12 comparisons from the lock phase, and the CPU time of every deck with the time points, rejected points and Newton iterations of the settling run.

## Results

All figures are from the schematic. The behavioural blocks are fitted by each run at its own corner. At ff_n40C_1v89 the bench stops in its fit, so that column is empty (see below).

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| preset (coarse, fine) | 28, 21.913 | 0, 25.177 | |
| fitted fine step at the preset (MHz) | 0.329 | 0.365 | |
| first true ckr, DCO edges after the release | 40 | 41 | |
| false ckr pulse, DCO edges after the release | 2 to 24 | 3 to 25 | |
| retimer output resistance (ohm) | 1,907 | 2,335 | |
| ckr 20 to 80 % rise, fall: fit, TDC pin (ps) | 41.6, 29.7; 46.6, 45.5 | 51.9, 41.2; 59.5, 59.3 | |
| first comparison (ps) | 96.3 | 94.4 | |
| arbiter threshold, misreads | 2.47 ps, 0 | 3.21 ps, 1 | |
| mean TDC step, lock phase at the pins (ps) | 11.26, −3.25 | 13.22, −5.94 | |
| mean error of the last 12 comparisons (ps) | −0.99 | 0.64 | |
| entry comparison, comparisons run | 17, 29 | 19, 31 | |
| settle_ns | 141.7 | 158.3 | |
| CPU: search, fit, prerun, settling run, total (s) | 34, 72, 138, 969, 1,213 | 28, 78, 158, 1,046, 1,310 | |
| settling run: points, rejected, Newton iterations | 26,884, 0, 108,927 | 28,606, 0, 113,236 | |

Each column comes from `signoff sim signoff/deltank.toml settle --corner CORNER` with the bench as it stands (run folders `build/work-settle-settle-tt` and `build/work-settle-settle-ss`).

At typical the phase enters the band at comparison 17 (7.4 ps, 10.6 ps above the lock phase) and reads codes 8 and 9 from comparison 18 on. At slow it enters at comparison 19 (5.5 ps, 11.4 ps above). At both corners it then runs on into code 8 and rests 5 to 7 ps below the transition at the end of the run, inside the band. The first six comparisons run at the preset with the fine code unchanged, so about 50 ns of every settling time is the logic's start.

The one arbiter reading against the threshold at slow is the first comparison, which read 15 where the next five read 16 within 0.2 ps of the same phase. The threshold, the step and the lock phase do not depend on it.

At ff_n40C_1v89 no settling run was made. The DCO's band does not reach 3.84 GHz there and its period wanders within each fit segment (`dco_ff_wander` in `signoff/pending`), so no fitted band can be preset to 3.84 GHz and the bench stops in its fit. This is the DCO's tuning range, not a fault of the settling deck, and the row stays unmeasured at that corner until the DCO reaches 3.84 GHz there.

The first comparison reads 95 to 97 ps instead of 100. The prerun runs with the bridge ramps taken from the fit, and the settling run with the ramps corrected from the prerun's pin edges. The model's delays give back half of the change of each ramp, but the RC of the retimer's resistance and the pin load moves the half-supply crossing by a few ps more.

## Cost

The settling run dominates. The deck holds the TDC's 1,559 MOSFETs, the reference buffer and the kit cells at the logic boundary, and the TDC's lines and arbiters switch for most of every cycle, so the step stays near its maximum (about 100 points a ns at about 4 Newton iterations a point). Against the earlier bench, which ran a fixed 48 comparisons after a fit at T_DCO/200 with eight codes, the run now ends 12 comparisons after the entry (29 comparisons at typical) and the fit costs about half. The settling run's iterations fell from 173,490 to 108,927.

The runs above took 1,213 and 1,310 CPU s (20.2 and 21.8 minutes) while six to eight other simulations shared the eight cores, at about 36 ms a point in the settling run. Slices of the earlier version of this deck cost 15 ms a point on a quiet machine. At that cost a whole run would take about 9 minutes, an estimate that no run here has confirmed. The aim of 15 minutes a corner is therefore not met on a loaded machine, and a sign-off run, which runs six benches at a time, is loaded.

## Problems met

- **No band at ff.** See the results. The fit stops with the fitted frequencies in its message.
- **Fit deck too short.** With four fit codes the deck ended at 18.4 ns, before the divider's second true ckr edge (about 23 ns), and the bench stopped with "no two ckr edges 32 DCO cycles apart". Seven codes fill the time the divider needs.
- **Message at a pause.** At the first pause of a run ngspice printed "doAnalyses: Too many iterations without convergence" after "condition met", where a deck without A devices prints "pause requested". The run resumed and went on with no rejected point, and the comparisons on either side of the pause continue smoothly, so the bench does not treat that line as a failure. "Error:", "Timestep too small" and the d_cosim mismatch warning still stop it.
- **Two Icarus simulations.** The first behavioural DCO was a SystemVerilog module in a second d_cosim instance. ngspice runs only one VVP simulation in a process ("This VVP simulation has already run and can not be reused"). The logic and the DCO were then joined in one Icarus top.
- **Time reversal.** With the divider in the logic's Icarus simulation, counting DCO edges, ngspice reported "time reversal in Icarus Shim VPI" after a rejected time point, because the Verilog simulation cannot step back. An edge that the rollback removes would then be lost. The DCO and divider are XSPICE event models now, and the logic's Icarus simulation sees only clk_ref, rst_n, ckr and the TDC bits, as in `loop_lock`.
- **Node name shared.** The logic's ckr input and the behavioural ckr output were both called `d_ckr`, so two drivers met on one event node and ckr sat at the bridge's unknown level (half supply). The behavioural outputs are called `d_dco_ckr` and `d_dco_ckr_late`.
- **Presets lost.** In one run of the whole deck the logic loaded coarse 12 and fine 14 instead of the presets 28 and 21, while a 3 ns run of the same deck and a logic-only deck loaded them right. Some of the logic's inputs tied high from the start with `d_pullup` were read low by the logic in that run. The bench stopped on its check that the coarse code stays at the fitted band. The inputs tied high now rise once at 0.2 ns, before the reset ends, and the check stays.
- **Library path.** With the absolute path of the logic's library in the signoff run folder, d_cosim read no ports from it ("mismatched XSPICE/co-simulator input counts: 64/0"), while the same file under a shorter path, and a longer path of plain letters, loaded. We did not find the cause. The deck names the library and the divider's state file relative to the run folder, where ngspice runs. The bench copies the library there at its start, so a rebuild of the logic cannot reach a run, and stops on the mismatch warning.
