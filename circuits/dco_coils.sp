.subckt dco_coils tank_p tank_n src_p src_n vdd vss

* TANK COIL
* Two halves of one centre-tapped coil, 2.5 nH across the tank. Coupling between
* the halves is left out, so the halves carry the whole differential inductance.
xtank_p tank_p vdd vss dco_coils_pi lser=1.25n rser=2.875 cend=30f rsub=150
xtank_n tank_n vdd vss dco_coils_pi lser=1.25n rser=2.875 cend=30f rsub=150

* SOURCE COILS
xsrc_p src_p vss vss dco_coils_pi lser=1.5n rser=3.45 cend=30f rsub=150
xsrc_n src_n vss vss dco_coils_pi lser=1.5n rser=3.45 cend=30f rsub=150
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
