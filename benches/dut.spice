* Ramflat with its next-stage load and pin drives
* Each deck defines vdd and the sources en_drive and trim0_drive .. trim5_drive.
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood ramflat

* next-stage loads
cload vref 0 10p
cpgood pgood 0 20f

* pin drives
* A 1 kOhm source impedance stands for the on-chip driver and routing of each CMOS input.
ren en_drive en 1k
rtrim0 trim0_drive trim0 1k
rtrim1 trim1_drive trim1 1k
rtrim2 trim2_drive trim2 1k
rtrim3 trim3_drive trim3 1k
rtrim4 trim4_drive trim4 1k
rtrim5 trim5_drive trim5 1k
