# Deltank

Deltank is a 3.84 GHz all-digital PLL for the write clock and strobe timing of a DRAM PHY on SKY130. A 120 MHz reference is multiplied by N = 32 with a balanced Colpitts LC DCO, a vernier TDC and a digital PI filter. It shares a 1.8 V supply with noisy controller logic, so supply-induced jitter is its first figure of merit.

Every analog block is a hand-written ngspice subcircuit on SKY130 devices (`circuits/`), and the loop logic is SystemVerilog (`rtl/`), co-simulated inside ngspice through d_cosim with Icarus Verilog.

```
ref_in -> ref_buffer ----------------------------> clk_ref --+--> logic clock
                                                             |
                                                             v
        +--> dco_buffer -> clk_out (PHY)          ckr ---> tdc_vernier --> therm[39:0] --> logic
        |                                    ckr_late --->   (mode)
   DCO: dco_core + dco_coils + dco_coarse_bank + dco_fine_bank
        |                                                  ^
        +--> div_cml2 -> cml_to_cmos -> div_tspc2 x4 -> retimer -> ckr, ckr_late
        ^                                                             |
   bias_gen (beta multiplier) feeds DCO, CML and retimer tails        |
                                                                      |
   logic (clk_ref): sequencer (band search, normalisation, KDCO       |
   estimate, acquire, track, loss), PI filter, fine-code sigma-delta, |
   frequency counter on ckr, APB registers ---------------------------+--> coarse[5:0] through kit buffers,
                                                                          fine[62:0] into the bank's inverters
```

## Results

Figures from transistors are from the schematic (no block is drawn yet). Figures marked model come from the loop model (`model/`) fitted by `benches/fit.py` to the schematic blocks at the same corner, and the random-jitter and phase-noise figures are estimates. Corners are tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The rows of the specification that are not met or not built yet are listed in `signoff/pending` with their reasons.

Every figure in the table is from the whole `signoff run` on a clean clone of the commit that took the loop's gain from the mean fine step (`.ci/run`, 46 minutes on 8 cores).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 3.76 GHz | 3.611 GHz | 3.407 GHz | 3.850 GHz, printed before the bench fails, open | `dco` |
| Highest DCO frequency | at least 3.92 GHz | 4.058 GHz | 3.849 GHz, open | 4.286 GHz, printed before the bench fails | `dco` |
| Band overlap | at least 30 % of a fine range | 32.8 % | 49.8 % | not measured, open | `dco` |
| Largest fine step | at most 1.0 MHz | 0.37 MHz | 0.38 MHz | not measured, open | `dco` |
| Widest TDC bin | at most 18 ps | 11.7 ps | 13.8 ps | 10.2 ps | `tdc` |
| TDC range | at least 260.5 ps | 438 ps | 517 ps | 378 ps | `tdc` |
| Widest TDC bin and least range, 10 mismatch samples | at most 18 ps, at least 260.5 ps | 14.1 ps and 423 ps (worst samples) | | | `tdc` |
| Whole loop, largest code error over the last ten cycles | at most 1 LSB | 0 LSB | stops, open | 1 LSB | `loop_lock` |
| Model against the whole transistor loop on its 100 ps step, same run | at most 20 % | 12.1 % (31 cycles compared, largest at 28) | stops, open | no figure, open | `loop_lock` |
| DCO cycles in each of ten locked reference cycles | exactly 32 | 32 | stops, open | 32 | `lock10` |
| Correction against a phase offset, ten locked cycles | 1 | 1 | stops, open | 1 | `lock10` |
| Reference spur, ten locked cycles | at most -40 dBc | -67.1 dBc | stops, open | -66.4 dBc | `lock10` |
| Supply power in lock, analog and logic | at most 36 mW | 38.4 mW, open | | | `lock10` |
| Settling from preset codes and 100 ps to within one TDC step of the lock phase for 12 comparisons (behavioural DCO and dividers fitted at the corner) | at most 500 ns | 141.7 ns | 158.3 ns | stops, open | `settle` |
| Closed-loop bandwidth (model) | 2 to 5 MHz | 2.23 MHz | 2.72 MHz | not measured, open | `model` |
| Jitter transfer peaking (model) | at most 1.5 dB | 1.01 dB | 0.93 dB | not measured, open | `model` |
| Integrated jitter, 10 kHz to 60 MHz (model estimate) | at most 2.5 ps | 1.48 ps | 1.61 ps | not measured, open | `model` |
| Supply jitter, 10 mV peak from 100 kHz to 50 MHz (model) | at most 6 ps pp | 18.1 ps, open | 4.4 ps | not measured, open | `model` |
| Cold start to lock (model, 72 starts) | at most 25 us | 23.2 us | 10 starts in cal_fail, open | every start in cal_fail, open | `model` |
| DCO phase noise at 1 MHz (model estimate, stretch) | at most -110 dBc/Hz | -125.8 dBc/Hz | -123.4 dBc/Hz | -91.9 dBc/Hz, from a fit that the DCO's wander at that corner spoils | `model` |
| Logic bench failures (cocotb around the model, 27 cases) | 0 | 1, open | | | `logic` |
| Logic bench cases | at least 5 | 27 | | | `logic` |
| Logic output bits unknown after reset (Icarus, no corner bears on it) | 0 | 0 | | | `logic_reset` |
| Retimer window (project row) | at least 30 ps | 58 ps | 71 ps | 41 ps | `divider` |
| Reference buffer delay against vdd (project row) | at most 0.02 ps/mV | 0.0019 | 0.0017 | 0.0005 | `ref_buffer` |
| Reference buffer edges while the reference is stopped (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Bandgap reference against 1.2375 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 3 % | -1.37 to +0.22 % over the three corners (worst at ff, 125 C, 1.71 V) | | | `bandgap` |
| DCO rail against 1.35 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 4 % | -0.37 to -1.92 % over the three corners (worst at ss, -40 C, 1.71 V) | | | `dco_ldo` |
| Rail rejection of vdd at 0.1, 1, 10 and 50 MHz, DCO load (project rows) | at least 20 dB | 29.7, 24.7, 24.4, 24.6 dB | 25.1, 21.7, 21.5, 24.9 dB | 33.2, 26.4, 26.0, 25.6 dB | `dco_ldo` |
| LDO dropout at 1.71 V, DCO and 2.5 mA (project row) | at most 0.25 V | 0.143 V | 0.141 V | 0.129 V | `dco_ldo` |
| Output buffer delay against vdd (project row) | at most 0.05 ps/mV | 0.18, open | 0.20, open | 0.16, open | `dco_buffer_supply` |

Every row of the table comes from that run, on the schematic. The model rows come from the loop model fitted inside each `model` run to the schematic blocks at its corner (`benches/fit.py`), with the bit-true logic as committed. The locking run at typical took 34 CPU minutes (search 67 s, prerun 209 s, fit around the preset 105 s, 34-cycle loop 1,637 s), and 37 at ff, where the model never holds and the deck runs all 42 cycles. On transistors alone that is 32 and 35 minutes, over the 30 minutes a corner that the specification allows for the whole loop, so settle and lock10 stand beside them (`signoff/pending`).

The locking run compares the model with the transistor loop on that same run. The transistor loop enters one TDC step of its lock phase at comparison 19 and the model at 17, and the largest difference, 12.1 ps at cycle 28, is the offset between the two lock phases: the TDC in the loop switches code 8 about 10 ps earlier at its pins than the block fit gives.

At ff_n40C_1v89 no coarse band holds 3.84 GHz, so the `dco` bench prints its band-end figures and fails, and the `settle` and `model` benches stop there. The DCO's swing is modulated near 210 MHz at that corner, which moves its period by about 1 ps within a few ns and spoils the fit around the preset. The whole loop at T_DCO/25, which slows the tank by about 20 MHz, still finds 3.84 GHz in the top band there and holds it within one code. At ss the fastest band tops at 3.849 GHz, so the whole loop at T_DCO/25 cannot be preset there. The tuning range of about 12 % is narrower than the spread of the corners.

Acquisition runs at the tracking gains and the integral path is held at the start, so the loop settles from 100 ps without the undershoot that the integrator used to wind up, and the settling run enters one step of the lock phase at comparison 17 at typical. The KDCO estimate leaves alpha at 0.063 at typical, where the local fine step is 0.29 MHz against the 0.33 MHz that the register gains assume. The jitter figure is still almost all the limit cycle of the noiseless quantised loop (1.48 ps with and without noise at typical), which a dithered TDC would remove. Supply jitter is set by DCO pushing of about -25 MHz/V with the tank on vdd and by the output buffer, which the regulated DCO addresses.

The sign-off run also plants the logic fault `coarse_reset_dropped` (`tests/cases/fault_coarse_reset.patch`), which drops the coarse register's asynchronous reset, and the `logic_reset` row must catch it.

The LDO is benched with the present DCO on the rail as its load (`doc/notes/regulator.md`), and the loop does not use the rail yet. At ss lock10 stops as `loop_lock` does, before its loop (`doc/notes/lock10.md`). The logic's stock flow and the layout are not built yet.

## Running it

The main job is the typical-corner lock run. It builds the co-simulation library, finds the preset on transistors, fits the loop model around it, runs the whole transistor loop from preset codes with a 100 ps phase error, compares the model with that run, prints both figures (`residual_lsb` and `step_error_pct`), and writes the lock transient with the model beside it to `doc/lock_transient.png` whether or not the rows are met:

    make lock

It takes about 35 CPU minutes: the preset search, one prerun that reads the preset's frequency in the loop deck, the fit around the preset, and as many reference cycles of the loop with about 2,200 transistors as the comparison needs (about 35 at typical, `doc/notes/loop.md`, `doc/notes/simulation-time.md`). Each deck reports as it starts and ends, and `make lock` shows those lines as they come. `make lock-corners` runs the slow and fast corners. The plot in `doc/lock_transient.png` is from the `loop_lock` run at typical in the sign-off run named above, with the model's run from the same preset beside it.

The tests are run by:

    make test

This runs pytest on the measurements, the logic, the model and the behavioural loop, and then `signoff run signoff/deltank.toml` on every bench at every corner, the whole transistor loop included. On a clean clone it took 46 minutes on 8 cores. `make sta` synthesises the logic with yosys and prints its worst setup slack from OpenSTA at ss_100C_1v60 with a 5 % derate (+0.835 ns on the committed logic).

## Logic

The logic runs on clk_ref. After reset it holds the codes at mid-range for 1 us, finds the coarse band by successive approximation on a ckr count (windows of 64, 64, 128, 256, 512 and 512 reference cycles, then a bracket), restarts the divider, normalises the TDC gain in mode 1 for 64 cycles, restarts again, acquires, estimates the DCO gain with an open-loop step from the mean word (16 units up, or 8 down where the word has no room above it), and tracks. Lock falls when the code saturates for 8 cycles or when the reference stops, which a counter on ckr sees within a few ckr cycles. The fine lines move five reference edges after a TDC measurement. With `preset_en` high the logic starts from the preset pins and the register gains, which is how the transistor loop benches start it. Acquire runs at the tracking gains. Whenever the loop starts (the preset start and acquire after every restart) the integral path takes no step until the code first comes within one of the target, or for 24 codes, and the proportional path runs throughout. The registers are listed in `doc/registers.md`, and the design and its failures in `doc/notes/logic.md`.

## Tools

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt` (cocotb for the logic bench), yosys and OpenSTA for `make sta`, and `signoff`, the sign-off tool that judges every locked row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, each with its reason and best figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the levels `dco.sp`, `divider.sp` and `deltank.sp` |
| `rtl/` | loop logic and the co-simulation wrapper `deltank_cosim` |
| `benches/` | ngspice decks and command benches |
| `deltank/` | Python measurements used by the benches (waveforms, spur, jitter, pushing) |
| `model/` | the loop model: bit-true Python of the logic, and the plant (DCO, dividers, TDC) fitted at each corner |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, notes on design failures and simulation time, plots |
| `tests/` | pytest cases and the logic's testbenches |
