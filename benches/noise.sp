* Ramflat output noise at VREF from 0.1 to 10 Hz, from .noise
.include ../cells/ramflat.spice
.include dut.spice

vdd vdd 0 dc {vdd} ac 1
ven en_drive 0 dc {vdd}
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrim5 trim5_drive 0 dc {vdd}

.control
set num_threads=1
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
set vref_op = "$&vref_op_v"
noise v(vref) vdd dec 20 0.1 10 1
setplot noise2
let vn_total = onoise_total * 1e6
let vref_op_v = $vref_op

* A core at zero current is quiet, so an operating point away from regulation reads as a large figure.
if (vref_op_v gt 1.152) and (vref_op_v lt 1.248)
  let vn_uvrms = vn_total
else
  let vn_uvrms = 1e6
end
echo "vn_uvrms = $&vn_uvrms"
.endc
.end
