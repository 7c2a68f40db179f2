DCO output buffer: delay from the tank crossing to clk_out against supply

.param fdco=3.84e9 step=10m

.include circuits/dco_buffer.sp

* Two copies run side by side, one at vdd and one at vdd + 10 mV. The tank centre tap
* follows its own supply, so each tank source sits at its copy's vdd.

* NOMINAL COPY
Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Vtank_p tank_p_source 0 sin({vdd} 0.5 {fdco} 0 0 0)
Vtank_n tank_n_source 0 sin({vdd} 0.5 {fdco} 0 0 180)
Rtank_p tank_p_source tank_p 100
Rtank_n tank_n_source tank_n 100
Ibias vdd ibias 100u
Xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuffer tank_p tank_n ibias out vdd 0 dco_buffer
Cout out 0 50f
Vsupply_phy vdd_phy 0 {vdd}
Xphy out 0 0 vdd_phy vdd_phy phy sky130_fd_sc_hd__clkbuf_16

* RAISED COPY
Vsupply_up vdd_up 0 {vdd+step}
Vhalf_up half_up 0 {(vdd+step)/2}
Vtank_p_up tank_p_source_up 0 sin({vdd+step} 0.5 {fdco} 0 0 0)
Vtank_n_up tank_n_source_up 0 sin({vdd+step} 0.5 {fdco} 0 0 180)
Rtank_p_up tank_p_source_up tank_p_up 100
Rtank_n_up tank_n_source_up tank_n_up 100
Ibias_up vdd_up ibias_up 100u
Xdiode_up ibias_up ibias_up 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xbuffer_up tank_p_up tank_n_up ibias_up out_up vdd_up 0 dco_buffer
Cout_up out_up 0 50f
Xphy_up out_up 0 0 vdd_up vdd_up phy_up sky130_fd_sc_hd__clkbuf_16

.tran 1.302p 6n

.control
run
let tank = v(tank_p) - v(tank_n)
let tank_up = v(tank_p_up) - v(tank_n_up)

* PERIOD AND DUTY
meas tran rise_a when v(out)=v(half) rise=8
meas tran fall_a when v(out)=v(half) fall=1 td=$&rise_a
meas tran rise_b when v(out)=v(half) rise=18
let period = (rise_b - rise_a)/10
let duty_pct = 100*(fall_a - rise_a)/period

* DELAY AT TWO EDGES TEN CYCLES APART
let search = rise_a - period
meas tran cross_a when tank=0 rise=1 td=$&search
let search = rise_b - period
meas tran cross_b when tank=0 rise=1 td=$&search
let delay_ps = 1e12*((rise_a - cross_a) + (rise_b - cross_b))/2
meas tran rise_up_a when v(out_up)=v(half_up) rise=1 td=$&cross_a
meas tran rise_up_b when v(out_up)=v(half_up) rise=1 td=$&cross_b
let search = rise_a - period
meas tran cross_up_a when tank_up=0 rise=1 td=$&search
let search = rise_b - period
meas tran cross_up_b when tank_up=0 rise=1 td=$&search
let delay_up_ps = 1e12*((rise_up_a - cross_up_a) + (rise_up_b - cross_up_b))/2
let delay_ps_per_mv = (delay_up_ps - delay_ps)/10

* SUPPLY CURRENT
meas tran supply avg i(vsupply) from=3n to=6n
let buffer_ma = -supply*1e3

echo "delay_ps = $&delay_ps"
echo "delay_ps_per_mv = $&delay_ps_per_mv"
let supply_ps_per_mv = abs(delay_ps_per_mv)
echo "supply_ps_per_mv = $&supply_ps_per_mv"
echo "duty_pct = $&duty_pct"
echo "buffer_ma = $&buffer_ma"
.endc
.end
