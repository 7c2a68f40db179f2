.subckt dco_coils tank_p tank_n src_p src_n tail vdd_dco vss

* TANK COIL
* Two halves of one centre-tapped coil, 2.96 nH across the tank. Coupling between
* the halves is left out, so the halves carry the whole differential inductance.
xtank_p tank_p vdd_dco vss dco_coils_pi lser=1.48n rser=3.404 cend=30f rsub=150
xtank_n tank_n vdd_dco vss dco_coils_pi lser=1.48n rser=3.404 cend=30f rsub=150

* SOURCE COILS
xsrc_p src_p tail vss dco_coils_pi lser=1.5n rser=3.45 cend=30f rsub=150
xsrc_n src_n tail vss dco_coils_pi lser=1.5n rser=3.45 cend=30f rsub=150
.ends dco_coils

.subckt dco_coils_pi a b sub lser=1n rser=2 cend=30f rsub=150
rser a mid {rser}
lser mid b {lser}

* SUBSTRATE SHUNTS
ca a sa {cend}
rsa sa sub {rsub}
cb b sb {cend}
rsb sb sub {rsub}
.ends dco_coils_pi
