.subckt cml_to_cmos in_p in_n ibias out vdd vss

* INPUT STAGE
* The tail is mirrored from ibias rather than biased from the mirror diode, which starves
* it at the slow corner.
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 0.3 mA at 20 uA/um
Xin_p mirror in_p tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ input load under 8 fF a side
Xin_n amp in_n tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xmirror_out amp mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ctail tail vss {2f*wire_scale}
Cmirror mirror vss {2f*wire_scale}
Camp amp vss {2f*wire_scale}

* OUTPUT INVERTERS
Xinv1_n amp_b amp vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xinv1_p amp_b amp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xinv2_n out amp_b vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ drives one TSPC clock input
Xinv2_p out amp_b vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Camp_b amp_b vss {1f*wire_scale}
Cout out vss {2f*wire_scale}
.ends cml_to_cmos
