Divider chain and retimer: division, restart latency and retimer windows

.param fdco=3.84e9

.include circuits/div_cml2.sp
.include circuits/cml_to_cmos.sp
.include circuits/div_tspc2.sp
.include circuits/retimer.sp
.include circuits/divider.sp

* SUPPLY AND HALF-RAIL REFERENCE
Vsupply vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* TANK-LIKE CLOCK
Vtank_p tank_p_source 0 sin({vdd} 0.5 {fdco} 0 0 0)
Vtank_n tank_n_source 0 sin({vdd} 0.5 {fdco} 0 0 180)
Rtank_p tank_p_source dco_p 100
Rtank_n tank_n_source dco_n 100

* BIAS
* Each bias net is made as bias_gen makes it, 20 uA per um into an L = 0.5 um diode.
Ibias_cml vdd ibias_cml 100u
Xdiode_cml ibias_cml ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
Ibias_rt vdd ibias_rt 50u
Xdiode_rt ibias_rt ibias_rt 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

* RESET FROM THE LOGIC
Vrst_logic rst_logic 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xrst_buffer rst_logic 0 0 vdd vdd rst sky130_fd_sc_hd__buf_1

* DIVIDER AND TDC INPUT LOAD
Xdivider dco_p dco_n ibias_cml ibias_rt rst ckr ckr_late vdd 0 divider
Cckr ckr 0 5f
Cckr_late ckr_late 0 5f

.tran 1.302p 26n

.control
run
let dco_diff = v(dco_p) - v(dco_n)
let ck2_diff = v(xdivider.ck2_p) - v(xdivider.ck2_n)
let half_diff = v(xdivider.xretimer.half_p) - v(xdivider.xretimer.half_n)
let mid5_diff = v(xdivider.xretimer.mid5_p) - v(xdivider.xretimer.mid5_n)
let early_diff = v(xdivider.xretimer.early_p) - v(xdivider.xretimer.early_n)

* DCO PERIOD FROM THE TANK
meas tran tank_a when dco_diff=0 fall=20
meas tran tank_b when dco_diff=0 fall=40
let tdco = (tank_b - tank_a)/20

* DIVISION AND RESTART
* The first stage of the retimer is not clocked while ck4 rests in reset, so it may hold a
* stale low and give one early ckr edge. Latency is taken to the edge after div32 rises.
meas tran rst_fall when v(rst)=v(half) fall=1
meas tran div32_first when v(xdivider.div32)=v(half) rise=1 td=$&rst_fall
meas tran div32_second when v(xdivider.div32)=v(half) rise=2 td=$&rst_fall
meas tran ckr_any when v(ckr)=v(half) rise=1 td=$&rst_fall
meas tran ckr_first when v(ckr)=v(half) rise=1 td=$&div32_first
meas tran ckr_second when v(ckr)=v(half) rise=2 td=$&div32_first
meas tran late_first when v(ckr_late)=v(half) rise=1 td=$&div32_first
if ckr_any < div32_first
  let early_ckr_edge = 1
else
  let early_ckr_edge = 0
end
* a count of DCO cycles, so the measured period ratio is rounded
let div32_ratio = floor((div32_second - div32_first)/tdco + 0.5)
let ckr_ratio = floor((ckr_second - ckr_first)/tdco + 0.5)
let late_cycles = (late_first - ckr_first)/tdco
let latency_ps = (ckr_first - rst_fall)*1e12
let latency_cycles = (ckr_first - rst_fall)/tdco

* CKR FROM ITS DCO EDGE
meas tran early_rise when early_diff=0 rise=1 td=$&div32_second
let search = early_rise - tdco
meas tran launch when dco_diff=0 fall=1 td=$&search
meas tran ckr_rise when v(ckr)=v(half) rise=1 td=$&launch
let ckr_from_dco_ps = (ckr_rise - launch)*1e12

* WINDOW AT CK4
let search = div32_second - 4*tdco
meas tran ck4_before when v(xdivider.ck4)=v(half) rise=1 td=$&search
meas tran ck4_after when v(xdivider.ck4)=v(half) rise=1 td=$&div32_second
let hold_ck4_ps = (div32_second - ck4_before)*1e12
let setup_ck4_ps = (ck4_after - div32_second)*1e12

* WINDOW AT CK2
meas tran slow_rise when v(xdivider.xretimer.slow_p)=v(half) rise=1 td=$&div32_second
let search = slow_rise - 2*tdco
meas tran ck2_before when ck2_diff=0 fall=1 td=$&search
meas tran ck2_after when ck2_diff=0 fall=1 td=$&slow_rise
let hold_ck2_ps = (slow_rise - ck2_before)*1e12
let setup_ck2_ps = (ck2_after - slow_rise)*1e12

* WINDOW AT THE DCO
meas tran half_rise when half_diff=0 rise=1 td=$&div32_second
let search = half_rise - tdco
meas tran dco_before when dco_diff=0 fall=1 td=$&search
meas tran dco_after when dco_diff=0 fall=1 td=$&half_rise
let hold_dco_ps = (half_rise - dco_before)*1e12
let setup_dco_ps = (dco_after - half_rise)*1e12

* WINDOW AT THE LATE FLOP
let search = early_rise - tdco
meas tran mid5_rise when mid5_diff=0 rise=1 td=$&div32_second
let search = mid5_rise - tdco
meas tran late_before when dco_diff=0 fall=1 td=$&search
meas tran late_after when dco_diff=0 fall=1 td=$&mid5_rise
let hold_late_ps = (mid5_rise - late_before)*1e12
let setup_late_ps = (late_after - mid5_rise)*1e12

let margin = vector(8)
let margin[0] = hold_ck4_ps
let margin[1] = setup_ck4_ps
let margin[2] = hold_ck2_ps
let margin[3] = setup_ck2_ps
let margin[4] = hold_dco_ps
let margin[5] = setup_dco_ps
let margin[6] = hold_late_ps
let margin[7] = setup_late_ps
let retimer_margin_ps = vecmin(margin)

* SUPPLY CURRENT
meas tran supply_ma avg i(vsupply) from=14n to=26n
let divider_ma = -supply_ma*1e3

echo "div32_ratio = $&div32_ratio"
echo "ckr_ratio = $&ckr_ratio"
echo "late_cycles = $&late_cycles"
echo "latency_ps = $&latency_ps"
echo "early_ckr_edge = $&early_ckr_edge"
echo "latency_cycles = $&latency_cycles"
echo "ckr_from_dco_ps = $&ckr_from_dco_ps"
echo "hold_ck4_ps = $&hold_ck4_ps"
echo "setup_ck4_ps = $&setup_ck4_ps"
echo "hold_ck2_ps = $&hold_ck2_ps"
echo "setup_ck2_ps = $&setup_ck2_ps"
echo "hold_dco_ps = $&hold_dco_ps"
echo "setup_dco_ps = $&setup_dco_ps"
echo "hold_late_ps = $&hold_late_ps"
echo "setup_late_ps = $&setup_late_ps"
echo "retimer_margin_ps = $&retimer_margin_ps"
echo "divider_ma = $&divider_ma"
.endc
.end
