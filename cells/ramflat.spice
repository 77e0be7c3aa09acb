* Ramflat top: the leaf blocks wired as the macro
* The leaf cells come from their own files (cells/*.spice), included beside this one.

.subckt ramflat vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood

* enable
xenable en en_int enb_int vdd vss enable_buffer

* core, ladder and input pair; out_a is the stage-1 output, so it lands on pgate
xcore vref vbg a_hi a_lo b_hi b_lo sense_a sense_b pgate out_b tail vss bgr_core
xtrim a_hi a_lo b_hi b_lo sense_a sense_b trim0 trim1 trim2 trim3 trim4 trim5 vref vdd vss trim_ladder

* amplifier, mirror and start-up
xamp pgate out_b tail vref nbias en_int vdd vss error_amp
xmirror pgate vref nbias pref en_int enb_int vdd vss bias_mirror
xstartup vref pgate out_b kick en_int vdd vss startup

* power-good
xpgood vref pref nbias kick en_int pgood vdd vss pgood

* estimated wire loads
* Lengths are from the planned floorplan: VREF crosses the macro to its pin (about 300 um
* of met3), the enables reach every block (about 400 um of met2), and the sense nets are
* kept short and equal (about 60 um each) so that the two sense paths stay matched.
* Each estimate is for wiring between blocks, outside bgr_core, so all stay when the core
* is extracted. The core's own wiring adds about 45 fF to each sense net, 37 fF to pgate
* (the pair's drain) and 2 fF to VREF.
cwire_vref vref vss 45f
cwire_pgate pgate vss 15f
cwire_en en_int vss 40f
cwire_enb enb_int vss 40f
cwire_sense_a sense_a vss 8f
cwire_sense_b sense_b vss 8f
cwire_nbias nbias vss 20f
cwire_pref pref vss 15f
cwire_pgood pgood vss 30f
cwire_kick kick vss 20f
.ends ramflat
