* trim_search in Icarus through d_cosim, with its pins and rail
* The vvp file is built by make from the RTL and benches/trim_search_cosim.sv.
.include trim_search_ports.spice

.subckt trim_search clk rst_n below code0 code1 code2 code3 code4 code5 half done vdd vss
* One threshold at mid-supply, so a slow edge never passes through an unknown
* state, which Icarus would count as a second clock edge.
ainputs [clk rst_n below] [clk_logic rst_n_logic below_logic] trim_search_inputs
.model trim_search_inputs adc_bridge(in_low={vdd/2} in_high={vdd/2})
alogic [clk_logic rst_n_logic below_logic] [code5_logic code4_logic code3_logic code2_logic code1_logic code0_logic half_logic done_logic] trim_search_logic
.model trim_search_logic d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/trim_search_cosim.vvp"])
aoutputs [code0_logic code1_logic code2_logic code3_logic code4_logic code5_logic half_logic done_logic] [level0 level1 level2 level3 level4 level5 level6 level7] trim_search_outputs
.model trim_search_outputs dac_bridge(out_low=0 out_high={vdd})
xports level0 level1 level2 level3 level4 level5 level6 level7 clk rst_n below code0 code1 code2 code3 code4 code5 half done vdd vss trim_search_ports
.ends trim_search
