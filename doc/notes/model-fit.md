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
| dco | `step_s`, `kick_step_s` | the steps of the DCO deck and of the kick deck |
| dco | `f_kick_code_hz` | the hold code's frequency in the kick deck, before the kicks |
| dco | `after_jump_s_hz` | time after the jump to the lock band and the frequency over each four periods of the wait |
| dco | `hold_fine`, `f_hold_hz`, `swing_v` | hold code, its frequency and the single-ended peak swing of tank_p |
| dco | `amplitude_loop_v` | the amplitude loop's output (amp_out) at the hold code in the DCO deck, which presets the kick deck |
| dco | `hold_period_pp_ps`, `hold_swing_pp_v` | spread of the period and of the cycle peak at the hold code in the DCO deck, over the 2 ns after the kicks' time |
| tdc | `mode1_code`, `zero_skew_code`, `period_ratio`, `lock_ps`, `step_s` | as in the TDC testbench, and the TDC deck's step |
| divider | `latency_spread_ps`, `edges` | spread of the latency and the number of ckr edges read |
| supply | `buffer_delay_ps`, `ref_buffer_delay_ps` | the two buffer delays at vdd |
| supply | `dco_pushing_rail_hz_per_v` | the tank's pull by vdd_dco alone, from the rail pulse with vdd held |
| supply | `dco_pushing_direct_hz_per_v`, `dco_pushing_direct_fast_hz_per_v`, `dco_pushing_direct_tau_s` | the rest of the vdd path after the vdd step, settled and fast shares and the pole between them |
| supply | `pushing_fit` | residuals, windows and spreads of the two fits |
| supply | `rail_transfer` | vdd_dco over vdd from the AC deck, with vref over vdd and the operating point's rail and tail current |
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
| `dco/codes.sp` | bandgap, dco_ldo, bias_gen, DCO, dco_buffer, divider and the top level's loads, one transient at T_DCO/50 in pipe mode | band table, lock band, fine codes around 3.84 GHz, vdd step and rail pulse, divider latency |
| `rail_transfer/rail.sp` | the same circuit at the hold code, `.ac` from vdd at the operating point | rail transfer and vref over vdd |
| `dco_kicks/kicks.sp` | the same circuit at the lock band and the hold code, amp_out preset at `amplitude_loop_v`, T_DCO/200 | impulse sensitivity, bias points for `.noise` |
| `tdc/tdc.sp` | `benches/tdc.sp` with every line node written out | code transitions, mode-1 code, mean step, lock point |
| `tdc_supply/tdc.sp` | the same deck to the second register edge, TDC supply 10 mV higher | TDC lock point against supply |
| `dco_buffer/buffer.sp` | `benches/dco_buffer_supply.sp` | buffer delay and its supply sensitivity |
| `ref_buffer/ref_buffer.sp` | `benches/ref_buffer.sp` timing part, at vdd and vdd + 10 mV | reference buffer delay and its supply sensitivity |
| `noise/noise.sp` | M1 at 12 points of the cycle, bias_gen into the core's mirror diode, `.noise` | drain current noise of the pair, bias current noise |
| `stage_noise/stage.sp` | slow TDC cell at its trip point, reference buffer at its threshold, `.noise` | input-referred noise for the two jitter estimates |

The DCO deck has the top level's loads: coarse lines through a kit buf_1, fine lines straight into the bank's own inverters, 8 fF of tank wire a side, clk_out with 50 fF and a clkbuf_16, and ckr loaded by an inv_1 for the TDC inputs, the logic's clkbuf_1 and 10 fF of wire.

## DCO codes

The DCO deck runs at T_DCO/50 (5.21 ps), which is 50 steps a cycle, and the kicks run in a deck of their own at T_DCO/200 (Impulse sensitivity below). Trapezoidal integration runs the tank slow by about (ωh)²/12 at that step, 5 MHz at 3.84 GHz, so every frequency is read from cubic zero crossings and has the warping of the steps that the solver took inside its window taken out (`dco.unwarped_frequency`). A fine step is a difference of two such frequencies, and the warping cancels in it to well under 1 %. `FIT_DCO_STEPS=200` in the environment runs the same deck at T_DCO/200, which is how the comparison in Step of the DCO deck was made.

The transient starts at coarse 0 and fine 0 and reads the ends of coarse 0, 16, 32, 48 and 63, fine 0 and 63 in turn so that all fine lines switch once a band. A reading is the last two whole periods of its segment. The first comes after a 30 ns start. Each later one waits 0.84 ns plus the longest of these:

- 15 ns where a coarse bit turns off, since its plates refill through the bias resistors with an RC near 5 ns (only 16 to 32 does so in this order)
- 6 ns where bit 3 or above turns on, and 3 ns where bit 2 is the highest bit that changes, as in the DCO testbench
- 3 ns where every fine line switches

The run pauses there. The band table is interpolated linearly in 1/f² to every coarse code, and the lock band is the one whose range centre lies nearest 3.84 GHz among those that hold it. The coarse lines move to it through `alter` on a dc source in series with each line, at fine 63. After the jump from 63 to 25 at tt_027C_1v80 the tank read 3803.6 MHz at 4 ns, 3821.3 MHz at 16 ns and 3825.8 MHz at 35 ns, still rising by 0.09 MHz/ns. Large coarse steps that only turn bits on leave a similar, smaller tail (0.2 MHz/ns 6 ns after 32 to 48), so the slow part is not the plates alone. The band's fine-63 end is read 35 ns after the jump and its fine-0 end 3 ns later. The run reads the frequency over every four periods of the wait, and the dictionary carries them (`after_jump_s_hz`).

The fine code that holds 3.84 GHz is estimated from the lock band's two ends, linear in 1/f². The run then steps nine codes from 4 below that estimate to 4 above it, 1.04 ns each after a 2 ns first code, and holds the estimate. The tank is still drifting up by about 0.05 MHz/ns when the sweep starts, and a sweep in ascending order read 0.461 MHz a unit at tt where the same deck in the order below reads 0.498. The codes therefore run in the order 2, 3, 8, 7, 4, 1, 0, 5, 6 above the first, which is orthogonal to a linear and a quadratic drift. The slope on the code is fitted together with a quadratic in the run order, and that drift is taken out of every code's frequency, referred to the last code run. The rms distance from the line fell from 0.089 to 0.006 MHz with it. Every fine unit is the same cell, so only the number of lines at 1 sets the tank. The sources step lines 0 to 7 through the sweep, and `alter` sets as many of lines 8 to 62 as the first code needs. During this part the lines are therefore not a thermometer. That is exact in the schematic, and would not be on a drawn bank with mismatch.

Each code is read over its last two whole periods (the divide-by-2 input loads odd and even cycles differently), and the hold over six. `fine_step_hz` is the slope of a least-squares line through the nine codes, and `lock_fine` the code nearest 3.84 GHz. Where no band holds 3.84 GHz, `lock_coarse` is the band with the nearest end, `lock_band_holds_target` is false, and the codes run at the end of the bank nearest the target.

At step `loop`, the preset band is held 30 ns at fine 63 for the bias to settle, then fine 0, then the codes from 3 below the preset's integer part to 5 above it. That deck runs at T_DCO/25 with the warping left in, as in the loop deck.

## Impulse sensitivity

The kicks run in their own deck at T_DCO/200, since their mean is a few hundredths of their rms and the DCO deck's step does not resolve it (Step of the DCO deck). The deck starts from the operating point at the lock band and the hold code, with amp_out preset at the level that the DCO deck read over the 3 ns before its supply step (`amplitude_loop_v`). It holds 12 ns and then kicks. From the fixed 0.72 V preset at tt_027C_1v80 the swing settled within 8 ns and amp_out stayed within 2 mV of its final level, while vdd_dco fell from 1.344 to 1.311 V over about 25 ns. At ff_n40C_1v89 the swing reached 0.44 V a side only after 10 ns and amp_out settled 22 mV higher, at 0.742 V. Those probes ran at T_DCO/50 on the coarse bank before its xhigh segments. The rail still moves during the kicks, and the phase fit's drift terms take up the slow change of the period that follows. The DCO deck holds the code through the same time without kicks, for the period and peak spread. Twenty triangular kicks of 5 fC (10 ps wide) enter tank_p, 3.05 periods apart, so the phase moves by a twentieth of a cycle from one kick to the next. The kicks alternate in sign. The zero crossings of the differential tank are fitted with an offset, a period, a steady drift of the period and one step per kick, leaving out the crossings within one period after each kick. With kicks of one sign the steps add up to a ramp that the period absorbs, and a drift of 0.1 MHz over the train moved the mean of the steps as far as the mean itself. The dictionary gives the phase advance per charge in rad/C, its rms and its mean over the cycle, and the phase and delay of every kick. Both are averages over the cycle by the trapezoidal rule on the kicks' sorted phases, wrapped at one cycle. The kicks are spaced by 3.05 periods of 3.84 GHz, and where the tank runs 5 MHz faster the twenty phases span 1.03 cycles, so a plain mean counts the overlap twice. At tt_027C_1v80 that error reached ±4e10 rad/C, ten times the mean itself, and changed sign with the kick deck's start.

The kick deck's start was checked at tt_027C_1v80 at coarse 25 and fine 34, on the same circuit (T_DCO/200, schematic). The rms agrees within 1 %. The mean stays within ±4e9 rad/C, 0.6 % of the rms, but changes sign between the three starts, so the train does not resolve it more finely than that. The model's bias share moves by 2.5 dB over that range.

| Start, amp_out preset | Run | Kick deck CPU | rms | mean | plain mean |
|---|---|---|---|---|---|
| 30 ns, 0.72 V | `build/work-fit2-probe/ref30` | 403 s | 6.55e11 rad/C | +4.0e9 rad/C | -4.3e10 rad/C |
| 20 ns, 0.7256 V | `build/work-fit2-probe/pre20` | 362 s | 6.60e11 rad/C | +3.8e9 rad/C | +4.8e10 rad/C |
| 10 ns, 0.7256 V | `build/work-fit2a-model-tt` | 296 s | 6.59e11 rad/C | -3.0e9 rad/C | -3.3e10 rad/C |

The kick deck reads the hold code 5 MHz above the DCO deck at tt (3845.2 MHz after a 30 ns start against 3840.4 MHz), where the two agreed within 0.5 MHz before the coarse bank's xhigh segments. The DCO deck reaches the code after the band ends and the sweep, and the kick deck starts from the operating point, so the off plates' state seems to depend on the history. The ISF is read at the kick deck's own period. The tank's single-ended peak swing is given too, for normalising to the usual q_max.

## Device noise

`.noise` uses the default solver, because KLU breaks it. M1 is copied from the corner's netlist and held at its node voltages at 12 phases of one cycle of the hold code in the kick deck, with the drain current read through a zero-volt source and a noiseless CCVS. The pair's density is the mean of the 12 power spectra, because the noise is cyclostationary and the estimate uses its mean. At some phases M1 is off and its density is near zero and rises with frequency, so the flicker corner is taken from the mean spectrum. The corner is the lowest frequency where the density has fallen to twice its white floor, the lowest density of the sweep, which at least three points must lie within 25 % of. The sweep runs from 1 kHz to 4 GHz. The bias current into the mirror diode is white near 1.7e-23 A²/Hz from about 100 MHz to 2 GHz and rolls off above that, and a sweep to 10 GHz took its floor from the roll-off (Failures met). The pair's white noise that the ISF upconverts lies near the tank's frequency, so 4 GHz also bounds the pair's floor.

The bias entry is the noise current that bias_gen delivers into the core's mirror diode (xmd). The mirror ratio to one pair device (20) is given with it, so the model can refer it to the pair.

The TDC and reference-buffer jitters are estimates from the input-referred white noise density S at the switching point, over a noise bandwidth of 1/(4τ), divided by the input slope: σ = √(S/4τ)/slope. For a TDC cell, τ is its measured delay and the slope is that of a start node at half supply. The lock-point measurement passes 16 cells on each line, two inverters a cell, so the TDC figure is √64 times the cell's. For the reference buffer, τ is its delay and the slope is that of the 200 ps reference edge.

## TDC

The TDC deck is `benches/tdc.sp` with its own sources, drivers and loads, run at 7 ps (that bench's step, within 0.2 ps of a 1 ps step on every bin) at step `fine`, and at T_DCO/25 at step `loop`. The reduction follows the TDC testbench. The bins below the zero-skew code come from the zero-skew cycle and those above from the mode-1 cycle, and the arbiter threshold is the middle of the bracket of both registered codes. Transition k (code k to k + 1) lies at the skew

    edge[k] = threshold - gap_0 + bins[0] + ... + bins[k-1]

where gap_0 is the first stage's stop-less-start arrival at zero skew. `lock_ps` is the centre of code 8, as in the testbench. `period_codes` is the mode-1 code less 8.

The lock point against supply comes from a second run of the first two cycles with the TDC's supply 10 mV higher (the clock drivers stay at vdd). The threshold is taken as unchanged, so the lock point moves by the mean change of the zero-skew gaps at stages 7 and 8, negated.

## Supply

The model turns ripple on vdd into a frequency deviation of the DCO through

    K(f) = K_direct(f) + K_rail H_rail(f)
    K_direct(f) = K_settled + (K_fast - K_settled) j2πfτ / (1 + j2πfτ)

where H_rail is vdd_dco over vdd, K_rail the tank's pushing on its own rail, and K_direct every other path from vdd to the tank (bias_gen, the bandgap's vref into the amplitude loop's reference, and the buffer and divider on vdd). The two pushing figures come from two disturbances in the DCO deck at the hold code, each read over back-to-back windows of four periods (an even count, because the divider loads odd and even cycles differently).

| Figure | Made from |
|---|---|
| `dco_pushing_rail_hz_per_v` | a 1 mA current pulse drawn from vdd_dco by a bench source for 15 ns while vdd holds, so the bandgap, bias_gen and the regulator's reference stay put. The windows run from 3 ns before the pulse to 30 ns after its start, and are fitted to a constant, a linear drift and the mean of vdd_dco in each window |
| `dco_pushing_direct_hz_per_v`, `dco_pushing_direct_fast_hz_per_v`, `dco_pushing_direct_tau_s` | a 50 mV vdd step (100 ps ramp) 3 ns after the kicks' time. The rail's share, K_rail times the move of vdd_dco from its mean before the step, is taken out of every window from 3 ns before to 60 ns after the step, and the rest is fitted to a step through one pole at every τ of a log grid from 0.5 to 200 ns. The best τ must lie inside the grid. Windows that start within 1 ns of the step are left out, because they hold the supply edge's coupling into the tank |
| `rail_transfer` | AC from vdd to vdd_dco (and to vref) at the operating point, with the bandgap, dco_ldo and bias_gen on vdd and the DCO at the lock band and the hold code. The DCO does not oscillate there, so its amplitude loop rests at the tail's ceiling (`tail_ma`) and the regulator carries three to four times the running load. The table's note says so, and keeps the running amp_out level beside it |
| `buffer_ps_per_mv` | the DCO output buffer testbench, sign kept |
| `tdc_ps_per_mv` | the TDC runs above |
| `ref_buffer_ps_per_mv` | the sixth reference edge at vdd and vdd + 10 mV, sign kept. The buffer's mean starts settled, so the sixth edge reads within 0.0001 ps/mV of the eighteenth that the reference-buffer testbench uses, in a third of the run |

The vdd step comes before the rail pulse, because the pulse upsets the amplitude loop for tens of ns. `pushing_fit` keeps the fit's own figures: the rms residual, the share of the pole still unsettled at the last window (`unsettled_share`), the rail's move after the step, the drift of the hold before the step (`drift_before_hz_per_s`), and for the pulse its drift, residual and the rail's spread (`rail_fit`). The two parts add 64 ns to the DCO deck, whose CPU time rose from about 430 s to 580 to 600 s (Results below).

At the operating point the amplitude loop rests at the tail's ceiling, near 8 mA at typical against the oscillating DCO's 2.06 mA. A source that held amp_out at its running level gave the running load, but it is an ideal element inside the core, so the deck takes the operating point as it is. The deck sets `.nodeset v(vdd_dco)=1.35`, because signoff's simulator settings once found a false operating point with the rail above the supply, and the fit fails where the operating point's rail lies more than 5 % from 1.35 V.

### What carries the ripple

The bandgap's vref follows vdd at -21 dB at 100 kHz and -5 to -6 dB from 1 to 10 MHz at tt, and the regulator passes vref to the rail. In this deck, with the bandgap and bias_gen on vdd as in the top level, the rail's rejection at typical is 19.8, 8.5, 40.6 and 22.5 dB at 0.1, 1, 10 and 50 MHz. The dco_ldo testbench with the bandgap on a clean source read 39.8, 26.9, 26.6 and 33.5 dB, and with both on the rippled vdd 19.9, 8.3, 40.1 and 33.0 dB (`doc/notes/regulator.md`), so below 10 MHz the rail's ripple is set by the bandgap's rejection and not by the regulator's.

The tank's pushing on its rail is small. At tt the 1 mA pulse moves the rail by 14 mV and the tank by about 0.3 MHz, so K_rail is -21 MHz/V, where the earlier fit, which took its rail share from the vdd step, read -392 MHz/V. That figure was a proxy for the other transients that follow a vdd step. The pulse does not fit a static coefficient well. After the pulse ends the rail overshoots while the amplitude loop recovers, and the tank moves against the sign that the pulse itself gave, which leaves an 81 kHz residual at tt and 124 kHz at ss. A slower part of K_rail cannot be told apart from the drift in 30 ns.

K_direct dominates at every corner. After the vdd step amp_out rises by 3 mV over about 30 ns at tt, and the tank follows with τ = 19 ns from -8.7 to +29.6 MHz/V. Most of it comes through vref. Two trial decks at tt outside signoff (the hold code from the operating point, a 50 mV vdd step at 25 ns) differ only in the bandgap's supply. With the bandgap on vdd, vref rises by 28 mV and the tank is 1.05 MHz higher 40 to 60 ns after the step than with the bandgap on a clean source, which is 21 MHz/V on vdd, or 37 MHz per volt of vref through the amplitude loop's reference.

The model holds K_settled down to 100 kHz, although vref's own transfer falls from 0.57 at 1 MHz to 0.09 at 100 kHz. The share through vref is therefore read high below about 1 MHz. At ss the hold was still rising by 0.069 MHz/ns before the step, and that drift was not taken out of the step.

### Results

The runs are `signoff sim signoff/deltank.toml model --corner NAME` on the schematic, with the rail transfer at the operating point as committed. The pushing and transfer figures are the fit's, and the jitter figures come from the model fitted to them at the corner. Jitter and phase noise are estimates.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| CPU: DCO deck, kick deck, rail transfer, whole fit | 587, 295, 21, 1,058 s | 566, 248, 5, 975 s | 660, 226, 16, 1,051 s |
| K_rail (rail spread in the pulse, residual) | -21.2 MHz/V (13.8 mV, 81 kHz) | 75.0 MHz/V (15.4 mV, 124 kHz) | -54.7 MHz/V (13.5 mV, 85 kHz) |
| K_fast, K_settled, τ | -8.7, 29.6 MHz/V, 19.3 ns | -29.8, -59.1 MHz/V, 19.3 ns | -6.0, 39.5 MHz/V, 10.5 ns |
| Unsettled at the last window, residual, hold drift before the step | 4.7 %, 72 kHz, 0.008 MHz/ns | 4.7 %, 43 kHz, 0.069 MHz/ns | 0.4 %, 54 kHz, -0.003 MHz/ns |
| Rail rejection at 0.1, 1, 10, 50 MHz | 19.8, 8.5, 40.6, 22.5 dB | 15.0, 9.2, 26.9, 24.4 dB | 23.8, 9.1, 35.6, 22.3 dB |
| vref over vdd at the same points | -21.4, -5.0, -6.2, -16.5 dB | -16.4, -3.5, -6.7, -17.5 dB | -25.5, -7.2, -5.8, -15.5 dB |
| Tail current (the ceiling) and rail at the operating point | 7.89 mA, 1.341 V | 6.50 mA, 1.338 V | 8.79 mA, 1.334 V |
| Bandwidth, peaking | 3.69 MHz, 0.84 dB | 3.18 MHz, 0.91 dB | 2.57 MHz, 0.95 dB |
| Integrated jitter | 1.80 ps | 1.84 ps | 1.43 ps |
| Cold start, 72 runs | 23.2 us, none in cal_fail | 23.7 us, none in cal_fail | 23.3 us, none in cal_fail |
| DCO phase noise at 1 MHz | -114.8 dBc/Hz | -113.5 dBc/Hz | -113.5 dBc/Hz |
| Supply jitter (worst ripple) | 14.8 ps pp (2.97 MHz) | 28.9 ps pp (1.69 MHz) | 21.8 ps pp (0.55 MHz) |
| Linear loop, buffer alone | 15.8 ps pp, 3.5 ps pp | 25.7 ps pp, 3.9 ps pp | 21.7 ps pp, 3.0 ps pp |

The supply_jitter row (6 ps pp for 10 mV peak from 100 kHz to 50 MHz) is still missed, by 8.8 ps at tt, 22.9 ps at ss and 15.8 ps at ff, against 69.3, 95.2 and 9.7 ps pp with the earlier fit. At every corner the DCO's frequency deviation sets it, and the share on vdd other than the rail is the larger part at the worst ripple: in the linear loop at tt it alone gives 15.2 ps pp at 1.7 MHz and the rail's share 3.2 ps pp, at ss 31.8 and 9.6 ps pp at 1.7 MHz, and at ff 24.4 and 6.2 ps pp at 0.31 MHz. The two partly cancel, and the output buffer adds 3.0 to 3.9 ps pp at every frequency. At tt most of both DCO shares starts at the bandgap, whose vref follows vdd at -3.5 to -7 dB from 1 to 10 MHz and reaches the tank through the amplitude loop's reference and through the regulator. The bandwidth, peaking, integrated jitter and cold-start rows are met at all three corners.

## Divider latency

`latency_ps` is the time from the falling tank crossing that launches a ckr edge to that edge at half supply, averaged over the ckr edges of the DCO run before the supply step. The launching crossing is the first one after the retimer's early stage rises, less one period, as in the divider testbench. Unlike that testbench, the tank here is the DCO's own, at its full swing.

## Step of the DCO deck

The DCO deck was run twice at tt_027C_1v80 with the same netlist and schedule (the sweep then ran in ascending order and the kicks were in the DCO deck): `signoff sim signoff/deltank.toml model --corner tt_027C_1v80`, and the same with `FIT_DCO_STEPS=200`. Both are from the schematic.

| Figure | T_DCO/200 | T_DCO/50, warping taken out | Difference |
|---|---|---|---|
| Band ends at fine 0, coarse 0, 16, 32, 48, 63 | 4280.28, 3991.77, 3755.84, 3563.20, 3412.60 MHz | 4280.15, 3991.65, 3755.78, 3563.08, 3412.55 MHz | -0.05 to -0.13 MHz |
| Band ends at fine 63, same codes | 4237.05, 3955.71, 3728.06, 3538.37, 3392.58 MHz | 4236.92, 3955.65, 3727.93, 3538.30, 3392.54 MHz | -0.04 to -0.13 MHz |
| Lock band, its ends at fine 0 and 63 | 25, 3857.35 and 3825.88 MHz | 25, 3857.27 and 3825.78 MHz | -0.08, -0.10 MHz |
| Fine estimate, codes run | 34.54, 31 to 39 | 34.35, 30 to 38 | |
| Code 34 | 3840.599 MHz | 3840.547 MHz | -0.05 MHz |
| `fine_step_hz` (rms off the line) | 0.4543 MHz (0.011) | 0.4608 MHz (0.006) | +1.4 % |
| Pushing on vdd, on vdd_dco | 13.72, -391.9 MHz/V | 14.14, -397.7 MHz/V | +3.1 %, +1.5 % |
| Phase advance per charge, rms | 6.82e11 rad/C | 6.71e11 rad/C | -1.7 % |
| Phase advance per charge, mean | -1.2e9 rad/C | -6.1e10 rad/C | 50 times |
| Divider latency (spread) | 364.58 ps (0.13) | 364.86 ps (0.01) | +0.28 ps |
| Tank swing a side | 0.448 V | 0.447 V | |
| CPU of the DCO deck | 1,835 s | 403 s | |

Every frequency agrees within 0.13 MHz, the fine step within 1.4 % (the two runs swept different codes), and pushing, the rms of the kicks and the latency within 3 %. The mean of the kicks does not. At T_DCO/50 it corresponds to a mean delay of 0.012 ps a kick, the same with linear and cubic crossings, so it comes from the integration. The model's bias-noise share goes with its square: with the T_DCO/50 kicks the model gave -92.5 dBc/Hz at 1 MHz and 2.24 ps of integrated jitter, and with the T_DCO/200 run -116.5 dBc/Hz and 1.56 ps. The kicks therefore run at T_DCO/200 in their own deck, and everything else at T_DCO/50.

With the sweep in the order above and the kicks at T_DCO/200 in their own deck, `signoff sim signoff/deltank.toml model` gave the figures below (`build/work-fit-model-tt` and `build/work-fit-model-ss`). Those runs had the coarse bank before its xhigh segments, the kick deck's 30 ns start from the 0.72 V preset and the noise sweep to 10 GHz. The fit's figures are from the schematic, and the rest from the model fitted to it at the corner. Jitter and phase noise are estimates.

| Figure | tt_027C_1v80 | ss_125C_1v71 |
|---|---|---|
| CPU: DCO deck, kick deck, whole fit, model | 380, 498, 1,088, 114 s | 437, 498, 1,151, 112 s |
| Lock band, codes run, `fine_step_hz` (rms off the line) | 25, 30 to 38, 0.498 MHz (0.006) | 11, 19 to 27, 0.469 MHz (0.020) |
| Phase advance per charge, rms and mean | 6.59e11, -2.8e9 rad/C | 6.15e11, -2.0e10 rad/C |
| Pushing on vdd, on vdd_dco | 13.9, -397.9 MHz/V | -16.8, -328.6 MHz/V |
| Cold start, 72 runs | 23.2 us, none in cal_fail | 23.0 us, none in cal_fail |
| Bandwidth, peaking | 3.51 MHz, 0.88 dB | 3.09 MHz, 0.91 dB |
| Integrated jitter | 1.61 ps | 1.87 ps |
| DCO phase noise at 1 MHz | -115.1 dBc/Hz | -101.5 dBc/Hz |
| Supply jitter | 74.4 ps pp | 95.2 ps pp |

At ss the tank was still rising by 0.4 MHz/ns at the end of the 35 ns wait. The lock band's ends therefore read low, and the nine codes (3844.9 to 3841.2 MHz) stop short of 3.84 GHz. The model continues the band beyond them with their slope.

## Results

The runs below are `signoff sim signoff/deltank.toml model --corner NAME` with the noise sweep to 4 GHz, the kick deck preset from the DCO deck with a 10 ns start, and the ISF averaged over the cycle, all from the schematic. They are `build/work-fit2-model-tt` and `build/work-fit2-model-ff`. The model's rows come from the model fitted to them at the corner, and jitter and phase noise are estimates.

| Figure | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|
| Band ends at fine 0, coarse 0, 16, 32, 48, 63 | 4282.5, 3993.8, 3758.0, 3565.3, 3430.0 MHz | 4525.4, 4246.8, 4014.9, 3821.9, 3665.7 MHz |
| Band ends at fine 63, same codes | 4239.2, 3957.7, 3730.1, 3540.4, 3409.6 MHz | 4474.4, 4204.9, 3980.6, 3792.2, 3640.2 MHz |
| Lock band, its ends at fine 0 and 63 | 25, 3856.97 and 3825.49 MHz | 45, 3855.75 and 3825.28 MHz |
| Codes run, `fine_step_hz` (rms off the line) | 30 to 38, 0.501 MHz (0.021) | 28 to 36, 0.486 MHz (0.022) |
| Hold code, its frequency in the DCO deck and in the kick deck | 34, 3840.37 and 3845.48 MHz | 32, 3840.12 and 3841.32 MHz |
| `amplitude_loop_v`, tank swing a side | 0.726 V, 0.448 V | 0.747 V, 0.435 V |
| Period and cycle-peak spread at the hold code | 0.014 ps, 1.7 mV | 0.012 ps, 1.4 mV |
| Pushing on vdd, on vdd_dco | 14.3, -373.9 MHz/V | 11.4, -49.0 MHz/V |
| Phase advance per charge, rms and mean over the cycle | 6.59e11, -3.0e9 rad/C | 6.97e11, -4.3e9 rad/C |
| Pair drain noise at 1 MHz, white floor, flicker corner | 1.3e-20, 1.8e-22 A²/Hz, 150 MHz | 2.0e-20, 1.5e-22 A²/Hz, 305 MHz |
| Bias noise into the mirror at 1 MHz, white floor, flicker corner | 1.5e-21, 1.7e-23 A²/Hz, 53 MHz | 1.4e-21, 1.7e-23 A²/Hz, 59 MHz |
| TDC mean step, `period_codes` (period ratio), `lock_ps` | 11.23 ps, 23 (23.19), 1.87 ps | 9.69 ps, 27 (26.88), -0.61 ps |
| TDC lock point against supply | 0.011 ps/mV | 0.129 ps/mV |
| DCO buffer delay, against supply | 59.8 ps, -0.177 ps/mV | 19.9 ps, -0.152 ps/mV |
| Reference buffer delay, against supply | 89.9 ps, 0.0014 ps/mV | 71.8 ps, 0.0007 ps/mV |
| Divider latency (spread over the edges) | 364.9 ps (0.11) | 297.3 ps (0.08) |
| TDC and reference buffer jitter (estimates) | 122 fs, 298 fs rms | 94 fs, 280 fs rms |
| CPU: DCO deck, kick deck, TDC, TDC supply, the rest | 431, 205, 81, 73, 41 s | 401, 215, 71, 63, 46 s |
| CPU: whole fit, model | 831, 134 s | 796, 142 s |
| Cold start, 72 runs | 23.2 us, none in cal_fail | 23.3 us, none in cal_fail |
| Bandwidth, peaking | 3.69 MHz, 0.85 dB | 2.57 MHz, 0.95 dB |
| Integrated jitter | 1.80 ps | 1.43 ps |
| DCO phase noise at 1 MHz (pair, bias) | -114.8 dBc/Hz (-117.1, -118.7) | -113.5 dBc/Hz (-117.4, -115.8) |
| Supply jitter | 69.3 ps pp | 9.7 ps pp |

Step `loop` at tt_027C_1v80 with the preset (28, 23.2) took 179 CPU s (DCO 25 s, TDC 153 s). At that step band 28 runs 3819.6 to 3822.3 MHz over codes 20 to 28, about 19 MHz below the step `fine` figures, close to the 20 MHz that the (ωh)²/12 rule for the trapezoidal step predicts. The TDC gives 23 period codes, a mean step of 11.20 ps and `lock_ps` 2.70 ps there. At ss_125C_1v71 (preset (0, 10), 189 CPU s) the top band reaches only 3830.9 MHz at fine 0 at that step, so the loop deck cannot reach 3.84 GHz at the slow corner.

## Failures met

- The regulated DCO's first fit read 0.06 MHz a fine unit at tt instead of about 0.5, and every cold start of the model ended in cal_fail. The sweep came right after the jump to the lock band, while the plates of the coarse bits that had turned off refilled through 113 kOhm (about 40 ns) and the tank read up to 15 MHz slow. With the bias resistors cut to an RC near 5 ns the lock band now waits 35 ns after the jump, and the sweep's order and drift fit take out what is left.
- The first sweep held seven codes centred on the estimate from the lock band's ends, with the fine-0 end read 1.84 ns after every fine line switched. At tt all seven lay below 3.84 GHz. Both ends got 3 ns, and the nine codes ran from 6 below the estimate to 2 above it. With the lock band read after its wait the estimate lies within a code of the code nearest 3.84 GHz (34.35 against 35 at tt), and the codes run from 4 below it to 4 above.
- With kicks of one sign, the mean of the impulse sensitivity changed sign between two runs at neighbouring codes (+5.0e10 and -1.9e10 rad/C at tt), because the slow drift of the period over the train was taken for it. The kicks now alternate in sign and the fit has a drift term.
- A flicker corner per bias point failed at ss, because M1 is off at some phases and its density there rises with frequency. The corner is now taken from the mean spectrum over the cycle.
- The first fit at ff_n40C_1v89 after the kick deck moved stopped in the device noise with "the noise density has no white floor inside the sweep" (`build/work-fit-model-ff`). The pair's mean spectrum had its floor, and the bias current's did not. It is white near 1.7e-23 A²/Hz from about 100 MHz to 2 GHz at every corner, and it falls again above 4 GHz, to 1.1e-23 A²/Hz at 10 GHz. Its lowest density therefore lay at the top of the 10 GHz sweep, with two points within 25 % of it at ff and three at tt, and the floor had come from the roll-off at every corner. Neither the kick deck's bias points (the bias deck does not use them) nor the device noise at -40 C was the cause. The sweep now ends at 4 GHz, where the bias current has ten points near its floor at tt and ff, and the ff fit runs to the end (`build/work-fit2-model-ff`).
- After the coarse bank took its xhigh segments, the kick deck read its code 5 MHz above 3.84 GHz, the twenty kicks spanned 1.03 cycles, and the plain mean of their steps read -3.3e10, +4.8e10 and -4.3e10 rad/C after starts of 10, 20 and 30 ns at tt. With the DCO's phase noise at 1 MHz set by the bias share through that mean, the model gave -97.8 dBc/Hz at tt (`build/work-fit2a-model-tt`). The mean is now taken over the cycle (Impulse sensitivity).
- The first fit read the tank's pushing on its rail from a vdd step, regressed on the mean of vdd_dco in windows 9 ns after it (-392 MHz/V at tt, -329 at ss, -49 at ff). The rail moves only a few mV there, and the bandgap, bias_gen and the amplitude loop's reference move with it in time, so the coefficient was a proxy and gave the model 69.3 ps pp of supply jitter at tt. The rail is now disturbed alone, by a current pulse while vdd holds, and the vdd step is read with the rail's share known (Supply).
- The rail transfer is taken at the operating point, where the amplitude loop rests at its ceiling and the core draws 6.5 to 8.8 mA instead of 2.0 to 2.9. A source holding amp_out at its running level gave the running load (supply jitter 14.9, 29.5 and 22.1 ps pp), but it is an ideal element inside the core and left out the amplitude loop's answer to the rail, so the deck takes the operating point as it is (14.8, 28.9 and 21.8 ps pp). With that source the first signoff run landed on a false operating point with vdd_dco at 2.2 V, so the deck starts the rail at 1.35 V with `.nodeset`, and the fit checks the rail at the operating point.
- In a trial deck at tt (the hold code from the operating point), 40 ns of windows after the vdd step put τ at 36 ns with a third of the share still to come, so the settled figure rested on the extrapolation. Over 70 ns the same record gave 17 ns. The windows now run for 60 ns, and under 5 % is left at the last one at tt and ss.
- An earlier amplitude limiter modulated the swing and the period at ff_n40C_1v89 near 210 MHz. With the present amplitude loop the period and cycle-peak spreads at the hold code there are 0.012 ps and 1.4 mV.
