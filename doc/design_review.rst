Design review
=============

The plan was reviewed before design work by reviewers who had no part in it.
They worked concrete cases through it (headroom, range, stability and start-up
at the worst corner, the logic's sequences, the CPU time of the longest run)
and reported only faults they could show. A second reading of the plan and the
specification added six cases (S1 to S6) that were found by reading, without
simulation. The first landed loop was then read block by block (R16 to R28),
and the revised plan once more (R29 to R33). The table keeps each case, its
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
     - ``agreement`` bench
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
     - no
   * - R21
     - The off coarse bank forward-biases its junctions at full swing and
       turns amplitude into frequency.
     - serious
     - Off bottom plates held high through at least 100 kOhm, wider switches,
       identical unit cells.
     - ``dco`` bench prints the tank amplitude at both end codes and pushing
       at three codes
     - no
   * - R22
     - Supply jitter cannot close with the tank on the shared supply.
     - serious
     - ``dco_ldo`` feeding the tank, bank drivers and the buffer's CML stages.
     - LDO bench (PSRR and rail at three corners), pushing on both supplies,
       the model's supply sweep
     - partly: ``dco_ldo`` with its rail, PSRR, dropout and device-voltage
       rows, on the present DCO as load; the tank, banks and buffer are not
       on the rail yet
   * - R23
     - The tuning range is narrower than the corner spread and carries step
       the tank unevenly.
     - moderate
     - 3.50 to 4.20 GHz at typical with unit cells of about 10 fF and a fine
       unit of 0.5 to 0.57 MHz.
     - ``dco`` rows at three corners
     - bench yes, rows not met
   * - R24
     - The divider and dco_buffer_supply benches drive their blocks with a
       swing and a bias that the product never gives them.
     - moderate
     - Drive each at the corner's tank swing and bias it from bias_gen.
     - those benches
     - no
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
     - no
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
     - no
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
     - no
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
     - loop_lock, model, agreement and settle yes, lock10 no
   * - R33
     - A fine range of 1.4 coarse steps gives 28.6 % overlap.
     - moderate
     - A fine range of at least 1.5 times the widest coarse step at every
       corner.
     - ``dco`` rows
     - bench yes, row not met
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
