def dco_with_loads(codes):
    """Bias, DCO, output buffer and divider with the top level's loads and wires.

    `codes` names the DCO's coarse and fine code nodes in port order. The deck drives
    en, div_rst and those nodes, and holds the supply node `supply`.
    """
    return f"""xbias en ibias_dco ibias_cml ibias_rt supply 0 bias_gen
xdco tank_p tank_n ibias_dco {codes} supply 0 dco
xout tank_p tank_n ibias_cml clk_out supply 0 dco_buffer
xdiv tank_p tank_n ibias_cml ibias_rt div_rst ckr ckr_late supply 0 divider
xload clk_out 0 0 supply supply clk_far sky130_fd_sc_hd__clkbuf_16
cload clk_out 0 50f
xckr ckr 0 0 supply supply ckr_far sky130_fd_sc_hd__inv_1
xckl ckr_late 0 0 supply supply ckl_far sky130_fd_sc_hd__inv_1
* the top level's wire loads on the tank, 8 fF a side, move it by about 11 MHz
cw_tank_p tank_p 0 {{8f*wire_scale}}
cw_tank_n tank_n 0 {{8f*wire_scale}}
cw_ckr ckr 0 {{10f*wire_scale}}
cw_ckr_late ckr_late 0 {{10f*wire_scale}}
cw_ibias_dco ibias_dco 0 {{10f*wire_scale}}
cw_ibias_cml ibias_cml 0 {{20f*wire_scale}}
cw_ibias_rt ibias_rt 0 {{15f*wire_scale}}"""
