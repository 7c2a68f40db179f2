# DCO notes

## Design

The DCO is the balanced Colpitts of Chien and Lu ("40GHz Wide-Locking-Range Regenerative Frequency Divider and Low-Phase-Noise Balanced VCO in 0.18 µm CMOS", ISSCC, paper 30.4, section on the VCO and Figure 30.4.3). M1 and M2 have their drains on the tank and their sources on an Ls-Cs resonator. Cf couples each drain to the opposite gate, and the gates are biased from a diode-connected nfet through kit resistors. Every device of the DCO sits on vdd_dco (1.35 V) from `dco_ldo`, and the tank coil is centre-tapped to that rail.

The source coils return to a tail device, and an amplitude loop sets its gate. Two weak followers, AC-coupled to tank_p and tank_n and biased from a tap of vref, charge a small hold capacitor near each peak. A replica pair with its gates at a higher tap of the same divider sets the level that the peak must reach. A pfet-input error amplifier on vdd_dco compares the two and drives the tail gate, with a MIM capacitor on its output as the dominant pole. The mirror diode is never pulled down by the loop, so the gate bias stays fixed and the ff wander of the old detectors (a limit cycle through the cut-off diode) cannot recur.

Before the tank swings the detector reads no peak, and the error amplifier drives amp_out to its top. A ceiling on the tail current keeps the core within the regulator's rating there. A one-finger copy of the tail draws a hundredth of its current through a kit resistor from vdd_dco, and as the tail nears its ceiling (6.8 to 9.8 mA at the operating point over the corners) the copy's drain falls far enough to turn on an lvt pfet from amp_out to vss, which then takes the amplifier's output current. While the tank runs, the copy's drain sits 0.3 to 0.6 V above the pfet's threshold, so the pfet is off and the loop's dominant pole and gain are those of the amplifier alone.

| Port | Direction | Use |
|---|---|---|
| tank_p, tank_n | inout | tank, to dco_buffer and the divider |
| ibias | input | 100 µA from bias_gen into the gate-bias diode |
| vref | input | 1.2375 V from the bandgap, the amplitude reference (resistor divider only) |
| c0 to c5 | input | coarse code, one kit inverter of the bank on vdd_dco a bit |
| f0 to f62 | input | fine lines, one kit inverter of the bank on vdd_dco a line |
| vdd_dco | supply | 1.35 V rail |
| vss | supply | ground |

The subcircuits below the level are `dco_core tank_p tank_n src_p src_n tail ibias vref vdd_dco vss` and `dco_coils tank_p tank_n src_p src_n tail vdd_dco vss`.

| Block | Main values | Reason |
|---|---|---|
| M1, M2 | 60/0.15 µm, nf = 45 | start-up loop gain of 2.24 at the bottom code at ss_125C_1v71 (1.72 with 40 µm) |
| Cf | 400 fF MIM | about four times the gate load |
| Cs | 2.9 pF MIM a side | Ls-Cs near 2.4 GHz, 0.7 of the oscillation at the bottom of the range |
| gate bias | diode 1.35/0.15 µm on a 3.6 kΩ kit resistor, 2.3 kΩ to each gate | lifts the gates about 0.36 V so that the sources leave the tail some drain voltage |
| tail | nfet 600/0.25 µm, no capacitor on its drain | the bottom code at ss with amp_out near 0.75 V, well under the amplifier's ceiling near 0.95 V |
| tail ceiling | nfet 6/0.25 µm (one tail finger) with 15 kΩ of res_high_po_0p35 from vdd_dco, pfet_01v8_lvt 10/0.5 µm from amp_out to vss in its own well on amp_out | tail at 6.8 to 9.8 mA at the operating point, and above the top code's need at ss |
| detector | nfet 2/0.15 µm followers, 55 fF coupling, 94 kΩ gate bias, 94 kΩ and 55 fF load | weak followers that conduct near the peaks only |
| reference | 26 units of res_high_po_0p35 (about 21 kΩ each) from vref, detector gates at 18/26 and replica gates at 24/26, replica load 115 kΩ | 0.286 V of tap difference and the replica's lighter load hold 0.43 to 0.46 V a side |
| error amplifier | pfet_01v8_lvt pair 8/0.5 µm, nfet mirror 2/0.5 µm, 8.5 kΩ tail resistor from vdd_dco, 3.2 pF on amp_out | input pair saturated at ss, dominant pole 0.39 to 0.49 MHz, DC gain 8.4 to 12.8 |
| fixed capacitor | 16.55 × 16.55 µm MIM from each side to vss (0.56 pF a side) | 37.5 % of the tank at the bottom code at typical, and a low common-mode impedance at 2f |
| dco_coils | tank 2 × 1.48 nH, source coils 1.5 nH to the tail, Q = 10 at 3.84 GHz | |
| dco_coarse_bank | 63 identical unit cells (two 2.25 µm MIM plates, two 1.5/0.15 µm switches, 0.5 fF of wire a side), bit k of 2^k cells; a kit inverter on vdd_dco makes each bit's inverted line, a second one sized to the bit (inv_1 for bit 0 up to inv_16 for bits 4 and 5) drives the switch gates, and the off bottom plates return to the rail through about 480 kΩ a cell on every bit: 15, 30 and 60 kΩ a side on bits 5, 4 and 3 (each from its own kit inverter) and 120, 240 and 480 kΩ on the inverted line on bits 2, 1 and 0, each starting at the plate with a short res_xhigh_po_0p35 segment on bits 0 to 3; in each cell two 0.42/0.15 µm pull-downs gated by the switch line | identical cells and equal shares of bias resistance keep the bits binary; the plates refill with an RC near 5 ns; an off bit's plates rest at the rail, so no junction forward-biases at full swing |
| dco_fine_bank | 63 units of two 0.42/0.15 µm nfet capacitors, each line driven by a kit inverter on vdd_dco | the line sits at vss (unit on) or vdd_dco, so neither level follows vdd |

We sized the tank from the ends of the range first. The bank switches about 0.55 pF a side in 63 coarse units of about 8.5 fF, and a fine unit of about 0.32 fF a side gives a fine range of about 2.4 coarse steps. Both steps scale as f³, so the ratio holds across the band. The tank coil was then raised from 1.25 to 1.48 nH a side and the fixed capacitor cut to match, which brings the fixed MIM from about 45 % of the tank at the bottom code to 37.5 %, under the 40 % of the plan. The bank's share grows, so the range widens and the fine step grows with the inductance (about 18 %). The larger coil also raises the tank's parallel resistance, so the loop needs less tail current for the same swing.

In design decks of the whole chain (bandgap, LDO, bias_gen, DCO, dco_buffer and divider, single codes, T_DCO/50, `build/work-dco2/`), the ends of the range are:

| Corner | Coarse 63, fine 63 | Coarse 0, fine 0 |
|---|---|---|
| tt_027C_1v80 | 3391 MHz | 4246 MHz |
| ss_125C_1v71 | 3179 MHz | 4009 MHz |
| ff_n40C_1v89 | 3645 MHz | 4494 MHz |

### Amplitude loop

The detector reads the single-sided peak of each tank node above its mean, while the amplitude row is half the peak-to-peak of a side. A balanced tank carries its second harmonic in common mode, which lowers the peak and deepens the trough by the same amount, so the detector read the swing low by that harmonic. With the fixed capacitor across the tank, the common mode of each side saw only its coil and about 150 fF near 2f, and the harmonic grew towards the top of the range (about 65 mV at coarse 0 and 33 mV at coarse 63 at typical). The fixed capacitor now goes from each side to vss, which gives the same differential capacitance and puts about 0.6 pF on each side's common mode. The end codes then settle within about 12 to 27 mV of each other at every corner in design decks, against 48 mV before.

The loop's gain changes about tenfold over the codes and corners. At the top code at ff_n40C_1v89 the tail carries only 1.3 mA near weak inversion, and the tank's parallel resistance is highest, so that corner sets the stability. With 0.85 pF on amp_out the envelope rang near 170 MHz there and never settled. With the tail gate held by a fixed source in the same deck the envelope settled within a few cycles, so the ringing came from the loop. With 3.2 pF on amp_out every corner settles without overshoot. The slow end is the bottom code at ss_125C_1v71, where the loop settles with a time constant near 22 ns.

| Figure (design decks, final core) | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Error amplifier DC gain, dominant pole, unity-gain frequency (AC deck with the operating point of the end code) | 21.6 dB, 0.39 MHz, 4.6 MHz | 18.5 dB, 0.39 MHz, 3.2 MHz | 22.2 dB, 0.49 MHz, 6.2 MHz |
| Step from coarse 63, fine 63 to coarse 0, fine 0, where the tail current needed falls by half | monotonic, within 1 % after 35 ns | monotonic, 0.50 V a side 40 ns after the step and still falling | monotonic, within 1 % after 20 ns |
| Start-up loop gain at coarse 63, fine 63 (AC admittance of the core against the rest of the tank at the operating point, amp_out at its ceiling) | not run | 2.24 | not run |

The tail ceiling was sized in design decks of the whole chain (bandgap, LDO, bias_gen, DCO, dco_buffer and divider, `benches/dco_loads.py`), with the DCO's currents read from its tail device (`build/work-dcostart/runs/`).

| Tail current (design decks, final core) | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| At the operating point, coarse 63, fine 63, no preset (`op_v1_*_63`) | 8.21 mA | 6.80 mA | 9.32 mA |
| Running, 40 ns after a start from the 0.72 V preset (`run_*`) | 2.81 mA (coarse 25, fine 32, 3456 MHz) | 2.51 mA (coarse 10, fine 32, 3842 MHz) | 2.01 mA (coarse 44, fine 32, 3852 MHz) |
| Running at coarse 63, fine 63 (`run_ss63`) | | 4.39 mA and rising, 0.448 V a side, ceiling pfet 0.72 µA (3180 MHz) | |
| Ceiling pfet while running | 15 pA | 0.7 nA | 6 fA |

At ss, -40 C and 1.71 V, the crossing where the regulator failed, the tail passes 9.84 mA at the operating point, and the deck's rail reads 1.348 V there (`op_v1_sscold_63`). The ceiling is highest when cold (9.3 and 9.8 mA at -40 C) and lowest at ss_125C_1v71, against the tank's need, which is highest when hot. At its knee the copy of the tail runs in triode (its drain near 0.2 V), and more deeply at ff, so it passes a smaller share of the tail's current there. The knee is also soft enough that at the top code at ss the pfet already takes about 1 µA of the amplifier's 30 µA while the swing is still rising.

From the operating point without a preset the tank swings 0.6 to 1.1 V a side within 4 ns and is back to 0.46 to 0.49 V a side 30 ns after the start (`v1c_tt63`, `v1c_ss63`, `fin_ff44`, the first two without the sense node's 2 fF of wire), against 0.74 V a side and a rail of 1.16 V at 40 ns without the ceiling at ss (`base_ss63`).

## Testbench

The `dco` testbench runs one transient at T_DCO/40 (6.51 ps) with every load in place. Its deck comes from `dco_with_loads` (`benches/dco_loads.py`), which the settle and loop benches share: the bandgap and dco_ldo make vdd_dco and vref from the supply node, and bias_gen, the DCO, dco_buffer and the divider sit on them as in the top level. The transient starts from the operating point, where the bandgap and the regulator are already settled, with a ±50 mV split on the tank and amp_out preset to 0.72 V. Without the preset the tail starts at its ceiling, the swing overshoots to about 1.0 V a side and takes some 30 ns to come down, and the first band ends would be read during that. ngspice runs in pipe mode with the KLU solver. The band ends are measured first (tops from band 32 down to band 63, bottoms back up to band 0, then the remaining tops), and the transient is paused there. The lock band is chosen from those figures, the coarse lines are moved to it with `alter` on a source in series with each line, and the transient resumes through fine codes 0 to 63 of that band. Coarse lines pass a kit buffer and fine lines drive the bank's own inverters, as in the top level. The bench's sources drive those inverters' inputs directly, with 40 ps edges and no source impedance, as the logic's bridges do in the loop deck. Every inverter input is static in each measuring window, so only the settling after a code change depends on that drive.

The operating point starts from a `.nodeset` that puts every off-plate bias node of the coarse bank at the rail for an off bit and at 0 V for an on one, for the deck's first code. Without it the operating point at ff_n40C_1v89 of a deck that starts at coarse 32 landed on the kit resistor's second solution (bit 0's inverted line at 3.43 V, its plates at −1.07 V).

The end codes have their own testbench, `dco_ends`, with the same deck and loads, so that the planted fault `off_plate_to_vss` reruns only that part. It starts at coarse 32, fine 32 for 60 ns, then holds coarse 0 with fine 0 and then coarse 63 with fine 63, each for 20 ns at vdd + 50 mV and then 20 ns at the corner's vdd. The supply reaches the tank only through the regulator. On each end code it reads the tank amplitude (half the peak-to-peak of each side, the larger side) and the largest |Vgs|, |Vgd| and |Vds| of every MOSFET of the DCO (node pairs taken from the netlists of the DCO's cells and of the kit inverters) over the last two periods at vdd, 40 ns after the jump to the code. The amplitude loop settles slowly after the jump, so coarse 0's amplitude depends on the code that it comes from. At coarse 0 it also prints the lowest voltage of any coarse bottom plate (`off_plate_min_v`), where every bit is off. Pushing is the change of frequency over the last 30 periods of each pair of holds, divided by 50 mV. A figure that cannot be read is left out and the testbench exits non-zero after printing the rest.

Every code is measured over the last two whole periods of its segment (five zero crossings of the differential tank voltage). The div_cml2 input loads odd and even tank cycles differently, so a window must hold an even number of periods. Each crossing is found on the cubic through the two samples on either side of it. A segment lasts 0.45 ns of settling plus 2.5 periods at the lowest frequency expected for it, and a segment with under two periods after its settling stops the testbench with an error. A band end below 3.3 GHz or a fine code below 3.78 GHz can do that.

The trapezoidal rule turns an LC tank by 2 atan(ωh/2) in a step h instead of ωh, so the simulated tank runs slow by about (ωh)²/12, which is 7.9 MHz at 3.84 GHz and T_DCO/40 (5.0 MHz at T_DCO/50). The testbench takes this out of every window. It finds the frequency whose turn, summed over the steps that ngspice took inside the window, makes the two periods that were measured. The correction is exact for a linear tank. On the DCO a residual of about 0.2 MHz at 3.83 GHz and 0.6 MHz at 4.06 GHz is left at T_DCO/50, because the rule warps the tank's harmonics more than its fundamental, and it grows as h² at T_DCO/40. The residual follows frequency smoothly, so it cancels in the fine steps and the overlaps.

| Setting | Value |
|---|---|
| Time step | T_DCO/40, 6.51 ps |
| First code (start-up) | 8.0 ns |
| Band end | 1.30 ns |
| Added where coarse bit 3 or above, or every fine line, changes | 6.0 ns |
| Added where bit 2 is the highest coarse bit that changes | 3.0 ns |
| End-code testbench: start at coarse 32, fine 32, then each end code at vdd + 50 mV and then at vdd | 60 ns, then 20 ns each |
| First fine code, after the jump to the lock band | 16.0 ns |
| Fine code | 1.11 ns |
| Settling before a window may start | 0.45 ns |

The correction was checked on single codes held for 10 ns from the start, measured over the two periods before 10 ns. These runs used the deck of the earlier testbench (fine lines on kit buffers) at typical, on the schematic.

| Step | Coarse 30, fine 17, simulated | Corrected | Coarse 0, fine 0, simulated | Corrected |
|---|---|---|---|---|
| T_DCO/50 | 3824.96 MHz | 3829.93 MHz | 4051.70 MHz | 4057.69 MHz |
| T_DCO/100 | 3828.53 MHz | 3829.79 MHz | 4055.74 MHz | 4057.25 MHz |
| T_DCO/200 | 3829.44 MHz | 3829.75 MHz | 4056.78 MHz | 4057.15 MHz |
| T_DCO/400 | 3829.67 MHz | 3829.74 MHz | 4057.03 MHz | 4057.12 MHz |

## Results

The figures are from the `dco` and `dco_ends` runs of the clean-clone sign-off run of commit ff6e5c9, eight runs at a time on 8 cores, on the schematic. A `signoff sim` run of `dco_ends` at the three corners on the same circuits gave the same figures.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| f_low_ghz (at most 3.76) | 3.3931 | 3.1805 | 3.6401 |
| f_high_ghz (at least 3.92) | 4.2884 | 4.0659 | 4.5256 |
| overlap_pct (at least 30), band 47 against band 48 | 46.37 | 34.34 | 57.84 |
| fine_step_mhz (at most 0.85 in the plan) | 0.6187 | 0.5984 | 0.5735 |
| Lock band, fine 0 to 63 | 25, 3861.2 to 3830.3 MHz | 11, 3854.5 to 3830.1 MHz | 45, 3854.8 to 3824.9 MHz |
| amp_high_code_v, coarse 0 (0.4275 to 0.4725) | 0.4490 | 0.4923, misses | 0.4289 |
| amp_low_code_v, coarse 63 (0.4275 to 0.4725) | 0.4550 | 0.4426 | 0.4323 |
| device_max_v (at most 1.95) | 1.8016 | 1.7113 | 1.8912 |
| off_plate_min_v | 0.909 | 0.776 | 0.927 |
| push_high_mhz_v, push_low_mhz_v | -162.3, -27.7 | -472.2, -95.6 | -105.2, 27.8 |
| CPU, dco and dco_ends | 1,070 s and 335 s | 1,008 s and 289 s | 1,148 s and 258 s |

The worst overlap is that of band 47 against band 48, across the carry into bit 4, at every corner. The off plates have refilled by the time they are read. The pushing figures do not measure the supply. After each jump the swing settles with the amplitude loop, and the tank's frequency follows the swing by about -150 MHz per volt of amplitude a side, so push_high_mhz_v reads that settling after the jump to coarse 0. Band ends read soon after a carry show the same error (see the failures).

Coarse 0 is reached from coarse 32, fine 32, and the swing there still falls by about 0.8 mV/ns when it is read, so amp_high_code_v depends on the jump. Read in the former testbench after a jump from the lock band at fine 63, it was 0.4472, 0.4761 and 0.4284 V at tt, ss and ff.

### Faster testbench against the present one

The testbench was cut from T_DCO/50 with three held codes of 2 × 25 ns (547 simulated ns) to T_DCO/40 with the two end codes of 2 × 20 ns (477 ns), the bottom code first. Both were run at typical on the same circuits, at the same time on the same machine.

| Figure | T_DCO/50, lock code and end codes, 25 ns holds (`build/work-dco-ref-tt_027C_1v80`) | T_DCO/40, end codes, 20 ns holds (`build/work-dco-tt_027C_1v80`) | Difference |
|---|---|---|---|
| f_low_ghz | 3.3931 | 3.3931 | -0.03 MHz |
| f_high_ghz | 4.2806 | 4.2804 | -0.16 MHz |
| overlap_pct (band 47) | 31.37 | 31.21 | -0.16 points |
| fine_step_mhz | 0.6144 | 0.6059 | -0.0085 MHz |
| amp_low_code_v | 0.4493 | 0.4546 | +5.3 mV |
| amp_high_code_v | 0.4370 | 0.4472 | +10.2 mV |
| device_max_v | 1.8016 | 1.8017 | +0.1 mV |
| off_plate_min_v | 0.978 | 0.962 | -16 mV |
| push_lock_mhz_v | 5.7 | not measured | |
| push_low_mhz_v | 5.0 | -22.1 | -27 MHz/V |
| push_high_mhz_v | -138.3 | -65.8 | +72 MHz/V |
| Time points | 106,396 | 74,550 | -30 % |
| CPU | 1,634 s | 1,194 s | -27 % |

The band ends differ by -0.52 to +0.16 MHz (0.05 MHz lower on average, 0.09 MHz rms about that), the fine codes by -0.14 to +0.02 MHz and the fine steps by 0.043 MHz rms (0.087 MHz at most), and no overlap moves by more than 1.9 points. The amplitudes differ because the end codes are now read 40 ns after the jump rather than 50, and coarse 63 is reached from coarse 0 rather than from the lock band. Pushing differs because it reads the swing's settling (above), which depends on the jump before each pair.

The sign-off run of the present testbench took 1,015 CPU s at typical for 106,400 points, against 1,634 s here on a busier machine. At the same cost a point, the faster testbench takes about 710 s a corner.

Earlier runs of the core before the tail ceiling, with 113 kΩ on every off-plate bias resistor and the testbench settings named:

| Run | Coarse drivers | Carries (bit 3 up, bit 2), holds | f_low_ghz | f_high_ghz | overlap_pct | fine_step_mhz | Other figures | CPU |
|---|---|---|---|---|---|---|---|---|
| `build/work-dco2-first-dco-tt_027C_1v80` | inv_1 | 6.0 and 6.0 ns, 40 ns | 3.3932 | 4.2650 | 39.08 (band 47) | 0.5877 | amp_low_code_v 0.4409, amp_high_code_v 0.4314, device_max_v 1.8017, off_plate_min_v 0.6116 | 1,139 s |
| `build/work-dco2-r2-dco-ss_125C_1v71` | sized | 6.0 and 3.0 ns, 30 ns | 3.1810 | 4.0334 | 27.55 (band 47) | 0.5289 | amp_low_code_v 0.4619, amp_high_code_v 0.4639, device_max_v 1.7531, off_plate_min_v 0.3048 | 911 s |
| `build/work-dco2-r2-dco-tt_027C_1v80`, stopped at 20 minutes in the held codes, figures from its tank data | sized | 6.0 and 3.0 ns, 30 ns | 3.3932 | 4.2624 | 39.48 (band 47) | 0.5922 | | |
| `build/work-dco2-r2-dco-ff_n40C_1v89`, the same | sized | 6.0 and 3.0 ns, 30 ns | 3.6402 | 4.5058 | 51.76 (band 47) | 0.5542 | | |

The worst overlap is always that of band 47 against band 48, across the carry into bit 4. That carry steps the tank by 17 to 21 MHz at ss_125C_1v71 against about 10 MHz for the other steps near it, and the fine range of the bands with bits 4 and 5 on is 15 to 22 MHz there against 28 to 31 MHz for bands 32 to 47, so the bands of the lowest group overlap least. The same pattern shows at every corner (fine ranges of about 48, 44, 32 and 22 MHz for the four groups of 16 bands at typical), which is more than the f³ law gives.


### Check against the T_DCO/200 testbench

The earlier testbench ran at T_DCO/200 with no correction, its fine lines on kit buffers, 80 ps of settling before a window, 1.0 ns more after a carry and 2.0 ns after the jump. We ran it once at typical and measured its tank data again with the correction (second row). Every run below is `signoff sim` at tt_027C_1v80 or the same script with `--steps 100` in that run's environment, on the schematic, on a machine shared with other runs.

| Run | Step | Fine lines | Settling | After a carry | After the jump | f_low_ghz | f_high_ghz | overlap_pct | fine_step_mhz | CPU |
|---|---|---|---|---|---|---|---|---|---|---|
| earlier testbench, as printed | T_DCO/200 | kit buffers | 0.08 ns | 1.0 ns | 2.0 ns | 3.6103 | 4.0572 | 26.07 | 0.4004 | 1,272 s |
| same run, corrected | | | | | | 3.6106 | 4.0576 | 26.07 | 0.4005 | |
| | T_DCO/50 | bank | 0.08 ns | 1.0 ns | 2.0 ns | 3.6109 | 4.0582 | 26.34 | 0.3780 | 294 s |
| | T_DCO/100 | bank | 0.08 ns | 1.0 ns | 2.0 ns | 3.6106 | 4.0578 | 26.38 | 0.3833 | 538 s |
| | T_DCO/50 | bank | 0.45 ns | 1.0 ns | 2.0 ns | 3.6108 | 4.0580 | 27.05 | 0.3759 | 441 s |
| | T_DCO/100 | bank | 0.45 ns | 1.0 ns | 2.0 ns | 3.6105 | 4.0576 | 26.95 | 0.3761 | 745 s |
| | T_DCO/50 | bank | 0.45 ns | 1.5 ns | 2.0 ns | 3.6107 | 4.0581 | 27.73 | 0.3794 | 352 s |
| | T_DCO/50 | bank | 0.45 ns | 6.0 ns | 2.0 ns | 3.6112 | 4.0578 | 32.76 | 0.3787 | 525 s |
| present testbench | T_DCO/50 | bank | 0.45 ns | 6.0 ns | 16.0 ns | 3.6112 | 4.0578 | 32.76 | 0.3711 | 527 s |

Against the corrected earlier run, the present testbench reads f_low 0.6 MHz higher, f_high 0.2 MHz higher, the worst overlap 6.69 points higher and the largest fine step 0.029 MHz lower. Its fine codes read 0.13 to 0.40 MHz higher (0.22 MHz on average, mostly the residual of the correction), and its fine steps differ by 0.045 MHz rms. Its band ends differ by -5.5 to +1.6 MHz, and the worst overlap is still that of band 15 against band 16.

The step alone moves little. At the same settling, T_DCO/100 and T_DCO/50 agree within 0.46 MHz on every band end (0.17 MHz on average, the residual above), within 0.038 MHz on every fine step (0.014 MHz rms) and within 0.10 points on the worst overlap.

Settling moves much more. With 80 ps of settling, a band end's window started 0.29 to 0.35 ns after its code changed, while the coarse switches take about 0.35 ns, and band ends after carries into bits 1 and 2 moved by up to 1.9 MHz between runs that differed only in step and line drive. After a carry into bit 3 or above, the tank reads high for several nanoseconds while the swing and the gate bias settle:

| Single code, T_DCO/50, held 12 ns before the change | 1.2 to 1.3 ns after | Largest | Settled (10 ns after) |
|---|---|---|---|
| coarse 16 to 15, fine 63 | 3926.34 MHz | 3926.34 MHz | 3924.02 MHz (after 7 ns) |
| coarse 15 to 16, fine 0 | 3931.48 MHz | 3932.18 MHz (3.2 ns) | 3931.01 MHz |
| coarse 15 to 14, fine 63 (no carry) | 3929.62 MHz | 3929.84 MHz | 3929.82 MHz |
| coarse 14 to 15, fine 0 (no carry) | 3946.38 MHz | 3946.38 MHz | 3946.13 MHz |

The present testbench reads band 15's bottom at 3924.00 MHz and band 16's top at 3931.39 MHz, so the worst overlap at typical is set by the settled tank. The earlier testbench read the bottoms of bands 31 to 28, which follow a carry through every coarse bit, 3.3 to 5.5 MHz high, and the overlap of band 31 against band 32 15 points low (35.9 against 51.0 %). At the slow corner the jump from band 31 to the lock band 0 is such a carry too, and with 2.0 ns after it the first eight fine steps read 0.4 to 1.1 MHz against 0.36 MHz for the rest (fine_step_mhz 1.108). With 8.0 ns the first step still read 0.56 MHz. At typical the short jump from band 31 to band 28 left the first two steps at 0.25 and 0.17 MHz.

The T_DCO/200 testbench with the 12 fF coarse unit and one-period windows gave f_low_ghz 3.4420, f_high_ghz 4.3163, overlap_pct -7.19 (band 29 against band 30) and fine_step_mhz 0.587 in 1542 CPU seconds. Its lock band was 28, with coarse 28, fine 29 at 3.8401 GHz.

Older figures of the 12 fF design, from runs of the earlier testbench at tt_027C_1v80 unless stated:

| Figure | Value | Run |
|---|---|---|
| Small-signal loop gain (AC admittance of the core against the tank coil) | 2.23 at ss_125C_1v71, 2.71 at tt | dco_core with its source coils and 45 fF a side, 100 µA bias |
| Tank swing at coarse 27, fine 32 | 1.25 V peak a side | `benches/dco.py --code 27 32` |
| Coarse 27, fine 32 | 3.8571 GHz | same |
| Same code at vdd + 20 mV | 3.8569 GHz, so pushing is -9.9 MHz/V | `benches/dco.py --code 27 32 --vdd-offset 0.02` |
| Same code at 50 steps a cycle | 3.8528 GHz, 4.3 MHz below the run at 200 steps | `benches/dco.py --code 27 32 --steps 50` |
| ss_125C_1v71: coarse 0, fine 0 and coarse 63, fine 63 | 4.084 and 3.390 GHz | three-code probe, 5 ns start |
| Coarse 28, fine 44 held for 40 ns | settles to 3.8364 GHz after about 10 ns, 0.3 MHz/ns of drift at 8 ns | single-code probe at T_DCO/200 |

## Drift with temperature at a held code

Each code below is held for 400 ns from the start in the bench's single-code mode (`benches/dco.py --code COARSE FINE --steps 25 --hold-ns 392`), run by hand in the environment of the corner's run of `signoff sim signoff/deltank.toml dco --at temp=-40,125` on commit 872569d (schematic, with the bandgap, dco_ldo, bias_gen, output buffer and divider), one ngspice thread a run. The frequency is over the last two periods, with the warping taken out.

| Process and supply | Code | −40 °C | 125 °C | Drift |
|---|---|---|---|---|
| tt, 1.80 V | 25, 32 | 3849.23 MHz | 3834.65 MHz | −14.6 MHz, −0.379 % |
| ss, 1.71 V | 11, 32 | 3857.53 MHz | 3844.64 MHz | −12.9 MHz, −0.334 % |
| ff, 1.89 V | 45, 32 | 3839.55 MHz | 3825.00 MHz | −14.6 MHz, −0.379 % |

At −40 °C the tt and ff runs are settled within 0.1 MHz from 250 ns on. Every 125 °C run, and ss at −40 °C, still rises by 0.2 to 0.25 MHz every 50 ns at 400 ns, as the regulator's rail creeps back after the tank's start, so the drifts read up to about 1 MHz large. The same mode held for only 10 ns reads −27.4 MHz at tt and +1.0 MHz at ss, because it reads the start. The band tops (fine 0) of bands 22 to 28 in the tt sweeps of the same `signoff sim` runs move by −0.349 % on average, close to the held code. The logic bench walks the plant by these drifts (`tests/cases/temperature_drift.json`, `doc/notes/logic-bench.md`). With 0.49 MHz a unit the drift is about 30 fine units, about half the fine range, so a lock code more than about 30 units from the end of the range that the drift moves it toward stays in the band, and a code nearer that end needs a band move.

## Open items

- The worst overlap, band 47 against band 48, is 34.3 % at ss_125C_1v71 against 30 %. The carry into bit 4 steps the tank by about twice the neighbouring steps, and the fine range of each group of 16 bands falls faster down the range than the f³ law gives. Neither cause is found yet.
- The tail ceiling holds the operating point at 6.8 to 9.3 mA, which is 2.7 to 4.6 times the running current at the lock band rather than twice, and it is highest at ff, where the tank needs least. A ceiling referred to bias_gen's current, which rises with temperature as the tank's need does, is the next design.
- The end-code amplitudes span 0.4289 to 0.4923 V over the corners (amp_high_code_v 0.4923 at ss_125C_1v71 and 0.4289 at ff_n40C_1v89), against 0.4275 to 0.4725, and coarse 0 is read while its swing still falls by about 0.8 mV/ns. The detector, the error amplifier's DC gain (8.4 at ss) and the fine bank's nonlinear off state all move the swing with code and corner.
- The amplitude loop's gain changes about tenfold over the codes and corners. The capacitance that keeps the top code at ff free of ringing leaves a settling time constant near 20 ns after a jump up in frequency. The tank's frequency follows the swing by about -150 MHz/V, so band ends read soon after a carry and the pushing figures carry that settling.
- The `dco` testbench takes 1,008 to 1,148 CPU s a corner with eight runs at a time, against 15 minutes.
- From a cold start the amplitude loop's output rises with the rail, which the testbench does not simulate. It starts from a preset, and a start from the operating point overshoots to 0.6 to 1.1 V a side for some 30 ns.
- The older items on the T_DCO/200 check below describe the previous design on vdd.

## Failures met

- The first `dco_ends` run at ff_n40C_1v89 (`signoff sim`, schematic), which starts at coarse 32, found an operating point with bit 0's inverted line at 3.43 V and its plates at -1.07 V, the kit res_xhigh_po's second solution, and read device_max_v 3.72 V and off_plate_min_v -1.07 V. Every DCO deck now sets a `.nodeset` on the coarse bank's bias nodes at the first code's levels, and the same run reads 1.891 V and 0.927 V.
- The planted fault off_plate_to_vss was written against the bank before its bias resistors were resized, so it no longer applied to the committed bank, and the fault stage of the clean-clone sign-off run of commit 552844e failed with its patch rejected. The patch was regenerated against the committed bank (bit 5's two resistors returned to vss), and `tests/test_fault_patches.py` applies every fault patch to a copy of the tree in pytest, so a stale patch now fails before the sign-off run. In the run of commit 7c28071 both faults were caught.
- Diode-connected pull-ups from each bit's inverted line to every plate (two 0.42/0.15 µm nfets a cell) were tried against the slow rise of an off bit's plates. With them, and with 4.0 and 2.0 ns after carries instead of 6.0 and 3.0, band 47 of the first sweep read a fine range of 21.8 MHz at typical and 15.9 MHz at ss_125C_1v71 (31.9 and 28.7 MHz without), and the worst overlap fell to 17.7 % and -22.5 % (`build/work-dco2-r3-dco-*`, band ends only). The top code also fell by 23 MHz at typical. The pull-ups were taken out.
- Every coarse bit's switch gates hung on one inv_1. Bit 4 (16 cells) then took about 4 ns to turn on, and the tops read 1.21 ns after a carry into bits 3 and 4 came out 80 to 250 MHz high, which only the 6 ns added after each carry hid. The drivers now scale with the bit. After a carry into bit 4 (coarse 47 to 48, fine 0, tt) the switches have turned on by 1.5 ns, and the tank then runs about 4 MHz low for some 6 ns while the swing recovers (design deck, `build/work-dco2/runs/c8_tt_47`).
- The testbench paused for the move back to the end codes exactly on the edges of the code sources. ngspice then resumed with a zero step ("timestep too small") and ended the transient at 413.6 ns, so no end-code figure was read. The end codes now run in their own testbench with no pause.
- The detector reads the single-sided peak, and the tank's second harmonic (common mode, up to about 65 mV at the top code) lowered that peak by its own amplitude, so the swing settled 48 mV higher at the top code than at the bottom code at typical. The fixed capacitor now goes from each side to vss, and the spread is 12 to 25 mV.
- The error amplifier's pfet pair ran in triode at ss_125C_1v71, with its tail only 0.2 V above amp_out, and its DC gain was 4.4. The swing there then stayed 26 mV under the replica's level, and the loop took over 80 ns to settle. Both taps moved two units up the divider, the pair doubled to 8 µm and the tail resistor fell to 8.5 kΩ, which gives a gain of 8.4.
- With 0.85 pF on amp_out the envelope at coarse 0, fine 0 at ff_n40C_1v89 rang near 170 MHz between 0.37 and 0.50 V a side without settling. With the tail gate held by a fixed source it settled within a few cycles, so the ringing was the amplitude loop's. The capacitor is now 3.2 pF, and the 1.8 pF on the tail node, which lengthened the ringing, is gone.
- The start-up loop gain at the bottom code at ss_125C_1v71 was 1.72 with 40 µm devices and 300 fF of Cf, against 2 in the plan. 60 µm and 400 fF give 2.24.
- With the first design's 240 µm tail the loop reached only 0.39 V a side at the bottom code at ss, with amp_out at its ceiling near 0.85 V. The tail is now 600 µm, and the larger coil needs less current.

- With the tail nfet's gate on an nfet-input error amplifier the amplifier had no tail current, because the detector outputs sit near 0.45 V, and the tail stayed fully on (0.65 V a side at coarse 32, fine 32, tt). The amplifier now has a pfet_01v8_lvt input pair.
- With the gate-bias diode straight on vss the sources sat near 0.05 V and left the tail no drain voltage. A 3.6 kΩ kit resistor under the diode lifts the gates. A 5.2 kΩ lift raised the diode node to 1.58 V at typical, near bias_gen's compliance, and put the pair in triode at the tank's troughs, so it was taken back.
- A 48/0.5 µm tail limited the current at the amplifier's highest output (about 0.95 V), and the tank fell to 0.24 V a side at coarse 63, fine 63, tt. With the tail gate held at 1.3 V in a design deck the same code reached 0.61 V. The tail then became 240/0.25 µm.
- At ss_125C_1v71 the bottom code did not start with 27 µm devices, Cs of 2.4 pF and one switch a unit, whatever the tail current. 40 µm devices, two switches a unit and Cs of 2.9 pF start it (0.44 V a side in a 50 ns design deck, with the tail gate near the top of its range).
- The detector's conduction-angle offset is near 40 mV, so the tap difference is not the 0.45 V that the plan names. Design decks at typical settled at 0.53 to 0.56 V a side with a tap difference of 0.381 V and at about 0.50 V with 0.333 V.
- In the first sign-off runs of this design the band ends were wrong at every corner: within each group of 16 bands the tops read alike (about 4.29 GHz for bands 0 to 15 at typical) and band 28 had no fine range. An off bit rests with its plates at the rail, and its switch cannot turn on until they fall through the 113 kΩ resistor, which with 2^k cells of MIM takes up to tens of ns. Each unit cell now has two 0.42 µm pull-downs gated by the switch line.
- The first sign-off run at ss_125C_1v71 stopped in the fine sweep of a lock band chosen from those band ends, because one fine segment held under two periods.

- An `.ic` split of 0.3 V on the tank forced over 100 mA through the coil series resistance, and the start took minutes of CPU. The bench now presets ±50 mV.
- With 0.5 nH halves and 4 mA the oscillation died at typical. Loop gain was near 1.1, and more current did not help because gm saturates with velocity. Wider devices and 1.25 nH halves fixed it.
- The amplitude detectors on the mirror node slowed the growth of the swing but did not hold it. Once the swing is large, the pair keeps oscillating with the gates at zero bias.
- A coarse switch of w = 6, nf = 4 selected a kit bin with negative mobility and stopped the run. Bit 2 is now two devices of w = 3, nf = 2.
- The fine steps in the first nanoseconds after start-up fell from 1.33 MHz towards 0.32 MHz, halving about every 1.7 ns. The bias nets (0.85 pF on each gate-voltage diode) and the swing settle for about 12 ns. The fine sweep is therefore placed after the band ends, so that it starts some 80 ns into the transient.
- With 24 kΩ gate resistors the gate bias settled with a time constant near 8 ns, and the frequency still drifted by 0.7 MHz a ns after a 6 ns start. This read as a false fine step of 1.35 MHz. The resistors are now 4.7 kΩ, which costs under 2 % of loop gain at the slow corner.
- In bias_gen, pfet mirrors of 4/2 µm left mn2 at 0.23 V of drain, so the current moved 19 %/V. Wider pfets raised that node to 0.66 V, but the sensitivity only fell to 17 %/V.
- KLU alone did not bring the testbench near its time budget. On this deck it cut a 2 ns run from 29.1 s to 24.2 s of analysis, because device evaluation dominates. `bypass=1` and `reltol=2e-3` changed the Newton iterations by under 2 %. At T_DCO/50 `bypass=1` saved 4 % of a 10 ns run and moved the tank by 0.09 MHz, so it is not used.
- At T_DCO/200 the testbench took 1,272 CPU s at typical (up to 38 minutes a corner in earlier runs), against 15 minutes a corner. A time point costs about 8 ms at T_DCO/200 and 10 ms at T_DCO/50, so a step four times longer runs about three times faster. The 63 kit buffers on the fine lines were a third of the device evaluation (a 10 ns run at T_DCO/50 took 22.6 s with them and 15.5 s without), and the top level has none. With both changes and the longer settling the testbench takes 434 to 527 CPU s a corner.
- Carries into coarse bit 3 and above switch the small bits off before the large ones turn on, so the tank briefly runs near 4.1 GHz. The swing then takes about 1 ns to recover, and a code measured 0.8 ns after a carry still read 9 MHz high. With 1.0 ns more, the swing and the gate bias were still settling, the codes after a carry read up to 5.5 MHz high, and the worst overlap at typical read 26.1 % instead of 32.8 %. Those codes now get 6.0 ns more. The jump to the lock band gets 16.0 ns, because at the slow corner it runs from band 31 to band 0 and switches every coarse bit.
- With 80 ps of settling before a window, a band end's window could start before the coarse switches had settled (about 0.35 ns), and two runs that differed only in step and line drive disagreed by up to 1.9 MHz on some band ends. Every window now starts at least 0.45 ns after its code changes.
- Switching all 63 fine lines at once left a drift of about 1 MHz/ns for the next nanosecond. The band ends are ordered so that this happens only twice in the sweep.
- After the start-up the frequency falls by about 5 MHz with a time constant near 3 ns before it settles. The sweep starts at band 32, so this tail falls on the band ends and not on the fine sweep.
- With one-period windows the fine steps in band 28 alternated between 0.13 and 0.59 MHz around a 0.35 MHz mean, because div_cml2 loads alternate tank cycles differently. Band ends after carries into bit 3 and above scattered because the swing had not recovered. Every code is now measured over two whole periods, and carries get 1.0 ns more.
- With 12 fF coarse units the fine range was only 1.3 to 1.8 coarse steps, and overlap_pct was -7.19 at typical. The unit is now 6.3 fF with the switch halved.
- Halving the coarse unit fixed the fine-range ratio but narrowed the tuning range to about 12 %, which no longer covers the corners (see the open items).
- A first fixed capacitor of 15.8 × 15.8 µm put coarse 0, fine 0 at 4.006 GHz (single-code run of the earlier testbench, 6 ns), lower than planned. 15.5 × 15.5 µm centres the range.
- **Start current at the operating point.** Before the tank swings, the amplitude loop's output sat at its top and the 600 µm tail passed 19 to 23 mA, twice the regulator's rating. The rail then sagged 13 % at ss, -40 C and 1.71 V in the `dco_ldo` bench, and jumped about 7 % when the tank started. The tail now has a current ceiling (see the amplitude loop).
- The first ceiling had a 1/1 µm lvt pfet with its well on vdd_dco. At the operating point at ss_125C_1v71 the sense node fell to 43 mV and the tail still passed 18.6 mA, because the pfet, with its source 0.55 V below its well, sank less than the amplifier's 35 µA. At 4/0.5 µm it held the tail at 9.3 mA, and with its well on amp_out at 7.0 mA (`build/work-dcostart/runs/v1_op`). It is now 10/0.5 µm in its own well.
- Band-end carries of 3.0 and 1.0 ns instead of 6.0 and 3.0, with 5 ns for the first code and 10 ns after the jump (`build/work-dco-fast1-tt_027C_1v80`), cut the testbench to 391 simulated ns but read every band end after a carry low, by up to 5.8 MHz after the carry that turns bit 5 off. The error decayed over 15 to 25 ns, near the amplitude loop's time constant and far slower than the 5 ns plate RC, and the worst overlap read 28.64 % against 31.37 %. The carries keep 6.0 and 3.0 ns.
- **Bit 5 turned off at the start of the loop decks.** The sequencer's reset put the coarse code at mid-range until the first reference edge loaded the preset, so an off bit's plates were emptied by its pull-downs and refilled through 113 kOhm with a time constant near 40 ns, and the tank started about 15 MHz slow (`doc/notes/loop.md`). The logic now shows the preset from reset, and the plates of bits 3 to 5 refill through 60, 30 and 15 kΩ. A design deck at typical that steps coarse 63 to 0 now reads the top band within 3 MHz of its final frequency 10 ns after the jump.
- **Bias resistors on the line driver's input.** The first 15, 30 and 60 kΩ hung on each bit's inverted line, which is also the input of the bit's gate driver. A bit turning off then held its plates at vss through the resistors, pulled that node low enough to turn its own line back on, and latched on: bits 3 to 5 had no effect on the tank (coarse 0 read 3.65 GHz at typical in a `signoff sim` run). Each of those bits now drives its resistors from a kit inverter of its own.
- **Carry steps from the bias resistors' end capacitance.** The kit poly resistors carry half their substrate capacitance at each terminal, about 2 fF at the plate end of a 120 µm res_high_po_0p35. Bits 0 to 2 then had up to 2 fF of extra off capacitance on one or a few cells, so their cells switched about 14 % (bit 0) to 4 % (bit 2) less capacitance than those of bits 3 to 5, and the carries into bits 4 and 5 stepped the bank by 1.47 and 1.53 times the mean step (AC analysis of the bank at ss_125C_1v71, 3.4 GHz). At ss the overlap of bands 47 and 48 was 2.2 MHz in a design deck with each code settled for 40 ns. The resistors of bits 0 to 3 now start at the plate with a short res_xhigh_po_0p35 segment (16.3 µm for 120 kΩ, 8.1 µm for 60 kΩ), and the same steps are 1.03 and 1.09 times the mean; bands 47 and 48 then overlap by 7.1 MHz in the same deck. A res_xhigh_po_0p35 of 2 µm (15 kΩ) gave a wrong operating point (64.9 V on bit 5's plates), so bits 4 and 5 keep res_high_po_0p35. The present segments still admit such a solution. The kit's res_xhigh_po body resistance falls as the voltage across it grows, and by the model's own equation it turns negative near 195 V across a 16.3 µm segment, so a deck that holds the DCO can also solve with hundreds of volts on the bias chains of bits 0 to 3, which no chip can reach. It has been seen at tt, 125 °C and 1.71 V with the regulator and the top level's loads, at the operating point and in a transient started from `.ic` on the tank, with vdd_dco then above the supply; our dco bench runs at 125 °C (`signoff sim signoff/deltank.toml dco --at temp=-40,125` at tt, ss and ff, with their own supplies) held every chain at the rail, 1.349 V at the operating point. It has also been seen at ff_n40C_1v89 in a deck that starts at coarse 32 (see the failures). The `dco` and `dco_ends` decks place every bias node with `.nodeset` at the first code's levels. Any other deck that holds the DCO should do the same, or start the tank with a current kick from the plain operating point rather than with `.ic`, and check vdd_dco and the chains before it reads the tank.
