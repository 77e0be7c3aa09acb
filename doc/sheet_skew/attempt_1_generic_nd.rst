Sheet-skew attempt 1: res_generic_nd at a share of 0.74
=======================================================

The product core. R_A and R_B are 5 + 2 res_high_po units of 10.66 um and
12 + 5 res_generic_nd units of 27.20 um a leg, R1 two poly units of 34.45 um,
and the trim sections three quarters nd.

Run: ``signoff run signoff/ramflat.toml`` (trim bench, tt, 27 C, bgr_core
extracted and the other blocks as schematics), and ``make skew-attempts``
(build/skew/product/trim, schematic) with the same figures.

.. list-table::
   :header-rows: 1

   * - sheet skew
     - VREF at code 32 less 1.200 V
     - after trim
     - box TC after trim
   * - -1 (poly low, nd high)
     - +90.6 mV
     - 27.0 mV
     - 85.5 ppm/C
   * - +1 (poly high, nd low)
     - -65.2 mV
     - 30.1 mV
     - 110.9 ppm/C

Without skew it trims to 2.62, 4.31 and 2.35 ppm/C at tt, ss_cold and ff_hot.
The skew moves VREF by the sheet ratio over the nd's TC difference to poly,
past the ±48 mV trim range, so the trim runs out and the slope stays.
