.subckt retimer div32 ck4 ck2_p ck2_n dco_p dco_n ibias ckr ckr_late vdd vss

* SAMPLE BY CK4
Xsample_ck4 div32 ck4 slow_p slow_n vdd vss retimer_tspc

* SAMPLE BY CK2
* ck2_p and ck2_n come from the master of div_cml2, half a DCO cycle ahead of its outputs.
* The flop captures on the falling edge of ck2_p, which puts the data that ck4 launches
* near the middle of its two DCO cycles over the corners.
Xck2_flop slow_p slow_n ck2_p ck2_n ibias half_p half_n vdd vss retimer_ck2_flop

* SAMPLE BY DCO
Xdco_flops half_p half_n dco_p dco_n ibias ckr ckr_late vdd vss retimer_dco_flops
.ends retimer

.subckt retimer_ck2_flop d_p d_n ck2_p ck2_n ibias q_p q_n vdd vss
Xtail_master tail_master ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87 $ 0.2 mA at 20 uA/um
Xtail_slave tail_slave ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87
Xmaster d_p d_n ck2_p ck2_n tail_master mid_p mid_n vdd vss retimer_latch
Xslave mid_p mid_n ck2_n ck2_p tail_slave q_p q_n vdd vss retimer_latch
Ctail_master tail_master vss {1f*wire_scale}
Ctail_slave tail_slave vss {1f*wire_scale}
.ends retimer_ck2_flop

.subckt retimer_dco_flops half_p half_n dco_p dco_n ibias ckr ckr_late vdd vss

* DCO CLOCK
Xdco_clock dco_p dco_n ibias clock_p clock_n vdd vss retimer_dco_clock

* SAMPLE BY DCO
* Captures on the rising edge of dco_p, the edge that moves the master of div_cml2, so the
* data has a whole DCO cycle less the divider's master and the ck2 slave delays.
Xdco_master half_p half_n clock_n clock_p vss mid3_p mid3_n vdd vss retimer_latch
Xdco_slave mid3_p mid3_n clock_p clock_n vss early_p early_n vdd vss retimer_latch

* ONE DCO CYCLE LATER
* The extra latch open while dco_p is high holds early for one more latch delay, because the
* late master closes on the same DCO edge that moves early.
Xlate_hold early_p early_n clock_p clock_n vss mid5_p mid5_n vdd vss retimer_latch
Xlate_master mid5_p mid5_n clock_n clock_p vss mid4_p mid4_n vdd vss retimer_latch
Xlate_slave mid4_p mid4_n clock_p clock_n vss late_p late_n vdd vss retimer_latch

* TO CMOS
Xconvert_early early_p early_n ckr vdd vss retimer_tocmos
Xconvert_late late_p late_n ckr_late vdd vss retimer_tocmos
.ends retimer_dco_flops

.subckt retimer_latch d_p d_n track hold src q_p q_n vdd vss
Xtrack follow track src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
Xhold keep hold src vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xin_p q_n d_p follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gm R near 3 at 0.2 mA
Xin_n q_p d_n follow vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep_p q_n q_p keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xkeep_n q_p q_n keep vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xload_p vdd q_p vss sky130_fd_pr__res_high_po_0p35 l=1 $ about 2 kohm, 0.4 V swing
Xload_n vdd q_n vss sky130_fd_pr__res_high_po_0p35 l=1
Cq_p q_p vss {2f*wire_scale}
Cq_n q_n vss {2f*wire_scale}
.ends retimer_latch

.subckt retimer_dco_clock dco_p dco_n ibias clock_p clock_n vdd vss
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
.ends retimer_dco_clock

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
