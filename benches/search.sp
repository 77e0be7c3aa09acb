* Ramflat built-in trim search on the whole circuit, with trim_search in Icarus
.include ../cells/ramflat.spice
.include trim_search_cosim.spice

* SEARCH rises after EN (0), or before it (1). EN falls for 5 us during the search (1) or not (0).
.param search_first=0
.param en_pulse=0
.csparam supply_level={vdd}
.csparam search_time={10u + 70u * (1 - search_first)}
.csparam search_first={search_first}
.csparam en_pulse={en_pulse}
* The run ends 35 us after the latest DONE of its case at any corner (search_us of .ci/run at
* 1b7eb60: 95 us after SEARCH at 80 us, 105 us after SEARCH at 10 us, 155 to 165 us with the
* pulse), so the last 10 us read a settled VREF and a held code: 210, 150 and 280 us.
.csparam stop_time={210u - 60u * search_first + 70u * en_pulse}

xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood search clk refin code0 code1 code2 code3 code4 code5 done ramflat
.include loads.spice

* VDD is up at 10 us and EN rises at 20 us. SEARCH rises at 80 us, or at 10 us ahead of EN.
* The pulse on EN, when asked, falls at 140 us in the middle of the search. TRIM stays
* at code 0, so VREF lands on the code found only if the ladder takes the search's code.
vdd vdd 0 pwl(0 0 10u {vdd})
ven en_drive 0 pwl(0 0 20u 0 20.01u {vdd} 140u {vdd} 140.01u {vdd * (1 - en_pulse)} 145u {vdd * (1 - en_pulse)} 145.01u {vdd})
vsearch search_drive 0 pwl(0 0 {10u + 70u * (1 - search_first)} 0 {10.01u + 70u * (1 - search_first)} {vdd})
vtrim0 trim0_drive 0 dc 0
vtrim1 trim1_drive 0 dc 0
vtrim2 trim2_drive 0 dc 0
vtrim3 trim3_drive 0 dc 0
vtrim4 trim4_drive 0 dc 0
vtrim5 trim5_drive 0 dc 0

* CLK at its 100 kHz limit with 10 ns edges, rising at 5 us and every 10 us after
vclk clk_drive 0 pulse(0 {vdd} 5u 10n 10n 4.99u 10u)
vrefin refin_drive 0 dc 1.2

* KLU: run by hand with the extracted blocks, the search deck at ss_cold took 58 s against
* 96 s (7 s of factoring against 26 s) and the function deck at ff_hot 56 s against 92 s,
* each with the same figures. The trim and noise decks keep the default solver.
.options klu
.save v(vdd) i(vdd) v(vref) v(pgood) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
set num_threads=1
* A 200 ns step limit gave the same codes, errors and currents as 50 ns at tt, in two thirds of the time.
tran 20n $&stop_time 0 200n
let threshold = 0.5 * supply_level

* the result, read over the last 10 us
let read_from = stop_time - 10u
meas tran vref_v avg v(vref) from=$&read_from to=$&stop_time
meas tran done_end_v min v(done) from=$&read_from to=$&stop_time
let code_found = 0
let weight = 1
foreach pin code0 code1 code2 code3 code4 code5
  let level = v($pin)[length(v($pin)) - 1]
  if level gt threshold
    let code_found = code_found + weight
  end
  let weight = weight * 2
end
echo "code_found = $&code_found"

* search time, from SEARCH rising to DONE rising
let done_high = v(done) gt threshold
let done_time = vecmin(time + (1 - done_high))
let search_us = (done_time - search_time) * 1e6

* A run with DONE low at the end gives a 1 V error, so it can never pass.
if done_end_v gt threshold
  let trimmed_error_mv = abs(vref_v - 1.2) * 1e3
else
  let trimmed_error_mv = 1000
  let search_us = stop_time * 1e6
end
echo "search_us = $&search_us"
echo "trimmed_error_mv = $&trimmed_error_mv"

* supply current added by the search, against the enabled level before it
meas tran idd_enabled avg i(vdd) from=60u to=75u
meas tran idd_search avg i(vdd) from=110u to=130u
if (search_first = 0) and (en_pulse = 0)
  let search_idd_ua = (idd_enabled - idd_search) * 1e6
  echo "search_idd_ua = $&search_idd_ua"
end
.endc
.end
