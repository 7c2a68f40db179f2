.subckt dco_fine_bank tank_p tank_n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16
+ f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39
+ f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62
+ vdd_dco vss

* UNITS
xunit0 tank_p tank_n f0 vdd_dco vss dco_fine_bank_unit
xunit1 tank_p tank_n f1 vdd_dco vss dco_fine_bank_unit
xunit2 tank_p tank_n f2 vdd_dco vss dco_fine_bank_unit
xunit3 tank_p tank_n f3 vdd_dco vss dco_fine_bank_unit
xunit4 tank_p tank_n f4 vdd_dco vss dco_fine_bank_unit
xunit5 tank_p tank_n f5 vdd_dco vss dco_fine_bank_unit
xunit6 tank_p tank_n f6 vdd_dco vss dco_fine_bank_unit
xunit7 tank_p tank_n f7 vdd_dco vss dco_fine_bank_unit
xunit8 tank_p tank_n f8 vdd_dco vss dco_fine_bank_unit
xunit9 tank_p tank_n f9 vdd_dco vss dco_fine_bank_unit
xunit10 tank_p tank_n f10 vdd_dco vss dco_fine_bank_unit
xunit11 tank_p tank_n f11 vdd_dco vss dco_fine_bank_unit
xunit12 tank_p tank_n f12 vdd_dco vss dco_fine_bank_unit
xunit13 tank_p tank_n f13 vdd_dco vss dco_fine_bank_unit
xunit14 tank_p tank_n f14 vdd_dco vss dco_fine_bank_unit
xunit15 tank_p tank_n f15 vdd_dco vss dco_fine_bank_unit
xunit16 tank_p tank_n f16 vdd_dco vss dco_fine_bank_unit
xunit17 tank_p tank_n f17 vdd_dco vss dco_fine_bank_unit
xunit18 tank_p tank_n f18 vdd_dco vss dco_fine_bank_unit
xunit19 tank_p tank_n f19 vdd_dco vss dco_fine_bank_unit
xunit20 tank_p tank_n f20 vdd_dco vss dco_fine_bank_unit
xunit21 tank_p tank_n f21 vdd_dco vss dco_fine_bank_unit
xunit22 tank_p tank_n f22 vdd_dco vss dco_fine_bank_unit
xunit23 tank_p tank_n f23 vdd_dco vss dco_fine_bank_unit
xunit24 tank_p tank_n f24 vdd_dco vss dco_fine_bank_unit
xunit25 tank_p tank_n f25 vdd_dco vss dco_fine_bank_unit
xunit26 tank_p tank_n f26 vdd_dco vss dco_fine_bank_unit
xunit27 tank_p tank_n f27 vdd_dco vss dco_fine_bank_unit
xunit28 tank_p tank_n f28 vdd_dco vss dco_fine_bank_unit
xunit29 tank_p tank_n f29 vdd_dco vss dco_fine_bank_unit
xunit30 tank_p tank_n f30 vdd_dco vss dco_fine_bank_unit
xunit31 tank_p tank_n f31 vdd_dco vss dco_fine_bank_unit
xunit32 tank_p tank_n f32 vdd_dco vss dco_fine_bank_unit
xunit33 tank_p tank_n f33 vdd_dco vss dco_fine_bank_unit
xunit34 tank_p tank_n f34 vdd_dco vss dco_fine_bank_unit
xunit35 tank_p tank_n f35 vdd_dco vss dco_fine_bank_unit
xunit36 tank_p tank_n f36 vdd_dco vss dco_fine_bank_unit
xunit37 tank_p tank_n f37 vdd_dco vss dco_fine_bank_unit
xunit38 tank_p tank_n f38 vdd_dco vss dco_fine_bank_unit
xunit39 tank_p tank_n f39 vdd_dco vss dco_fine_bank_unit
xunit40 tank_p tank_n f40 vdd_dco vss dco_fine_bank_unit
xunit41 tank_p tank_n f41 vdd_dco vss dco_fine_bank_unit
xunit42 tank_p tank_n f42 vdd_dco vss dco_fine_bank_unit
xunit43 tank_p tank_n f43 vdd_dco vss dco_fine_bank_unit
xunit44 tank_p tank_n f44 vdd_dco vss dco_fine_bank_unit
xunit45 tank_p tank_n f45 vdd_dco vss dco_fine_bank_unit
xunit46 tank_p tank_n f46 vdd_dco vss dco_fine_bank_unit
xunit47 tank_p tank_n f47 vdd_dco vss dco_fine_bank_unit
xunit48 tank_p tank_n f48 vdd_dco vss dco_fine_bank_unit
xunit49 tank_p tank_n f49 vdd_dco vss dco_fine_bank_unit
xunit50 tank_p tank_n f50 vdd_dco vss dco_fine_bank_unit
xunit51 tank_p tank_n f51 vdd_dco vss dco_fine_bank_unit
xunit52 tank_p tank_n f52 vdd_dco vss dco_fine_bank_unit
xunit53 tank_p tank_n f53 vdd_dco vss dco_fine_bank_unit
xunit54 tank_p tank_n f54 vdd_dco vss dco_fine_bank_unit
xunit55 tank_p tank_n f55 vdd_dco vss dco_fine_bank_unit
xunit56 tank_p tank_n f56 vdd_dco vss dco_fine_bank_unit
xunit57 tank_p tank_n f57 vdd_dco vss dco_fine_bank_unit
xunit58 tank_p tank_n f58 vdd_dco vss dco_fine_bank_unit
xunit59 tank_p tank_n f59 vdd_dco vss dco_fine_bank_unit
xunit60 tank_p tank_n f60 vdd_dco vss dco_fine_bank_unit
xunit61 tank_p tank_n f61 vdd_dco vss dco_fine_bank_unit
xunit62 tank_p tank_n f62 vdd_dco vss dco_fine_bank_unit
.ends dco_fine_bank

.subckt dco_fine_bank_unit tank_p tank_n sel vdd_dco vss

* LINE DRIVER
* The inverter puts the line at vss for sel = 1, which inverts the channel under
* the tank and adds capacitance. The other level is vdd_dco, so neither state
* follows vdd.
xdrive sel vss vss vdd_dco vdd_dco line sky130_fd_sc_hd__inv_1

* NFET CAPACITORS
xcap_p line tank_p line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; smallest device, sets the step
xcap_n line tank_n line vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; smallest device, sets the step

* WIRE LOADS
cw_line line vss {1f*wire_scale}
.ends dco_fine_bank_unit
