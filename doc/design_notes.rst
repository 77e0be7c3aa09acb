Design notes
============

These are the failures we met while designing the first circuit, each with its
cause and the fix that went in. Figures are schematic figures from ngspice
with the kit's continuous models unless a note says otherwise.

Core and trim
-------------

**res_xhigh_po cannot carry the split.** The kit's res_xhigh_po body is a
voltage-dependent expression, which ngspice turns into a behavioural source
that ignores TC1 and TC2 and makes no thermal noise. A split fitted to its TCs
could not be simulated. The split went to R_A and R_B in res_high_po and
res_generic_nd instead (see the curvature fit note).

**The diffusion resistors ignore tref.** ngspice warns that tref is an
unrecognized parameter on the kit's diffusion resistor models, so their TC is
taken about 27 C rather than the 30 C of the model card. The fit was made on
the transistors, so it includes this.

**Junction leakage of the nd at 125 C.** A wide res_generic_nd leaks about
20 nA a branch at 125 C into the substrate and lifts VREF at the hot end. The
nd is drawn 1 um wide to keep its area small.

**Stand-in bench needed a tight reltol.** While the core was fitted with an
ideal stand-in amplifier, its gain turned solver errors into 0.1 mV steps of
VREF across the temperature sweep. Those benches ran with reltol = 1e-6 and
dropped the first, unsettled point of each dc temp sweep. The benches of the
whole circuit do not need this.

**The kit's p-type resistors lose current in ngspice.** An earlier
res_generic_pd core lost about 10 uA of 25 uA between the resistor's ends. The
kit's pd2nw and pw2dn junction models carry rs = 900e-12, which ngspice divides
by the junction area, so more than 1e10 S lands on a resistor end near 1 V and
the terminal currents are lost to rounding. doc/sheet_skew/junction_check.sp,
which ``make skew-attempts`` runs first, shows it with 0.95 and 0.85 V on the ends and the well at 1.2 V: the kit's
res_generic_pd takes 0 uA in and gives 2.64 uA out, a copy without rs
5.10 uA both ways, and res_iso_pw 30.07 uA in and 26.90 uA out against
12.50 uA for the copy. res_generic_nd is not affected because its rs sits on
the substrate side at 0 V. The junctions carry picoamps, so the sheet-skew
attempts below use copies without rs, which the product cannot do.

**All-poly trim sections left slope at the corners.** At ss_cold and ff_hot
the nd/poly sheet ratio moves by 7 to 10 %, which moves VREF by about 0.31 V
for each unit of ratio change, and that error carries the nd TC. A PTAT step
cancels it at 27 C only, which left 16.6 and 14.3 ppm/C after trim. The fixed
part of each trim section is now three quarters nd, so the step carries the
same ratio, and the corners trim to 8.8 and 2.9 ppm/C.

**The step then moved with the corner.** With the nd in the trim section, the
step is 1.38 mV at ss_cold and 1.67 mV at ff_hot. The production trim used a
fixed 1.5 mV law and missed by 3.66 mV at ff_hot, where it had to move 19
codes. The reading at code 32 measures the same sheet ratio, so the step law
now grows by 0.41 % for each mV of error at that reading. ff_hot then trims
to 0.31 mV.

**Sheet skew is outside the trim range (out of reach).** With res_high_po at
one end of the kit's resistor corners and the second material at the other,
one trim reading at 27 C cannot tell the sheet-ratio error from a V_BE error.
Three cores were run through the trim bench at tt with the skew both ways, and
at the three locked corners without it, on the schematic (``make
skew-attempts``, run folders ``build/skew/*/trim``). The two new ones were refitted
for the least box TC at code 32 by doc/sheet_skew/fit.py and are kept as
patches beside it.

.. list-table::
   :header-rows: 1
   :widths: 28 24 16 16 16

   * - core
     - untrimmed (skew -1, +1)
     - trimmed
     - TC after trim
     - TC at tt, ss_cold, ff_hot
   * - res_generic_nd at 0.74 (product)
     - +90.6, -65.2 mV
     - 27.0, 30.1 mV
     - 85.5, 110.9 ppm/C
     - 2.62, 4.31, 2.35 ppm/C
   * - res_iso_pw at 0.09, well on vbg
     - +24.4, -18.0 mV
     - 0.25, 0.33 mV
     - 58.7, 43.9 ppm/C
     - 1.60, 11.99, 14.34 ppm/C
   * - res_generic_pd at 0.44
     - +79.1, -59.6 mV
     - 18.6, 21.9 mV
     - 71.0, 86.3 ppm/C
     - 1.19, 4.59, 6.62 ppm/C

res_generic_pd has too small a TC difference to poly, so it leaves the trim
range much as res_generic_nd does. res_iso_pw brings the skew inside the trim
and trims to 1.200 V, but its ±27 % sheet spread moves the share that cancels
the curvature, which leaves 44 to 59 ppm/C, and it costs 12 to 14 ppm/C at
ss_cold and ff_hot. It also runs only on a copy of the kit device without
junction rs (above) and makes no thermal noise in these models. The product
keeps res_generic_nd, and the three sheet-skew rows stay unmet and pending
with these records. The attempts use shares of 0.09 and 0.44, the fits'
least-TC shares near the planned 0.08 and 0.40. Their box TC at code 32 is
1.31 and 1.01 ppm/C, against 2.63 and 1.97 ppm/C at 0.08 and 0.40 (the fit at
0.08 was stopped after two of its four rounds).

Amplifier, mirror and start-up
------------------------------

**A right-half-plane pole through the bias leg.** pgate drives the bias leg,
which sets nbias, which sets the tail, which moves pgate again. That loop sat
near unity gain, and the loop probe read a right-half-plane pole at DC. A
30 kOhm res_high_po in the source of the bias device halves the loop gain.

**Long devices outside the model bins.** A W = 0.42 L = 20 pfet fails the BSIM
parameter check at ss. The start-up load is four L = 10 pfets in series.

**Start-up threshold too low at ss_cold.** A sense inverter with a VREF-gated
pfet trips near 0.6 V at ss_cold, below the 0.72 V that the amplifier needs
there before the pnps give it any input. The load pfets now have their gates
on VSS, so the threshold is an nfet V_GS against a fixed current, 0.81 to
0.88 V over the corners.

**Overshoot to VDD after a bare pull-down.** pgate (2 pF) moves faster than
out_b (6 pF), so M_core turned on before the load mirror carried current and
VREF rode up to VDD. While start-up kicks, an nfet ties pgate to out_b, so
M_core runs as a mirror of the load diode and VREF arrives near its
operating current.

**The tie did not conduct at ff_hot.** Its source sits near 1.17 V there, and a
standard nfet with the kick node at VDD barely conducts. The tie is
nfet_01v8_lvt.

**One loop probe missed the Miller loop.** A probe at the core's input breaks
the core feedback and leaves the Miller loop around M_core closed. A second
probe at M_core's drain shows that loop (``pm_inner_deg``).

**Phase margin short of its budget.** The loop had 57.4 degrees at ff_hot on
the schematic, which left too little for the drawn core. The loop senses tap B
minus tap A, a small difference of two large signals, and the pair's gate
capacitance (about 3.8 pF a side) makes that difference lag by some 25 degrees
near crossover. About 18 kOhm of res_high_po in series with sense A, in place
of the 5.9 kOhm path equaliser, delays the A tap a little, which turns into
phase lead of the difference. With the compensation resistor lowered from 50
to 45 kOhm, the schematic gives 60.8, 61.5 and 60.7 degrees at tt, ss_cold and
ff_hot, and psrr_1khz at ss_cold is 49.2 dB (49.3 dB before).

**The lag costs start-up margin.** During start-up the A lag reads as VREF too
high at the moment the kick hands over, so VREF dips to about 1.0 V, and the
pref leg falls with the core current, so PGOOD's level test still passes. The
largest VREF error while PGOOD is high rose from 7.0 to 12.4 % on the
enable run and from 13.4 to 13.9 % on the 10 us ramp, against 15 %. A larger
lag (110 um of poly, about 27 kOhm, with 41 kOhm of compensation) gave 63
degrees but 17 to 18 % there, so it was dropped.

**Adding tail current or Miller capacitance did not help.** Either lowers the
first loop's crossover but moves the inner loop around M_core closer to its
own pole, and phase_margin_inner fell.

Layout of the core
------------------

**Arrays were moved by the wrong corner.** The kit's generators draw a device
array about its own origin, so placing it by its bounding box left the pnp
array 16 um away from where the wiring expected it. LVS then put every emitter
on VSS. The script now places each array by the lower-left corner of its first
element.

**Slivers beside the dummy ties.** The dummies of the nd legs were first tied
at the narrow end of the head, which left local-interconnect slivers (li.1 and
li.3). They are tied on the wide part of the head.

**The heads change the ratio.** Every drawn res_high_po and res_generic_nd
unit carries a head of about 221 Ohm with no TC, so R_A/R1 keeps its TC only
if the heads are counted in the schematic too. The core's schematic is now
written in the drawn units: each leg is 5 + 2 poly units of 10.66 um and
12 + 5 nd units of 27.20 um, and R1 is two units of 34.45 um. Two heads in R1
against seven in each leg's poly keep R_A/R1 within 0.015 % of the fitted
ratio, where three R1 units would have left about 6 ppm/C. The trimmed TC on
the schematic went from 3.00 to 2.62 ppm/C at tt.

**Probes by device name do not survive extraction.** The start-up bench set its
pair offset by altering the A fingers by name, and the loop bench probed inside
the core. Extraction renames devices and internal nodes, so both benches now
use an opened copy of the top (benches/ramflat_open.spice) with the offset as a
source between the ladder's sense_a and the core's pin, and the loop probes on
top-level nets.

**R_A and R_B alternated column by column.** The first drawing put the A and
B units in ABAB order, so each branch's centroid sat one unit pitch from the
other's and a linear sheet gradient along the row became a ratio error between
the branches. Both materials' rows are now in ABBA order over all of a leg's
units (upper and lower legs together), which leaves the centroids 1/7 pitch
apart in the poly row and 1/17 pitch in the nd row.

Layout of the other blocks
--------------------------

**Vias on a half grid step lost their cuts.** Columns placed at 2.5 nm offsets
(0.5125 um and the like) rounded to 0.255 um via1 boxes, for which Magic writes
no cut, so string nodes and select gates of the ladder floated in LVS. The
shared via procedures now snap the centre to the 5 nm grid first.

**The ladder's tree wells were tapped at one end only.** Each 210 um row of
tree pfets had its n-tap at the left end, which broke the latch-up spacing
(LU.3, nwell.4). An n-tap strip runs along each pfet row, which took the
ladder from 13,572 to 14,043 um2.

**Rz in twelve units lost the inner loop's margin.** Splitting the 195 um
nulling resistor into twelve units added eleven heads of about 255 Ohm, and the
Rz pole moved down: the local loop around M_core read 56.4, 55.7 and 59.2
degrees with error_amp extracted. The units are 14.6 um (43.4 kOhm in all) in
the schematic and the drawing, which gives 59.4, 58.8 and 61.9 degrees.

**Cc's top plate was open.** A via3 drawn as a bare 0.2 um cut gives Magic no
contact, so comp was left unconnected in LVS. The shared via3 is drawn with its
cut and borders. The comp via stack also sits 1.8 um from the plate, because
0.9 um broke the MIM's spacing to unrelated metal3.

**Per-unit rails were 0.1 um apart.** hwire extends a wire by half its width
past its end points, so rails drawn unit by unit in error_amp ended too close
(m1 spacing) and some pfets reached vdd only through the well. Each row has one
continuous rail.

**Stale subcells in search_gate.** The script saved its gate subcells as .mag
files in the working folder, and the next build loaded those and painted over
them, which gave W = 0.43 um pfets in LVS. The subcells now stay in memory.

**The comparator pair was too far from its taps.** The middle of the 42 um
fingers was more than 15 um from a tap (LU.2). Tap columns between the pair's
units, joined to the guard ring, fix it.

**The comparator's folded loads stopped the trim sweeps.** With
trim_comparator drawn, 76 of the 93 trim runs of the whole circuit stopped on a
singular matrix at nodes between the units of its second-stage loads, and some
with "out of range for ^" as those nodes ran off to 1e150 V. The comparator is
off during a trim, so the loads carry no current, and the kit's res_xhigh_po
body is a voltage-dependent expression that ngspice cannot always solve at zero
current (a 1 GOhm bleed to VDD made the same deck solve). Each second-stage load
is now one snake of eight fingers from the kit's generator, flattened into the
block, so the extraction holds one device a load as the schematic does. All
six trim runs at tt and ff_hot then finished (build/work/ramflat/trim3).

**Extraction doubled the trim run.** The code sweep of a trim run took 88 s on
the extracted circuit against 33 s on the schematic, measured on one deck at
ff_hot. The extracted coupling capacitors carry no current in a DC analysis, but
they widen the matrix, and without them the sweep took 48 s. The trim and model
benches give ngspice the extracted netlist without its capacitors. A mismatch
sample also leaves out the 64-code sweep, which trim_monotonic judges at the
nominal run of every corner, because the sweep is four fifths of a run and 90 of
the 95 trim runs are samples.

**The search bench's 50 ns step limit cost time and nothing else.** At 200 ns the
search bench gave the same code, error and currents at tt, in two thirds of the
time. The function bench keeps 50 ns, because at 200 ns its early-PGOOD figure
moved from 6.7 % to 5.6 % at tt.

**trim_comparator did not fit its budget.** It was drawn at 10,729 um2, then
compacted to 8,492 um2 against 6,000 um2. The pair is now six 28 um fingers a
unit instead of four of 42 um, so its row is 28.6 um high, and the tails and
sinks are L = 2 at half the width of the L = 4 devices, with the same W/L and
currents. Their mismatch moves the stage currents, not the offset. Everything
else sits in the pair's guard ring, and the loads stand beside it at its
height, which gives 5,985 um2.

**CI no longer fits 30 minutes.** With every block extracted, the whole circuit
took 3,389 s on five ngspice processes (.ci/run at commit 3786c42), beside the
nine block configurations on three, which were done after about 17 minutes.
The start-up bench's step limit now follows the ramp and the whole circuit has
six processes, and .ci/run at commit 1b7eb60 took 2,067 s, 2,039 s of it the
whole circuit. The trim runs, the search runs and the faults, which rerun their
rows at the end, are most of it, and the trim deck lost KLU, which made its runs
about a third slower. The remaining 4.5 minutes over the budget were still open.
A timed run of signoff/ramflat.toml alone on six processes (1,537 s: 1,212 s of
rows, 315 s of faults) gave each run's time from its folder: the search runs
took 1,903 s of process time, the trim runs 2,841 s, the start-up runs 998 s and
the function runs 383 s, and the three faults each had two processes, so the
start-up fault's nine runs took 289 s at the end. Parallel runs gain little
here: one temperature sweep took 10.5 s alone, 13.2 s each with six at once and
16.2 s each with eight. So the fix is less work. The transient decks (function,
supply, start-up, search) run on KLU, which factors the extracted blocks' wide
matrix in about a quarter of the time: by hand, the search deck at ss_cold took
58 s against 96 s and the function deck at ff_hot 56 s against 92 s, and
through signoff sim the start-up runs at ss_cold and ff_hot and the search runs
at ff_hot gave the same figures to six digits, the disabled current within
0.4 pA. The search bench now ends 35 us after the latest DONE of its case
instead of at 300 us. The trim deck keeps the default solver, because under KLU
its temperature sweep stopped on 6 of 90 seeds with a singular matrix at a Q2
emitter. .ci/run at commit 19937c1 took 1,187 s on a clean clone, 1,168 s of it
the whole circuit (992 s of rows, 176 s of faults). Every figure of the
README's tables reads as at 1b7eb60 to the digits shown, except PGOOD with EN
low at tt: -1.0e-7 of VDD instead of 6.4e-9. A second clean-clone run at
commit c52d66c, whose circuits and benches are those of 19937c1, took 801 s
(782 s the whole circuit: 616 s of rows, 165 s of faults) with the same
figures to the digits shown; the cause of the spread between the two runs was
not measured.

**The DC decks spend about 300 Newton iterations on every point.** A
temperature or code sweep of the whole circuit converges on each point only
after 200 to 300 iterations, and several temperatures need gmin stepping, so a
mismatch trim run (two operating points and a 16-point temperature sweep)
takes 10 to 27 s and a code sweep about 300 iterations a code. Steps of 0.1 C
need as many iterations as steps of 11 C, and the transient of the same netlist
takes 2.3 iterations a step, so it is no step-size or floating-node effect:
rshunt of 1e12 to 1e7 ohm, vntol, abstol, pivrel and bypass changed nothing.
Removing blocks from a copy of the deck one at a time narrowed it to the
start-up cell's pgate pull-down: with that one nfet out, a 0.1 C sweep point
takes about 40 iterations and the code sweep 2,596 iterations instead of
20,090; with its drain on a fixed source instead of pgate, about 40 too. The
device itself is smooth (0.1 nA, its current and conductance have no kink over
1.0 to 1.3 V on pgate). The circuit is unchanged, and the cause within the loop
at pgate is still open.

**The sheet-skew fit had not followed the top.** doc/sheet_skew/fit.py listed
the cells of the top from before the search blocks, so ngspice refused its
netlist ("too few nodes" on search_gate's instance). It includes
trim_comparator and search_gate, and it takes its box TC from the trim
procedure's arithmetic, so both compute the TC one way.

Power-good and enable
---------------------

**PGOOD high with a saturated reference leg.** On a slow VDD ramp the pref leg
saturates at VDD while M_core holds VREF near VDD, so both sag together and
VREF passes 90 % of pref while it is far too low. A headroom comparator now
also requires about 0.2 V between the higher of pref and VREF and VDD.

**PGOOD high with a starved mirror.** At low VDD the mirror starves, and pref
and VREF sag together past the level and headroom tests. A third comparator
checks the drop over the lower four units of the reference string against a
16:1 pair, so PGOOD needs about half the nominal leg current.

**PGOOD high with no bias at ff_hot.** On a 1 ms ramp at ff_hot PGOOD rose at
VDD near 0.55 V with VREF at 0 V. Each comparator steers a two-unit tail
against a one-unit load, which makes a starved tail read as a failed test
while the loads still carry current. With no bias at all the loads are off
too, and leakage at 125 C pulls the comparator outputs low, which reads as a
pass. The start-up kick node needs no bias and stays high until VREF passes
the start-up threshold, so a pull-down on it now clears the good node. The
largest VREF error while PGOOD is high on that ramp fell from 100 % to 0.07 %.

Crossings
---------

The first crossings run (``make crossings`` at commit 1bd14bf, bgr_core
extracted) found two failures of the circuit besides the sheet-skew rows.

**PGOOD high with VREF at 0 V when slow and hot.** With slow pfets at 125 C and
1.62 V (ss and fs), on a 1 ms ramp, the start-up load of four standard pfets
could not lift kick while VDD was between 0.55 and 0.7 V, so kick stayed at
0.1 to 0.25 V. The starved pgood comparators leaked low and PGOOD rose with
VREF at 0 V (99.9 % against 15 %). The load is now eight pfet_01v8_lvt devices,
L = 10 each, in series, which gives 0.08 % at both crossings. Four lvt devices
were enough for PGOOD, but at ff_hot the lvt tie then leaked, which cut the DC
loop gain from 53.8 to 37.4 dB and moved VREF by 1 mV. ss_cold with its temperature raised to 125 C reproduces the case, and
it is kept as the row ``pgood_early_ramp_hot`` (0.11 % on the 1 ms ramp).

**Phase margin short with slow transistors and low passives.** At ss, 1.62 V,
-40 C with resistors and capacitors low, the unity gain rose to 0.34 MHz
(0.23 MHz at ss_cold) and the margin was 53.4 degrees. Cc went from 31 by 31
to 33 by 33 um (1.9 to 2.2 pF), which gives 57.2 degrees there and 63.7 to 64.5
at the three locked corners. The price is psrr_1khz at ss_cold, 49.2 to
48.2 dB, and a unity gain of 0.21 MHz at ss_cold, below the 0.25 MHz aimed for
in the plan. phase_margin_inner is lowest at ss_cold, 58.2 degrees.

The same run gave 13.8 ppm/C after trim at sf (7.7 at fs), against 2.4 to
4.3 ppm/C at tt, ss and ff. The limit there is the 25 ppm/C of tc_corners,
and the 12 ppm/C of tc_typical binds at tt only. The kit's sf corner sets the
nwell sheet multiplier to 0.42, and the pnp_05v5 model scales its forward
current gain (bf) with it, from 18.7 to 8.2. The resistors hold the emitter currents, so the
lower beta lowers the collector currents and V_BE. VREF at code 32 then reads
2.5 mV low with its slope unchanged, the trim takes code 34, and the
larger PTAT share tilts VREF by about 4 ppm/C a code. The trim bench's deck at
sf_1v62_cold (commit 89bcdaa, core extracted), swept over temperature with the
code held and the kit's parameters changed one group at a time, shows it
(box TC over -40 to 125 C in 15 C steps):

.. list-table::
   :header-rows: 1

   * - models at 1.62 V
     - VREF at code 32, 20 C
     - TC at code 32
     - TC at code 34
   * - tt
     - 1.20027 V
     - 2.8 ppm/C
     - 11.0 ppm/C
   * - sf
     - 1.19761 V
     - 3.1 ppm/C
     - 13.8 ppm/C
   * - tt with the sf multiplier only
     - 1.19782 V
     - 2.6 ppm/C
     - 13.2 ppm/C

The sf values of the nfet and pfet parameters alone move VREF at code 32 by
under 0.25 mV. At fs the multiplier is 1.9 and the shift goes the other way.
Base-current compensation in the core would remove the effect, but it needs a
new core and layout, so the case stays as it is, within tc_corners.

The trim bench also failed once at ff with 1.62 V and the sheets skewed (+1),
where its temperature sweep met a singular matrix at a pnp emitter with KLU.
The second run, at commit ce124ab, completed there. That run gives the table
in doc/crossings.rst: every row that the crossings miss is a sheet-skew row or
the TC at sf.

**Supply rejection short with slow transistors at 125 C.** With slow
transistors, high-sheet passives, 125 C, 1.98 V and code 63, PSRR at 1 kHz read
44.97 dB. Above the loop's dominant pole VREF follows VDD one for one, so the
rejection at 1 kHz is the regulation loop's gain there, and that loop crossed at
141 kHz. The input pair's gm/Id falls from 27.7 to 17.7 per volt between -40 and
125 C, while its tail, a copy of the core current, rises only 1.3 times. Cc could
not simply shrink, because the taps' lag behind the pair's gate capacitance
cost 22 degrees at the fastest crossover (ss, passives low, -40 C, 57.2 degrees).
A 0.5 pF MIM from VREF to sense_b in bgr_core puts a zero near that lag, so Cc
went from 2.2 to 1.65 pF and Rz from 43.7 to 37.6 kOhm. On the extracted blocks
(signoff sim at commit d28ecb7) the case reads 47.33 dB, 47.13 dB at the worst
of its 30 samples, and the two loops keep at least 62.8 and 59.1 degrees over
the locked corners and six crossings. A stronger bias degeneration, a larger
Rz, a shorter M_core and more tail current were tried on copies first, and none
cleared both the rejection and the margin at the fast corner. The case is kept
as the row ``psrr_1khz_slow_hot``. The faster loop raises the PGOOD error of
the 10 us ramp at ff, 1.62 V, -40 C from 15.6 to 18.1 % with low passives and
from 18.5 to 19.2 % with typical ones (no row holds there).

**The mismatch samples drew a new population.** The trim and model decks are DC
analyses, where a capacitor is open, so every figure without mismatch is
unchanged, but the lead MIM
sits among bgr_core's devices in the extraction and takes a mismatch draw of its
own, so with the same seeds every device after it draws differently. The worst
TC after trim over the 30 samples at tt moved from 22.4 to 29.8 ppm/C (stretch
row ``tc_mismatch``, .ci/run at 48ef5bf), and the untrimmed spread from -29.3 to
39.4 mV to -27.7 to 38.5 mV. Deleting the MIM from the DC netlist of that worst
sample, where it is an open circuit, moves the same seed from 29.8 to 27.6 ppm/C,
so the figures move with the draws alone.

Model and built-in search
-------------------------

**An ideal amplifier stalled the model's core bench.** The model bench first held
the core's taps equal with a high-gain controlled source, and ngspice settled in
the zero-current state. The bench now forces VREF and finds the tap balance in
two flat passes and a polynomial pass, so no ideal amplifier sits in the core.

**The production step law is not the model's.** The model fits its own step and
bow from the 64-code sweep of the ladder, because the straight 1.5 mV law of
the production trim is about 0.4 mV off at the end codes at tt. The fitted
shares of res_generic_nd also fold in the TC-free heads, so they read 0.83 to
0.87 rather than the drawn 0.74.

**The search comparator made VREF oscillate.** Its output stage kicked nbias,
which moved VREF by about 4 mV around the trip. The comparator now takes its
tail bias from a local diode leg.

**The comparator leaked with EN low.** It drew 31 nA when off. A footer and a
load cut-off bring it to 0.6 nA.

**REFIN reached VREF while the supply ramped.** A pfet park switch tied the
comparator's VREF input to REFIN while VDD was low, which pulled VREF with it, so
pgood_early_ramp read 17.8 % and pgood_early_ramp_hot 52 % at ss_cold. The park
switch is an nfet, and both rows are met again.

**Icarus runs one analysis per ngspice process.** A second analysis in the same
run stops d_cosim with "This VVP simulation has already run". Only the search
bench runs the logic in Icarus. Every other bench uses an unpowered view of
trim_search (benches/trim_search_idle.spice) with the same rail load, output
drivers and pin capacitance, as the logic is whenever SEARCH is low.
