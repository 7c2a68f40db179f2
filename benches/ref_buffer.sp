Reference buffer: delay, duty, supply sensitivity, stopped reference and power
.include circuits/ref_buffer.sp
.param supply_step=0 ripple=0 ripple_hz=1e6 stop_level=0 cycles=1000 mean_start=0.895

* SUPPLIES
* The load cells get their own source at the same level, so power is the buffer's alone.
vsupply vdd 0 sin({vdd+supply_step} {ripple} {ripple_hz})
vload_supply vdd_load 0 sin({vdd+supply_step} {ripple} {ripple_hz})

* REFERENCE
* A clean 0 to 1.8 V source behind 50 ohm. It stops after the given number of
* cycles at the level stop_level names (0 low, 1 high).
vreference source 0 pulse({1.8*stop_level} {1.8-1.8*stop_level} 1n 200p 200p 3.96667n 8.33333n {cycles})
rsource source in 50

xdut in out vdd 0 ref_buffer

* LOAD
* The TDC's reference mux (two small NAND inputs) and the logic's clock buffer
xtdc_mux_a out vdd_load 0 0 vdd_load vdd_load tdc_a sky130_fd_sc_hd__nand2_1
xtdc_mux_b out vdd_load 0 0 vdd_load vdd_load tdc_b sky130_fd_sc_hd__nand2_1
xlogic_clock out 0 0 vdd_load vdd_load logic_clock sky130_fd_sc_hd__clkbuf_4

* The filter starts at its settled mean to save the 1 us that it needs from 0 V,
* except in the start case at the end.
.ic v(xdut.mean)={mean_start} v(xdut.filter_mid)={mean_start}

.control
set num_threads=1
set numdgt=10
option method=trap

* TIMING AT VDD
tran 1.302p 170n 0 1.302p
let half = 0.5*v(vdd)[0]
meas tran ref_rise when v(in)=0.9 rise=18
meas tran delay trig v(in) val=0.9 rise=18 targ v(out) val=$&half rise=18
meas tran high_time trig v(out) val=$&half rise=18 targ v(out) val=$&half fall=18
let delay_ps = delay*1e12
let duty_pct = 100*high_time/8.33333e-9
let supply_power = -v(vdd)*i(vsupply)
let cycle_end = ref_rise + 8.33333e-9
meas tran mean_power avg supply_power from=$&ref_rise to=$&cycle_end
let power_mw = mean_power*1e3
set delay_nominal = $&delay_ps
print delay_ps duty_pct power_mw

* TIMING AT VDD + 10 MV
alterparam supply_step=0.01
reset
tran 1.302p 170n 0 1.302p
let half = 0.5*v(vdd)[0]
meas tran delay_high trig v(in) val=0.9 rise=18 targ v(out) val=$&half rise=18
let delay_ps_per_mv = abs(delay_high*1e12 - $delay_nominal)/10
print delay_ps_per_mv

* STOPPED REFERENCE WITH RIPPLE
* Every out edge later than 2 ns after the last reference edge counts, and so
* does an out left at the wrong level at the end of the run.
alterparam supply_step=0
alterparam ripple=0.01
alterparam cycles=12
setplot const
let stopped_toggles = 0
foreach level 0 1
  alterparam stop_level=$level
  foreach hz 1e5 1e7 5e7
    alterparam ripple_hz=$hz
    reset
    tran 10p 8u 0 0.5n
    let stop_time = 1e-9 + 12*8.33333e-9 + 2e-9
    let points = length(time)
    let above = v(out) gt 0.5*v(vdd)
    let late = time[1,points-1] gt stop_time
    let edges = abs(above[1,points-1] - above[0,points-2])*late
    let count = mean(edges)*length(edges) + abs(above[points-1] - $level)
    let const.stopped_toggles = const.stopped_toggles + count
    echo stopped at $level with ripple at $hz Hz: $&count edges
  end
end

print stopped_toggles

* START FROM A DISCHARGED MEAN
* The reference is at 0 V at time 0, so an .ic of 0 V on the mean is the operating
* point that the deck finds without one. The reference starts at 1 ns, and every
* reference rise in the first 2 us must give one out rise.
alterparam mean_start=0
alterparam ripple=0
alterparam cycles=1000
alterparam stop_level=0
reset
tran 10p 2u 0 50p
let points = length(time)
let above = v(out) gt 0.5*v(vdd)
let rises = (above[1,points-1] - above[0,points-2]) gt 0
let out_edges = mean(rises)*length(rises)
let reference_edges = floor((2e-6 - 1e-9)/8.33333e-9) + 1
let start_missing_edges = abs(reference_edges - out_edges)
print reference_edges out_edges start_missing_edges
.endc
.end
