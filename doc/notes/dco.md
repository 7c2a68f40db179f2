# DCO notes

## Design

The DCO is the balanced Colpitts of Chien and Lu ("40GHz Wide-Locking-Range Regenerative Frequency Divider and Low-Phase-Noise Balanced VCO in 0.18 µm CMOS", ISSCC, paper 30.4, section on the VCO and Figure 30.4.3). M1 and M2 have their drains on the tank and their sources on an Ls-Cs resonator. Cf couples each drain to the opposite gate, and the gates are biased from a diode-connected nfet through kit resistors. The tank coil is centre-tapped to vdd.

| Block | Main values |
|---|---|
| dco_core | M1, M2 27/0.15 µm (nf = 20), Cf 300 fF, Cs 2.9 pF, mirror 1:20 fed with 100 µA, 0.49 pF fixed MIM across the tank (15.5 × 15.5 µm) |
| dco_coils | tank 2 × 1.25 nH, source coils 1.5 nH, Q = 10 at 3.84 GHz (AC check) |
| dco_coarse_bank | 63 MIM units of 6.3 fF a side (1.6 × 1.6 µm) in binary groups, differential nfet switch of 0.75 µm a unit, bottom plates held at vss by 19 kΩ |
| dco_fine_bank | 63 units of two 0.42/0.15 µm nfet capacitors, line driven by a kit inverter |
| bias_gen | beta multiplier, 20 µA a branch, 100 µA into dco_core, 20 µA diodes of 1/0.5 µm for ibias_cml and ibias_rt |

The Ls-Cs resonance sits near 0.6 of the oscillation frequency. A fine line at 1 puts the nfet channel under the tank at vss, so the unit adds capacitance, and both line levels are rails that follow vdd. The coarse switch nodes sit at vss in both states to keep the off-state junctions independent of vdd.

The coarse unit is sized against the fine range. With 63 fine units of about 0.35 MHz at 3.84 GHz the fine range is near 22 MHz, and a 6.3 fF unit moves the tank by about 7 MHz, so a band spans about three coarse steps and adjacent bands overlap by roughly two thirds. The fixed capacitor takes up the capacitance that the smaller bank gives away and keeps 3.84 GHz near the middle of the range. Coarse switches use only w = 0.75 and 1.5 µm single-finger devices and w ≥ 12 µm devices with 1.5 µm fingers. The kit bins at w = 3 µm and at w = 5 to 7 µm fail at some corners.

## Testbench

The `dco` testbench runs one transient at T_DCO/50 (5.21 ps) with every load in place. ngspice runs in pipe mode with the KLU solver. The band ends are measured first (tops from band 32 down to band 63, bottoms back up to band 0, then the remaining tops), and the transient is paused there. The lock band is chosen from those figures, the coarse lines are moved to it with `alter` on a source in series with each line, and the transient resumes through fine codes 0 to 63 of that band. Coarse lines pass a kit buffer and fine lines drive the bank's own inverters, as in the top level. The bench's sources drive those inverters' inputs directly, with 40 ps edges and no source impedance, as the logic's bridges do in the loop deck. Every inverter input is static in each measuring window, so only the settling after a code change depends on that drive.

Every code is measured over the last two whole periods of its segment (five zero crossings of the differential tank voltage). The div_cml2 input loads odd and even tank cycles differently, so a window must hold an even number of periods. Each crossing is found on the cubic through the two samples on either side of it. A segment lasts 0.45 ns of settling plus 2.5 periods at the lowest frequency expected for it, and a segment with under two periods after its settling stops the testbench with an error. A band end below 3.3 GHz or a fine code below 3.78 GHz can do that.

The trapezoidal rule turns an LC tank by 2 atan(ωh/2) in a step h instead of ωh, so the simulated tank runs slow by about (ωh)²/12, which is 5.0 MHz at 3.84 GHz and T_DCO/50. The testbench takes this out of every window. It finds the frequency whose turn, summed over the steps that ngspice took inside the window, makes the two periods that were measured. The correction is exact for a linear tank. On the DCO a residual of about 0.2 MHz at 3.83 GHz and 0.6 MHz at 4.06 GHz is left at T_DCO/50, because the rule warps the tank's harmonics more than its fundamental. The residual follows frequency smoothly, so it cancels in the fine steps and the overlaps.

| Setting | Value |
|---|---|
| Time step | T_DCO/50, 5.21 ps |
| First code (start-up) | 4.0 ns |
| Band end | 1.21 ns |
| Added where coarse bit 3 or above, or every fine line, changes | 6.0 ns |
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

All figures are from the schematic, from `signoff sim signoff/deltank.toml dco --corner CORNER` with the 6.3 fF coarse unit and the testbench above.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| f_low_ghz | 3.6112 (coarse 63, fine 63) | 3.4073 | 3.8501, misses 3.76 |
| f_high_ghz | 4.0578 (coarse 0, fine 0) | 3.8494, misses 3.92 | 4.2858 |
| overlap_pct | 32.76 (band 15 against band 16) | 49.82 (band 15 against band 16) | -3.72 (band 31 against band 32) |
| fine_step_mhz | 0.371 (fine 10 to 11) | 0.383 (fine 0 to 1) | not measured, the testbench fails |
| Lock band | 28, fine 0 to 63 from 3.8477 to 3.8266 GHz | 0, from 3.8493 to 3.8265 GHz | none |
| Code nearest 3.84 GHz | coarse 28, fine 23, 3.8399 GHz | coarse 0, fine 26, 3.8399 GHz | |
| Fine step in the lock band | 0.300 to 0.371 MHz, 0.334 MHz on average | 0.343 to 0.383 MHz, 0.362 MHz on average | |
| Fine range | 19.0 to 25.9 MHz a band | 17.6 to 22.9 MHz a band | 13.1 to 26.8 MHz a band |
| CPU time | 527 s | 464 s | 434 s, to the failure |

At ff_n40C_1v89 no band holds 3.84 GHz, so the testbench prints the three figures of the band ends and then fails for the fine step, which it cannot measure there, and sign-off counts none of its figures. The band ends there are loose. After a carry the frequency rises and falls again by 3 to 5 MHz over several nanoseconds instead of settling (the DCO's wander at that corner), so the overlap there may be off by 15 points or more.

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

## Open items

- The tank swings 1.25 V peak a side at typical with the real loads (tank_p from 0.43 V to 2.93 V), not 0.5 V. Drain and load gates see more than the 1.8 V rating at the peak. With no tail source, a pair whose small-signal loop gain exceeds about 1.5 keeps growing until M1 and M2 reach triode. Holding 0.5 V needs a tail (the source coils returning to a current source) or an amplitude loop that acts on the gate bias before start-up completes.
- The pair runs near 0.08 mA/µm rather than 0.15 mA/µm. At 0.15 µm and that density the devices are velocity saturated, so loop gain follows width, and a loop gain of 2 at the slow corner needed 27 µm a side.
- bias_gen moves 17 %/V with vdd against the 2 %/V budget. Cascodes on the mirror are the next step.
- Carries into bit 2 and above step the tank by 10.6 to 15.6 MHz against 4 to 8 MHz inside a group of eight bands, so the upper bits are larger than their binary weight. The lower bits carry more switch junction and wire capacitance a unit in the off state. With settled band ends the worst overlap at typical is 32.8 % at band 15 against band 16, 2.8 points above the limit. Trimming the MIM of bits 2 to 5 by a few percent, or adding a dummy off-state load to bits 0 and 1, should bring every carry under 0.7 of the fine range.
- Fine steps in the lock band run from 0.30 to 0.37 MHz at typical and from 0.34 to 0.38 MHz at ss_125C_1v71, with no pattern above the 0.04 MHz that the step leaves.
- The band ends reach 3.611 to 4.058 GHz at typical, 3.407 to 3.849 GHz at ss_125C_1v71 and 3.850 to 4.286 GHz at ff_n40C_1v89 (the present testbench, with the top level's 8 fF a side of tank wire). The tuning range of about 12 % is narrower than the corner spread of about 11 % plus the margin that 3.76 and 3.92 GHz need, so f_high misses at ss and f_low at ff, and at ff no band holds 3.84 GHz and the testbench fails before its fine sweep. The coarse bank needs more range while keeping three coarse steps a fine range, so the fine unit must grow with it.
- The coarse bank's MIM is 26 % of the top-code tank. The band-end segments hold two periods after their settling down to 3.3 GHz, because the slow corner reaches 3.41 GHz.
- Pushing was -9.9 MHz/V at coarse 27, fine 32 of the 12 fF design, against the 6 MHz/V budget. Its source has not been split between the swing, the pair junctions and the loads yet.
- At ff_n40C_1v89 an earlier probe stopped before the transient, because a dco_buffer device selected a kit bin with negative mobility at -40 C. That device is now two single-finger halves.

## Failures met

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
