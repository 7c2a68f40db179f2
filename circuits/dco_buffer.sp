.subckt dco_buffer tank_p tank_n ibias out vdd_dco vdd vss

* INPUT COUPLING
Xcin_p tank_p gate_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF against an 8 um gate
Xcin_n tank_n gate_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xrin_p gate_bias gate_p vss sky130_fd_pr__res_high_po_0p35 l=12
Xrin_n gate_bias gate_n vss sky130_fd_pr__res_high_po_0p35 l=12
Xrbias_top vdd gate_bias vss sky130_fd_pr__res_high_po_0p35 l=5 $ divider to about 1.2 V
Xrbias_bottom gate_bias vss vss sky130_fd_pr__res_high_po_0p35 l=12
Xcbias gate_bias vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
Cgate_p gate_p vss {2f*wire_scale}
Cgate_n gate_n vss {2f*wire_scale}

* CML BUFFER
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=10 ad=7.975 as=7.975 pd=58.19 ps=58.19 $ 1 mA at 20 uA/um
Xpair_p cml_n gate_p tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ full steering at 0.4 V peak
Xpair_n cml_p gate_n tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xload_p vdd_dco cml_p vss sky130_fd_pr__res_high_po_1p41 l=1 $ about 420 ohm, 0.4 V swing
Xload_n vdd_dco cml_n vss sky130_fd_pr__res_high_po_1p41 l=1
Ccml_p cml_p vss {3f*wire_scale}
Ccml_n cml_n vss {3f*wire_scale}
Ctail tail vss {2f*wire_scale}

* TO CMOS AND DRIVER
Xconvert cml_p cml_n convert vdd vss dco_buffer_tocmos
Xdrive_n out convert vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 50 fF plus a clkbuf_16 input in 20 ps
Xdrive_n2 out convert vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ second half: the kit's 3 um finger bin with nf=2 fails at ff and -40 C
Xdrive_p out convert vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=4 ad=2.175 as=2.175 pd=16.45 ps=16.45
Cconvert convert vss {2f*wire_scale}
Cout out vss {5f*wire_scale}
.ends dco_buffer

.subckt dco_buffer_tocmos in_p in_n out vdd vss
* Each side is an AC-coupled inverter held at its own threshold by a feedback resistor,
* so the duty does not depend on the CML common mode.
* SIDE P
Xcouple_p in_p bias_p sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 32 fF, corner with the feedback near 300 MHz
Xfeedback_p bias_p inv_p vss sky130_fd_pr__res_high_po_0p35 l=20 $ 21 kohm
Xfirst_n_p inv_p bias_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gain near 6 at 3.84 GHz
Xfirst_p_p inv_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsecond_n_p sq_p inv_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_p_p sq_p inv_p vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtie_n_p sq_p sq_n vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak cross tie keeps the two sides complementary
Xtie_p_p sq_p sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbias_p bias_p vss {1f*wire_scale}
Cinv_p inv_p vss {1f*wire_scale}
Csq_p sq_p vss {1f*wire_scale}
* SIDE N
Xcouple_n in_n bias_n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
Xfeedback_n bias_n inv_n vss sky130_fd_pr__res_high_po_0p35 l=20
Xfirst_n_n inv_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xfirst_p_n inv_n bias_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsecond_n_n sq_n inv_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsecond_p_n sq_n inv_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xtie_n_n sq_n sq_p vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xtie_p_n sq_n sq_p vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cbias_n bias_n vss {1f*wire_scale}
Cinv_n inv_n vss {1f*wire_scale}
Csq_n sq_n vss {1f*wire_scale}
* OUTPUT
Xout_n out sq_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xout_p out sq_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dco_buffer_tocmos
