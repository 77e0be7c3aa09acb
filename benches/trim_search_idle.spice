* trim_search unpowered, as it is whenever SEARCH is low
* ngspice runs an Icarus model for one analysis only, so decks with several analyses
* take this view. The logic would hold its reset, so its outputs are tied low.
.include trim_search_ports.spice

.subckt trim_search clk rst_n below code0 code1 code2 code3 code4 code5 half done vdd vss
xports vss vss vss vss vss vss vss vss clk rst_n below code0 code1 code2 code3 code4 code5 half done vdd vss trim_search_ports
.ends trim_search
