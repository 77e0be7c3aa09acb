* Ramflat next-stage loads and the source impedance of every input pin
* Each deck defines vdd and the sources en_drive, trim0_drive .. trim5_drive,
* search_drive, clk_drive and refin_drive.

* next-stage loads
cload vref 0 10p
cpgood pgood 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cdone done 0 20f

* pin drives
* A 1 kOhm source impedance stands for the on-chip driver and routing of each CMOS input.
ren en_drive en 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k
rsearch search_drive search 1k
rclk clk_drive clk 1k
rrefin refin_drive refin 1k
