* Enable input buffer for the Ramflat reference

* Every gate here stays powered while the macro is disabled, so all devices are
* L=1 at minimum width (about 0.1 nA at ff_hot). One such inverter still moves
* 300 fF in under 100 ns at ss_cold.

.subckt enable_buffer en_in en enb vdd vss

* input Schmitt trigger
* The EN pin can arrive slowly through the board, so the input has about 0.5 V of
* hysteresis. The L=2 feedback pair sets the thresholds near 0.57 and 0.31 of VDD.
xtrigger_p1 trigger_p en_in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrigger_p2 trigger en_in trigger_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrigger_n2 trigger en_in trigger_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrigger_n1 trigger_n en_in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrigger_pf vss trigger trigger_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtrigger_nf vdd trigger trigger_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* true enable
xen_p en trigger vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xen_n en trigger vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* complement
xenb_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends enable_buffer
