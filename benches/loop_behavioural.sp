Deltank behavioural loop around the loop logic

.param vdd=1.8
.param tref={1/120e6}
.param f_dco=3.84e9
.param fine_step=0.34e6
.param f_offset=0.7e6
.param skew_start=100
.param tdc_step=11
.options method=trap

* SUPPLY AND PRESETS
vsupply vdd 0 {vdd}
vreset rst_n 0 pwl(0 0 20n 0 20.2n {vdd})

* REFERENCE
* The 0.9 V crossing of ref is at 1.1 ns + k tref.
vref ref_source 0 pulse(0 {vdd} 1n 200p 200p {tref/2-200p} {tref})
rref ref_source ref 50
cref ref 0 20f

* LOGIC
* The vectors follow the pin map of deltank_cosim: clk_ref, rst_n, ckr, preset_en
* (high), therm[39:0], preset_coarse (20) and preset_fine (0x214D, 33.30 units) in,
* and coarse, fine[62:0], div_rst, tdc_mode, bias_en, the counted code, acquiring,
* lock, cal_fail and state out, each LSB first.
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2p fall_delay=2p
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p
.model loop_logic d_cosim simulation="ivlng" sim_args=["build/cosim/deltank_cosim.vvp"] delay=5p

ain [ref rst_n ckr vdd therm0 therm1 therm2 therm3 therm4 therm5
+ therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13
+ therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21
+ therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29
+ therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37
+ therm38 therm39 0 0 vdd 0 vdd 0
+ vdd 0 vdd vdd 0 0 vdd 0
+ vdd 0 0 0 0 vdd]
+ [d_clk_ref d_rst_n d_ckr d_preset_en d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5
+ d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13
+ d_therm14 d_therm15 d_therm16 d_therm17 d_therm18 d_therm19 d_therm20 d_therm21
+ d_therm22 d_therm23 d_therm24 d_therm25 d_therm26 d_therm27 d_therm28 d_therm29
+ d_therm30 d_therm31 d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37
+ d_therm38 d_therm39 d_preset_coarse0 d_preset_coarse1 d_preset_coarse2 d_preset_coarse3 d_preset_coarse4 d_preset_coarse5
+ d_preset_fine0 d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5 d_preset_fine6 d_preset_fine7
+ d_preset_fine8 d_preset_fine9 d_preset_fine10 d_preset_fine11 d_preset_fine12 d_preset_fine13] to_logic

alogic [d_clk_ref d_rst_n d_ckr d_preset_en d_therm0 d_therm1 d_therm2 d_therm3 d_therm4 d_therm5
+ d_therm6 d_therm7 d_therm8 d_therm9 d_therm10 d_therm11 d_therm12 d_therm13
+ d_therm14 d_therm15 d_therm16 d_therm17 d_therm18 d_therm19 d_therm20 d_therm21
+ d_therm22 d_therm23 d_therm24 d_therm25 d_therm26 d_therm27 d_therm28 d_therm29
+ d_therm30 d_therm31 d_therm32 d_therm33 d_therm34 d_therm35 d_therm36 d_therm37
+ d_therm38 d_therm39 d_preset_coarse0 d_preset_coarse1 d_preset_coarse2 d_preset_coarse3 d_preset_coarse4 d_preset_coarse5
+ d_preset_fine0 d_preset_fine1 d_preset_fine2 d_preset_fine3 d_preset_fine4 d_preset_fine5 d_preset_fine6 d_preset_fine7
+ d_preset_fine8 d_preset_fine9 d_preset_fine10 d_preset_fine11 d_preset_fine12 d_preset_fine13]
+ [d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5 d_fine0 d_fine1
+ d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+ d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_fine16 d_fine17
+ d_fine18 d_fine19 d_fine20 d_fine21 d_fine22 d_fine23 d_fine24 d_fine25
+ d_fine26 d_fine27 d_fine28 d_fine29 d_fine30 d_fine31 d_fine32 d_fine33
+ d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41
+ d_fine42 d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49
+ d_fine50 d_fine51 d_fine52 d_fine53 d_fine54 d_fine55 d_fine56 d_fine57
+ d_fine58 d_fine59 d_fine60 d_fine61 d_fine62 d_div_rst d_tdc_mode d_bias_en
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_acquiring d_lock d_cal_fail
+ d_state0 d_state1 d_state2 d_state3] loop_logic

aout [d_coarse0 d_coarse1 d_coarse2 d_coarse3 d_coarse4 d_coarse5 d_fine0 d_fine1
+ d_fine2 d_fine3 d_fine4 d_fine5 d_fine6 d_fine7 d_fine8 d_fine9
+ d_fine10 d_fine11 d_fine12 d_fine13 d_fine14 d_fine15 d_fine16 d_fine17
+ d_fine18 d_fine19 d_fine20 d_fine21 d_fine22 d_fine23 d_fine24 d_fine25
+ d_fine26 d_fine27 d_fine28 d_fine29 d_fine30 d_fine31 d_fine32 d_fine33
+ d_fine34 d_fine35 d_fine36 d_fine37 d_fine38 d_fine39 d_fine40 d_fine41
+ d_fine42 d_fine43 d_fine44 d_fine45 d_fine46 d_fine47 d_fine48 d_fine49
+ d_fine50 d_fine51 d_fine52 d_fine53 d_fine54 d_fine55 d_fine56 d_fine57
+ d_fine58 d_fine59 d_fine60 d_fine61 d_fine62 d_div_rst d_tdc_mode d_bias_en
+ d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_acquiring d_lock d_cal_fail
+ d_state0 d_state1 d_state2 d_state3]
+ [coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9
+ fine10 fine11 fine12 fine13 fine14 fine15 fine16 fine17
+ fine18 fine19 fine20 fine21 fine22 fine23 fine24 fine25
+ fine26 fine27 fine28 fine29 fine30 fine31 fine32 fine33
+ fine34 fine35 fine36 fine37 fine38 fine39 fine40 fine41
+ fine42 fine43 fine44 fine45 fine46 fine47 fine48 fine49
+ fine50 fine51 fine52 fine53 fine54 fine55 fine56 fine57
+ fine58 fine59 fine60 fine61 fine62 div_rst tdc_mode bias_en
+ code0 code1 code2 code3 code4 code5 acquiring lock cal_fail
+ state0 state1 state2 state3] from_logic

* DCO AND DIVIDER
* Modelled in the phase domain. The DCO runs at f_dco + (32 - units) fine_step
* + f_offset, and lead integrates its excess phase in ps of ckr time (1 A into
* 1 F is 1 V a second, scaled by 1e12).
bunits units 0 v = (
+ v(fine0) + v(fine1) + v(fine2) + v(fine3) + v(fine4) + v(fine5) + v(fine6) + v(fine7) +
+ v(fine8) + v(fine9) + v(fine10) + v(fine11) + v(fine12) + v(fine13) + v(fine14) + v(fine15) +
+ v(fine16) + v(fine17) + v(fine18) + v(fine19) + v(fine20) + v(fine21) + v(fine22) + v(fine23) +
+ v(fine24) + v(fine25) + v(fine26) + v(fine27) + v(fine28) + v(fine29) + v(fine30) + v(fine31) +
+ v(fine32) + v(fine33) + v(fine34) + v(fine35) + v(fine36) + v(fine37) + v(fine38) + v(fine39) +
+ v(fine40) + v(fine41) + v(fine42) + v(fine43) + v(fine44) + v(fine45) + v(fine46) + v(fine47) +
+ v(fine48) + v(fine49) + v(fine50) + v(fine51) + v(fine52) + v(fine53) + v(fine54) + v(fine55) +
+ v(fine56) + v(fine57) + v(fine58) + v(fine59) + v(fine60) + v(fine61) + v(fine62)
+ ) / {vdd}
bdco 0 lead i = 1e12 * ((32 - v(units)) * {fine_step} + {f_offset}) / {f_dco}
clead lead 0 1
.ic v(lead)=0
bskew skew 0 v = {skew_start} - v(lead)

* ckr rises skew ps after each reference crossing, and is held low with the divider.
bckr ckr 0 v = {vdd} * u(sin(2*pi*(time - 1.1n - v(skew)*1e-12)/{tref})) * u({vdd/2} - v(div_rst))

* TDC
* The skew is sampled at the reference crossing and copied 2 ns later to the
* output, as the TDC's done strobe does, so the logic captures it one edge later.
.model sample sw vt=0.5 vh=0.1 ron=1 roff=1e12
vsample sample_at 0 pulse(0 1 {1.1n-100p} 10p 10p 180p {tref})
vdone done 0 pulse(0 1 {3.1n-100p} 10p 10p 180p {tref})
ssample skew measured sample_at 0 sample
cmeasured measured 0 1p
bmeasured measured_copy 0 v = v(measured)
sdone measured_copy held done 0 sample
cheld held 0 1p

* therm_k is high while the skew is at least (k - 7) steps, so zero skew reads 8
btherm0 therm0 0 v = {vdd} * u(v(held) - {tdc_step} * (-7) + 1e-6)
btherm1 therm1 0 v = {vdd} * u(v(held) - {tdc_step} * (-6) + 1e-6)
btherm2 therm2 0 v = {vdd} * u(v(held) - {tdc_step} * (-5) + 1e-6)
btherm3 therm3 0 v = {vdd} * u(v(held) - {tdc_step} * (-4) + 1e-6)
btherm4 therm4 0 v = {vdd} * u(v(held) - {tdc_step} * (-3) + 1e-6)
btherm5 therm5 0 v = {vdd} * u(v(held) - {tdc_step} * (-2) + 1e-6)
btherm6 therm6 0 v = {vdd} * u(v(held) - {tdc_step} * (-1) + 1e-6)
btherm7 therm7 0 v = {vdd} * u(v(held) - {tdc_step} * (0) + 1e-6)
btherm8 therm8 0 v = {vdd} * u(v(held) - {tdc_step} * (1) + 1e-6)
btherm9 therm9 0 v = {vdd} * u(v(held) - {tdc_step} * (2) + 1e-6)
btherm10 therm10 0 v = {vdd} * u(v(held) - {tdc_step} * (3) + 1e-6)
btherm11 therm11 0 v = {vdd} * u(v(held) - {tdc_step} * (4) + 1e-6)
btherm12 therm12 0 v = {vdd} * u(v(held) - {tdc_step} * (5) + 1e-6)
btherm13 therm13 0 v = {vdd} * u(v(held) - {tdc_step} * (6) + 1e-6)
btherm14 therm14 0 v = {vdd} * u(v(held) - {tdc_step} * (7) + 1e-6)
btherm15 therm15 0 v = {vdd} * u(v(held) - {tdc_step} * (8) + 1e-6)
btherm16 therm16 0 v = {vdd} * u(v(held) - {tdc_step} * (9) + 1e-6)
btherm17 therm17 0 v = {vdd} * u(v(held) - {tdc_step} * (10) + 1e-6)
btherm18 therm18 0 v = {vdd} * u(v(held) - {tdc_step} * (11) + 1e-6)
btherm19 therm19 0 v = {vdd} * u(v(held) - {tdc_step} * (12) + 1e-6)
btherm20 therm20 0 v = {vdd} * u(v(held) - {tdc_step} * (13) + 1e-6)
btherm21 therm21 0 v = {vdd} * u(v(held) - {tdc_step} * (14) + 1e-6)
btherm22 therm22 0 v = {vdd} * u(v(held) - {tdc_step} * (15) + 1e-6)
btherm23 therm23 0 v = {vdd} * u(v(held) - {tdc_step} * (16) + 1e-6)
btherm24 therm24 0 v = {vdd} * u(v(held) - {tdc_step} * (17) + 1e-6)
btherm25 therm25 0 v = {vdd} * u(v(held) - {tdc_step} * (18) + 1e-6)
btherm26 therm26 0 v = {vdd} * u(v(held) - {tdc_step} * (19) + 1e-6)
btherm27 therm27 0 v = {vdd} * u(v(held) - {tdc_step} * (20) + 1e-6)
btherm28 therm28 0 v = {vdd} * u(v(held) - {tdc_step} * (21) + 1e-6)
btherm29 therm29 0 v = {vdd} * u(v(held) - {tdc_step} * (22) + 1e-6)
btherm30 therm30 0 v = {vdd} * u(v(held) - {tdc_step} * (23) + 1e-6)
btherm31 therm31 0 v = {vdd} * u(v(held) - {tdc_step} * (24) + 1e-6)
btherm32 therm32 0 v = {vdd} * u(v(held) - {tdc_step} * (25) + 1e-6)
btherm33 therm33 0 v = {vdd} * u(v(held) - {tdc_step} * (26) + 1e-6)
btherm34 therm34 0 v = {vdd} * u(v(held) - {tdc_step} * (27) + 1e-6)
btherm35 therm35 0 v = {vdd} * u(v(held) - {tdc_step} * (28) + 1e-6)
btherm36 therm36 0 v = {vdd} * u(v(held) - {tdc_step} * (29) + 1e-6)
btherm37 therm37 0 v = {vdd} * u(v(held) - {tdc_step} * (30) + 1e-6)
btherm38 therm38 0 v = {vdd} * u(v(held) - {tdc_step} * (31) + 1e-6)
btherm39 therm39 0 v = {vdd} * u(v(held) - {tdc_step} * (32) + 1e-6)

* OBSERVATION
bcode code 0 v = (v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5)) / {vdd}
bcoarse coarse 0 v = (v(coarse0) + 2*v(coarse1) + 4*v(coarse2) + 8*v(coarse3) + 16*v(coarse4) + 32*v(coarse5)) / {vdd}

.control
* 150 reference cycles, sampled once a cycle 1.1 ns before each ref crossing
tran 8.333333333n 1.25u 0 50p
linearize v(code) v(units) v(skew) v(held) v(coarse) v(div_rst) v(tdc_mode) v(bias_en) v(acquiring)
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt v(code) v(units) v(skew) v(held) v(coarse) v(div_rst) v(tdc_mode) v(bias_en) v(acquiring)
quit
.endc

.end
