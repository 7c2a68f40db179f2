Bandgap: reference level, supply current and start-up from enable

* SUPPLIES
* The LDO that loads vref has its own source, so the current is the bandgap's alone.
vsupply vdd 0 {vdd}
vsupply_ldo vdd_ldo 0 {vdd}

* ENABLE
* bias_en from the logic through a kit buffer, rising at 2 us with a 200 ps edge
ven en_logic 0 pwl(0 0 2u 0 2.0002u {vdd})
xen_buffer en_logic 0 0 vdd vdd en sky130_fd_sc_hd__buf_1

xdut en vref vdd 0 bandgap

* LOAD
* The LDO's amplifier, follower bias and comparator taps, and the core's amplitude
* reference divider (about 470 kOhm of res_high_po), which are all that vref drives.
xldo en vref rail rail_good vdd_ldo 0 dco_ldo
xrail_load rail 0 0 sky130_fd_pr__res_high_po_1p41 l=3.3
xcore_divider vref 0 0 sky130_fd_pr__res_high_po_0p35 l=500
cw_vref_route vref 0 {40f*wire_scale}

.control
set num_threads=1
set numdgt=6
option method=trap

* START-UP AND SETTLED LEVEL
* The level and current are the means over the last 2 us of the run, and
* settled means within 1 % of that level from then on.
tran 5n 40u 0 20n
meas tran vref_v avg v(vref) from=38u to=40u
meas tran supply_current avg i(vsupply) from=38u to=40u
* 1.2375 V is the nominal level, 11/12 of the 1.35 V rail
let vref_error_pct = 100*(vref_v - 1.2375)/1.2375
let supply_ua = -1e6*supply_current
let power_uw = supply_ua*v(vdd)[0]
let outside = abs(v(vref) - vref_v) gt 0.01*vref_v
let late_outside = outside*time
let startup_us = 1e6*(vecmax(late_outside) - 2e-6)
print vref_v vref_error_pct supply_ua power_uw startup_us
.endc
.end
