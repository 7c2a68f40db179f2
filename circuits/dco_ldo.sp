.subckt dco_ldo en vref vdd_dco rail_good vdd vss

* ENABLE AND RELEASE
* The pass gate is released only once the follower has its bias (run), because a
* follower with no current lets the gate fall to ctrl and the pass device slams
* the rail. ctrl is held at its parked level for about 20 ns more (late), until
* the gate has settled, since the gate's fall couples into ctrl through the
* follower's gate capacitance.
xinv en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xmtail_sw tail_sw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few mV at 25 uA
xmbias_sw bias_sw en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few mV at 10 uA
xmoff_bias pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, cuts the buffer's source
xmok_copy bias_ok pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of the follower's bias, 10 uA
xrok_sink bias_ok vss vss sky130_fd_pr__res_high_po_0p35 l=300 ; about 280k, so bias_ok passes the inverter's threshold near 3 uA
xok_inv bias_ok vss vss vdd vdd bias_low sky130_fd_sc_hd__inv_1
xrun en_b bias_low vss vss vdd vdd run sky130_fd_sc_hd__nor2_1
xrun_inv run vss vss vdd vdd run_b sky130_fd_sc_hd__inv_1
xrdelay run run_slow vss sky130_fd_pr__res_high_po_0p35 l=100
xcdelay run_slow vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF on 94k
xlate_inv run_slow vss vss vdd vdd late_b sky130_fd_sc_hd__inv_1
xlate late_b vss vss vdd vdd late sky130_fd_sc_hd__inv_1
xmoff_gate gate run vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; holds the pass device off
xmbuf_sw buf_drain run vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=11.45 ps=22.9 ; a few mV at 150 uA

* REFERENCE TAP
* The amplifier compares 2/3 of vref with 11/18 of the rail, both 0.825 V, so that
* an lvt pair keeps its tail out of triode at -40 C and the amplifier can still
* pull the pass gate low enough for dropout at 125 C.
xrref_top vref ref_tap vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k a unit, 4.4 uA from vref
xrref_bot1 ref_tap ref_mid vss sky130_fd_pr__res_high_po_0p35 l=100 ; same unit
xrref_bot2 ref_mid vss vss sky130_fd_pr__res_high_po_0p35 l=100 ; same unit
xcref ref_tap vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, a 0.2 us ramp on the tap's 63k, which paces the start

* FEEDBACK DIVIDER
* Seven units above the tap and eleven below, 1.25k each. The 60 uA that it draws
* is also the least load at typical. div6 (12/18 of the rail) feeds the comparator.
xrdiv1 vdd_dco div1 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv2 div1 div2 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv3 div2 div3 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv4 div3 div4 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv5 div4 div5 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv6 div5 div6 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv7 div6 fb vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv8 fb div8 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv9 div8 div9 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv10 div9 div10 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv11 div10 div11 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv12 div11 div12 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv13 div12 div13 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv14 div13 div14 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv15 div14 div15 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv16 div15 div16 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv17 div16 div17 vss sky130_fd_pr__res_high_po_1p41 l=4.2
xrdiv18 div17 vss vss sky130_fd_pr__res_high_po_1p41 l=4.2

* ERROR AMPLIFIER
xmin_fb mirror fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion at 13 uA, 0.3 mS
xmin_ref ctrl ref_tap tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; weak inversion at 13 uA, 0.3 mS
xmload_a mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 0.75 um trades the mirror pole against gain
xmload_b ctrl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.75 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; vdd-referred, so ctrl follows vdd
xrtail tail tail_sw vss sky130_fd_pr__res_high_po_0p69 l=18 ; about 9k, 25 uA from the 0.23 V tail

* COMPENSATION
* ctrl is integrated on a capacitor to vdd with a zero near 0.6 MHz. Above it the
* amplifier's gain is flat (gm times Rz), and the rail capacitor sets the crossover,
* 0.7 to 1.1 MHz with no load and 12 to 42 MHz with 3 to 10 mA. The zero sits this
* high because the start settles with its time constant. The network returns to
* vdd rather than vss, so the pass gate follows vdd at high frequency.
xrz ctrl zero vss sky130_fd_pr__res_high_po_0p69 l=62 ; about 30k, sets the gain above the zero
xcc zero vdd sky130_fd_pr__cap_mim_m3_1 w=65 l=65 ; about 8.5 pF

* PARKING
* Before release ctrl and the compensation capacitor sit at the level that
* passes about 1 mA, from a diode stack that copies the pass device and the
* follower at the same current density. The loop then starts near its working
* point instead of slewing the capacitor down from vdd.
xmpark_pass park_gate park_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16 ; 1/30 of the pass device
xmpark_buf park park park_gate park_gate sky130_fd_pr__pfet_01v8_lvt w=1.35 l=0.35 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; the follower's density
xrpark park park_sw vss sky130_fd_pr__res_high_po_0p35 l=180 ; about 170k, 5 uA
xmpark_sw park_sw late_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhold_n ctrl late_b park vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmhold_p ctrl late park vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* GATE BUFFER
* A pfet follower drives the 5 pF pass gate, which would otherwise put a pole
* near 1 MHz on the compensation resistor. The follower's pole is above 50 MHz.
* Its bias comes from the unfiltered comparator tap, so it is up before the
* reference tap has ramped.
xmbias_ref pbias cmp_ref bias_src vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA from vref, so it does not follow vdd
xrbias bias_src bias_sw vss sky130_fd_pr__res_high_po_0p69 l=78 ; about 37k, 10 uA
xmbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1/15 of the buffer's source
xmbuf_src gate pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=17.4 as=17.4 pd=120.6 ps=120.6 ; 150 uA, saturated with the gate 0.3 V below vdd
xmbuf buf_drain ctrl gate gate sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; wide, for weak inversion and most gm at 150 uA

* PASS DEVICE
* Two halves because a single lvt pfet over 1,010 um wide falls outside the kit's bins.
xmpass_a vdd_dco gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=30 ad=87 as=92.8 pd=608.7 ps=648.7 ; lvt, 10 mA with 0.25 V across it at ss 125 C
xmpass_b vdd_dco gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=600 l=0.35 nf=30 ad=87 as=92.8 pd=608.7 ps=648.7 ; lvt, 10 mA with 0.25 V across it at ss 125 C

* LEAKAGE BLEEDER
* Hot and fast, the amplifier cannot lift the pass gate closer than about 80 mV
* to vdd, and the pass device then leaks up to 1 mA, which no fixed load of our
* power can take. One pass finger, held off, feeds a 1:150 nfet mirror that sinks
* about 2.5 times that leakage from the rail. It draws nothing at typical.
xmleak_replica leak vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; one finger of the pass device
xmleak_diode leak leak vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmbleed vdd_dco leak vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=10 ad=21.75 as=24 pd=152.9 ps=168.2

* RAIL COMPARATOR
* div6 against 2/3 of vref with no filter trips at 91.7 % of the rail falling.
* While rail_good is low a third mirror device doubles the pull-up, which moves
* the rising threshold by n Vt ln 2 (94 to 95 %). The tap is unfiltered so that
* the rail, which follows the filtered tap, cannot reach it while the
* reference is still ramping.
xrcmp_top vref cmp_ref vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k a unit
xrcmp_bot1 cmp_ref cmp_mid vss sky130_fd_pr__res_high_po_0p35 l=100
xrcmp_bot2 cmp_mid vss vss sky130_fd_pr__res_high_po_0p35 l=100
xmcmp_sense cmp_out div6 cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmp_ref cmp_mirror cmp_ref cmp_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcmp_diode cmp_mirror cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcmp_load cmp_out cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcmp_hyst cmp_hyst cmp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcmp_hyst_sw cmp_out rail_good cmp_hyst vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcmp_off cmp_out run vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; reads below until release
xrcmp_tail cmp_tail cmp_tail_sw vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k, 3 to 5 uA
xmcmp_tail_sw cmp_tail_sw en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgood run_b cmp_out vss vss vdd vdd rail_good sky130_fd_sc_hd__nor2_1

* RAIL CAPACITOR
* 48 nfet gate capacitors of 2,000 um2, about 800 pF. The rail sits at 1.35 V, so
* they stay in strong inversion and nearly linear, and they hold four times the
* capacitance of MIM for the area. Twenty fingers of 10 um keep their channel
* resistance near 1 ohm in all.
xcrail1 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail2 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail3 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail4 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail5 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail6 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail7 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail8 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail9 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail10 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail11 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail12 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail13 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail14 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail15 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail16 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail17 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail18 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail19 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail20 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail21 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail22 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail23 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail24 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail25 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail26 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail27 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail28 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail29 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail30 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail31 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail32 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail33 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail34 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail35 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail36 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail37 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail38 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail39 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail40 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail41 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail42 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail43 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail44 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail45 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail46 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail47 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2
xcrail48 vss vdd_dco vss vss sky130_fd_pr__nfet_01v8 w=200 l=10 nf=20 ad=29 as=34.8 pd=211.6 ps=232.2

* WIRE LOADS
cw_gate gate vss {20f*wire_scale}
cw_ctrl ctrl vss {5f*wire_scale}
cw_fb fb vss {3f*wire_scale}
cw_ref_tap ref_tap vss {3f*wire_scale}
cw_cmp_ref cmp_ref vss {3f*wire_scale}
cw_cmp_out cmp_out vss {3f*wire_scale}
cw_park park vss {3f*wire_scale}
cw_rail_good rail_good vss {5f*wire_scale}
cw_rail vdd_dco vss {100f*wire_scale}
.ends dco_ldo
