Curvature fit of the bandgap core
=================================

The core is a Kuijk cell with one pnp_05v5 (Q1) against 24 (Q2). The
amplifier holds tap A equal to tap B, so both branches carry the PTAT current
ΔV_BE/R1 and the top node becomes

    vbg = V_BE1 + (R_A/R1)·V_T·ln 24

A TC-free res_high_po divider lifts vbg to VREF, and R_g also carries the
core current, so

    VREF = G·vbg + 2·I·R_g,   G = 1 + R_g/R_h

Both R_g terms are ratios of the same material, so VREF only sees a
temperature dependence through V_BE and through R_A/R1. We give R_A/R1 a
temperature coefficient by building each leg of R_A and R_B from res_high_po
in series with res_generic_nd, and the share s of res_generic_nd is chosen so
that the T ln T curvature of V_BE cancels.

The specification names res_xhigh_po as the second material. In ngspice the
kit's res_xhigh_po body is a voltage-dependent expression that becomes a
behavioural source, which ignores TC1 and TC2 and makes no thermal noise, so
a split fitted to its TCs could not be simulated. res_generic_nd is used
instead.

Split fraction by hand
----------------------

With a collector current proportional to T, the kit's pnp (XTI = 5) gives

    V_BE(T) = V_G0 − (V_G0 − V_BE0)·T/T0 − (XTI − 1)·V_T·ln(T/T0)

The last term is about 4·V_T·ln(T/T0), and its second derivative is
−4k/(q·T0) = −1.15 µV/K² at 300 K.

The PTAT term is K(T)·V_T·ln 24 with K = (R_A/R1) + 2R_g/(G·R1). Only the first
part has a TC. With x = T − 30 C and the kit's values

============================  =========  =========
material                      TC1 (1/K)  TC2 (1/K²)
============================  =========  =========
res_high_po body              0.514e-3   1.22e-6
res_generic_nd                1.422e-3   0.657e-6
============================  =========  =========

the ratio of the two materials is 1 + Δα·x + Δβ·x² with
Δα = 0.908e-3/K and Δβ = TC2_nd − TC2_po − TC1_po·Δα = −1.03e-6/K².
The TC2 terms take back part of the TC1 difference. Writing r0 = R_A/R1, the
second derivative of the PTAT term at 27 C is

    2·(k/q)·ln 24·r0·s·(Δα + Δβ·(2x + T)) = 2·(k/q)·ln 24·r0·s·0.605e-3

Setting it equal to 4k/(q·T0) gives r0·s = 3.47. R1 is poly as well, so the
core current runs as T/f_po(T) rather than T, which adds about 8% to the
curvature and moves the product to r0·s ≈ 3.7.

Here r0 = 4.59 rather than the 6 or so of a plain Kuijk cell, because R_g carries both
branch currents and takes over part of the PTAT gain (2R_g/(G·R1) = 0.55). The
hand value is therefore s ≈ 0.81. The fit on transistors lands lower, at
s = 0.74, for two reasons: the res_high_po heads have no TC, which raises the
effective Δα of the split, and the junction leakage of the nd (about 20 nA a
branch at 125 C) lifts VREF at the hot end, which the fit trades against the
parabola. The nd is drawn 1 µm wide because this leakage grows with its area.

Fit procedure
-------------

For a given s, R_A is set for the smallest box TC at code 32, then R_g is
scaled so that VREF is 1.200 V at 27 C and R_h is set for 10 µA. The two steps
are repeated until R_g settles, and then s is scanned. The tap position (R_l
from tap to emitter) does not move VREF, because the taps sit at the same
point of both branches. It was set for a sense tap at 0.92 V at −40 C.

Fitting R_g and R_h together with R_A matters. The zero-slope voltage of the
cell is fixed by the curvature fit, so with G held constant VREF cannot be
moved to 1.200 V without also moving the slope. R_h carries 10 µA, about the
core current, so that R_g does not carry mostly PTAT current and vbg stays
above the taps.

Fitted values
-------------

=====================  ==========================================
item                   value
=====================  ==========================================
nd share s             0.74 in every leg, 0.75 in the trim section
R_A = R_B              75.5 kΩ (51.9 kΩ upper, 1.82 kΩ section,
                       21.8 kΩ lower)
R1                     16.45 kΩ
R_g                    4.71 kΩ
R_h                    110.5 kΩ (21 units of 5.26 kΩ)
R_g/R_h                0.0426 (G = 1.0426)
branch current         5.07 µA at 27 C
R_h current            10.0 µA at 27 C
vbg                    1.105 V at 27 C
sense taps             0.838 V at 27 C, 0.915 V at −40 C (ss_cold),
                       0.723 V at 125 C (ff_hot)
=====================  ==========================================

The scan over s, made on the schematic at tt with the same testbench as below
but with trim gates of an earlier size (which only changes the leakage at
125 C), gave the following box TC at code 32.

=====  ===========
s      box TC
=====  ===========
0.70   3.0 ppm/C
0.74   1.9 ppm/C
0.78   2.0 ppm/C
0.82   2.3 ppm/C
=====  ===========

Check on transistors
--------------------

All figures in this section are schematic figures from ngspice with the
kit's continuous models. The testbench contains bgr_core and trim_ladder as
they are in the cells directory. The amplifier and output device are replaced
by an ideal stand-in: a transresistance of 2 GΩ on the difference of the input
pair's drain currents (about 1e5 from tap to VREF), 100 Ω in series and 10 pF
on VREF, with the tail fed by an ideal 4 µA source. The stand-in therefore
includes the input pair's own offset but not the load mirror's. The stand-in
testbench was a design aid for the fit and is not kept in the repository. The
figures of the whole circuit, with the real amplifier, are those of the README. Temperature
runs from −40 to 125 C in 5 C steps, and the production trim is mimicked by a
64-code sweep at 27 C and the code nearest 1.200 V.

=========  ================  =============  =============  ==========
corner     VREF at code 32,  trimmed code   box TC,        box TC,
           27 C                             nearest code   exact trim
=========  ================  =============  =============  ==========
tt         1.2001 V          32             2.0 ppm/C      1.9 ppm/C
ss_cold    1.1812 V          46             2.8 ppm/C      3.8 ppm/C
ff_hot     1.2277 V          15             1.9 ppm/C      3.6 ppm/C
=========  ================  =============  =============  ==========

The exact-trim column interpolates between the two codes around 1.200 V and
shows the cell without the ±0.75 mV quantisation of a 1.5 mV step.

Note that ngspice must run these benches with reltol = 1e-6. At the default
tolerance the gain of the stand-in turns small solver errors into steps of
about 0.1 mV in VREF across the temperature sweep. The first point of a
``dc temp`` sweep is also not settled, so the sweeps start at −45 C and drop
that point.

Sheet-resistance skew
---------------------

The kit's resistor corners move res_high_po by +13.8% and −14.8% but
res_generic_nd only by ±10%, and the nd width also follows the active CD of
the transistor corner, so the nd/poly ratio changes by 7 to 10% at ss_cold and
ff_hot. A change of that ratio by δ moves VREF by about 0.31 V·δ, and the
error carries the nd TC, so a purely PTAT trim step would leave a slope after
trim. The fixed trim section is therefore three quarters res_generic_nd, which
gives the trim step the same ratio. With an all-poly section the testbench
above gave 16.6 ppm/C at ss_cold and 14.3 ppm/C at ff_hot after trim
(schematic).

At the kit's limits with the two materials skewed in opposite directions the
error lies outside the trim range of ±48 mV, so these cases cannot be trimmed
(schematic, same testbench at tt).

=============================  ======================  ====================
case                           VREF at code 32, 27 C   box TC at end code
=============================  ======================  ====================
res_high_po 370, nd 108 Ω/sq   −65.4 mV                106 ppm/C (code 63)
res_high_po 277, nd 132 Ω/sq   +90.5 mV                88 ppm/C (code 0)
=============================  ======================  ====================

The error scales with 1/Δα_eff of the second material and not with its share.
res_generic_pd has a Δα_eff 1.5 times larger, but its corners are wider
(±15.7%). Its body model card alone at a share of about 0.46 gave −60.2 mV and
+83.0 mV in the same two cases. The kit's res_generic_pd subcircuit itself
could not be used, because in this ngspice build its terminal currents do not
sum to zero (a 100 µm device at 1.19 V and 0.85 V lost 10 µA of 25 µA).

The skew cases are made by overriding the sheet parameters after the model
header. A plain ``.param`` does not override a kit parameter whose line
contains a GAUSS term, so the override is written in the same form, for
example ``.param sw_rdn = {108} + 0*GAUSS(0,1,1)``.
