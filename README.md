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

RESULTS_TABLE

## Running it

The main job is the typical-corner lock run. It builds the co-simulation library, runs the whole transistor loop from preset codes with a 100 ps phase error, and writes the lock transient to `doc/lock_transient.png`:

    make lock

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
