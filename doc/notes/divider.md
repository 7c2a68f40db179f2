# Divider, retimer and DCO buffer

## Design

The divider takes the DCO straight from the tank, which swings 0.45 V peak a side about vdd_dco (1.35 V). div_cml2 is a master-slave pair of resistor-loaded CML latches. Each clock side reaches the switch gates through a 50 fF MIM cap and is re-biased by 12 kohm from a replica node, so the tank's common mode does not reach the latches. The switches sit directly on vss, and their DC current is set by a quarter-width replica fed from ibias_cml. The master's outputs (ck2_master_p, ck2_master_n) leave the block for the retimer, half a DCO cycle ahead of out_p and out_n. cml_to_cmos is a pair with a pfet mirror load, whose 15 um tail is mirrored from ibias_cml (0.3 mA), followed by inverters of 2/4 and 3/6 um. Four div_tspc2 stages follow, and the last q is div32.

The retimer samples div32 on the rising edge of ck4 (a TSPC flop), then on the falling edge of ck2_master_p (retimer_ck2_flop, a CML flop with tails from ibias_rt), then on the rising edge of dco_p (retimer_dco_flops, CML latches coupled to the tank like div_cml2). The DCO flop captures on the edge that moves the master of div_cml2, so its data has a whole DCO cycle less the master and ck2 slave delays. ckr is that flop through a private converter. ckr_late passes one more latch open while dco_p is high and a second DCO flop, so it moves on the next rising edge of dco_p. Every CML latch of the retimer is the one cell retimer_latch.

dco_buffer is a tail-biased CML pair, AC-coupled from the tank, followed by two AC-coupled inverters held at their thresholds by 21 kohm feedback and tied by a weak cross pair, and a 6/12 um driver.

## Reset

rst resets the master of div_cml2 so that out_p is high, and sets every TSPC stage to q = 1. All TSPC clocks then rest high, so release causes no race. The chain counts down from 15 and div32 rises on the 16th rising edge of ck2, 32 DCO cycles after release plus the chain delay. div32 falls once, about 16 cycles after release, before that edge.

The first retimer stage is clocked by ck4, which rests high in reset. That stage keeps whatever it held before reset, so ckr can rise once shortly after release (2 DCO cycles at tt from the DC state in the testbench). The logic must not read the TDC in the first reference cycle after release.

## Bench

The divider bench makes vdd_dco with the IP's bandgap and dco_ldo from vdd, loaded by a res_high_po resistor for the DCO's mean current and by a copy of the output buffer's tail. Each tank side is a sine of 0.45 V peak about vdd_dco behind 100 ohm. The biases come from bias_gen. ckr and ckr_late each drive two TDC input gates, a kit inverter and 10 fF. One deck runs the tank at 3.3, 3.5, 3.84, 4.2 and 4.4 GHz at T_DCO/50 on one ngspice thread. Every run checks the division. The runs at 3.3 and 4.4 GHz stop after 80 DCO cycles and give no windows. The three runs from 3.5 to 4.2 GHz run 156 cycles, which the probes need to sweep their whole clock periods, and give the retimer windows.

A window is the time from the data crossing to the sampling edge on either side, taken on both data edges. The sampling edge is the tank's differential crossing for the DCO flops and the falling crossing of ck2_master_p less ck2_master_n for the ck2 flop.

The apertures come from probe copies of every retimer stage beside the divider. A copy of the tank (tank a) clocks one copy of each stage: retimer_tspc on ck4 of its own div_cml2, cml_to_cmos and div_tspc2, retimer_ck2_flop on the master outputs of that div_cml2, and the DCO and late masters with their slaves on its own retimer_dco_clock. The data come from tanks that run fast, each through the cell that drives the stage in the retimer:

| Stage | Data | Data tank | Step (T_DCO) |
|---|---|---|---|
| ck4 | div_tspc2 output changing every 8 DCO cycles | c, 3.5 % fast | 0.28 |
| ck2 | retimer_tspc toggling on ck4 | b, 1.6 % fast | 0.064 |
| DCO | retimer_ck2_flop toggling on its master outputs | b | 0.032 |
| late | retimer_latch open while dco_p is high, behind a DCO flop | b | 0.032 |

So each data edge reaches its sampling edge one step earlier than the one before, and the edges sweep the whole clock period. The data changes at most once in two sampling periods, so no two data edges share one. Each stage output drives a copy of its next stage.

Every sampling edge of a probe stage is judged. Its sample is bad if the stage output does not take the data's value at that edge within 10 ps of the least clock-to-output delay for that direction (taken over samples whose output sat beyond half its swing at the edge), or if the output crosses the next stage's threshold again before the next sampling edge. The threshold is the differential zero of the next stage's input, so a bad sample is a push-out of more than 10 ps or a wrong value. The data edge nearest a bad sample lies inside the aperture. The setup time is the distance of the earliest such edge before the sampling edge and the hold time that of the latest after it, each widened by half a step, and a negative time is taken as zero. With no edge marked, the aperture is one step each side. Edges are judged within 1.5 DCO periods of the sampling edge at ck4 and within half a period elsewhere, and the bench fails if the marked edges come within one step of that range or if the sweep leaves part of it uncovered.

Each stage's setup time is taken off its setup windows and its hold time off its hold windows. The least window over the four stages and over 3.5, 3.84 and 4.2 GHz is the row's figure.

## Results

These figures are from the schematic, from `signoff sim -j 1 signoff/deltank.toml divider --corner NAME --out build/work-speed-divider-NAME` at each corner (285, 249 and 266 CPU s at tt, ss and ff, on a machine shared with other runs). Windows are hold and setup in ps after each stage's aperture, and apertures are setup and hold in ps.

| Figure | tt_027C_1v80 | ss_125C_1v71 | ff_n40C_1v89 |
|---|---|---|---|
| Tank swing at dco_p (mV peak) | 444 | 445 | 444 |
| vdd_dco (V) | 1.345 | 1.342 | 1.338 |
| ckr period at 3.3, 3.5, 3.84, 4.2 and 4.4 GHz (DCO cycles) | 32 at each | 32 at each | 32 at each |
| rst falling to the first true ckr rise at 3.84 GHz (DCO cycles) | 40.0 | 39.7 | 40.0 |
| ckr after its rising edge of dco_p (ps) | 239 | 296 | 172 |
| ckr_late after ckr (DCO cycles) | 0.973 | 0.970 | 0.979 |
| Divider supply current at 3.84 GHz (mA) | 5.32 | 4.87 | 5.70 |
| ck4 window at 3.5, 3.84, 4.2 GHz | 321/640, 321/560, 294/491 | 432/555, 402/508, 394/310 | 166/801, 173/706, 231/636 |
| ck2 window at 3.5, 3.84, 4.2 GHz | 164/336, 169/291, 187/229 | 252/244, 268/174, 279/96 | 96/418, 103/365, 119/301 |
| DCO flop window at 3.5, 3.84, 4.2 GHz | 68/184, 69/163, 68/140 | 80/156, 81/131, 82/111 | 56/208, 56/180, 54/160 |
| Late flop window at 3.5, 3.84, 4.2 GHz | 53/201, 53/178, 52/153 | 65/173, 69/147, 69/128 | 44/213, 44/187, 45/167 |
| ck2 aperture at 3.84 GHz | 9/7 | 16/6 | 11/5 |
| DCO flop aperture at 3.84 GHz | 27/1 | 45/4 | 24/1 |
| Late flop aperture at 3.84 GHz | 23/3 | 42/0 | 24/3 |
| Least window, retimer_window (ps) | 52.4 | 65.3 | 44.0 |

The least window is the late flop's hold side at every corner. The ck4 probe's step is 64 to 77 ps, so its apertures (up to 165 ps on the setup side at ss_125C_1v71 and 4.2 GHz) are coarse, and they leave at least 166 ps at ck4.

### Step and run length

The deck took 623 to 629 CPU s a corner at T_DCO/200 (build/work-divider2-NAME) and 774 to 860 s in a loaded sign-off run. With no thread count set, ngspice ran on two threads (about 1.8 cores in a run of the deck by hand), and both threads' time counted. It now sets num_threads=1 and takes 50 steps a DCO cycle in every run, and the runs at 3.3 and 4.4 GHz keep their 80 cycles, since the division, latency and current need no more. The window runs keep 156 cycles, because the ck2 probe needs about 125 cycles at its 1.6 % slip to sweep its whole clock period and the ck4 probe about 114 at its 3.5 %.

At typical the new deck (build/work-speed-divider-tt_027C_1v80) and the deck at T_DCO/200 (build/work-divider2-tt_027C_1v80) compare as follows. Windows are hold/setup after the apertures and apertures are setup/hold, in ps.

| Figure | T_DCO/200 | T_DCO/50 |
|---|---|---|
| Least window at 3.5, 3.84, 4.2 GHz | 53.11, 52.87, 52.46 | 53.08, 52.83, 52.42 |
| retimer_window | 52.46 | 52.42 |
| ck2 window at 3.84 GHz | 169.5/291.1 | 169.5/291.1 |
| DCO flop window at 3.84 GHz | 69.3/162.6 | 69.3/162.6 |
| ck2 aperture at 3.5 GHz | 27.5/0.0 | 27.1/0.0 |
| DCO flop aperture at 3.84 GHz | 27.3/1.2 | 27.2/1.3 |
| Late flop aperture at 3.84 GHz | 23.3/3.3 | 23.2/3.5 |
| Divider current at 3.84 GHz (mA) | 5.32 | 5.32 |

Every window and aperture of the ck2, DCO and late stages moved by 0.4 ps or less, the division and latency did not move, and ckr's delay from its DCO edge moved by less than 0.5 ps. At 3.5 GHz the ck4 probe marks one sample at T_DCO/50 that it did not mark at T_DCO/200, with its data edge 114 ps before the sampling edge, so the ck4 aperture there is 152.5 ps before the edge and none after, in place of one 77 ps step each side. That sample's push-out lies close to the 10 ps criterion, and the ck4 windows stay above 160 ps at every corner.

The same comparison at the other corners (build/work-divider2-NAME against build/work-speed-divider-NAME) moves retimer_window from 65.27 to 65.30 ps at ss_125C_1v71 and from 43.97 to 43.95 ps at ff_n40C_1v89. Three figures moved by a probe step, each where one sample's push-out lies close to the criterion:

| Corner and frequency | Figure | T_DCO/200 | T_DCO/50 |
|---|---|---|---|
| tt_027C_1v80, 3.5 GHz | ck4 aperture, window | 77.4/77.4, 243/715 | 152.5/0.0, 321/640 |
| ss_125C_1v71, 4.2 GHz | ck2 aperture, window | 17.7/7.0, 279/117 | 38.0/7.2, 279/96 |
| ff_n40C_1v89, 4.2 GHz | ck4 aperture, window | 272.4/12.2, 231/415 | 52.0/12.4, 231/636 |

Every other window and aperture moved by less than 2 ps (the late flop's setup aperture at ff and 3.84 GHz, 22.1 against 24.0 ps), and most by less than 0.5 ps.

## Design failures met

- CML latch with a tail under the switch pair: at ss_125C_1v71 the L = 0.5 um tail needs about 0.3 V and the stack left it 0.15 V. The latch gain fell under one and the outputs sat equal after reset. Fix: the switches go on vss with their bias from a replica of ibias_cml.
- The first latch bias of 0.94 V from a divider starved the tail further. Same fix.
- cml_to_cmos with a 2:1 first inverter and a 3 um tail left ck2 stuck high at ss, because the amplifier node balanced above the inverter threshold. Fix: 6 um tail and a 3:1 inverter. Duty of ck2 is 47 % at ss and 4.4 GHz.
- The same converter in dco_buffer did not switch at 3.84 GHz. Fix: AC-coupled self-biased inverters in the buffer.
- The reset device first sat in parallel with a data transistor at 2 um and lost to it. Fix: 4 um straight from master_n to vss.
- The ck2 flop first captured on the rising edge of ck2_p. slow_p moves 300 to 550 ps after that edge over the corners, so the hold side fell to 22 ps at ss. Fix: capture on the falling edge.
- The late DCO flop first took early directly. Its master closes on the edge that moves early, so the hold side was 36 ps at tt. Fix: one latch open on dco_n in front of it.

- The divider bench read the ckr period as 32.0001 DCO cycles at ss_125C_1v71 and missed the exact-32 row on numerical noise. The ratio is a count, so the bench now rounds the measured period ratio to the nearest whole cycle.
- The ck2 flop on div_cml2's master outputs centres its data at typical, but at ss_125C_1v71 slow_p crossed about 585 ps after ck2_p rose, so the setup side fell to 66 ps at 3.84 GHz and 9 ps at 4.2 GHz. Most of the spread between the corners was cml_to_cmos (259 ps at ss against 134 ps at ff), whose tail gate hung on its own mirror diode and starved as the pfet threshold rose. Fix: the tail mirrored from ibias_cml and both inverters widened, which brings the converter to 137 ps at ss and 87 ps at ff for 0.2 mA more.
- The probe's first criterion, a 10 % push-out of the DCO slave's own output, marked almost every edge, because that delay is only 28 to 38 ps from the tank crossing, and the bench printed an aperture of more than 100 ps each side. The ck4 and ck2 windows had no aperture taken off. Fix: a probe copy of every stage, judged by a 10 ps push-out or a wrong value at its output against the next stage's threshold.
- Judging each data edge by its own output edge gave the ck2 stage 55 ps before and 38 ps after its edge at typical, against 22 and 1 ps when each sample is judged. Its data changes about once a clock period, so a hold violation by one data edge showed as a missing output for the edge before it. Fix: judge each sampling edge and mark the data edge nearest a bad sample.
- The ck2 and ck4 probes first took data that changed once a sampling period. The TSPC outputs' rise and fall differ by 40 to 110 ps, so over part of the sweep two data edges fell between the same two sampling edges and cancelled, which left edges near the sampling edge untested and at ss_125C_1v71 stopped the output before the end of the run. Fix: data changing once in two sampling periods (toggled by ck4 for the ck2 stage, a div16 output for the ck4 stage), with coarser steps.
- At ss_125C_1v71 the DCO probe's least falling delay first read 12.8 ps, from a sample whose output was still finishing the previous, pushed-out transition at the edge, so every falling sample looked late and the aperture reached 132 ps. Fix: take the least delay only from samples whose output sits beyond half its swing at the edge.
