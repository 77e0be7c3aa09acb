* Error amplifier for the Ramflat reference: mirror load, tail and Miller compensation

* The input pair sits in bgr_core with its drains on pgate (out_a) and out_b, and
* M_core in bias_mirror is the second stage, so this cell holds the rest of the
* two-stage amplifier.

.subckt error_amp pgate out_b tail vref nbias en vdd vss

* load mirror
* 800 um2 each for offset, W/L 50 keeps 2 uA in weak inversion. M_core is sized
* against these at L=1, so the pair sees no systematic offset at typical.
xload_b out_b out_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58
xload_a pgate out_b vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=4 ad=58 as=58 pd=400.58 ps=400.58

* tail
* 2 uA diode from the bias leg, two matched copies give the 4 uA tail
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail_a tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xtail_b tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* compensation
* 1.65 pF with 37.6 kOhm in series. Cc sets the regulation loop's gain at 1 kHz, which is
* its supply rejection there, so it is as small as the margin allows: the lead capacitor
* on sense_b in bgr_core cancels most of the tap lag, and the loop crosses at 0.35 MHz
* with 62 degrees at ss with low passives, where it is fastest. Rz is what the Miller
* loop around M_core allows once the pgate capacitance (about 3 pF) closes a pole with it.
* The top plate (first terminal) is on comp and the metal3 bottom plate on VREF, whose
* 10 pF hides its parasitic. On comp that parasitic would pull the Rz pole down.
xcc comp vref sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6
* Rz is drawn as twelve series units. Each unit brings its own head resistance (about
* 255 Ohm), so the units are short enough that the chain is 37.6 kOhm at tt.
xrz_1 comp rz_1 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_2 rz_1 rz_2 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_3 rz_2 rz_3 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_4 rz_3 rz_4 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_5 rz_4 rz_5 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_6 rz_5 rz_6 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_7 rz_6 rz_7 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_8 rz_7 rz_8 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_9 rz_8 rz_9 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_10 rz_9 rz_10 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_11 rz_10 rz_11 vss sky130_fd_pr__res_high_po w=1.41 l=12.4
xrz_12 rz_11 pgate vss sky130_fd_pr__res_high_po w=1.41 l=12.4

* disable
* holds pgate at VDD with EN low. Its off leakage at ff_hot moves VREF by under 1 uV.
xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends error_amp
