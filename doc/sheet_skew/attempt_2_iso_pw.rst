Sheet-skew attempt 2: res_iso_pw at a share of 0.09
===================================================

res_iso_pw w = 12.87 um, l = 26.5 um in the upper leg with its deep n-well on
vbg, poly 253.32 and 93.45 um, R_g 2.89 um, trim sections all poly 8.30 um
(iso_pw.patch, sizes from fit.py). It runs on copies of the kit's res_iso_pw
and pw2dn junction without rs, because the kit's rs loses terminal current in
ngspice (design notes). Box TC at code 32 before trim is 1.31 ppm/C at tt
(2.63 ppm/C at a share of 0.08, where the fit was stopped after two of four
rounds). The fit was rerun with the trim procedure's box-TC arithmetic
(``make skew-attempts`` at commit 588b592, build/skew/iso_pw/fit.log): it
returns these sizes within 0.03 um, and 1.31 ppm/C.

Run: ``make skew-attempts`` (build/skew/iso_pw/trim, tt, schematic).

.. list-table::
   :header-rows: 1

   * - sheet skew
     - VREF at code 32 less 1.200 V
     - after trim
     - box TC after trim
   * - -1 (poly low, p-well high)
     - +24.4 mV
     - 0.25 mV
     - 58.7 ppm/C
   * - +1 (poly high, p-well low)
     - -18.0 mV
     - 0.33 mV
     - 43.9 ppm/C

Without skew it trims to 0.007, 0.12 and 0.75 mV and 1.60, 11.99 and
14.34 ppm/C at tt, ss_cold and ff_hot. The skew stays inside the trim, but the
p-well's ±27 % sheet spread moves the share that cancels the curvature, so
sheet_skew_tc is missed. The other benches were not run on this attempt. It
was not kept: it misses sheet_skew_tc, costs 12 to 14 ppm/C at the corners,
needs the kit device altered to simulate, and makes no thermal noise in the
kit's models.
