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
* Upper leg 5 poly and 12 nd units, lower leg 5 nd and 2 poly units. Over the two legs 74% is nd, the share
* that cancels the T ln T curvature (74.1% upper, 74.9% lower, which moves the tap by about 1 mV). Every unit
* carries its own heads, which have no TC, so the poly unit is 10.66 um to keep the legs at 73.7 kohm. The nd
* is 1 um wide because its junction leakage (about 20 nA a branch at 125 C) grows with area.
xau_p1 vbg aup1 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xau_p2 aup1 aup2 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xau_p3 aup2 aup3 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xau_p4 aup3 aup4 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xau_p5 aup4 au vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xau_n01 au aun1 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n02 aun1 aun2 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n03 aun2 aun3 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n04 aun3 aun4 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n05 aun4 aun5 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n06 aun5 aun6 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n07 aun6 aun7 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n08 aun7 aun8 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n09 aun8 aun9 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n10 aun9 aun10 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n11 aun10 aun11 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xau_n12 aun11 a_hi vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_n1 a_lo aln1 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_n2 aln1 aln2 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_n3 aln2 aln3 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_n4 aln3 aln4 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_n5 aln4 al vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xal_p1 al alp1 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xal_p2 alp1 ea vss sky130_fd_pr__res_high_po w=1.41 l=10.66
* Q1, centre of the 5 by 5 array
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40

* branch B
* legs identical to branch A, interdigitated with it unit by unit
xbu_p1 vbg bup1 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbu_p2 bup1 bup2 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbu_p3 bup2 bup3 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbu_p4 bup3 bup4 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbu_p5 bup4 bu vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbu_n01 bu bun1 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n02 bun1 bun2 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n03 bun2 bun3 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n04 bun3 bun4 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n05 bun4 bun5 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n06 bun5 bun6 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n07 bun6 bun7 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n08 bun7 bun8 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n09 bun8 bun9 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n10 bun9 bun10 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n11 bun10 bun11 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbu_n12 bun11 b_hi vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_n1 b_lo bln1 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_n2 bln1 bln2 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_n3 bln2 bln3 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_n4 bln3 bln4 vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_n5 bln4 bl vss sky130_fd_pr__res_generic_nd w=1 l=27.20
xbl_p1 bl blp1 vss sky130_fd_pr__res_high_po w=1.41 l=10.66
xbl_p2 blp1 eb vss sky130_fd_pr__res_high_po w=1.41 l=10.66
* R1, 16.45 kohm for 5 uA a branch at 27 C, in two units of 34.45 um: two heads here against the seven
* of each leg keep the TC of R_A/R1 as it was with one unit each
xr1_1 eb r1m vss sky130_fd_pr__res_high_po w=1.41 l=34.45
xr1_2 r1m e2 vss sky130_fd_pr__res_high_po w=1.41 l=34.45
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

* sense B lead
* The loop sees tap B minus tap A, and the pair's gate capacitance makes that small
* difference lag by about 22 degrees at the crossover of the fastest corner. 0.5 pF from
* VREF to sense_b puts a zero near that pole, so Cc can be small enough for 45 dB of supply
* rejection at 1 kHz with slow transistors at 125 C. The top plate sits on sense_b, the metal3
* bottom plate on VREF, so sense_b takes no bottom-plate parasitic.
xlead sense_b vref sky130_fd_pr__cap_mim_m3_1 w=13.5 l=19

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
