* Start-up for the Ramflat reference

* While VREF is below the sense threshold, kick pulls pgate down and ties it to the
* load diode on out_b. The tie makes M_core a plain mirror of the diode, so VREF
* comes up near its operating current and the amplifier takes over without the
* overshoot of a bare pgate pull-down. Once VREF passes the threshold the pull-down
* and the tie are off. The load chain still feeds the sense nfet, and the block draws
* 286 nA from VDD at tt, 176 nA at ss_cold and 393 nA at ff_hot (transient through
* signoff sim, 90 us after a 10 us VDD ramp, whole circuit with startup extracted).

* kick is also an output: pgood holds PGOOD low while it is high.

.subckt startup vref pgate out_b kick en vdd vss

* sense inverter
* The load pfets have their gates on VSS, so the threshold is an nfet VGS against a
* fixed current. A VREF-gated pfet would put it near 0.6 V at ss_cold, below the
* 0.72 V the amplifier needs there before the pnps give it any input. The loads are
* lvt because standard pfets, slow and at 125 C, cannot lift kick while VDD is between
* 0.55 and 0.7 V on a slow ramp, and PGOOD then rose with VREF at 0 V. The lvt
* current is held down by eight L=10 devices in series, because W=0.42 L=20 fails
* the BSIM parameter check at ss.
xload_1 load_1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_2 load_2 vss load_1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_3 load_3 vss load_2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_4 load_4 vss load_3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_5 load_5 vss load_4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_6 load_6 vss load_5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_7 load_7 vss load_6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xload_8 kick vss load_7 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsense kick vref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pgate pull-down
* The kick switch is short so the kick node stays light, and the L=10 device on
* EN limits the pull to 3.8 to 4.9 uA.
xpull pgate kick pull vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xlimit pull en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pgate to load diode
* Without the tie, pgate (2 pF) outruns out_b (6 pF), M_core turns on before the load
* mirror has any current, and VREF overshoots to VDD. The tie is lvt because its
* source sits near 1.17 V at ff_hot, where a standard nfet with kick at VDD barely
* conducts. It is wide enough to stay well under the diode's 30 kOhm.
xtie pgate kick out_b vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends startup
