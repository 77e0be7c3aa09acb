* Ramflat with its next-stage load and pin drives
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood ramflat
.include pins.spice
