Sheet-skew attempt 3: res_generic_pd at a share of 0.44
=======================================================

res_generic_pd w = 1 um, l = 143.17 um (upper) and 48.89 um (lower), poly
154.04 and 51.80 um, R_g 5.80 um, trim sections poly 4.07 um and pd 4.87 um,
n-wells on VREF (generic_pd.patch, sizes from fit.py). It runs on copies of the
kit's res_generic_pd and pd2nw junction without rs (design notes). Box TC at
code 32 before trim is 1.01 ppm/C at tt (1.97 ppm/C at a share of 0.40). The
fit was rerun with the trim procedure's box-TC arithmetic (``make
skew-attempts`` at commit 588b592, build/skew/generic_pd/fit.log): it returns
these sizes within 0.01 um, and 1.01 ppm/C before its last section step (1.06
ppm/C after it).

Run: ``make skew-attempts`` (build/skew/generic_pd/trim, tt, schematic).

.. list-table::
   :header-rows: 1

   * - sheet skew
     - VREF at code 32 less 1.200 V
     - after trim
     - box TC after trim
   * - -1 (poly low, pd high)
     - +79.1 mV
     - 18.6 mV
     - 71.0 ppm/C
   * - +1 (poly high, pd low)
     - -59.6 mV
     - 21.9 mV
     - 86.3 ppm/C

Without skew it trims to 0.015, 0.054 and 0.14 mV and 1.19, 4.59 and
6.62 ppm/C at tt, ss_cold and ff_hot. Its TC difference to poly is too small,
so the skew leaves the trim range much as res_generic_nd does. The other
benches were not run on this attempt.
