* Ramflat bandgap core

.subckt bgr_core vref vbg a_hi a_lo b_hi b_lo sense_a sense_b out_a out_b tail vss

* output scale
* R_g, 4.71 kohm, puts code 32 at 1.200 V where VREF has zero slope
xrg vref vbg vss sky130_fd_pr__res_high_po w=1.41 l=19.21
* R_h, 21 units of 5.26 kohm for 10 uA, so that R_g does not carry mostly core current.
* The units match R_g in width and nearly in length, which keeps the scale ratio free of TC.
xrh01 vbg h1 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh02 h1 h2 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh03 h2 h3 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh04 h3 h4 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh05 h4 h5 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh06 h5 h6 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh07 h6 h7 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh08 h7 h8 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh09 h8 h9 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh10 h9 h10 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh11 h10 h11 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh12 h11 h12 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh13 h12 h13 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh14 h13 h14 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh15 h14 h15 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh16 h15 h16 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh17 h16 h17 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh18 h17 h18 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh19 h18 h19 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh20 h19 h20 vss sky130_fd_pr__res_high_po w=1.41 l=21.61
xrh21 h20 vss vss sky130_fd_pr__res_high_po w=1.41 l=21.61

* branch A
* Upper leg 51.9 kohm and lower leg 21.8 kohm, each 74% res_generic_nd, the share that cancels the T ln T curvature.
* The nd is 1 um wide because its junction leakage (about 20 nA a branch at 125 C) grows with area.
xau_p vbg au vss sky130_fd_pr__res_high_po w=1.41 l=57.33
xau_n au a_hi vss sky130_fd_pr__res_generic_nd w=1 l=325.69
xal_n a_lo al vss sky130_fd_pr__res_generic_nd w=1 l=136.64
xal_p al ea vss sky130_fd_pr__res_high_po w=1.41 l=23.35
* Q1, centre of the 5 by 5 array
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch B
* legs identical to branch A
xbu_p vbg bu vss sky130_fd_pr__res_high_po w=1.41 l=57.33
xbu_n bu b_hi vss sky130_fd_pr__res_generic_nd w=1 l=325.69
xbl_n b_lo bl vss sky130_fd_pr__res_generic_nd w=1 l=136.64
xbl_p bl eb vss sky130_fd_pr__res_high_po w=1.41 l=23.35
* R1, 16.45 kohm for 5 uA a branch at 27 C
xr1 eb e2 vss sky130_fd_pr__res_high_po w=1.41 l=70.11
* Q2, 24 separate units around Q1
xq2_01 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_02 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_03 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_04 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_05 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_06 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_07 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_08 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_09 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_10 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_11 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_12 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_13 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_14 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_15 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_16 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_17 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_18 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_19 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_20 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_21 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_22 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_23 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40
xq2_24 vss vss e2 sky130_fd_pr__pnp_05v5_W3p40L3p40

* input pair
* four 25/10 fingers a side (1000 um2 for a 0.2 mV offset sigma, weak inversion at 2 uA), ABBA order between two dummies
xdum1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xma1 out_a sense_a tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb1 out_b sense_b tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb2 out_b sense_b tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xma2 out_a sense_a tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xma3 out_a sense_a tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb3 out_b sense_b tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xmb4 out_b sense_b tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xma4 out_a sense_a tail vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58
xdum2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=25 l=10 ad=7.25 as=7.25 pd=50.58 ps=50.58

.ends bgr_core
