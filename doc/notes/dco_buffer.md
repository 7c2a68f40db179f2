# Output buffer

The output buffer turns the tank's differential swing into clk_out for the PHY. Its delay sits outside the loop, so every picosecond that vdd moves it reaches clk_out as supply jitter. The plan puts the CML stage and the converter on vdd_dco and only the last driver on vdd, with at most 0.05 ps/mV of vdd at clk_out.

| Port | Direction | Use |
|---|---|---|
| tank_p, tank_n | input | tank, centred on vdd_dco with 0.45 V peak a side |
| ibias | input | ibias_cml from bias_gen, a gate voltage at 20 uA per um on L = 0.5 um |
| out | output | clk_out, 50 fF of route and a sky130_fd_sc_hd__clkbuf_16 input |
| vdd_dco | supply | 1.35 V rail from dco_ldo |
| vdd | supply | 1.8 V |
| vss | supply | ground |

## Present design

Only the CML loads are on vdd_dco so far. The tank is AC-coupled into an nfet pair with a 1 mA tail from ibias, whose gate bias is a divider from vdd. The converter (two AC-coupled inverters held at their own threshold by feedback resistors, with a weak cross tie) and the driver (nfet 2 x 3 um, pfet 12 um) are on vdd, and they set the supply sensitivity.

## Bench

The dco_buffer_supply bench runs two copies side by side, one at vdd and one at vdd + 10 mV. Each copy makes its own vdd_dco with the IP's bandgap and dco_ldo from its own vdd and its own bias with bias_gen, so nothing ideal sits between the blocks.

- The DCO's current on the rail is a res_high_po_5p73 of l = 3.2 um (about 5 mA at 1.35 V), and the core's amplitude divider loads vref.
- ibias_dco feeds an nfet diode like the core's mirror diode. ibias_cml and ibias_rt also carry the divider's and the retimer's bias devices.
- dco_ldo is enabled from the copy's vdd, and its rail_good output is left open.
- The tank is a sine of 0.45 V peak a side at 3.84 GHz from a source on the copy's vdd_dco, through 100 ohm a side.
- buffer_ma is the buffer's current from both of its supply pins, read through zero-volt sources in series with them.

supply_ps_per_mv is the change in delay from the tank's rising crossing to the rising crossing of out at half its vdd, for vdd + 10 mV, divided by 10. rail_mv_per_10mv is how far vdd_dco moves for the same step.

## Results

Schematic, dco_buffer_supply bench with signoff sim (runs `build/work-buffer2-tt_027C_1v80`, `build/work-buffer2-ss_125C_1v71` and `build/work-buffer2-ff_n40C_1v89`), about 14 CPU s a corner. The buffer is the present design above, and the LDO has its rail_good output.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| supply_ps_per_mv | 0.177 | 0.196 | 0.152 | 0.05 |
| delay_ps | 59.8 | 97.1 | 19.9 | |
| duty_pct | 49.5 | 48.8 | 49.4 | 50 ± 5 |
| buffer_ma | 2.15 | 1.97 | 2.26 | about 3 |
| rail_v | 1.342 | 1.339 | 1.335 | |
| rail_mv_per_10mv | 0.124 | 0.177 | 0.091 | |

The same deck at typical with the tank at 3.5 and 4.2 GHz (design decks on the schematic, not committed) gives 0.188 and 0.169 ps/mV, a duty of 49.8 and 49.2 % and 2.08 and 2.21 mA, so the present buffer follows the whole band.

The delay is measured from the tank crossing that precedes the out edge within one period, so a delay near a whole period would read short. The ff figure was not checked against a waveform.

The rail moves about 0.1 mV for 10 mV of vdd, so a chain on vdd_dco would add about 0.01 ps/mV at a sensitivity to its own rail near 1 ps/mV, and what the bench reads is the part of the buffer that runs from vdd.

## Devices on the rail

Drain current per um of width against |Vgs| at typical, from a DC deck with the kit's sections (W = 1 um, L = 0.15 um unless noted, 0.675 V on the nfet drains and 1.35 V across the pfets):

| Device | 0.675 V | 0.9 V | 1.35 V |
|---|---|---|---|
| nfet_01v8 | 1.4 uA | 29 uA | 202 uA |
| nfet_01v8_lvt | 6.7 uA | 68 uA | 262 uA |
| pfet_01v8 | 2.7 uA | 16 uA | 79 uA |
| pfet_01v8_lvt (L = 0.35 um) | 12.8 uA | 29 uA | 85 uA |

A pfet_01v8 with 1.8 V on its source and 1.35 V on its gate carries 0.25, 1.4 and 0.09 uA per um at tt_027C_1v80, ss_125C_1v71 and ff_n40C_1v89, so a vdd driver whose gates swing from 0 to 1.35 V turns off well enough. The hard part is the rail chain in front of it. A rail inverter with fanout 2 to 3 takes 100 ps or more for a rising edge, close to the 130 ps half period, and the lvt pfet gains no speed because its minimum length is 0.35 um.

## Bias from bias_gen

The buffer's tail current follows ibias_cml, so bias_gen's outputs now have cascodes. Each mirror pfet has an lvt cascode on its own gate, and each nfet of the core has an lvt cascode on ncas, which a weak lvt diode sets from a copy of the core current. The core devices mn1 and mn2 are four times wider than before (rs shortened to keep about 25 uA a branch), so that their overdrive and the drop across rs fit under the cascodes at 1.71 V. The start-up release device is lvt, because the wider core puts ngate near 0.7 V, where the old device could not hold the start node low at ff and -40 C.

Design deck with the outputs loaded by a dco_core mirror diode (ibias_dco), the buffer's 50 um tail at 0.3 V (ibias_cml) and a 10 um retimer tail (ibias_rt). The sensitivity is the slope over the corner's vdd ± 90 mV.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Limit |
|---|---|---|---|---|
| ibias_dco current (uA) | 98.5 | 108.3 | 95.2 | 100 |
| ibias_cml tail current (mA) | 1.044 | 1.095 | 0.998 | 1 |
| ibias_dco against vdd (%/V) | 0.49 | 1.09 | 0.47 | 2 |
| ibias_cml against vdd (%/V) | 0.41 | 0.57 | 0.43 | 2 |
| ibias_rt against vdd (%/V) | 0.41 | 0.57 | 0.43 | 2 |
| supply current with the outputs (mA) | 0.225 | 0.246 | 0.218 | 0.3 |
| ibias_dco at 90 % of its final value after en (ns) | 42 | 121 | 26 | |

At ss_125C_1v71 the mirror pfets keep 0.37 V of drain voltage and mn1 and mn2 0.44 V, and the DCO current at 1.62 V is within 0.15 % of its value at 1.71 V. The uncascoded generator moved 17 to 21 %/V.

## Design failures

- **Converter on the rail from an AC-coupled inverter.** Moving the present converter to vdd_dco left its first inverter with a gain below one at 3.84 GHz (0.36 V out for 0.6 V in), and nothing reached out. At 0.675 V, half the rail, nfet_01v8 carries 2.4 uA per um and pfet_01v8 2.7 uA per um at typical, so an inverter held at its own threshold on 1.35 V has almost no gm.
- **CML into a rail inverter with an lvt pfet.** With CML loads swinging each side down to 0.5 V, the inverter's pfet_01v8_lvt (L = 0.35 um) sees only 0.86 V and pulls up at about 10 mV/ps, so its output ramps over 120 ps and the next inverter never switches. The pfets on a 1.35 V rail are fast only with their full gate drive (78 uA per um at 1.35 V).
- **Second CML stage as level shifter.** A second nfet stage with resistor loads (1.35 V down to 0.3 V) driving the vdd driver directly does toggle, but its RC into the driver's gate is slow. With 1.5 to 2 mA in that stage it read -0.11 to -0.38 ps/mV and a duty of 10 to 64 % over the corners, and a smaller driver no longer moved the 50 fF load.
- **Self-biased lvt inverters behind the CML stage.** With 0.64 V of CML swing AC-coupled into a self-biased inverter of nfet_01v8_lvt and pfet_01v8_lvt, the first stage swung 0.22 to 1.15 V, but the regular stages behind it reached only 0.21 to 0.92 V and then 0.2 V pp. Of four sizings only two toggled out, at 0.35 and 0.14 ps/mV with a duty of 25 and 63 %. The stages were sized at fanout 2 to 3, which is too much at 1.35 V (see the table above).
- **nfet latch with resistor pull-ups.** The CML outputs only fall to 0.7 V, where nfet_01v8 still conducts, so the latch swung 0.16 to 1.12 V. One rail inverter between it and a small vdd driver (pfet 5 um, nfet 2 um) gave out 0.7 to 1.55 V, and the one sizing that met the measurement read 0.155 ps/mV and 74 % duty. Wider latch and driver devices stopped out toggling.
- **Latch with cross-coupled pfets.** The latch never flipped. Both nodes stayed near 0 V because the input nfets at the CML's 0.7 V low level out-pulled 1.5 um pfets.

The fix is still open. The next design should take the CML low level down to about 0.5 V (nfet_01v8 carries at most 0.27 uA per um at 0.55 V over the three corners), so that the converter's input devices turn fully off, and should taper the rail chain at a fanout of 1.5 or less into a small vdd driver.
