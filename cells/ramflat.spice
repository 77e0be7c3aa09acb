* Ramflat top: the leaf blocks wired as the macro
* The leaf cells come from their own files (cells/*.spice), included beside this one.

.subckt ramflat vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood search clk refin code0 code1 code2 code3 code4 code5 done

* enable
xenable en en_int enb_int vdd vss enable_buffer

* core, ladder and input pair; out_a is the stage-1 output, so it lands on pgate
xcore vref vbg a_hi a_lo b_hi b_lo sense_a sense_b pgate out_b tail vss bgr_core
xtrim a_hi a_lo b_hi b_lo sense_a sense_b ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 vref vdd vss trim_ladder

* amplifier, mirror and start-up
xamp pgate out_b tail vref nbias en_int vdd vss error_amp
xmirror pgate vref nbias pref en_int enb_int vdd vss bias_mirror
xstartup vref pgate out_b kick en_int vdd vss startup

* power-good
xpgood vref pref nbias kick en_int pgood vdd vss pgood

* built-in trim search
* trim_search is the hardened logic on its own rail, which search_gate switches. The
* benches define it: in Icarus through d_cosim for the search, and unpowered elsewhere.
xgate search en_int clk pgood trim0 trim1 trim2 trim3 trim4 trim5 found0 found1 found2 found3 found4 found5 found_half found_done search_rail rst_n logic_clk search_on search_off half code0 code1 code2 code3 code4 code5 done ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 vdd vss search_gate
xcomparator vref refin half below search_on search_off nbias vdd vss trim_comparator
xsearch logic_clk rst_n below found0 found1 found2 found3 found4 found5 found_half found_done search_rail vss trim_search

* estimated wire loads between blocks
* Every block is drawn, and its extraction carries its own wiring; these estimates are
* only for the wires between blocks, which stay estimates until the top is drawn.
* Lengths are from the planned floorplan: VREF crosses the macro to its pin (about 300 um
* of met3), the enables reach every block (about 400 um of met2), and the sense nets are
* kept short and equal (about 60 um each) so that the two sense paths stay matched.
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

* search wiring
* search_gate sits beside the ladder and the logic beside search_gate (about 50 um), the
* comparator about 100 um from both, and the search pins about 200 um away.
cwire_refin refin vss 30f
cwire_below below vss 15f
cwire_half half vss 15f
cwire_search_on search_on vss 15f
cwire_search_off search_off vss 15f
cwire_rst_n rst_n vss 8f
cwire_logic_clk logic_clk vss 8f
cwire_found0 found0 vss 8f
cwire_found1 found1 vss 8f
cwire_found2 found2 vss 8f
cwire_found3 found3 vss 8f
cwire_found4 found4 vss 8f
cwire_found5 found5 vss 8f
cwire_found_half found_half vss 8f
cwire_found_done found_done vss 8f
cwire_ladder0 ladder0 vss 15f
cwire_ladder1 ladder1 vss 15f
cwire_ladder2 ladder2 vss 15f
cwire_ladder3 ladder3 vss 15f
cwire_ladder4 ladder4 vss 15f
cwire_ladder5 ladder5 vss 15f
cwire_code0 code0 vss 30f
cwire_code1 code1 vss 30f
cwire_code2 code2 vss 30f
cwire_code3 code3 vss 30f
cwire_code4 code4 vss 30f
cwire_code5 code5 vss 30f
cwire_done done vss 30f
.ends ramflat
