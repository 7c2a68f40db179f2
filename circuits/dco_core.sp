.subckt dco_core tank_p tank_n src_p src_n ibias vdd vss

* OSCILLATOR PAIR
* Width rather than current sets gm here, because a 0.15 um device near
* 0.1 mA/um is already velocity saturated.
xm1 tank_p gate_p src_p vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=20 ad=7.83 as=7.83 pd=11.6 ps=14.3 ; loop gain above 2 at ss, 0.08 mA/um
xm2 tank_n gate_n src_n vss sky130_fd_pr__nfet_01v8 w=27 l=0.15 nf=20 ad=7.83 as=7.83 pd=11.6 ps=14.3 ; loop gain above 2 at ss, 0.08 mA/um

* CROSS-COUPLING
xcf_p tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 fF, about 5x the gate load
xcf_n tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 300 fF, about 5x the gate load

* SOURCE RESONATOR
xcs_p src_p vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, resonates with Ls near 0.6 f0
xcs_n src_n vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, resonates with Ls near 0.6 f0

* GATE BIAS MIRROR
xmd ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; one M1 finger, so 1:20
xcd ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, filters mirror noise
xrg_p ibias gate_p vss sky130_fd_pr__res_high_po_0p35 l=4 ; about 4.7k, 40x the gate reactance, settles in about 1.5 ns
xrg_n ibias gate_n vss sky130_fd_pr__res_high_po_0p35 l=4 ; about 4.7k, 40x the gate reactance, settles in about 1.5 ns

* AMPLITUDE LIMITER
* These detectors pull the mirror node down once a tank peak passes their
* threshold. They slow the growth of the swing, but cannot hold it near 0.5 V,
* because at that swing the pair keeps oscillating even with no gate bias.
xmpk_p ibias peak_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets regulation gain
xmpk_n ibias peak_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets regulation gain
xcpk_p tank_p peak_p sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF against about 3 fF of gate
xcpk_n tank_n peak_n sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 20 fF against about 3 fF of gate
xrpk_p peak_p vss vss sky130_fd_pr__res_high_po_0p35 l=40 ; about 38k, corner near 200 MHz
xrpk_n peak_n vss vss sky130_fd_pr__res_high_po_0p35 l=40 ; about 38k, corner near 200 MHz

* FIXED TANK CAPACITANCE
xct tank_p tank_n sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 ; differential, sets the band centre

* WIRE LOADS
cw_tank_p tank_p vss {12f*wire_scale}
cw_tank_n tank_n vss {12f*wire_scale}
cw_src_p src_p vss {6f*wire_scale}
cw_src_n src_n vss {6f*wire_scale}
cw_gate_p gate_p vss {3f*wire_scale}
cw_gate_n gate_n vss {3f*wire_scale}
cw_ibias ibias vss {4f*wire_scale}
.ends dco_core
