# The amplitude loop's output rests at its ceiling at the operating point, where the
# DCO does not oscillate, and the core then draws about ten times its running current.
# Decks preset it near its level at mid-band, so the swing and the rail start close
# to where they run.
AMPLITUDE_NODE = "xdco.xcore.amp_out"
AMPLITUDE_PRESET = 0.72


def amplitude_ic(prefix="", level=None):
    """The .ic that presets the amplitude loop, with the path of the DCO's parent, at
    `level` volts where a deck has read its settled value, else at the mid-band preset."""
    return f".ic v({prefix}{AMPLITUDE_NODE})={AMPLITUDE_PRESET if level is None else level:.4f}"


def dco_with_loads(codes):
    """Bandgap, regulator, bias, DCO, output buffer and divider with the top level's loads and wires.

    `codes` names the DCO's coarse and fine code nodes in port order. The deck drives
    en, div_rst and those nodes, and holds the supply node `supply`.
    """
    return f"""xbandgap en vref supply 0 bandgap
xldo en vref vdd_dco rail_good supply 0 dco_ldo
xbias en ibias_dco ibias_cml ibias_rt supply 0 bias_gen
xdco tank_p tank_n ibias_dco vref {codes} vdd_dco 0 dco
xout tank_p tank_n ibias_cml clk_out vdd_dco supply 0 dco_buffer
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
cw_ibias_rt ibias_rt 0 {{15f*wire_scale}}
cw_vref vref 0 {{10f*wire_scale}}
cw_vdd_dco vdd_dco 0 {{50f*wire_scale}}"""
