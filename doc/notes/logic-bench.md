# Logic testbench

The logic testbench closes the loop around the RTL with the loop model's plant. cocotb 2.1 runs `deltank_logic` from `rtl/*.sv` in Icarus at a 1 ps time precision, and `model/plant.py` stands in for the DCO, the divider, the retimer and the TDC. The bench is `benches/logic.py`, a command bench with no corner, and its cases are in `tests/cocotb/logic_cases.py`, listed in `tests/cases/logic_cases.json`.

## One reference cycle

The testbench drives clk_ref itself from the plant's edge times, because the reference must be able to stop, resume at another phase and change its frequency. On every rising edge of clk_ref:

- the logic's outputs are read 1 ps after the edge (coarse, the count of ones on the fine lines, div_rst, tdc_mode, and the rest for the checks);
- `Plant.step` applies them for the coming period and returns the TDC code and the ckr rising edges inside the period;
- therm takes that code as a thermometer at the TDC's latency after the edge (3.60 ns at typical, from the corner file), as the TDC's own register would;
- ckr rises at the plant's times, rounded to 1 ps, and stays high for 1 ns or half the gap to the next rise, whichever is less.

The frequency counter and the reference-activity counter therefore see a real ckr, with the false edge that the retimer passes after a release and the divider's latency of about 7.5 DCO cycles. A ckr edge less than 1 ps after a reference edge is known only once the outputs of that edge are read, so it is moved 1 ps later (the figure `late_ckr_edges` counts them). The APB inputs stay idle except in the gain read-back. An output bit that is not 0 or 1 fails the case.

## Corner files

`tests/cases/logic_corner_tt.json`, `_ss.json` and `_ff.json` hold the model parameters of each corner in the form of the fit, and each names its run.

| Corner | Source | Bands (GHz) | Fine step (MHz) | TDC mean step (ps) | period_codes | TDC latency (ns) |
|---|---|---|---|---|---|---|
| tt_027C_1v80 | fit of this corner at T_DCO/200 | 3.615 to 4.059 | 0.326 | 11.23 | 23 | 3.60 |
| ss_125C_1v71 | fit of this corner at T_DCO/200 | 3.408 to 3.854 | 0.370 | 13.27 | 20 | 4.56 |
| ff_n40C_1v89 | typed in from the last sign-off run | about 3.87 to 4.30 | about 0.45 (estimate) | 9.7 | 27 | 2.92 |

The fit measures every eighth band and a few fine codes of the lock band, and the plant interpolates the rest. The fast corner's file comes from the model run at ff_n40C_1v89 of the sign-off run of the present DCO, whose band 45 holds 3.84 GHz. An earlier file of that corner carried only the band ends of a CI trial, where no band held 3.84 GHz, and cold_ff ended in cal_fail on cycle 1,702.

The divider latency is taken from the divider testbench in every file. The first true ckr edge comes 40.0 DCO cycles after the divider's reset falls (39.9 at ff), which the plant needs as 7.5 cycles (1.95 ns) from the 32nd DCO edge after release. The fit's own figure of 254 ps (308 ps at ss) is only the last retimer stage, from its launching DCO edge to ckr, and is kept in each file as `last_stage_ps`. The TDC latency places the code on therm and is taken from the TDC's sign-off run.

## Cases

Every case starts from reset with fixed seeds, and every limit is a count of reference cycles (120 MHz) or ckr cycles. A case that must lock passes when lock rises within its limit, stays high for the next 64 cycles while the TDC code stays within 8 ± 2, cal_fail never rises, and the coarse code never changes after acquire first starts (a false hop).

| Case | What it sets up | Design review | Lock limit (cycles) |
|---|---|---|---|
| cold_tt, cold_ss, cold_ff | cold start with each corner's parameters | | 3,000 |
| phase_0_of_8_tt to phase_7_of_8_tt | DCO and divider start phase at eighths of the reference period | R3 | 3,000 |
| midway_tt, midway_ss, midway_ff | 3.84 GHz midway between two bands at mid fine code (the fast table moved to centre its range on 3.84 GHz) | R4 | 3,000 |
| tie_first_count_tt | band 32, the first band tried, 32 MHz fast, so its 64-cycle count is within one of the target | S2 | 3,000 |
| kdco_low_tt, kdco_high_tt | fine step 30 % low and 30 % high, and the loop gains read back after lock must be within 15 % of 0.080 and 0.0007 | R1, S5 | 3,000 |
| residual_minus_10mhz_ff to residual_plus_10mhz_ff | fast corner, band residual of -10, -5, 0, 5 and 10 MHz | R31, S4 | 3,000 |
| reference_stop_random_phase_preset_tt | preset start, then the reference stops for 1 µs and returns at a seeded random phase | R11 | 360, then 3,000 to relock |
| reference_stop_plus_1pct_preset_tt | the same, returning 1 % fast | R11 | 360, then 3,000 to relock |
| reference_stop_plus_1pct_cold_tt | cold start, then the same stop and a return 1 % fast | R11 | 3,000, then 3,000 to relock |
| unreachable_fast_tt, unreachable_slow_tt | DCO table 10 % fast or slow, so no band holds 3.84 GHz | | cal_fail within 3,000 |
| drift_heat_tt, drift_cool_tt, drift_heat_ff, drift_cool_ff | cold start to lock, then the whole DCO walked at an even rate over 60 µs by its drift from −40 to 125 °C (heat) or from 125 to −40 °C (cool) at the corner's process and supply (tests/cases/temperature_drift.json), and 20 µs more | R35 | 3,000, then lock high at the end |
| drift_past_fast_end_tt, drift_past_slow_end_tt, drift_past_fast_end_ff, drift_past_slow_end_ff | the same, with the walk taking the locked band's fast end (fine 0) to one mean fine step below 3.84 GHz, or its slow end (fine 63) to one step above it, a residual that a 256-cycle count reads as none | R35 | 3,000, then lock high at the end |

The cold-start limit of 3,000 cycles is the specification's 25 µs, and 360 cycles (3 µs) covers the restart, acquire and track steps of the plan. In a reference-stop case lock must fall within 8 ckr cycles of the first missing reference edge. An unreachable case passes when cal_fail rises within its limit and stays high for 64 cycles, and lock never rises.

A drift case passes when, after the walk and the 20 µs that follow it, lock is high on the last cycle, the plant's phase (ckr less the reference) lies within one TDC step of the lock phase over the last 16 comparisons, and cal_fail never rose. Lock may fall on the way, while the sequencer moves the band, and the case prints how long it was low (`lock_low_cycles`, `lock_low_us`, the longest run and the first and last low cycle) and how often the band moved. The drift of each corner is the relative change of the DCO at one held code near 3.84 GHz from −40 to 125 °C, in the dco bench's single-code mode held for 400 ns at the corner's process and supply: −0.379 % at tt (band 25, fine 32, 3849.23 to 3834.65 MHz), −0.334 % at ss and −0.379 % at ff (`tests/cases/temperature_drift.json` names the runs). The 125 °C runs still rose by 0.2 to 0.25 MHz every 50 ns at 400 ns as the regulator's rail crept back, so these drifts read up to about 1 MHz large. The walk moves the plant's whole table by that share of 3.84 GHz. At tt and ff the fine range is about 20 and 31 MHz, so whether a walk by the drift leaves the range depends on where the band search left the lock code; the past-end walks leave it in every case, by one fine step. There are no drift cases at ss yet, because the slow corner's file has 3.84 GHz in its top band (`signoff/pending`, logic_corner_files).

The search cannot be made to leave a given residual from outside, because its counts decide the band. The residual cases therefore move the whole DCO table once, on the first cycle in mode 1, so that the band kept by the search sits exactly that far from 3.84 GHz at mid fine code. Normalisation, the second restart, acquire and the KDCO estimate then run from that residual.

The gains are read over APB (kp, ki, norm and the KDCO scale, see the register table in `doc/registers.md`) and turned into loop gains with the plant's own fine step at the lock code and its TDC step:

alpha = norm · kp · scale · K_DCO · T_ref · (T_DCO / step) / 2^(kp_shift + 8)

and rho the same with ki and ki_shift + 16.

## Running

    python3 benches/logic.py                       every case
    python3 benches/logic.py cold_tt midway_ss     some cases
    python3 benches/logic.py --trace DIR           also one CSV per case, a row a cycle

The bench prints one line per case (pass or FAIL with its reasons and figures), then `cpu_s`, `failures` and `cases`. It exits non-zero when cocotb, iverilog or vvp is missing, when the RTL does not build, or when a case stops with an error before its verdict (a missing port, for example). `tests/cocotb/test_case_checks.py` tests the pass and fail rules on made-up traces.

## Results

The figures are from the model plant around the RTL in Icarus, with the corner files above. `signoff sim signoff/deltank.toml logic` on the logic with the hop rule for codes saturated through the count gave failures = 0, cases = 35 (88.9 CPU seconds). Before the drift cases, the bench run by hand with the refreshed fast-corner file gave failures = 0, cases = 27 (17.9 CPU seconds), and the whole `signoff run` before that refresh gave failures = 1 (cold_ff).

| Result | Cases |
|---|---|
| pass | all 35, among them cold_ff (lock on cycle 2,589 in band 45), both unreachable searches ending in cal_fail with lock low, every cold start within 3,000 cycles (slowest cold_ss on cycle 2,806), the fast corner's residuals from −10 to +10 MHz, both reference stops, and the eight drift cases |

| Drift case | Walk | Band moves | Lock low | End code | Phase at the end (worst of 16, from the lock phase) |
|---|---|---|---|---|---|
| drift_heat_tt | -0.379 % | 0 | 0.0 µs (0 cycles) | coarse 27, fine 1 | 2.5 ps |
| drift_cool_tt | +0.380 % | 2 | 16.7 µs (2008 cycles) | coarse 29, fine 43 | 2.7 ps |
| drift_heat_ff | -0.379 % | 0 | 0.0 µs (0 cycles) | coarse 45, fine 3 | 2.6 ps |
| drift_cool_ff | +0.380 % | 0 | 0.0 µs (0 cycles) | coarse 45, fine 62 | 2.3 ps |
| drift_past_fast_end_tt | -0.407 % | 1 | 9.2 µs (1102 cycles) | coarse 26, fine 20 | 2.4 ps |
| drift_past_slow_end_tt | +0.192 % | 1 | 8.1 µs (977 cycles) | coarse 28, fine 45 | 2.3 ps |
| drift_past_fast_end_ff | -0.420 % | 1 | 8.2 µs (989 cycles) | coarse 44, fine 23 | 2.8 ps |
| drift_past_slow_end_ff | +0.405 % | 1 | 7.9 µs (949 cycles) | coarse 46, fine 42 | 2.7 ps |

On the sequencer before the hop rule the same eight cases, run by hand, failed drift_cool_tt and the four past-end walks, each with lock low to the end and the code saturated (`doc/notes/logic.md`).

The KDCO cases judge the gains against alpha 0.080 and rho 0.0007, the tracking gains of the five-cycle logic.

On the logic with the integral path held at the start and acquire at the tracking gains, `signoff sim signoff/deltank.toml logic` gave the same verdicts, failures = 1 and cases = 27 in 21.4 CPU seconds, with the same lock cycles (cold_tt 2,253, cold_ss 2,806, the preset start 308).

## Results on the first sequencer

The first version of the sequencer failed 25 of the 27 cases, for the reasons below, which shaped the sequencer that is committed now (`doc/notes/logic.md`). We also ran a copy of the case list with every lock and calibration limit raised to 12,000 cycles, to see what follows the first miss. It is a diagnosis, not the bench:

- Cold starts at tt lock on cycles 4,894 to 4,902 over the eight start phases (about 41 µs), with no hop. midway_tt locks on cycle 4,353, tie_first_count_tt on 5,353, cold_ss on 3,262 and midway_ss on 3,794.
- kdco_low_tt ends in cal_fail from acquire on cycle 4,885. kdco_high_tt locks with a gain scale of −2, so alpha reads 0.079 (−17 %) and rho 0.00069 (−23 %).
- At the fast corner the residuals of −5 and +5 MHz lock, and −10, 0 and +10 MHz end in cal_fail from acquire.
- After the reference stops, lock falls on the 9th ckr cycle. After the return at a random phase the preset start relocks on cycle 925. At +1 % the preset start goes back to acquire without a search and ends in cal_fail on cycle 1,033, while the cold start searches again and relocks on cycle 4,743 in band 22.

## Findings on the first sequencer

- **Band search too long.** Each step of the successive approximation takes 590 to 780 cycles at tt. A 64-cycle count moves by one only for 60 MHz of error, so nearly every band tried counts within one of its target and is counted again over 512 cycles. The search alone runs past the 25 µs of the specification.
- **Restart far from the reference.** The divider gives its first true ckr edge 40 DCO cycles after release, so after every restart ckr trails the next reference edge by about 1.95 ns at tt and the TDC reads 40. Acquire then saturates for 90 to 230 cycles while the integrator walks, and overshoots to code 0 and back (cold_ss). The plan assumes that a restart puts ckr inside the TDC's range.
- **KDCO estimate.** With the fine step 30 % low the loop never leaves acquire, and with it 30 % high the gains land 17 to 23 % low.
- **Reference loss.** Lock falls one ckr cycle later than the 8 allowed, and the preset path does not search again when the reference returns, so a 1 % step ends in cal_fail.

## Failures met

- **Residual waited twice.** The residual cases first gave the wait for mode 1 and the wait for lock a full limit each, so a case whose search never ended ran for twice its limit. Every limit now counts from the release of reset.
- **Largest fine step taken as the mean.** The first slow-corner file used the largest fine step of the sign-off run (0.92 MHz) as the mean. Band 0 then sat 17 MHz below 3.84 GHz at mid fine code, and the search's end-band rule ended in cal_fail. The fit's mean step is 0.37 MHz, and the file now comes from the fit.
- **Divider latency of the fit.** The fit's divider latency (254 ps at tt) is measured from the retimer's launching DCO edge, seven DCO cycles after the 32nd edge that the plant counts from. With it the plant starts ckr 1.7 ns early after a restart, inside the TDC's range, and the saturation above would not show. The corner files take the latency from the divider testbench and keep the fit's figure beside it.
