.subckt divider dco_p dco_n ibias_cml ibias_rt rst ckr ckr_late vdd vss

* CML DIVIDE BY 2
Xdiv_cml2 dco_p dco_n ibias_cml rst ck2_p ck2_n vdd vss div_cml2
Cck2_p ck2_p vss {8f*wire_scale}
Cck2_n ck2_n vss {8f*wire_scale}
Xcml_to_cmos ck2_p ck2_n ck2 vdd vss cml_to_cmos
Cck2 ck2 vss {4f*wire_scale}

* TSPC CHAIN
Xdiv4 ck2 rst ck4 ck4_b vdd vss div_tspc2
Xdiv8 ck4 rst ck8 ck8_b vdd vss div_tspc2
Xdiv16 ck8 rst ck16 ck16_b vdd vss div_tspc2
Xdiv32 ck16 rst div32 div32_b vdd vss div_tspc2
Cck4 ck4 vss {6f*wire_scale}
Cck8 ck8 vss {3f*wire_scale}
Cck16 ck16 vss {3f*wire_scale}
Cdiv32 div32 vss {6f*wire_scale}

* RETIMER
Xretimer div32 ck4 ck2_p ck2_n dco_p dco_n ibias_rt ckr ckr_late vdd vss retimer
.ends divider
