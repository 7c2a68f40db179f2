.subckt cml_to_cmos in_p in_n out vdd vss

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
.ends cml_to_cmos
