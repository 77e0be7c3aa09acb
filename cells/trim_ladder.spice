* Ramflat trim ladder

* transmission gate, well on vref
.subckt trim_gate a b on off vref vss
* The pfet carries the gate at ss_cold, where a 0.92 V tap leaves the nfet nearly off, and gives 1.8 kohm there.
* The 1 um nfet is sized so that its junction leakage cancels the pfet's at 125 C (27 and 26 pA).
xn a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp a off b vref sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58
.ends trim_gate

* 2:1 mux, in0 while sel is low
.subckt trim_mux in0 in1 out sel selb vref vss
x0 in0 out selb sel vref vss trim_gate
x1 in1 out sel selb vref vss trim_gate
.ends trim_mux

* 8:1 tree
.subckt trim_tree in0 in1 in2 in3 in4 in5 in6 in7 out s0 s0b s1 s1b s2 s2b vref vss
x00 in0 in1 p0 s0 s0b vref vss trim_mux
x01 in2 in3 p1 s0 s0b vref vss trim_mux
x02 in4 in5 p2 s0 s0b vref vss trim_mux
x03 in6 in7 p3 s0 s0b vref vss trim_mux
x10 p0 p1 q0 s1 s1b vref vss trim_mux
x11 p2 p3 q1 s1 s1b vref vss trim_mux
x20 q0 q1 out s2 s2b vref vss trim_mux
.ends trim_tree

* eight string units
* 2.85 um wide so that a unit of 210 to 295 ohm stays above the 0.5 um minimum length
.subckt trim_string n0 n1 n2 n3 n4 n5 n6 n7 n8 vss unit_length=1
x1 n0 n1 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x2 n1 n2 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x3 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x4 n3 n4 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x5 n4 n5 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x6 n5 n6 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x7 n6 n7 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
x8 n7 n8 vss sky130_fd_pr__res_high_po w=2.85 l={unit_length}
.ends trim_string

* complement inverter
* L = 1 um with minimum width, because these stay powered while the macro is disabled
.subckt trim_inverter in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends trim_inverter

.subckt trim_ladder a_hi a_lo b_hi b_lo sense_a sense_b trim0 trim1 trim2 trim3 trim4 trim5 vref vdd vss

* complements
xi0 trim0 trim0_b vdd vss trim_inverter
xi1 trim1 trim1_b vdd vss trim_inverter
xi2 trim2 trim2_b vdd vss trim_inverter
xi3 trim3 trim3_b vdd vss trim_inverter
xi4 trim4 trim4_b vdd vss trim_inverter
xi5 trim5 trim5_b vdd vss trim_inverter

* section A
* 2.06 kohm fixed section, three quarters res_generic_nd, so the step follows the nd/poly ratio that moves VREF at the process corners.
* It sets the 1.5 mV step together with the 16 kohm string in parallel.
xsa_p a_hi a_s vss sky130_fd_pr__res_high_po w=1.41 l=1.03
xsa_n a_s a_lo vss sky130_fd_pr__res_generic_nd w=1 l=13.09
* String units shrink from 295 ohm at a_lo to 211 ohm at a_hi. A higher tap raises the PTAT current, so smaller units
* there hold every step near 1.5 mV (1.46 to 1.53 mV at tt) and keep node 32 as the middle code.
xsa0 a_hi a1 a2 a3 a4 a5 a6 a7 a8 vss trim_string unit_length=0.60
xsa1 a8 a9 a10 a11 a12 a13 a14 a15 a16 vss trim_string unit_length=0.68
xsa2 a16 a17 a18 a19 a20 a21 a22 a23 a24 vss trim_string unit_length=0.77
xsa3 a24 a25 a26 a27 a28 a29 a30 a31 a32 vss trim_string unit_length=0.87
xsa4 a32 a33 a34 a35 a36 a37 a38 a39 a40 vss trim_string unit_length=0.97
xsa5 a40 a41 a42 a43 a44 a45 a46 a47 a48 vss trim_string unit_length=1.08
xsa6 a48 a49 a50 a51 a52 a53 a54 a55 a56 vss trim_string unit_length=1.20
xsa7 a56 a57 a58 a59 a60 a61 a62 a63 a_lo vss trim_string unit_length=1.33

* tree A
* Code c selects string node 64 - c counted from a_hi, so a larger code taps higher and raises VREF.
xta0 a_lo a63 a62 a61 a60 a59 a58 a57 m0 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta1 a56 a55 a54 a53 a52 a51 a50 a49 m1 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta2 a48 a47 a46 a45 a44 a43 a42 a41 m2 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta3 a40 a39 a38 a37 a36 a35 a34 a33 m3 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta4 a32 a31 a30 a29 a28 a27 a26 a25 m4 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta5 a24 a23 a22 a21 a20 a19 a18 a17 m5 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta6 a16 a15 a14 a13 a12 a11 a10 a9 m6 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta7 a8 a7 a6 a5 a4 a3 a2 a1 m7 trim0 trim0_b trim1 trim1_b trim2 trim2_b vref vss trim_tree
xta m0 m1 m2 m3 m4 m5 m6 m7 tree_a trim3 trim3_b trim4 trim4_b trim5 trim5_b vref vss trim_tree

* sense A lag
* The loop sees tap B minus tap A, a small difference of two large tap signals, and the pair's
* gate capacitance (about 3.8 pF a side) makes that difference lag by some 25 degrees near
* crossover. About 18 kohm in series with sense A, 12 kohm more than the R1 that tap B has in its
* lower leg, delays the A tap a little, which turns into phase lead of the difference: 5 to 7
* degrees of margin on top of the lead capacitor on sense_b in bgr_core. More would cost PSRR at
* 1 kHz (this costs 0.1 to 0.3 dB), and during start-up the lag reads as VREF too high, so VREF
* dips after the kick ends and PGOOD rises earlier against it.
xlead tree_a sense_a vss sky130_fd_pr__res_high_po w=1.41 l=73.1

* section B
xsb_p b_hi b_s vss sky130_fd_pr__res_high_po w=1.41 l=1.03
xsb_n b_s b_lo vss sky130_fd_pr__res_generic_nd w=1 l=13.09
xsb0 b_hi b1 b2 b3 b4 b5 b6 b7 b8 vss trim_string unit_length=0.60
xsb1 b8 b9 b10 b11 b12 b13 b14 b15 b16 vss trim_string unit_length=0.68
xsb2 b16 b17 b18 b19 b20 b21 b22 b23 b24 vss trim_string unit_length=0.77
xsb3 b24 b25 b26 b27 b28 b29 b30 b31 b32 vss trim_string unit_length=0.87
xsb4 b32 b33 b34 b35 b36 b37 b38 b39 b40 vss trim_string unit_length=0.97
xsb5 b40 b41 b42 b43 b44 b45 b46 b47 b48 vss trim_string unit_length=1.08
xsb6 b48 b49 b50 b51 b52 b53 b54 b55 b56 vss trim_string unit_length=1.20
xsb7 b56 b57 b58 b59 b60 b61 b62 b63 b_lo vss trim_string unit_length=1.33

* tree B
* A full copy of tree A held at code 32 (node b32) by its selects on vdd and vss. Every node of string B carries the
* same gates as string A, so both taps see the same gate capacitance and the same junction leakage.
xtb0 b_lo b63 b62 b61 b60 b59 b58 b57 mb0 vss vdd vss vdd vss vdd vref vss trim_tree
xtb1 b56 b55 b54 b53 b52 b51 b50 b49 mb1 vss vdd vss vdd vss vdd vref vss trim_tree
xtb2 b48 b47 b46 b45 b44 b43 b42 b41 mb2 vss vdd vss vdd vss vdd vref vss trim_tree
xtb3 b40 b39 b38 b37 b36 b35 b34 b33 mb3 vss vdd vss vdd vss vdd vref vss trim_tree
xtb4 b32 b31 b30 b29 b28 b27 b26 b25 mb4 vss vdd vss vdd vss vdd vref vss trim_tree
xtb5 b24 b23 b22 b21 b20 b19 b18 b17 mb5 vss vdd vss vdd vss vdd vref vss trim_tree
xtb6 b16 b15 b14 b13 b12 b11 b10 b9 mb6 vss vdd vss vdd vss vdd vref vss trim_tree
xtb7 b8 b7 b6 b5 b4 b3 b2 b1 mb7 vss vdd vss vdd vss vdd vref vss trim_tree
xtb mb0 mb1 mb2 mb3 mb4 mb5 mb6 mb7 sense_b vss vdd vss vdd vdd vss vref vss trim_tree

.ends trim_ladder
