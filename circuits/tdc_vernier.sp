* VERNIER DELAY CELLS

.subckt tdc_vernier_fast in mid out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; twice the minimum area, self-load dominates
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; rise close to fall
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; same as the first inverter
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; same as the first inverter
Cmid mid vss {0.5f*wire_scale}
Cout out vss {1f*wire_scale}
.ends tdc_vernier_fast

.subckt tdc_vernier_slow in mid out vdd vss
Xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; same input stage as the fast cell
Xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; rise close to fall
Xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; weaker than the fast cell, adds about 2 ps to the step
Xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2.25 l=0.15 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 ; same ratio as the first inverter
Cmid mid vss {0.5f*wire_scale}
Cout out vss {1f*wire_scale}
.ends tdc_vernier_slow

* ARBITER

* StrongARM clocked by the start edge, comparing the start node with the stop node.
* outa falls when the start edge came first. Both outputs rest high while clk is low.
.subckt tdc_vernier_arbiter inp inn clk outa outb vdd vss
Xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area, part of the step load
Xina xa inp tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area for offset
Xinb xb inn tail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area for offset
Xlna outa outb xa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xlnb outb outa xb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xlpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xlpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xrsta outa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area, part of the step load
Xrstb outb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area, part of the step load
Couta outa vss {0.5f*wire_scale}
Coutb outb vss {0.5f*wire_scale}
.ends tdc_vernier_arbiter

* OUTPUT REGISTER

* TSPC flop. q takes the inverse of d at the rising edge of clk, and holds by charge while
* clk is low.
.subckt tdc_vernier_flop d clk q vdd vss
Xp1 a1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xp2 x clk a1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xn3 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xp4 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xn5 y x a2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xn6 a2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xp7 q y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xn8 q clk a3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xn9 a3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
.ends tdc_vernier_flop

* SR LATCH

.subckt tdc_vernier_nand2 a b y vdd vss
Xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the minimum area
.ends tdc_vernier_nand2

* ONE STAGE

.subckt tdc_vernier_stage s_in f_in s_out f_out done therm vdd vss
Xarbiter s_in f_in s_in ahead_b behind_b vdd vss tdc_vernier_arbiter
Xsetgate ahead_b held_b held vdd vss tdc_vernier_nand2
Xresetgate behind_b held held_b vdd vss tdc_vernier_nand2
Xflop held_b done therm vdd vss tdc_vernier_flop
Xslow s_in s_mid s_out vdd vss tdc_vernier_slow
Xfast f_in f_mid f_out vdd vss tdc_vernier_fast
Ctherm therm vss {3f*wire_scale}
.ends tdc_vernier_stage

* The pre-delay stages swap the lines (start on the fast cell, stop on the slow one) and keep
* an arbiter whose output is not read, so every slow cell sees the same load as in the
* measuring stages. The arbiter's second input is tied low and the start line carries a plain
* gate of the same size. Wired to the start line, that input loaded it more when the edges were
* close (mode 0) than a DCO period apart (mode 1), and mode 1 read about half a code high.
.subckt tdc_vernier_prestage start_in stop_in start_out stop_out vdd vss
Xarbiter stop_in vss stop_in unused_a unused_b vdd vss tdc_vernier_arbiter
Xstartload vss start_in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; same gate as an arbiter input
Xfast start_in start_mid start_out vdd vss tdc_vernier_fast
Xslow stop_in stop_mid stop_out vdd vss tdc_vernier_slow
.ends tdc_vernier_prestage

* INPUT MUX

.subckt tdc_vernier_gate a b y vdd vss
Xna y a m vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; series pair, edges as sharp as the line
Xnb m b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; series pair, edges as sharp as the line
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; matches the series pair
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; matches the series pair
.ends tdc_vernier_gate

.subckt tdc_vernier_mux in0 in1 sel sel_b out vdd vss
Xgate0 in0 sel_b n0 vdd vss tdc_vernier_gate
Xgate1 in1 sel n1 vdd vss tdc_vernier_gate
Xmerge n0 n1 out vdd vss tdc_vernier_gate
Cout out vss {2f*wire_scale}
.ends tdc_vernier_mux

* TOP

.subckt tdc_vernier ref ckr ckr_late mode therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 therm8 therm9 therm10 therm11 therm12 therm13 therm14 therm15 therm16 therm17 therm18 therm19 therm20 therm21 therm22 therm23 therm24 therm25 therm26 therm27 therm28 therm29 therm30 therm31 therm32 therm33 therm34 therm35 therm36 therm37 therm38 therm39 done vdd vss

* MODE SELECT
Xmodeinvn mode_b mode vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the two select gates
Xmodeinvp mode_b mode vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 ; rise close to fall
Xmuxstart ref ckr mode mode_b start vdd vss tdc_vernier_mux
Xmuxstop ckr ckr_late mode mode_b stop vdd vss tdc_vernier_mux
Cmode mode vss {5f*wire_scale}
Cmode_b mode_b vss {5f*wire_scale}

* PIN LOAD DUMMIES
* ckr drives an input of each mux. ref and ckr_late each drive a second gate whose other input
* is tied low, so every pin carries one selected and one deselected input and the dummies never
* switch.
Xrefdummy ref vss ref_dummy vdd vss tdc_vernier_gate
Xlatedummy ckr_late vss late_dummy vdd vss tdc_vernier_gate

* ZERO-SKEW PRE-DELAYS
* These need no trim cell. The stop mux output drives the first pre-delay arbiter and lags the
* start mux output by about one step, and the last stage gains almost nothing because its fast
* cell drives the first line arbiter. Zero skew lands near the middle of code 8 at every corner.
Xpre0 start stop start1 stop1 vdd vss tdc_vernier_prestage
Xpre1 start1 stop1 start2 stop2 vdd vss tdc_vernier_prestage
Xpre2 start2 stop2 start3 stop3 vdd vss tdc_vernier_prestage
Xpre3 start3 stop3 start4 stop4 vdd vss tdc_vernier_prestage
Xpre4 start4 stop4 start5 stop5 vdd vss tdc_vernier_prestage
Xpre5 start5 stop5 start6 stop6 vdd vss tdc_vernier_prestage
Xpre6 start6 stop6 start7 stop7 vdd vss tdc_vernier_prestage
Xpre7 start7 stop7 s0 f0 vdd vss tdc_vernier_prestage

* LINES
Xstage0 s0 f0 s1 f1 done therm0 vdd vss tdc_vernier_stage
Xstage1 s1 f1 s2 f2 done therm1 vdd vss tdc_vernier_stage
Xstage2 s2 f2 s3 f3 done therm2 vdd vss tdc_vernier_stage
Xstage3 s3 f3 s4 f4 done therm3 vdd vss tdc_vernier_stage
Xstage4 s4 f4 s5 f5 done therm4 vdd vss tdc_vernier_stage
Xstage5 s5 f5 s6 f6 done therm5 vdd vss tdc_vernier_stage
Xstage6 s6 f6 s7 f7 done therm6 vdd vss tdc_vernier_stage
Xstage7 s7 f7 s8 f8 done therm7 vdd vss tdc_vernier_stage
Xstage8 s8 f8 s9 f9 done therm8 vdd vss tdc_vernier_stage
Xstage9 s9 f9 s10 f10 done therm9 vdd vss tdc_vernier_stage
Xstage10 s10 f10 s11 f11 done therm10 vdd vss tdc_vernier_stage
Xstage11 s11 f11 s12 f12 done therm11 vdd vss tdc_vernier_stage
Xstage12 s12 f12 s13 f13 done therm12 vdd vss tdc_vernier_stage
Xstage13 s13 f13 s14 f14 done therm13 vdd vss tdc_vernier_stage
Xstage14 s14 f14 s15 f15 done therm14 vdd vss tdc_vernier_stage
Xstage15 s15 f15 s16 f16 done therm15 vdd vss tdc_vernier_stage
Xstage16 s16 f16 s17 f17 done therm16 vdd vss tdc_vernier_stage
Xstage17 s17 f17 s18 f18 done therm17 vdd vss tdc_vernier_stage
Xstage18 s18 f18 s19 f19 done therm18 vdd vss tdc_vernier_stage
Xstage19 s19 f19 s20 f20 done therm19 vdd vss tdc_vernier_stage
Xstage20 s20 f20 s21 f21 done therm20 vdd vss tdc_vernier_stage
Xstage21 s21 f21 s22 f22 done therm21 vdd vss tdc_vernier_stage
Xstage22 s22 f22 s23 f23 done therm22 vdd vss tdc_vernier_stage
Xstage23 s23 f23 s24 f24 done therm23 vdd vss tdc_vernier_stage
Xstage24 s24 f24 s25 f25 done therm24 vdd vss tdc_vernier_stage
Xstage25 s25 f25 s26 f26 done therm25 vdd vss tdc_vernier_stage
Xstage26 s26 f26 s27 f27 done therm26 vdd vss tdc_vernier_stage
Xstage27 s27 f27 s28 f28 done therm27 vdd vss tdc_vernier_stage
Xstage28 s28 f28 s29 f29 done therm28 vdd vss tdc_vernier_stage
Xstage29 s29 f29 s30 f30 done therm29 vdd vss tdc_vernier_stage
Xstage30 s30 f30 s31 f31 done therm30 vdd vss tdc_vernier_stage
Xstage31 s31 f31 s32 f32 done therm31 vdd vss tdc_vernier_stage
Xstage32 s32 f32 s33 f33 done therm32 vdd vss tdc_vernier_stage
Xstage33 s33 f33 s34 f34 done therm33 vdd vss tdc_vernier_stage
Xstage34 s34 f34 s35 f35 done therm34 vdd vss tdc_vernier_stage
Xstage35 s35 f35 s36 f36 done therm35 vdd vss tdc_vernier_stage
Xstage36 s36 f36 s37 f37 done therm36 vdd vss tdc_vernier_stage
Xstage37 s37 f37 s38 f38 done therm37 vdd vss tdc_vernier_stage
Xstage38 s38 f38 s39 f39 done therm38 vdd vss tdc_vernier_stage
Xstage39 s39 f39 s40 f40 done therm39 vdd vss tdc_vernier_stage

* LINE ENDS AND DONE
* The line ends carry a spare arbiter and cell so that the last stage is loaded like the
* others. The spare slow cell also gives the last arbiter time to resolve before done.
Xendarbiter s40 f40 s40 spare_a spare_b vdd vss tdc_vernier_arbiter
Xendslow s40 dm1 d1 vdd vss tdc_vernier_slow
Xendfast f40 fem fe vdd vss tdc_vernier_fast
Xdonen1 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; first of a taper of about five
Xdonep1 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; rise close to fall
Xdonen2 done d2 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 ; drives 40 flop clocks and the wire
Xdonep2 done d2 vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 ; drives 40 flop clocks and the wire
Cd2 d2 vss {2f*wire_scale}
Cdone done vss {25f*wire_scale}
.ends tdc_vernier
