# Loop model

## Design

The loop model runs one step per reference period. The logic is `model/logic.py`, bit-true to the RTL, and `model/plant.py` holds everything around it: the DCO, the divider and retimer, and the TDC. Both are driven by `model/simulate.py`, which clocks the logic on every reference edge and hands the plant its outputs for the period that follows. The plant's parameters are the dict that `benches/fit.py` measures at a corner (one JSON per corner, see `doc/notes/model-fit.md`). Missing or non-finite entries raise.

### Plant

| Part | What the plant does |
|---|---|
| DCO | frequency from the code table plus an optional band offset, constant over the period, phase counted in cycles |
| code table | 1/f² interpolated linearly between the measured coarse codes (every eighth band), linear in the fine code between fine 0 and 63; the lock band runs through its measured fine codes and continues beyond them with their mean slope |
| divider | while div_rst is high there is no ckr edge; on release the count starts at the DCO's next rising edge, the first true ckr edge is launched by the falling crossing 38.5 cycles later and every 32 cycles after it, and ckr rises `divider.latency_ps` after its launching crossing |
| retimer | one false ckr edge two DCO cycles after a release, because its first stage has no reset |
| TDC, mode 0 | the ckr edge nearest the reference edge, quantised with the measured transitions (`tdc.edges_ps`), 0 and 40 at the ends; no ckr edge within half a reference period reads 40 |
| TDC, mode 1 | the DCO period quantised with the same transitions, whenever a ckr edge falls in the period; otherwise the register keeps its code |
| reference | may stop for a while and restart at another phase or frequency (`stop_reference`); the DCO keeps its codes and the divider keeps counting |
| supply | optional sinusoidal ripple on vdd: pushing moves the DCO frequency (integrated exactly over the period), the TDC transitions move by `tdc_ps_per_mv`, the reference edge by `ref_buffer_ps_per_mv`, and clk_out by `buffer_ps_per_mv`, which the loop cannot see |
| noise | optional white time noise on every TDC measurement, and a random DCO phase step every period (white FM) |
| TDC dither | optional, for comparison only: a delay uniform over one mean bin added to the reference path at every measurement and not taken off again |

The code that the plant returns for a period is the one that the TDC register holds at the next reference edge, so it was measured at the edge that starts the period. The logic's pipeline sets the rest: with N edges from a measurement at edge k to the fine lines, the DCO moves over the period from edge k+N and the phase at edge k+N+1.

In lock, ckr rises within a few ps of clk_ref. The logic's reference-activity counter samples a toggle flop on clk_ref with ckr, and that flop changes a clock-to-output delay after the edge. The plant therefore counts a ckr edge up to 0.3 ns after a reference edge with the period before it. Counted by its exact time instead, the edge fell on either side of the reference edge from one cycle to the next, the counter saw a stopped reference, and lock fell in about 0.7 % of locked cycles. The RTL bench meets the same hazard if its flops switch with no delay.

### Model bench

`benches/model.py` measures the corner with `fit.measure_corner(folder, step="fine")` and then runs the model.

| Figure | How it is found |
|---|---|
| cold_lock_us | cold start with the sequencer from 8 start phases (spread over the reference period and over one DCO period) and 9 band offsets from −10 to +10 MHz; the worst time from reset release to lock, and the whole 50 µs limit for a start that fails or never locks |
| bandwidth_mhz, peaking_db | the gains that the logic runs with after its KDCO estimate, read at its pins in the start at zero offset and phase: two copies of the locked logic are fed code 8, one of them with a single code of 12 or 4 (toward the side of the bank with room), and the difference of their summed fine units gives the latency N (its first edge), the proportional step and the integral ramp (a line fitted over 300 edges, which averages out the modulator). With the local fine step at the locked code and the mean TDC bin within three codes of the target they give alpha and rho, and L(z) = (alpha + rho z⁻¹ z/(z−1)) z⁻ᴺ/(z−1), with the integral path one edge behind as in the logic's pipeline |
| jitter_rms_ps | a locked run of 2^17 cycles after a cold start, with the TDC and reference-buffer noise and the DCO noise, time error of clk_out at every reference edge, Welch PSD and its sum from 10 kHz to 60 MHz; worst over four frequency residuals spread over one LSB of the fine word |
| supply_jitter_pp_ps | the locked loop with 10 mV peak on vdd at 12 frequencies from 100 kHz to 50 MHz, clk_out's time error 8 times a period, averaged over the ripple's phase in 64 bins (whatever is not locked to the ripple averages out), peak-to-peak, worst over frequency |
| jitter_tdc_dither_ps, supply_tdc_dither_pp_ps | the same runs with the plant's TDC dither, to show what dithering the TDC would give |
| dco_pn_1mhz_dbc | Hajimiri's L = Γ²(i²/Δf)/(2 q_max² Δω²) with the ISF (measured on one side of the tank) as Γ/q_max in rad/C, summed over sources. Each core device's white noise meets the ISF's rms and its flicker part at 1 MHz the dc value, once a side. The bias noise reaches both devices through the mirror in common mode, so it meets only the even part of the two sides' ISF, of which the dc value (twice one side's) is measured and the second harmonic is not |

The jitter is printed with its parts. The quantised loop without random noise is a time-domain run. The modulator's share is the linear estimate (its quantisation error, white with the dither bit, integrated by the DCO and seen through 1/(1+L)), and the TDC quantisation is what remains of the quantised run. The thermal and DCO shares are linear estimates through H and 1/(1+L). Their time-domain shares are smaller than the run-to-run spread of the quantised loop, so they cannot be read as differences. The DCO noise is taken as white FM at the level that the ISF estimate gives at 1 MHz. Every jitter and phase-noise figure is an estimate.

`--agreement` runs the loop_lock bench's search, preruns and loop deck by import, measures the corner with `step="loop"` around its preset, and then runs the model from the same preset codes with the reference moved once after the release edge, so that its first comparison reads the transistor run's first skew. `step_error_pct` is the largest difference of the ckr-minus-reference skew over the compared cycles, in percent of the 100 ps step. `agreement_cycles.txt` in the run folder lists both skews and codes cycle by cycle.

### Measurements

`deltank/spectrum.py` holds the measurements of the model bench and the spur measurement for the reference-spur row: a spur's level from a sampled waveform or from edge times, jitter integrated from a phase-noise profile (straight between points on a log-log scale) or from a time-error record, pushing as a least-squares slope, and the peak-to-peak, phase-averaged peak-to-peak and worst-over-frequency pickers.

## Results

The tt_027C_1v80 column is from `signoff sim signoff/deltank.toml model --corner tt_027C_1v80` (fit and model in one run). The ss_125C_1v71 column is from `benches/model.py --parameters` on the parameter file that `fit.measure_corner(step="fine")` wrote in the environment of the same command at that corner. Both are on the schematic, with the logic model as it stood at the run (five edges from a measurement to the fine lines); the cold-start figures follow every change of the sequencer. Jitter and phase noise are estimates.

| Figure | tt_027C_1v80 | ss_125C_1v71 | Limit |
|---|---|---|---|
| cold_lock_us (starts not locked, of 72) | 34.9 (0) | 50.0, the limit (14, all in cal_fail) | 25 |
| false hops, hop counts | 0, 0 | 2, 26 | |
| bandwidth_mhz | 2.53 | 3.77 | 2 to 5 |
| peaking_db | 1.01 | 0.85 | 1.5 |
| bandwidth and worst peaking over the locked starts | 2.30 to 4.32 MHz, 1.07 dB | 2.15 to 3.84 MHz, 1.10 dB | |
| bandwidth and peaking at gain × 0.85 and × 1.15 | 1.97 MHz, 1.11 dB; 3.17 MHz, 0.94 dB | 2.91 MHz, 0.91 dB; 4.57 MHz, 0.97 dB | |
| alpha, rho, latency (edges) | 0.0683, 0.000627, 5 | 0.0878, 0.000762, 5 | |
| jitter_rms_ps, worst (best) of four residuals | 2.63 (2.50) | 3.18 (1.86) | 2.5 (1.8 stretch) |
| quantised loop, no random noise | 2.89 | 3.30 | |
| modulator, thermal, DCO (linear shares) | 0.22, 0.08, 0.04 | 0.24, 0.08, 0.04 | |
| with the TDC dithered over one bin | 0.63 | 0.94 | |
| supply_jitter_pp_ps (worst ripple) | 15.9 (1.69 MHz) | 6.2 (0.18 MHz) | 6 |
| linear loop, same sweep | 17.6 (0.55 MHz) | 4.0 (9.2 MHz) | |
| with the TDC dithered over one bin | 16.9 (0.96 MHz) | 4.0 (0.10 MHz) | |
| dco_buffer alone | 3.7 | 3.9 | |
| dco_pn_1mhz_dbc (pair, bias) | −125.5 (−126.5, −132.4) | −125.7 (−125.7, −172.7) | −110 (stretch) |
| fit and model CPU time | 526 s, 141 s | 561 s (fit's own run), 136 s | model 300 s |

The fit gives pushing of −30.8 MHz/V at tt and −1.9 MHz/V at ss, dco_buffer −0.183 and −0.196 ps/mV, and a TDC lock point of 0.011 and −0.002 ps/mV.

What the figures show:

- **Dead zone of the target code.** With a whole-code error and no random noise the locked phase walked across one TDC bin and back, at a rate set by the frequency residual below one LSB of the fine word, and the code changed only at the bin's edges. This is the R7 limit cycle of the design review, and it remained with the modulator. In a run on an earlier fit at tt the phase covered 11.3 ps pp at each of the four residuals, and the code left 8 about once in 2,000 cycles. Where that walk falls against the band depends on the residual, so the jitter is the worst of four residuals. The thermal and DCO noise are too small to dither the bin. The logic now takes the integral error in half codes (`doc/notes/logic.md`), so the phase holds on the transition between codes 8 and 9 in a limit cycle of about 5.7 ps pp, set by the proportional step of one code over five edges of latency. The time-domain case in `tests/test_model_loop.py` that asks for a phase within two fine steps still fails, by that limit cycle. A TDC dithered over one bin with a whole-code error gave 0.63 ps at tt and 0.94 ps at ss.
- **Supply.** Inside the bin the loop does not follow slow ripple either. At ss the quantised loop reads 6.2 ps pp at 176 kHz, where the linear loop gives 4.0 ps, and dithering restores the linear figure. At tt the pushing of −31 MHz/V sets the figure in both models, and dco_buffer adds 3.7 ps pp that no loop removes. The regulated rail and a quieter output buffer are the fixes there.
- **Cold start.** At tt the band search took about 3,100 cycles (26 µs) of the start at zero offset in a run on the earlier fit, most of it in 512-cycle counts, because the shorter windows read within one count of their target and are repeated at 512. After each restart the first true ckr edge comes about 40 DCO cycles after the release, 2.1 ns behind the reference, so acquire starts with the code at 40 and leans on the quarter-unit steps. At ss, with a band offset of −7.5 MHz or lower, the search ends on band 1, acquire stays saturated at 40, the 256-cycle hop counts in between do not confirm a hop, and acquire times out into cal_fail. Two other starts at ss made a false hop.
- **DCO phase noise.** The core pair's white noise through the ISF's rms sets the estimate. The ISF's dc value came out at 0.5 % of its rms at tt in this fit and 8 % in an earlier fit of the same circuit, so the flicker share, which meets the dc value, is not settled.

### Agreement with the transistor loop

The comparison is made inside the `loop_lock` run (`doc/notes/loop.md`), on ckr against the reference at the TDC's pins, with the model started from that run's preset codes, register gains and first skew. From the sign-off run on a clean clone of the commit that took the loop's gain from the mean fine step (the run of the README), on the schematic at T_DCO/25 (preset coarse 25, fine 26.220, first skew 99.3 ps); the run before it gave the same figures. The row is met at typical.

| Figure | tt_027C_1v80 | ff_n40C_1v89 |
|---|---|---|
| step_error_pct, cycle of the largest difference, cycles compared | 12.1, 28, 31 | none printed |
| entry within one step of the lock phase, transistor and model | comparison 19 and 17 | the model never holds |
| lock phase, transistor loop (own codes) and model (fitted bins) | −2.05 and 8.09 ps | 0.83 and 5.62 ps |
| mean skew over the last ten cycles, transistor and model | −9.90 and 2.04 ps | −4.52 and 2,279.59 ps |
| preset frequency, transistor loop and model table | 3840.08 and 3839.97 MHz | 3841.10 and 3844.59 MHz |
| residual_lsb | 0 | 1 |

The two phases agree within about 4 ps while the loop slews from 99 ps to 20 ps. Then the model settles onto its lock phase about 10 ps above the transistor loop's, because the TDC in the loop switches code 8 that much earlier at its pins than the block fit gives, and the largest difference is that offset at cycle 28. At ff the fit around the preset reads the preset 3.5 MHz faster than the loop deck, because the DCO's period wanders at that corner, so the model's phase runs away while the transistor loop locks. At ss the transistor run stops because its preset lies outside the bank.

Earlier agreement figures came from a separate bench that repeated the transistor loop: 10.1 % over 26 comparisons and 7.1 % over 21 at typical, each with its largest difference on the last compared cycle, and 948.5 and 456.3 % at ff.

After the KDCO estimate took the filter's mean word as its base and the integral error moved to half codes, `benches/model.py --parameters` on the parameter files of block fits of the schematic (`benches/fit.py` with `step="fine"`, each written in the environment of `signoff sim signoff/deltank.toml model` at its corner) gave these figures. Jitter is an estimate.

| Figure | tt_027C_1v80 | ss_125C_1v71 |
|---|---|---|
| cold_lock_us (starts not locked, of 72) | 23.0 (0) | 50.0, the limit (16, all in cal_fail with the band 7.5 or 10 MHz slow) |
| bandwidth_mhz, peaking_db | 3.67, 0.83 | 2.79, 0.94 |
| alpha, rho | 0.0863, 0.000733 | 0.0727, 0.000645 |
| bandwidth over the locked starts, worst peaking | 2.56 to 3.71 MHz, 0.96 dB | 2.79 to 3.89 MHz, 0.96 dB |
| jitter_rms_ps, worst (best) of four residuals | 1.62 (1.61) | 1.74 (1.72) |
| quantised loop, no random noise | 1.59 | 1.78 |
| supply_jitter_pp_ps (worst ripple) | 9.63 (2.97 MHz) | 4.78 (5.22 MHz) |
| linear loop, dco_buffer alone | 10.3, 3.6 | 4.0, 3.9 |
| model CPU time | 205 s | 202 s |

The figures before those changes follow. The whole `signoff run` on a clean clone of the committed logic gave, at tt and ss: bandwidth 6.95 and 1.65 MHz, peaking 5.76 and 1.19 dB, jitter 2.60 and 3.22 ps (estimate), supply jitter 18.8 and 5.5 ps pp, cold lock 23.1 µs and 8 of 72 starts in cal_fail, DCO phase noise −125.5 and −123.5 dBc/Hz (estimate). The KDCO estimate of that logic reads the integrator's drift with its step, which sets the gains (`doc/notes/logic.md`). The `agreement` bench gave 10.1 % at tt, and 948.5 % at ff_n40C_1v89, where the fit around the preset reads the preset 3.5 MHz faster than the loop deck, because the DCO's period wanders at that corner, so the model's phase runs away while the transistor loop locks. At ff the `model` bench stops after its cold starts, which all end in cal_fail.

## Problems met

- **Table of the agreement run.** The loop-step fit measures only the preset's band, and the code table first required every eighth band from 0 to 63, so the first agreement run stopped after its 36-minute transistor run. Bands outside the measured codes are now left unknown and raise only when the logic selects one.
- **ckr counted by exact time.** In lock, ckr rises within a few ps of clk_ref. Counting each edge with the period in which it fell made the reference monitor see a stopped reference in about 0.7 % of locked cycles, and made the band search read the wrong count. The plant now counts with the logic's clock-to-output delay (the plant section above). It must also launch the edges that fall just after a reference edge within the period before, or the divider's 254 ps latency dropped about one edge in a hundred, and the search ended four bands off.
- **Divider latency.** The fit measures the divider's latency from the DCO crossing that launches an edge to ckr (254 ps at tt), not from the release. The plant adds the 38.5 DCO cycles of the restart from the divider note (40.0 cycles from the release to the first true ckr edge). The fit does not measure that count at each corner yet.
- **The bench's name.** `benches/model.py` shadowed the `model` package when it ran as a script, because Python puts the script's folder first on the path. The bench removes its own folder from the path and imports the other benches from its end.
- **Loop gain from one fine step.** The bandwidth row read 1.93 MHz at typical (model on the block fit) in the sign-off run on a clean clone of the commit that moved the dco bench to T_DCO/50, where the nominal cold start locked at fine 46 of band 27. The fit's sweep there reads 0.20 MHz between codes 46 and 47 and about 0.29 MHz either side, and alpha was taken from that one step. The fine units are identical cells, so the spread is the sweep's settling after each code change, which the dco bench also found (`doc/notes/dco.md`). The loop's gain now takes the mean step over the three units that the locked word moves across (`STEP_SPAN` in `benches/model.py`), which gives 2.23 MHz from `benches/model.py --parameters` on that run's parameter file, and the same in the next sign-off run. The fit's sweep still keeps its short settling (`fit_settling` in `signoff/pending`).
