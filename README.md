# Deltank

Deltank is a 3.84 GHz all-digital PLL for the write clock and strobe timing of a DRAM PHY on SKY130. A 120 MHz reference is multiplied by N = 32 with a balanced Colpitts LC DCO, a vernier TDC and a digital PI filter. It shares a 1.8 V supply with noisy controller logic, so supply-induced jitter is its first figure of merit.

Every analog block is a hand-written ngspice subcircuit on SKY130 devices (`circuits/`), and the loop logic is SystemVerilog (`rtl/`), co-simulated inside ngspice through d_cosim with Icarus Verilog.

```
ref_in -> ref_buffer ----------------------------> clk_ref --+--> logic clock
                                                             |
                                                             v
        +--> dco_buffer -> clk_out (PHY)          ckr ---> tdc_vernier --> therm[39:0] --> logic
        |                                    ckr_late --->   (mode)
   DCO on vdd_dco: dco_core (amplitude loop) + dco_coils + dco_coarse_bank + dco_fine_bank
        |                                                  ^
        +--> div_cml2 -> cml_to_cmos -> div_tspc2 x4 -> retimer -> ckr, ckr_late
        ^                                                             |
   bias_gen (cascoded beta multiplier) feeds DCO, CML and retimer     |
   bandgap -> dco_ldo -> vdd_dco (1.35 V) and rail_good               |
                                                                      |
   logic (clk_ref): sequencer (band search, normalisation, KDCO       |
   estimate, acquire, track, loss), PI filter, fine-code sigma-delta, |
   frequency counter on ckr, APB registers ---------------------------+--> coarse[5:0] through kit buffers,
                                                                          fine[62:0] into the bank's inverters
```

## Results

Figures from transistors are from the schematic (no block is drawn yet). Figures marked model come from the loop model (`model/`) fitted by `benches/fit.py` to the schematic blocks at the same corner, and the random-jitter and phase-noise figures are estimates. Corners are tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The rows of the specification that are not met or not built yet are listed in `signoff/pending` with their reasons.

The figures in the table are from the whole `signoff run` on a clean clone of commit ff6e5c9 (`.ci/run` on 8 cores); the commits after it change only documents and the project's own rows of `signoff/pending`.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 3.76 GHz | 3.393 GHz | 3.181 GHz | 3.640 GHz | `dco` |
| Highest DCO frequency | at least 3.92 GHz | 4.288 GHz | 4.066 GHz | 4.526 GHz | `dco` |
| Band overlap | at least 30 % of a fine range | 46.4 % | 34.3 % | 57.8 % | `dco` |
| Largest fine step | at most 1.0 MHz | 0.62 MHz | 0.60 MHz | 0.57 MHz | `dco` |
| DCO amplitude a side at coarse 0, fine 0, 40 ns after a jump from coarse 32, fine 32 (project row) | 0.4275 to 0.4725 V | 0.449 V | 0.492 V, open | 0.429 V | `dco_ends` |
| DCO amplitude a side at coarse 63, fine 63, 40 ns after a jump from coarse 0 (project row) | 0.4275 to 0.4725 V | 0.455 V | 0.443 V | 0.432 V | `dco_ends` |
| Largest DCO device voltage at both end codes (project row) | at most 1.95 V | 1.80 V | 1.71 V | 1.89 V | `dco_ends` |
| Lowest off coarse plate at the top code (project row) | at least 0 V | 0.91 V | 0.78 V | 0.93 V | `dco_ends` |
| Widest TDC bin | at most 18 ps | 11.7 ps | 13.8 ps | 10.2 ps | `tdc` |
| TDC range | at least 260.5 ps | 438 ps | 517 ps | 378 ps | `tdc` |
| Widest TDC bin and least range, 10 mismatch samples | at most 18 ps, at least 260.5 ps | 14.1 ps and 423 ps (worst samples) | | | `tdc` |
| Whole loop, largest code error over the last ten cycles | at most 1 LSB | 0 LSB | 4 LSB, open | 3 LSB, open | `loop_lock` |
| Model against the whole transistor loop on its 100 ps step, same run | at most 20 % | 13.8 % | no figure, open | no figure, open | `loop_lock` |
| DCO cycles in each of ten locked reference cycles | exactly 32 | 32 | 32 | 32 | `lock10` |
| Correction against a phase offset, ten locked cycles | 1 | 1 | 1 | 1 | `lock10` |
| Reference spur, ten locked cycles | at most -40 dBc | -70.0 dBc | -67.0 dBc | -65.7 dBc | `lock10` |
| Supply power in lock, analog and logic | at most 36 mW | 26.0 mW (19.6 analog, 6.4 logic) | | | `lock10` |
| Settling from preset codes and 100 ps to within one TDC step of the lock phase for 12 comparisons (behavioural DCO and dividers fitted at the corner) | at most 500 ns | 241.7 ns | 116.7 ns, from a first comparison of 76.8 ps, not 100 ps (`signoff/pending`, settle_start_ss) | 225.0 ns | `settle` |
| Closed-loop bandwidth (model) | 2 to 5 MHz | 3.69 MHz | 3.18 MHz | 2.57 MHz | `model` |
| Peaking (model) | at most 1.5 dB | 0.85 dB | 0.91 dB | 0.95 dB | `model` |
| Integrated jitter, 10 kHz to 60 MHz (model, estimate) | at most 2.5 ps | 1.80 ps | 1.84 ps | 1.43 ps | `model` |
| Supply jitter, 10 mV ripple from 0.1 to 50 MHz (model) | at most 6 ps pp | 14.8 ps pp, open | 28.9 ps pp, open | 21.8 ps pp, open | `model` |
| Cold start to lock (model) | at most 25 us | 23.2 us | 23.7 us | 23.3 us | `model` |
| DCO phase noise at 1 MHz (model, estimate, stretch row) | at most -110 dBc/Hz | -114.8 dBc/Hz | -113.5 dBc/Hz | -113.5 dBc/Hz | `model` |
| Logic bench failures (cocotb around the model, 35 cases, eight of them a DCO walking with temperature after lock) | 0 | 0 | | | `logic` |
| Logic bench cases | at least 5 | 35 | | | `logic` |
| Logic output bits unknown after reset (Icarus, no corner bears on it) | 0 | 0 | | | `logic_reset` |
| Retimer window after every stage's aperture, 3.5 to 4.2 GHz (project row) | at least 30 ps | 52.4 ps | 65.3 ps | 44.0 ps | `divider` |
| Reference buffer delay against vdd (project row) | at most 0.02 ps/mV | 0.0015 | 0.0008 | 0.0007 | `ref_buffer` |
| Reference buffer edges lost or added in the first 2 us from a discharged mean (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Reference buffer edges while the reference is stopped (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Bandgap reference against 1.2375 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 3 % | -1.82 to -0.07 % over the three corners (worst at ff, 125 C, 1.71 V) | | | `bandgap` |
| DCO rail against 1.35 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 4 % | -1.76 to +1.29 % | -3.13 to -0.81 % | -1.76 to +2.04 % | `dco_ldo` |
| Rail rejection of vdd at 0.1, 1, 10 and 50 MHz, oscillating DCO's current, bandgap on the same vdd (project rows) | at least 20 dB | 19.9, 8.3, 40.1, 33.0 dB, open | 15.1, 8.8, 28.4, 30.3 dB, open | 23.9, 8.9, 35.5, 35.6 dB, open | `dco_ldo` |
| LDO dropout at 1.71 V (project row) | at most 0.25 V | 0.110 V | 0.117 V | 0.097 V | `dco_ldo` |
| en to rail_good (project row) | at most 2 us | 0.90 us | 1.52 us | 0.58 us | `dco_ldo` |
| Output buffer delay against vdd (project row) | at most 0.05 ps/mV | 0.177, open | 0.196, open | 0.152, open | `dco_buffer_supply` |

Every figure is from the schematic. The model rows come from the loop model fitted inside each `model` run to the schematic blocks at its corner (`benches/fit.py`), with the bit-true logic as committed.

The DCO runs on vdd_dco, a 1.35 V rail from `dco_ldo` referred to `bandgap`, with a tail set by an amplitude loop at 0.45 V a side and capped near three times its running current, and coarse and fine banks of identical unit cells. Each coarse bit's off plates are held at the rail through about 480 kOhm a cell, so they settle about 6 ns after the bit turns off (`doc/notes/dco.md`, `doc/notes/regulator.md`). The DCO spans 3.39 to 4.29 GHz at typical, reaches both band limits and overlaps its bands at every corner. The top code's amplitude misses at ss.

The whole transistor loop locks at typical and agrees with the model within 13.8 % of its 100 ps step. At ss and ff it ends 4 and 3 LSB off, because the regulator's rail creeps back for several hundred ns after the tank starts and the loop follows that frequency ramp (`doc/notes/loop.md`). The model's supply jitter misses at every corner. The bandgap's vref follows vdd at -3.5 to -7 dB from 1 to 10 MHz, so the rail's rejection below 10 MHz is the bandgap's, not the regulator's, and vref also reaches the tank through the amplitude loop's reference (`doc/notes/model-fit.md`, `doc/notes/regulator.md`). With the bandgap on a clean source the regulator alone rejects 39.8, 26.9, 26.6 and 33.5 dB at typical.

The sign-off run plants two faults: the logic fault `coarse_reset_dropped` (`tests/cases/fault_coarse_reset.patch`), which the `logic_reset` row must catch, and the circuit fault `off_plate_to_vss` (`tests/cases/fault_off_plate_to_vss.patch`), which returns coarse bit 5's bias resistors to vss and must be caught by the `dco_off_plate` row. That row reads the end-code testbench `dco_ends`, so the fault stage reruns only that testbench (about 5 minutes). A pytest case applies every fault patch to the tree, because a sign-off run once failed its fault stage on a patch written against an earlier bank.

The output buffer's converter still runs from vdd (0.15 to 0.20 ps/mV), because six converters on the 1.35 V rail did not toggle cleanly at 3.84 GHz (`doc/notes/dco_buffer.md`). The logic's stock flow and the layout are not built yet.

## Running it

The main job is the typical-corner lock run. It builds the co-simulation library, finds the preset on transistors, fits the loop model around it, runs the whole transistor loop from preset codes with a 100 ps phase error, compares the model with that run, prints both figures (`residual_lsb` and `step_error_pct`), and writes the lock transient with the model beside it to `doc/lock_transient.png` whether or not the rows are met:

    make lock

It takes about 45 CPU minutes: the preset search, one or two preruns that read the preset's frequency in the loop deck, the fit around the preset, and as many reference cycles of the loop with about 2,200 transistors as the comparison needs (43 at typical, `doc/notes/loop.md`, `doc/notes/simulation-time.md`). Each deck reports as it starts and ends, and `make lock` shows those lines as they come. `make lock-corners` runs the slow and fast corners. The plot in `doc/lock_transient.png` is from the `loop_lock` run at typical in the sign-off run named above, with the model's run from the same preset beside it.

The tests are run by:

    make test

This runs pytest on the measurements, the logic, the model and the behavioural loop, and then `signoff run signoff/deltank.toml` on every bench at every corner, the whole transistor loop included. On a clean clone of commit ff6e5c9 it took 65.5 minutes on 8 cores with eight benches at a time and ended in SIGNOFF OPEN (60 minutes for the rows, 5 for the planted faults); the same run on commit 7390b35 gave the same figures in 53.3 minutes. A machine that runs the decks about twice as slowly, as one earlier clean-clone run did, would need about 130 minutes (`signoff/pending`, ci_time). `make sta` synthesises the logic with yosys and prints its worst setup slack from OpenSTA at ss_100C_1v60 with a 5 % derate (+0.566 ns on the committed logic).

## Logic

The logic runs on clk_ref. After reset it holds the codes at mid-range for 1 us, finds the coarse band by successive approximation on a ckr count (windows of 64, 64, 128, 256, 512 and 512 reference cycles, then a bracket), restarts the divider, normalises the TDC gain in mode 1 for 64 cycles, restarts again, acquires, estimates the DCO gain with an open-loop step from the mean word (16 units up, or 8 down where the word has no room above it), and tracks. Lock falls when the code saturates for 8 cycles or when the reference stops, which a counter on ckr sees within a few ckr cycles. 256 saturated codes in a row start a 256-cycle hop count, and the band moves one step when every code of that count still saturates on the same side, however small the residual, or when the count is one or more off, so the loop follows a DCO that drifts past the end of its fine range with temperature after calibration, with lock low while it restarts on the next band. A held lock sets the hop count back to 0. The fine lines move five reference edges after a TDC measurement. With `preset_en` high the logic starts from the preset pins and the register gains, which is how the transistor loop benches start it. Acquire runs at the tracking gains. Whenever the loop starts (the preset start and acquire after every restart) the integral path takes no step until the code first comes within one of the target, or for 24 codes, and the proportional path runs throughout. The registers are listed in `doc/registers.md`, and the design and its failures in `doc/notes/logic.md`.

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
