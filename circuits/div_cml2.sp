.subckt div_cml2 in_p in_n ibias rst out_p out_n master_p master_n vdd vss

* SWITCH BIAS
* The clock switches are the only current path below each latch, so their gate bias comes
* from a quarter-width replica fed from ibias. A tail source would not fit under 1.71 V.
Xbias_sink bias_mirror ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 100 uA at 20 uA/um
Xbias_diode bias_mirror bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_copy clock_bias bias_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xbias_replica clock_bias clock_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/4 of a switch, 0.4 mA a switch
Xcbias clock_bias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds clock_bias against the switch kickback
Cbias_mirror bias_mirror vss {1f*wire_scale}

* CLOCK COUPLING
Xcin_p in_p clock_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF, about 4x the switch gates
Xcin_n in_n clock_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrck_p clock_bias clock_p vss sky130_fd_pr__res_high_po_0p35 l=12 $ 12 kohm, corner near 250 MHz
Xrck_n clock_bias clock_n vss sky130_fd_pr__res_high_po_0p35 l=12
Cclock_p clock_p vss {2f*wire_scale}
Cclock_n clock_n vss {2f*wire_scale}

* MASTER LATCH
Xmaster_track master_follow clock_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, keeps the tank load near 10 fF
Xmaster_hold master_keep clock_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmaster_in_p master_n out_n master_follow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm R near 3
Xmaster_in_n master_p out_p master_follow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmaster_keep_p master_n master_p master_keep vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xmaster_keep_n master_p master_n master_keep vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* Reset holds master_n near ground, so the slave and out_p read high whatever the clock.
Xreset master_n rst vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls master_n under 0.5 V
Xreset_dummy master_p vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xload_master_p vdd master_p vss sky130_fd_pr__res_high_po_0p69 l=1 $ about 1 kohm, 0.4 V swing
Xload_master_n vdd master_n vss sky130_fd_pr__res_high_po_0p69 l=1
Cmaster_p master_p vss {3f*wire_scale}
Cmaster_n master_n vss {3f*wire_scale}
Cmaster_follow master_follow vss {1f*wire_scale}
Cmaster_keep master_keep vss {1f*wire_scale}

* SLAVE LATCH
Xslave_track slave_follow clock_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, keeps the tank load near 10 fF
Xslave_hold slave_keep clock_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xslave_in_p out_n master_p slave_follow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm R near 3
Xslave_in_n out_p master_n slave_follow vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xslave_keep_p out_n out_p slave_keep vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xslave_keep_n out_p out_n slave_keep vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xload_slave_p vdd out_p vss sky130_fd_pr__res_high_po_0p69 l=1 $ about 1 kohm, 0.4 V swing
Xload_slave_n vdd out_n vss sky130_fd_pr__res_high_po_0p69 l=1
Cslave_p out_p vss {3f*wire_scale}
Cslave_n out_n vss {3f*wire_scale}
Cslave_follow slave_follow vss {1f*wire_scale}
Cslave_keep slave_keep vss {1f*wire_scale}

.ends div_cml2
