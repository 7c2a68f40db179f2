# Settling run

The settling run shows the loop settling from preset codes and a 100 ps phase error with the DCO, the divider and the retimer replaced by behavioural blocks that are fitted at the same corner. The transistor TDC (`tdc_vernier`), the transistor reference buffer (`ref_buffer`) and the logic in d_cosim stay as they are in the top level, with the top level's kit cells and wire loads at the logic boundary. `benches/settle.py` is the bench, and `benches/behavioural/dco_divider.py` writes the behavioural blocks into its deck.

## Fit at the corner

Each run first measures the blocks that it replaces, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Deck | Step | Content | What it gives |
|---|---|---|---|
| search | T_DCO/25 | `loop_lock`'s search deck, coarse 0 and 63 at fine 31 | the coarse band nearest 3.84 GHz |
| fit | T_DCO/50 | DCO, bias, buffer and divider with the loads of `loop_lock`'s search deck and 10 fF of div_rst wire, 30 ns at fine 31 and then fine 0, 21, 42 and 63 for 2.1 ns each; the divider leaves reset at 4 ns | DCO frequency at the four codes (four whole periods after 0.7 ns), the DCO edges from the release to every ckr and ckr_late edge, the delays from those DCO edges, the release delay of the kit buffer, and the 20 to 80 % edges of ckr |
| drive | operating point | two `retimer_tocmos` converters with their outputs held at half supply | the switching resistance of the retimer's output inverter, taken as 0.75 vdd over the current |

The search and fit decks take the DCO, its output buffer and divider, and their loads and wires from one function (`benches/dco_loads.py`), so a load changed for one deck reaches the other.

Every frequency is divided by the trapezoidal factor 1 − (2πh/T_DCO)²/12 of its deck's step (5.2 MHz at T_DCO/50, 21 MHz at T_DCO/25), so the table holds the DCO's own frequencies. What remains of the step error after that division is 0.15 MHz at typical, and the behavioural DCO runs on the table itself, so that remainder moves the preset code and not the settling. The divider shows its two true ckr edges during the 30 ns warm-up, which the amplitude loop needs in any case. The bank's units are one cell, so the table is linear between the four codes (fine 31 lies within 0.06 MHz of the line through 21 and 42 in a fit at seven codes).

If 3.84 GHz lies outside the fitted band, the fit moves one band and runs again. The preset fine code is where the table crosses 3.84 GHz. Its integer part is on the fine lines until the filter starts, and its fraction is loaded into the integrator through the 14-bit preset.

## Behavioural blocks

All of these are XSPICE event models, so a rejected time point rolls them back with the rest of the simulation.

- The DCO is a `d_osc` whose control input is the count of fine lines on. Its frequency table holds the fitted frequencies at every count from 0 to 63. It keeps its phase as a real number and places each edge at its exact time, so the edges carry no time-step error.
- The divider is a `d_state` machine clocked by the DCO. It resets to its first state while the logic's div_rst, delayed by the fitted release delay, is high. After the release it steps through one state for each DCO edge up to the first true ckr edge, and then through a loop of 32 states. The states set ckr and ckr_late at the fitted DCO edges, which gives the false ckr pulse after a release, the first true ckr edge, a 16-cycle high time, and ckr_late one DCO edge after ckr.
- Each of ckr and ckr_late passes a `d_buffer` with the fitted rise and fall delays, then a dac bridge whose ramps give the retimer's 20 to 80 % edges at the TDC pin, and the retimer output's switching resistance. The bridge ramps are set once from the fit and then corrected from the edges that the prerun shows at the pin.

## Run

A prerun with the same deck stops after the first true ckr pulse and reads the skew of the first comparison. The settling run then moves the reference once, after the edge that released the divider, so that the first comparison reads ckr 100 ps late, as `loop_lock` does.

The settling run keeps ngspice open in pipe mode and pauses the transient with `stop when time > ...` just after the code of a given comparison is registered. At each pause the bench writes the waves, reads every comparison so far, and either ends the run or resumes it to the next pause. The first pause comes after 20 comparisons. Each later one comes after the count by which the hold could first be complete, which is the comparisons seen plus the 12 less those inside the band at their end. The run therefore ends exactly 12 comparisons after the entry, or after 60 comparisons (500 ns).

## Time step and options

The prerun and the settling run run at T_DCO/25 (10.42 ps). We compared larger steps with one run at typical, each to its first pause (20 comparisons, schematic, the same fit and preset).

| Maximum step | Codes that differ from the T_DCO/25 run | Arbiter readings against the threshold | Lock phase from 20 comparisons | Prerun iterations |
|---|---|---|---|---|
| T_DCO/25, 10.42 ps | | 0 | −3.67 ps | 14,422 |
| T_DCO/18, 14.47 ps | 3 (comparisons 6, 10 and 12) | 1 | +0.07 ps | 11,314 |
| T_DCO/12.5, 20.83 ps | 4 (comparisons 9, 10, 11 and 17) | 3 | −2.44 ps | 8,686 |

The larger steps move the phase at the pins by 0.5 to 2 ps and the arrivals inside the lines by several ps, which is enough to change the code of a comparison near a transition and to move the lock phase by up to 3.7 ps. They save at most 40 % of the Newton iterations, so the step stays at T_DCO/25. The step sits at its maximum for almost every point (about 100 points a ns), so a trtol above 7 would gain nothing.

Both decks run with `.options bypass=1`, which reuses a MOSFET's last evaluation while its terminal voltages stay within the Newton tolerances. Under `signoff` (one thread) it takes 5 to 14 % off the load time, judged against the factor time of the same run, since the machine's load moves the CPU time of an iteration by up to half. The load is three quarters of a point's cost. On the typical prerun bypass kept the time points and iterations within 0.1 % and moved no clk_ref or ckr crossing by more than 0.02 ps.

## Settling time

The phase of each comparison is ckr less clk_ref at half supply at the TDC pins. Its code is the count of ones that the TDC register holds just before the next reference edge, which is the word that the logic captures.

`settle_ns` is the time from the first comparison to the entry, the first comparison from which the phase stays within one TDC step of the lock phase for 12 comparisons (`hold_entry` in `deltank/measure.py`). A run that shows no such hold within 60 comparisons stops the bench with an error. An entry after 500 ns would still print its figure, which the row then fails.

The lock phase and the step come from the TDC's own bins in the same run. The deck saves the start and stop nodes of all 40 stages, and the bench takes the stop less start arrival at half supply (the gap) at every arbiter in every comparison.

- The arbiter threshold is the cut between the gaps of arbiters that read 1 and those that read 0. With exact edges every arbiter reading falls on its side of one threshold, and the bench prints the count that does not (`arbiter_misreads`).
- The lock phase is the skew at which arbiter 8 meets the threshold, the transition from code 8 to code 9 that the half-code integral error holds. Each comparison that reads 8 or 9 gives it as its skew less the distance of its arbiter-8 gap from the threshold, and the bench takes the mean.
- The band is the mean bin, from the gap differences of adjacent stages that both read 1, so that the start edge leads as in the TDC's own bench.

`tests/test_settle.py` holds the cases of the rule and the bins, and the comparisons of the typical run as `tests/cases/settle_cycles_tt.txt` (edge, phase, code and the 40 gaps of each comparison).

The bench also prints the fit, the preset, the pin edges, the phase and code of every comparison, the mean error of the last 12 comparisons from the lock phase, the CPU time of every deck and of the whole bench, and the time points, rejected points and Newton iterations of the settling run.

## Results

All figures are from the schematic. The behavioural blocks are fitted by each run at its own corner. Each column comes from `signoff sim signoff/deltank.toml settle --corner CORNER --out build/work-settle-CORNER` with the bench as it stands, one run at a time while three to seven other simulations shared the eight cores.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| preset (coarse, fine) | 25, 36.240 | 11, 27.674 | 45, 32.057 |
| fitted fine step at the preset (MHz) | 0.495 | 0.461 | 0.481 |
| first true ckr, DCO edges after the release | 39 | 41 | 38 |
| false ckr pulse rises, DCO edges after the release | 1 | 3 | none |
| retimer output resistance (ohm) | 1,907 | 2,335 | 1,592 |
| ckr 20 to 80 % rise, fall: fit, TDC pin (ps) | 41.9, 30.1; 46.6, 45.5 | 51.9, 41.5; 59.5, 59.3 | 32.9, 23.0; 37.0, 36.0 |
| first comparison (ps) | 96.4 | 76.8 | 96.5 |
| arbiter threshold, misreads | 6.02 ps, 3 | 5.72 ps, 2 | 2.27 ps, 4 |
| mean TDC step, lock phase at the pins (ps) | 11.25, 0.99 | 13.24, −2.20 | 9.74, −1.42 |
| mean error of the last 12 comparisons (ps) | −4.23 | −4.63 | 3.06 |
| entry comparison, comparisons run | 30, 42 | 14, 26 | 26, 38 |
| settle_ns | 250.0 | 116.7 | 216.7 |
| CPU: search, fit, prerun, settling run (s) | 99, 115, 92, 887 | 81, 116, 85, 447 | 62, 71, 66, 553 |
| CPU of the whole bench (s) | 1,206 | 735 | 761 |
| settling run: points, rejected, Newton iterations | 37,720, 0, 153,082 | 24,444, 0, 96,636 | 34,306, 2, 141,566 |

At typical the first six comparisons run at the preset with the fine code unchanged, so about 50 ns of the settling time is the logic's start. The phase then passes through the band at comparisons 13 to 15, undershoots to −22.7 ps (code 7) at comparison 20 and returns into the band at comparison 30 (−10.2 ps, 11.2 ps below the lock phase). It reads code 8 from comparison 31 on and rests 4.2 ps below the lock phase at the end of the run, inside the band.

At slow the phase starts at 76.8 ps (see below), enters the band at comparison 14 with code 10 (12.5 ps above the lock phase) and reads 8 from comparison 18 on. It keeps falling to −14.9 ps at comparison 24 and reads −14.5 ps at the last, 12.3 ps below the lock phase and 0.9 ps inside the band, so the slow hold is close to its edge. The shorter search put slow on band 11 with the preset at fine 27.7, where the sign-off run's bench had band 10 at fine 49.4.

At fast the phase undershoots to code 5 and enters the band at comparison 26, 3.1 ps above the lock phase on average over the last 12.

The first comparison reads 96.4 ps at typical and 96.5 ps at fast instead of 100. The prerun runs with the bridge ramps taken from the fit, and the settling run with the ramps corrected from the prerun's pin edges. The model's delays give back half of the change of each ramp, but the RC of the retimer's resistance and the pin load moves the half-supply crossing by a few ps more.

## Check against the earlier bench

The shorter search and fit can move the preset, and bypass can move an edge, so we ran the bench once at typical on the netlist and logic library of the sign-off run of the regulated DCO, and compared it with that run's settle bench (the earlier bench, with a search at four coarse codes, a fit at T_DCO/100 and seven codes, and no bypass).

| Figure | earlier bench | this bench |
|---|---|---|
| coarse band, preset fine | 25, 30.887 | 25, 31.032 |
| fitted frequency at fine 0, 21, 42, 63 (MHz) | 3855.57, 3844.96, 3834.56, 3824.29 | 3855.42, 3844.95, 3834.59, 3824.25 |
| DCO at the preset's integer code (MHz) | 3840.445 | 3840.016 |
| fitted ckr latency, release delay, ckr rise and fall (ps) | 232.2, 197.6, 41.6, 29.8 | 232.3, 197.7, 41.7, 30.0 |
| first comparison (ps) | 96.4 | 96.4 |
| lowest phase (ps) | −27.5 | −22.1 |
| arbiter threshold, misreads | 4.37 ps, 7 | 4.58 ps, 3 |
| mean TDC step, lock phase (ps) | 11.27, −0.77 | 11.25, −0.51 |
| entry comparison, comparisons run | 28, 40 | 30, 42 |
| settle_ns | 233.3 | 250.0 |
| settling run: points, Newton iterations | 35,994, 146,046 | 37,678, 153,015 |

The fitted frequencies agree within 0.15 MHz and the fitted delays and edges within 0.2 ps. The preset's fraction crossed a whole code (30.887 to 31.032), so the fine lines start one unit higher and the DCO starts 0.016 MHz fast of 3.84 GHz instead of 0.445 MHz. The first 14 comparisons read the same codes, within 6 ps of the same phases. From comparison 14 on, 15 of the 40 common comparisons read other codes (14, 16, 18 to 24, 29, 30 and 36 to 39). The phase undershoots to −22.1 ps instead of −27.5 ps and returns more slowly, so the entry comes two comparisons later. The lock phase and the step move by 0.26 and 0.02 ps. Both runs meet the row with more than half of the 500 ns to spare. The run for this table is `build/work-settle-scratch/iso-tt` (the bench with the sign-off run's netlist and library named through the signoff variables).

## Cost

The settling run is three quarters of the bench. The deck holds the TDC's 1,559 MOSFETs, the reference buffer and the kit cells at the logic boundary, and the TDC's lines and arbiters switch for most of every cycle, so the step stays at its maximum (about 100 points a ns at about 4 Newton iterations a point, 23 to 27 ms a point on a loaded machine). Its cost follows the comparisons that the rule needs, 17 to 24 CPU s each.

| Deck | earlier bench | this bench |
|---|---|---|
| search | 54 ns at T_DCO/25 | 42 ns at T_DCO/25 |
| fit | 17,220 points, 53,439 iterations | 7,417 points, 25,164 iterations |
| prerun | 14,328 iterations | 14,435 iterations, bypass |
| settling run | 146,046 iterations (40 comparisons) | 153,015 iterations (42 comparisons), bypass |

These are the two typical runs of the check above. The CPU times of those runs were 81, 160, 92 and 977 s (1,310 s in all) and 71, 119, 111 and 987 s (1,302 s in all, the bench's own Python included). The CPU time of an iteration moved by up to half between runs with the load of the machine, so only the counts compare. At one machine speed the shorter search and fit save about 100 CPU s and bypass about 5 % of the two loop decks (about 50 s), about 12 % of the bench in all.

The aim of 15 CPU minutes a corner is met at slow (735 CPU s, 26 comparisons) and fast (761 CPU s, 38 comparisons), and not at typical (1,206 CPU s, 42 comparisons). The fast run met a lighter load on the machine, 3.9 ms an iteration against 5.8 ms in the typical run, so at typical the bench is over the aim when the machine is loaded and close to it when it is not. We did not find a saving in it that keeps every code. The step sits at its maximum, so a looser trtol cannot lengthen it, a looser reltol saved nothing in the loop deck (Simulation time and step, in the notes), and the run already ends 12 comparisons after the entry. The remaining choices are a larger step (T_DCO/18 saves about a fifth of the iterations and moved 3 of the first 20 codes) or a prerun folded into the settling run, which would need the first comparison's skew before the reference edge that makes it.

## Problems met

- **Fit deck too short.** With four fit codes and no warm-up the deck ended at 18.4 ns, before the divider's second true ckr edge (about 23 ns), and the bench stopped with "no two ckr edges 32 DCO cycles apart". The 30 ns warm-up now holds both edges.
- **Message at a pause.** At the first pause of a run ngspice printed "doAnalyses: Too many iterations without convergence" after "condition met", where a deck without A devices prints "pause requested". The run resumed and went on with no rejected point, and the comparisons on either side of the pause continue smoothly, so the bench does not treat that line as a failure. "Error:", "Timestep too small" and the d_cosim mismatch warning still stop it.
- **Two Icarus simulations.** The first behavioural DCO was a SystemVerilog module in a second d_cosim instance. ngspice runs only one VVP simulation in a process ("This VVP simulation has already run and can not be reused"). The logic and the DCO were then joined in one Icarus top.
- **Time reversal.** With the divider in the logic's Icarus simulation, counting DCO edges, ngspice reported "time reversal in Icarus Shim VPI" after a rejected time point, because the Verilog simulation cannot step back. An edge that the rollback removes would then be lost. The DCO and divider are XSPICE event models now, and the logic's Icarus simulation sees only clk_ref, rst_n, ckr and the TDC bits, as in `loop_lock`.
- **Node name shared.** The logic's ckr input and the behavioural ckr output were both called `d_ckr`, so two drivers met on one event node and ckr sat at the bridge's unknown level (half supply). The behavioural outputs are called `d_dco_ckr` and `d_dco_ckr_late`.
- **Presets lost.** In one run of the whole deck the logic loaded coarse 12 and fine 14 instead of the presets 28 and 21, while a 3 ns run of the same deck and a logic-only deck loaded them right. Some of the logic's inputs tied high from the start with `d_pullup` were read low by the logic in that run. The bench stopped on its check that the coarse code stays at the fitted band. The inputs tied high now rise once at 0.2 ns, before the reset ends, and the check stays.
- **Library path.** With the absolute path of the logic's library in the signoff run folder, d_cosim read no ports from it ("mismatched XSPICE/co-simulator input counts: 64/0"), while the same file under a shorter path, and a longer path of plain letters, loaded. We did not find the cause. The deck names the library and the divider's state file relative to the run folder, where ngspice runs. The bench copies the library there at its start and stops on the mismatch warning.
- **Slow corner starts short of 100 ps.** At ss_125C_1v71 the first comparison reads 76.8 ps (77.6 ps in the sign-off run of the regulated DCO). The fitted ckr rise comes 28.7 ps after its DCO edge, less than half of the fitted bridge ramp (86.6 ps), so the model's rise delay is held at its 1 ps floor in the prerun. The corrected ramp is 26.0 ps, the half-supply crossing moves 30.3 ps earlier, and the delay gives back only 12.7 ps of it, so ckr arrives about 18 ps earlier in the settling run than in the prerun that set the reference. The fix is to move the reference by the change of ramp half and model delay between the two decks, which the bench knows before the settling run starts. It is not made yet, so the slow column starts from 77 ps and not 100.
- **Start-up file.** A deck run outside `signoff` without its start-up file (`num_threads=1`, `ngbehavior=hsa`) took 20 times as long to expand its subcircuits and ran BSIM4 on several threads, so its CPU time exceeded its wall time. Cost figures are only taken from runs under `signoff`.
