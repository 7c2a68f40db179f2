# Bandgap and DCO regulator

The DCO, its bank drivers and the CML stages of dco_buffer run from vdd_dco, a 1.35 V rail made inside the IP by `dco_ldo` and referred to `bandgap`. The shared 1.8 V supply then reaches the tank only through the regulator's rejection, and the rail holds its level over temperature, where a reference made from the beta multiplier's current could not (the design review, R29). Both blocks are hand-written ngspice subcircuits on kit devices, with junction areas on every MOSFET and wire loads scaled by `wire_scale`.

| Port | Block | Direction | Use |
|---|---|---|---|
| en | both | input | bias_en from the logic, high to run. Low turns the block off, with vref and the pass device held off |
| vref | bandgap | output | 1.2375 V, to the LDO's error amplifier and the core's amplitude reference (gates and a large resistor only) |
| vref | dco_ldo | input | the bandgap's output |
| vdd_dco | dco_ldo | output | 1.35 V rail, 0 to 10 mA |
| rail_good | dco_ldo | output | high once the rail has passed 94 to 95 % of 1.35 V, low below 91.7 % and while en is low. A kit nor2 on vdd drives it, for the sequencer |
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

Like any self-referred core, this one can also rest with no current. A start-up node (start), pulled up by about 1.4 uA and pulled down by an nfet on vref, turns on a weak nfet (0.42/16 um) on drive while vref is low, which turns the output device on. The sense nfet has the pair's length and a 140k resistor under its source, so start falls only once vref passes 0.77 to 1.0 V (from -40 to 125 C and 1.71 to 1.89 V at the three corners), where the amplifier already pushes 90 uA or more into vref. Two kit inverters square start, so the kick is fully off at the reference level. When en is low the output device is parked off, vref is pulled to ground, the tail is opened and the start-up is held off.

A DC sweep with vref forced from 0 to 1.4 V, at every corner at -40 and 125 C and 1.71 and 1.89 V, finds the net current into vref positive everywhere below the reference level, so the core has no resting state other than the reference level and zero. Supply ramps from zero in 1, 10 and 100 us at -40 and 125 C and 1.71 and 1.89 V at each corner, with en following the supply, all reach the reference level (design decks, schematic).

## LDO

The LDO is a PMOS-pass regulator with about 800 pF of kit capacitance on the rail. Its loop has four parts.

- The error amplifier is an lvt nfet pair with an lvt pfet mirror (25 uA from a tail resistor). It compares 2/3 of vref with 11/18 of the rail, both 0.825 V. That level keeps the tail out of triode at -40 C and lets the amplifier's output fall low enough for dropout at 125 C. The feedback divider is 18 identical res_high_po_1p41 units (7 above the tap, 11 below), so the ratio does not move with the resistor corner. Its 60 uA is the least load at typical, and a leakage bleeder adds to it when hot.
- The amplifier's output (ctrl) is integrated on an 8.5 pF MIM capacitor to vdd through a 30k resistor. This is a PI controller with its zero near 0.6 MHz. Above the zero the amplifier has a flat gain, and the rail capacitor sets the loop's crossover. The network returns to vdd, so the pass gate follows vdd at high frequency, which is what the rejection above the loop's bandwidth depends on. The zero sits close to the crossover with no load because the start settles with its time constant (see the design failures).
- A pfet source follower (150 uA, biased from a tap of vref so that it does not move with vdd) drives the pass gate. Without it the 5 pF gate would form a pole near 1 MHz with the 30k resistor.
- The pass device is pfet_01v8_lvt, 1,200/0.35 um in two halves (the kit's bins stop at 1,010 um). lvt is needed because a regular pfet's threshold reaches 1.1 V at ss and -40 C, which a 1.71 V supply cannot drive with 0.36 V left across the device.

The rail capacitor is 48 nfet_01v8 gate capacitors of 200/10 um (20 fingers), about 800 pF. We use MOS capacitors because they hold about four times the capacitance of MIM for the area, and the rail sits at 1.35 V, far above threshold, so they are in strong inversion and nearly linear. The fingers keep their channel resistance near 1 ohm in all. 800 pF is more than the 100 pF floor because the pass device works close to triode at 0.45 V across it (gm/gds of about 13 at 7 mA), so above the loop's bandwidth the rejection is set by gds against the capacitor's impedance.

Compensation was chosen from loop-gain runs with the loop broken at the amplifier's input (a 1 GH inductor and a 1 F capacitor, in a design deck outside the benches), with kit resistors as the load. On the final netlist (schematic, each corner's own temperature and vdd) they gave the crossover and phase margin below.

| Load | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| none (divider only) | 0.84 MHz, 59 degrees | 0.71 MHz, 65 degrees | 1.12 MHz, 59 degrees |
| 3 mA | 16.8 MHz, 72 degrees | 11.9 MHz, 75 degrees | 22.4 MHz, 71 degrees |
| 10 mA | 31.6 MHz, 50 degrees | 22.4 MHz, 57 degrees | 42.2 MHz, 46 degrees |

The DC loop gain is 37 to 48 dB.

With no load the crossover is low because the pass device's gm is small, and the zero lies just below it. With load the crossover rises with gm, and the phase is then set by the follower's pole and the amplifier's mirror.

### Start

The start is paced by the reference tap, which reaches the amplifier as a 0.2 us ramp through a 3.2 pF MIM capacitor on the tap's 63k. The amplifier's tail is a resistor, so it has no current until the tap passes about 0.4 V, and it cannot then pull ctrl far below the compensation node (ctrl drops at most 0.75 V across the 30k resistor). Three measures make the rail follow that ramp.

- While the block waits, ctrl and the compensation capacitor are parked at the level that passes about 1 mA. A diode stack copies the pass device (1/30, 40/0.35 um) and the follower (1.35/0.35 um) at their working current density, with 5 uA from a 170k resistor. Before this, the capacitor (then 34 pF) sat at vdd and the amplifier had to slew it about 1 V down at 0.74 V/us before the pass device conducted at all.
- The pass gate is released (run) only once the follower has its bias. The follower's bias now comes from the unfiltered 2/3 tap of vref (cmp_ref), and a copy of it against a 280k resistor (bias_ok) passes a kit inverter's threshold at about 3 uA. A follower with no current lets the gate fall to ctrl, and the pass device then slams the rail to vdd in a few ns.
- ctrl stays connected to the parked level for about 20 ns after release (late, a 94k and 0.2 pF delay through two kit inverters). The gate falls by 0.4 to 0.9 V at release, and through the follower's gate capacitance that fall pulled ctrl 0.37 V below its parked level and gave an 18 mA burst.

| Signal | High when | Drives |
|---|---|---|
| run | en high and bias_ok high | releases the pass gate (xmoff_gate) and the follower's drain switch, enables the comparator's output |
| late | run, delayed about 20 ns | ends the parking (hold switches and diode stack) |
| rail_good | run high and the comparator reads the rail above its threshold | the sequencer |

### Leakage bleeder

Hot and fast, the lvt pass device's threshold is close to zero, and the amplifier cannot lift the pass gate closer than about 80 mV to vdd (the mirror needs about 4 Vt across it, and the follower's shift is only 50 mV there). The pass device then conducts up to 1 mA with no load, against the divider's 60 uA, and with no load the rail rose to 1.44 to 1.47 V at ff and 125 C and 1.39 V at tt, 125 C and 1.89 V. A fixed load for that current would cost more than the LDO's own power. One finger of the pass device (20/0.35 um), held off, feeds a 1:150 nfet mirror (1/1 um and 150/1 um) on the rail. With 1.3 to 1.5 V across it the finger leaks about 2.5 times the pass device's own share, so the mirror sinks about 2.5 times the pass device's leakage at zero gate drive, which exceeds what it conducts with the gate 80 mV below vdd. It sinks about 1.2 mA at ff and 125 C, 0.25 mA at tt and 125 C, and nothing measurable at 27 C and below (design decks, operating point with no load), so the LDO draws up to 2.7 mW at that fast and hot crossing. It also holds the rail near ground while en is low.

### Rail comparator

The comparator compares div6 (12/18 of the rail) with an unfiltered 2/3 tap of vref (cmp_ref, its own three 94k units). The balance point is 91.7 % of 1.35 V. The lvt nfet pair runs at 3 to 5 uA from a resistor tail in weak inversion. Its pfet mirror has a third device that a pfet switch adds to the pull-up while rail_good is low, so the rising threshold sits n Vt ln 2 higher at the tap (by calculation about 94 % at -40 C, 94.4 % at 27 C and 95.4 % at 125 C) and the falling one at 91.7 %. The lowest regulated rail measured is 96.9 % (ff, 125 C, 1.71 V, with the DCO at its operating point), about 1.5 % above the rising threshold there.

The tap is unfiltered on purpose. The rail follows the filtered reference tap, which lags vref by 0.2 us, so while the reference is still rising the rail stays below the level at which the comparator trips. A kit nor2 on vdd (run_b, cmp_out) makes rail_good, so it is a full-swing vdd signal and is low whenever the block is held or en is low.

| Budget (typical) | Figure |
|---|---|
| LDO own power (no load, divider included) | 0.307 mW |
| bandgap power | 0.065 mW |
| total, against 0.5 mW | about 0.37 mW |

## Benches

`benches/bandgap.sp` enables the bandgap at 2 us through a kit buffer with a 200 ps edge and runs 40 us. It loads vref with the LDO (on its own supply source, so that the current is the bandgap's) and a 470k res_high_po standing for the core's amplitude reference divider. vref_v and the supply current are the means over the last 2 us. startup_us is the time from en until vref stays within 1 % of that level.

`benches/dco_ldo.py` runs the bandgap and the LDO with the present `dco` on vdd_dco as load, biased from bias_gen on vdd, with its codes at mid range (coarse 32, fine lines 0 to 31 on) from a kit tie cell (conb_1) on vdd, as the logic drives them. The bandgap, bias_gen and the enable buffer have their own source at the corner's vdd, so that the dropout sweep moves the LDO's supply alone. No deck sets a node of the bandgap before its operating point.

The DCO's operating point has its amplitude loop open, so there it draws its tail current up to the core's ceiling (8.0 mA at typical), about four times what it draws oscillating (2.06 mA). The running current is what the rail, rejection and dropout figures use, and kit resistors drawing it stand for the DCO wherever a DC or AC analysis needs it. The decks run in this order.

| Deck | What it gives |
|---|---|
| idle | the LDO with no load: rail_idle_v and the LDO's own current (ldo_own_ma) |
| step | no load, en at 1 us (startup_us, startup_overshoot_v), then six kit resistors switched on at 20 us by a kit nfet (100/0.15 um) driven by a buf_4, and off at 40 us (step_settle_ns, step_undershoot_v, release_settle_ns, step_load_ma). Settling is to 1 % of the rail, so ringing counts |
| guess | res_high_po_1p41 units drawing 2.2 mA, near the DCO's running current at every corner: the LDO's state that starts the oscillation deck |
| oscillation | first the DCO's operating point, since `.ic` sets only the transient's start: rail_v and dco_load_ma (the supply current less the LDO's own). Then the DCO started with a 0.1 V split on the tank and its amplitude loop preset (`benches/dco_loads.py`), from the LDO's state in the guess deck, run for 100 ns at a 25 ps step: dco_oscillating_ma. At a corner 10 mV at 50 MHz follows on vdd for four periods: psrr_50mhz_tran_db and rail_ripple_mean_v |
| start_load | en at 1 us through the kit buffer, with res_high_po_1p41 units drawing dco_load_ma (start_load_ma, rescaled until it is within 2 %), run to 5 us: rail_good_load_us (en to rail_good), rail_at_good_v (the rail then), start_settle_us (until the rail stays within 1 % of its level at 5 us) |
| start_idle | the same with no load: rail_good_idle_us, rail_at_good_idle_v. rail_good_us is the worse of the two starts and start_peak_v the highest rail in either |
| preset | res_high_po_1p41 units in parallel (at most 2 mA each) drawing dco_oscillating_ma (rescaled until it is within 2 %): the psrr rows from an AC analysis, rail_oscillating_v and ac_load_ma |
| full | the same units and a res_high_po_1p41 drawing the dco_buffer's 2.5 mA: rail_full_v, then a DC sweep of vdd from 1.89 V down for dropout_v (vdd less the rail where the rail first falls 1 % below its level at 1.89 V) |

The start decks load the rail with the DCO's current at its operating point, because the DCO draws that until it oscillates. A kit inverter on vdd stands for the logic's input on rail_good, and the bench fails when rail_good is high before en or never rises. A corner's own run makes every deck, and when a later deck fails it prints the figures that it has before it fails. A run at one of the ldo_rail row's twelve temperature and supply crossings makes the idle, guess, oscillation (without the ripple), preset and full decks, since that row asks for the rail alone, and each such run measures its own oscillating current. The bench tells the two kinds apart by its run folder: signoff names a corner's own run after the corner (`SIGNOFF_CORNER`), and a crossing's after the corner with its temp and vdd, even where those equal the corner's own (ss at 125 C and 1.71 V, ff at -40 C and 1.89 V). Nothing else in a run's environment tells them apart.

dco_oscillating_ma is the mean supply current from 80 to 100 ns of the oscillation deck, less the current that charges the rail capacitor (800 pF times the rail's least-squares slope over that window) and the LDO's own current. The bench fails the run when the current differs by more than 1 % between the halves of the window (the amplitude loop or the rail has not settled) or when the capacitor's share exceeds 10 %. The rail stays within about 2 % of its level, and at 27 C and below the current settles within about 30 ns of the start (50 ns at ss, -40 C and 1.71 V). At 125 C the amplitude preset lies further from the loop's level, the current overshoots to about 3.6 mA at 15 ns and falls back with a time constant near 16 ns (tt, 125 C, 1.71 V), and that sets the run's 100 ns. The guess deck replaces a 100 ns estimate run, because a run from the LDO's state at the DCO's operating current leaves the rail high once the current falls, and it recovers over microseconds (see the design failures). We checked the short run once against the 200 ns run that it replaced, as crossing runs at 27 C and 1.8 V on the netlist of the tt_027C_1v80 run above, outside signoff. The oscillating current is 2.0728 mA against 2.0737 mA (-0.04 %), every rail within 0.1 mV and every rejection point within 0.01 dB, in 48 CPU s against 167 (build/work-speed/x4/tt_x and build/work-speed/x0b/tt_x). The operating point in the oscillation deck reads the same 8.2318 mA as the separate operating deck did there, while the `signoff sim` run of the same deck and netlist reads 8.0002 mA and 2.0627 mA oscillating. We have not found the cause of that difference. rail_ripple_mean_v is taken while the rail still moves slowly, so it is printed and not judged.

rail_error_pct is the worst error against 1.35 V of the rail with no load, with the DCO at its operating point, at the oscillating DCO's mean current and at full load. device_max_v is the largest |Vgs|, |Vgd| or |Vds| of any MOSFET inside dco_ldo, read from the netlist, at the operating point and over the oscillation, step and start runs. ldo_power_mw is the LDO's own current with no load times vdd.

## Results

Schematic, from `signoff sim` with the corner's passive corner and wire_scale, on a machine shared with other runs (load average 6 to 9 on 8 cores). CPU time is the bench's own and grows with that load.

### Bandgap

`signoff sim -j 1 signoff/deltank.toml bandgap --corner NAME` at each corner, which runs the four temperature and supply crossings of the bandgap_vref row, and with `--at temp=27 --at vdd=1.8` at typical (runs in `build/work-ldo2-bandgap-NAME`). The ss and ff corners' own points are among the crossings. Each run takes about 1.5 CPU s.

| Corner | temp, vdd | vref_v | vref_error_pct | supply_ua | startup_us |
|---|---|---|---|---|---|
| tt_027C_1v80 | -40 C, 1.71 V | 1.2327 | -0.39 | 32.2 | 0.61 |
| tt_027C_1v80 | -40 C, 1.89 V | 1.2333 | -0.34 | 32.9 | 0.62 |
| tt_027C_1v80 | 125 C, 1.71 V | 1.2296 | -0.64 | 39.4 | 0.63 |
| tt_027C_1v80 | 125 C, 1.89 V | 1.2307 | -0.55 | 40.0 | 0.70 |
| ss_125C_1v71 | -40 C, 1.71 V | 1.2330 | -0.36 | 28.8 | 0.77 |
| ss_125C_1v71 | -40 C, 1.89 V | 1.2337 | -0.31 | 29.5 | 0.77 |
| ss_125C_1v71 | 125 C, 1.71 V | 1.2356 | -0.15 | 35.5 | 0.80 |
| ss_125C_1v71 | 125 C, 1.89 V | 1.2366 | -0.07 | 35.9 | 0.37 |
| ff_n40C_1v89 | -40 C, 1.71 V | 1.2322 | -0.43 | 37.0 | 0.54 |
| ff_n40C_1v89 | -40 C, 1.89 V | 1.2327 | -0.38 | 37.8 | 0.54 |
| ff_n40C_1v89 | 125 C, 1.71 V | 1.2150 | -1.82 | 44.6 | 0.62 |
| ff_n40C_1v89 | 125 C, 1.89 V | 1.2162 | -1.72 | 45.2 | 0.82 |
| tt_027C_1v80 | 27 C, 1.8 V | 1.2391 | 0.13 | 36.1 | 0.75 |

The curve peaks near 27 C (0.13 % above the nominal) and the widest spread, -1.82 %, is at ff and 125 C. We have not traced that last offset to a device. These levels are 3 to 4 mV lower than with the LDO before its start was reworked, whose comparator tap and follower bias now load vref with about 4 uA more. The previous start-up gives the same level in the same deck at -40 C, so the shift is the load's and not the start-up's.

### LDO

From `signoff sim -j 1 signoff/deltank.toml dco_ldo --corner NAME --out build/work-speed-dco_ldo-NAME` at each corner, which makes the corner's own run and the four crossings of the ldo_rail row, with the DCO core's tail ceiling on the rail. The corner's own run gives:

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| rail_idle_v (no load) | 1.3562 | 1.3574 | 1.3475 |
| rail_v (DCO at its operating point) | 1.3391 | 1.3366 | 1.3327 |
| rail_oscillating_v (oscillating DCO's mean current) | 1.3469 | 1.3431 | 1.3406 |
| rail_full_v (oscillating DCO and 2.5 mA) | 1.3438 | 1.3403 | 1.3374 |
| rail_error_pct (worst of the four) | -0.80 | -0.99 | -1.28 |
| dco_load_ma (DCO at its operating point) | 8.00 | 6.60 | 8.92 |
| dco_oscillating_ma | 2.06 | 2.90 | 1.66 |
| psrr_0p1mhz_db, bandgap on a clean source | 39.8 | 36.0 | 42.9 |
| psrr_1mhz_db, bandgap on a clean source | 26.9 | 24.4 | 29.2 |
| psrr_10mhz_db, bandgap on a clean source | 26.6 | 24.1 | 28.2 |
| psrr_50mhz_db, bandgap on a clean source | 33.5 | 30.9 | 35.7 |
| psrr at 0.1, 1, 10 and 50 MHz, bandgap on the rippled vdd | 19.9, 8.3, 40.1, 33.0 | 15.1, 8.8, 28.4, 30.3 | 23.9, 8.9, 35.5, 35.6 |
| psrr_50mhz_tran_db | 33.8 | 31.4 | 35.9 |
| rail_ripple_mean_v | 1.3465 | 1.3295 | 1.3446 |
| dropout_v | 0.110 | 0.117 | 0.097 |
| rail_good_us (worse start) | 0.902 | 1.524 | 0.580 |
| rail_good_idle_us | 0.745 | 1.217 | 0.489 |
| start_load_ma | 7.97 | 6.62 | 8.91 |
| start_settle_us | 1.052 | 1.742 | 0.691 |
| start_peak_v | 1.3682 | 1.3634 | 1.3601 |
| rail_at_good_v | 1.3108 | 1.3113 | 1.3030 |
| startup_us (step deck, no load) | 0.85 | 1.44 | 0.54 |
| startup_overshoot_v | 0.011 | 0.006 | 0.012 |
| step_load_ma | 11.6 | 9.7 | 13.8 |
| step_undershoot_v | 0.196 | 0.218 | 0.172 |
| step_settle_ns | 649 | 931 | 453 |
| release_settle_ns | 2329 | 2160 | 1837 |
| device_max_v | 1.854 | 1.744 | 1.921 |
| ldo_power_mw | 0.307 | 0.316 | 0.369 |
| CPU s | 103 | 115 | 144 |

Every row judged at the corners' own points is met, and so is the ldo_rail row at all twelve crossings (worst -3.13 % at ss_125C_1v71, -40 C, 1.71 V, with the DCO at its operating point). With the AC analysis at the oscillating current, the rippled transient agrees with it within 0.5 dB at 50 MHz. rail_ripple_mean_v at ss is 14 mV below rail_oscillating_v, because there the DCO's start overshoots the guess deck's 2.2 mA and the rail still recovers when the ripple begins (1.327 V from 80 to 100 ns, rising by about 0.06 mV/ns).

With the core's tail ceiling the DCO at its operating point draws 6.6 to 9.6 mA (19 to 23 mA before), within the LDO's 10 mA rating, and the rail then holds 1.3077 to 1.3391 V. That is the load of the start decks, and the start settles within 1.74 us.

The load step is the worst case for the rail capacitor. A kit buffer switches about 10 mA in about 100 ps, and the rail falls by 0.17 to 0.22 V before the loop takes over, then settles in 0.45 to 0.93 us. When the load is released the rail rises and comes back in 1.8 to 2.3 us, at the crossover of the unloaded loop. The largest device voltage is the |Vds| of a device that sits across the whole supply (an input device while the rail is low, or the follower), so it follows vdd.

The twelve crossings of the ldo_rail row, from the same runs:

| Crossing | rail_idle_v | rail_v | rail_oscillating_v | rail_full_v | dco_load_ma | dco_oscillating_ma | rail_error_pct | psrr 0.1 / 1 / 10 / 50 MHz, dB | dropout_v | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_027C_1v80, -40 C, 1.71 V | 1.3420 | 1.3263 | 1.3345 | 1.3316 | 8.82 | 1.86 | -1.75 | 38.9 / 26.9 / 26.2 / 32.4 | 0.177 | 65 |
| tt_027C_1v80, -40 C, 1.89 V | 1.3435 | 1.3290 | 1.3363 | 1.3337 | 8.86 | 1.86 | -1.56 | 41.3 / 28.7 / 28.0 / 33.7 | 0.177 | 73 |
| tt_027C_1v80, 125 C, 1.71 V | 1.3623 | 1.3337 | 1.3418 | 1.3378 | 6.57 | 2.56 | -1.21 | 36.8 / 24.3 / 24.0 / 32.1 | 0.090 | 77 |
| tt_027C_1v80, 125 C, 1.89 V | 1.3674 | 1.3362 | 1.3440 | 1.3402 | 6.71 | 2.73 | 1.29 | 38.8 / 26.4 / 25.8 / 33.0 | 0.094 | 71 |
| ss_125C_1v71, -40 C, 1.71 V | 1.3378 | 1.3077 | 1.3291 | 1.3258 | 9.40 | 2.15 | -3.13 | 34.0 / 25.1 / 24.7 / 29.9 | 0.315 | 68 |
| ss_125C_1v71, -40 C, 1.89 V | 1.3394 | 1.3240 | 1.3316 | 1.3293 | 9.63 | 2.15 | -1.92 | 39.2 / 28.0 / 27.5 / 31.5 | 0.315 | 77 |
| ss_125C_1v71, 125 C, 1.71 V | 1.3574 | 1.3366 | 1.3431 | 1.3403 | 6.60 | 2.90 | -0.99 | 36.0 / 24.4 / 24.1 / 30.9 | 0.117 | 84 |
| ss_125C_1v71, 125 C, 1.89 V | 1.3601 | 1.3391 | 1.3451 | 1.3425 | 6.74 | 3.08 | -0.81 | 38.2 / 26.4 / 26.0 / 31.6 | 0.118 | 82 |
| ff_n40C_1v89, -40 C, 1.71 V | 1.3461 | 1.3306 | 1.3390 | 1.3356 | 8.88 | 1.66 | -1.44 | 41.0 / 27.5 / 26.5 / 34.3 | 0.098 | 80 |
| ff_n40C_1v89, -40 C, 1.89 V | 1.3475 | 1.3327 | 1.3406 | 1.3374 | 8.92 | 1.66 | -1.28 | 42.9 / 29.2 / 28.2 / 35.7 | 0.097 | 81 |
| ff_n40C_1v89, 125 C, 1.71 V | 1.3687 | 1.3209 | 1.3342 | 1.3263 | 6.61 | 2.40 | -2.15 | 33.7 / 23.3 / 22.7 / 32.0 | 0.110 | 89 |
| ff_n40C_1v89, 125 C, 1.89 V | 1.3775 | 1.3241 | 1.3375 | 1.3293 | 6.76 | 2.60 | 2.04 | 35.4 / 25.5 / 24.5 / 33.2 | 0.110 | 99 |

The rejection and dropout rows ask for the corners only, so the crossings are not judged on them. Every crossing has at least 23.3 dB at 1 MHz and 22.7 dB at 10 MHz (both at ff, 125 C, 1.71 V). The dropout at ss and -40 C is 0.315 V at both supplies (see the design failures).

### CPU time

CPU s above is each run's own (`cpu_s`, its ngspice children), on a machine shared with other runs (load average 7 to 8 on 8 cores). The three corners took 394, 430 and 497 CPU s in all (tt, ss, ff, `signoff sim` with its own overhead), 22 CPU minutes for the bench, against 771 and 1,142 CPU s at tt and ff with the 200 ns oscillating run. A crossing now takes 65 to 99 s, of which the oscillating run is about 70 % (69 s of the 81 s at ff, -40 C, 1.89 V, from its files' times), and the decks without the DCO take about 1 s each apart from the dropout sweep (7 s).

## Design failures

- **Rejection read with a clean bandgap.** The bench powered the bandgap from its own clean source, so that its dropout sweep moves the regulator's supply alone, and its AC and ripple decks then left vref still. On chip the bandgap shares vdd, and its vref follows vdd at -21 dB at 100 kHz and -3.5 to -7 dB from 1 to 10 MHz, which the regulator passes to the rail. The model's fit found it with both on vdd. The AC and ripple decks now drive both sources, and the rejection falls to 8.3 to 8.9 dB at 1 MHz and 15.1 to 23.9 dB at 100 kHz (last table row, `signoff sim` runs of the dco_ldo bench at each corner), so ldo_psrr_0p1mhz and ldo_psrr_1mhz are open. The fix is in the bandgap: a supply-rejecting core or a filter between vref and the regulator's reference.

- **Amplifier polarity in the bandgap.** The first netlist put node_a on the mirror side of the pair, which made the loop positive through the R1 branch (its tap moves more with vref than the diode branch does), and vref sat at 1.59 V. We swapped the inputs.
- **Long pfet threshold.** At L = 2 um pfet_01v8 has a threshold of 1.03 to 1.13 V (tt to ss at -40 C). The bandgap's mirror then left the pair 0.1 V across it and the output device at its limit. We moved the mirrors, the output device and every LDO pfet in the signal path to pfet_01v8_lvt.
- **Gate pole on the compensation resistor.** With the error amplifier driving the pass gate directly, the gate's 2 to 5 pF and the series resistor formed a pole near 15 to 20 MHz, the phase margin at 10 mA fell to 25 degrees, and rejection dipped to 8 dB near 20 MHz. A source follower now drives the gate.
- **Pass device near triode.** With 0.45 V across it the pass device has gm/gds of only about 13, so with 400 pF the rejection at 7 mA stayed between 13 and 16 dB from 1 to 20 MHz. A larger device would add gate capacitance faster than it gains output resistance. We raised the rail capacitor to 800 pF and the amplifier's flat gain to match.
- **Transient check on a slewing loop.** The oscillating DCO draws more than at its operating point, and the LDO needs about 1 us to follow because its amplifier slews the 34 pF capacitor through the 30k resistor. The first ripple run measured the rail while it was still 65 mV low and read 16 dB against 23 dB from AC. The bench now finds the oscillating current first and starts the rippled run from the LDO's state at that load.
- **Overshoot at enable.** At ff and -40 C the rail reached 1.55 V 0.14 us after en, because the amplifier's full tail current through the 30k resistor dropped ctrl by 0.75 V at once. A 3.2 pF capacitor on the reference tap ramps the reference over 0.2 us, and the rail now rises without overshoot.
- **No-load rail when hot.** The lvt pass device's threshold is about 0.04 V at ff and 125 C, and the amplifier's mirror and the follower leave the pass gate about 80 mV below vdd at most. With no load the pass device then carried up to 1 mA, and the rail rose to 1.675 V at ff, 125 C and 1.71 V, 1.45 to 1.51 V at tt and 125 C, and 1.37 V at ss and 125 C (design decks, operating point). A nfet on a divider tap was too weak, and a fixed load for 1 mA costs three times the LDO's own power. With the leakage bleeder (one pass finger into a 1:150 mirror) the highest rail with no load is 1.377 V (+2.0 %), at ff, 125 C and 1.89 V (design decks, operating point).
- **Pass gate released with no follower current.** The first parked start released the gate at en, while the follower's bias still waited for the reference tap. The gate fell to ctrl, the pass device carried 30 to 40 mA and the rail reached vdd within 50 ns (design deck, tt). The gate is now released only once a copy of the follower's bias has passed about 3 uA, and that bias comes from an unfiltered tap of vref.
- **Release kick on ctrl.** With the bias in place, the gate's fall of 0.4 to 0.9 V at release still pulled ctrl 0.37 V below its parked level through the follower's gate capacitance, and gave an 18 mA burst that lifted the rail by 0.4 V in 10 ns (design deck, tt). ctrl is now held at the parked level for about 20 ns after release.
- **Early rail_good.** With the comparator on the filtered reference tap, rail_good rose 20 ns after en, while vref was still near 0 and the rail had jumped to vdd (design deck, tt). The comparator now uses an unfiltered tap, the rail follows the filtered one, and rail_good also waits for the release.
- **Bandgap at rest near 0.68 V.** The start-up let go once vref passed 0.65 to 0.7 V, while at -40 C the amplifier's pair conducts only from about 0.72 V. With vref forced in a DC sweep, the net current into vref in that gap was -0.76 uA at tt and -1.63 uA at ff (both 1.71 V), so the core had a stable state at 0.67 V there, and only 5 to 11 uA of margin at the other -40 C points. A transient started from that operating point stayed at 0.680 V (tt) and 0.667 V (ff) for 20 us, while supply ramps from zero in 1 to 100 us passed it (design decks, schematic). The sense nfet now has the pair's length and a 140k resistor under its source, so the kick holds until 0.77 to 1.0 V, and two kit inverters square it. A kick at full strength that long drove vref to 1.78 V at en, so the kick device is now 0.42/16 um, and vref peaks at 1.24 to 1.56 V (1.24 to 1.60 V before). The bench's `.nodeset` on vref is gone.
- **Start settling with the DCO's current.** With the PI zero at 160 kHz (34 pF and 30k), the rail approached its level with a tail of about 1 us time constant after the fast part of the start. The rail reached 1 % of its level 2.07 us after en at typical and 2.69 us at ss with the DCO's 8 to 10 mA, rail_good rose 2.40 us after en at ss, and with no load the rail peaked at 1.39 V (design decks with the new bandgap). Parking ctrl at the loaded level would make the unloaded start overshoot further. We moved the zero to 0.6 MHz (8.5 pF), which costs 19 to 21 degrees of phase margin with no load (59 to 65 degrees left) and nothing with load, and the start settles in 0.76 to 1.90 us with a highest rail of 1.368 V (results above).
- **Gate drive at ss and -40 C (open).** There the lvt threshold is about 0.65 V, and the lowest pass gate that the amplifier and follower can reach (the amplifier's floor near 0.28 V plus the follower's 0.63 V) leaves the pass device little drive at 1.71 V. With the core before its rework at its operating point (10.3 mA, amplitude loop open) the rail held only 1.300 V (-3.7 %), and the dropout at full load was 0.335 V. With its oscillating 3.1 mA the rail was at -1.7 % and the rejection 24.1 dB at 1 MHz. With the core's tail ceiling the DCO now draws 9.4 mA at its operating point there, the rail holds 1.3077 V (-3.13 %) and the dropout at full load is 0.315 V, and at the oscillating 2.15 mA the rail is at -1.55 % and the rejection 25.1 dB at 1 MHz (crossing runs above). A wider pass device, or a follower that does not shift the gate up, is the fix.
- **Start run from a discharged pass device.** The start run used to begin from the operating point that `.ic` on the tank alone gave, in which the pass device carried almost nothing. At ss, -40 C and 1.71 V the rail then fell to 1.02 V within 60 ns while the LDO slewed, the supply current was still rising, and the bench read the DCO's oscillating current as 3.1 mA against 6.9 mA. The preset load was set from that figure, so the rippled run began with a 3.8 mA load step and its 100 ns mean (1.299 V, the -3.78 % once reported for that crossing) was the step's droop rather than the regulated rail. The start run now begins from the LDO's operating state.
- **Rail recovery read as an unsettled DCO.** The 40 ns oscillating run failed its check at typical with the rail still moving by -1.3 to -1.5 mV between the halves of its window. With the core of that time the amplitude loop settled within 50 ns, and the DCO's current fell from 10.1 mA at its operating point to 2.9 mA. The LDO started from its state at 10.1 mA, so the rail rose to 1.40 V and recovered with the loop's slow tail, and that recovery moved the rail. A 300 ns run at a 20 ps step, with its current corrected for the rail capacitor's charge, measured it within the checks (10 and 20 ps steps agreed within 0.3 %). The reworked core then drew 13.4 mA at its operating point and 1.8 mA oscillating, the rail rose to 1.445 V (+7 %), and the current still moved by 1.5 to 2.5 % between the halves of the window at 300 ns, because the DCO's current follows the recovering rail. The measured run was then started from the LDO's state at an estimate of the oscillating current, and there the current moved by 1.1 % over the last 150 ns of a 300 ns run (tt, -40 C, 1.71 V). Because the DCO at its operating point draws several times its oscillating current, kit resistors at the oscillating current also stand for the DCO in the rejection and full-load decks, where the DCO with resistors added could only draw more.
- **Oscillating run too short at ss and -40 C.** At ss and -40 C the reworked core took 140 to 160 ns to build its amplitude from its operating point, against about 75 ns at typical. The 100 ns estimate then read 8.1 to 8.9 mA instead of about 2.1 mA, the measured run started from the LDO's state at that current, and at 200 ns its current still fell (by 1.51 mA between the halves of the window at 1.71 V, 0.46 mA at 1.89 V), so the bench failed those crossings. With the amplitude loop preset and the LDO started from its state at 2.2 mA, the current there settles within 50 ns (2.15 mA at both supplies), and the estimate run is gone.
- **Oscillating run too short when hot.** A 70 ns run with its window from 50 ns failed at tt and 125 C, where the current still moved by 0.051 mA (2 %) between the halves of the window at both supplies. Hot, the amplitude preset lies further from the loop's level, the current overshoots to 3.6 mA about 15 ns after the start and falls back to 2.9 mA with a time constant near 16 ns. The run is now 100 ns long, with its window from 80 ns.
