Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it (headroom, range, stability and start-up
at the worst corner, the logic's sequences, the CPU time of the longest run)
and reported only faults they could show. A second reading of the plan and the
specification added six cases (S1 to S6) that were found by reading, without
simulation. The first landed loop was then read block by block (R16 to R28),
and the revised plan once more (R29 to R33). The third landing was read block
by block with short simulations of its own (R34 to R46), and the revision that
followed it once more (R47 to R52). The table keeps each case, its
severity, the fix or the reason for none, and the test or run that covers it.
"Exists" says whether that test is in the project now; a case whose part is not
built yet is also listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 20 7

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - Gains set for one cycle of latency peak at 1.86 dB at fine gain x0.7 and
       reach 5.7 MHz at x1.3.
     - serious
     - Gains set in the sampled domain with two cycles of latency (0.10
       proportional, 0.0011 integral a cycle) and a KDCO estimate that holds
       the loop gain within 15 %.
     - model rows bandwidth and peaking from the gains of the bit-true KDCO
       estimate, with the figures at x0.85 and x1.15 printed beside them
     - yes, model rows bandwidth and peaking (the type-II pytest no)
   * - R2
     - The filter does not fit in half a reference period at the slow corner.
     - serious
     - The TDC registers its own code on done and the logic captures it at
       the next rising edge. The count, the products and the steps each take
       a cycle, so the fine lines move five edges after the measurement, and
       the gains are set for that latency.
     - ``tests/test_rtl_latency.py`` counts five edges from a TDC change to
       a fine-code change; ``make sta``; the flow's setup slack
     - latency test and ``make sta`` yes, flow no
   * - R3
     - Acquisition from an arbitrary divider phase hops away from the right
       band in most starts.
     - serious
     - Divider restart on a reference edge, integrator and hops frozen while
       the code saturates, hops only on a confirmed count.
     - model and logic bench sweeping start phase and band residual
     - yes (failing cases listed in ``signoff/pending``)
   * - R4
     - The band search bounces between two bands when the target lies midway.
     - serious
     - Successive approximation with windows of 64, 64, 128, 256, 512 and 512
       cycles, ending on a bracket.
     - model and logic bench with the target midway between bands
     - yes
   * - R5
     - A 12 ps typical step exceeds 18 ps at the slow corner.
     - serious
     - 9 ps at typical, devices of twice the minimum area, N = 64.
     - ``tdc`` bench at three corners and ten mismatch samples; slow-cold
       crossing run
     - bench yes, crossing no
   * - R6
     - The TDC lock point and a vdd/2 input threshold move with the supply.
     - serious
     - Zero-skew pre-delays in the TDC and a reference buffer that compares
       the input with its own filtered mean.
     - ``ref_buffer`` bench prints its delay in ps/mV (project row
       ref_buffer_supply); a TDC supply bench for the lock point in ps/mV
       (one hand run so far); the model's supply sweep
     - reference buffer yes, TDC and model no
   * - R7
     - The integer fine code limit-cycles across one TDC bin.
     - serious
     - 8 fractional bits and a first-order sigma-delta with LFSR dither.
     - ``tests/test_sigma_delta.py``: the modulator, and a quantised loop with
       and without it
     - yes
   * - R8
     - Trapezoidal integration runs the tank 5 MHz slow at 50 steps a cycle.
     - serious
     - Frequency and fine step at T_DCO/200; ``loop_lock`` finds its preset
       codes inside itself at the step of its loop run.
     - ``dco`` bench at T_DCO/200; one code at 50 and 200 steps, recorded in
       ``doc/notes/simulation-time.md``; lock10's spur at both steps
     - dco yes, lock10 no
   * - R9
     - The CI time table did not add up.
     - moderate
     - A 20 ns slice of the whole loop timed at the slow corner, and the bench
       list restated from it.
     - ``make time-slice``, recorded in ``doc/notes/simulation-time.md``,
       where the CI table is restated; the whole loop does not fit in CI
     - yes
   * - R10
     - Normalisation had no path to the TDC and an integer mean.
     - moderate
     - Identical muxes on both TDC inputs (mode 0 and mode 1), period_codes
       rounded.
     - ``tdc`` bench in mode 1; a pytest holding period_codes to T_DCO/step
       within half a code
     - mode 1 and normalisation yes, pytest no
   * - R11
     - Loss of the reference is never detected.
     - moderate
     - A reference-activity counter on the divider clock.
     - logic bench with the reference stopped for 1 us
     - yes
   * - R12
     - The coarse range is thin at the slow corner.
     - moderate
     - 3.50 to 4.20 GHz at typical, MIM at most 40 % of the top-code tank.
     - ``dco`` bench at the slow corner; crossing runs of slow transistors with
       low capacitors and the reverse
     - bench yes, crossings no
   * - R13
     - Agreement judged in codes has no room at the slow corner.
     - moderate
     - Compare DCO-edge phase in ps.
     - the comparison inside ``loop_lock``
     - yes
   * - R14
     - A fine step taken from the end codes is only a mean.
     - moderate
     - Every fine code of the band that holds 3.84 GHz, and the end codes of
       every band.
     - ``dco`` bench; a planted oversized unit
     - bench yes, fault no
   * - R15
     - Power read from ngspice leaves out the logic.
     - moderate
     - Add the logic's power from OpenSTA with the run's activity.
     - ``lock10`` prints both parts
     - no
   * - R16
     - The whole transistor loop costs about 106 ms a time point and 110 CPU
       minutes a locking run, twice what its size predicts, so it cannot run
       in CI.
     - serious
     - XSPICE lowers trtol to 1 in any deck with A devices, which held the
       step below its maximum and rejected a quarter of the points, so the
       loop decks set xtrtol back to 7. A 40-stage TDC of at most 1,600
       MOSFETs, the fine lines straight into the bank's own kit inverters,
       and ``.save`` of the written nodes only.
     - ``loop_lock`` prints CPU time, points, rejected points and Newton
       iterations; rows lock_typical and lock_corners in CI
     - yes
   * - R17
     - A preset 1.6 MHz off leaves about 40 ps of phase that the integral
       path removes only over about 100 cycles.
     - serious
     - The preset's frequency is read in the loop deck itself over a whole
       reference cycle before the filter acts, its fraction is loaded into
       the integrator, and the gains are restated for 0.34 MHz a unit.
     - ``loop_lock`` prints the frequency of the preset in the prerun and in
       the loop run, the drift before the filter acts and the preset's error
       read from the locked fine code
     - yes
   * - R18
     - The ones count and the filter do not fit one reference cycle at the
       slow corner once the TDC's done strobe comes 7.1 ns after ref.
     - serious
     - Capture the raw code at edge k+1, count it at k+2, form the products
       at k+3 and the steps at k+4, and move the fine lines at k+5. Three
       cycles timed at -26 ns at ss_100C_1v60 with the derate, so two stages
       were added and the gains restated for five cycles (alpha 0.080, rho
       0.0007).
     - RTL latency bench counting five edges, ``make sta`` printing the
       worst setup slack (+0.47 ns), the flow's setup slack
     - latency bench and ``make sta`` yes, flow no
   * - R19
     - The bank codes are unknown during reset.
     - moderate
     - Coarse and fine reset asynchronously to mid codes and load the presets
       on the first edge.
     - ``logic_reset`` bench (``tests/rtl/tb_reset.sv``) reads no unknown
       output in reset with the clock stopped; the planted fault
       coarse_reset_dropped drops the coarse register's asynchronous reset
     - yes
   * - R20
     - The tank swings 1.25 V a side around vdd and overstresses M1, M2 and
       the fine-bank gates.
     - serious
     - Centre tap on a regulated 1.35 V rail and the swing set by a current.
     - project row of the largest device voltages over a settled cycle
     - yes: the tank's centre tap, the banks' drivers and the core sit on vdd_dco, and
       the ``dco`` bench's device-voltage row (sign-off run, schematic) reads 1.80, 1.75 and 1.89 V at the three
       corners
   * - R21
     - The off coarse bank forward-biases its junctions at full swing and
       turns amplitude into frequency.
     - serious
     - Off bottom plates held high through at least 100 kOhm, wider switches,
       identical unit cells.
     - ``dco`` bench prints the tank amplitude at both end codes and pushing
       at three codes
     - yes: 63 identical unit cells, each bit's off plates held high through 113 kOhm a
       side from the bit's inverted line; the lowest off plate reads 0.21 to 0.50 V,
       and the planted fault ``off_plate_to_vss`` returns bit 5's resistors to vss
   * - R22
     - Supply jitter cannot close with the tank on the shared supply.
     - serious
     - ``dco_ldo`` feeding the tank, bank drivers and the buffer's CML stages.
     - LDO bench (PSRR and rail at three corners), pushing on both supplies,
       the model's supply sweep
     - partly: the DCO and its bank drivers run on ``dco_ldo``'s rail and the model
       reads the regulator's transfer; only the CML loads of ``dco_buffer`` are on
       the rail, because its converter on the rail has not worked yet
   * - R23
     - The tuning range is narrower than the corner spread and carries step
       the tank unevenly.
     - moderate
     - 3.50 to 4.20 GHz at typical with unit cells of about 10 fF and a fine
       unit of 0.5 to 0.57 MHz.
     - ``dco`` rows at three corners
     - partly: 3.39 to 4.26 GHz at typical, the band rows met at every corner
       except the overlap at ss_125C_1v71 (27.6 %)
   * - R24
     - The divider and dco_buffer_supply benches drive their blocks with a
       swing and a bias that the product never gives them.
     - moderate
     - Drive each at the corner's tank swing and bias it from bias_gen.
     - those benches
     - yes: both benches drive their block at 0.45 V a side around a vdd_dco made by
       the IP's bandgap and regulator, with biases from bias_gen
   * - R25
     - Mode 1 reads 8 % low at the slow corner because ckr carries a second
       mux input.
     - moderate
     - Dummy mux inputs on ref and ckr_late, so every pin carries the same
       load.
     - ``tdc`` bench prints period_codes and T_DCO over the mean step at three
       corners
     - yes
   * - R26
     - The retimer's ck2 flop loses its hold side at the fast corner.
     - moderate
     - Clock that flop from div_cml2's master outputs and move the
       DCO-clocked flops to the other edge.
     - ``divider`` bench window after aperture from 3.5 to 4.2 GHz
     - yes: the ``divider`` bench's window after every stage's aperture reads
       52.5, 65.3 and 44.0 ps (``signoff sim`` runs, schematic) at the three corners
   * - R27
     - Measurements pass NaN through, the quantised-loop pytest has one cycle
       less latency than the RTL, and the notes disagree on the loop's step.
     - moderate
     - Raise on non-finite input, align the test with the RTL, restate the
       notes from one run each.
     - pytest cases with NaN input
     - yes
   * - R28
     - The reference buffer's start from a discharged mean is untested.
     - moderate
     - A case with no ``.ic`` that counts edges over 2 us.
     - ``ref_buffer`` bench
     - yes: the ``ref_buffer`` bench counts no lost or added edge in the first 2 us
       at any corner, after the reset comparator's switch order was fixed
   * - R29
     - A reference made from the beta multiplier's current cannot hold the
       rail over temperature.
     - serious
     - A bandgap on pnp_05v5 and res_high_po, within 3 %.
     - project rows for vref and the rail at both temperature and supply
       limits
     - yes, ``bandgap`` and ``dco_ldo`` rows bandgap_vref and ldo_rail
   * - R30
     - A bare tail current does not hold the swing over the band and
       temperature.
     - serious
     - An amplitude loop holding 0.45 V a side within 5 %.
     - device-voltage and amplitude rows at both end codes and every corner
     - partly: the amplitude loop holds the bottom code within 5 % at every corner, and
       the top code at typical only (0.474 V at ss_125C_1v71, 0.419 V at ff_n40C_1v89)
   * - R31
     - With target 8 a code saturated low cannot pull a DCO 9.4 MHz fast back
       into range, and acquisition times out.
     - serious
     - While saturated the integrator steps a quarter unit a cycle toward that
       side, and the KDCO step goes toward the side with room.
     - model and logic bench sweeping the band residual over 10 MHz either
       way at the fast corner's step
     - yes, the five residual cases of the logic bench lock (its cold_ff case
       is listed in ``signoff/pending``)
   * - R32
     - The CPU cap does not close from the listed levers.
     - serious
     - One kit inverter a fine line, slices timed at two steps, lock10 at the
       coarsest step whose spur agrees with a T_DCO/200 run, the CI table
       restated.
     - every long bench prints its CPU time and points;
       ``doc/notes/simulation-time.md``
     - yes, ``loop_lock``, ``lock10``, ``model`` and ``settle``
   * - R33
     - A fine range of 1.4 coarse steps gives 28.6 % overlap.
     - moderate
     - A fine range of at least 1.5 times the widest coarse step at every
       corner.
     - ``dco`` rows
     - partly: the ``dco`` rows hold at typical and at the fast corner; the overlap
       misses at the slow corner
   * - R34
     - Locked at typical, a reference step of +0.75, +1 or -1 % leaves the
       loop in track for good. Each wrap of the phase through the TDC range
       clears the saturation run before a hop is due, track has no timer, and
       lock stays high for 15 edges while the skew runs to about 960 ps.
     - serious
     - A leaky saturation count, lock dropped within four edges of a saturated
       code, and a bounded return to band search or cal_fail.
     - model and cocotb cases with reference steps of 0.5 and 1 % either way
       while locked, which relock or end in cal_fail within 25 us with lock
       low while the phase runs
     - no, waits for the sequencer's reference-step recovery and loss rules
   * - R35
     - A residual of +0.5 %, just past the fine range, alternates between
       track and hop without end. The 256-cycle count reads it as no error,
       and the returns are not counted toward the four-hop limit.
     - serious
     - The hop's direction from the fine word resting at its rail (or a count
       of at least 2,048 cycles), and every return counted.
     - the cocotb cases of R34
     - partly: codes saturated through the whole hop count move the band
       however small the residual (drift cases of the logic bench and
       ``tests/test_model_drift.py``); returns are not counted, and wraps
       wait for the reference-step rules
   * - R36
     - The logic holds 10,284 cells and 1,167 flops, four times its budget.
       77 % of its 7.05 mW is clock power, mostly in flops that hold
       constants during track.
     - serious
     - Gains formed once at load by one shared serial calculator, and the
       search, normalisation, KDCO, calculator and settings blocks clock-gated
       or enabled only while in use, for at most 3,000 cells and 2 mW at
       typical.
     - ``make sta`` prints the cell count, ``lock10`` the logic's power
     - no, waits for the logic's resizing (``signoff/pending``, logic_area)
   * - R37
     - The constraints leave paths out. The Gray-code crossing is cut with no
       max-delay, ckr is declared at 8.0 ns while band 0 runs at 7.88 ns at
       typical, therm has one input delay for both minimum and maximum, and
       done follows ckr in mode 1.
     - serious
     - A max-delay on the crossing, ckr at 7.4 ns or less, separate minimum
       input delays, and a mode-1 exception or a synchroniser.
     - ``make sta`` and the flow report no unconstrained path
     - no, waits for the logic's constraints
   * - R38
     - The DCO's wander at the fast corner is a limit cycle of its amplitude
       detectors. The mirror diode is cut off and the bias node integrates
       into the gate RC and the tank's envelope, so the peak moves between
       2.95 and 3.53 V at 155 MHz. With the detectors' drains on vss the
       period holds at 255.37 ps within 0.02 ps.
     - serious
     - The amplitude loop acts on the tail with a dominant pole at 5 MHz or
       below and keeps the mirror diode conducting.
     - an amplitude kick at every corner that settles with at least 60
       degrees of margin; the amplitude row at both end codes
     - yes: the amplitude loop sets the tail through an error amplifier whose
       dominant pole sits at 0.39 to 0.49 MHz; a loss step from the bottom to the
       top code settles with no overshoot at every corner (design decks recorded in
       ``doc/notes/dco.md``, no phase-margin figure), and the amplitude rows run at
       both end codes
   * - R39
     - With the DCO's current the LDO takes 3.6 to 4.9 us to come within 1 %
       against the sequencer's 1.0 us start step, so the first search windows
       count a dead DCO. With no load at ff, 125 C and 1.71 V its loop is
       open and the rail sits at 1.675 V.
     - serious
     - The error amplifier's output parked near its operating level (or a
       start boost), a minimum load on the rail, and a rail_good comparator
       that starts the sequencer, with the start timer as a time-out to
       cal_fail.
     - ``dco_ldo`` start with and without the DCO load at every corner; the
       model's cold start including the rail's start
     - partly: ``dco_ldo`` parks its amplifier, carries a minimum load and raises
       rail_good 0.64 to 1.79 us after en with the rail within 1 % by 1.90 us at
       every corner (``signoff sim`` runs, schematic); the sequencer does not wait on rail_good yet
   * - R40
     - The kit's MIM width bias moves a 1.6 um unit plate by -20 and +24 % at
       the capacitance corners, against -12 and +13 % for the fixed
       capacitor, so a coarse range of 3.50 to 4.20 GHz at typical starts at
       3.765 GHz at ff.
     - serious
     - 3.45 to 4.20 GHz at typical (or larger unit plates), and the fine unit
       sized for its worst case, so that no band's largest fine step exceeds
       0.85 MHz at any corner.
     - ``dco`` rows at three corners
     - yes: in the ``dco`` bench of the sign-off run (schematic), 3.39 to 4.26 GHz at typical, 3.18 to 4.03 GHz at the slow corner and
       3.64 to 4.51 GHz at the fast one, with the largest fine step 0.53 to
       0.59 MHz
   * - R41
     - M1 sees 3.45 V from drain to gate at typical (4.33 V at ff), and the
       off coarse bottom plates swing to -0.8 V, so their switches conduct in
       every cycle. One 100 kOhm bias resistor a unit cell adds about 2.5 kOhm
       a side at code 0 and costs 11 % of the tank's Q.
     - serious
     - The regulated rail with the amplitude loop, and one bias resistor a bit
       side (or 500 kOhm a unit).
     - device-voltage row at both end codes and every corner
     - yes: one 113 kOhm resistor a bit side, the device-voltage row at both end
       codes (1.75 to 1.89 V, sign-off run, schematic) and the lowest off plate 0.21 V or higher
   * - R42 (a)
     - The settle row accepts any code within one of the target, up to two
       steps from the lock phase. In the recorded run the last excursion of
       one step came at comparison 39 of 48.
     - serious
     - Settled once the phase stays within one TDC step of the lock phase for
       12 comparisons, at most 60, and the run ends 12 comparisons after
       entry.
     - ``settle`` bench; ``tests/test_settle.py``
     - yes
   * - R42 (b)
     - The 1.53 ps jitter figure is almost all the limit cycle of a noiseless
       quantised loop (1.59 ps without noise), and the model's TDC term is
       4.8 dB above the usual quantisation noise.
     - serious
     - The jitter row from a model run with seeded device noise, and the
       noiseless limit cycle printed on its own as deterministic jitter.
     - pytest cases with a known answer for the jitter and the TDC term
     - no, waits for the rework of the jitter and noise figures
   * - R42 (c)
     - The agreement's largest difference fell on the last compared cycle in
       both recorded runs, so the figure depended on where the window ended.
       The model also ran with default gains instead of the transistor run's.
     - serious
     - Compare inside the transistor run with its own gains and preset, over
       at least 20 cycles and until the transistor loop holds within one step
       of its lock phase for 12 cycles, and print the cycle of the largest
       difference.
     - ``loop_lock``
     - yes
   * - R42 (d)
     - The phase-noise sum leaves out the tank's own loss noise, about 1 dB.
     - serious
     - Add 4kT/Rp of the tank to the sum.
     - known-answer pytest of the noise sum
     - no, waits for the rework of the jitter and noise figures
   * - R43
     - Known-answer tests in seconds cannot fail, because ``pytest.approx``
       keeps an absolute tolerance of 1e-12 whatever its relative one. 19 of
       29 one-line mutations of the measurement, fit and model code pass,
       among them the sign of the fitted pushing and the 1/f_ref in the loop
       gains.
     - serious
     - Assert in ps and Hz or with ``abs=0``, route the fit's pushing and
       slopes through the tested functions, and give the loop gains, the
       linear supply sum and the agreement comparison known-answer cases.
     - the 29 mutations, applied to a copy, each fail pytest
     - no, waits for the rework of the figures and their tests
   * - R44
     - The agreement bench repeated the search, preruns and loop of
       ``loop_lock`` (about 36 CPU minutes a corner) and, starting last, set
       the tail of the sign-off run.
     - serious
     - One transistor loop run a corner. ``loop_lock`` fits the model around
       its preset, runs the loop and compares, and the agreement bench is
       gone.
     - ``loop_lock``
     - yes
   * - R45
     - The divider's first edge after a restart comes 40 DCO edges late, so
       ckr trails the reference by about 1.95 ns and acquire slews across
       the fine range for about 100 cycles.
     - moderate
     - Reset the divider into the state whose first edge comes one reference
       period after the release, and fit the model's restart count at each
       corner.
     - ``divider`` bench prints the first-edge delay; the model's cold start
     - no, waits for the divider's rework (``signoff/pending``,
       restart_offset)
   * - R46
     - The present core's figure of merit is -185.5 dBc/Hz (-125.5 dBc/Hz at
       1 MHz and 14.8 mW), and the planned core's about -182 to -184 dBc/Hz.
     - moderate
     - None needed. The datasheet states the figure of merit with its inputs.
     - datasheet
     - no, with the datasheet
   * - R47
     - Waiting up to 2.2 us for the rail takes the worst cold start from 23.7
       to 24.9 us, a repeated 512-cycle count near the target adds about
       4.3 us more, and a 5 us time-out would pass a rail start of 4.9 us as
       a lock at 27.8 us.
     - serious
     - No repeated count (the bracket band is picked from the two 512-cycle
       counts), normalisation in mode 1 during the last 512-cycle window, and
       the rail_good time-out at 2.2 us.
     - the model's cold start at three corners with the rail's measured
       start; cocotb cases with rail_good late and never
     - no, waits for the sequencer's start on rail_good
   * - R48
     - After a +0.5 % step the code saturates within about 0.3 us, but a hop
       needs its 256-cycle count and 3 us more. A return to band search after
       2 us of loss therefore always searches, and relock takes 24.3 to
       29.3 us.
     - serious
     - Decide at once from the count that runs during saturation, with a hop
       within one band or else a search from the present band through the 4,
       2 and 1-band probes only. The last lock's period_codes and KDCO scale
       are kept (about 22 us for 1 %).
     - the cocotb and model cases of R34
     - no, waits for the reference-step recovery and loss rules
   * - R49
     - At the fast corner's 9.7 ps bin the phase undershoots to -11.2 ps and
       returns with a time constant of about 114 cycles, so settling within
       one step takes 383 to 667 ns over the gain spread and a preset error.
       Holding for 12 cycles would need about 58 loop cycles there, 34 CPU
       minutes more.
     - serious
     - The integral path is held at the start until the code first comes
       within one of the target or for 24 cycles, in the RTL, the model and
       the trace test (at most 250 ns at ff over the gain spread and
       0.2 MHz of preset error). Settle ends 12 comparisons after entry.
     - ``settle`` and ``loop_lock`` at three corners;
       ``tests/test_logic_trace.py``
     - yes (settle 241.7, 116.7 and 225.0 ns in the sign-off run; the
       transistor loop holds at tt, while at ss and ff the regulator's slow
       tail keeps it off, listed in ``signoff/pending``, lock_corners)
   * - R50
     - From the measured costs (settle 33 CPU minutes a corner at 60
       comparisons, dco 26 to 38, lock10 70 over three corners, the LDO's 15
       runs about 65) the sign-off table came to about 620 CPU minutes.
     - serious
     - Each bench gets a CPU target. The settle and dco benches take at most
       15 CPU minutes a corner, settle ending after its hold, and the LDO's
       crossings run as operating-point and AC decks.
     - ``doc/notes/simulation-time.md``, restated from the sign-off run
     - partly: the LDO's crossings run as operating-point and AC decks
       after a 100 ns run of the oscillating DCO, and the end codes have
       their own bench; in the sign-off run of commit ff6e5c9 settle took
       13 to 18, the locking run 44 to 49 and dco 17 to 19 CPU minutes a
       corner, and the whole run 65.5 minutes, listed in ``signoff/pending``
       (bench_cpu, ci_time)
   * - R51
     - The plan's gains were set for three edges of latency, and the loop has
       five. There 0.10 and 0.0011 give 3.61 to 5.29 MHz and 1.83 dB over a
       gain spread of 15 % either way, and acquisition at twice the tracking
       gains peaks at 5.5 dB.
     - serious
     - Gains stated for five edges (0.080 and 0.0007, 2.51 to 4.03 MHz and
       0.96 dB), and acquisition at the tracking gains.
     - model rows bandwidth and peaking; the ``settle`` run
     - yes
   * - R52
     - Lock stays high through a phase excursion that never saturates the
       TDC. In the model a small reference step took the code to 34 against
       the target 8, and loss counts only saturated codes.
     - moderate
     - Lock also falls when the code stays more than 4 from the target for 8
       cycles. A 50 mV supply step moves it about 3 codes, so lock holds
       through that.
     - cocotb case with a phase excursion inside the TDC's range
     - no, waits for the loss rules
   * - S1
     - Inside one TDC bin the code error is zero and the loop corrects
       nothing. At the slow corner a 15 ps bin lets supply ripple and
       integrator residue walk the phase across the whole bin, about 15 ps
       peak to peak and 4.3 ps rms, while a model that adds linear terms
       passes both jitter rows.
     - serious
     - The model must take both jitter rows from a time-domain run with
       quantised TDC codes. If the dead zone breaks them, dither the TDC
       input delay over one bin in a known sequence and subtract it in the
       logic.
     - model rows integrated_jitter and supply_jitter from quantised codes
     - yes. The integral error in half codes holds the phase on a code
       transition instead of the dither (jitter met at tt and ss in the
       model on block fits, ff not measured); a noise-free limit cycle of
       about 5.6 ps pp remains, and the dither stays open
       (``signoff/pending``, tdc_dither)
   * - S2
     - A tie in the first 64-cycle count keeps a wrong band 32 MHz off, the
       TDC code saturates, the integrator and the hop rule freeze, and
       neither lock nor cal_fail is ever set.
     - serious
     - Repeat any count within one of the target with a 512-cycle window.
       In acquire, lasting saturation starts the 256-cycle count and a hop,
       with a time-out that sets cal_fail.
     - logic bench and model with a band whose count ties at 64 cycles
     - yes
   * - S3
     - The PHY's clock leaves through dco_buffer, outside the loop. A
       CML-to-CMOS path of 130 ps moving 1.3 % per 1 % of supply adds 2 ps
       peak to peak at clk_out, which the supply-jitter row never sees.
     - serious
     - Bench the buffer's delay against vdd at every corner with its real
       load, give it a budget of 0.05 ps/mV, and add it to the model's
       jitter at clk_out.
     - ``dco_buffer_supply`` bench and the project row
       dco_buffer_supply_delay; the model's supply sweep
     - yes
   * - S4
     - Normalisation runs open loop for 64 cycles after restart. At the fast
       corner a DCO 5.5 MHz fast leaves ckr 760 ps early, outside the TDC's
       99 ps below the target, and the proportional path cannot pull it back
       in the time allowed.
     - serious
     - Restart the divider again after normalisation, just before acquire.
     - model and logic bench at the fast corner with half a coarse step of
       residual
     - yes
   * - S5
     - A KDCO estimate step that raises the frequency saturates the TDC at
       the fast corner, the gains come out 1.6 times high and the bandwidth
       reaches 6 MHz, while the model judges fixed gain spreads.
     - serious
     - Make the step lower the frequency, reject any saturated reading, and
       judge bandwidth and peaking from the gains that the bit-true estimate
       gives at each corner.
     - model rows bandwidth and peaking from the estimated gains
     - yes
   * - S6
     - A reference stopped at a static level leaves the input buffer's
       comparator with equal inputs, so supply noise can toggle clk_ref and
       the logic runs on runt clocks.
     - moderate
     - Hysteresis in ref_buffer larger than the supply-coupled noise.
     - ``ref_buffer`` bench with the reference stopped high and low under
       10 mV of supply ripple, counting output edges
     - yes
