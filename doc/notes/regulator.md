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

`benches/dco_ldo.py` runs the bandgap and the LDO with the present `dco` on vdd_dco as load, biased from bias_gen on vdd, with its codes at mid range (coarse 32, fine lines 0 to 31 on) from a kit tie cell (conb_1) on vdd, as the logic drives them. The bandgap, bias_gen and the enable buffer have their own source at the corner's vdd, so that the dropout sweep moves the LDO's supply alone. It runs six decks in turn.

| Deck | What it gives |
|---|---|
| operating | rail_v and the DCO's current at its operating point |
| full | the DCO and a res_high_po_1p41 drawing the dco_buffer's 2.5 mA (full load): rail_full_v, then a DC sweep of vdd from 1.89 V down for dropout_v (vdd less the rail where the rail first falls 1 % below its level at 1.89 V) |
| step | no load, en at 1 us (startup_us, startup_overshoot_v), then six kit resistors switched on at 20 us by a kit nfet (100/0.15 um) driven by a buf_4, and off at 40 us (step_settle_ns, step_undershoot_v, release_settle_ns, step_load_ma). Settling is to 1 % of the rail, so ringing counts |
| start | the oscillating DCO for 60 ns, for its mean current (dco_oscillating_ma) |
| preset | the DCO at its operating point plus a kit resistor for the rest of its oscillating mean current: AC rejection (the psrr rows) and the LDO's state |
| ripple | 10 mV at 50 MHz on vdd from 20 ns, the oscillating DCO, starting from that state: psrr_50mhz_tran_db from a least-squares fit of the 50 MHz tone with a quadratic drift over the last four periods |

rail_error_pct is the worst of the rail with the DCO at its operating point, at full load and with the oscillating DCO (the mean over the rippled run), against 1.35 V. device_max_v is the largest |Vgs|, |Vgd| or |Vds| of any MOSFET inside dco_ldo, read from the netlist, at the operating point and over the ripple and step runs.

The oscillating DCO draws more than at its DC operating point (6.6 mA against 4.0 mA at typical), because the present core has no tail source. An AC analysis at the DC operating point therefore read the rejection at too light a load, and the first transient check disagreed with it by 3.6 to 4.4 dB. The preset deck takes the AC analysis at the oscillating mean current, and the two then agree within 0.2 dB at typical.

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

`signoff sim -j 1 signoff/deltank.toml dco_ldo --corner NAME --at temp=T --at vdd=V` at each corner's own temperature and vdd. Every row (ldo_rail, the four ldo_psrr rows, ldo_dropout, ldo_device_voltage) is met at all three. These runs were made before rail_error_pct took in the oscillating DCO's rail, so its row here is recomputed from the same runs' outputs by the bench's own code with the simulations skipped.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| rail_v (DCO load) | 1.3481 | 1.3450 | 1.3419 |
| rail_full_v (DCO and 2.5 mA) | 1.3458 | 1.3426 | 1.3396 |
| rail_ripple_mean_v (oscillating DCO) | 1.3443 | 1.3392 | 1.3401 |
| rail_error_pct (worst of the three) | -0.42 | -0.80 | -0.77 |
| DCO current at its operating point, mA | 3.97 | 4.49 | 3.68 |
| DCO mean current oscillating, mA | 6.57 | 5.93 | 6.57 |
| psrr_0p1mhz_db | 29.7 | 25.4 | 33.1 |
| psrr_1mhz_db | 24.7 | 21.9 | 26.4 |
| psrr_10mhz_db | 24.4 | 21.8 | 26.0 |
| psrr_50mhz_db | 24.7 | 25.6 | 25.3 |
| psrr_50mhz_tran_db | 24.5 | 24.9 | 25.4 |
| dropout_v | 0.143 | 0.141 | 0.129 |
| startup_us (to 1 %, no load) | 2.60 | 2.78 | 2.00 |
| startup_overshoot_v | 0.000 | 0.000 | 0.000 |
| step_load_ma | 11.6 | 9.7 | 13.8 |
| step_undershoot_v | 0.201 | 0.259 | 0.175 |
| step_settle_ns | 2594 | 3860 | 1807 |
| release_settle_ns | 2144 | 3614 | 1517 |
| device_max_v | 1.810 | 1.749 | 1.899 |
| ldo_power_mw | 0.287 | 0.214 | 0.356 |
| CPU s | 142 | 151 | 251 |

The load step is the worst case for the rail capacitor. A kit buffer switches about 10 mA in about 100 ps, and the rail falls by 0.18 to 0.26 V before the loop takes over. It then recovers with one overshoot of 16 to 26 mV (1 to 2 %) and no ringing, and settles in 1.8 to 3.9 us, set by the slew of the compensation capacitor and the PI zero. When the load is released the rail rises by 0.11 to 0.15 V and comes back the same way. The largest device voltage is the |Vds| of a device that sits across the whole supply (the follower, or an input device while the rail is low), so it follows vdd.

The LDO reaches 1 % of its level 2.0 to 2.8 us after en (the bandgap takes 0.3 to 1.0 us of that). The sequencer's start step in the plan is 1.0 us, so it must grow to about 4 us.

The ldo_rail row also asks for both temperature and both supply limits at each corner. We ran those crossings at the slow and fast corners (not at typical) with `--at temp=-40,125 --at vdd=1.71,1.89` (one run each, about 2.5 CPU minutes). These runs too predate the oscillating rail in rail_error_pct, which is recomputed here from their outputs.

| Crossing | rail_v | rail_full_v | oscillating rail | rail_error_pct | psrr 0.1 / 1 / 10 / 50 MHz, dB | 50 MHz tran, dB | dropout_v |
|---|---|---|---|---|---|---|---|
| ss_125C_1v71, -40 C, 1.71 V | 1.3315 | 1.3281 | 1.2990 | -3.78 | 26.9 / 23.3 / 23.5 / 27.1 | 18.7 | 0.328 |
| ss_125C_1v71, -40 C, 1.89 V | 1.3340 | 1.3320 | 1.3143 | -2.64 | 30.7 / 26.7 / 26.5 / 26.5 | 22.6 | 0.328 |
| ss_125C_1v71, 125 C, 1.71 V | 1.3450 | 1.3426 | 1.3392 | -0.80 | 25.4 / 21.9 / 21.8 / 25.6 | 24.9 | 0.141 |
| ss_125C_1v71, 125 C, 1.89 V | 1.3471 | 1.3450 | 1.3420 | -0.59 | 28.8 / 25.2 / 25.0 / 27.1 | 26.5 | 0.144 |
| ff_n40C_1v89, -40 C, 1.71 V | 1.3404 | 1.3379 | 1.3380 | -0.90 | 30.6 / 24.0 / 23.7 / 23.6 | 23.6 | 0.126 |
| ff_n40C_1v89, -40 C, 1.89 V | 1.3419 | 1.3396 | 1.3401 | -0.77 | 33.1 / 26.4 / 26.0 / 25.3 | 25.4 | 0.129 |
| ff_n40C_1v89, 125 C, 1.71 V | 1.3320 | 1.3280 | 1.3324 | -1.63 | 25.8 / 19.9 / 20.1 / 26.2 | 26.1 | 0.129 |
| ff_n40C_1v89, 125 C, 1.89 V | 1.3352 | 1.3311 | 1.3379 | -1.40 | 29.3 / 23.2 / 23.3 / 28.7 | 28.7 | 0.133 |

At ff, 125 C and 1.71 V the rejection at 1 MHz is 19.9 dB, 0.1 dB short. The rejection rows ask for the corners only, so this crossing is not judged, but it is a miss of the specification's intent.

At ss and -40 C the oscillating DCO draws 7 mA, the amplifier's output sits at its floor and the follower's level shift leaves the pass device too little gate drive. The rail then falls to 1.299 V (-3.8 %) at 1.71 V, the loop has no gain left, and the rippled run reads 18.7 dB where the AC analysis at the lighter operating-point load reads 27 dB. The DC sweep at full load gives 0.33 V of dropout there. These crossings meet the ldo_rail row as written but not the intent of the rejection rows (see the design failures).


## Design failures

- **Amplifier polarity in the bandgap.** The first netlist put node_a on the mirror side of the pair, which made the loop positive through the R1 branch (its tap moves more with vref than the diode branch does), and vref sat at 1.59 V. We swapped the inputs.
- **Long pfet threshold.** At L = 2 um pfet_01v8 has a threshold of 1.03 to 1.13 V (tt to ss at -40 C). The bandgap's mirror then left the pair 0.1 V across it and the output device at its limit. We moved the mirrors, the output device and every LDO pfet in the signal path to pfet_01v8_lvt.
- **Gate pole on the compensation resistor.** With the error amplifier driving the pass gate directly, the gate's 2 to 5 pF and the series resistor formed a pole near 15 to 20 MHz, the phase margin at 10 mA fell to 25 degrees, and rejection dipped to 8 dB near 20 MHz. A source follower now drives the gate.
- **Pass device near triode.** With 0.45 V across it the pass device has gm/gds of only about 13, so with 400 pF the rejection at 7 mA stayed between 13 and 16 dB from 1 to 20 MHz. A larger device would add gate capacitance faster than it gains output resistance. We raised the rail capacitor to 800 pF and the amplifier's flat gain to match.
- **Transient check on a slewing loop.** The oscillating DCO draws more than at its operating point, and the LDO needs about 1 us to follow because its amplifier slews the 34 pF capacitor through the 30k resistor. The first ripple run measured the rail while it was still 65 mV low and read 16 dB against 23 dB from AC. The bench now finds the oscillating current first and starts the rippled run from the LDO's state at that load.
- **Overshoot at enable.** At ff and -40 C the rail reached 1.55 V 0.14 us after en, because the amplifier's full tail current through the 30k resistor dropped ctrl by 0.75 V at once. A 3.2 pF capacitor on the reference tap ramps the reference over 0.2 us, and the rail now rises without overshoot.
- **No-load rail at ff and 125 C (open).** There the lvt pass device's threshold is about 0.04 V, so with its gate at vdd it still conducts more than the 60 uA of the divider, and with no load at 1.89 V the rail rises to 1.86 V. With the DCO as load (at least 3.6 mA) the rail holds. A longer pass device, or a bleeder whose current tracks the pass device's leakage, is the fix. The first bleeder tried (an nfet on a divider tap) was too weak.
- **Gate drive at ss and -40 C (open).** There the lvt threshold is about 0.65 V, and the lowest pass gate that the amplifier and follower can reach (the amplifier's floor near 0.28 V plus the follower's 0.63 V) gives the pass device only 0.8 V of drive at 1.71 V. With the oscillating DCO's 7 mA the rail sits 3.8 % low with the loop saturated. A wider pass device, or a follower that does not shift the gate up, is the fix.
