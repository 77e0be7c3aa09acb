* model bench case: a cell netlist cut short inside bgr_core
.subckt bgr_core vref vbg a_hi a_lo b_hi b_lo sense_a sense_b out_a out_b tail vss
xq1 vss vss ea sky130_fd_pr__pnp_05v5_W3p40L3p40
r1 vref
