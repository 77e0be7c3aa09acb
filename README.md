# Ramflat

Ramflat is a curvature-corrected 1.200 V bandgap reference hard macro on SKY130,
the reference of a microcontroller's ADC and core LDO. A Kuijk core with a 1:24
pair of pnp_05v5 devices sets a PTAT current, its gain resistors are split between
res_high_po and res_generic_nd so that their temperature coefficients cancel the
T ln T curvature of V_BE, and a TC-free res_high_po divider lifts the zero-slope
voltage to 1.200 V. A two-stage Miller amplifier holds the core's taps equal, a
6-bit voltage-domain ladder trims VREF by ±48 mV in 1.5 mV steps, and a power-good
comparator flags VREF once it is up. A built-in search finds the trim code against a
tester's REFIN: a comparator, a power-gated successive-approximation logic block
hardened by the stock OpenROAD flow, and an always-powered gate that sequences it. A
real-number SystemVerilog model gives VREF from temperature, VDD and code. VDD is 1.62
to 1.98 V and VREF drives a 10 pF load.

Every block is drawn and extracted; the top that joins them is not drawn yet, so the
macro has no GDS or LEF of its own, and its sign-off (ramflat_macro) stands in
`signoff/pending`.

```
 VDD ─────┬──────────────┬──────────────────────┬─────────────────┐
          │         bias_mirror: M_core, bias leg, pref leg       │
 EN ── enable_buffer ── en, enb to every block                    │
          │              │ VREF      │ nbias        │ pref        │
 startup ─┼─ kick ──────►│ pgate ◄── error_amp ◄──  │             │
   ▲      │  (tie to     │           (loads, tail,  │           pgood ── PGOOD
   │      │   out_b)     │            Cc + Rz)      └──► level, headroom and
   │      │              ▼                                 leg-current tests
   └── senses VREF ── VREF ── R_g ── vbg ── R_h ── VSS
                       (10 pF)       │
                            bgr_core: R_A, R_B (res_high_po + res_generic_nd),
                            R1, Q1 : Q2 = 1 : 24, NMOS input pair
                                     │ a_hi, a_lo, b_hi, b_lo
                            trim_ladder: graded strings, lvt gate trees,
                 ladder code ── sense_a, sense_b to the pair
                     ▲
 TRIM[5:0] ── search_gate: header, isolation, reset release, TRIM/search select
 SEARCH, CLK ──┘   │ rail, rst_n, clk        ▲ code, half, done
                   └────────────────► trim_search (SystemVerilog, OpenROAD)
                                             ▲ below
 REFIN ─────────── trim_comparator (VREF against REFIN, half-step offset)
                                   CODE[5:0], DONE ◄── search_gate
```

## Results

The whole-circuit figures come from `.ci/run` on a clean clone at commit 48ef5bf
(`signoff run signoff/ramflat.toml`). In that run every leaf block is extracted from its
layout (capacitance only, made by `make layout`), and estimated wire loads stand only for
the wiring between blocks, with the kit's continuous models in ngspice. signoff labels
these rows "configured": every netlist it simulates is the block's extraction. Corners are
tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 125 C, low). Mismatch rows use 30 fixed seeds.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_typical, VREF at code 32 | 1.152 to 1.248 V | 1.2004 V | | met |
| function_corners | 1.152 to 1.248 V | 1.2004 V | 1.2406 V (ff_hot) | met |
| pgood_on | at least 0.9 VDD | 1.00 VDD | 1.00 VDD | met |
| pgood_off | within ±0.1 VDD | -1.5e-8 VDD | 1.7e-5 VDD (ss_cold) | met |
| untrimmed_spread, mean ± 3 sigma | within ±48 mV | -9.0 to 10.2 mV | -27.7 to 38.5 mV (ss_cold, ff_hot) | met |
| trimmed_error | at most 2 mV | 0.70 mV | 1.23 mV (ss_cold) | met |
| trim_monotonic, smallest step | above 0 mV | 1.45 mV | 1.34 mV (ss_cold) | met |
| tc_typical | at most 12 ppm/C | 2.6 ppm/C | | met |
| tc_corners | at most 25 ppm/C | 2.6 ppm/C | 8.6 ppm/C (ss_cold) | met |
| tc_mismatch (stretch) | at most 30 ppm/C | 29.8 ppm/C | | met |
| psrr_dc | at least 45 dB | 80.7 dB | 70.9 dB (ff_hot) | met |
| psrr_1khz | at least 45 dB | 51.2 dB | 50.0 dB (ss_cold) | met |
| supply_current | at most 40 uA | 29.6 uA | | met |
| disabled_current, SEARCH low and high | at most 100 nA | 0.38 nA | 6.6 nA (ff_hot) | met |
| phase_margin | at least 55 deg | 67.9 deg | 67.4 deg (ff_hot) | met |
| startup_settle, 10 us ramp | at most 20 us | 11.2 us | 13.1 us (ss_cold) | met |
| startup_no_stall, 10 us to 1 ms ramps | at most 1 % | 0.0002 % | 0.0003 % (ss_cold) | met |
| model_agreement (model against transistors) | at most 1 mV | 0.25 mV | 0.30 mV (ff_hot) | met |
| search_trimmed_error, 27 C | at most 2 mV | 0.39 mV | 0.46 mV (ss_cold) | met |
| logic_bench, failures (Icarus) | 0 | 0 | | met |
| logic_reset, unknown outputs (Icarus) | 0 | 0 | | met |
| flow_routed, violations (OpenROAD) | 0 | 0 | | met |
| flow_setup_slow, flow_setup_fast | at least 0 ns | | 4997.1 ns (slow) | met |
| flow_hold_slow, flow_hold_fast | at least 0 ns | | 0.26 ns (fast) | met |
| noise_0p1_10hz (stretch) | at most 25 uVrms | 43.0 uVrms | 47.5 uVrms (ff_hot) | missed, pending |

Each drawn block has its own sign-off in the same CI run (`signoff run
signoff/BLOCK.toml`), with that block extracted and the others as schematics. Every one
reads SIGNOFF PASS, with no DRC error in KLayout or Magic, an LVS match in netgen and its
area inside its budget. Its one row, worst of tt, ss_cold and ff_hot, labelled extracted:

| block | row | limit | worst |
|---|---|---|---|
| bgr_core | VREF at code 32 | 1.152 to 1.248 V | 1.1865 to 1.2405 V |
| trim_ladder | smallest trim step | above 0 mV | 1.34 mV (ss_cold) |
| error_amp | phase margin | at least 55 deg | 68.3 deg (ff_hot) |
| bias_mirror | PSRR at 1 kHz | at least 45 dB | 50.4 dB (ss_cold) |
| startup | no stall, 10 us and 1 ms ramps | at most 1 % | 0.00025 % (ss_cold) |
| pgood | lower PGOOD level | at least 0.9 VDD | 1.00 VDD |
| enable_buffer | supply current with EN low | at most 100 nA | 10.8 nA (ff_hot) |
| trim_comparator | error after the built-in search, 27 C | at most 2 mV | 0.36 mV (ss_cold) |
| search_gate | error after the built-in search, 27 C | at most 2 mV | 0.36 mV (ss_cold) |

The project's own rows come from the readings of the plan (doc/design_review.rst), from
the same run.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| sheet_skew_untrimmed (tt only) | within ±48 mV | +90.7 and -65.2 mV | | out of reach, pending |
| sheet_skew_trimmed (tt only) | at most 2 mV | 27.1 and 30.0 mV | | out of reach, pending |
| sheet_skew_tc (tt only) | at most 25 ppm/C | 85.4 and 110.9 ppm/C | | out of reach, pending |
| pgood_early_enable | at most 15 % | 7.2 % | 7.2 % (tt) | met |
| pgood_early_ramp | at most 15 % | 10.1 % | 10.1 % (tt, 10 us ramp) | met |
| pgood_early_ramp_hot, 1 ms ramp (ss_cold at 125 C only) | at most 15 % | | 0.10 % | met |
| startup_with_offset, ±1 mV (ss_cold only) | at most 1 % | | 0.0003 % | met |
| phase_margin_inner | at least 55 deg | 60.0 deg | 60.0 deg (tt) | met |
| psrr_1khz_slow_hot, code 63 at 125 C and 1.98 V (ss_cold only), 30 seeds | at least 45 dB | | 47.1 dB | met |
| search_before_enable, 27 C | at most 2 mV | 0.39 mV | 0.46 mV (ss_cold) | met |
| search_enable_pulse, 27 C | at most 2 mV | 0.39 mV | 0.46 mV (ss_cold) | met |

Four planted faults are run by signoff on a copy, and each is caught: the start-up
pull-down removed (startup_no_stall), two selects of trim tree A swapped, which moves the
model's step law (trim_monotonic), the comparator's sense inverted in the rounding
decision of trim_search (logic_bench), and one Q2 emitter left off its net in the layout
script (LVS).

### Sheet skew

The kit's resistor corners move every material together, but res_high_po and the second
material come from different process steps. The sheet-skew rows put them at opposite ends
of the kit's range. Three cores were run through the trim bench for them, on the schematic
at tt (`make skew-attempts`, records in doc/sheet_skew/):

| second material | untrimmed | after trim | TC after trim | TC without skew, tt / ss_cold / ff_hot |
|---|---|---|---|---|
| res_generic_nd at 0.74 (product) | +90.6, -65.2 mV | 27.0, 30.1 mV | 85.5, 110.9 ppm/C | 2.6 / 4.3 / 2.4 ppm/C |
| res_iso_pw at 0.09, well on vbg | +24.4, -18.0 mV | 0.25, 0.33 mV | 58.7, 43.9 ppm/C | 1.6 / 12.0 / 14.3 ppm/C |
| res_generic_pd at 0.44 | +79.1, -59.6 mV | 18.6, 21.9 mV | 71.0, 86.3 ppm/C | 1.2 / 4.6 / 6.6 ppm/C |

No core holds sheet_skew_tc, because one trim reading at 27 C cannot tell a sheet-ratio
error from a V_BE error. res_iso_pw meets the other two, but it costs 12 to 14 ppm/C at the
corners, makes no thermal noise in the kit's models, and runs in ngspice only on a copy of
the kit device without its junction rs (doc/design_notes.rst). The product keeps
res_generic_nd, and the three rows stay printed as unmet with the three attempts as their
record.

### Built-in search

With SEARCH high, search_gate powers trim_comparator and the logic's rail, releases the
logic's reset once the rail is up and PGOOD has been high for a CLK period, and hands the
ladder to the search. trim_search sets one bit a 10 us CLK period from the MSB, then makes
a seventh decision with half a step added to VREF, so it returns the nearest code. On the
whole circuit at 27 C with trim_search in Icarus through d_cosim (search bench, same CI
run) it finds codes 32, 46 and 15 at tt, ss_cold and ff_hot, 0.06 to 0.46 mV from
1.200 V, in about 95 us. The model (model/ramflat.sv) is fitted per corner from block
simulations by the model bench, and with the parameters fitted in the same run it lies
within 0.30 mV of the whole circuit from -40 to 125 C at codes 0, 32 and 63.
model/parts.svh holds such a fit for tt, ss_cold and ff_hot, written by `make model-parts`
on the blocks of commit 8f89dbf. The hardened logic (14 flip-flops, 784 um2 of cells) leaks
1.13 uW at ff, 100 C, 1.95 V by the flow's power report, during a search only.

### Crossings

`make crossings` runs each block's shortest bench once at the corners between the locked
ones: ss at 1.62 V and 125 C, ff at 1.62 V at -40 and 125 C, tt at 1.98 V and -40 C, ss
transistors with passives low and ff with passives high, sf and fs at 1.62 V at both
temperature ends, and the loop at ss_cold with TRIM 0, 32 and 63. Its table is
doc/crossings.rst, made at commit ce124ab with bgr_core extracted and every other block
on its schematic. In that run 194 of 226 rows are met. The 32 misses are the sheet-skew
rows at every crossing, and the TC after trim at sf (13.8 ppm/C against the 12 ppm/C that
tc_typical sets at tt; tc_corners allows 25). The kit's sf models lower the pnp's current
gain, the trim corrects the 2.5 mV that this moves VREF with code 34, and each code away
from 32 tilts the TC. The first run found PGOOD high with VREF at 0 V on a slow ramp with
slow pfets at 125 C, and 53.4 degrees of phase margin at ss with low passives. Both were
mended (doc/design_notes.rst), and the first is kept as the row pgood_early_ramp_hot.

With every block extracted, pgood_early_ramp is also missed at ff, 1.62 V, -40 C: on the
10 us ramp PGOOD rises while VREF is still 18.1 % low with low passives and 19.2 % low
with typical ones, against the row's 15 % (startup bench, signoff sim at commit d28ecb7).
psrr_1khz was missed with slow transistors and high-sheet passives at 125 C and code 63
(44.97 dB); the loop was mended, and that case is kept as the row psrr_1khz_slow_hot.

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | substrate and pnp collectors |
| EN | in | CMOS | high enables, low leaves leakage only |
| TRIM[5:0] | in | CMOS, static | code 32 is the middle, a larger code gives a higher VREF |
| VREF | out | 1.200 V after trim | 10 pF next-stage load, no DC load |
| PGOOD | out | CMOS | high once VREF is up, low while EN is low |
| SEARCH | in | CMOS | low: TRIM drives the ladder; high: the built-in search runs |
| CLK | in | CMOS, at most 100 kHz | search clock, one decision a period |
| REFIN | in | analog, 1.200 V | the tester's reference during a search, a gate input |
| CODE[5:0], DONE | out | CMOS | the code found, valid while DONE is high; low outside a search |

## Using it

```
make sim     # the whole circuit at typical, every block extracted: prints VREF and PGOOD
make test    # unit tests, then signoff run on each configuration
```

Both draw every block first (`make layout`) and compile the search logic for d_cosim
(`make cosim`), and need ngspice with libngspice, Magic, Icarus Verilog, Yosys,
OpenROAD with the stock flow under `$FLOW_HOME`, tclsh, python3, make and the `signoff`
command, with the SKY130 kit under `$PDK_ROOT`.
`.ci/run` installs make, rsync and python3 where they are missing and then calls
`make test`. Three longer runs stay outside CI, with their results committed:
`make crossings` (doc/crossings.rst), `make skew-attempts` (doc/sheet_skew/) and
`make plots` (doc/plots/, which needs gnuplot). `make model-parts` regenerates
model/parts.svh from the model bench, and `make layout-png` redraws the layout
pictures.

`signoff` is the project's sign-off tool and the project needs it. It runs every
bench of `signoff/ramflat.toml` and of each drawn block's configuration at the
specification's corners and judges each figure against the locked rows in
`signoff/*.limits.toml`, copies of the lock made with
`rsync -rl --exclude pending ../shared/lock/ .` and never edited. `make signoff`
runs the whole circuit on six ngspice processes and the block configurations
beside it, one process each and the two search blocks first, so that no more
than eight run at once. Every configuration runs, the logs are printed, and the
target fails at the end if any configuration failed. `.ci/run` on a clean clone
took 927 s at commit 48ef5bf, 907 s of it the whole circuit.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints.

## Resistor substitution

The specification splits the PTAT resistor between res_high_po and res_xhigh_po. In the
kit's continuous models, which signoff simulates, the res_xhigh_po body is a
voltage-dependent expression and its TC1 and TC2 sit on a separate .model card. ngspice
turns the expression into a behavioural source and drops that card's TC, and the source
makes no thermal noise. A single 1 by 20 um res_xhigh_po at 1 V, run in ngspice with the
continuous models at tt as signoff includes them, reads 42.39 kOhm at -40 C and 42.37 kOhm
at 125 C, so it carries almost none of its TC in these simulations. A split
fitted to its temperature coefficients could be neither simulated nor signed off, so the
second material is res_generic_nd, the n+ diffusion resistor (TC1 1.422e-3/K against
0.514e-3/K for res_high_po). Its share, 0.74, is derived in doc/curvature_fit.rst.

## Layout

![the drawn blocks](doc/plots/layout_blocks.png)

Every analog block is drawn by its own short Magic script, layout/BLOCK.tcl, from the
kit's device generators and straight scripted wires, with the drawing procedures that
all of them share in layout/draw.tcl. `make layout` writes build/layout/BLOCK.gds for
each, and `make layout-png` redraws the pictures with layout/plot_layout.py. Each block
has one substrate tie net, its wells tied inside and every port labelled on metal in
its top cell.

| block | area (um2) | budget (um2) | matching |
|---|---|---|---|
| bgr_core | 14,224 | 30,000 | pnp array in common centroid with Q1 in the centre and a guard ring; R_A and R_B in ABBA order with dummies at both ends; input pair ABBA between dummies; the sense B lead MIM in the free corner, top plate on sense_b |
| trim_ladder | 14,043 | 15,000 | the two graded strings as identical 64-unit rows with dummies, each gate tree under its string, in one guard ring |
| error_amp | 5,347 | 6,000 | load pair ABBA between dummies, tail copies and the nbias diode in one row; Cc one MIM, top plate on comp; Rz in twelve units |
| trim_comparator | 5,985 | 6,000 | input pair D A B B A D in a guard ring with tap columns; second-stage loads as one snake each |
| pgood | 3,659 | 4,000 | the comparator pairs side by side in two bands |
| startup | 2,173 | 4,000 | one row |
| bias_mirror | 1,791 | 4,000 | M_core and the pref leg from one 16 um finger in one row |
| search_gate | 1,710 | 4,000 | five gate cells in rows, the header beside the flops |
| enable_buffer | 198 | 4,000 | two rows |

The areas are the blocks' bounding boxes (CELL.area_um2 of each block's own
configuration). The top, which places these blocks and the hardened trim_search, is not
drawn yet.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ramflat` |
| benches/ | ngspice decks: function, supply, psrr, loop, startup, noise, with the shared top and pin loads |
| trim/ | the production trim procedure (Python, one ngspice session a part) |
| model/ | the real-number model (`ramflat.sv`), its fit and model bench, the fitted parts of each corner |
| rtl/ | `trim_search.sv`, the search logic |
| logic/ | the self-checking Icarus bench of the search logic around the model |
| flow/ | the stock OpenROAD flow on trim_search (sky130hd, slow and fast corners) |
| layout/ | one Magic script a block, the drawing procedures they share (`draw.tcl`) and the plot script |
| signoff/ | `ramflat.toml` (the whole circuit), one configuration a drawn block, the copied lock and `pending` |
| crossings/ | the crossing corners and their run script (`make crossings`) |
| doc/ | datasheet and its curves (`make plots`), curvature fit, design review, design notes, crossings table, sheet-skew attempts |
| tests/ | unit tests of the trim arithmetic, session, model fit and bench top, decks in tests/cases/, planted faults in tests/faults/ |

