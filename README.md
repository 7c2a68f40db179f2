# Deltank

Deltank is a 3.84 GHz all-digital PLL for the write clock and strobe timing of a DRAM PHY on SKY130. A 120 MHz reference is multiplied by N = 32 with a balanced Colpitts LC DCO, a vernier TDC and a digital PI filter. It shares a 1.8 V supply with noisy controller logic, so supply-induced jitter is its first figure of merit.

Every analog block is a hand-written ngspice subcircuit on SKY130 devices (`circuits/`), and the loop logic is SystemVerilog (`rtl/`), co-simulated inside ngspice through d_cosim with Icarus Verilog.

```
ref_in -> ref_buffer ----------------------------> clk_ref --+--> logic clock
                                                             |
                                                             v
        +--> dco_buffer -> clk_out (PHY)          ckr ---> tdc_vernier --> therm[63:0] --> logic
        |                                    ckr_late --->   (mode)
   DCO: dco_core + dco_coils + dco_coarse_bank + dco_fine_bank
        |                                                  ^
        +--> div_cml2 -> cml_to_cmos -> div_tspc2 x4 -> retimer -> ckr, ckr_late
        ^                                                             |
   bias_gen (beta multiplier) feeds DCO, CML and retimer tails        |
                                                                      |
   logic (clk_ref): PI filter, fine-code sigma-delta, decoder --------+--> coarse[5:0], fine[62:0]
                                                                          through kit buffers
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by the named bench in a whole `signoff run` on a clean clone (41 minutes on 8 cores). Corners are tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The rows of the specification that are not met or not built yet are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 3.76 GHz | 3.619 GHz | 3.415 GHz | 3.870 GHz, open | `dco` |
| Highest DCO frequency | at least 3.92 GHz | 4.069 GHz | 3.861 GHz, open | 4.295 GHz | `dco` |
| Band overlap | at least 30 % of a fine range | 26.2 %, open | 38.0 % | not measured | `dco` |
| Largest fine step | at most 1.0 MHz | 0.42 MHz | 0.89 MHz | not measured | `dco` |
| Widest TDC bin | at most 18 ps | 9.7 ps | 11.4 ps | 8.5 ps | `tdc` |
| TDC range | at least 260.5 ps | 574 ps | 682 ps | 488 ps | `tdc` |
| Widest TDC bin, 10 mismatch samples | at most 18 ps | 12.6 ps (worst sample) | | | `tdc` |
| Whole loop, code error over the last ten cycles | at most 1 LSB | not run in CI, open (a 112 ns hand run falls from 100 to 33 ps in 8 cycles) | not run | not run | `loop_lock` |
| Retimer window (project row) | at least 30 ps | 58 ps | 71 ps | 41 ps | `divider` |
| Reference buffer delay against vdd (project row) | at most 0.02 ps/mV | 0.0019 | 0.0017 | 0.0005 | `ref_buffer` |
| Reference buffer edges while the reference is stopped (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Output buffer delay against vdd (project row) | at most 0.05 ps/mV | 0.18, open | 0.20, open | 0.16, open | `dco_buffer_supply` |

At ff_n40C_1v89 no coarse band holds 3.84 GHz, so the `dco` bench stops before its fine sweep there: the tuning range of about 12 % is narrower than the spread of the corners.

The loop model, the settling and ten-cycle runs, the logic's own testbench and flow, and the layout are not built yet, so bandwidth, jitter, spur, power and cold start have no figure.

## Running it

The main job is the typical-corner lock run. It builds the co-simulation library, runs the whole transistor loop from preset codes with a 100 ps phase error, and writes the lock transient to `doc/lock_transient.png`:

    make lock

It takes about two hours of one core, because the loop has about 3,600 transistors and the TDC alone 2,500. CI therefore does not run it, and the `loop_lock` rows stay in `signoff/pending` until a smaller TDC brings the run within the CI budget. `make lock-corners` runs the slow and fast corners. The plot in `doc/lock_transient.png` is from a hand run of the same loop deck cut to 112 ns (`doc/notes/loop.md`), which shows the first nine cycles of the correction and not yet the locked residual.

The tests are run by:

    make test

This runs pytest on the measurements, the logic and the behavioural loop, and then `signoff run signoff/deltank.toml` on every bench at every corner.

## Tools

The project needs ngspice 45 with d_cosim and its Icarus library, Icarus Verilog 13, the sky130A PDK under `$PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off tool that judges every locked row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`, each with its reason and best figure.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one block a file, and the levels `dco.sp`, `divider.sp` and `deltank.sp` |
| `rtl/` | loop logic and the co-simulation wrapper `deltank_cosim` |
| `benches/` | ngspice decks and command benches |
| `deltank/` | Python measurements used by the benches |
| `model/` | bit-true Python of the loop filter and modulator |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, notes on design failures and simulation time, plots |
| `tests/` | pytest cases and the logic's testbenches |
