# Settling run

The settling run shows the loop settling from preset codes and a 100 ps phase error with the DCO, the divider and the retimer replaced by behavioural blocks that are fitted at the same corner. The transistor TDC (`tdc_vernier`), the transistor reference buffer (`ref_buffer`) and the logic in d_cosim stay as they are in the top level, with the top level's kit cells and wire loads at the logic boundary. `benches/settle.py` is the bench, and `benches/behavioural/dco_divider.py` writes the behavioural blocks into its deck.

## Fit at the corner

Each run first measures the blocks that it replaces, through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.

| Deck | Step | Content | What it gives |
|---|---|---|---|
| search | T_DCO/25 | `loop_lock`'s search deck, coarse 0, 21, 42 and 63 at fine 31 | the coarse band nearest 3.84 GHz, after scaling the frequencies by the trapezoidal error of both steps |
| fit | T_DCO/200 | DCO, bias, buffer and divider with the top level's loads and 8 fF a side of tank wire, 10 ns at fine 31 and then fine 0, 9, 18, ..., 63 for 2.2 ns each; the divider leaves reset at 4 ns | DCO frequency at the eight codes (four whole periods after 0.7 ns), the DCO edges from the release to every ckr and ckr_late edge, the delays from those DCO edges, the release delay of the kit buffer, and the 20 to 80 % edges of ckr |
| drive | operating point | two `retimer_tocmos` converters with their outputs held at half supply | the switching resistance of the retimer's output inverter, taken as 0.75 vdd over the current |

If 3.84 GHz lies outside the fitted band, the fit moves one band and runs again. The preset fine code is where the table, linear between the fitted codes, crosses 3.84 GHz. Its integer part is on the fine lines until the filter starts, and its fraction is loaded into the integrator through the 14-bit preset.

## Behavioural blocks

All of these are XSPICE event models, so a rejected time point rolls them back with the rest of the simulation.

- The DCO is a `d_osc` whose control input is the count of fine lines on. Its frequency table holds the fitted frequencies at every count from 0 to 63. It keeps its phase as a real number and places each edge at its exact time, so the edges carry no time-step error.
- The divider is a `d_state` machine clocked by the DCO. It resets to its first state while the logic's div_rst, delayed by the fitted release delay, is high. After the release it steps through one state for each DCO edge up to the first true ckr edge, and then through a loop of 32 states. The states set ckr and ckr_late at the fitted DCO edges, which gives the false ckr pulse after a release, the first true ckr edge, a 16-cycle high time, and ckr_late one DCO edge after ckr.
- Each of ckr and ckr_late passes a `d_buffer` with the fitted rise and fall delays, then a dac bridge whose ramps give the retimer's 20 to 80 % edges at the TDC pin, and the retimer output's switching resistance. The bridge ramps are set once from the fit and then corrected from the edges that the prerun shows at the pin.

## Run

A prerun with the same deck stops after the first true ckr pulse and reads the skew of the first comparison. The settling run then moves the reference once, after the edge that released the divider, so that the first comparison reads ckr 100 ps late, as `loop_lock` does. The settling run covers 48 comparisons (400 ns).

The deck runs at T_DCO/25 (10.42 ps). We chose the step from slices of the deck at typical with the first comparisons at zero skew at the pins (47 ns each from the start, schematic, with the logic as built at the time).

| Maximum step | Codes of the first two comparisons | Time points | Transient CPU |
|---|---|---|---|
| 7 ps | 8, 8 | 6,859 | 171 s |
| 10.42 ps | 8, 8 | 4,660 | 68 s |
| 15.63 ps | 8, 9 | 3,157 | 128 s |
| 20.83 ps | 8, 9 | 2,413 | 48 s |

Zero skew falls within 0.2 ps of the boundary between codes 8 and 9 in this deck, so it is a sensitive test of the step. The CPU figures were taken while other simulations shared the machine and vary by a factor of two between runs. Only the point counts compare.

## Settling time

The phase of each comparison is ckr less clk_ref at half supply at the TDC pins. Its code is the count of ones that the TDC register holds just before the next reference edge, which is the word that the logic captures.

`settle_ns` is the time from the first comparison to the last comparison whose code is more than one code from the target 8. A code within one of the target puts the phase within one TDC step of the lock point, and the bins come from the TDC itself, so the figure needs no step measured elsewhere. If any of the last 12 comparisons is outside, the run has not shown the phase staying inside, and the bench stops with an error instead of printing a figure. `tests/test_settle.py` holds the cases, with the comparisons of the typical run typed in as `tests/cases/settle_cycles_tt.txt`.

The bench also fits a straight line to the phase against the code over the unsaturated comparisons. Its slope is the mean TDC step and its value at code 8 is the centre of the target bin at the pins (the lock phase). It prints both, and the mean error of the last 12 comparisons from the lock phase in ps and in steps, so a loop that parks at the edge of a bin is visible in the figures.

The bench prints the fit, the preset, the pin edges, the phase and code of every comparison, and the CPU time of every deck with the time points, rejected points and Newton iterations of the settling run.

## Results

All figures are from the schematic. The behavioural blocks are fitted by each run at its own corner. At ff_n40C_1v89 the bench stops in its fit, so that column is empty (see below).

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| preset (coarse, fine) | 28, 21.006 | 0, 24.216 | |
| fitted fine step at the preset (MHz) | 0.331 | 0.366 | |
| first true ckr, DCO edges after the release | 40 | 41 | |
| false ckr pulse, DCO edges after the release | 2 to 24 | 3 to 25 | |
| retimer output resistance (ohm) | 1,907 | 2,335 | |
| ckr 20 to 80 % rise, fall: fit, TDC pin (ps) | 48.7, 34.7; 50.5, 46.0 | 60.0, 48.3; 63.9, 59.5 | |
| first comparison (ps) | 96.9 | 95.4 | |
| comparisons before the fine code first moves | 6 | 6 | |
| mean TDC step, lock phase at the pins (ps) | 11.33, −8.24 | 12.80, −10.00 | |
| mean error of the last 12 comparisons (ps, steps) | −11.1, −0.98 | −11.7, −0.91 | |
| last code more than one from 8 | comparison 16 (code 10) | comparison 17 (code 10) | |
| settle_ns | 133.3 | 141.7 | |
| codes of the last 12 comparisons | 7 | 7 | |
| CPU: search, fit, prerun, settling run (s) | 26, 125, 120, 1,373 | 15, 109, 123, 1,366 | |
| settling run: points, rejected, Newton iterations | 42,731, 0, 173,490 | 42,768, 0, 169,467 | |

Each column comes from `signoff sim signoff/deltank.toml settle --corner CORNER` with the bench as it stands. An earlier version held the phase against the lock phase of the fitted line with a band of one mean step. On the same comparisons it printed 283.3 ns at slow and no figure at typical, where comparison 39 of 48 read 11.7 ps (1.03 steps) below the lock phase at code 7.

At both corners the loop reaches code 7 after 24 to 26 comparisons and stays there to the end of the run, at the edge of the target bin. This is the dead zone of the quantised detector, and the integrator, which took up the area of the 100 ps start, gives it back only over about a hundred cycles (the same behaviour as `loop_lock`). The first six comparisons run at the preset with the fine code unchanged, so about 50 ns of every settling time is the logic's start.

At ff_n40C_1v89 no settling run was made. The search picked coarse 63, and the fit deck read 3874.2, 3883.9, 3868.0, 3863.9, 3876.0, 3859.5, 3852.6 and 3867.2 MHz at fine 0, 9, 18, ..., 63, each over four periods at T_DCO/200. The DCO period wanders between 258.5 and 259.7 ps within one 2.2 ns segment, so the fine codes do not order the frequency, and the lowest reading is 12 MHz above 3.84 GHz. The bench stops there, because no fitted band can be preset to 3.84 GHz. This is the DCO's tuning range and the low-frequency wander already seen at ff in `loop_lock`, not a fault of the settling deck, and the row stays unmeasured at that corner until the DCO reaches 3.84 GHz there.

The first comparison reads 95 to 97 ps instead of 100. The prerun runs with the bridge ramps taken from the fit, and the settling run with the ramps corrected from the prerun's pin edges. The model's delays give back half of the change of each ramp, but the RC of the retimer's resistance and the pin load moves the half-supply crossing by a few ps more. A second prerun with the corrected ramps would remove the difference at the cost of about two CPU minutes.

The CPU time of the settling run is over the 12 minutes aimed at. The deck holds the TDC's 1,559 MOSFETs, the reference buffer and the kit cells at the logic boundary, and the TDC's lines and arbiters switch for most of every cycle, so the step stays near its 10.42 ps maximum (about 107 points a ns). The runs were made while up to four other whole-loop decks shared the machine, and a point cost 32 ms against 15 ms in a quiet slice. A whole run at one corner took 27 CPU minutes.

## Problems met

- **No band at ff.** See the results. The fit stops with the fitted frequencies in its message.
- **Two Icarus simulations.** The first behavioural DCO was a SystemVerilog module in a second d_cosim instance. ngspice runs only one VVP simulation in a process ("This VVP simulation has already run and can not be reused"). The logic and the DCO were then joined in one Icarus top.
- **Time reversal.** With the divider in the logic's Icarus simulation, counting DCO edges, ngspice reported "time reversal in Icarus Shim VPI" after a rejected time point, because the Verilog simulation cannot step back. An edge that the rollback removes would then be lost. The DCO and divider are XSPICE event models now, and the logic's Icarus simulation sees only clk_ref, rst_n, ckr and the TDC bits, as in `loop_lock`.
- **Node name shared.** The logic's ckr input and the behavioural ckr output were both called `d_ckr`, so two drivers met on one event node and ckr sat at the bridge's unknown level (half supply). The behavioural outputs are called `d_dco_ckr` and `d_dco_ckr_late`.
- **Presets lost.** In one run of the whole deck the logic loaded coarse 12 and fine 14 instead of the presets 28 and 21, while a 3 ns run of the same deck and a logic-only deck loaded them right. Some of the logic's inputs tied high from the start with `d_pullup` were read low by the logic in that run. The bench stopped on its check that the coarse code stays at the fitted band. The inputs tied high now rise once at 0.2 ns, before the reset ends, and the check stays.
- **Library path.** With the absolute path of the logic's library in the signoff run folder, d_cosim read no ports from it ("mismatched XSPICE/co-simulator input counts: 64/0"), while the same file under a shorter path, and a longer path of plain letters, loaded. We did not find the cause. The deck names the library and the divider's state file relative to the run folder, where ngspice runs. The bench copies the library there at its start, so a rebuild of the logic cannot reach a run, and stops on the mismatch warning.
