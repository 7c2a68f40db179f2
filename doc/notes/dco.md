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

The `dco` testbench runs one transient at T_DCO/200 with every load in place. ngspice runs in pipe mode with the KLU solver. The band ends are measured first (tops from band 32 down to band 63, bottoms back up to band 0, then the remaining tops), and the transient is paused there. The lock band is chosen from those figures, the coarse lines are moved to it with `alter` on a source in series with each line, and the transient resumes through fine codes 0 to 63 of that band. Every code is measured over the last two whole periods of its segment (five zero crossings of the differential tank voltage), after 80 ps of line delay. The div_cml2 input loads odd and even tank cycles differently, so a window must hold an even number of periods. A segment lasts 2.5 periods at the lowest frequency expected for it, plus the line delay. A band end below 3.57 GHz or a fine code below 3.78 GHz can leave under two periods in its segment and stops the testbench with an error.

| Setting | Value |
|---|---|
| First code (start-up) | 4.0 ns |
| Band end | 0.78 ns |
| Added where coarse bit 3 or above, or every fine line, changes | 1.0 ns |
| Jump to the lock band | 2.0 ns |
| Fine code | 0.74 ns |

## Results

All figures are from the schematic. The first table is from `signoff sim signoff/deltank.toml dco --corner tt_027C_1v80` with the 6.3 fF coarse unit and the testbench above.

| Figure | Value |
|---|---|
| f_low_ghz | 3.6191 (coarse 63, fine 63) |
| f_high_ghz | 4.0691 (coarse 0, fine 0) |
| overlap_pct | 26.83 (band 15 against band 16), misses the 30 % limit |
| fine_step_mhz | 0.433 (fine 0 to 1 of the lock band) |
| Lock band | 30, fine 0 to 63 from 3.8457 to 3.8245 GHz |
| Code nearest 3.84 GHz | coarse 30, fine 17, 3.8399 GHz |
| Fine step near 3.84 GHz | 0.34 MHz a unit (0.29 to 0.39 MHz between fine 13 and 21), 0.338 MHz average over band 30 |
| Fine range | 16.5 to 27.0 MHz a band, 21.3 MHz in band 30 |
| Coarse step (top to top) | 6.8 MHz on average, 10.6 to 15.6 MHz at carries into bit 2 and above |
| Coarse MIM against the top-code tank | 0.40 pF a side against 1.55 pF (3.619 GHz with 1.25 nH), 26 % |
| CPU time | 2286 s for the corner |

The same command with the 12 fF coarse unit and one-period windows gave f_low_ghz 3.4420, f_high_ghz 4.3163, overlap_pct -7.19 (band 29 against band 30) and fine_step_mhz 0.587 in 1542 CPU seconds. Its lock band was 28, with coarse 28, fine 29 at 3.8401 GHz.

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
- Band overlap misses at typical by a small margin (26.8 % at band 15 against band 16). Carries into bit 2 and above step the tank by 10.6 to 15.6 MHz against 4 to 8 MHz inside a group of eight bands, so the upper bits are larger than their binary weight. The lower bits carry more switch junction and wire capacitance a unit in the off state. Trimming the MIM of bits 2 to 5 by a few percent, or adding a dummy off-state load to bits 0 and 1, should bring every carry under 0.7 of the fine range.
- The testbench takes 2286 CPU seconds at typical, above the 35 minutes wanted. A time point costs about 18 ms, and device evaluation is about 80 % of it (the 69 line buffers and 63 fine-unit inverters are most of the devices), so KLU only saves the factor and solve time (about 20 %). The two-period windows and the longer settling after carries set the length.
- Fine steps in band 30 still show a small pattern repeating every three codes (about 0.39, 0.35 and 0.25 MHz). It is much smaller than the alternation seen with one-period windows, and every step stays under 0.45 MHz.
- The band ends at the three corners, read from the `ends.txt` of each corner's `dco` run in a CI trial (`signoff run`, 6.3 fF design): 3.619 to 4.069 GHz at typical, 3.415 to 3.861 GHz at ss_125C_1v71 and 3.870 to 4.295 GHz at ff_n40C_1v89. The tuning range of about 12 % is narrower than the corner spread of about 11 % plus the margin that 3.76 and 3.92 GHz need, so f_high misses at ss and f_low at ff, and at ff no band holds 3.84 GHz and the testbench stops before its fine sweep. The coarse bank needs more range while keeping three coarse steps a fine range, so the fine unit must grow with it.
- The coarse bank's MIM is 26 % of the top-code tank. The band-end segments are now 0.84 ns, long enough for two periods down to 3.3 GHz, because the slow corner reaches 3.415 GHz.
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
- KLU alone did not bring the testbench near its time budget. On this deck it cut a 2 ns run from 29.1 s to 24.2 s of analysis, because device evaluation dominates. `bypass=1` and `reltol=2e-3` changed the Newton iterations by under 2 %.
- Carries into coarse bit 3 and above switch the small bits off before the large ones turn on, so the tank briefly runs near 4.1 GHz. The swing then takes about 1 ns to recover, and a code measured 0.8 ns after a carry still read 9 MHz high. Those codes now get 1.0 ns more.
- Switching all 63 fine lines at once left a drift of about 1 MHz/ns for the next nanosecond. The band ends are ordered so that this happens only twice in the sweep.
- After the start-up the frequency falls by about 5 MHz with a time constant near 3 ns before it settles. The sweep starts at band 32, and the lock band is reached through a short jump from band 31, so this tail falls on the band ends and not on the fine sweep.
- With one-period windows the fine steps in band 28 alternated between 0.13 and 0.59 MHz around a 0.35 MHz mean, because div_cml2 loads alternate tank cycles differently. Band ends after carries into bit 3 and above scattered because the swing had not recovered. Every code is now measured over two whole periods, and carries get 1.0 ns more.
- With 12 fF coarse units the fine range was only 1.3 to 1.8 coarse steps, and overlap_pct was -7.19 at typical. The unit is now 6.3 fF with the switch halved.
- Halving the coarse unit fixed the fine-range ratio but narrowed the tuning range to about 12 %, which no longer covers the corners (see the open items).
- A first fixed capacitor of 15.8 × 15.8 µm put coarse 0, fine 0 at 4.006 GHz (single-code run of the earlier testbench, 6 ns), lower than planned. 15.5 × 15.5 µm centres the range.
