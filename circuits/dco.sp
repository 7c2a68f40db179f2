.subckt dco tank_p tank_n ibias vref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11
+ f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34
+ f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57
+ f58 f59 f60 f61 f62 vdd_dco vss

* CORE AND COILS
xcore tank_p tank_n src_p src_n tail ibias vref vdd_dco vss dco_core
xcoils tank_p tank_n src_p src_n tail vdd_dco vss dco_coils

* BANKS
xcoarse tank_p tank_n c0 c1 c2 c3 c4 c5 vdd_dco vss dco_coarse_bank
xfine tank_p tank_n f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43
+ f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 vdd_dco vss
+ dco_fine_bank

* WIRE LOADS
cw_tank_p tank_p vss {10f*wire_scale}
cw_tank_n tank_n vss {10f*wire_scale}
cw_src_p src_p vss {8f*wire_scale}
cw_src_n src_n vss {8f*wire_scale}
.ends dco
