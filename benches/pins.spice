* Ramflat next-stage loads and pin drives, with the search idle
* Each deck defines vdd and the sources en_drive and trim0_drive .. trim5_drive.
.include loads.spice

* search idle: SEARCH and CLK low, REFIN held at 1.200 V
vsearch search_drive 0 dc 0
vclk clk_drive 0 dc 0
vrefin refin_drive 0 dc 1.2

* The logic stays unpowered while SEARCH is low, so it enters as its pins and rail alone.
.include trim_search_idle.spice
