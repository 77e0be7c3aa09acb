* Ramflat loop gain by Tian's method, at the core's input and at the drain of M_core
.include ramflat_open.spice

* The main probe sits between the VREF net and the core's vref pin, so it breaks the core
* feedback alone and leaves the Miller loop closed. The inner probe sits at the drain of
* M_core, which every loop passes through, and shows the Miller loop around M_core.
xdut vdd 0 en trim0 trim1 trim2 trim3 trim4 trim5 vref pgood search clk refin code0 code1 code2 code3 code4 code5 done core_in drain sense_a sense_a ramflat_open

* probes, each a series voltage source and a shunt current source
vmain vref core_in dc 0 ac 0
imain 0 vref dc 0 ac 0
vinner drain vref dc 0 ac 0
iinner 0 drain dc 0 ac 0

* pin drives, code given by the row's code parameter
vdd vdd 0 dc {vdd}
ven en_drive 0 dc {vdd}
.include trim_code.spice
.include pins.spice

.control
set num_threads=1
op
let vref_op_v = v(vref)
echo "vref_op_v = $&vref_op_v"
let tail_vds_v = v(xdut.tail)
echo "tail_vds_v = $&tail_vds_v"
let pair_vds_a_v = v(xdut.pgate) - v(xdut.tail)
let pair_vds_b_v = v(xdut.out_b) - v(xdut.tail)
echo "pair_vds_a_v = $&pair_vds_a_v"
echo "pair_vds_b_v = $&pair_vds_b_v"

* main loop: voltage injection, then current injection
alter vmain acmag = 1
ac dec 40 1 100meg
let tv = -v(vref) / v(core_in)
alter vmain acmag = 0
alter imain acmag = 1
ac dec 40 1 100meg
let ti = (1 - i(vmain)) / i(vmain)
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac dc_gain_db find loop_db at=1
meas ac unity_hz when loop_db=0 fall=1
meas ac phase_at_unity find loop_deg when loop_db=0 fall=1
let unity_mhz = unity_hz / 1e6
let dc_phase_deg = loop_deg[0]

* Positive feedback at DC gives no margin at all.
if real(loop[0]) gt 0
  let pm_deg = 180 + phase_at_unity
else
  let pm_deg = -180
end
echo "unity_mhz = $&unity_mhz"
echo "dc_phase_deg = $&dc_phase_deg"
echo "pm_deg = $&pm_deg"

* inner loop at the drain of M_core
alter imain acmag = 0
alter vinner acmag = 1
ac dec 40 1 100meg
let tv = -v(drain) / v(vref)
alter vinner acmag = 0
alter iinner acmag = 1
ac dec 40 1 100meg
let ti = (1 - i(vinner)) / i(vinner)
let loop = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac inner_unity_hz when loop_db=0 fall=1
meas ac inner_phase_at_unity find loop_deg when loop_db=0 fall=1
if real(loop[0]) gt 0
  let pm_inner_deg = 180 + inner_phase_at_unity
else
  let pm_inner_deg = -180
end
echo "pm_inner_deg = $&pm_inner_deg"
.endc
.end
