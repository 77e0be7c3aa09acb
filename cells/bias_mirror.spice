* Bias mirror for the Ramflat reference: output device, amplifier bias and pgood leg

.subckt bias_mirror pgate vref nbias pref en enb vdd vss

* output device
* M_core is the second stage and carries about 20 uA into the core. L=1 keeps the
* pgate capacitance near 2 pF, which the loop needs. A short device is stronger per
* square than the L=4 loads, so W/L is 320 rather than 500.
xcore vref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58

* amplifier bias
* About 2 uA into the nbias diode. The 30 kOhm source resistor halves the gain of the
* path from pgate through nbias and the tail back to pgate. Without it that loop
* sits at unity, and a loop probe reads a right-half-plane pole at DC.
xbias nbias pgate bias_src vdd sky130_fd_pr__pfet_01v8 w=115 l=1 ad=33.35 as=33.35 pd=230.58 ps=230.58
* The source resistor is drawn as ten series units, each with its own head resistance
* (about 255 Ohm), so each is 11.89 um long to keep the 30 kOhm of one 128.86 um device.
xbias_deg_1 vdd deg_1 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_2 deg_1 deg_2 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_3 deg_2 deg_3 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_4 deg_3 deg_4 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_5 deg_4 deg_5 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_6 deg_5 deg_6 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_7 deg_6 deg_7 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_8 deg_7 deg_8 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_9 deg_8 deg_9 vss sky130_fd_pr__res_high_po w=1.41 l=11.89
xbias_deg_10 deg_9 bias_src vss sky130_fd_pr__res_high_po w=1.41 l=11.89

* pgood reference leg
* about 3 uA, same length as M_core so pref tracks the core current
xpref pref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 ad=13.92 as=13.92 pd=96.58 ps=96.58

* disable
* L=1 switches. VREF is below 1% of its level 0.85 us after EN falls at ss_cold,
* and they sink the mirror's off leakage while EN is low.
xvref_off vref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias_off nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias_mirror
