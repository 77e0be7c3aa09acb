* Ramflat supply rejection, VDD to VREF, enabled at a given trim code
.include ../cells/ramflat.spice
.include dut.spice

* pin drives, code given by the row's code parameter
vdd vdd 0 dc {vdd} ac 1
ven en_drive 0 dc {vdd}
.include trim_code.spice

.control
set num_threads=1
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
set vref_op = "$&vref_op_v"
ac dec 20 0.1 10meg
let rejection = -db(v(vref))
meas ac rejection_dc find rejection at=0.1
meas ac rejection_1khz find rejection at=1k
* curve for the datasheet
wrdata psrr_curve.dat rejection

* An operating point away from regulation would show a large false rejection, so it reads as 0 dB.
let vref_op_v = $vref_op
if (vref_op_v gt 1.152) and (vref_op_v lt 1.248)
  let psrr_dc_db = rejection_dc
  let psrr_1khz_db = rejection_1khz
else
  let psrr_dc_db = 0
  let psrr_1khz_db = 0
end
echo "psrr_dc_db = $&psrr_dc_db"
echo "psrr_1khz_db = $&psrr_1khz_db"
.endc
.end
