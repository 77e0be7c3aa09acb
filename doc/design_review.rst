Design review
=============

The plan was reviewed before design by working concrete cases through it at the
worst corner, and read a second time against the specification. Each finding
below gives its failing case, how bad it was, what the design does about it and
the test or run that covers it. No limit of the specification was eased.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - covering test or run
   * - DR1
     - At tt a VREF step moves tap B by 0.50 and tap A by 0.43 of the step, so
       the planned wiring gave positive feedback and VREF latched at a rail.
     - blocks the function rows
     - sense_b drives the pair device on the load mirror's diode side (out_b),
       sense_a the device on pgate.
     - loop bench at every corner (``phase_margin`` and its DC phase), function
       rows
   * - DR2
     - Curvature cancellation fixes R_A/R1 and puts the zero-slope point near
       1.16 to 1.19 V. Trimming the PTAT gain up to 1.200 V adds 35 to
       130 ppm/C.
     - blocks ``tc_typical``, ``tc_corners``
     - TC-free res_high_po scale R_g (VREF to vbg) and R_h (vbg to VSS), fitted
       together with the split.
     - trim bench at three corners (``tc_typical``, ``tc_corners``)
   * - DR3
     - 64 segments of R_A give 110 to 130 mV a code, and 1.5 mV needs 25 ohm of
       tap travel, less than one res_high_po head.
     - blocks ``trimmed_error``
     - voltage-domain trim: a 1.4 kohm section of each upper resistor shunted by
       a 64-unit string, tree on string A, string B read at its middle, one step
       law for the trim procedure and the model.
     - trim bench code sweep at three corners (``trim_monotonic``,
       ``trimmed_error``)
   * - DR4
     - At ss_cold the tap sits near 0.98 V on a 1.62 V supply, so regular-Vt
       transmission gates are 50 kohm to megohms, and a slower sense_a raises
       the loop gain up to six times.
     - blocks ``phase_margin``, ``startup_settle``
     - nfet_01v8_lvt and pfet_01v8_lvt gates, wells on VREF, an identical chain of
       six always-on gates in sense_b.
     - loop bench at every corner, and at ss_cold with TRIM 0, 32 and 63 outside
       CI
   * - DR5
     - At ss_cold pfet_01v8 loads put pgate near 0.44 V, so a narrow load or a
       high tap leaves the pair or the tail no V_DS.
     - risks PSRR, TC and trim at ss_cold
     - loads matched in kind to M_core, taps at most 0.92 V at -40 C.
     - loop bench prints the pair and tail V_DS at each corner
   * - DR6
     - A core stuck at zero current, or parked at the start-up trip, settles to
       itself and passes a start-up row measured against its own last sample.
     - risks the zero-current clause
     - start-up measured against the enabled operating point, with the run
       length or 100% when VREF ends outside 1.152 to 1.248 V; EN raised with
       VDD present in the function bench.
     - startup bench (``startup_settle``, ``startup_no_stall``), function bench,
       and the planted fault that removes the start-up pull-down, which
       ``startup_no_stall`` catches on the 10 us ramp
   * - DR7
     - A trip on V_BE alone sits at 0.83 V of VREF at ss_cold and 0.54 V at
       ff_hot, so PGOOD either never asserts at ss_cold or trips at 63% of VREF
       at ff_hot.
     - blocks ``pgood_on`` at ss_cold
     - reference leg: a pgate mirror copy into res_high_po over a spare pnp, trip
       near 90% of it with hysteresis.
     - function bench at code 32 and code 0 at every corner (``pgood_on``)
   * - DR8
     - With 300 um2 pair devices the offset is 0.33 mV, which after the gain of
       13 and a one-point trim leaves about 28 ppm/C on the worst of 30 seeds.
     - fails ``tc_mismatch`` (stretch)
     - pair at least 1000 um2 a side, loads at least 800 um2.
     - trim bench over 30 seeds (``tc_mismatch``)
   * - DR9
     - The pair's flicker noise with 300 um2 devices gives 35 to 46 uV rms at
       VREF from 0.1 to 10 Hz.
     - fails ``noise_0p1_10hz`` (stretch)
     - DR8's sizes; the kit's resistors carry no 1/f term, which the datasheet
       states.
     - noise bench (``noise_0p1_10hz``)
   * - DR10
     - At ss_cold the core loads VREF with about 56 kohm, so the loop gain is
       near 49 dB and PSRR at 1 kHz is only 20 log(f_u / 1 kHz).
     - risks ``psrr_1khz``, ``phase_margin``
     - unity gain 0.25 to 0.5 MHz at every corner, DC loop gain at least 45 dB,
       each sense path's RC at most 130 ns.
     - loop and psrr benches at every corner
   * - DR11
     - With EN low at ff_hot, eight short always-on gates leak about 30 nA each.
     - risks ``disabled_current``
     - every gate that stays powered is long-channel at minimum width or sits on
       an EN-switched rail.
     - supply bench with EN low at TRIM 0 and 63 at every corner
       (``disabled_current``)

Findings of the second reading
------------------------------

A second reading of the plan against the specification raised four more
cases. Each was run on the whole circuit at the corner named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR12
     - The two resistor materials come from different process steps, but the
       kit's corners move them together. With res_high_po at the top of its
       corner range and res_generic_nd at the bottom (or the reverse), VREF
       at code 32 lands 65 mV low or 91 mV high at tt and 27 C, outside the
       ±48 mV trim, and the trimmed TC is 84 to 111 ppm/C.
     - blocks trim on such a wafer
     - out of reach. The error follows the sheet ratio divided by the second
       material's TC difference, so a smaller share does not help. Three
       cores were tried (DR16); the rows stay printed as unmet and are listed
       in signoff/pending.
     - trim bench with ``sheet_skew`` at -1 and 1 (``sheet_skew_untrimmed``,
       ``sheet_skew_trimmed``, ``sheet_skew_tc``)
   * - DR13
     - On a slow VDD ramp the pref leg saturates at VDD while M_core holds
       VREF near VDD, so the level test passes with VREF far too low.
     - false PGOOD
     - pgood also needs about 0.2 V from the higher of pref and VREF to VDD,
       and about half the nominal current in its reference leg. The ramp
       runs then showed a third case, PGOOD high with no bias at all at
       ff_hot (see below).
     - ``pgood_early_ramp`` (startup bench, every ramp, every corner) and
       ``pgood_early_enable`` (function bench)
   * - DR14
     - With only 1 uA in R_h, R_g carries mostly core current and cannot lift
       the zero-slope voltage to 1.200 V without pulling vbg below the sense
       taps, which shrinks β and raises the offset gain.
     - blocks the TC and trim budgets
     - R_h carries 10 uA, and R_g, R_h and the split were fitted together
       (curvature fit note). vbg is 1.105 V and the taps 0.84 V at 27 C.
     - trim bench at three corners, loop bench
   * - DR15
     - The start-up rows run without mismatch. At ss_cold on a slow ramp an
       adverse amplifier offset could hold VREF at the start-up trip point,
       where the taps barely differ.
     - risks the zero-current clause
     - the start-up threshold is an nfet V_GS against a fixed current (0.81 V
       at ss_cold), above the VREF at which the amplifier has input. A 1 mV
       offset of either sign, about 3 sigma of the pair and loads, starts
       cleanly on a 1 ms ramp.
     - ``startup_with_offset`` (startup bench, 1 ms ramp, offset ±1 mV, every
       corner)

Findings of the third reading
-----------------------------

A third reading covered the proposal of res_iso_pw as the second material and
the built-in trim search. It was done by hand and from the kit's files, with no
SPICE. DR16 rests on a hand model of the cell, described below its table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR16
     - A second material with a larger TC difference shrinks the skew's gain
       error but moves the share that cancels the curvature. With res_high_po
       at 277 ohm/sq and res_iso_pw at 4850 ohm/sq at tt, the best share rises
       from 0.08 to 0.12 and a trim at 27 C leaves 62 ppm/C (43 ppm/C with the
       skew reversed), and res_iso_pw adds about 16 ppm/C at the locked corners.
     - blocks the sheet-skew rows, risks ``tc_corners``
     - the core keeps res_generic_nd. Two more attempts were run on the
       transistors, res_iso_pw at a share near 0.08 and res_generic_pd near
       0.40 (design notes, sheet skew). A second trim dimension from a replica
       reading would be needed and lies beyond the macro's interface.
     - trim bench with ``sheet_skew`` at -1 and 1 at tt for each attempt,
       and at the three locked corners
   * - DR17
     - A successive-approximation search keeps the last code below REFIN, not
       the nearest. At tt with +0.6 mV of comparator offset and 1.5 mV steps
       it ends 2.05 mV low, and with no offset a part 1.45 mV below a code
       still returns the lower one.
     - blocks ``search_trimmed_error``
     - rule: a last decision against a half-step offset rounds to the nearer
       code, and the logic bench accepts each code only inside the window that
       the comparator offset allows. trim_search makes a seventh decision with
       half a step (about 0.73 mV) added to VREF in the comparator.
     - logic bench over the model parts of three corners with offsets of
       -0.6 to +0.6 mV (``logic_bench``), search bench at every corner
       (``search_trimmed_error``)
   * - DR18
     - The search logic is reset only while its rail is off. If reset,
       header and isolation all move on the edge of SEARCH, the virtual rail
       comes up after reset has gone and the flops start anywhere, for example
       DONE high with code 22 at once.
     - blocks ``search_trimmed_error`` on silicon, and Icarus and d_cosim do
       not show it
     - reset comes from search_gate and is released on the second falling CLK
       edge after SEARCH, EN, PGOOD and the rail are all up; CODE, DONE and
       half stay isolated until then.
     - logic bench with every flop forced to x and to random states in reset
       (``logic_reset``), search bench with SEARCH raised before EN
       (``search_before_enable``)
   * - DR19
     - The search can start before VREF has settled. With SEARCH high before
       EN, the first CLK edge comes within 10 us while VREF is still starting,
       the MSB decision is kept and the result is 10 mV high.
     - blocks ``search_trimmed_error``
     - reset is released only after PGOOD has been high for one CLK period,
       and EN low clears it.
     - search bench with SEARCH before EN (``search_before_enable``) and a
       5 us EN pulse during a search (``search_enable_pulse``)
   * - DR20
     - The phase-margin budget did not close. The schematic gave 57.4 degrees
       at ff_hot against a 58 degree budget, which left 2.4 degrees for the
       tap and pgate capacitance that the drawn core adds.
     - risks ``phase_margin`` after extraction
     - at least 60 degrees on the schematic and 57 extracted. An 18 kohm lag
       in series with sense A and a 45 kohm compensation resistor give 60.8,
       61.5 and 60.7 degrees at tt, ss_cold and ff_hot on the schematic.
     - loop bench at three corners with bgr_core extracted (``phase_margin``,
       ``phase_margin_inner``)

The hand model of DR16 takes V_BE from the kit's pnp law (XTI 5, EG 1.125),
R_A/R1 from each material's TC1 and TC2, fits the share for the least box TC,
and trims by adding resistance in one material. Its figures are box TCs after a
one-point trim at 27 C, from -40 to 125 C.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - second material, trim section
     - sheets
     - result (model, hand)
   * - res_generic_nd, trim in poly
     - opposite kit limits
     - 81 and 60 ppm/C after trim, untrimmed +109 and -78 mV
   * - res_generic_nd, trim in nd
     - both high or both low
     - 4.6 ppm/C
   * - res_iso_pw at 0.08
     - opposite kit limits
     - best share moves to 0.12, 62 and 43 ppm/C after trim, untrimmed within
       ±25 mV, 16 ppm/C more at the locked corners
   * - either, trim in the second material
     - opposite kit limits
     - 3 to 12 ppm/C, but 14 to 54 ppm/C when V_BE is ±18 mV off, because the
       trim then corrects a V_BE error with a TC-carrying resistor

The same reading found these to close: the untrimmed error at opposite limits
with res_iso_pw (within ±25 mV), the disabled and supply current with the
search blocks added, the core area with the deep n-well rules, and CI time.

Findings of the fourth reading
------------------------------

The fourth reading covered the drawing of the eight other leaf blocks and the
sign-off that follows from it. DR23 (the drawn top's LVS) and DR25 (the noise
floor) belong to the top and to the noise work and are not covered here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix or reason
     - covering test or run
   * - DR21
     - fault_startup and fault_model patched the schematics alone. Once their
       blocks are drawn, the whole circuit simulates the extraction, so the
       patched copy either fails LVS or runs the unchanged layout, and the
       planted faults are no longer caught.
     - faults of ramflat.toml stop catching
     - each fault patches the block's script and its schematic together and
       is rebuilt by ``make layout`` (the same tree-select swap in the ladder's
       drawing, the start-up pull-down and its limit left out of both).
     - faults check of ramflat.toml, each fault's row failing on the
       extracted netlist of the patched copy
   * - DR22
     - The Makefile stopped at the first configuration that failed, so one
       failure hid every configuration after it.
     - hides failures in CI
     - ``make signoff`` runs every configuration, prints every log and fails
       at the end if any failed. ramflat_macro.limits.toml is copied with the
       lock and gets its configuration once the top is drawn.
     - ``make signoff`` in ``.ci/run``, ``signoff lock``
   * - DR24
     - With every block drawn, the whole circuit and nine block
       configurations run one after the other take longer than the 30 minute
       CI budget.
     - CI budget
     - the block configurations run beside the whole circuit, one ngspice
       process each and the two search blocks first, under one limit of eight
       processes. The trim and model benches drop the extracted capacitors
       from their DC decks, which halves the code sweep.
     - timed ``.ci/run`` on a clean clone: 2,067 s at commit 1b7eb60 (2,039 s
       the whole circuit), then 1,187 s at commit 19937c1 (1,168 s the whole
       circuit), with the transient decks on KLU and the search bench ending
       after its last DONE (design notes), and 801 s at commit c52d66c (782 s
       the whole circuit) with the same circuits and benches
   * - DR26
     - trim_comparator could not fit 4,000 um2. The pair alone is 2,016 um2
       of gate.
     - block budget
     - budget 6,000 um2. The first drawing took 10,729 um2 and a compacted
       one 8,492 um2. The third keeps every sensitive size and fits at
       5,985 um2, with the pair in 6-finger units, the tails and sinks at
       L = 2 instead of 4 at the same W/L, and the loads beside the ring.
     - trim_comparator.area_um2 in signoff/trim_comparator.toml
   * - DR27
     - ``xcc vref comp`` put Cc's bottom plate on comp, which pulls the Rz
       pole down and costs the local loop up to a degree.
     - risks ``phase_margin_inner`` after extraction
     - ``xcc comp vref``, so the top plate is on comp and the bottom plate's
       parasitic sits on VREF, where the 10 pF load hides it.
     - loop bench with error_amp extracted (signoff/error_amp.toml):
       phase_margin_inner 58.8 degrees at ss_cold

Faults found in design
----------------------

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - fault
     - fix
     - covering test or run
   * - The planned trim_ladder ports had no bottom node for the fixed
       sections, so the upper resistor could not continue below them.
     - The ladder sits between a_hi and a_lo (b_hi and b_lo) of the core's
       upper resistors.
     - function and trim benches
   * - A bare pgate pull-down let VREF overshoot to VDD.
     - startup ties pgate to out_b while it kicks, so it has an out_b port.
     - startup bench
   * - The loop probe at the core's input left the Miller loop unchecked.
     - A second probe at M_core's drain.
     - ``phase_margin_inner`` (loop bench)
   * - PGOOD rose at VDD near 0.55 V with VREF at 0 V on a 1 ms ramp at
       ff_hot, because leakage makes starved comparators read as a pass.
     - The start-up kick node, which needs no bias, clears the good node.
       pgood has a kick port.
     - ``pgood_early_ramp`` at ff_hot
   * - The trim step follows the nd/poly sheet ratio, so a fixed 1.5 mV law
       missed by 3.66 mV at ff_hot.
     - The step law scales with the error of the code-32 reading.
     - ``trimmed_error`` at three corners
   * - PSRR at 1 kHz read 44.97 dB at ss, passives high, 125 C, code 63:
       the loop crossed at 141 kHz.
     - Cc 1.65 pF, made stable by 0.5 pF from VREF to sense_b.
     - ``psrr_1khz_slow_hot``, 30 samples
   * - PGOOD's early-rise figure held only at the locked corners, the crossings
       count came from a core-only extraction, and model/parts.svh predated the
       drawn amplifier.
     - Conditions named; parts regenerated.
     - startup bench at ff, 1.62 V, -40 C; ``make model-parts``
