* Ramflat start-up from a VDD ramp with EN tied high, against the enabled operating point
.include ramflat_open.spice
.param ramp=10u
* input offset of the pair, as a threshold rise of its A side (0 in the specification's rows)
.param vos=0
.csparam supply_level={vdd}
.csparam ramp_time={ramp}

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood search clk refin code0 code1 code2 code3 code4 code5 done vref vref sense_ladder sense_core ramflat_open
* The offset sits between the ladder and the core's sense_a pin, so it holds for an extracted core too.
voffset sense_ladder sense_core dc {vos}
.include pins.spice

vdd vdd 0 pwl(0 0 {ramp} {vdd})
ven en_drive 0 pwl(0 0 {ramp} {vdd})
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrim5 trim5_drive 0 pwl(0 0 {ramp} {vdd})

* KLU: run by hand with the extracted blocks, the search deck at ss_cold took 58 s against
* 96 s (7 s of factoring against 26 s) and the function deck at ff_hot 56 s against 92 s,
* each with the same figures. The trim and noise decks keep the default solver.
.options klu
.save v(vdd) v(vref) v(pgood)

.control
set num_threads=1

* enabled operating point of the same circuit at the full supply
alter @vdd[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @ven[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @vtrim5[pwl] = [ 0 $&supply_level 1 $&supply_level ]
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
set vref_op = "$&vref_op_v"

* the ramp
alter @vdd[pwl] = [ 0 0 $&ramp_time $&supply_level ]
alter @ven[pwl] = [ 0 0 $&ramp_time $&supply_level ]
alter @vtrim5[pwl] = [ 0 0 $&ramp_time $&supply_level ]
let stop_time = ramp_time + 40u
* The step limit follows the ramp, with 50 ns at the least. On 1 ms ramps, 250 ns gave the final
* error of 50 ns, the settling time within 0.2 us and the PGOOD error within 3 % of its value.
let step_limit = ramp_time / 4000
if step_limit lt 50n
  let step_limit = 50n
end
tran 10n $&stop_time 0 $&step_limit
* curve for the datasheet
wrdata startup_curve.dat v(vdd) v(vref) v(pgood)
let vref_op_v = $vref_op
let stop_time = ramp_time + 40u
let vref_end = v(vref)[length(v(vref)) - 1]
let final_time = ramp_time + 20u
meas tran vref_final find v(vref) at=$&final_time

* settle: the last sample outside 1% of the operating point
let outside = abs(v(vref) - vref_op_v) gt (0.01 * vref_op_v)
let last_outside = vecmax(outside * time)
let final_error = abs(vref_final - vref_op_v) / vref_op_v * 100

* A run that ends outside the trim window, or an operating point outside it, fails in full.
let in_window = (vref_end gt 1.152) and (vref_end lt 1.248) and (vref_op_v gt 1.152) and (vref_op_v lt 1.248)
if in_window
  let settle_us = last_outside * 1e6
  let final_error_pct = final_error
else
  let settle_us = stop_time * 1e6
  let final_error_pct = 100
end
echo "settle_us = $&settle_us"
echo "final_error_pct = $&final_error_pct"

* largest VREF error while PGOOD reads high during the ramp
let pgood_high = (v(pgood) gt (0.5 * v(vdd))) and (v(vdd) gt 0.5)
let error_pct = pgood_high * abs(v(vref) - vref_op_v) / vref_op_v * 100
let pgood_vref_error_pct = vecmax(error_pct)
echo "pgood_vref_error_pct = $&pgood_vref_error_pct"
.endc
.end
