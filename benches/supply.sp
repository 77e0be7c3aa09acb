* Ramflat supply current: enabled from a transient, disabled at TRIM 0 and 63 with SEARCH low and high
.include ../cells/ramflat.spice
.include dut.spice
.csparam supply_level={vdd}

* enabled at code 32 with EN tied to the rising supply
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 10u {vdd})
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrim5 trim5_drive 0 pwl(0 0 10u {vdd})

* KLU: run by hand with the extracted blocks, the search deck at ss_cold took 58 s against
* 96 s (7 s of factoring against 26 s) and the function deck at ff_hot 56 s against 92 s,
* each with the same figures. The trim and noise decks keep the default solver.
.options klu
.tran 20n 200u 0 100n
.save v(vref) i(vdd)

.control
set num_threads=1
run
meas tran idd_avg avg i(vdd) from=150u to=200u
meas tran vref_enabled_v find v(vref) at=200u
let idd_ua = -idd_avg * 1e6
echo "idd_ua = $&idd_ua"

* disabled: every pin drive held by constant sources, EN low
alter @vdd[pwl] = [ 0 $&supply_level 1 $&supply_level ]
alter @ven[pwl] = [ 0 0 1 0 ]
alter @vtrim5[pwl] = [ 0 0 1 0 ]
op
let off_code0 = abs(i(vdd))
set off_code0 = "$&off_code0"
alter vtrim0 dc = $&supply_level
alter vtrim1 dc = $&supply_level
alter vtrim2 dc = $&supply_level
alter vtrim3 dc = $&supply_level
alter vtrim4 dc = $&supply_level
alter @vtrim5[pwl] = [ 0 $&supply_level 1 $&supply_level ]
op
let off_code63 = abs(i(vdd))
set off_code63 = "$&off_code63"

* disabled with SEARCH high, at TRIM 63 and then TRIM 0
alter vsearch dc = $&supply_level
op
let off_search63 = abs(i(vdd))
set off_search63 = "$&off_search63"
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
alter @vtrim5[pwl] = [ 0 0 1 0 ]
op
let off_search0 = abs(i(vdd))
let off_code0 = $off_code0
let off_code63 = $off_code63
let off_search63 = $off_search63
let idd_off_code0_na = off_code0 * 1e9
let idd_off_code63_na = off_code63 * 1e9
echo "idd_off_code0_na = $&idd_off_code0_na"
echo "idd_off_code63_na = $&idd_off_code63_na"
if off_search63 gt off_search0
  let idd_off_search_na = off_search63 * 1e9
else
  let idd_off_search_na = off_search0 * 1e9
end
echo "idd_off_search_na = $&idd_off_search_na"

* the largest of the four
let idd_off_na = idd_off_search_na
if idd_off_code0_na gt idd_off_na
  let idd_off_na = idd_off_code0_na
end
if idd_off_code63_na gt idd_off_na
  let idd_off_na = idd_off_code63_na
end
echo "idd_off_na = $&idd_off_na"
.endc
.end
