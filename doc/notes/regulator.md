# Bandgap and DCO regulator

The DCO, its bank drivers and the CML stages of dco_buffer run from vdd_dco, a 1.35 V rail made inside the IP by `dco_ldo` and referred to `bandgap`. The shared 1.8 V supply then reaches the tank only through the regulator's rejection, and the rail holds its level over temperature, where a reference made from the beta multiplier's current could not (the design review, R29). Both blocks are hand-written ngspice subcircuits on kit devices, with junction areas on every MOSFET and wire loads scaled by `wire_scale`.

| Port | Block | Direction | Use |
|---|---|---|---|
| en | both | input | bias_en from the logic, high to run. Low turns the block off, with vref and the pass device held off |
| vref | bandgap | output | 1.2375 V, to the LDO's error amplifier and the core's amplitude reference (gates and a large resistor only) |
| vref | dco_ldo | input | the bandgap's output |
| vdd_dco | dco_ldo | output | 1.35 V rail, 0 to 10 mA |
| vdd | both | supply | 1.8 V shared supply |
| vss | both | supply | ground |

## Bandgap

The bandgap is an amplifier-driven core of the Kuijk kind. Two branches of res_high_po run from vref to the emitters of sky130_fd_pr__pnp_05v5_W3p40L3p40 devices (collector and base on vss): one unit device in the first branch, eight in the second with R1 in series. The amplifier holds the two taps (node_a, node_b) equal, so R1 carries Vt ln 8 and vref = VEB1 + (R2 + R3)/R1 Vt ln 8. Both branches carry the same R3 below their taps, which lifts the amplifier's inputs by about 0.24 V. The amplifier is an nfet pair with an lvt pfet mirror and a pfet output stage that drives vref directly, so vref is a low-impedance node and needs no buffer.

We keep vref at the bandgap's own level rather than scaling it. A scaled output would need a mirror or a buffer, each with its own error, while 1.2375 V is exactly 11/12 of the 1.35 V rail and 0.45 V is exactly 4/11 of it, so both users divide it with identical unit resistors. R2 was trimmed for the least spread from -40 to 125 C at typical, which lands on that value.

| Device | Size | Reason |
|---|---|---|
| Q1, Q2 | 1 and 8 pnp_05v5_W3p40L3p40 | the kit's modelled substrate pnp, run at 10 uA, far below its 0.39 mA knee |
| R1 | res_high_po_0p69, l = 10.3 um (about 5.4k) | 10 uA a branch at 27 C |
| R2 | l = 54 um (about 26k) each | sets the PTAT weight, trimmed for the flattest curve |
| R3 | l = 50 um (about 24k) each | 0.24 V of lift, so the nfet pair keeps headroom at 125 C |
| input pair | nfet_01v8, 4/2 um | long, for gain and low offset |
| mirror and output | pfet_01v8_lvt, 4/2 um and 40/2 um | lvt, because a long pfet_01v8 has a threshold near 1.05 V. The 10:1 ratio puts drive at the mirror's level |
| tail | res_high_po, about 70k | 6 uA from the tail voltage, so no bias circuit is needed |
| compensation | 0.2 pF Miller, 1.8 pF on vref | the loop's feedback factor (difference of the two tap ratios) is only about 0.05 |

Like any self-referred core, this one can also rest with no current. A start-up node, pulled up weakly and pulled down by an nfet on vref, turns the output device on while vref is below about 0.5 V and lets go once it is above. When en is low the output device is parked off, vref is pulled to ground, the tail is opened and the start-up is held off.

## LDO

The LDO is a PMOS-pass regulator with about 800 pF of kit capacitance on the rail. Its loop has four parts.

- The error amplifier is an lvt nfet pair with an lvt pfet mirror (25 uA from a tail resistor). It compares 2/3 of vref with 11/18 of the rail, both 0.825 V. That level keeps the tail out of triode at -40 C and lets the amplifier's output fall low enough for dropout at 125 C. The feedback divider is 18 identical res_high_po_1p41 units (7 above the tap, 11 below), so the ratio does not move with the resistor corner. Its 60 uA is the least load.
- The amplifier's output (ctrl) is integrated on a 34 pF MIM capacitor to vdd through a 30k resistor. This is a PI controller with its zero near 160 kHz. Above the zero the amplifier has a flat gain, and the rail capacitor sets the loop's crossover. The network returns to vdd, so the pass gate follows vdd at high frequency, which is what the rejection above the loop's bandwidth depends on.
- A pfet source follower (150 uA, biased from the reference tap so that it does not move with vdd) drives the pass gate. Without it the 5 pF gate would form a pole near 1 MHz with the 30k resistor.
- The pass device is pfet_01v8_lvt, 1,200/0.35 um in two halves (the kit's bins stop at 1,010 um). lvt is needed because a regular pfet's threshold reaches 1.1 V at ss and -40 C, which a 1.71 V supply cannot drive with 0.36 V left across the device.

The rail capacitor is 48 nfet_01v8 gate capacitors of 200/10 um (20 fingers), about 800 pF. We use MOS capacitors because they hold about four times the capacitance of MIM for the area, and the rail sits at 1.35 V, far above threshold, so they are in strong inversion and nearly linear. The fingers keep their channel resistance near 1 ohm in all. 800 pF is more than the 100 pF floor because the pass device works close to triode at 0.45 V across it (gm/gds of about 13 at 7 mA), so above the loop's bandwidth the rejection is set by gds against the capacitor's impedance.

Compensation was chosen from loop-gain runs with the loop broken at the amplifier's input (a 1 GH inductor and a 1 F capacitor, in a design deck outside the benches), with a current-source load. On the final netlist (schematic, each corner's own temperature and vdd) they gave:

| Load | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| none (divider only) | 0.63 MHz, 80 degrees | 0.33 MHz, 75 degrees | 0.84 MHz, 82 degrees |
| 5 mA | 21.8 MHz, 66 degrees | 16.1 MHz, 70 degrees | 28.5 MHz, 63 degrees |
| 10 mA | 30.8 MHz, 51 degrees | 21.9 MHz, 61 degrees | 39.9 MHz, 45 degrees |

The DC loop gain is 35 to 49 dB.

With no load the crossover is low because the pass device's gm is small, and the zero lies below it. With load the crossover rises with gm, and the phase is then set by the follower's pole and the amplifier's mirror.

A 3.2 pF MIM capacitor on the reference tap makes vref reach the amplifier as a 0.2 us ramp. Without it, at enable the amplifier saw its full input at once, its 25 uA through the 30k resistor dropped ctrl by 0.75 V and the rail overshot to 1.55 V at ff (see the design failures).

| Budget (typical) | Figure |
|---|---|
| LDO own power (no load, divider included) | 0.287 mW |
| bandgap power | 0.05 to 0.08 mW |
| total, against 0.5 mW | about 0.35 mW |

## Benches

`benches/bandgap.sp` enables the bandgap at 2 us through a kit buffer with a 200 ps edge and runs 40 us. It loads vref with the LDO (on its own supply source, so that the current is the bandgap's) and a 470k res_high_po standing for the core's amplitude reference divider. vref_v and the supply current are the means over the last 2 us. startup_us is the time from en until vref stays within 1 % of that level.

`benches/dco_ldo.py` runs the bandgap and the LDO with the present `dco` on vdd_dco as load, biased from bias_gen on vdd, with its codes at mid range (coarse 32, fine lines 0 to 31 on) from a kit tie cell (conb_1) on vdd, as the logic drives them. The bandgap, bias_gen and the enable buffer have their own source at the corner's vdd, so that the dropout sweep moves the LDO's supply alone. It runs these decks in turn.

| Deck | What it gives |
|---|---|
| operating | rail_v, the DCO's current at its operating point, and the LDO's state there |
| full | the DCO and a res_high_po_1p41 drawing the dco_buffer's 2.5 mA (full load): rail_full_v, then a DC sweep of vdd from 1.89 V down for dropout_v (vdd less the rail where the rail first falls 1 % below its level at 1.89 V) |
| step | no load, en at 1 us (startup_us, startup_overshoot_v), then six kit resistors switched on at 20 us by a kit nfet (100/0.15 um) driven by a buf_4, and off at 40 us (step_settle_ns, step_undershoot_v, release_settle_ns, step_load_ma). Settling is to 1 % of the rail, so ringing counts |
| start | the oscillating DCO for 40 ns from the LDO's operating state: dco_extra_ma, the mean supply current over 28 to 40 ns less that at the operating point |
| preset | the DCO at its operating point plus res_high_po_1p41 units in parallel (at most 2 mA each) drawing dco_extra_ma: AC rejection (the psrr rows), rail_oscillating_v and the LDO's state |
| ripple | 10 mV at 50 MHz on vdd from 20 ns, the oscillating DCO, starting from that state: psrr_50mhz_tran_db from a least-squares fit of the 50 MHz tone with a quadratic drift over the last four periods |

A corner's own run makes all six decks. A run at one of the ldo_rail row's twelve temperature and supply crossings makes the operating, full, start and preset decks only, since that row asks for the rail alone, and each such run measures its own oscillating current. The bench tells the two kinds apart by its run folder: signoff names a corner's own run after the corner (`SIGNOFF_CORNER`), and a crossing's after the corner with its temp and vdd, even where those equal the corner's own (ss at 125 C and 1.71 V, ff at -40 C and 1.89 V). Nothing else in a run's environment tells them apart.

rail_error_pct is the worst error against 1.35 V of the rail with the DCO at its operating point, at full load and at the oscillating DCO's mean current, and at a corner also of the rippled run's mean. device_max_v is the largest |Vgs|, |Vgd| or |Vds| of any MOSFET inside dco_ldo, read from the netlist, at the operating point and over the ripple and step runs.

The oscillating DCO draws more than at its DC operating point (6.7 mA against 4.0 mA at typical), because the present core has no tail source. The start run begins from the LDO's state at the operating point with a 0.1 V split on the tank, and the supply current settles within about 25 ns. Over the twelve crossings of the first whole run its mean over 28 to 40 ns was within 0.13 % of that over 40 to 60 ns, and the rail moved by less than 0.3 mV between the halves of either window. The bench fails the run when the rail moves by more than 1 mV between the halves (about 0.13 mA on the rail capacitor). The units in the preset deck are sized from typical sheet resistance and then rescaled from the current that they drew until they match dco_extra_ma within 2 %.

## Results

Schematic, from `signoff sim -j 1` (the kit section with the corner's passive corner and wire_scale, one ngspice run at a time). CPU time is the bench's own.

### Bandgap

`signoff sim -j 1 signoff/deltank.toml bandgap --corner NAME`, which runs the four temperature and supply crossings of the bandgap_vref row at each corner, and with `--at temp=27 --at vdd=1.8` at typical. The ss and ff corners' own points are among the crossings. Each run takes about 1.5 CPU s.

| Corner | temp, vdd | vref_v | vref_error_pct | supply_ua | startup_us |
|---|---|---|---|---|---|
| tt_027C_1v80 | -40 C, 1.71 V | 1.2360 | -0.13 | 28.1 | 0.57 |
| tt_027C_1v80 | -40 C, 1.89 V | 1.2364 | -0.09 | 28.8 | 0.57 |
| tt_027C_1v80 | 125 C, 1.71 V | 1.2339 | -0.29 | 35.8 | 0.32 |
| tt_027C_1v80 | 125 C, 1.89 V | 1.2349 | -0.21 | 36.3 | 0.75 |
| ss_125C_1v71 | -40 C, 1.71 V | 1.2361 | -0.11 | 25.1 | 0.59 |
| ss_125C_1v71 | -40 C, 1.89 V | 1.2366 | -0.07 | 25.8 | 0.65 |
| ss_125C_1v71 | 125 C, 1.71 V | 1.2393 | 0.15 | 32.1 | 0.32 |
| ss_125C_1v71 | 125 C, 1.89 V | 1.2403 | 0.22 | 32.6 | 1.01 |
| ff_n40C_1v89 | -40 C, 1.71 V | 1.2357 | -0.15 | 32.4 | 0.49 |
| ff_n40C_1v89 | -40 C, 1.89 V | 1.2361 | -0.11 | 33.2 | 0.50 |
| ff_n40C_1v89 | 125 C, 1.71 V | 1.2206 | -1.37 | 40.6 | 0.74 |
| ff_n40C_1v89 | 125 C, 1.89 V | 1.2217 | -1.27 | 41.2 | 0.79 |
| tt_027C_1v80 | 27 C, 1.8 V | 1.2425 | 0.40 | 32.1 | 0.67 |

The curve peaks near 27 C (0.4 % above the nominal) and the widest spread, -1.37 %, is at ff and 125 C. We have not traced that last offset to a device.

### LDO

From one `signoff sim -j 2 signoff/deltank.toml dco_ldo`, which makes the bench's 15 runs as the sign-off run does, on a machine shared with other runs (load average 6 to 10 on 8 cores). CPU time is the bench's own and grows with that load.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| rail_v (DCO load) | 1.3481 | 1.3450 | 1.3419 |
| rail_full_v (DCO and 2.5 mA) | 1.3458 | 1.3426 | 1.3396 |
| rail_oscillating_v (operating point at the oscillating current) | 1.3456 | 1.3432 | 1.3394 |
| rail_ripple_mean_v (oscillating DCO, rippled run) | 1.3450 | 1.3428 | 1.3391 |
| rail_error_pct (worst of the four) | -0.37 | -0.55 | -0.81 |
| DCO current at its operating point, mA | 3.97 | 4.49 | 3.68 |
| DCO mean current oscillating, mA | 6.68 | 6.10 | 6.83 |
| psrr_0p1mhz_db | 29.7 | 25.1 | 33.2 |
| psrr_1mhz_db | 24.7 | 21.7 | 26.4 |
| psrr_10mhz_db | 24.4 | 21.5 | 26.0 |
| psrr_50mhz_db | 24.6 | 24.9 | 25.6 |
| psrr_50mhz_tran_db | 24.5 | 25.0 | 25.4 |
| dropout_v | 0.143 | 0.141 | 0.129 |
| startup_us (to 1 %, no load) | 2.60 | 2.78 | 2.00 |
| startup_overshoot_v | 0.000 | 0.000 | 0.000 |
| step_load_ma | 11.6 | 9.7 | 13.8 |
| step_undershoot_v | 0.201 | 0.259 | 0.175 |
| step_settle_ns | 2594 | 3860 | 1807 |
| release_settle_ns | 2144 | 3614 | 1517 |
| device_max_v | 1.810 | 1.749 | 1.899 |
| ldo_power_mw | 0.287 | 0.214 | 0.356 |
| CPU s | 231 | 246 | 211 |

With the AC analysis at the oscillating current, the rippled run agrees with it within 0.2 dB at 50 MHz and its mean rail with the operating point within 0.6 mV.

The load step is the worst case for the rail capacitor. A kit buffer switches about 10 mA in about 100 ps, and the rail falls by 0.18 to 0.26 V before the loop takes over. It then recovers with one overshoot of 16 to 26 mV (1 to 2 %) and no ringing, and settles in 1.8 to 3.9 us, set by the slew of the compensation capacitor and the PI zero. When the load is released the rail rises by 0.11 to 0.15 V and comes back the same way. The largest device voltage is the |Vds| of a device that sits across the whole supply (the follower, or an input device while the rail is low), so it follows vdd.

The LDO reaches 1 % of its level 2.0 to 2.8 us after en (the bandgap takes 0.3 to 1.0 us of that). The sequencer's start step in the plan is 1.0 us, so it must grow to about 4 us.

The twelve crossings of the ldo_rail row, from the same run:

| Crossing | rail_v | rail_full_v | rail_oscillating_v | dco_extra_ma | rail_error_pct | psrr 0.1 / 1 / 10 / 50 MHz, dB | dropout_v | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80, -40 C, 1.71 V | 1.3365 | 1.3341 | 1.3329 | 3.95 | -1.27 | 28.6 / 23.7 / 23.4 / 22.1 | 0.200 | 89 |
| tt_027C_1v80, -40 C, 1.89 V | 1.3382 | 1.3361 | 1.3351 | 3.89 | -1.10 | 31.6 / 26.5 / 26.1 / 23.8 | 0.203 | 97 |
| tt_027C_1v80, 125 C, 1.71 V | 1.3425 | 1.3398 | 1.3410 | 1.21 | -0.76 | 25.6 / 21.0 / 21.0 / 25.1 | 0.123 | 97 |
| tt_027C_1v80, 125 C, 1.89 V | 1.3448 | 1.3422 | 1.3435 | 1.08 | -0.58 | 29.4 / 24.6 / 24.4 / 27.3 | 0.126 | 108 |
| ss_125C_1v71, -40 C, 1.71 V | 1.3315 | 1.3281 | 1.3240 | 4.09 | -1.92 | 16.0 / 14.6 / 14.6 / 18.3 | 0.328 | 95 |
| ss_125C_1v71, -40 C, 1.89 V | 1.3340 | 1.3320 | 1.3306 | 4.10 | -1.44 | 29.9 / 26.0 / 25.6 / 22.3 | 0.328 | 121 |
| ss_125C_1v71, 125 C, 1.71 V | 1.3450 | 1.3426 | 1.3432 | 1.61 | -0.55 | 25.1 / 21.7 / 21.5 / 24.9 | 0.141 | 101 |
| ss_125C_1v71, 125 C, 1.89 V | 1.3471 | 1.3450 | 1.3455 | 1.57 | -0.37 | 28.8 / 25.1 / 24.8 / 26.7 | 0.144 | 106 |
| ff_n40C_1v89, -40 C, 1.71 V | 1.3404 | 1.3379 | 1.3376 | 3.25 | -0.92 | 30.7 / 24.1 / 23.7 / 23.8 | 0.126 | 121 |
| ff_n40C_1v89, -40 C, 1.89 V | 1.3419 | 1.3396 | 1.3394 | 3.16 | -0.78 | 33.2 / 26.4 / 26.0 / 25.6 | 0.129 | 91 |
| ff_n40C_1v89, 125 C, 1.71 V | 1.3320 | 1.3280 | 1.3320 | -0.03 | -1.63 | 25.8 / 19.9 / 20.1 / 26.2 | 0.129 | 62 |
| ff_n40C_1v89, 125 C, 1.89 V | 1.3352 | 1.3311 | 1.3352 | -0.23 | -1.40 | 29.3 / 23.2 / 23.3 / 28.7 | 0.133 | 74 |

The whole bench took 30.8 CPU minutes over its 15 runs in that run, of which 19.4 in the crossings. At ff and 125 C the oscillating DCO draws no more than at its operating point, so the preset deck adds no load there.

We checked the crossing method at ss, -40 C and 1.71 V, the worst crossing, against the transient of the bench as it was before (`signoff sim signoff/deltank.toml dco_ldo --corner ss_125C_1v71 --at temp=-40 --at vdd=1.71`, 168 CPU s). That bench read -3.78 % (the rippled run's mean, 1.2990 V) and 26.9 / 23.3 / 23.5 / 27.1 dB, where the crossing now reads -1.92 % (1.3240 V at the oscillating current) and 16.0 / 14.6 / 14.6 / 18.3 dB. The difference is the old start run's error (see the design failures). With the corrected start, the corner decks at that crossing (its header and netlist, run outside signoff and without signoff's ngspice start-up file, so 0.6 mV apart from the table) gave a rippled mean of 1.3227 V against 1.3234 V at the operating point, and 17.96 dB in the transient against 17.97 dB from AC, so the operating point at the oscillating current stands for the transient within 0.1 % of the rail.

At ff, 125 C and 1.71 V the rejection at 1 MHz is 19.9 dB, and at ss, -40 C and 1.71 V it is 14.6 dB at 1 and 10 MHz. The rejection rows ask for the corners only, so these crossings are not judged, but they miss the specification's intent. The DC sweep at full load gives 0.33 V of dropout at ss and -40 C.


## Design failures

- **Amplifier polarity in the bandgap.** The first netlist put node_a on the mirror side of the pair, which made the loop positive through the R1 branch (its tap moves more with vref than the diode branch does), and vref sat at 1.59 V. We swapped the inputs.
- **Long pfet threshold.** At L = 2 um pfet_01v8 has a threshold of 1.03 to 1.13 V (tt to ss at -40 C). The bandgap's mirror then left the pair 0.1 V across it and the output device at its limit. We moved the mirrors, the output device and every LDO pfet in the signal path to pfet_01v8_lvt.
- **Gate pole on the compensation resistor.** With the error amplifier driving the pass gate directly, the gate's 2 to 5 pF and the series resistor formed a pole near 15 to 20 MHz, the phase margin at 10 mA fell to 25 degrees, and rejection dipped to 8 dB near 20 MHz. A source follower now drives the gate.
- **Pass device near triode.** With 0.45 V across it the pass device has gm/gds of only about 13, so with 400 pF the rejection at 7 mA stayed between 13 and 16 dB from 1 to 20 MHz. A larger device would add gate capacitance faster than it gains output resistance. We raised the rail capacitor to 800 pF and the amplifier's flat gain to match.
- **Transient check on a slewing loop.** The oscillating DCO draws more than at its operating point, and the LDO needs about 1 us to follow because its amplifier slews the 34 pF capacitor through the 30k resistor. The first ripple run measured the rail while it was still 65 mV low and read 16 dB against 23 dB from AC. The bench now finds the oscillating current first and starts the rippled run from the LDO's state at that load.
- **Overshoot at enable.** At ff and -40 C the rail reached 1.55 V 0.14 us after en, because the amplifier's full tail current through the 30k resistor dropped ctrl by 0.75 V at once. A 3.2 pF capacitor on the reference tap ramps the reference over 0.2 us, and the rail now rises without overshoot.
- **No-load rail at ff and 125 C (open).** There the lvt pass device's threshold is about 0.04 V, so with its gate at vdd it still conducts more than the 60 uA of the divider, and with no load at 1.89 V the rail rises to 1.86 V. With the DCO as load (at least 3.6 mA) the rail holds. A longer pass device, or a bleeder whose current tracks the pass device's leakage, is the fix. The first bleeder tried (an nfet on a divider tap) was too weak.
- **Gate drive at ss and -40 C (open).** There the lvt threshold is about 0.65 V, and the lowest pass gate that the amplifier and follower can reach (the amplifier's floor near 0.28 V plus the follower's 0.63 V) leaves the pass device little drive at 1.71 V. With the oscillating DCO's 6.9 mA the rail holds at -1.9 %, but the loop has little gain left and the rejection at 1.71 V falls to 14.6 dB at 1 and 10 MHz (26 dB at 1.89 V). A wider pass device, or a follower that does not shift the gate up, is the fix.
- **Start run from a discharged pass device.** The start run used to begin from the operating point that `.ic` on the tank alone gave, in which the pass device carried almost nothing. At ss, -40 C and 1.71 V the rail then fell to 1.02 V within 60 ns while the LDO slewed, the supply current was still rising, and the bench read the DCO's oscillating current as 3.1 mA against 6.9 mA. The preset load was set from that figure, so the rippled run began with a 3.8 mA load step and its 100 ns mean (1.299 V, the -3.78 % once reported for that crossing) was the step's droop rather than the regulated rail. The start run now begins from the LDO's operating state and checks that the rail has settled.
