Divider chain and retimer at the regulated tank's swing: division, restart latency and retimer windows

.options klu
.param fdco=3.84e9 swing=0.45 slip=0.016 slip_ck4=0.035

.include circuits/bandgap.sp
.include circuits/dco_ldo.sp
.include circuits/bias_gen.sp
.include circuits/div_cml2.sp
.include circuits/cml_to_cmos.sp
.include circuits/div_tspc2.sp
.include circuits/retimer.sp
.include circuits/tdc_vernier.sp
.include circuits/divider.sp

* SUPPLY AND ENABLE
Vsupply supply 0 {vdd}
Vhalf half 0 {vdd/2}
Venable enable 0 {vdd}

* REGULATED RAIL
* The DCO's mean current is a kit resistor of about 270 ohm on the rail.
Xbandgap enable vref supply 0 bandgap
Xldo enable vref vdd_dco rail_good supply 0 dco_ldo
Xdco_load vdd_dco 0 0 sky130_fd_pr__res_high_po_5p73 l=3.6

* TANK
* The tank's two sides swing about its centre tap on vdd_dco, through the tank's own
* resistance at resonance.
Vtank_p tank_p_source vdd_dco sin(0 {swing} {fdco} 0 0 0)
Vtank_n tank_n_source vdd_dco sin(0 {swing} {fdco} 0 0 180)
Rtank_p tank_p_source dco_p 100
Rtank_n tank_n_source dco_n 100

* BIAS
Xbias enable ibias_dco ibias_cml ibias_rt supply 0 bias_gen
Xcore_diode ibias_dco ibias_dco 0 0 sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28
Xbuffer_tail buffer_tail ibias_cml 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19
Xbuffer_load vdd_dco buffer_tail 0 sky130_fd_pr__res_high_po_1p41 l=2
Cibias_dco ibias_dco 0 10f
Cibias_cml ibias_cml 0 20f
Cibias_rt ibias_rt 0 15f

* RESET FROM THE LOGIC
Vrst_logic rst_logic 0 pwl(0 {vdd} 2n {vdd} 2.05n 0)
Xrst_buffer rst_logic 0 0 supply supply rst sky130_fd_sc_hd__buf_1

* DIVIDER
Vdivider_meter supply divider_vdd 0
Xdivider dco_p dco_n ibias_cml ibias_rt rst ckr ckr_late divider_vdd 0 divider

* TDC INPUTS AND LOGIC CLOCK
Xtdc_start ckr 0 tdc_start supply 0 tdc_vernier_gate
Xtdc_stop ckr 0 tdc_stop supply 0 tdc_vernier_gate
Xtdc_late ckr_late 0 tdc_late supply 0 tdc_vernier_gate
Xtdc_late_dummy ckr_late 0 tdc_late_dummy supply 0 tdc_vernier_gate
Xckr_logic ckr 0 0 supply supply ckr_logic sky130_fd_sc_hd__inv_1
Xckr_late_logic ckr_late 0 0 supply supply ckr_late_logic sky130_fd_sc_hd__inv_1
Cckr ckr 0 10f
Cckr_late ckr_late 0 10f

* APERTURE PROBE TANKS
* Tank a clocks one copy of each retimer stage. Tanks b and c run fast by slip and
* slip_ck4 and make the data, so each data edge reaches its stage a little earlier
* against the sampling edge than the one before, and the edges sweep a whole clock period.
Vclock_tank_p clock_tank_p_source vdd_dco sin(0 {swing} {fdco} 0 0 0)
Vclock_tank_n clock_tank_n_source vdd_dco sin(0 {swing} {fdco} 0 0 180)
Rclock_tank_p clock_tank_p_source a_tank_p 100
Rclock_tank_n clock_tank_n_source a_tank_n 100
Vdata_tank_p data_tank_p_source vdd_dco sin(0 {swing} {fdco*(1+slip)} 0 0 0)
Vdata_tank_n data_tank_n_source vdd_dco sin(0 {swing} {fdco*(1+slip)} 0 0 180)
Rdata_tank_p data_tank_p_source b_tank_p 100
Rdata_tank_n data_tank_n_source b_tank_n 100
Vck4_tank_p ck4_tank_p_source vdd_dco sin(0 {swing} {fdco*(1+slip_ck4)} 0 0 0)
Vck4_tank_n ck4_tank_n_source vdd_dco sin(0 {swing} {fdco*(1+slip_ck4)} 0 0 180)
Rck4_tank_p ck4_tank_p_source c_tank_p 100
Rck4_tank_n ck4_tank_n_source c_tank_n 100

* PROBE CLOCKS
Xa_div a_tank_p a_tank_n ibias_cml rst a_ck2_p a_ck2_n a_master_p a_master_n supply 0 div_cml2
Xa_convert a_ck2_p a_ck2_n ibias_cml a_ck2 supply 0 cml_to_cmos
Xa_div4 a_ck2 rst a_ck4 a_ck4_b supply 0 div_tspc2
Xa_div8 a_ck4 rst a_ck8 a_ck8_b supply 0 div_tspc2
Xa_dco_clock a_tank_p a_tank_n ibias_rt a_clock_p a_clock_n supply 0 retimer_dco_clock
Ca_ck2_p a_ck2_p 0 4f
Ca_ck2_n a_ck2_n 0 4f
Ca_master_p a_master_p 0 8f
Ca_master_n a_master_n 0 8f
Ca_ck2 a_ck2 0 4f
Ca_ck4 a_ck4 0 6f

* PROBE DATA
* Each stage takes data from the cell that drives it in the retimer. The data changes
* once in two DCO cycles for the DCO stages, four for ck2 and eight for ck4, so no two
* data edges share one sampling period.
Xb_div b_tank_p b_tank_n ibias_cml rst b_ck2_p b_ck2_n b_master_p b_master_n supply 0 div_cml2
Xb_convert b_ck2_p b_ck2_n ibias_cml b_ck2 supply 0 cml_to_cmos
Xb_div4 b_ck2 rst b_ck4 b_ck4_b supply 0 div_tspc2
Xb_slow b_slow_n b_ck4 b_slow_p b_slow_n supply 0 retimer_tspc
Xb_half b_half_n b_half_p b_master_p b_master_n ibias_rt b_half_p b_half_n supply 0 retimer_ck2_flop
Xb_half_late b_half_late_n b_half_late_p b_master_p b_master_n ibias_rt b_half_late_p b_half_late_n supply 0 retimer_ck2_flop
Xb_dco_clock b_tank_p b_tank_n ibias_rt b_clock_p b_clock_n supply 0 retimer_dco_clock
Xb_dco_master b_half_late_p b_half_late_n b_clock_n b_clock_p 0 b_mid3_p b_mid3_n supply 0 retimer_latch
Xb_dco_slave b_mid3_p b_mid3_n b_clock_p b_clock_n 0 b_early_p b_early_n supply 0 retimer_latch
Xb_late_hold b_early_p b_early_n b_clock_p b_clock_n 0 b_mid5_p b_mid5_n supply 0 retimer_latch
Cb_ck2_p b_ck2_p 0 4f
Cb_ck2_n b_ck2_n 0 4f
Cb_master_p b_master_p 0 8f
Cb_master_n b_master_n 0 8f
Cb_ck2 b_ck2 0 4f
Xc_div c_tank_p c_tank_n ibias_cml rst c_ck2_p c_ck2_n c_master_p c_master_n supply 0 div_cml2
Xc_convert c_ck2_p c_ck2_n ibias_cml c_ck2 supply 0 cml_to_cmos
Xc_div4 c_ck2 rst c_ck4 c_ck4_b supply 0 div_tspc2
Xc_div8 c_ck4 rst c_ck8 c_ck8_b supply 0 div_tspc2
Xc_div16 c_ck8 rst c_ck16 c_ck16_b supply 0 div_tspc2
Cc_ck2_p c_ck2_p 0 4f
Cc_ck2_n c_ck2_n 0 4f
Cc_master_p c_master_p 0 8f
Cc_master_n c_master_n 0 8f
Cc_ck16 c_ck16 0 6f

* STAGES UNDER TEST
* Each output drives its next stage's cell, clocked from a data tank.
Xck4_stage c_ck16 a_ck4 ck4_out_p ck4_out_n supply 0 retimer_tspc
Xck4_load ck4_out_p ck4_out_n b_master_p b_master_n ibias_rt ck4_load_p ck4_load_n supply 0 retimer_ck2_flop
Xck2_stage b_slow_p b_slow_n a_master_p a_master_n ibias_rt ck2_out_p ck2_out_n supply 0 retimer_ck2_flop
Xck2_load ck2_out_p ck2_out_n b_clock_n b_clock_p 0 ck2_load_p ck2_load_n supply 0 retimer_latch
Xdco_master b_half_p b_half_n a_clock_n a_clock_p 0 dco_mid_p dco_mid_n supply 0 retimer_latch
Xdco_slave dco_mid_p dco_mid_n a_clock_p a_clock_n 0 dco_out_p dco_out_n supply 0 retimer_latch
Xdco_late_hold dco_out_p dco_out_n a_clock_p a_clock_n 0 dco_hold_p dco_hold_n supply 0 retimer_latch
Xdco_convert dco_out_p dco_out_n dco_ckr supply 0 retimer_tocmos
Xlate_master b_mid5_p b_mid5_n a_clock_n a_clock_p 0 late_mid_p late_mid_n supply 0 retimer_latch
Xlate_slave late_mid_p late_mid_n a_clock_p a_clock_n 0 late_out_p late_out_n supply 0 retimer_latch
Xlate_convert late_out_p late_out_n late_ckr supply 0 retimer_tocmos
Cdco_ckr dco_ckr 0 10f
Clate_ckr late_ckr 0 10f

.control
set num_threads=1
set windows = ( )
set ratios = ( )
foreach f 3.3e9 3.5e9 3.84e9 4.2e9 4.4e9
  alterparam fdco = $f
  reset
  let fval = $f
  let window_run = (fval gt 3.4e9) & (fval lt 4.3e9)
  let tdco = 1/fval
  * 50 steps a cycle moved no window by more than 0.4 ps against 200 at typical,
  * apart from one sample of the coarse ck4 probe
  let tstep = tdco/50
  let tstop = 2.2n + 80*tdco
  if window_run
    let tstop = 3n + 156*tdco
  end
  tran $&tstep $&tstop

  let dco_diff = v(dco_p) - v(dco_n)
  let ck2m_diff = v(xdivider.ck2_master_p) - v(xdivider.ck2_master_n)
  let slow_diff = v(xdivider.xretimer.slow_p) - v(xdivider.xretimer.slow_n)
  let half_diff = v(xdivider.xretimer.half_p) - v(xdivider.xretimer.half_n)
  let mid5_diff = v(xdivider.xretimer.xdco_flops.mid5_p) - v(xdivider.xretimer.xdco_flops.mid5_n)
  let early_diff = v(xdivider.xretimer.xdco_flops.early_p) - v(xdivider.xretimer.xdco_flops.early_n)
  let div32_mid = v(xdivider.div32) - v(half)
  let ck4_mid = v(xdivider.ck4) - v(half)

  * TANK SWING
  meas tran tank_top max v(dco_p) from=4n to=6n
  meas tran tank_bottom min v(dco_p) from=4n to=6n
  meas tran rail avg v(vdd_dco) from=4n to=6n
  let tank_peak_mv = 500*(tank_top - tank_bottom)

  * DIVISION AND RESTART
  * The first stage of the retimer is not clocked while ck4 rests in reset, so it may hold a
  * stale low and give one early ckr edge. Latency is taken to the edge after div32 rises.
  meas tran rst_fall when v(rst)=v(half) fall=1
  meas tran div32_first when v(xdivider.div32)=v(half) rise=1 td=$&rst_fall
  meas tran div32_second when v(xdivider.div32)=v(half) rise=2 td=$&rst_fall
  meas tran ckr_first when v(ckr)=v(half) rise=1 td=$&div32_first
  meas tran ckr_second when v(ckr)=v(half) rise=2 td=$&div32_first
  meas tran late_first when v(ckr_late)=v(half) rise=1 td=$&div32_first
  * a count of DCO cycles, so the measured period ratio is rounded
  let div32_ratio = floor((div32_second - div32_first)/tdco + 0.5)
  let ckr_ratio = floor((ckr_second - ckr_first)/tdco + 0.5)
  let late_cycles = (late_first - ckr_first)/tdco
  let latency_cycles = (ckr_first - rst_fall)/tdco

  * CKR FROM ITS DCO EDGE
  meas tran early_rise when early_diff=0 rise=1 td=$&div32_second
  let search = early_rise - tdco
  meas tran launch when dco_diff=0 rise=1 td=$&search
  meas tran ckr_rise when v(ckr)=v(half) rise=1 td=$&launch
  let ckr_from_dco_ps = (ckr_rise - launch)*1e12

  * DIVIDER CURRENT
  let from = 2.2n + 40*tdco
  let to = 2.2n + 80*tdco
  meas tran divider_avg avg i(vdivider_meter) from=$&from to=$&to
  let divider_ma = divider_avg*1e3

  echo "at $f Hz: tank $&tank_peak_mv mV on $&rail V, ratio $&div32_ratio $&ckr_ratio, latency $&latency_cycles, late $&late_cycles, ckr from dco $&ckr_from_dco_ps ps, divider $&divider_ma mA"
  set ratios = ( $ratios $&ckr_ratio )

  if window_run
    * WINDOW AT CK4
    let search = div32_second - 4*tdco
    meas tran ck4_before when ck4_mid=0 rise=1 td=$&search
    meas tran ck4_after when ck4_mid=0 rise=1 td=$&div32_second
    meas tran div32_fall when div32_mid=0 fall=1 td=$&div32_first
    let search = div32_fall - 4*tdco
    meas tran ck4_before_fall when ck4_mid=0 rise=1 td=$&search
    meas tran ck4_after_fall when ck4_mid=0 rise=1 td=$&div32_fall
    let hold_ck4_ps = 1e12*((div32_second - ck4_before) + (div32_fall - ck4_before_fall) - abs((div32_second - ck4_before) - (div32_fall - ck4_before_fall)))/2
    let setup_ck4_ps = 1e12*((ck4_after - div32_second) + (ck4_after_fall - div32_fall) - abs((ck4_after - div32_second) - (ck4_after_fall - div32_fall)))/2

    * WINDOW AT CK2
    meas tran slow_rise when slow_diff=0 rise=1 td=$&div32_second
    meas tran slow_fall when slow_diff=0 fall=1 td=$&div32_first
    let search = slow_rise - 2*tdco
    meas tran ck2_before when ck2m_diff=0 fall=1 td=$&search
    meas tran ck2_after when ck2m_diff=0 fall=1 td=$&slow_rise
    let search = slow_fall - 2*tdco
    meas tran ck2_before_fall when ck2m_diff=0 fall=1 td=$&search
    meas tran ck2_after_fall when ck2m_diff=0 fall=1 td=$&slow_fall
    let hold_ck2_ps = 1e12*((slow_rise - ck2_before) + (slow_fall - ck2_before_fall) - abs((slow_rise - ck2_before) - (slow_fall - ck2_before_fall)))/2
    let setup_ck2_ps = 1e12*((ck2_after - slow_rise) + (ck2_after_fall - slow_fall) - abs((ck2_after - slow_rise) - (ck2_after_fall - slow_fall)))/2

    * WINDOW AT THE DCO FLOP
    meas tran half_rise when half_diff=0 rise=1 td=$&div32_second
    meas tran half_fall when half_diff=0 fall=1 td=$&div32_first
    let search = half_rise - tdco
    meas tran dco_before when dco_diff=0 rise=1 td=$&search
    meas tran dco_after when dco_diff=0 rise=1 td=$&half_rise
    let search = half_fall - tdco
    meas tran dco_before_fall when dco_diff=0 rise=1 td=$&search
    meas tran dco_after_fall when dco_diff=0 rise=1 td=$&half_fall
    let hold_dco_ps = 1e12*((half_rise - dco_before) + (half_fall - dco_before_fall) - abs((half_rise - dco_before) - (half_fall - dco_before_fall)))/2
    let setup_dco_ps = 1e12*((dco_after - half_rise) + (dco_after_fall - half_fall) - abs((dco_after - half_rise) - (dco_after_fall - half_fall)))/2

    * WINDOW AT THE LATE FLOP
    meas tran mid5_rise when mid5_diff=0 rise=1 td=$&div32_second
    meas tran mid5_fall when mid5_diff=0 fall=1 td=$&div32_first
    let search = mid5_rise - tdco
    meas tran late_before when dco_diff=0 rise=1 td=$&search
    meas tran late_after when dco_diff=0 rise=1 td=$&mid5_rise
    let search = mid5_fall - tdco
    meas tran late_before_fall when dco_diff=0 rise=1 td=$&search
    meas tran late_after_fall when dco_diff=0 rise=1 td=$&mid5_fall
    let hold_late_ps = 1e12*((mid5_rise - late_before) + (mid5_fall - late_before_fall) - abs((mid5_rise - late_before) - (mid5_fall - late_before_fall)))/2
    let setup_late_ps = 1e12*((late_after - mid5_rise) + (late_after_fall - mid5_fall) - abs((late_after - mid5_rise) - (late_after_fall - mid5_fall)))/2

    echo "at $f Hz: windows before the aperture, hold and setup (ps): ck4 $&hold_ck4_ps $&setup_ck4_ps, ck2 $&hold_ck2_ps $&setup_ck2_ps, dco $&hold_dco_ps $&setup_dco_ps, late $&hold_late_ps $&setup_late_ps"

    * APERTURES
    * Each sampling edge of a probe stage is judged. Its sample is bad if the output does not
    * take the data's value at that edge within pushout of the least delay for that
    * direction, or if the output crosses its next stage's threshold again before the next
    * edge. A bad sample puts the nearest data edge inside the aperture.
    let pushout = 10p
    let start = 5n
    let period_ck4 = 4*tdco
    let period_ck2 = 2*tdco
    let period_dco = tdco
    let period_late = tdco
    let range_ck4 = 1.5*tdco
    let range_ck2 = tdco/2
    let range_dco = tdco/2
    let range_late = tdco/2
    let data_ck4 = v(c_ck16) - v(half)
    let clock_ck4 = v(a_ck4) - v(half)
    let out_ck4 = v(ck4_out_p) - v(ck4_out_n)
    let data_ck2 = v(b_slow_p) - v(b_slow_n)
    let clock_ck2 = v(a_master_n) - v(a_master_p)
    let out_ck2 = v(ck2_out_p) - v(ck2_out_n)
    let data_dco = v(b_half_p) - v(b_half_n)
    let clock_dco = v(a_tank_p) - v(a_tank_n)
    let out_dco = v(dco_out_p) - v(dco_out_n)
    let data_late = v(b_mid5_p) - v(b_mid5_n)
    let clock_late = clock_dco
    let out_late = v(late_out_p) - v(late_out_n)

    foreach stage ck4 ck2 dco late
      let period = period_$stage
      let range = range_$stage
      meas tran gap_first when data_$stage=0 cross=1 td=$&start
      meas tran gap_third when data_$stage=0 cross=3 td=$&start
      let gap = (gap_third - gap_first)/2
      let step = abs(gap - period*floor(gap/period + 0.5))
      meas tran first_edge when clock_$stage=0 rise=1 td=$&start
      let samples = floor((tstop - first_edge - 2*gap - 2*period)/period)
      let offset = vector(samples)
      let delay = vector(samples)
      let change = vector(samples)
      let rising = vector(samples)
      let quiet = vector(samples)
      let still = vector(samples)
      let settled = vector(samples)
      let swing = vecmax(abs(out_$stage))
      let jj = 0
      while jj < samples
        let nth = jj + 1
        meas tran edge when clock_$stage=0 rise=$&nth td=$&start
        meas tran data_at find data_$stage at=$&edge
        meas tran out_at find out_$stage at=$&edge
        meas tran out_first when out_$stage=0 cross=1 td=$&edge
        meas tran out_second when out_$stage=0 cross=2 td=$&edge
        meas tran data_after when data_$stage=0 cross=1 td=$&edge
        let search = edge - period/2
        meas tran data_before when data_$stage=0 cross=1 td=$&search
        let after = data_after - edge
        let before = data_before - edge - (data_before ge edge)
        let nearer = abs(before) lt after
        let offset[$&jj] = nearer*before + (1 - nearer)*after
        let delay[$&jj] = out_first - edge
        let change[$&jj] = (data_at*out_at) lt 0
        let rising[$&jj] = data_at gt 0
        let quiet[$&jj] = (out_second - edge) gt period
        let still[$&jj] = (out_first - edge) gt period
        let settled[$&jj] = abs(out_at) gt swing/2
        let jj = jj + 1
      end
      let least_rise = vecmin(delay + (1 - change) + (1 - rising) + (1 - settled))
      let least_fall = vecmin(delay + (1 - change) + rising + (1 - settled))
      let least = rising*least_rise + (1 - rising)*least_fall
      let bad = (change & ((delay gt (least + pushout)) | (1 - quiet))) | ((1 - change) & (1 - still))
      let judged = abs(offset) le range
      let inside = judged & bad
      let points = mean(judged)*length(judged)
      if points lt (2*range/step - 2)
        echo "the $stage probe leaves part of its range unswept at $f Hz"
        quit 1
      end
      if vecmax(inside) gt 0
        let setup_time = step/2 - vecmin(offset + (1 - inside))
        let hold_time = step/2 + vecmax(offset - (1 - inside))
        let reach = vecmax(inside*abs(offset))
        if reach gt (range - step)
          echo "the $stage aperture reaches the end of its probe range at $f Hz"
          quit 1
        end
      else
        let setup_time = step
        let hold_time = step
      end
      let setup_ps = 1e12*(setup_time + abs(setup_time))/2
      let hold_ps = 1e12*(hold_time + abs(hold_time))/2
      let setup_time_$stage = setup_ps
      let hold_time_$stage = hold_ps
      let least_rise_ps = 1e12*least_rise
      let least_fall_ps = 1e12*least_fall
      let step_ps = 1e12*step
      let marked = mean(inside)*length(inside)
      echo "at $f Hz: $stage aperture $&setup_ps ps before and $&hold_ps ps after its edge, delay $&least_rise_ps and $&least_fall_ps ps, $&marked of $&points samples marked in steps of $&step_ps ps"
    end

    * WINDOWS AFTER THE APERTURES
    let hold_ck4_after = hold_ck4_ps - hold_time_ck4
    let setup_ck4_after = setup_ck4_ps - setup_time_ck4
    let hold_ck2_after = hold_ck2_ps - hold_time_ck2
    let setup_ck2_after = setup_ck2_ps - setup_time_ck2
    let hold_dco_after = hold_dco_ps - hold_time_dco
    let setup_dco_after = setup_dco_ps - setup_time_dco
    let hold_late_after = hold_late_ps - hold_time_late
    let setup_late_after = setup_late_ps - setup_time_late
    let window = vector(8)
    let window[0] = hold_ck4_after
    let window[1] = setup_ck4_after
    let window[2] = hold_ck2_after
    let window[3] = setup_ck2_after
    let window[4] = hold_dco_after
    let window[5] = setup_dco_after
    let window[6] = hold_late_after
    let window[7] = setup_late_after
    let window_ps = vecmin(window)
    echo "at $f Hz: windows after the aperture, hold and setup (ps): ck4 $&hold_ck4_after $&setup_ck4_after, ck2 $&hold_ck2_after $&setup_ck2_after, dco $&hold_dco_after $&setup_dco_after, late $&hold_late_after $&setup_late_after, least $&window_ps"
    set windows = ( $windows $&window_ps )
  end
end

* WORST OVER THE FREQUENCIES
let retimer_margin_ps = 1e9
foreach w $windows
  if $w lt retimer_margin_ps
    let retimer_margin_ps = $w
  end
end
let ckr_ratio = 32
foreach r $ratios
  if abs($r - 32) gt abs(ckr_ratio - 32)
    let ckr_ratio = $r
  end
end
echo "retimer_margin_ps = $&retimer_margin_ps"
echo "ckr_ratio = $&ckr_ratio"
.endc
.end
