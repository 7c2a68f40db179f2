.subckt dco_core tank_p tank_n src_p src_n ibias vdd vss

* OSCILLATOR PAIR
xm1 tank_p gate_p src_p vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=10 ad=1.96 as=2.35 pd=14.5 ps=17.4 ; 2 mA at 0.15 mA/um
xm2 tank_n gate_n src_n vss sky130_fd_pr__nfet_01v8 w=13.5 l=0.15 nf=10 ad=1.96 as=2.35 pd=14.5 ps=17.4 ; 2 mA at 0.15 mA/um

* CROSS-COUPLING
xcf_p tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, about 4x the gate load
xcf_n tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 ; 150 fF, about 4x the gate load

* SOURCE RESONATOR
xcs_p src_p vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; with Ls 1.5 nH, resonance near 0.7 f0
xcs_n src_n vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 ; with Ls 1.5 nH, resonance near 0.7 f0

* GATE BIAS MIRROR
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; one M1 finger, so 1:10
xcd ibias vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.85 pF, filters mirror noise
xrg_p ibias gate_p vss sky130_fd_pr__res_high_po_0p35 l=10 ; about 10k, far above the gate reactance
xrg_n ibias gate_n vss sky130_fd_pr__res_high_po_0p35 l=10 ; about 10k, far above the gate reactance

* FIXED TANK CAPACITANCE
xct tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=23.8 l=23.8 ; differential, sets the band centre

* WIRE LOADS
cw_tank_p tank_p vss {12f*wire_scale}
cw_tank_n tank_n vss {12f*wire_scale}
cw_src_p src_p vss {6f*wire_scale}
cw_src_n src_n vss {6f*wire_scale}
cw_gate_p gate_p vss {3f*wire_scale}
cw_gate_n gate_n vss {3f*wire_scale}
.ends dco_core
