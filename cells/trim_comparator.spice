* Search comparator of VREF against REFIN for the Ramflat trim search

* Three plain gain stages ahead of the output, so it has no hysteresis and still
* resolves 0.1 mV in about 1 us.

.subckt trim_comparator vref refin half below on off nbias vdd vss

* input selection
* The VREF input is opened while off, so the large pair never loads VREF outside a search.
* It is then parked near REFIN, which keeps the charge step small when the search connects it.
* The park is an nfet, since a pfet there, with the supply still low, tied REFIN to VREF
* through both switches and lifted PGOOD early on a VDD ramp.
xvref_switch in_vref off vref vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpark in_vref off refin vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias
* A leg of its own takes nbias into a local diode. The output stage swings the sinks'
* gates as it switches, and on nbias that kick reached VREF through the error
* amplifier's tail, 4 mV peak, enough to make the comparator oscillate about its trip.
xbias_pass nbias_on on nbias vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbias_clear nbias_on off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.25 uA from the W=20 L=4 nbias diode at about 2 uA
xbias_sink pbias nbias_on foot vss sky130_fd_pr__nfet_01v8 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbias_diode pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbias_copy cbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The local diode, the tails and the output sink are L = 2, so that they fit under the
* input pair. Their ratios and currents are those of L = 4 at twice the width, and their
* mismatch moves only the stage currents, not the offset.
xbias_local cbias cbias foot vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* holds the pfet diode off while off
xpbias_off pbias on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* footer
* Every current path ends in this one long switch, so the wide sinks above it leak only
* through it while off. It drops under 10 mV at 2.5 uA.
xfooter foot on vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load supply
* The first pair's 97 um2 drains leak 14 nA into the substrate at ff_hot while the loads
* hold them at VDD, so the loads are cut off too. With the footer this takes the
* disabled leakage from 31 nA to 0.6 nA at ff_hot. About 20 mV drop at 1 uA.
xload_switch load_supply off vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Holds the loads low while off. Left floating, an operating point put them at -800 V.
xload_clear load_supply off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stage 1
* 1 uA, four times the local diode
xtail1 tail1 cbias foot vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 1008 um2 each in weak inversion. The kit's 3.4 mV um per device gives 0.15 mV sigma for the pair.
xin_vref d1a in_vref tail1 vss sky130_fd_pr__nfet_01v8 w=336 l=3 ad=97.44 as=97.44 pd=672.58 ps=672.58
xin_refin d1b refin tail1 vss sky130_fd_pr__nfet_01v8 w=336 l=3 ad=97.44 as=97.44 pd=672.58 ps=672.58
* Half a step: 7 um beside the 336 um VREF device moves the trip by n*Ut*ln(343/336),
* about 0.75 mV at 27 C, with the width in the same model bin as the pair.
xhalf d1a in_vref half_source vss sky130_fd_pr__nfet_01v8 w=7 l=3 ad=2.03 as=2.03 pd=14.58 ps=14.58
xhalf_switch half_source half tail1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Resistor loads, 800 kOhm with about 0.3 V across each. Their mismatch enters as
* n*Ut*dR/R, 0.06 mV sigma, where a pfet load would need 3000 um2 for the same.
xload1a load_supply d1a vss sky130_fd_pr__res_high_po w=0.35 l=800
xload1b load_supply d1b vss sky130_fd_pr__res_high_po w=0.35 l=800

* stage 2
xtail2 tail2 cbias foot vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 100 um2 each, its offset divided by the first stage's gain of about 8
xin2a d2a d1a tail2 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
xin2b d2b d1b tail2 vss sky130_fd_pr__nfet_01v8 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
* 2 MOhm loads drop about 0.5 V, which leaves the third stage's lvt mirror its headroom
xload2a load_supply d2a vss sky130_fd_pr__res_xhigh_po w=0.35 l=272
xload2b load_supply d2b vss sky130_fd_pr__res_xhigh_po w=0.35 l=272

* stage 3
xtail3 tail3 cbias foot vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin3a d3a d2a tail3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xin3b d3b d2b tail3 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* lvt mirror, 0.6 V source-gate at 0.25 uA against 1.1 V for a plain pfet
xmirror_a d3a d3a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmirror_b d3b d3a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* holds the mirror output high while off
xd3b_off d3b on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage
* d3b only falls to the third tail, near 0.75 V, so a common-source lvt pfet takes it to a full swing
xout_p d4 d3b out_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The lvt pfet leaks nanoamperes at 125 C with its gate at VDD, so a long switch cuts its source while off.
xout_switch out_source off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xout_sink d4 cbias foot vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* holds the output low while off
xd4_off d4 off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* buffer
* long and minimum width, because both stay powered
xbuffer_p1 below_b d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_n1 below_b d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_p2 below below_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbuffer_n2 below below_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trim_comparator
