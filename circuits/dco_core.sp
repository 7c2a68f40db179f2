.subckt dco_core tank_p tank_n src_p src_n tail ibias vref vdd_dco vss

* OSCILLATOR PAIR
* Width rather than current sets gm here, because a 0.15 um device is already
* velocity saturated near 0.1 mA/um.
xm1 tank_p gate_p src_p vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=45 ad=17.4 as=17.4 pd=25.8 ps=31.8 ; start-up gain above 2 at ss_125C_1v71
xm2 tank_n gate_n src_n vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=45 ad=17.4 as=17.4 pd=25.8 ps=31.8 ; start-up gain above 2 at ss_125C_1v71

* CROSS-COUPLING
xcf_p tank_p gate_n sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, about 4x the gate load
xcf_n tank_n gate_p sky130_fd_pr__cap_mim_m3_1 w=14 l=14 ; 400 fF, about 4x the gate load

* SOURCE RESONATOR
xcs_p src_p vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, resonates with Ls near 0.65 f0
xcs_n src_n vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 2.9 pF, resonates with Ls near 0.65 f0

* GATE BIAS
* The diode sits on a kit resistor, so the gates rest about 0.36 V higher than a
* plain mirror would put them and the tail keeps its saturation voltage.
xmd ibias ibias lift vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.15 ad=0.39 as=0.39 pd=3.28 ps=3.28 ; one M1 finger
xrlift lift vss vss sky130_fd_pr__res_high_po_0p35 l=3 ; about 3.6k, 0.36 V at 100 uA
xcd ibias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, filters mirror noise
xrg_p ibias gate_p vss sky130_fd_pr__res_high_po_0p35 l=1.5 ; about 2.3k
xrg_n ibias gate_n vss sky130_fd_pr__res_high_po_0p35 l=1.5 ; about 2.3k

* TAIL
* No capacitor on the tail node. The source capacitors already hold it at 2f, and a
* further 1.8 pF there lengthened the envelope's ringing at the fast corner.
xmtail tail amp_out vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.25 nf=100 ad=87 as=87 pd=656 ps=656 ; bottom code at ss with amp_out near 0.75 V

* TAIL CURRENT CEILING
* A one-finger copy of the tail draws a hundredth of its current through a kit
* resistor. Past about 5 mA its drain falls far enough to turn on the pfet, which
* takes the error amplifier's current off amp_out. Without the swing the amplifier
* would otherwise drive the tail to about 20 mA, twice the regulator's rating. The
* pfet has its own well on amp_out, since the body effect from the rail left it too
* weak to hold the node. While the tank runs its gate sits near 0.8 V and it is off.
xmsense sense amp_out vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.25 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; one tail finger
xrsense vdd_dco sense vss sky130_fd_pr__res_high_po_0p35 l=15 ; about 15k, ceiling near 5 mA at ss
xmclamp vss sense amp_out amp_out sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; sinks the amplifier's 30 to 50 uA

* AMPLITUDE REFERENCE
* Twenty-six identical units divide vref. The detector gates rest at 18/26 of it
* and the replica gates at 24/26, 0.286 V higher. The pair sits high in the divider
* so that the error amplifier's input pair stays saturated at ss_125C_1v71.
xrref1 vref ref25 vss sky130_fd_pr__res_high_po_0p35 l=22 ; about 21k a unit, 2.3 uA from vref
xrref2 ref25 ref_top vss sky130_fd_pr__res_high_po_0p35 l=22
xrref3 ref_top ref23 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref4 ref23 ref22 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref5 ref22 ref21 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref6 ref21 ref20 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref7 ref20 ref19 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref8 ref19 bias_det vss sky130_fd_pr__res_high_po_0p35 l=22
xrref9 bias_det ref17 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref10 ref17 ref16 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref11 ref16 ref15 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref12 ref15 ref14 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref13 ref14 ref13 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref14 ref13 ref12 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref15 ref12 ref11 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref16 ref11 ref10 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref17 ref10 ref9 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref18 ref9 ref8 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref19 ref8 ref7 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref20 ref7 ref6 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref21 ref6 ref5 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref22 ref5 ref4 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref23 ref4 ref3 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref24 ref3 ref2 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref25 ref2 ref1 vss sky130_fd_pr__res_high_po_0p35 l=22
xrref26 ref1 vss vss sky130_fd_pr__res_high_po_0p35 l=22
xcref bias_det vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.85 pF, keeps tank ripple off the tap

* PEAK DETECTOR
* Weak-inversion followers conduct near the peaks only. The replica pair carries a
* steady current at a steady gate, so the two outputs agree when the tank peak
* passes its rest by the tap difference plus the followers' conduction-angle offset.
xcdet_p tank_p det_p sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 55 fF against about 5 fF of gate
xcdet_n tank_n det_n sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 55 fF against about 5 fF of gate
xrdet_p bias_det det_p vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k, corner near 30 MHz
xrdet_n bias_det det_n vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k, corner near 30 MHz
xmdet_p vdd_dco det_p peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdet_n vdd_dco det_n peak vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrpeak peak vss vss sky130_fd_pr__res_high_po_0p35 l=100 ; about 94k, near 8 uA
xcpeak peak vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 55 fF, 10 mV of ripple
xmrep_a vdd_dco ref_top replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrep_b vdd_dco ref_top replica vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrrep replica vss vss sky130_fd_pr__res_high_po_0p35 l=120 ; about 115k, trims the level below one tap
xcrep replica vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* ERROR AMPLIFIER
* A pfet pair, because the detector outputs sit near 0.4 V. A peak above the
* replica lowers amp_out and so the tail current. The capacitance on amp_out keeps
* the loop's crossover well below the detector's 30 MHz pole at the fast corner,
* where the tail runs near weak inversion and its gm per mA is highest.
xrea_tail vdd_dco ea_tail vss sky130_fd_pr__res_high_po_0p35 l=8 ; about 8.5k, near 30 uA
xmea_ref mirror replica ea_tail vdd_dco sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmea_peak amp_out peak ea_tail vdd_dco sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmea_load_a mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmea_load_b amp_out mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcamp amp_out vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF, dominant pole with the tail's gate

* FIXED TANK CAPACITANCE
* From each side to vss rather than across the tank. The common mode then sees a
* low impedance at 2f, so the second harmonic no longer offsets the single-sided
* peak that the detector reads from the swing, which changed with the code.
xct_p tank_p vss sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55 ; 0.56 pF, sets the band centre
xct_n tank_n vss sky130_fd_pr__cap_mim_m3_1 w=16.55 l=16.55 ; 0.56 pF, sets the band centre

* WIRE LOADS
cw_tank_p tank_p vss {12f*wire_scale}
cw_tank_n tank_n vss {12f*wire_scale}
cw_src_p src_p vss {6f*wire_scale}
cw_src_n src_n vss {6f*wire_scale}
cw_gate_p gate_p vss {3f*wire_scale}
cw_gate_n gate_n vss {3f*wire_scale}
cw_ibias ibias vss {4f*wire_scale}
cw_tail tail vss {6f*wire_scale}
cw_amp_out amp_out vss {3f*wire_scale}
cw_sense sense vss {2f*wire_scale}
cw_peak peak vss {2f*wire_scale}
cw_replica replica vss {2f*wire_scale}
.ends dco_core
