.subckt dco_coarse_bank tank_p tank_n c0 c1 c2 c3 c4 c5 vdd vss

* BIT 0
xmim_p0_0 tank_p bot_p0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n0_0 tank_n bot_n0 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xsw0 bot_p0 c0 bot_n0 vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 nf=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 ; 0.75 um a unit, differential Q near 25
xrb_p0 bot_p0 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n0 bot_n0 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p0 bot_p0 vss {1f*wire_scale}
cw_n0 bot_n0 vss {1f*wire_scale}

* BIT 1
xmim_p1_0 tank_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n1_0 tank_n bot_n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p1_1 tank_p bot_p1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n1_1 tank_n bot_n1 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xsw1 bot_p1 c1 bot_n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xrb_p1 bot_p1 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n1 bot_n1 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p1 bot_p1 vss {2f*wire_scale}
cw_n1 bot_n1 vss {2f*wire_scale}

* BIT 2
xmim_p2_0 tank_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n2_0 tank_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p2_1 tank_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n2_1 tank_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p2_2 tank_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n2_2 tank_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p2_3 tank_p bot_p2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n2_3 tank_n bot_n2 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
* Switches stay at w = 1.5 or at w >= 12 with 1.5 um fingers. The kit bins at
* w = 3 and w = 5 to 7 fail at some corners (negative mobility).
xsw2a bot_p2 c2 bot_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xsw2b bot_p2 c2 bot_n2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xrb_p2 bot_p2 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n2 bot_n2 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p2 bot_p2 vss {3f*wire_scale}
cw_n2 bot_n2 vss {3f*wire_scale}

* BIT 3
xmim_p3_0 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_0 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_1 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_1 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_2 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_2 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_3 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_3 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_4 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_4 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_5 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_5 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_6 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_6 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p3_7 tank_p bot_p3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n3_7 tank_n bot_n3 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xsw3a bot_p3 c3 bot_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xsw3b bot_p3 c3 bot_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xsw3c bot_p3 c3 bot_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xsw3d bot_p3 c3 bot_n3 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; 0.75 um a unit, differential Q near 25
xrb_p3 bot_p3 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n3 bot_n3 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p3 bot_p3 vss {5f*wire_scale}
cw_n3 bot_n3 vss {5f*wire_scale}

* BIT 4
xmim_p4_0 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_0 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_1 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_1 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_2 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_2 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_3 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_3 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_4 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_4 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_5 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_5 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_6 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_6 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_7 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_7 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_8 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_8 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_9 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_9 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_10 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_10 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_11 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_11 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_12 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_12 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_13 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_13 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_14 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_14 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p4_15 tank_p bot_p4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n4_15 tank_n bot_n4 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xsw4 bot_p4 c4 bot_n4 vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.75 um a unit, differential Q near 25
xrb_p4 bot_p4 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n4 bot_n4 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p4 bot_p4 vss {9f*wire_scale}
cw_n4 bot_n4 vss {9f*wire_scale}

* BIT 5
xmim_p5_0 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_0 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_1 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_1 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_2 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_2 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_3 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_3 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_4 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_4 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_5 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_5 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_6 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_6 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_7 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_7 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_8 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_8 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_9 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_9 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_10 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_10 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_11 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_11 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_12 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_12 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_13 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_13 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_14 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_14 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_15 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_15 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_16 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_16 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_17 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_17 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_18 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_18 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_19 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_19 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_20 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_20 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_21 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_21 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_22 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_22 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_23 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_23 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_24 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_24 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_25 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_25 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_26 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_26 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_27 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_27 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_28 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_28 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_29 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_29 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_30 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_30 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_p5_31 tank_p bot_p5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xmim_n5_31 tank_n bot_n5 sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6 ; 6.3 fF, one LSB unit
xsw5 bot_p5 c5 bot_n5 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=16 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 0.75 um a unit, differential Q near 25
xrb_p5 bot_p5 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
xrb_n5 bot_n5 vss vss sky130_fd_pr__res_high_po_0p35 l=20 ; about 19k, holds the bottom plate at vss when off
cw_p5 bot_p5 vss {17f*wire_scale}
cw_n5 bot_n5 vss {17f*wire_scale}
.ends dco_coarse_bank
