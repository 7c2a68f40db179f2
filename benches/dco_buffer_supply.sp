DCO output buffer: delay from the tank crossing to clk_out against supply

.param fdco=3.84e9 swing=0.45 step=10m

.include circuits/bandgap.sp
.include circuits/dco_ldo.sp
.include circuits/bias_gen.sp
.include circuits/dco_buffer.sp

* Two copies run side by side, one at vdd and one at vdd + 10 mV. Each copy makes its
* own vdd_dco with the bandgap and LDO from its own vdd, and its own bias with bias_gen.
* The tank source sits on that rail, as the tank's centre tap does, and drives the
* buffer through 100 ohm. A kit resistor stands for the DCO's 5 mA on the rail, and
* the divider's and retimer's bias inputs load ibias_cml and ibias_rt. Each LDO is
* enabled from its copy's vdd, and its rail_good output is left open.

* NOMINAL COPY
Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd/2}
Xbandgap vdd vref vdd 0 bandgap
Xldo vdd vref vdd_dco rail_good vdd 0 dco_ldo
Xcore_divider vref 0 0 sky130_fd_pr__res_high_po_0p35 l=500
Xdco_load vdd_dco 0 0 sky130_fd_pr__res_high_po_5p73 l=3.2
Xbias vdd ibias_dco ibias_cml ibias_rt vdd 0 bias_gen
Xdco_diode ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
Xdiv_sink vdd ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrt_sink vdd ibias_rt 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 nf=5 ad=3.26 as=3.26 pd=24.6 ps=24.6
Vtank_p tank_p_source vdd_dco sin(0 {swing} {fdco} 0 0 0)
Vtank_n tank_n_source vdd_dco sin(0 {swing} {fdco} 0 0 180)
Rtank_p tank_p_source tank_p 100
Rtank_n tank_n_source tank_n 100
* zero-volt current sense on the buffer's two supply pins
Vsense_rail vdd_dco buffer_rail 0
Vsense_vdd vdd buffer_vdd 0
Xbuffer tank_p tank_n ibias_cml out buffer_rail buffer_vdd 0 dco_buffer
Cout out 0 50f
Xphy out 0 0 vdd vdd phy sky130_fd_sc_hd__clkbuf_16

* RAISED COPY
Vsupply_up vdd_up 0 {vdd+step}
Vhalf_up half_up 0 {(vdd+step)/2}
Xbandgap_up vdd_up vref_up vdd_up 0 bandgap
Xldo_up vdd_up vref_up vdd_dco_up rail_good_up vdd_up 0 dco_ldo
Xcore_divider_up vref_up 0 0 sky130_fd_pr__res_high_po_0p35 l=500
Xdco_load_up vdd_dco_up 0 0 sky130_fd_pr__res_high_po_5p73 l=3.2
Xbias_up vdd_up ibias_dco_up ibias_cml_up ibias_rt_up vdd_up 0 bias_gen
Xdco_diode_up ibias_dco_up ibias_dco_up 0 0 sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
Xdiv_sink_up vdd_up ibias_cml_up 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xrt_sink_up vdd_up ibias_rt_up 0 0 sky130_fd_pr__nfet_01v8 w=22.5 l=0.5 nf=5 ad=3.26 as=3.26 pd=24.6 ps=24.6
Vtank_p_up tank_p_source_up vdd_dco_up sin(0 {swing} {fdco} 0 0 0)
Vtank_n_up tank_n_source_up vdd_dco_up sin(0 {swing} {fdco} 0 0 180)
Rtank_p_up tank_p_source_up tank_p_up 100
Rtank_n_up tank_n_source_up tank_n_up 100
Xbuffer_up tank_p_up tank_n_up ibias_cml_up out_up vdd_dco_up vdd_up 0 dco_buffer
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

* RAIL AND BUFFER CURRENT
meas tran rail avg v(vdd_dco) from=3n to=6n
meas tran rail_up avg v(vdd_dco_up) from=3n to=6n
meas tran rail_current avg i(vsense_rail) from=3n to=6n
meas tran vdd_current avg i(vsense_vdd) from=3n to=6n
let buffer_ma = 1e3*(rail_current + vdd_current)
let rail_v = rail
let rail_mv_per_10mv = 1e3*(rail_up - rail)

echo "delay_ps = $&delay_ps"
echo "delay_ps_per_mv = $&delay_ps_per_mv"
let supply_ps_per_mv = abs(delay_ps_per_mv)
echo "supply_ps_per_mv = $&supply_ps_per_mv"
echo "duty_pct = $&duty_pct"
echo "buffer_ma = $&buffer_ma"
echo "rail_v = $&rail_v"
echo "rail_mv_per_10mv = $&rail_mv_per_10mv"
.endc
.end
