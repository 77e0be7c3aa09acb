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
* 2.2 pF with 45 kOhm in series puts the zero near 1.6 MHz. 2.2 pF holds the margin at
* ss with low passives, where the unity gain reaches 0.34 MHz. A larger resistor moves
* the zero down but brings the pole of the resistor and the pgate capacitance (about
* 3 pF) down with it, and the local Miller loop around M_core loses its margin first.
xcc vref comp sky130_fd_pr__cap_mim_m3_1 w=33 l=33
xrz comp pgate vss sky130_fd_pr__res_high_po w=1.41 l=195

* disable
* holds pgate at VDD with EN low. Its off leakage at ff_hot moves VREF by under 1 uV.
xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends error_amp
