* divider with a known VREF of 1.2 V
vin in 0 dc 2.4
r1 in vref 1k
r2 vref 0 1k
.end
