# Reference buffer

The reference buffer turns the 120 MHz reference (0 to 1.8 V from a clean source behind 50 ohm, 200 ps edges) into clk_ref. It compares the input with its own mean, so the switching point is set by the reference and not by vdd. The mean comes from two res_high_po_0p35 of 100 um in series and a 22 um by 22 um cap_mim_m3_1, a 200 ns time constant.

| Port | Direction | Use |
|---|---|---|
| in | input | reference after its 50 ohm source |
| out | output | clk_ref, to the TDC reference mux and the logic clock buffer |
| vdd | supply | 1.8 V |
| vss | supply | ground |

## Operation

Two comparators share the node qb, and an inverter turns qb into out.

- The set comparator is an nfet pair (in against mean) with sources at ground through an enable switch and a pfet mirror on the mean side. It is enabled while out is low and pulls qb down when in rises above mean.
- The reset comparator is the pfet mirror image. It is enabled while out is high and pulls qb up when in falls below mean.

Neither pair has a tail current source. At a 0.9 V common mode nfet_01v8 carries only about 33 uA per um, which leaves no headroom for a tail, so each pair compares the currents of two devices whose gates are in and mean. The decision therefore does not move with vdd to first order. The mirror sits on the mean side, so it is already conducting when the edge arrives and adds no turn-on delay.

Each comparator is switched off by out once its edge has passed, the set comparator through outb and out_late and the reset comparator through outb and out itself. It draws current only for the half cycle in which it waits, which keeps the buffer under 0.3 mW at typical. A weak keeper inverter from out holds qb in between.

## Stopped reference

When the reference stops, the mean settles to the stopped level within about 1.4 us and the two inputs of each pair become equal. Only the comparator that looks for the next edge is enabled, and its input device is then fully off (in at the rail). Stopped high, the reset comparator sees in = 1.8 V on a pfet gate. Stopped low, the set comparator sees 0 V on an nfet gate. Neither can fire however close mean comes to in, and the keeper holds qb. This takes the place of hysteresis and does not shift the running threshold.

Every enable cuts its comparator at both ends. With one end open, the diode, the mean-side device and the in-side device form a path from the supply to qb (see below).

## Results

Schematic, from the ref_buffer bench run with ngspice at each corner (kit section with its passive corner, temperature, vdd and wire_scale of the corner). Load: two nand2_1 inputs for the TDC mux, a clkbuf_4 input for the logic, and 10 fF of route. delay_ps_per_mv is the change in rising delay for vdd + 10 mV, divided by 10. stopped_toggles counts out edges over the 7.9 us after the reference stops high and stops low, each with 10 mV peak ripple at 100 kHz, 10 MHz and 50 MHz (six runs). start_missing_edges compares the out rises with the 240 reference rises of the first 2 us, starting from a discharged mean.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 | Budget |
|---|---|---|---|---|
| delay_ps (in 0.9 V to out vdd/2, rising) | 89.9 | 102.8 | 71.8 | |
| duty_pct | 50.8 | 51.1 | 50.7 | |
| delay_ps_per_mv | 0.0015 | 0.0008 | 0.0007 | 0.02 |
| stopped_toggles | 0 | 0 | 0 | 0 |
| start_missing_edges | 0 | 0 | 0 | 0 |
| power_mw | 0.266 | 0.241 | 0.370 | 0.4 |

The same bench was run once at two crossings of the specification's ranges, before the reset mirror's ground switch moved from out_late to out.

| Figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V |
|---|---|---|
| delay_ps | 94.8 | 76.5 |
| delay_ps_per_mv | 0.0136 | 0.0093 |
| stopped_toggles | 0 | 0 |
| power_mw | 0.130 | 0.409 |

## Notes on the bench

- The deck has no .temp line and runs at the ngspice default of 27 C by hand. A deck's own .temp would override the temperature that the sign-off header sets for the other corners.
- Delays are measured with trig and targ. A measured crossing time is kept to seven digits, which at 143 ns is only 0.1 ps.
- The timing and stopped-reference runs start the filter at its settled mean (.ic 0.895 V) to save the microsecond that it needs from 0 V.
- The start run sets that .ic to 0 V. The reference sits at 0 V at time 0, so this is the operating point that the deck finds without an .ic, and the mean charges from 0 V as it does after power-up. ngspice's `.if` would drop the line, but with the kit's model files it stops the parser (undefined crdlm parameters).
- The corner figures are from the ref_buffer bench run with signoff sim at each corner (runs `build/work-buffer2-ref-tt_027C_1v80`, `build/work-buffer2-ref-ss_125C_1v71` and `build/work-buffer2-ref-ff_n40C_1v89`), about 1 CPU minute a corner for the whole deck.

## Design failures

- **Tail-current nfet pair.** An nfet pair with a mirrored tail left the tail node near 0 V at a 0.9 V input common mode, and with a 3 kohm tail resistor instead the rising and falling delays were 264 ps and 543 ps. The cause is the nfet threshold of about 0.7 V. We removed the tail and compare device currents directly.
- **One comparator with a keeper.** With the reference stopped high, in and mean both reach 1.8 V. The in-side nfet then runs in triode because the pfet diode cannot carry its current, so the comparator is unbalanced towards low and would give a false edge. We split the job into a set and a reset comparator, each enabled only while its edge is due.
- **Mirror on the input side and a separate latch.** The first set and reset version drove a latch through its own stage. The mirror had to wait for the diode node to fall by a threshold, and the delay was 142 ps with 0.14 ps/mV. Moving the mirror to the mean side and letting both comparators drive qb directly gave 90 ps and under 0.02 ps/mV.
- **Enable at one end only.** With only the footer (or header) switched off, the path from the diode through the mean-side and in-side devices pulled qb over as the mean approached the stopped level. The stopped-high run showed 13,800 out edges in 8 us. A second switch at the mirror end (set_supply, reset_ground) removed them.
- **Slow and cold crossing.** At ss, -40 C and 1.71 V the first sizing gave 0.031 ps/mV, with the delay falling as vdd rose. Most of it came from the output inverter (pfet w=10) switching on the slow qb edge, and a little from the drop across the set comparator's enable switch (w=8). With the pfet at w=20 (nfet w=3) and the switch at w=24 it is 0.014 ps/mV there, and the three corners stay under 0.003 ps/mV.
- **Bench artefacts.** In ngspice control code `>` redirects output, so the edge count uses `gt`. The first sensitivity read 0.02 ps/mV because of the seven-digit crossing times noted above.
- **Extra edges from a discharged mean at ss.** At ss_125C_1v71 the start run gave 247 out rises for 240 reference rises. In the first 7 cycles out rose a second time about 1 ns after each reference fall (6.3, 14.7 and 23.0 ns against reference rises at 1.0, 9.3 and 17.7 ns). With the mean still near 0 V, both pfets of the reset comparator have their gates near 0 V and conduct fully. When out fell, outb cut the head first, but the ground switch under the mirror waited for out_late, so qb drained through reset_in, reset_head, reset_ref and the diode, and reset_load, whose gate the diode had left near 1 V, pulled qb further down. qb fell from 1.4 V to 0.9 V and out rose again. A clamp that pulled the mirror gate to ground from outb left the same path open through itself and gave 18 rises in 60 ns. The ground switch now takes out itself, so the mirror is cut before the head, and qb stays at vdd. The start run gives 240 rises at every corner, and the rising delay grows by 2.5 to 2.7 ps because out carries the switch's gate.
