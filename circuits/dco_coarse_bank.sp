.subckt dco_coarse_bank tank_p tank_n c0 c1 c2 c3 c4 c5 vdd_dco vss

* OFF-PLATE BIAS
* One resistor a side a bit holds an off bit's plates at the rail, and every
* bit has about 480k for each of its cells (15k on bit 5's 32, four of 120k in
* series on bit 0's one). The resistor shunts the plate's own capacitance, so a
* cell's off capacitance depends on its share of it, and unequal shares gave
* carry steps half as large again as the others. With 113k on every bit, bit
* 5's plates took 40 ns to refill after the bit turned off, and the tank read
* 15 MHz slow for 150 ns; 15k gives them a 5 ns RC. Bits 3 to 5 drive their
* resistors from an inverter of their own. On the line driver's input, 15k to
* plates still at vss pulled that node low enough to turn the bit's line back
* on, and the bit latched on.

* LINE DRIVERS
* Each bit's switch-gate driver is sized to its 2^k cells (inv_16 for bit 5). With
* inv_1 throughout, bit 4 took about 4 ns to turn on and the tank read up to 250 MHz
* high meanwhile.

* BIT 0
xinv_b0 c0 vss vss vdd_dco vdd_dco line_b0 sky130_fd_sc_hd__inv_1
xinv_0 line_b0 vss vss vdd_dco vdd_dco line0 sky130_fd_sc_hd__inv_1
xrb_p0_0 bot_p0 chain_p0_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 480k; the short xhigh_po segment alone loads the plate
xrb_p0_1 chain_p0_1 chain_p0_2 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_p0_2 chain_p0_2 chain_p0_3 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_p0_3 chain_p0_3 line_b0 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_n0_0 bot_n0 chain_n0_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 480k; the short xhigh_po segment alone loads the plate
xrb_n0_1 chain_n0_1 chain_n0_2 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_n0_2 chain_n0_2 chain_n0_3 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_n0_3 chain_n0_3 line_b0 vss sky130_fd_pr__res_high_po_0p35 l=120
xunit0_0 tank_p tank_n bot_p0 bot_n0 line0 vss dco_coarse_bank_unit

* BIT 1
xinv_b1 c1 vss vss vdd_dco vdd_dco line_b1 sky130_fd_sc_hd__inv_1
xinv_1 line_b1 vss vss vdd_dco vdd_dco line1 sky130_fd_sc_hd__inv_2
xrb_p1_0 bot_p1 chain_p1_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 240k
xrb_p1_1 chain_p1_1 line_b1 vss sky130_fd_pr__res_high_po_0p35 l=120
xrb_n1_0 bot_n1 chain_n1_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 240k
xrb_n1_1 chain_n1_1 line_b1 vss sky130_fd_pr__res_high_po_0p35 l=120
xunit1_0 tank_p tank_n bot_p1 bot_n1 line1 vss dco_coarse_bank_unit
xunit1_1 tank_p tank_n bot_p1 bot_n1 line1 vss dco_coarse_bank_unit

* BIT 2
xinv_b2 c2 vss vss vdd_dco vdd_dco line_b2 sky130_fd_sc_hd__inv_1
xinv_2 line_b2 vss vss vdd_dco vdd_dco line2 sky130_fd_sc_hd__inv_4
xrb_p2 bot_p2 line_b2 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 120k
xrb_n2 bot_n2 line_b2 vss sky130_fd_pr__res_xhigh_po_0p35 l=16.3 ; about 120k
xunit2_0 tank_p tank_n bot_p2 bot_n2 line2 vss dco_coarse_bank_unit
xunit2_1 tank_p tank_n bot_p2 bot_n2 line2 vss dco_coarse_bank_unit
xunit2_2 tank_p tank_n bot_p2 bot_n2 line2 vss dco_coarse_bank_unit
xunit2_3 tank_p tank_n bot_p2 bot_n2 line2 vss dco_coarse_bank_unit

* BIT 3
xinv_b3 c3 vss vss vdd_dco vdd_dco line_b3 sky130_fd_sc_hd__inv_1
xinv_3 line_b3 vss vss vdd_dco vdd_dco line3 sky130_fd_sc_hd__inv_8
xinv_r3 c3 vss vss vdd_dco vdd_dco bias_b3 sky130_fd_sc_hd__inv_1 ; own driver, see OFF-PLATE BIAS
xrb_p3 bot_p3 bias_b3 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.1 ; about 60k
xrb_n3 bot_n3 bias_b3 vss sky130_fd_pr__res_xhigh_po_0p35 l=8.1 ; about 60k
xunit3_0 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_1 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_2 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_3 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_4 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_5 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_6 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit
xunit3_7 tank_p tank_n bot_p3 bot_n3 line3 vss dco_coarse_bank_unit

* BIT 4
xinv_b4 c4 vss vss vdd_dco vdd_dco line_b4 sky130_fd_sc_hd__inv_1
xinv_4 line_b4 vss vss vdd_dco vdd_dco line4 sky130_fd_sc_hd__inv_16
xinv_r4 c4 vss vss vdd_dco vdd_dco bias_b4 sky130_fd_sc_hd__inv_2 ; own driver, see OFF-PLATE BIAS
xrb_p4 bot_p4 bias_b4 vss sky130_fd_pr__res_high_po_0p35 l=29.5 ; about 30k
xrb_n4 bot_n4 bias_b4 vss sky130_fd_pr__res_high_po_0p35 l=29.5 ; about 30k
xunit4_0 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_1 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_2 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_3 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_4 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_5 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_6 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_7 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_8 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_9 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_10 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_11 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_12 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_13 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_14 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit
xunit4_15 tank_p tank_n bot_p4 bot_n4 line4 vss dco_coarse_bank_unit

* BIT 5
xinv_b5 c5 vss vss vdd_dco vdd_dco line_b5 sky130_fd_sc_hd__inv_1
xinv_5 line_b5 vss vss vdd_dco vdd_dco line5 sky130_fd_sc_hd__inv_16
xinv_r5 c5 vss vss vdd_dco vdd_dco bias_b5 sky130_fd_sc_hd__inv_2 ; own driver, see OFF-PLATE BIAS
xrb_p5 bot_p5 bias_b5 vss sky130_fd_pr__res_high_po_0p35 l=14.2 ; about 15k
xrb_n5 bot_n5 bias_b5 vss sky130_fd_pr__res_high_po_0p35 l=14.2 ; about 15k
xunit5_0 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_1 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_2 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_3 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_4 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_5 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_6 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_7 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_8 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_9 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_10 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_11 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_12 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_13 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_14 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_15 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_16 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_17 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_18 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_19 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_20 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_21 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_22 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_23 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_24 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_25 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_26 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_27 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_28 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_29 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_30 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
xunit5_31 tank_p tank_n bot_p5 bot_n5 line5 vss dco_coarse_bank_unit
.ends dco_coarse_bank

.subckt dco_coarse_bank_unit tank_p tank_n bot_p bot_n gate vss

* CAPACITORS
xmim_p tank_p bot_p sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25
xmim_n tank_n bot_n sky130_fd_pr__cap_mim_m3_1 w=2.25 l=2.25

* SWITCH
xsw bot_p gate bot_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xsw2 bot_p gate bot_n vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PULL-DOWNS
* An off bit rests with its plates at the rail, where the switch cannot turn on
* until they fall. These pull the plates to vss as the gate rises, so a bit
* turns on within the line's edge rather than the bias resistor's RC.
xpd_p bot_p gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpd_n bot_n gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cw_p bot_p vss {0.5f*wire_scale}
cw_n bot_n vss {0.5f*wire_scale}
.ends dco_coarse_bank_unit
