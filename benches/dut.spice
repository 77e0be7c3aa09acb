* Ramflat with its next-stage loads and pin drives
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood search clk refin code0 code1 code2 code3 code4 code5 done ramflat
.include pins.spice
