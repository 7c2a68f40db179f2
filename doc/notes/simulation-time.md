# Simulation time and step

Trapezoidal integration runs an LC tank slow by about (ωh)²/12, so the frequency that a bench reads depends on its time step. The DCO bench measures at T_DCO/200 (1.302 ps), and `loop_lock` finds its preset codes at T_DCO/50, the step of its own loop run. Every run here is single-threaded ngspice 45 with KLU, on the schematic, on a machine shared with other runs.

## One DCO code at two steps

| Step | Frequency at coarse 27, fine 32 | CPU | Time points |
|---|---|---|---|
| T_DCO/50 | 3.852848 GHz | 63 s | 1,358 |
| T_DCO/200 | 3.857112 GHz | 138 s | 5,390 |

The two differ by 4.26 MHz, close to the 4.7 MHz that (ωh)²/12 predicts. These runs are `benches/dco.py --code 27 32` with `--steps 50` and with the default, started by hand inside a `signoff sim` run folder's environment at typical, made while the DCO's gate resistors were 24 kΩ (now 4.7 kΩ); the difference depends on the step, not on that change.

## Whole loop

The whole loop has about 3,600 transistors, 2,500 of them in the TDC, and 20,000 circuit equations. Its cost is almost all device evaluation (two thirds of the analysis time is matrix load), and ngspice expands every kit transistor into a model of its own, so the process holds about 3 GB.

| Run | Corner | Step | Simulated | CPU | Time points |
|---|---|---|---|---|---|
| 20 ns slice (`make time-slice`) | ss_125C_1v71 | T_DCO/25 | 20 ns | 338 s | 2,298 |
| `loop_lock` prerun | tt_027C_1v80 | T_DCO/25 | 30.5 ns | about 650 s | 4,047 |
| 12 ns test deck, KLU | tt_027C_1v80 | T_DCO/25 | 12 ns | 149 s (transient) | 1,433 |

The CPU figures include parsing (about 20 s) and the operating point (about 60 s). At T_DCO/50 the same deck took about 22 CPU s a simulated ns on a busy machine, twice the cost at T_DCO/25, because the steps are held at the maximum nearly all the time. With the default SPARSE solver a 20 ns slice had not finished after 10 minutes; KLU is set in every whole-loop deck.

`loop_lock` needs a search (about 3 minutes), the prerun up to the first comparison (about 11 minutes) and about 280 ns of loop (about 100 minutes), so about two hours of one core at typical. That does not fit in CI beside the other benches, so CI does not run it, and the plan's time table is restated here:

| CI bench | Runs | CPU a run | Note |
|---|---|---|---|
| `tdc` | 3 corners and 10 samples | about 6.5 min | 7 ps step, three cycles |
| `dco` | 3 corners | about 26 to 35 min | T_DCO/200, 192 codes |
| `divider`, `ref_buffer`, `dco_buffer_supply` | 3 corners each | under 2.5 min | |
| `loop_lock` | not run in CI | about 2 h | `make lock` |

The whole-loop cost falls with the TDC's transistor count, which is where the next saving must come from.
