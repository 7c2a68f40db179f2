.subckt bias_gen en ibias_dco ibias_cml ibias_rt vdd vss

* ENABLE
xinv en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xmoff_p pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the mirror off
xmoff_n ngate en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; parks the core off

* BETA MULTIPLIER CORE
* Every mirror device has an lvt cascode, so no mirror drain follows vdd. The pfet
* cascodes share their mirror's gate, and the lower threshold leaves each mirror pfet
* 0.3 to 0.4 V of drain voltage. mn1 and mn2 are wide, so their overdrive and the
* drop across rs fit under the nfet cascodes at 1.71 V.
xmn1 n1 ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=10.3 ps=15.5 ; 25 uA
xmnc1 ngate ncas n1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=10.3 ps=15.5
xmn2 n2 ngate rsrc vss sky130_fd_pr__nfet_01v8 w=64 l=2 nf=16 ad=9.28 as=10.44 pd=41.2 ps=46.4 ; 4x mn1
xmnc2 pgate ncas n2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=10.3 ps=15.5
xrs rsrc vss vss sky130_fd_pr__res_high_po_0p35 l=2 ; sets about 25 uA a branch
xmp1 p1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmc1 pgate pgate p1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmp2 p2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmc2 ngate pgate p2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8

* NFET CASCODE BIAS
* An lvt diode of about 1/20 the density of the cascodes sets ncas, which leaves
* mn1 and mn2 0.27 V (ff) to 0.44 V (ss) of drain voltage.
xmpn pn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8 ; 1x
xmcn ncas pgate pn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmncas ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt w=1.4 l=1.5 ad=0.41 as=0.41 pd=3.38 ps=3.38

* START-UP
xmst_p start en_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak pull-up, under 2 uA
xmst_n start ngate vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt, since ngate sits near 0.7 V
xmst_k pgate start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; kicks the mirror on
xmst_d start en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; holds start low when disabled

* DCO MIRROR OUTPUT
xmp_dco p_dco pgate vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=32 ad=18.6 as=19.7 pd=74.2 ps=78.8 ; 4x, 100 uA into the dco_core diode
xmc_dco ibias_dco pgate p_dco vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=18.6 as=19.7 pd=74.2 ps=78.8

* GATE-VOLTAGE OUTPUTS
xmp_cml p_cml pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8 ; 1x
xmc_cml ibias_cml pgate p_cml vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmn_cml ibias_cml ibias_cml vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; 25 uA, so 20 uA per um at L = 0.5
xmp_rt p_rt pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8 ; 1x
xmc_rt ibias_rt pgate p_rt vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=4.64 as=5.8 pd=20.6 ps=25.8
xmn_rt ibias_rt ibias_rt vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.5 ad=0.36 as=0.36 pd=3.08 ps=3.08 ; 25 uA, so 20 uA per um at L = 0.5

* DECOUPLING
xcd_cml ibias_cml vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.85 pF against tail kickback
xcd_rt ibias_rt vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.85 pF against tail kickback
xcd_p pgate vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; holds the mirror gate to vdd

* WIRE LOADS
cw_pgate pgate vss {5f*wire_scale}
cw_ngate ngate vss {3f*wire_scale}
cw_ncas ncas vss {3f*wire_scale}
.ends bias_gen
