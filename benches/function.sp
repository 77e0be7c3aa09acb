* Ramflat function: EN raised with VDD present, code 32 then code 0, then EN low
.include ../cells/ramflat.spice
.include dut.spice

* VDD is up before EN rises at 30 us. TRIM goes from code 32 to code 0 at 160 us and EN falls at 270 us.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 30u 0 30.1u {vdd} 270u {vdd} 270.1u 0)
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrim5 trim5_drive 0 pwl(0 0 10u {vdd} 160u {vdd} 160.1u 0)

* KLU: run by hand with the extracted blocks, the search deck at ss_cold took 58 s against
* 96 s (7 s of factoring against 26 s) and the function deck at ff_hot 56 s against 92 s,
* each with the same figures. The trim and noise decks keep the default solver.
.options klu
.tran 20n 300u 0 50n
.save v(vdd) v(vref) v(pgood)

.control
set num_threads=1
run
meas tran supply_v find v(vdd) at=150u
meas tran vref_v find v(vref) at=150u
meas tran pgood_code32_v find v(pgood) at=150u
meas tran vref_code0_v find v(vref) at=260u
meas tran pgood_code0_v find v(pgood) at=260u
meas tran pgood_disabled_v find v(pgood) at=300u

* lower of the two enabled levels
if pgood_code32_v lt pgood_code0_v
  let pgood_low = pgood_code32_v
else
  let pgood_low = pgood_code0_v
end
let pgood_on = pgood_low / supply_v
let pgood_off = pgood_disabled_v / supply_v
echo "pgood_on = $&pgood_on"
echo "pgood_off = $&pgood_off"

* largest VREF error while PGOOD reads high, from EN rising to the code change
let pgood_high = v(pgood) gt (0.5 * v(vdd))
let window = (time gt 30u) and (time lt 160u)
let error_pct = pgood_high * window * abs(v(vref) - vref_v) / vref_v * 100
let pgood_vref_error_pct = vecmax(error_pct)
echo "pgood_vref_error_pct = $&pgood_vref_error_pct"
.endc
.end
