* Ramflat top opened at three pins, for loop probes and an input offset
* The instances and wire loads are those of cells/ramflat.spice (tests/test_benches.py
* compares the two). The core's vref pin is on core_in, the drain of M_core on drain, and the
* sense_a net is cut between the ladder (sense_ladder) and the core (sense_core).

.subckt ramflat_open vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood core_in drain sense_ladder sense_core

xenable en en_int enb_int vdd vss enable_buffer

xcore core_in vbg a_hi a_lo b_hi b_lo sense_core sense_b pgate out_b tail vss bgr_core
xtrim a_hi a_lo b_hi b_lo sense_ladder sense_b trim0 trim1 trim2 trim3 trim4 trim5 vref vdd vss trim_ladder

xamp pgate out_b tail vref nbias en_int vdd vss error_amp
xmirror pgate drain nbias pref en_int enb_int vdd vss bias_mirror
xstartup vref pgate out_b kick en_int vdd vss startup

xpgood vref pref nbias kick en_int pgood vdd vss pgood

cwire_vref vref vss 45f
cwire_pgate pgate vss 15f
cwire_en en_int vss 40f
cwire_enb enb_int vss 40f
cwire_sense_a sense_core vss 8f
cwire_sense_b sense_b vss 8f
cwire_nbias nbias vss 20f
cwire_pref pref vss 15f
cwire_pgood pgood vss 30f
cwire_kick kick vss 20f
.ends ramflat_open
