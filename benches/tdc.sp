tdc vernier sign-off bench
.include circuits/tdc_vernier.sp

.param tper=8.333n late=260.4p

* SUPPLIES
Vtdc vtdc 0 {vdd}
Vdrv vdrv 0 {vdd}

* CLOCK DRIVERS
Vref refsrc 0 pulse(0 {vdd} 200p 200p 200p {tper/2-200p} {tper})
Rref refsrc refin 50
Xbref refin 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
Vckr ckrsrc 0 pulse(0 {vdd} 200p 200p 200p {tper/2-200p} {tper})
Rckr ckrsrc ckrin 50
Xbckr ckrin 0 0 vdrv vdrv ckr sky130_fd_sc_hd__buf_2
Vlate latesrc 0 pulse(0 {vdd} {200p+late} 200p 200p {tper/2-200p} {tper})
Rlate latesrc latein 50
Xblate latein 0 0 vdrv vdrv ckr_late sky130_fd_sc_hd__buf_2

* MODE
* Mode 1 from the third cycle on. It changes while all three clocks are low, so neither mux
* output glitches.
Vmode modesrc 0 pwl(0 0 {5.7n+tper} 0 {5.8n+tper} {vdd})
Xbmode modesrc 0 0 vdrv vdrv mode sky130_fd_sc_hd__buf_1

* DUT AND LOADS
Xdut ref ckr ckr_late mode therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 done vtdc 0 tdc_vernier
Xload0 therm0 0 0 vdrv vdrv load0 sky130_fd_sc_hd__buf_1
Xload1 therm1 0 0 vdrv vdrv load1 sky130_fd_sc_hd__buf_1
Xload2 therm2 0 0 vdrv vdrv load2 sky130_fd_sc_hd__buf_1
Xload3 therm3 0 0 vdrv vdrv load3 sky130_fd_sc_hd__buf_1
Xload4 therm4 0 0 vdrv vdrv load4 sky130_fd_sc_hd__buf_1
Xload5 therm5 0 0 vdrv vdrv load5 sky130_fd_sc_hd__buf_1
Xload6 therm6 0 0 vdrv vdrv load6 sky130_fd_sc_hd__buf_1
Xload7 therm7 0 0 vdrv vdrv load7 sky130_fd_sc_hd__buf_1
Xload8 therm8 0 0 vdrv vdrv load8 sky130_fd_sc_hd__buf_1
Xload9 therm9 0 0 vdrv vdrv load9 sky130_fd_sc_hd__buf_1
Xload10 therm10 0 0 vdrv vdrv load10 sky130_fd_sc_hd__buf_1
Xload11 therm11 0 0 vdrv vdrv load11 sky130_fd_sc_hd__buf_1
Xload12 therm12 0 0 vdrv vdrv load12 sky130_fd_sc_hd__buf_1
Xload13 therm13 0 0 vdrv vdrv load13 sky130_fd_sc_hd__buf_1
Xload14 therm14 0 0 vdrv vdrv load14 sky130_fd_sc_hd__buf_1
Xload15 therm15 0 0 vdrv vdrv load15 sky130_fd_sc_hd__buf_1
Xload16 therm16 0 0 vdrv vdrv load16 sky130_fd_sc_hd__buf_1
Xload17 therm17 0 0 vdrv vdrv load17 sky130_fd_sc_hd__buf_1
Xload18 therm18 0 0 vdrv vdrv load18 sky130_fd_sc_hd__buf_1
Xload19 therm19 0 0 vdrv vdrv load19 sky130_fd_sc_hd__buf_1
Xload20 therm20 0 0 vdrv vdrv load20 sky130_fd_sc_hd__buf_1
Xload21 therm21 0 0 vdrv vdrv load21 sky130_fd_sc_hd__buf_1
Xload22 therm22 0 0 vdrv vdrv load22 sky130_fd_sc_hd__buf_1
Xload23 therm23 0 0 vdrv vdrv load23 sky130_fd_sc_hd__buf_1
Xload24 therm24 0 0 vdrv vdrv load24 sky130_fd_sc_hd__buf_1
Xload25 therm25 0 0 vdrv vdrv load25 sky130_fd_sc_hd__buf_1
Xload26 therm26 0 0 vdrv vdrv load26 sky130_fd_sc_hd__buf_1
Xload27 therm27 0 0 vdrv vdrv load27 sky130_fd_sc_hd__buf_1
Xload28 therm28 0 0 vdrv vdrv load28 sky130_fd_sc_hd__buf_1
Xload29 therm29 0 0 vdrv vdrv load29 sky130_fd_sc_hd__buf_1
Xload30 therm30 0 0 vdrv vdrv load30 sky130_fd_sc_hd__buf_1
Xload31 therm31 0 0 vdrv vdrv load31 sky130_fd_sc_hd__buf_1
Xload32 therm32 0 0 vdrv vdrv load32 sky130_fd_sc_hd__buf_1
Xload33 therm33 0 0 vdrv vdrv load33 sky130_fd_sc_hd__buf_1
Xload34 therm34 0 0 vdrv vdrv load34 sky130_fd_sc_hd__buf_1
Xload35 therm35 0 0 vdrv vdrv load35 sky130_fd_sc_hd__buf_1
Xload36 therm36 0 0 vdrv vdrv load36 sky130_fd_sc_hd__buf_1
Xload37 therm37 0 0 vdrv vdrv load37 sky130_fd_sc_hd__buf_1
Xload38 therm38 0 0 vdrv vdrv load38 sky130_fd_sc_hd__buf_1
Xload39 therm39 0 0 vdrv vdrv load39 sky130_fd_sc_hd__buf_1

.options method=trap klu

.control
set num_threads=1

* RUN
* Three cycles: a warm-up, zero skew and mode 1, until the third code is registered at the
* slow corner. Nothing is taken from the warm-up, because the first cycle after the operating
* point reads wider bins. A 7 ps step keeps every arrival within 0.6 ps and every bin within
* 0.2 ps of a 1 ps step.
tran 1p 22.5n 0 7p

* INPUT EDGES
meas tran vsup find v(vtdc) at=8n
let half = vsup/2
meas tran ref2 when v(ref)=$&half rise=2
meas tran ckr2 when v(ckr)=$&half rise=2
meas tran ref3 when v(ref)=$&half rise=3
meas tran done2 when v(done)=$&half rise=2
meas tran done3 when v(done)=$&half rise=3
let input_skew_ps = (ckr2 - ref2)*1e12
let latency_ns = (done2 - ref2)*1e9
let done_margin_ns = (ref3 - done2)*1e9
print input_skew_ps latency_ns done_margin_ns

* REGISTERED CODES
let read2 = done2 + 300p
let read3 = done3 + 300p
let code2 = 0
let code3 = 0
let k = 0
while k < 40
  meas tran bit2 find v(therm$&k) at=$&read2
  meas tran bit3 find v(therm$&k) at=$&read3
  if bit2 > half
    let code2 = code2 + 1
  end
  if bit3 > half
    let code3 = code3 + 1
  end
  let k = k + 1
end
let zero_skew_code = code2
let mode1_code = code3
let period_codes = code3 - 8
print zero_skew_code mode1_code

* LINE ARRIVALS
* gap is the stop arrival less the start arrival at each arbiter, both at half supply.
let gap2 = vector(40)
let gap3 = vector(40)
let k = 0
while k < 40
  meas tran start2 when v(xdut.s$&k)=$&half rise=2
  meas tran stop2 when v(xdut.f$&k)=$&half rise=2
  meas tran start3 when v(xdut.s$&k)=$&half rise=3
  meas tran stop3 when v(xdut.f$&k)=$&half rise=3
  let gap2[k] = stop2 - start2
  let gap3[k] = stop3 - start3
  let k = k + 1
end

* ARBITER THRESHOLD
* An arbiter reads 1 only once its gap exceeds a few ps, because its tail turns on before the
* start node reaches half supply. The last 1 and the first 0 of each registered code bracket
* that threshold.
let last2 = code2 - 1
let last3 = code3 - 1
let threshold_low = gap2[code2]
if gap3[code3] > threshold_low
  let threshold_low = gap3[code3]
end
let threshold_high = gap2[last2]
if gap3[last3] < threshold_high
  let threshold_high = gap3[last3]
end
let threshold_low_ps = threshold_low*1e12
let threshold_high_ps = threshold_high*1e12
print threshold_low_ps threshold_high_ps

* CODE BINS
* A stage shapes the codes only while its arbiter reads 1, because every transition further
* down the line happens with the start edge still ahead at that stage. Once the stop edge
* leads, the bin widens the further it leads. Each bin is therefore taken from cycle 2 below
* the zero-skew code and from cycle 3 above it.
let bins = vector(39)
let k = 0
while k < 39
  let kn = k + 1
  if k < code2
    let bins[k] = gap2[k] - gap2[kn]
  else
    let bins[k] = gap3[k] - gap3[kn]
  end
  let k = k + 1
end
let step_ps = vecmax(bins)*1e12
let narrowest_step_ps = vecmin(bins)*1e12
let range_ps = mean(bins)*39e12
let mean_step_ps = mean(bins)*1e12
print step_ps narrowest_step_ps mean_step_ps range_ps

* PERIOD
meas tran ckrsrc3 when v(ckrsrc)=$&half rise=3
meas tran latesrc3 when v(latesrc)=$&half rise=3
let period_ratio = (latesrc3 - ckrsrc3)/mean(bins)
print period_codes period_ratio

* LOCK POINT
* The loop settles where the code averages 8, at the centre of code 8. It is given as the
* skew of the ckr source against the ref source, like zero_skew_code, and uses the middle of
* the threshold bracket.
let lock_ps = (threshold_low + threshold_high - gap2[7] - gap2[8])*0.5e12
print lock_ps

* POWER
meas tran itdc avg i(vtdc) from=$&ref2 to=$&ref3
let power_mw = -itdc*vsup*1e3
print power_mw
.endc

.end
