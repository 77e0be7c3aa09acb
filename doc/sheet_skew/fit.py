#!/usr/bin/env python3
"""Sizes of a sheet-skew attempt for the least box TC at code 32 (tt, schematic, whole circuit)."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "trim"))
from arithmetic import TARGET_V, box_tc_ppm  # noqa: E402

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
KIT_FILES = ["continuous/parameters_fet_tt", "continuous/parameters_res_nom", "continuous/parameters_cap_nom",
             "continuous/models_global", "continuous/models_fet", "continuous/models_bjt", "continuous/models_diodes",
             "continuous/models_resistors", "continuous/models_capacitors", "corners/tt", "corners/tt/specialized_cells",
             "rescap/res_typical__cap_typical", "rescap/res_typical__cap_typical__lin"]
CELLS = ("bgr_core", "trim_ladder", "error_amp", "bias_mirror", "startup", "pgood", "enable_buffer", "trim_comparator",
         "search_gate", "ramflat")
SWEEP_C = (-40, 125, 11)
TEMPERATURES_C = list(range(SWEEP_C[0], SWEEP_C[1] + 1, SWEEP_C[2]))

# product legs at tt and 27 C
UPPER_OHM = 51.9e3
LOWER_OHM = 21.8e3
POLY = ("sky130_fd_pr__res_high_po", 1.41)
PD = ("study_res_generic_pd", 1.0)
ISO_PW_LENGTH = 26.5


def header():
    lines = ["* tt, 27 C"] + [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0"]
    lines += [f".include {KIT / name}.spice" for name in KIT_FILES]
    lines += [".temp 27", ".param vdd=1.8", ""]
    return "\n".join(lines)


def run(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text("\n".join(lines + [".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    if result.returncode or re.search(r"^Error|Timestep too small|singular matrix", log, re.M):
        raise RuntimeError(f"ngspice failed, see {folder / 'deck.log'}")
    return {name: [float(value) for value in values.split()]
            for name, values in re.findall(r'^"?(\w+) = ([^"\n]+)"?$', log, re.M)}


# ohms against length, or against 1/width for res_iso_pw at its shortest length

def calibrate(work, tree):
    probes = {"poly": (POLY, (20, 120)), "pd": (PD, (20, 120)), "pw": (("study_res_iso_pw", 10), (ISO_PW_LENGTH,))}
    deck = ["* resistance of each material", ".include ../header.spice", f".include {tree / 'study_devices.spice'}", "vtop top 0 dc 1.1", "vwell well 0 dc 1.2"]
    for material, ((device, width), lengths) in probes.items():
        for length in lengths:
            name = f"{material}_{length}".replace(".", "p")
            deck += [f"x{name} top bot_{name} well {device} w={width} l={length}", f"v{name} bot_{name} 0 dc 1.07"]
    deck += [".control", "set num_threads=1", "op"]
    deck += [f'echo "{line.split()[0][1:]} = $&i({line.split()[0]})"' for line in deck if line.startswith("v") and "bot_" in line]
    deck += [".endc"]
    found = {name: 0.03 / values[0] for name, values in run(work / "calibrate", deck).items()}
    table = {}
    for material in ("poly", "pd"):
        per_um = (found[f"{material}_120"] - found[f"{material}_20"]) / 100
        table[material] = (per_um, found[f"{material}_20"] - 20 * per_um)
    table["pw"] = found["pw_26p5"] * 10
    return table


def length(table, material, ohms):
    per_um, offset = table[material]
    return (ohms - offset) / per_um


def sizes(table, design, scale, rg_ohms):
    """Instance sizes: the lower leg stays at the product's value, which keeps the sense taps in place."""
    upper = (UPPER_OHM + LOWER_OHM) * scale - LOWER_OHM
    share, section = design["share"], design["section_ohm"]
    lines = {"xrg": (*POLY, length(table, "poly", rg_ohms))}
    for branch in "ab":
        if design["material"] == "iso_pw":
            second = share * (upper + LOWER_OHM)
            lines[f"x{branch}u_w"] = ("study_res_iso_pw", table["pw"] / second, ISO_PW_LENGTH)
            lines[f"x{branch}u_p"] = (*POLY, length(table, "poly", upper - second))
            lines[f"x{branch}l_p"] = (*POLY, length(table, "poly", LOWER_OHM))
            lines[f"xs{branch}_p"] = (*POLY, length(table, "poly", section))
        else:
            lines[f"x{branch}u_p"] = (*POLY, length(table, "poly", upper * (1 - share)))
            lines[f"x{branch}u_d"] = (*PD, length(table, "pd", upper * share))
            lines[f"x{branch}l_d"] = (*PD, length(table, "pd", LOWER_OHM * share))
            lines[f"x{branch}l_p"] = (*POLY, length(table, "poly", LOWER_OHM * (1 - share)))
            lines[f"xs{branch}_p"] = (*POLY, length(table, "poly", section * (1 - share)))
            lines[f"xs{branch}_d"] = (*PD, length(table, "pd", section * share))
    return lines


def apply_sizes(cells, lines):
    missing = set(lines)
    for cell in ("bgr_core", "trim_ladder"):
        path = cells / f"{cell}.spice"
        text = path.read_text()
        for name, (device, width, size) in lines.items():
            text, count = re.subn(rf"^({name} .* {device}) w=\S+ l=\S+$", rf"\1 w={width:.2f} l={size:.2f}", text,
                                  flags=re.M)
            if count:
                missing.discard(name)
        path.write_text(text)
    if missing:
        raise RuntimeError(f"instances not in the cells: {sorted(missing)}")


# VREF at code 32 against temperature, and the mean step at 27 C

def evaluate(tree, work, lines):
    shutil.rmtree(work / "cells", ignore_errors=True)
    shutil.copytree(tree / "cells", work / "cells")
    apply_sizes(work / "cells", lines)
    deck = ["* VREF at code 32 against temperature", ".options klu itl1=300 itl2=300", ".include ../header.spice"]
    deck += [f".include cells/{cell}.spice" for cell in CELLS]
    deck += ["vdd vdd 0 dc {vdd}", "ven en_drive 0 dc {vdd}"]
    deck += [f"vtrim{bit} trim{bit}_drive 0 dc {1.8 if bit == 5 else 0}" for bit in range(6)]
    deck += [f".include {tree / 'benches' / 'dut.spice'}", ".control", "set num_threads=1", "set ngbehavior=hsa",
             "op", 'echo "vref = $&v(vref)"', "alter vtrim5 dc = 0", "op", 'echo "code0 = $&v(vref)"']
    deck += [f"alter vtrim{bit} dc = 1.8" for bit in range(6)]
    deck += ["op", 'echo "code63 = $&v(vref)"'] + [f"alter vtrim{bit} dc = 0" for bit in range(5)]
    deck += [f"dc temp {SWEEP_C[0]} {SWEEP_C[1]} {SWEEP_C[2]}", 'echo "curve = $&v(vref)"', ".endc"]
    found = run(work, deck)
    return {"vref": found["vref"][0], "curve": found["curve"],
            "step_mv": (found["code63"][0] - found["code0"][0]) / 63 * 1e3}


def box_tc(curve):
    return box_tc_ppm(TEMPERATURES_C, curve, TARGET_V)


def fit(tree, work, table, design, scale, rg):
    """Leg scale and R_g for the least box TC with 1.200 V at 27 C.

    VREF(T) is close to linear in both over a few percent, so each round measures the two
    sensitivities, searches the linear model and moves there.
    """
    for _ in range(4):
        base = evaluate(tree, work, sizes(table, design, scale, rg))
        by_scale = evaluate(tree, work, sizes(table, design, scale + 0.01, rg))
        by_rg = evaluate(tree, work, sizes(table, design, scale, rg + 50))
        print(f"  scale {scale:.4f}, R_g {rg:.0f}: VREF {base['vref']:.5f} V, {box_tc(base['curve']):.2f} ppm/C, "
              f"step {base['step_mv']:.4f} mV", flush=True)
        rg_slope = (by_rg["vref"] - base["vref"]) / 50
        best = None
        for delta_scale in (index * 1e-4 for index in range(-1500, 1501)):
            level = base["vref"] + (by_scale["vref"] - base["vref"]) * delta_scale / 0.01
            delta_rg = (TARGET_V - level) / rg_slope
            curve = [v + (s - v) * delta_scale / 0.01 + (r - v) * delta_rg / 50
                     for v, s, r in zip(base["curve"], by_scale["curve"], by_rg["curve"])]
            if best is None or box_tc(curve) < best[0]:
                best = (box_tc(curve), delta_scale, delta_rg)
        scale, rg = scale + best[1], rg + best[2]
        if abs(best[1]) < 2e-4 and abs(best[2]) < 2 and abs(base["vref"] - TARGET_V) < 1e-4:
            break
    return scale, rg, evaluate(tree, work, sizes(table, design, scale, rg))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tree", type=Path, help="the attempt's copy of the product, patched")
    parser.add_argument("material", choices=("iso_pw", "generic_pd"))
    parser.add_argument("share", type=float)
    parser.add_argument("--start", type=float, nargs=3, default=(1.0, 4710, 2060), metavar=("SCALE", "R_G", "SECTION"))
    parser.add_argument("--write", action="store_true", help="write the sizes into the tree's cells")
    args = parser.parse_args()

    tree = args.tree.resolve()
    work = tree / "fit"
    work.mkdir(exist_ok=True)
    (work / "header.spice").write_text(header())
    table = calibrate(work, tree)
    design = {"material": args.material, "share": args.share, "section_ohm": args.start[2]}
    scale, rg = args.start[:2]

    # sections sized for a 1.5 mV mean step; the 16 kohm string in parallel makes the step move a little less
    for round_index in range(3):
        scale, rg, final = fit(tree, work / "point", table, design, scale, rg)
        print(f"share {args.share:.3f}, section {design['section_ohm']:.0f} ohm: scale {scale:.4f}, R_g {rg:.0f} ohm, "
              f"{box_tc(final['curve']):.2f} ppm/C, step {final['step_mv']:.4f} mV", flush=True)
        if abs(final["step_mv"] - 1.5) < 0.01 or round_index == 2:
            break
        design["section_ohm"] *= (1.5 / final["step_mv"]) ** 1.1

    print("VREF against temperature:", " ".join(f"{value:.5f}" for value in final["curve"]))
    lines = sizes(table, design, scale, rg)
    for name, (device, width, size) in lines.items():
        print(f"  {name} {device} w={width:.2f} l={size:.2f}")
    if args.write:
        apply_sizes(tree / "cells", lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
