.subckt retimer div32 ck4 ck2_p ck2_n dco_p dco_n ibias ckr ckr_late vdd vss

* SAMPLE BY CK4
Xsample_ck4 div32 ck4 slow_p slow_n vdd vss retimer_tspc

* SAMPLE BY CK2
* Captures on the falling edge of ck2_p. slow_p moves 300 to 550 ps after a rising edge of ck2_p
* over the corners, which straddles the next rising edge at the slow corner.
Xck2_tail_master ck2_tail_master ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 0.2 mA at 20 uA/um
Xck2_tail_slave ck2_tail_slave ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xck2_master_track ck2_master_follow ck2_p ck2_tail_master vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
Xck2_master_hold ck2_master_keep ck2_n ck2_tail_master vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_master_in_p mid2_n slow_p ck2_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm R near 3 at 0.2 mA
Xck2_master_in_n mid2_p slow_n ck2_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_master_keep_p mid2_n mid2_p ck2_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_master_keep_n mid2_p mid2_n ck2_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_master_load_p vdd mid2_p vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm, 0.4 V swing
Xck2_master_load_n vdd mid2_n vss sky130_fd_pr__res_high_po_0p35 l=1
Cck2_master_p mid2_p vss {2f*wire_scale}
Cck2_master_n mid2_n vss {2f*wire_scale}
Xck2_slave_track ck2_slave_follow ck2_n ck2_tail_slave vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_slave_hold ck2_slave_keep ck2_p ck2_tail_slave vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xck2_slave_in_p half_n mid2_p ck2_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_slave_in_n half_p mid2_n ck2_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_slave_keep_p half_n half_p ck2_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_slave_keep_n half_p half_n ck2_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xck2_slave_load_p vdd half_p vss sky130_fd_pr__res_high_po_0p35 l=1
Xck2_slave_load_n vdd half_n vss sky130_fd_pr__res_high_po_0p35 l=1
Cck2_slave_p half_p vss {2f*wire_scale}
Cck2_slave_n half_n vss {2f*wire_scale}
Cck2_tail_master ck2_tail_master vss {1f*wire_scale}
Cck2_tail_slave ck2_tail_slave vss {1f*wire_scale}

* DCO CLOCK
* Same coupling as the divider. The switches sit on vss, so their bias comes from a replica.
Xbias_sink bias_mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 50 uA at 20 uA/um
Xbias_diode bias_mirror bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_copy clock_bias bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xbias_replica clock_bias clock_bias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/4 of a switch, 0.2 mA a switch
Xcbias clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6
Xcin_p dco_p clock_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against five 2 um switch gates
Xcin_n dco_n clock_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrck_p clock_bias clock_p vss sky130_fd_pr__res_high_po_0p35 l=12
Xrck_n clock_bias clock_n vss sky130_fd_pr__res_high_po_0p35 l=12
Cbias_mirror bias_mirror vss {1f*wire_scale}
Cclock_p clock_p vss {3f*wire_scale}
Cclock_n clock_n vss {3f*wire_scale}

* SAMPLE BY DCO
* Captures on the falling edge of dco_p, the same edge that moves ck2_p, so the data
* has a whole DCO cycle less the divider and ck2 flop delays.
Xdco_master_track dco_master_follow clock_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
Xdco_master_hold dco_master_keep clock_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdco_master_in_p mid3_n half_p dco_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm R near 3 at 0.2 mA
Xdco_master_in_n mid3_p half_n dco_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_master_keep_p mid3_n mid3_p dco_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_master_keep_n mid3_p mid3_n dco_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_master_load_p vdd mid3_p vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm, 0.4 V swing
Xdco_master_load_n vdd mid3_n vss sky130_fd_pr__res_high_po_0p35 l=1
Cdco_master_p mid3_p vss {2f*wire_scale}
Cdco_master_n mid3_n vss {2f*wire_scale}
Xdco_slave_track dco_slave_follow clock_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdco_slave_hold dco_slave_keep clock_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdco_slave_in_p early_n mid3_p dco_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_slave_in_n early_p mid3_n dco_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_slave_keep_p early_n early_p dco_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_slave_keep_n early_p early_n dco_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdco_slave_load_p vdd early_p vss sky130_fd_pr__res_high_po_0p35 l=1
Xdco_slave_load_n vdd early_n vss sky130_fd_pr__res_high_po_0p35 l=1
Cdco_slave_p early_p vss {2f*wire_scale}
Cdco_slave_n early_n vss {2f*wire_scale}

* ONE DCO CYCLE LATER
* The extra latch open while dco_n is high holds early for one more latch delay, because the
* late master closes on the same DCO edge that moves early.
Xlate_hold_track late_hold_follow clock_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_hold_hold late_hold_keep clock_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_hold_in_p mid5_n early_p late_hold_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_hold_in_n mid5_p early_n late_hold_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_hold_keep_p mid5_n mid5_p late_hold_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_hold_keep_n mid5_p mid5_n late_hold_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_hold_load_p vdd mid5_p vss sky130_fd_pr__res_high_po_0p35 l=1
Xlate_hold_load_n vdd mid5_n vss sky130_fd_pr__res_high_po_0p35 l=1
Clate_hold_p mid5_p vss {2f*wire_scale}
Clate_hold_n mid5_n vss {2f*wire_scale}
Xlate_master_track late_master_follow clock_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_master_hold late_master_keep clock_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_master_in_p mid4_n mid5_p late_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_master_in_n mid4_p mid5_n late_master_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_master_keep_p mid4_n mid4_p late_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_master_keep_n mid4_p mid4_n late_master_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_master_load_p vdd mid4_p vss sky130_fd_pr__res_high_po_0p35 l=1
Xlate_master_load_n vdd mid4_n vss sky130_fd_pr__res_high_po_0p35 l=1
Clate_master_p mid4_p vss {2f*wire_scale}
Clate_master_n mid4_n vss {2f*wire_scale}
Xlate_slave_track late_slave_follow clock_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_slave_hold late_slave_keep clock_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xlate_slave_in_p late_n mid4_p late_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_slave_in_n late_p mid4_n late_slave_follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_slave_keep_p late_n late_p late_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_slave_keep_n late_p late_n late_slave_keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlate_slave_load_p vdd late_p vss sky130_fd_pr__res_high_po_0p35 l=1
Xlate_slave_load_n vdd late_n vss sky130_fd_pr__res_high_po_0p35 l=1
Clate_slave_p late_p vss {2f*wire_scale}
Clate_slave_n late_n vss {2f*wire_scale}

* TO CMOS
Xconvert_early early_p early_n ckr vdd vss retimer_tocmos
Xconvert_late late_p late_n ckr_late vdd vss retimer_tocmos
.ends retimer

.subckt retimer_tspc d clk q qb vdd vss
Xfirst_p first_mid d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfirst_clock first clk first_mid vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xfirst_n first d vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xsecond_pre second clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsecond_n second first second_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsecond_clock second_mid clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xthird_p qb second vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xthird_n qb second third_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xthird_clock third_mid clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_n q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xout_p q qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cfirst first vss {1f*wire_scale}
Csecond second vss {1f*wire_scale}
Cqb qb vss {1f*wire_scale}
Cq q vss {1f*wire_scale}
.ends retimer_tspc

.subckt retimer_tocmos in_p in_n out vdd vss

* INPUT STAGE
* The tail gate hangs on the mirror diode, so more current lowers its own gate drive.
Xtail tail mirror vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ settles near 0.5 mA
Xin_p mirror in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input load under 8 fF a side
Xin_n amp in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sized with the input pair for a mid-rail amp node
Xmirror_out amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cmirror mirror vss {2f*wire_scale}
Camp amp vss {2f*wire_scale}

* OUTPUT INVERTERS
Xinv1_n amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 3:1 puts the threshold at the amp balance point
Xinv1_p amp_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xinv2_n out amp_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives one TSPC clock input
Xinv2_p out amp_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Camp_b amp_b vss {1f*wire_scale}
Cout out vss {2f*wire_scale}
.ends retimer_tocmos
