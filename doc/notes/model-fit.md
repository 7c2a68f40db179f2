# Block measurements for the loop model

The loop model takes its DCO, TDC, divider, supply and noise figures from transistor runs of the blocks at the corner being judged. `benches/fit.py` makes those runs inside a command bench (it reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`), reduces them, and returns the parameter dictionary that the model reads. It also writes the dictionary to `parameters_fine.json` or `parameters_loop.json` in the run folder.

```python
parameters = fit.measure_corner(work_folder, step="fine" | "loop", preset=None)
```

Step `fine` runs the tank at T_DCO/200 (1.302 ps) and measures everything below. Step `loop` runs at T_DCO/25 (10.42 ps), the step of the whole-loop deck, so that the locking run compares the model with the transistor loop like with like. It needs the preset (coarse, fine units) and measures only the DCO around it, the TDC and the divider latency. Every ngspice failure raises, and every deck's CPU time is printed to stderr.

## Parameter keys

Besides the keys that the model requires, the dictionary carries these.

| Section | Key | Meaning |
|---|---|---|
| dco | `lock_band_holds_target` | false where no band holds 3.84 GHz |
| dco | `lock_fine` | code of the run nearest 3.84 GHz |
| dco | `fine_line_residual_hz` | rms distance of the run's codes from the line that gives `fine_step_hz` |
| dco | `lock_band_f_fine0_hz`, `lock_band_f_fine63_hz` | the lock band's own ends (step `fine`) |
| dco | `hold_fine`, `f_hold_hz`, `swing_v` | hold code, its frequency and the single-ended peak swing of tank_p |
| dco | `hold_period_pp_ps`, `hold_swing_pp_v` | spread of the period and of the cycle peak at the hold code, over the 2 ns after the kicks |
| tdc | `mode1_code`, `zero_skew_code`, `period_ratio`, `lock_ps`, `step_s` | as in the TDC testbench, and the TDC deck's step |
| divider | `latency_spread_ps`, `edges` | spread of the latency and the number of ckr edges read |
| supply | `buffer_delay_ps`, `ref_buffer_delay_ps` | the two buffer delays at vdd |
| noise | `isf_rms_rad_per_c`, `isf_dc_rad_per_c` | phase advance per charge into tank_p, rms and mean over the cycle |
| noise | `kick_c`, `kicks`, `kick_phase_cycles`, `kick_delay_s` | the kicks, the phase of each after a rising crossing, and the delay that a positive kick causes there |
| noise | `pair_a2_per_hz_1mhz`, `pair_white_a2_per_hz`, `pair_flicker_corner_hz`, `pair_a2_per_hz_1mhz_by_phase` | drain current noise of one pair device, mean over the cycle and at each of its 12 points |
| noise | `bias_a2_per_hz_1mhz`, `bias_white_a2_per_hz`, `bias_flicker_corner_hz`, `bias_mirror_ratio` | bias current noise into the core's mirror diode, and the mirror ratio to one pair device |
| noise | `tdc_cell_v2_per_hz`, `tdc_jitter_rms_s`, `ref_buffer_v2_per_hz`, `ref_buffer_jitter_rms_s` | input-referred white noise and the jitter estimates |
| noise | `estimates` | the keys that are estimates: the two jitters, and the densities of devices held at frozen points of a large-signal cycle |
| | `cpu_s` | CPU seconds of each deck and in total |

## Decks

| Deck | Content | What it gives |
|---|---|---|
| `dco/codes.sp` | bias_gen, DCO, dco_buffer, divider and the top level's loads, one transient in pipe mode | band table, lock band, fine codes around 3.84 GHz, kicks, supply step, divider latency, bias points |
| `tdc/tdc.sp` | `benches/tdc.sp` with every line node written out | code transitions, mode-1 code, mean step, lock point |
| `tdc_supply/tdc.sp` | the same deck to the second register edge, TDC supply 10 mV higher | TDC lock point against supply |
| `dco_buffer/buffer.sp` | `benches/dco_buffer_supply.sp` | buffer delay and its supply sensitivity |
| `ref_buffer/ref_buffer.sp` | `benches/ref_buffer.sp` timing part, at vdd and vdd + 10 mV | reference buffer delay and its supply sensitivity |
| `noise/noise.sp` | M1 at 12 points of the cycle, bias_gen into the core's mirror diode, `.noise` | drain current noise of the pair, bias current noise |
| `stage_noise/stage.sp` | slow TDC cell at its trip point, reference buffer at its threshold, `.noise` | input-referred noise for the two jitter estimates |

The DCO deck has the top level's loads: coarse lines through a kit buf_1, fine lines straight into the bank's own inverters, 8 fF of tank wire a side, clk_out with 50 fF and a clkbuf_16, and ckr loaded by an inv_1 for the TDC inputs, the logic's clkbuf_1 and 10 fF of wire.

## DCO codes

The transient steps through coarse 0, 8, ..., 56, 63 at fine 0, then back at fine 63, with the segment lengths of the DCO testbench (0.84 ns, plus 1 ns after a change of coarse bit 3 or above or of every fine line, after a 4 ns start). It pauses there. The band table is interpolated linearly in 1/f² to every coarse code, and the lock band is the one whose range centre lies nearest 3.84 GHz among those that hold it. The coarse lines move to it through `alter` on a dc source in series with each line, and the run measures the band's own ends, 3 ns each, and pauses again.

The fine code that holds 3.84 GHz is estimated from those two ends, linear in 1/f². The run then steps nine codes from 6 below that estimate to 2 above it, 1.04 ns each, and holds the code 2 below it. The estimate reads 2 to 4 codes high at tt and ss, which is why the codes are not centred on it. Every fine unit is the same cell, so only the number of lines at 1 sets the tank. The sources step lines 0 to 7 through the sweep, and `alter` sets as many of lines 8 to 62 as the first code needs. During this part the lines are therefore not a thermometer. That is exact in the schematic, and would not be on a drawn bank with mismatch.

Each code is read over its last two whole periods (the divide-by-2 input loads odd and even cycles differently), and the hold over six. `fine_step_hz` is the slope of a least-squares line through the nine codes, and `lock_fine` the code nearest 3.84 GHz. Where no band holds 3.84 GHz, `lock_coarse` is the band with the nearest end, `lock_band_holds_target` is false, and the codes run at the end of the bank nearest the target.

At step `loop`, the preset band is held 10 ns at fine 63 for the bias to settle, then fine 0, then the codes from 3 below the preset's integer part to 5 above it.

## Impulse sensitivity

Twenty triangular kicks of 5 fC (10 ps wide) enter tank_p at the hold code, 3.05 periods apart, so the phase moves by a twentieth of a cycle from one kick to the next. The kicks alternate in sign. The zero crossings of the differential tank are fitted with an offset, a period, a steady drift of the period and one step per kick, leaving out the crossings within one period after each kick. With kicks of one sign the steps add up to a ramp that the period absorbs, and a drift of 0.1 MHz over the train moved the mean of the steps as far as the mean itself. The dictionary gives the phase advance per charge in rad/C, its rms and its mean over the cycle, and the phase and delay of every kick. The tank's single-ended peak swing is given too, for normalising to the usual q_max.

## Device noise

`.noise` uses the default solver, because KLU breaks it. M1 is copied from the corner's netlist and held at its node voltages at 12 phases of one cycle of the hold code, with the drain current read through a zero-volt source and a noiseless CCVS. The pair's density is the mean of the 12 power spectra, because the noise is cyclostationary and the estimate uses its mean. At some phases M1 is off and its density is near zero and rises with frequency, so the flicker corner is taken from the mean spectrum. The corner is the lowest frequency where the density has fallen to twice its white floor (the lowest density of the 1 kHz to 10 GHz sweep).

The bias entry is the noise current that bias_gen delivers into the core's mirror diode (xmd). The mirror ratio to one pair device (20) is given with it, so the model can refer it to the pair.

The TDC and reference-buffer jitters are estimates from the input-referred white noise density S at the switching point, over a noise bandwidth of 1/(4τ), divided by the input slope: σ = √(S/4τ)/slope. For a TDC cell, τ is its measured delay and the slope is that of a start node at half supply. The lock-point measurement passes 16 cells on each line, two inverters a cell, so the TDC figure is √64 times the cell's. For the reference buffer, τ is its delay and the slope is that of the 200 ps reference edge.

## TDC

The TDC deck is `benches/tdc.sp` with its own sources, drivers and loads, run at 7 ps (that bench's step, within 0.2 ps of a 1 ps step on every bin) at step `fine`, and at T_DCO/25 at step `loop`. The reduction follows the TDC testbench. The bins below the zero-skew code come from the zero-skew cycle and those above from the mode-1 cycle, and the arbiter threshold is the middle of the bracket of both registered codes. Transition k (code k to k + 1) lies at the skew

    edge[k] = threshold - gap_0 + bins[0] + ... + bins[k-1]

where gap_0 is the first stage's stop-less-start arrival at zero skew. `lock_ps` is the centre of code 8, as in the testbench. `period_codes` is the mode-1 code less 8.

The lock point against supply comes from a second run of the first two cycles with the TDC's supply 10 mV higher (the clock drivers stay at vdd). The threshold is taken as unchanged, so the lock point moves by the mean change of the zero-skew gaps at stages 7 and 8, negated.

## Supply

| Figure | Made from |
|---|---|
| `dco_pushing_hz_per_v` | the hold code over six periods before and 4 ns after a 20 mV supply step (100 ps ramp) in the DCO transient, code lines at the old level |
| `buffer_ps_per_mv` | the DCO output buffer testbench, sign kept |
| `tdc_ps_per_mv` | the TDC runs above |
| `ref_buffer_ps_per_mv` | the sixth reference edge at vdd and vdd + 10 mV, sign kept. The buffer's mean starts settled, so the sixth edge reads within 0.0001 ps/mV of the eighteenth that the reference-buffer testbench uses, in a third of the run |

## Divider latency

`latency_ps` is the time from the falling tank crossing that launches a ckr edge to that edge at half supply, averaged over the ckr edges of the DCO run before the supply step. The launching crossing is the first one after the retimer's early stage rises, less one period, as in the divider testbench. Unlike that testbench, the tank here is the DCO's own, at its full swing.

## Results

All figures are from the schematic, from `measure_corner(step="fine")` run in the environment that `signoff sim signoff/deltank.toml model --corner NAME` sets up.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Band table, coarse 63 fine 63 to coarse 0 fine 0 | 3.615 to 4.059 GHz | 3.408 to 3.854 GHz | 3.859 to 4.264 GHz |
| Lock band | 28 | 0 | 63, holds no 3.84 GHz (nearest end) |
| Lock band at fine 0 and 63 | 3848.57, 3828.70 MHz | 3850.35, 3828.47 MHz | 3869.57, 3863.24 MHz |
| Codes run, nearest 3.84 GHz | 21 to 29, 23 at 3840.11 MHz | 24 to 32, 28 at 3839.82 MHz | 55 to 63, 59 at 3847.54 MHz |
| `fine_step_hz` (rms off the line) | 0.3285 MHz (0.015 MHz) | 0.3716 MHz (0.020 MHz) | 0.815 MHz (9.1 MHz), not usable |
| Hold code, frequency | 25, 3839.52 MHz | 28, 3839.83 MHz | 59, 3851.34 MHz |
| Period and cycle-peak spread at the hold code, after the kicks | 0.006 ps, 0.001 V | 0.001 ps, 0.001 V | 0.29 ps, 0.53 V |
| Tank peak swing a side | 1.35 V | 1.25 V | 1.61 V |
| DCO pushing | -24.8 MHz/V | -1.9 MHz/V | -7.3 MHz/V |
| TDC mean step, `period_codes` (period ratio) | 11.23 ps, 23 (23.19) | 13.27 ps, 20 (19.63) | 9.79 ps, 27 (26.60) |
| TDC transitions 0 and 39, `lock_ps` | -81.9, 356.1, 1.87 ps | -99.4, 418.1, -0.85 ps | -74.7, 307.2, -1.01 ps |
| TDC lock point against supply | 0.011 ps/mV | -0.0017 ps/mV | -0.146 ps/mV |
| DCO buffer delay, against supply | 58.8 ps, -0.181 ps/mV | 96.8 ps, -0.196 ps/mV | 16.5 ps, -0.153 ps/mV |
| Reference buffer delay, against supply | 87.2 ps, 0.0022 ps/mV | 99.7 ps, 0.0020 ps/mV | 69.3 ps, 0.0010 ps/mV |
| Divider latency (spread over the edges) | 254.4 ps (0.03 ps) | 307.8 ps (0.10 ps) | 180.9 ps (8.9 ps) |
| Phase advance per charge, rms and mean | 2.24e11, 7.6e8 rad/C | 2.34e11, 9.4e6 rad/C | 9.6e12, -2.1e11 rad/C |
| Pair drain noise at 1 MHz, white floor, flicker corner | 2.5e-20, 1.7e-22 A²/Hz, 356 MHz | 1.8e-20, 2.0e-22 A²/Hz, 204 MHz | 5.0e-20, 1.7e-22 A²/Hz, 744 MHz |
| Bias noise into the mirror at 1 MHz, white floor, flicker corner | 2.4e-21, 1.1e-23 A²/Hz, 190 MHz | 3.0e-21, 1.3e-23 A²/Hz, 194 MHz | 2.2e-21, 9.7e-24 A²/Hz, 231 MHz |
| TDC and reference buffer jitter (estimates) | 122 fs, 295 fs rms | 166 fs, 212 fs rms | 94 fs, 282 fs rms |
| CPU: DCO, TDC, TDC supply, the rest | 324, 172, 135, 24 s | 295, 167, 132, 32 s | 310, 175, 144, 27 s |
| CPU for the corner | 656 s (10.9 min) | 626 s (10.4 min) | 656 s (10.9 min) |

Step `loop` at tt_027C_1v80 with the preset (28, 23.2) took 179 CPU s (DCO 25 s, TDC 153 s). At that step band 28 runs 3819.6 to 3822.3 MHz over codes 20 to 28, about 19 MHz below the step `fine` figures, close to the 20 MHz that the (ωh)²/12 rule for the trapezoidal step predicts. The TDC gives 23 period codes, a mean step of 11.20 ps and `lock_ps` 2.70 ps there. At ss_125C_1v71 (preset (0, 10), 189 CPU s) the top band reaches only 3830.9 MHz at fine 0 at that step, so the loop deck cannot reach 3.84 GHz at the slow corner.

At ff_n40C_1v89 the tank swing is modulated by about 0.5 V with a period of about 18 DCO cycles (near 210 MHz), and the period follows it by ±0.9 ps. The fine codes, the kicks and the divider latency there are therefore not usable, and the JSON's spread figures show it. Two runs of the same code at each corner gave the same figures to the digits printed.

## Failures met

- The first sweep held seven codes centred on the estimate from the lock band's ends, with the fine-0 end read 1.84 ns after every fine line switched. At tt all seven lay below 3.84 GHz. Both ends now get 3 ns, and the nine codes run from 6 below the estimate to 2 above it.
- With kicks of one sign, the mean of the impulse sensitivity changed sign between two runs at neighbouring codes (+5.0e10 and -1.9e10 rad/C at tt), because the slow drift of the period over the train was taken for it. The kicks now alternate in sign and the fit has a drift term.
- A flicker corner per bias point failed at ss, because M1 is off at some phases and its density there rises with frequency. The corner is now taken from the mean spectrum over the cycle.
- At ff_n40C_1v89 the DCO amplitude and period are modulated near 210 MHz (table above). The peak detectors of the amplitude limiter act on the mirror node through a corner near 200 MHz, close to the modulation, so that loop is the likely cause. No run has checked it yet. A fix belongs to the DCO, for example one dominant pole in that loop (a slower mirror node or detector) or a tail source in its place. The fit reports the spread and goes on, as it must where no band holds 3.84 GHz.
