# Simulation time and step

Trapezoidal integration runs an LC tank slow by about (ωh)²/12, so the frequency that a bench reads depends on its time step. The DCO bench measures at T_DCO/200 (1.302 ps), and `loop_lock` finds its preset codes at T_DCO/50, the step of its own loop run. Every run here is single-threaded ngspice 45 with KLU, on the schematic, on a machine shared with other runs.

## One DCO code at two steps

| Step | Frequency at coarse 27, fine 32 | CPU | Time points |
|---|---|---|---|
| T_DCO/50 | 3.852848 GHz | 63 s | 1,358 |
| T_DCO/200 | 3.857112 GHz | 138 s | 5,390 |

The two differ by 4.26 MHz, close to the 4.7 MHz that (ωh)²/12 predicts. These runs are `benches/dco.py --code 27 32` with `--steps 50` and with the default, at typical, made while the DCO's gate resistors were 24 kΩ (now 4.7 kΩ); the difference depends on the step, not on that change.

## Whole loop

SLICE_TABLE
