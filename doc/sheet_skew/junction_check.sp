* Current into and out of the kit's p-diffusion and p-well resistors, with and without junction rs
* Each resistor sits between 0.95 V and 0.85 V with its well on 1.2 V, so both junctions are reverse
* biased and the two end currents should agree to picoamps.
.include header.spice
.include study_devices.spice

vwell well 0 dc 1.2

* res_generic_pd, the kit's and the copy with no junction rs
vtop_pd top_pd 0 dc 0.95
vbot_pd bot_pd 0 dc 0.85
xpd top_pd bot_pd well sky130_fd_pr__res_generic_pd w=1 l=100
vtop_spd top_spd 0 dc 0.95
vbot_spd bot_spd 0 dc 0.85
xspd top_spd bot_spd well study_res_generic_pd w=1 l=100

* res_iso_pw
vtop_pw top_pw 0 dc 0.95
vbot_pw bot_pw 0 dc 0.85
xpw top_pw bot_pw well sky130_fd_pr__res_iso_pw w=12.87 l=26.5
vtop_spw top_spw 0 dc 0.95
vbot_spw bot_spw 0 dc 0.85
xspw top_spw bot_spw well study_res_iso_pw w=12.87 l=26.5

.control
set num_threads=1
set ngbehavior=hsa
op
foreach name pd spd pw spw
  let in_ua = -i(vtop_$name) * 1e6
  let out_ua = i(vbot_$name) * 1e6
  echo "$name: $&in_ua uA in, $&out_ua uA out"
end
.endc
.end
