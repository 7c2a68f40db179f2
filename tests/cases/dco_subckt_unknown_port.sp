.subckt dco tank_p tank_n ibias trim c0 c1 c2 c3 c4 c5 vdd_dco vss
.ends dco
