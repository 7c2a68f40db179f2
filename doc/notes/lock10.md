# Ten locked cycles

`lock10` runs the whole transistor loop of `loop_lock` for ten reference cycles in lock and reads the rows that need a locked loop on transistors: the DCO cycles in each reference cycle, the sign of the correction, the reference spur and the supply power with the logic's part.

## Run

The bench finds its presets with `loop_lock`'s search and preruns, in its own run folder, at its own step and with the loop deck's loads. The reference then moves once after the divider's release so that the first comparison reads 25 ps late, about two codes above the target and inside the lock window, so that the loop's answer to a phase offset shows in the ten cycles. The ten cycles run from the first comparison to the eleventh reference edge.

| Figure | How it is read |
|---|---|
| dco_cycles | rising edges of clk_out between two reference edges, once for each of the ten cycles |
| correction_sign | 1 when the fine units set from the first four comparisons moved against their code error (a code above the target must lower the fine code, which raises the frequency), else −1 |
| ref_spur_dbc | the phase-modulation spur at 120 MHz from the clk_out edges of the ten cycles (`deltank/spectrum.py`), a linear fit to the edge times taken off |
| power_mw | analog_power_mw plus logic_power_mw |
| analog_power_mw | the mean of vdd times the supply current of the IP over the ten cycles. The clkbuf_16 load of clk_out, which stands for the PHY, has a supply of its own. |
| logic_power_mw | OpenSTA's total on the logic synthesised with yosys on the typical Liberty (sky130_fd_sc_hd__tt_025C_1v80), with the switching of a gate-level replay. Icarus runs the netlist on the kit's functional cell models, driven by the clk_ref, ckr, rst_n and therm edges that the logic saw in the run, and dumps a VCD over the ten cycles, which OpenSTA reads. |

d_cosim draws no supply current, so without the replay the logic would be missing from the power. The replay starts from the same reset and preset pins as the run, and the netlist is the same logic, so it takes the same states.

## Step of the spur

The loop decks run at T_DCO/25, and the spur row uses that step. One run of this bench at T_DCO/200 at typical (`LOCK10_STEPS=200 python3 benches/lock10.py` in the environment of a `signoff sim` run folder of lock10 at tt_027C_1v80, on the schematic, not a CI bench) read −68.75 dBc, 1.76 dB below the −66.99 dBc of the T_DCO/25 run, within the 2 dB that the choice of step allows. No step coarser than T_DCO/25 was tried.

| Figure, tt_027C_1v80 | T_DCO/25 | T_DCO/200 |
|---|---|---|
| preset coarse, fine | 25, 26.220 | 28, 23.423 |
| ref_spur_dbc | −66.99 | −68.75 |
| dco_cycles, correction_sign | 32 each, 1 | 32 each, 1 |
| power_mw (analog, logic) | 38.86 (31.81, 7.05) | 39.76 (32.73, 7.03) |
| CPU: search, preruns, loop (points) | 109 s, 326 s, 991 s (11,515) | 364 s, 1,450 s, 5,150 s (90,260) |

The two steps find different presets, because the trapezoidal step warps the tank's frequency, so the bands that hold 3.84 GHz differ.

## Results

From `signoff sim signoff/deltank.toml lock10 --corner tt_027C_1v80`, on the schematic at T_DCO/25 (preset coarse 25, fine 26.220), on a machine running seven other simulations. The sign-off run on a clean clone gave the same figures at tt, and at ff_n40C_1v89 32 DCO cycles in each cycle, correction sign 1, −66.01 dBc and 41.81 mW (34.76 analog, 7.05 logic). At ss_125C_1v71 the bench stops before its loop, because the preset lies outside the bank (as in `loop_lock`).

| Figure | tt_027C_1v80 |
|---|---|
| dco_cycles | 32 in each of the ten cycles |
| correction_sign | 1 |
| ref_spur_dbc | −66.99 |
| power_mw (analog, logic) | 38.86 (31.81, 7.05), over the 36 of the row |
| first and last skews | 24.1 ps, 14.2 ps |
| CPU: search, preruns, loop (points) | 109 s, 326 s, 991 s (11,515 points, 2 rejected) |

The codes read 10 and 11 for the first seven cycles and the phase came in from 24 ps to 14 ps by the tenth, at the tracking gains. The analog power is about 7 mW over the plan's budget, most of it in the DCO core with its tank on vdd and no tail source, which the regulated DCO replaces. The logic takes 7 mW against the 2 mW of the plan, because its 10,000 cells are four times the budget and every flop is clocked on every reference edge.
