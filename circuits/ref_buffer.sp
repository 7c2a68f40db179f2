.subckt ref_buffer in out vdd vss

* MEAN OF THE REFERENCE
* 200 kohm and 1 pF give 200 ns, so the mean ripples about 19 mV pp at 120 MHz
* and settles within 1 mV in 1.4 us after the reference stops.
xfilter1 in filter_mid vss sky130_fd_pr__res_high_po_0p35 l=100
xfilter2 filter_mid mean vss sky130_fd_pr__res_high_po_0p35 l=100
xfilter_cap mean vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* SET COMPARATOR
* Enabled while out is low. It pulls qb down once in rises above mean. The
* mirror sits on the mean side, so it is already conducting when the edge arrives.
* A disabled comparator is cut at both ends. With one end open, the diode, the
* two input devices and qb form a path that pulls qb over once mean nears in.
xset_in qb in set_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 130 uA at the crossing
xset_ref set_mirror mean set_foot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches set_in
xset_diode set_mirror set_mirror set_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; keeps set_ref saturated at 0.9 V
xset_load qb set_mirror set_supply vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 1:1 with set_diode
xset_enable set_foot outb vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 ; wide, so its drop leaves the pair its overdrive at slow and cold
xset_supply set_supply out_late vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; small series drop over the mirror

* RESET COMPARATOR
* Enabled while out is high. It pulls qb up once in falls below mean.
* The mirror's ground switch opens with out itself, ahead of the head switch.
* From a discharged mean both pfet gates sit near 0 V, so with the head cut
* first qb drained through reset_in, reset_ref and the diode and out rose again.
xreset_in qb in reset_head vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; pfet at 0.9 V gives a third of the nfet current
xreset_ref reset_mirror mean reset_head vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 ; matches reset_in
xreset_diode reset_mirror reset_mirror reset_ground vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; keeps reset_ref saturated
xreset_load qb reset_mirror reset_ground vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1:1 with reset_diode
xreset_enable reset_head outb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; small series drop over the pair
xreset_ground reset_ground out vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small series drop under the mirror

* STATE KEEPER
* Holds qb when the enabled comparator has no current, as when the reference
* stops at a rail. It must stay weak against either comparator.
xkeep_p qb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so both comparators override it
xkeep_n qb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, so both comparators override it

* OUTPUT
xdrive_p out qb vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; at w=10 the rising delay moved 0.03 ps/mV at slow and cold
xdrive_n out qb vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; falling edge only sets the duty
xinvert_p outb out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, so out stays light
xinvert_n outb out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; enables switch after the edge
xlate_p out_late outb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; drives only the set mirror switch
xlate_n out_late outb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; drives only the set mirror switch

* WIRE LOADS
cwire_in in vss {5f*wire_scale}
cwire_qb qb vss {3f*wire_scale}
cwire_outb outb vss {2f*wire_scale}
cwire_out out vss {10f*wire_scale} ; route to the TDC input mux and the logic clock
.ends ref_buffer
