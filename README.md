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

All figures are schematic figures from `make test` (`signoff run signoff/ramflat.toml`)
at commit fce682b, with the kit's continuous models in ngspice. Corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot
(ff, 1.98 V, 125 C, low). Mismatch rows use 30 fixed seeds.

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| function_typical, VREF at code 32 | 1.152 to 1.248 V | 1.2003 V | | met |
| function_corners | 1.152 to 1.248 V | 1.2003 V | 1.2403 V (ff_hot) | met |
| pgood_on | at least 0.9 VDD | 1.00 VDD | 1.00 VDD | met |
| pgood_off | within ±0.1 VDD | -2.2e-7 VDD | 1.3e-7 VDD (ss_cold) | met |
| untrimmed_spread, mean ± 3 sigma | within ±48 mV | -9.6 to 11.3 mV | -28.3 to 39.6 mV (ss_cold, ff_hot) | met |
| trimmed_error | at most 2 mV | 0.74 mV | 1.12 mV (ff_hot) | met |
| trim_monotonic, smallest step | above 0 mV | 1.46 mV | 1.34 mV (ss_cold) | met |
| tc_typical | at most 12 ppm/C | 3.0 ppm/C | | met |
| tc_corners | at most 25 ppm/C | 3.0 ppm/C | 4.6 ppm/C (ss_cold) | met |
| tc_mismatch (stretch) | at most 30 ppm/C | 24.4 ppm/C | | met |
| psrr_dc | at least 45 dB | 79.5 dB | 68.4 dB (ff_hot) | met |
| psrr_1khz | at least 45 dB | 50.4 dB | 49.3 dB (ss_cold) | met |
| supply_current | at most 40 uA | 29.6 uA | | met |
| disabled_current | at most 100 nA | 0.10 nA | 9.1 nA (ff_hot) | met |
| phase_margin | at least 55 deg | 57.9 deg | 57.4 deg (ff_hot) | met |
| startup_settle, 10 us ramp | at most 20 us | 11.8 us | 14.1 us (ss_cold) | met |
| startup_no_stall, 10 us to 1 ms ramps | at most 1 % | 0.0003 % | 0.0003 % | met |
| model_agreement | at most 1 mV | | | model not built, pending |
| noise_0p1_10hz (stretch) | at most 25 uVrms | 43.0 uVrms | 47.6 uVrms (ff_hot) | missed, pending |

The project's own rows come from a second reading of the plan (doc/design_review.rst).

| row | limit | tt | worst corner | status |
|---|---|---|---|---|
| sheet_skew_untrimmed (tt only) | within ±48 mV | -65.3 and +90.6 mV | | missed, pending |
| sheet_skew_trimmed (tt only) | at most 2 mV | 29.9 mV | | missed, pending |
| sheet_skew_tc (tt only) | at most 25 ppm/C | 110.7 ppm/C | | missed, pending |
| pgood_early_enable | at most 15 % | 7.0 % | 7.0 % (tt) | met |
| pgood_early_ramp | at most 15 % | 8.9 % | 13.4 % (ff_hot, 10 us ramp) | met |
| startup_with_offset, ±1 mV (ss_cold only) | at most 1 % | | 0.0002 % | met |
| phase_margin_inner | at least 55 deg | 58.2 deg | 58.2 deg (tt) | met |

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
