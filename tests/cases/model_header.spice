* model bench case: a header whose only device is a plain pnp in place of the kit's
.temp 27
.param vdd=1.8
.model plain_pnp pnp is=1e-17 bf=17 xti=5 eg=1.12
.subckt sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e
q1 c b e plain_pnp
.ends
