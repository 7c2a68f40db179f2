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

The figures in the table are from the whole `signoff run` on a clean clone of the commit that put the DCO on the regulated rail (`.ci/run` on 8 cores), except those marked (signoff sim): that run was still in its model, regulator, divider and fault runs when this table was written, and those rows come from `signoff sim` runs of the same circuits (`doc/notes/regulator.md`, `doc/notes/divider.md`; the model row from a run at tt_027C_1v80).

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 3.76 GHz | 3.393 GHz | 3.181 GHz | 3.640 GHz | `dco` |
| Highest DCO frequency | at least 3.92 GHz | 4.262 GHz | 4.033 GHz | 4.506 GHz | `dco` |
| Band overlap | at least 30 % of a fine range | 39.5 % | 27.6 %, open | 51.8 % | `dco` |
| Largest fine step | at most 1.0 MHz | 0.59 MHz | 0.53 MHz | 0.55 MHz | `dco` |
| DCO amplitude a side at coarse 63, fine 63 (project row) | 0.4275 to 0.4725 V | 0.449 V | 0.461 V | 0.428 V | `dco` |
| DCO amplitude a side at coarse 0, fine 0 (project row) | 0.4275 to 0.4725 V | 0.437 V | 0.474 V, open | 0.419 V, open | `dco` |
| Largest DCO device voltage at both end codes (project row) | at most 1.95 V | 1.80 V | 1.75 V | 1.89 V | `dco` |
| Lowest off coarse plate at the top code (project row) | at least 0 V | 0.34 V | 0.21 V | 0.50 V | `dco` |
| Widest TDC bin | at most 18 ps | 11.7 ps | 13.8 ps | 10.2 ps | `tdc` |
| TDC range | at least 260.5 ps | 438 ps | 517 ps | 378 ps | `tdc` |
| Widest TDC bin and least range, 10 mismatch samples | at most 18 ps, at least 260.5 ps | 14.1 ps and 423 ps (worst samples) | | | `tdc` |
| Whole loop, largest code error over the last ten cycles | at most 1 LSB | 8 LSB, open | 8 LSB, open | 3 LSB, open | `loop_lock` |
| Model against the whole transistor loop on its 100 ps step, same run | at most 20 % | no figure, open | no figure, open | no figure, open | `loop_lock` |
| DCO cycles in each of ten locked reference cycles | exactly 32 | 33 once, open | 33 once, open | 32 | `lock10` |
| Correction against a phase offset, ten locked cycles | 1 | 1 | 1 | 1 | `lock10` |
| Reference spur, ten locked cycles | at most -40 dBc | -68.7 dBc | -72.6 dBc | -65.9 dBc | `lock10` |
| Supply power in lock, analog and logic | at most 36 mW | 26.5 mW (19.4 analog, 7.1 logic) | | | `lock10` |
| Settling from preset codes and 100 ps to within one TDC step of the lock phase for 12 comparisons (behavioural DCO and dividers fitted at the corner) | at most 500 ns | 233.3 ns | 125.0 ns | 225.0 ns | `settle` |
| Closed-loop bandwidth, peaking, integrated jitter, supply jitter and cold start (model) | 2 to 5 MHz, at most 1.5 dB, 2.5 ps, 6 ps pp and 25 us | no settled gains: every cold start ends in cal_fail (signoff sim), open | open | open | `model` |
| Logic bench failures (cocotb around the model, 27 cases) | 0 | 1, open | | | `logic` |
| Logic bench cases | at least 5 | 27 | | | `logic` |
| Logic output bits unknown after reset (Icarus, no corner bears on it) | 0 | 0 | | | `logic_reset` |
| Retimer window after every stage's aperture, 3.5 to 4.2 GHz (project row) | at least 30 ps | 52.5 ps (signoff sim) | 65.3 ps (signoff sim) | 44.0 ps (signoff sim) | `divider` |
| Reference buffer delay against vdd (project row) | at most 0.02 ps/mV | 0.0015 | 0.0008 | 0.0007 | `ref_buffer` |
| Reference buffer edges lost or added in the first 2 us from a discharged mean (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Reference buffer edges while the reference is stopped (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Bandgap reference against 1.2375 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 3 % | -1.82 to -0.07 % over the three corners (worst at ff, 125 C, 1.71 V) | | | `bandgap` |
| DCO rail against 1.35 V, -40 and 125 C, 1.71 and 1.89 V at each corner (project row) | within 4 % | -2.85 % worst (signoff sim) | -12.99 % at -40 C, 1.71 V with the DCO at its operating point, open (signoff sim) | -3.05 % worst (signoff sim) | `dco_ldo` |
| Rail rejection of vdd at 0.1, 1, 10 and 50 MHz, oscillating DCO's current (project rows) | at least 20 dB | 39.9, 26.9, 26.6, 33.6 dB (signoff sim) | 36.1, 24.4, 24.2, 31.1 dB (signoff sim) | 42.9, 29.2, 28.2, 35.8 dB (signoff sim) | `dco_ldo` |
| LDO dropout at 1.71 V (project row) | at most 0.25 V | 0.110 V (signoff sim) | 0.114 V (signoff sim) | 0.097 V (signoff sim) | `dco_ldo` |
| en to rail_good, with the DCO's current and with no load (project row) | at most 2 us | 1.01 us (signoff sim) | 1.79 us (signoff sim) | 0.64 us (signoff sim) | `dco_ldo` |
| Output buffer delay against vdd (project row) | at most 0.05 ps/mV | 0.177, open | 0.196, open | 0.152, open | `dco_buffer_supply` |

Every figure is from the schematic. The model rows come from the loop model fitted inside each `model` run to the schematic blocks at its corner (`benches/fit.py`), with the bit-true logic as committed.

The DCO now runs on vdd_dco, a 1.35 V rail from `dco_ldo` referred to `bandgap`, with a tail set by an amplitude loop at 0.45 V a side, and coarse and fine banks of identical unit cells whose off plates are held at the rail through 113 kOhm a bit side (`doc/notes/dco.md`, `doc/notes/regulator.md`). It spans 3.39 to 4.26 GHz at typical and reaches both band limits at every corner. The overlap misses at the slow corner, where the carry into bit 4 steps the tank about twice as far as its neighbours, and the top code's amplitude misses at ss and ff.

The whole loop does not lock on the regulated DCO yet. The loop decks start from presets, and the sequencer's asynchronous reset holds the coarse code at mid-range until the first reference edge loads the preset. Coarse bit 5 therefore turns on and off again at the start, its off plates refill through their 113 kOhm resistors with a time constant near 40 ns, and the tank starts about 15 MHz slow and relaxes over about 150 ns (`doc/notes/loop.md`). The loop runs its fine code into the end of the bank while it chases that, and the block fit behind the model reads its fine sweep during the same kind of relaxation, so the model's rows have no settled gains. The settling run and lock10's correction sign, spur and power hold. The fast corner's preset keeps bit 5 on and comes closest (3 LSB).

The sign-off run plants two faults: the logic fault `coarse_reset_dropped` (`tests/cases/fault_coarse_reset.patch`), which the `logic_reset` row must catch, and the circuit fault `off_plate_to_vss` (`tests/cases/fault_off_plate_to_vss.patch`), which returns coarse bit 5's bias resistors to vss and must be caught by the `dco_off_plate` row.

The output buffer's converter still runs from vdd (0.15 to 0.20 ps/mV), because six converters on the 1.35 V rail did not toggle cleanly at 3.84 GHz (`doc/notes/dco_buffer.md`). The logic's stock flow and the layout are not built yet.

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
