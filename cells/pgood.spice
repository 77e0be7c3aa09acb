* Power-good detector for the Ramflat reference

.subckt pgood vref pref nbias kick en pgood vdd vss

* enable complement
* long and minimum width
xenable_n_p enable_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenable_n_n enable_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference leg
* Eight 20.5 kOhm units set I*R near 0.49 V at 3 uA, which puts pref near 1.2 V.
* The tap two units down sits near 0.9 of pref at 27 C.
xref1 pref ref_a vss sky130_fd_pr__res_high_po w=1 l=62
xref2 ref_a tap vss sky130_fd_pr__res_high_po w=1 l=62
xref3 tap ref_b vss sky130_fd_pr__res_high_po w=1 l=62
xref4 ref_b ref_c vss sky130_fd_pr__res_high_po w=1 l=62
xref5 ref_c ref_d vss sky130_fd_pr__res_high_po w=1 l=62
xref6 ref_d ref_e vss sky130_fd_pr__res_high_po w=1 l=62
xref7 ref_e ref_f vss sky130_fd_pr__res_high_po w=1 l=62
xref8 ref_f emitter vss sky130_fd_pr__res_high_po w=1 l=62
* the one kit pnp, collector and base on vss
xref_pnp vss vss emitter sky130_fd_pr__pnp_05v5_W3p40L3p40

* load bias
* Every nbias sink here is a W=0.5 L=8 unit, about 23 nA at tt from the W=20 L=4
* nbias diode at 1.9 uA. One unit feeds a long pfet diode, copied 1:1 into each load.
xpbias_sink pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xpbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, only parks pbias at VDD while disabled
xpbias_off pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level comparator
* Each comparator steers a two-unit tail against a one-unit pfet load, so its
* output falls when the input side takes more than half the tail. A starved
* tail then reads as a failed test.
* two sink units, about 45 nA
xlevel_tail_a level_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlevel_tail_b level_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* matched 4 um2 pair in weak inversion, drain of the tap side on VDD
xlevel_ref vdd tap level_tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevel_in vref_low vref level_tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* a second input device doubles the VREF side once good, about 30 mV of hysteresis
xlevel_hyst vref_low vref level_hyst vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlevel_switch level_hyst good level_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the pbias diode, one unit
xlevel_load vref_low pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, holds the output high while disabled
xlevel_off vref_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* headroom comparator
* A pref leg saturated at VDD, or VREF riding up to VDD, still passes the level
* test, so good also needs about 0.2 V from the higher of pref and VREF to VDD.
* Followers shift pref, VREF and VDD down by one gate-source voltage, so the pair
* and the pfet after it keep their headroom at ss_cold. The VDD side has 1/16 the
* width in the follower and in the pair, which sets the offset to about 2*n*Ut*ln(16)
* (near 0.25 V at 27 C, PTAT). The VDD follower takes its gate from en rather than VDD,
* so it is off and leaks nothing while disabled.
* 16 um followers for pref and VREF, one sink unit each
xshift_ref vdd pref shift_ref vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshift_ref_sink shift_ref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xshift_vref vdd vref shift_vref vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xshift_vref_sink shift_vref nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 1 um follower for VDD, 1/16 of the others
xshift_vdd vdd en shift_vdd vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xshift_vdd_sink shift_vdd nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* two sink units
xroom_tail_a room_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xroom_tail_b room_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pref and VREF devices in parallel, so the higher of the two sets the test
xroom_ref vdd shift_ref room_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xroom_vref vdd shift_vref room_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 1 um VDD side, 1/16 of the others
xroom_in headroom_low shift_vdd room_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* doubles the VDD side once good, about 40 mV of hysteresis
xroom_hyst headroom_low shift_vdd room_hyst vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xroom_switch room_hyst good room_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the pbias diode, one unit
xroom_load headroom_low pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, holds the output high while disabled
xroom_off headroom_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* leg current comparator
* At low VDD the mirror can starve, and pref and VREF then sag together past both
* tests above. Here the drop over the lower four resistor units (0.24 V at 27 C)
* is compared with n*Ut*ln(16) from a 16:1 pair. Both are PTAT, so the trip stays
* near half the nominal leg current over temperature.
* two sink units
xleg_tail_a leg_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
xleg_tail_b leg_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* 16 um on the emitter, 1 um on the string node
xleg_ref vdd emitter leg_tail vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xleg_in leg_low ref_c leg_tail vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* doubles the string side once good
xleg_hyst leg_low ref_c leg_hyst vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xleg_switch leg_hyst good leg_tail vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* copy of the pbias diode, one unit
xleg_load leg_low pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum size, holds the output high while disabled
xleg_off leg_low en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* all three conditions
* Series pfets pull good up only when every comparator output is low. Each low
* level is a comparator tail, at most about 0.45 V at ss_cold, so 2 um pfets with
* 1.17 V of gate drive still beat one sink unit.
xgood_level good_mid vref_low vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgood_room good_low headroom_low good_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgood_leg good leg_low good_low vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Start-up kick. At low VDD the bias is not up, every comparator tail is starved and
* leakage at 125 C pulls their outputs low, which reads as a pass: at ff_hot PGOOD rose
* with VREF at 0 V and VDD near 0.55 V. The start-up's kick node is high until VREF
* passes the start-up threshold and needs no bias, so it clears good. 1 um wide so that
* it beats the three series 2 um pfets on a kick node as low as VDD.
xgood_kick good kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* one sink unit
xgood_sink good nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* Clears good while disabled, so a charge left from the last enable cannot glitch
* PGOOD when EN rises again. Long and minimum width.
xgood_off good enable_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output gate
* NAND with en, then the output inverter, all long and minimum width
xgate_pa good_n good vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_pb good_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_na good_n good gate_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgate_nb gate_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_p pgood good_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_n pgood good_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pgood
