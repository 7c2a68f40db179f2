.subckt divider tank_p tank_n ibias_cml ibias_rt div_rst ckr ckr_late vdd vss

* CML DIVIDE BY 2
Xdiv_cml2 tank_p tank_n ibias_cml div_rst ck2_p ck2_n ck2_master_p ck2_master_n vdd vss div_cml2
Cck2_p ck2_p vss {4f*wire_scale}
Cck2_n ck2_n vss {4f*wire_scale}
Cck2_master_p ck2_master_p vss {8f*wire_scale}
Cck2_master_n ck2_master_n vss {8f*wire_scale}
Xcml_to_cmos ck2_p ck2_n ibias_cml ck2 vdd vss cml_to_cmos
Cck2 ck2 vss {4f*wire_scale}

* TSPC CHAIN
Xdiv4 ck2 div_rst ck4 ck4_b vdd vss div_tspc2
Xdiv8 ck4 div_rst ck8 ck8_b vdd vss div_tspc2
Xdiv16 ck8 div_rst ck16 ck16_b vdd vss div_tspc2
Xdiv32 ck16 div_rst div32 div32_b vdd vss div_tspc2
Cck4 ck4 vss {6f*wire_scale}
Cck8 ck8 vss {3f*wire_scale}
Cck16 ck16 vss {3f*wire_scale}
Cdiv32 div32 vss {6f*wire_scale}

* RETIMER
Xretimer div32 ck4 ck2_master_p ck2_master_n tank_p tank_n ibias_rt ckr ckr_late vdd vss retimer
.ends divider
