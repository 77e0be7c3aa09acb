* Pins and rail of trim_search, shared by its Icarus and unpowered views

* The outputs are driven by cell-sized inverter pairs on the logic's own rail, so they
* follow the rail and float while it is off. in0 .. in7 take the logic's levels.
.subckt trim_search_ports in0 in1 in2 in3 in4 in5 in6 in7 clk rst_n below code0 code1 code2 code3 code4 code5 half done vdd vss
xbuffer0 in0 code0 vdd vss trim_search_buffer
xbuffer1 in1 code1 vdd vss trim_search_buffer
xbuffer2 in2 code2 vdd vss trim_search_buffer
xbuffer3 in3 code3 vdd vss trim_search_buffer
xbuffer4 in4 code4 vdd vss trim_search_buffer
xbuffer5 in5 code5 vdd vss trim_search_buffer
xbuffer6 in6 half vdd vss trim_search_buffer
xbuffer7 in7 done vdd vss trim_search_buffer

* input pins, one cell input each
cclk clk vss 2f
crst_n rst_n vss 2f
cbelow below vss 2f

* rail
* 2 MOhm draws 0.9 uA at 1.8 V, more than the flow's power report gives at ff, 100 C,
* 1.95 V (1.13 uW, 0.58 uA). The 2 pF of cell and decoupling capacitance is an estimate.
crail vdd vss 2p
rrail vdd vss 2meg
.ends trim_search_ports

.subckt trim_search_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends trim_search_buffer
