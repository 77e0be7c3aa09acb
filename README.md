# Ramflat

Ramflat is a curvature-corrected 1.200 V bandgap reference hard macro on SKY130,
the reference of a microcontroller's ADC and core LDO. A Kuijk core with a 1:24
pair of pnp_05v5 devices sets a PTAT current, its gain resistors are split between
res_high_po and res_generic_nd so that their temperature coefficients cancel the
T ln T curvature of V_BE, and a TC-free res_high_po divider lifts the zero-slope
voltage to 1.200 V. A two-stage Miller amplifier holds the core's taps equal, a
6-bit voltage-domain ladder trims VREF by ±48 mV in 1.5 mV steps, and a power-good
comparator flags VREF once it is up. VDD is 1.62 to 1.98 V and VREF drives a 10 pF
load.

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
                            TRIM[5:0] ── sense_a, sense_b to the pair
```

## Results

RESULTS_TABLE

## Ports

| port | direction | level | notes |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | single supply |
| VSS | supply | 0 V | substrate and pnp collectors |
| EN | in | CMOS | high enables, low leaves leakage only |
| TRIM[5:0] | in | CMOS, static | code 32 is the middle, a larger code gives a higher VREF |
| VREF | out | 1.200 V after trim | 10 pF next-stage load, no DC load |
| PGOOD | out | CMOS | high once VREF is up, low while EN is low |

## Using it

```
make sim     # the whole circuit at typical: prints VREF and PGOOD
make test    # unit tests, then signoff run on each configuration
```

Both need ngspice with libngspice, python3, make and the `signoff` command, and
the SKY130 kit under `$PDK_ROOT`. `.ci/run` installs make, rsync and python3 where
they are missing and then calls `make test`.

`signoff` is the project's sign-off tool and the project needs it. It runs every
bench of `signoff/ramflat.toml` at the specification's corners and judges each
figure against the locked rows in `signoff/ramflat.limits.toml`, a copy of the
lock made with `rsync -rl --exclude pending ../shared/lock/ .` and never edited.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failure is listed in `signoff/pending`, which CI prints.

## Resistor substitution

The specification splits the PTAT resistor between res_high_po and res_xhigh_po.
In ngspice the kit's res_xhigh_po body is a voltage-dependent expression, which
ngspice turns into a behavioural source that ignores the model's TC1 and TC2 and
makes no thermal noise. A split fitted to its temperature coefficients could be
neither simulated nor signed off, so the second material is res_generic_nd, the
n+ diffusion resistor (TC1 1.422e-3/K against 0.514e-3/K for res_high_po). The
share of res_generic_nd, 0.74, is derived in `doc/curvature_fit.rst`.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top `ramflat` |
| benches/ | ngspice decks: function, supply, psrr, loop, startup, noise |
| trim/ | the production trim procedure (Python, one ngspice session a part) |
| signoff/ | `ramflat.toml`, the copied lock and `pending` |
| doc/ | curvature fit, design review, design notes |
| tests/ | unit tests of the trim arithmetic and session, with their decks in tests/cases/ |

Not built yet: the real-number model, the bgr_core layout and the planted faults.
They are listed in `signoff/pending`.
