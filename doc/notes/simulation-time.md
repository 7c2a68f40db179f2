# Simulation time and step

Trapezoidal integration runs an LC tank slow by about (ωh)²/12, so the frequency that a bench reads depends on its time step. The DCO bench runs at T_DCO/50 and takes the warping out of each measuring window from the steps that ngspice took (`doc/notes/dco.md`). Every deck of `loop_lock` runs at T_DCO/25 (10.42 ps), and the bench reads its preset in the loop deck itself. Every run here is single-threaded ngspice 45 with KLU, on the schematic.

## One DCO code at two steps

| Step | Frequency at coarse 27, fine 32 | CPU | Time points |
|---|---|---|---|
| T_DCO/50 | 3.852848 GHz | 63 s | 1,358 |
| T_DCO/200 | 3.857112 GHz | 138 s | 5,390 |

The two differ by 4.26 MHz, close to the 4.7 MHz that (ωh)²/12 predicts. These runs are `benches/dco.py --code 27 32` with `--steps 50` and with the default, started by hand inside a `signoff sim` run folder's environment at typical, made while the DCO's gate resistors were 24 kΩ (now 4.7 kΩ). The difference depends on the step, not on that change.

## Time step in the loop deck

ngspice lowers the truncation-error tolerance trtol from 7 to 1 in any deck that holds XSPICE A devices, and says so in its log ("Reducing trtol to 1 for xspice 'A' devices"). The loop deck holds the bridges and the d_cosim instance, so its step was set by the tank's truncation error at about 9 ps instead of the 10.4 ps maximum, and about a quarter of all time points were rejected. The TDC and DCO benches hold no A devices and run at trtol 7. The loop decks now set `xtrtol=7`, which is the same tolerance that the block benches use.

The step also moves the tank's frequency. With trtol at 1 the step wandered with the activity of the blocks, so the preset search (no A devices, fixed step) and the loop deck ran the same codes at different frequencies. At a held step both decks warp the tank alike.

We timed 20 ns of the first loop deck (64-stage TDC, 3,453 MOSFETs) at typical from the start of the run. The divider is held in reset until 18 ns, so these slices show mostly the DCO and the TDC's start line. The logic library in these runs had already moved to the 40-bit pin map, so d_cosim warned of mismatched vector widths and the logic's outputs are not those of a loop run. The cost per point and the step do not depend on that.

| Max step | trtol | Points (rejected) | Newton iterations | Transient CPU | Tank at 14 to 18 ns |
|---|---|---|---|---|---|
| T_DCO/25 | 1 (XSPICE default) | 3,098 (703) | 12,313 | 210 s | 3598.8 MHz |
| T_DCO/33 | 1 | 2,947 (265) | 11,637 | 194 s | 3602.1 MHz |
| T_DCO/25 | 7 (xtrtol) | 1,964 (3) | 8,465 | 122 s | 3594.6 MHz |
| T_DCO/50 | 7 (xtrtol) | 3,878 (1) | 14,220 | 224 s | |

Restoring trtol makes the loop deck 1.7 times faster at T_DCO/25, and T_DCO/50 costs 1.8 times T_DCO/25. The tank frequencies follow the mean step (about 8.9, 7.9 and 10.4 ps), as the (ωh)²/12 rule predicts. The matrix load is 78 % of the transient time, so the cost is device evaluation, about 3.8 µs a MOSFET and Newton iteration.

## Whole loop

| Run | Corner | Step | Simulated | CPU | Time points |
|---|---|---|---|---|---|
| 20 ns slice of the first loop (`make time-slice`) | ss_125C_1v71 | T_DCO/25, trtol 1 | 20 ns | 338 s | 2,298 |
| first whole `loop_lock` run, 64-stage TDC, trtol 1 | tt_027C_1v80 | T_DCO/25 | 281 ns | 73 min | 37,338 |
| `loop_lock` search, prerun and 24-cycle loop, 40-stage TDC, xtrtol 7, acquire gains (`signoff sim signoff/deltank.toml loop_lock --corner tt_027C_1v80`) | tt_027C_1v80 | T_DCO/25 | 250 ns loop | 56 s, 222 s, 1,614 s (31.5 min) | 24,556 (2 rejected) |
| the same with the five-cycle logic and a 28-cycle loop | tt_027C_1v80 | T_DCO/25 | 283 ns loop | 52 s, 221 s, 1,839 s (35.2 min) | 27,808 (2 rejected), 157,929 Newton iterations, 66 ms a point |
| locking run of the sign-off run (`loop_lock`, model bench's second mode), held integral path, tracking gains, 34 loop cycles | tt_027C_1v80 | T_DCO/25 | 300 ns loop | 67 s, 209 s, 1,637 s (32 min) | 32,708 (2 rejected), 186,545 Newton iterations, 50 ms a point |

The revised loop has about 2,200 MOSFETs (1,559 in the TDC) and 12,450 circuit equations, and its process peaks at 1.8 GB. A point costs 65 ms, with 5.7 Newton iterations and 8.3 ms a matrix load. That is more iterations than the 20 ns slices above, because the divider, retimer and TDC all switch in every cycle of a loop run. The loop deck costs about 6.5 CPU s a simulated ns, against 21 in the first loop.

### Attempts at a cheaper loop deck

The locking run must now hold for 12 comparisons after its entry, which at typical means about 31 compared cycles and a loop deck of about 35 reference cycles, so we tried two cheaper settings on 60 ns slices of the loop deck on the schematic at typical (coarse 25, fine 26.2, run by hand with the header and netlist of a `signoff sim` run folder, on a machine running six other simulations).

| Slice | Points (rejected) | Newton iterations | CPU |
|---|---|---|---|
| T_DCO/25, as committed | 5,894 (2) | 32,819 | 418 s |
| T_DCO/20 | 4,744 (4) | 28,148 | 378 s |
| T_DCO/25, reltol 2e-3 | 5,890 (0) | 32,245 | 462 s |

A coarser step saves 20 % of the points but only about 10 % of the CPU, because each point then takes more iterations, and the settling bench found that T_DCO/18 already moves TDC codes (`doc/notes/settle.md`). A looser reltol leaves the iterations unchanged. The loop deck stays at T_DCO/25, and its cost is set by the 1,559 MOSFETs of the TDC.

A third setting, `.options bypass=1`, was tried on 30 ns slices of the loop deck at typical from the start, two runs side by side on a machine running six other simulations (`LOOP_LOCK_SLICE_NS=30` in `signoff sim` runs, schematic). Both slices took 2,962 and 2,963 points and about 12,550 Newton iterations, and the one with bypass took 132.9 CPU s against 162.8 s. The identical search decks of the same two runs differed by 16 % (176 against 204 CPU s), so the gain lies within the machine's load, near the 5 % that bypass gave on its own, and it was not adopted.

## Benches of the loop model

Each figure is from the `tt_027C_1v80` run of the bench in the sign-off run of the CI table below, eight runs at a time on 8 cores.

| Bench | Step | Parts | CPU |
|---|---|---|---|
| `model` | T_DCO/50 for the fit's DCO deck, T_DCO/200 for its kicks, 7 ps for the TDC | block fit (DCO code table, TDC bins, divider, supply, ISF kicks, `.noise`), then 72 cold starts, the gain probe, 2^17-cycle jitter runs and a 12-point supply sweep in the model | fit 1,238 s (DCO deck 759 s, kicks 249 s), model 115 s |
| `loop_lock` | T_DCO/25 | search, two preruns, fit around the preset (160 s), 43-cycle loop, then the model's comparison | search 283 s, preruns 412 s, loop 1,948 s (39,281 points, 170,692 Newton iterations), 47 minutes of wall time in all |
| `settle` | T_DCO/25 for the settling run | search, DCO and divider fit, prerun, settling run of 41 comparisons (756 s, 36,827 points) | 1,092 s |
| `lock10` | T_DCO/25 | search 177 s, preruns 360 s, ten locked cycles 627 s, then yosys, the gate-level replay and OpenSTA | 20 minutes of wall time in all |
| `logic` | | 35 cocotb cases in Icarus | under 1 minute |
| `make sta` | | yosys and OpenSTA | about 20 s |

The settling run costs about 20 ms a point, about 40 % of the whole loop's 50 ms, because the behavioural DCO and divider are events and only the TDC, the reference buffer and the logic boundary are transistors. The TDC's activity sets it.

## CI table

From the whole `.ci/run` on a clean clone of commit ff6e5c9 on 8 cores, with signoff running eight benches at a time and nothing else on the machine. It took 65.5 minutes and ended in SIGNOFF OPEN: 0.6 minutes for pytest, 59.7 minutes for the rows and 5.1 for the planted faults, whose `off_plate_to_vss` copy runs the `dco_ends` bench at three corners after every row has finished. The CPU figures are each bench's own prints at tt, ss and ff, and the wall times are those of its run folders. The dco run at tt took 913 CPU s in a `signoff sim` run with four runs on the machine, against 1,070 s here.

| CI bench | Runs | CPU a run (tt, ss, ff) | Note |
|---|---|---|---|
| `dco` | 3 corners | 1,070, 1,008 and 1,148 CPU s (17 to 19 minutes of wall time) | band ends and the lock band's fine codes, T_DCO/40 with the warping taken out of each window |
| `dco_ends` | 3 corners | 335, 289 and 258 CPU s | the end codes for amplitude, device voltages, off plates and pushing |
| `tdc` | 3 corners and 10 samples | about 2 minutes | 40 stages, three cycles at a 7 ps step |
| `loop_lock` | 3 corners | 2,642, 2,500 and 2,820 CPU s on transistors, plus the fit around the preset (160, 144 and 140 s); 44 to 50 minutes of wall time | search, two preruns, then 43 loop cycles at every corner (`doc/notes/loop.md`) |
| `settle` | 3 corners | 1,092, 806 and 1,042 CPU s | T_DCO/25, ended 12 comparisons after the entry |
| `lock10` | 3 corners | 1,164, 1,089 and 1,300 CPU s on transistors | T_DCO/25, search and two preruns about half of it |
| `model` | 3 corners | fit 1,238, 1,094 and 1,193 CPU s, model 115, 113 and 120 s | the fit's DCO deck carries the vdd step and the rail pulse (`doc/notes/model-fit.md`) |
| `divider` | 3 corners | 3.6 to 4.2 minutes | three tank frequencies, a probe copy of every retimer stage |
| `ref_buffer`, `dco_buffer_supply` | 3 corners each | about 1 minute and 15 s | |
| `logic`, `logic_reset` | no corners | under 1 minute | Icarus |
| `bandgap` | 3 corners and four crossings each | seconds | |
| `dco_ldo` | 3 corners and four crossings each | 0.8 to 1.9 minutes of wall time a run | operating point and AC with kit resistors for the DCO's current, after a 100 ns oscillating run |
| fault `off_plate_to_vss` | `dco_ends` at 3 corners | about 5 minutes of wall time | starts after the rows, so it adds its whole run to the sign-off time |

The same run on commit 7390b35, which changes only two benches' minutes and documents, gave the same figures in 53.3 minutes (48.0 for the rows, 4.7 for the faults). In the first run the runs add up to about 447 minutes of one core, so the eight slots are busy until about 56 minutes, and the last row ends with the fast corner's model run at 60 minutes. The transistor loops (`loop_lock`, `lock10` and the settling run) take about half of it, and their searches and preruns about 60 minutes of one core.

## Failures met

- **CI time-out.** A clean-clone sign-off run in CI was stopped at 120 minutes before it printed its rows. The planted fault `off_plate_to_vss` reran the whole `dco` bench at three corners after every row had finished (477 simulated ns at T_DCO/40, 16 to 19 minutes a corner on the machine of the table above and about twice that on a slower one), and signoff ran six benches at a time. The end codes now run in their own `dco_ends` bench, which the fault reruns alone (about 5 minutes), and signoff runs eight benches at a time.
