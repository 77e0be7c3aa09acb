Ramflat datasheet
=================

Ramflat is a 1.200 V bandgap reference hard macro for SKY130 microcontrollers. It
serves as the reference of the ADC and of the core LDO. A Kuijk core with a 1:24
pnp_05v5 pair cancels the T ln T curvature of V_BE with the different temperature
coefficients of its two gain-resistor materials, so a part trimmed once at 27 C
stays within a few ppm/C from -40 to 125 C. A 6-bit ladder trims VREF in 1.5 mV
steps, a power-good flag tells the system when VREF is up, and a built-in search
finds the trim code against a tester reference with no ADC in the loop.

Every figure below is labelled with where it comes from: *extracted* is the whole
circuit in ngspice with the kit's continuous models and every block extracted from
its layout (capacitance only), with estimated wire loads between the blocks;
*schematic* is a figure from a run before the blocks were drawn, with only
bgr_core extracted; *model* is the real-number model. Each table names its run.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 16 10 18 56

   * - port
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V, 0 V
     - single supply; VSS also carries the substrate and the pnp collectors
   * - EN
     - in
     - CMOS
     - high enables the macro; low leaves leakage only
   * - TRIM[5:0]
     - in
     - CMOS, static
     - trim code; 32 is the middle and a larger code gives a higher VREF
   * - VREF
     - out
     - 1.200 V after trim
     - drives up to 10 pF with no DC load
   * - PGOOD
     - out
     - CMOS
     - high once VREF is up; low while EN is low
   * - SEARCH
     - in
     - CMOS
     - low: TRIM drives the ladder; high: the built-in search runs
   * - CLK
     - in
     - CMOS, at most 100 kHz
     - search clock, one bit a period
   * - REFIN
     - in
     - analog, 1.200 V
     - tester reference during the search; a gate input only
   * - CODE[5:0], DONE
     - out
     - CMOS
     - code found by the search, valid while DONE is high; low outside a search

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - condition
     - minimum
     - typical
     - maximum
   * - VDD
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - load on VREF
     -
     - 10 pF
     - 10 pF, no DC load
   * - CLK during a search
     -
     -
     - 100 kHz

Electrical characteristics
--------------------------

The figures come from ``.ci/run`` on a clean clone at commit 48ef5bf (``signoff run
signoff/ramflat.toml``), with every block extracted from its layout, over tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
passives high) and ff_hot (ff, 1.98 V, 125 C, passives low). Minimum and maximum
are over the three corners, and typical is tt.

.. list-table::
   :header-rows: 1
   :widths: 28 22 9 12 9 8 12

   * - parameter
     - conditions
     - minimum
     - typical
     - maximum
     - unit
     - label
   * - VREF at code 32, untrimmed
     - 27 C at each corner
     - 1.1866
     - 1.2004
     - 1.2406
     - V
     - extracted
   * - VREF after production trim, error
     - 27 C, 30 seeds a corner
     - 
     - 0.70 (tt worst)
     - 1.23
     - mV
     - extracted
   * - VREF after built-in search, error
     - 27 C, CLK 100 kHz
     - 
     - 0.39
     - 0.46
     - mV
     - extracted, logic in Icarus
   * - untrimmed spread, mean ± 3 sigma
     - 27 C, 30 seeds
     - -27.7
     - -9.0 to 10.2 (tt)
     - 38.5
     - mV
     - extracted
   * - trim step
     - 27 C
     - 1.34
     - 1.45 to 1.52
     - 1.61
     - mV
     - extracted
   * - TC after trim, box method
     - -40 to 125 C
     - 
     - 2.6
     - 8.6
     - ppm/C
     - extracted
   * - TC after trim over 30 seeds
     - tt
     - 
     - 
     - 29.8
     - ppm/C
     - extracted
   * - PSRR at DC
     - code 32
     - 70.9
     - 80.7
     - 
     - dB
     - extracted
   * - PSRR at 1 kHz
     - code 32
     - 50.0
     - 51.2
     - 
     - dB
     - extracted
   * - PSRR at 1 kHz, slow and hot
     - code 63, ss with passives high, 125 C, 1.98 V, 30 seeds
     - 47.1
     - 
     - 
     - dB
     - extracted
   * - supply current, enabled
     - tt
     - 
     - 29.6
     - 
     - uA
     - extracted
   * - supply current added during a search
     - 27 C
     - 
     - 4.2
     - 4.7
     - uA
     - extracted
   * - supply current, EN low
     - TRIM 0 and 63, SEARCH low and high
     - 
     - 0.38
     - 6.6
     - nA
     - extracted
   * - loop phase margin
     - 10 pF load
     - 67.4
     - 67.9
     - 
     - deg
     - extracted
   * - start-up settling to 1 %
     - 10 us VDD ramp
     - 
     - 11.2
     - 13.1
     - us
     - extracted
   * - largest VREF error while PGOOD is high
     - 10 us to 1 ms ramps, tt, ss_cold and ff_hot
     - 
     - 
     - 10.1
     - %
     - extracted
   * - noise, 0.1 to 10 Hz
     - from .noise
     - 39.6
     - 43.0
     - 47.5
     - uV rms
     - extracted
   * - model against the transistors
     - -40 to 125 C, codes 0, 32, 63, parameters fitted in the same run, as in
       model/parts.svh (written at commit 8f89dbf)
     - 
     - 0.25
     - 0.30
     - mV
     - model

With fast transistors at 1.62 V and -40 C, PGOOD can rise on a 10 us VDD ramp
while VREF is still more than 15 % low: 18.1 % with low passives and 19.2 % with
typical ones (extracted, startup bench, signoff sim at commit d28ecb7).

Production trim
---------------

The tester reads VREF once at code 32 at 27 C and computes the code from the
designed step law. The step is 1.5 mV at typical, and it follows the error of that
reading by 0.41 % a mV, because the same sheet ratio sets both. The tester then
applies the code on TRIM[5:0] and checks VREF. The range is -47.6 to +46.0 mV at
typical, which covers the untrimmed spread at every corner. trim/procedure.py is
the procedure, and the trim bench runs it on the transistors.

Built-in trim search
--------------------

The search finds the code on the tester with one reference and a clock, with no
measurement of VREF. The sequence is:

1. VDD is up and EN is high. The tester forces 1.200 V on REFIN through its
   source impedance and starts CLK (at most 100 kHz).
2. SEARCH is raised. search_gate powers the comparator and the logic's rail, and
   holds the logic in reset until the rail is up and PGOOD has been high for one
   full CLK period. SEARCH may also be raised before EN; the search then waits.
3. The logic sets one bit a CLK period from the MSB. Each bit is kept if VREF is
   still below REFIN after a full period of settling.
4. A seventh decision adds half a step (about 0.73 mV) to VREF in the comparator,
   so the result is the code nearest REFIN rather than the last one below it.
5. DONE rises on the eighth edge after the reset is released, with the code on
   CODE[5:0]. The tester reads it and programs it into TRIM[5:0].
6. SEARCH low (or EN low) removes the logic's supply, returns the ladder to TRIM
   and clears CODE and DONE. A later search starts from reset.

A search takes about 95 us from SEARCH to DONE at 100 kHz. While it runs, the
comparator and the logic add about 4 to 4.5 uA. The hardened logic leaks 0.61 uW
at the slow corner and 1.13 uW at ff, 100 C, 1.95 V (the flow's power report,
``make flow``), and none while SEARCH is low because its rail is off.

.. list-table::
   :header-rows: 1

   * - corner, 27 C
     - code found
     - VREF error
   * - tt
     - 32
     - 0.39 mV
   * - ss_cold
     - 46
     - 0.46 mV
   * - ff_hot
     - 15
     - 0.06 mV

The same error holds with SEARCH raised before EN and with a 5 us low pulse on EN
during a search, which restarts it (search bench, same run).

The search bench runs without mismatch, so the comparator's own offset adds to the
figures above. By hand from the kit's matching coefficient (3.4 mV um a device) it
is about 0.17 mV sigma at the input: 0.15 mV from the input pair and 0.06 mV each
from the resistor loads and the second stage. A part therefore lands within half a
step plus that offset of REFIN, about 1.25 mV at three sigma. This estimate is not
a simulation.

Layout
------

Every analog block is drawn, each by its own Magic script from the kit's
device generators, and each is clean in DRC (KLayout and Magic) and matches its
schematic in LVS (netgen) in its own configuration (``signoff run
signoff/BLOCK.toml``). The core holds the 5 by 5 pnp_05v5 array in common
centroid with Q1 at its centre, the R_A and R_B legs in ABBA order with dummies,
R1, R_g and R_h in line with them, and the amplifier's input pair ABBA between
dummies, with a MIM from VREF to sense_b in a free corner. The drawn blocks take
49,130 um2 together; the table in the README gives each block's area against its
budget. The top that places them is not drawn yet.

.. image:: plots/layout_blocks.png
   :width: 600

Curves
------

Made by ``make plots`` (doc/plots/run.tcl, at commit 3ef236a) from the trim, psrr and
startup benches through signoff; each names its commit in its title. Extracted,
every block.

.. image:: plots/vref_temperature.png
   :width: 600

.. image:: plots/trim_law.png
   :width: 600

.. image:: plots/psrr_frequency.png
   :width: 600

.. image:: plots/startup.png
   :width: 600

What is not met
---------------

The two gain-resistor materials come from different process steps, but the
kit's resistor corners move them together. With res_high_po at one end of its
sheet range and res_generic_nd at the other, VREF at code 32 lies 65 mV low or
91 mV high at 27 C (schematic, trim bench at tt), outside the ±48 mV trim range.
Such a part trims to within 27 to 30 mV and keeps 85 to 111 ppm/C. Three resistor
choices were tried and none meets the sheet-skew rows, because a single trim
reading at 27 C cannot tell a sheet-ratio error from a V_BE error.

The 0.1 to 10 Hz noise is 43 uV rms at tt and 47.5 at ff_hot (extracted, from
.noise) against a stretch goal of 25 uV rms. Its breakdown by device group is not
given here yet. The kit's resistors carry no 1/f term, and ngspice has no noise in
transient, so the figure is an estimate.

At the sf crossing (1.62 V, both temperature ends) the TC after trim is
13.8 ppm/C, inside the 25 ppm/C for every corner but above the 12 ppm/C that
holds at typical. The kit's sf models give the pnp a lower current gain,
which puts VREF 2.5 mV low at code 32 with an unchanged slope. The trim
corrects it with code 34, and each code away from 32 tilts VREF by about
4 ppm/C (schematic with the core extracted, sweeps of the trim bench's deck
listed in the design notes, schematic with the core extracted).
