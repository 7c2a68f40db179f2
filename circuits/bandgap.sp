.subckt bandgap en vref vdd vss

* ENABLE
xinv en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xmoff_out drive en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, parks the output device off
xmoff_ref vref en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; minimum, holds vref low when disabled
xmtail_sw tail_sw en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; a few mV at 6 uA

* CORE
* vref = VEB1 + (R2 + R3)/R1 Vt ln 8. Q2 is eight unit devices beside the one of
* Q1. Both branches carry the same R3, which lifts the amplifier's inputs by about
* 0.25 V so that an nfet pair keeps its headroom at 125 C, where VEB falls near
* 0.55 V. R2 is trimmed for the least spread from -40 to 125 C, which puts vref
* at 1.2375 V (11/12 of the rail).
xr2_a vref node_a vss sky130_fd_pr__res_high_po_0p69 l=54 ; about 26k, sets the PTAT weight with R3
xr2_b vref node_b vss sky130_fd_pr__res_high_po_0p69 l=54 ; about 26k, equal to R2 of the other branch
xr3_a node_a emit_a vss sky130_fd_pr__res_high_po_0p69 l=50 ; about 24k, 0.24 V of level shift
xr3_b node_b mid_b vss sky130_fd_pr__res_high_po_0p69 l=50 ; about 24k, 0.24 V of level shift
xr1 mid_b emit_b vss sky130_fd_pr__res_high_po_0p69 l=10.3 ; about 5.4k, Vt ln 8 across it gives 10 uA a branch at 27 C
xq1 vss vss emit_a sky130_fd_pr__pnp_05v5_W3p40L3p40 ; unit, well below its 0.39 mA knee
xq2_1 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_2 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_3 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_4 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_5 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_6 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_7 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_8 vss vss emit_b sky130_fd_pr__pnp_05v5_W3p40L3p40

* AMPLIFIER
xmin_a load node_b tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L = 2 um, for gain and low offset
xmin_b drive node_a tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; L = 2 um, for gain and low offset
xmload_a load load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, so drive keeps headroom at 1.71 V and -40 C
xmload_b drive load vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; lvt, so drive keeps headroom at 1.71 V and -40 C
xrtail tail tail_sw vss sky130_fd_pr__res_high_po_0p69 l=147 ; about 70k, 6 uA from the tail voltage, so no bias is needed
xmout vref drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7 ; 10x the load at 10x its current, so drive sits at the load's level
xcc drive vref sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF Miller capacitor, enough because the loop's feedback factor is only 0.05
xcout vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; 1.8 pF, holds vref against the LDO's input pair

* START-UP
* The core also rests with no current, and at -40 C a start-up that lets go
* below about 0.72 V leaves a second rest near 0.68 V, where the pair has no tail
* current yet. The sense device is degenerated so that the kick holds until vref
* passes 0.77 to 1.0 V, where the amplifier pushes 90 uA or more, and two kit
* inverters turn the kick fully off above that.
xmst_up start en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; about 1.4 uA
xmst_sense start vref sense_src vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; the pair's length, so it tracks the pair's threshold
xrst_sense sense_src vss vss sky130_fd_pr__res_high_po_0p35 l=150 ; about 140k, lifts the let-go by 0.2 V
xmst_off start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, holds start low when disabled
xst_inv start vss vss vdd vdd kick_b sky130_fd_sc_hd__inv_1
xkick_inv kick_b vss vss vdd vdd kick sky130_fd_sc_hd__inv_1
xmst_kick drive kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long and weak, so vref overshoots less at the release

* WIRE LOADS
cw_vref vref vss {15f*wire_scale}
cw_node_a node_a vss {3f*wire_scale}
cw_node_b node_b vss {3f*wire_scale}
cw_drive drive vss {3f*wire_scale}
.ends bandgap
