* Search power gate, reset release, isolation and trim selection for Ramflat

* Every gate here stays powered while the macro is disabled, so all devices are
* L=1 at minimum width, as in the enable buffer.

* inverter
.subckt search_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends search_inverter

* two-input NAND
.subckt search_nand a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends search_nand

* three-input NAND
.subckt search_nand3 a b c out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a mid_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb mid_a b mid_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnc mid_b c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends search_nand3

* two-input NOR
.subckt search_nor a b out vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends search_nor

* transmission gate, on while on is high
.subckt search_pass a b on off vdd vss
xn a on b vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp a off b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends search_pass

* Flip-flop that takes d on the falling edge of the clock, cleared while clear_n is low.
* The clear acts on both latches, so neither can hold a stale one whatever the clock does.
.subckt search_flop d clock_high clock_low clear_n clear q vdd vss
* master, open while the clock is high
xmaster_in d master clock_high clock_low vdd vss search_pass
xmaster_nand master clear_n master_b vdd vss search_nand
xmaster_inv master_b master_back vdd vss search_inverter
xmaster_hold master_back master clock_low clock_high vdd vss search_pass
* slave, open while the clock is low
xslave_in master_b slave clock_low clock_high vdd vss search_pass
xslave_nor slave clear q vdd vss search_nor
xslave_inv q slave_back vdd vss search_inverter
xslave_hold slave_back slave clock_high clock_low vdd vss search_pass
.ends search_flop

* isolation and selection of one trim bit
* out is the logic's bit while released and low otherwise. ladder is that bit while
* released, and the TRIM pin otherwise.
.subckt search_bit found trim released held out ladder vdd vss
xisolate found released found_b vdd vss search_nand
xout found_b out vdd vss search_inverter
xkeep trim held trim_b vdd vss search_nand
xselect found_b trim_b ladder vdd vss search_nand
.ends search_bit

.subckt search_gate search en clk pgood trim0 trim1 trim2 trim3 trim4 trim5 found0 found1 found2 found3 found4 found5 found_half found_done rail rst_n logic_clk on off half code0 code1 code2 code3 code4 code5 done ladder0 ladder1 ladder2 ladder3 ladder4 ladder5 vdd vss

* search enable
xsearch_nand search en off vdd vss search_nand
xsearch_on off on vdd vss search_inverter

* logic supply
* A long pfet at 4 um keeps its off leakage under a nanoampere at ff_hot, and drops
* a few millivolts at the logic's estimated 1 uA while on.
xheader rail off vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* rail sense
xrail_low rail rail_low vdd vss search_inverter
xrail_up rail_low rail_up vdd vss search_inverter

* ready: searching, PGOOD high and the rail up
xready_nand on pgood rail_up ready_b vdd vss search_nand3
xready ready_b ready vdd vss search_inverter

* clocks
xclock_low clk clock_low vdd vss search_inverter
xclock_high clock_low clock_high vdd vss search_inverter

* reset release
* The first falling CLK edge after ready sets the first flop and the next one releases
* rst_n, so PGOOD and the rail have held for one full period. The logic acts on rising
* edges, so the release comes half a period clear of them.
xwait vdd clock_high clock_low ready ready_b waited vdd vss search_flop
xrelease waited clock_high clock_low ready ready_b rst_n vdd vss search_flop
xheld rst_n held vdd vss search_inverter

* logic clock, stopped while the search is off so CLK never drives an unpowered input
xlogic_clk_nand clk on logic_clk_b vdd vss search_nand
xlogic_clk logic_clk_b logic_clk vdd vss search_inverter

* isolation and trim selection
xbit0 found0 trim0 rst_n held code0 ladder0 vdd vss search_bit
xbit1 found1 trim1 rst_n held code1 ladder1 vdd vss search_bit
xbit2 found2 trim2 rst_n held code2 ladder2 vdd vss search_bit
xbit3 found3 trim3 rst_n held code3 ladder3 vdd vss search_bit
xbit4 found4 trim4 rst_n held code4 ladder4 vdd vss search_bit
xbit5 found5 trim5 rst_n held code5 ladder5 vdd vss search_bit
xhalf_nand found_half rst_n half_b vdd vss search_nand
xhalf half_b half vdd vss search_inverter
xdone_nand found_done rst_n done_b vdd vss search_nand
xdone done_b done vdd vss search_inverter

.ends search_gate
