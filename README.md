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
   logic (clk_ref): PI filter with acquire gains,                     |
   fine-code sigma-delta, decoder ------------------------------------+--> coarse[5:0] through kit buffers,
                                                                          fine[62:0] into the bank's inverters
```

## Results

Every figure below is from the schematic (no block is drawn yet), made by the named bench in a whole `signoff run` on a clean clone (48 minutes on 8 cores). Corners are tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89. The rows of the specification that are not met or not built yet are listed in `signoff/pending` with their reasons.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest DCO frequency | at most 3.76 GHz | 3.610 GHz | 3.407 GHz | not measured, open | `dco` |
| Highest DCO frequency | at least 3.92 GHz | 4.057 GHz | 3.852 GHz, open | not measured, open | `dco` |
| Band overlap | at least 30 % of a fine range | 26.1 %, open | 38.3 % | not measured, open | `dco` |
| Largest fine step | at most 1.0 MHz | 0.40 MHz | 0.92 MHz | not measured, open | `dco` |
| Widest TDC bin | at most 18 ps | 11.7 ps | 13.8 ps | 10.2 ps | `tdc` |
| TDC range | at least 260.5 ps | 438 ps | 517 ps | 378 ps | `tdc` |
| Widest TDC bin and least range, 10 mismatch samples | at most 18 ps, at least 260.5 ps | 14.1 ps and 423 ps (worst samples) | | | `tdc` |
| Whole loop, largest code error over the last ten cycles | at most 1 LSB | 1 LSB | not measured, open | 2 LSB, open | `loop_lock` |
| Retimer window (project row) | at least 30 ps | 58 ps | 71 ps | 41 ps | `divider` |
| Reference buffer delay against vdd (project row) | at most 0.02 ps/mV | 0.0019 | 0.0017 | 0.0005 | `ref_buffer` |
| Reference buffer edges while the reference is stopped (project row) | 0 | 0 | 0 | 0 | `ref_buffer` |
| Output buffer delay against vdd (project row) | at most 0.05 ps/mV | 0.18, open | 0.20, open | 0.16, open | `dco_buffer_supply` |
| Logic output bits unknown after reset (Icarus, no corner bears on it) | 0 | 0 | | | `logic_reset` |

At ff_n40C_1v89 no coarse band holds 3.84 GHz at T_DCO/200, so the `dco` bench stops before its fine sweep there. The tuning range of about 12 % is narrower than the spread of the corners. The whole loop runs at T_DCO/25, where trapezoidal integration slows the tank by about 20 MHz, so at ff the loop finds 3.84 GHz in its lowest band, and at ss its fastest code reaches only about 3.83 GHz.

At typical the whole loop starts from coarse 25 and fine 26.22, with the preset's frequency read in the loop deck (3840.08 MHz at fine 26), and the first comparison reads 99.7 ps. It is inside one code after nine cycles at acquire gains and holds code 7 over the last ten of 24 cycles, with ckr 17 ps ahead of clk_ref at the TDC's pins while the integrator gives back the area of the start. The run took 33 CPU minutes, and 34 in a later sign-off run on a fully loaded machine. At ff the loop is inside one code after eight cycles but overshoots to code 6 and leaves it only on cycle 17, so the last ten cycles read 2 LSB. Its loop run read the preset 1.4 MHz faster than the prerun at the same code. The DCO at ff swings by about 4 MHz within each reference cycle (4 ns windows of the prerun, flat within 0.2 MHz at typical), so its mean over a cycle depends on where ckr falls against the reference. The cause of that swing is not found yet (`doc/notes/loop.md`).

The sign-off run also plants the logic fault `coarse_reset_dropped` (`tests/cases/fault_coarse_reset.patch`), which drops the coarse register's asynchronous reset, and the `logic_reset` row must catch it.

The loop model, the settling and ten-cycle runs, the logic's own testbench and flow, and the layout are not built yet, so bandwidth, jitter, spur, power and cold start have no figure.

## Running it

The main job is the typical-corner lock run. It builds the co-simulation library, runs the whole transistor loop from preset codes with a 100 ps phase error, prints its figures, and writes the lock transient to `doc/lock_transient.png` whether or not the row is met:

    make lock

It takes about 33 CPU minutes: the preset search, one prerun that reads the preset's frequency in the loop deck, and 24 reference cycles of the loop with about 2,200 transistors (`doc/notes/loop.md`, `doc/notes/simulation-time.md`). `make lock-corners` runs the slow and fast corners. The plot in `doc/lock_transient.png` is from the `loop_lock` run at typical in the sign-off run named above.

The tests are run by:

    make test

This runs pytest on the measurements, the logic and the behavioural loop, and then `signoff run signoff/deltank.toml` on every bench at every corner, the whole transistor loop included.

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
