#!/usr/bin/env python3
"""Model bench: fit the real-number model to block simulations at the run's corner,
run it in Icarus and compare it with the whole circuit from -40 to 125 C."""

import argparse
import json
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from trim import procedure  # noqa: E402
from trim.session import Session, SimulationError  # noqa: E402

SWEEP_C = (-40, 125, 11)
TEMPS = [SWEEP_C[0] + SWEEP_C[2] * index for index in range((SWEEP_C[1] - SWEEP_C[0]) // SWEEP_C[2] + 1)]
END_CODES = (0, 32, 63)
LINE_STEP_V = 0.1

# The core is solved with VREF forced: two flat passes give the tap difference's slope, a
# polynomial of their estimate is forced in a third pass, and its small residue is taken out
# with the slope. A high-gain ideal amplifier would be one deck, but ngspice then lands on the
# cell's zero-current state or fails gmin stepping.
FORCE = ("bforce vref 0 v = v(k0) + v(k1)*(temper-27) + v(k2)*(temper-27)^2 + v(k3)*(temper-27)^3"
         " + v(kc1)*(v(code)-32) + v(kc2)*(v(code)-32)^2")
FORCE_TERMS = ("k0", "k1", "k2", "k3", "kc1", "kc2")
SETTLED_V = 2e-3


def write_decks(folder, header, netlist):
    # KLU slows the forced core tenfold with gmin stepping at every point, and no deck here uses it
    netlist = procedure.dc_netlist(netlist, folder)
    includes = [f'.include "{header}"', f'.include "{netlist}"']
    decks = {
        "pnp": ["* Ramflat model: Q1 alone at a PTAT current", f'.include "{header}"',
                "xq 0 0 e sky130_fd_pr__pnp_05v5_W3p40L3p40",
                f"bemitter 0 e i = {fit.PNP_CURRENT_A} * (temper + {fit.KELVIN}) / {fit.T_REF_C + fit.KELVIN}"],
        "core": ["* Ramflat model: core and ladder with VREF forced", ".options itl1=300 itl2=300", *includes,
                 "vdd vdd 0 dc {vdd}",
                 "xcore vref vbg a_hi a_lo b_hi b_lo sense_a sense_b out_a out_b tail 0 bgr_core",
                 "xtrim a_hi a_lo b_hi b_lo sense_a sense_b trim0 trim1 trim2 trim3 trim4 trim5 vref vdd 0 trim_ladder",
                 "vout_a out_a 0 dc {vdd - 0.6}", "vout_b out_b 0 dc {vdd - 0.6}", "itail tail 0 dc 4u",
                 *(f"v{term} {term} 0 dc 0" for term in FORCE_TERMS), FORCE,
                 f"vcode code 0 dc {fit.MIDDLE}", *procedure.code_drives("")],
        # The amplifier sees a replica of the core: its load current and the taps' common mode
        # follow the forced core, and the taps part by the core's slope times VREF's move.
        "amplifier": ["* Ramflat model: amplifier, mirror and input pair around a replica of the core",
                      ".options itl1=300 itl2=300", *includes,
                      "vdd vdd 0 dc {vdd}", "ven en 0 dc {vdd}", "venb enb 0 dc 0",
                      "* only the core's input pair takes part, its resistors hang on a node of their own",
                      "xcore rest_vref rest_vbg rest_a_hi rest_a_lo rest_b_hi rest_b_lo sense_a sense_b pgate out_b tail 0 bgr_core",
                      "vrest rest_vref 0 dc 1.2",
                      "xamp pgate out_b tail vref nbias en vdd 0 error_amp",
                      "xmirror pgate vref nbias pref en enb vdd 0 bias_mirror",
                      "* the pgood leg's load",
                      "rpref pref 0 200k",
                      "vl0 l0 0 dc 20u", "vl1 l1 0 dc 0", "vl2 l2 0 dc 0",
                      "bload vref 0 i = v(l0) + v(l1)*(temper-27) + v(l2)*(temper-27)^2",
                      "vm0 m0 0 dc 0.84", "vm1 m1 0 dc 0", "vm2 m2 0 dc 0",
                      "bcommon sense_a 0 v = v(m0) + v(m1)*(temper-27) + v(m2)*(temper-27)^2",
                      "vc0 c0 0 dc 1.2", "vc1 c1 0 dc 0", "vc2 c2 0 dc 0", "vc3 c3 0 dc 0", "vbeta beta 0 dc 0.1",
                      "bdifference sense_b 0 v = v(sense_a) + v(beta)*(v(vref) - v(c0) - v(c1)*(temper-27)"
                      " - v(c2)*(temper-27)^2 - v(c3)*(temper-27)^3)"],
    }
    paths = {}
    for name, lines in decks.items():
        paths[name] = Path(folder) / f"model_{name}.sp"
        paths[name].write_text("\n".join([*lines, ".end", ""]))

    # the whole circuit is the trim bench's own deck
    paths["whole"] = procedure.write_deck(folder, header, netlist)
    return paths


def polynomial(xs, ys, order, centre):
    return fit.solve([[(x - centre) ** power for power in range(order + 1)] for x in xs], ys)


def evaluate(coefficients, x, centre):
    return sum(c * (x - centre) ** power for power, c in enumerate(coefficients))


class Bench:
    def __init__(self, session):
        self.session = session

    def run(self, analysis, *names):
        self.session.command(analysis)
        return [self.session.vector(name) for name in names]

    def set(self, source, value):
        self.session.command(f"alter {source} dc = {value!r}")

    def difference(self, analysis, count):
        sense_a, sense_b = self.run(analysis, "v(sense_a)", "v(sense_b)")
        return [a - b for a, b in zip(fit.finite(sense_a, count, "tap A"), fit.finite(sense_b, count, "tap B"))]

    def settle(self, analysis, xs, terms, centre):
        """VREF of the forced core at every point of a sweep, with the taps' slope and the core's current."""
        for term in FORCE_TERMS:
            self.set(f"v{term}", 0)
        passes = []
        for level in (1.2, 1.22):
            self.set("vk0", level)
            passes.append(self.difference(analysis, len(xs)))
        slopes = [(second - first) / 0.02 for first, second in zip(*passes)]
        if not all(slope < 0 for slope in slopes):
            raise fit.BadData("the taps do not part against VREF with the loop's sign")
        estimate = [1.2 - first / slope for first, slope in zip(passes[0], slopes)]
        coefficients = polynomial(xs, estimate, len(terms), centre)
        self.set("vk0", coefficients[0])
        for term, value in zip(terms, coefficients[1:]):
            self.set(f"v{term}", value)
        residue = self.difference(analysis, len(xs))
        forced = [evaluate(coefficients, x, centre) for x in xs]
        corrections = [difference / slope for difference, slope in zip(residue, slopes)]
        if max(abs(value) for value in corrections) > SETTLED_V:
            raise fit.BadData("the forced core did not settle near its balance")
        common = fit.finite(self.session.vector("v(sense_a)"), len(xs), "tap common mode")
        current = [-value for value in fit.finite(self.session.vector("i(bforce)"), len(xs), "core current")]
        return [f - c for f, c in zip(forced, corrections)], slopes, common, current


def simulate(decks, vdd, session=None):
    session = session or Session(echo=None)
    for setting in ("set num_threads=1", "set ngbehavior=hsa"):
        session.command(setting)
    bench = Bench(session)
    sweep = "dc temp {} {} {}".format(*SWEEP_C)
    data = {"temps": TEMPS}

    session.command(f"source {decks['pnp']}")
    data["vbe"] = fit.finite(bench.run(sweep, "v(e)")[0], len(TEMPS), "pnp V_BE")

    session.command(f"source {decks['core']}")
    data["core"] = {}
    for code in END_CODES:
        bench.set("vcode", code)
        data["core"][code], slopes, common, current = bench.settle(sweep, TEMPS, ("k1", "k2", "k3"), fit.T_REF_C)
        if code == fit.MIDDLE:
            replica = {"slope": slopes, "common": common, "current": current}
    bench.set("vcode", fit.MIDDLE)
    session.command(f"option temp = {fit.T_REF_C}")
    data["law"] = bench.settle(f"dc vcode 0 {fit.CODES - 1} 1", list(range(fit.CODES)), ("kc1", "kc2"), fit.MIDDLE)[0]

    # amplifier block around the core's replica at code 32
    session.command(f"source {decks['amplifier']}")
    for prefix, values in (("l", replica["current"]), ("m", replica["common"])):
        for index, value in enumerate(polynomial(TEMPS, values, 2, fit.T_REF_C)):
            bench.set(f"v{prefix}{index}", value)
    centre = polynomial(TEMPS, data["core"][fit.MIDDLE], 3, fit.T_REF_C)
    for index, value in enumerate(centre):
        bench.set(f"vc{index}", value)
    bench.set("vbeta", -sum(replica["slope"]) / len(replica["slope"]))
    amplifier = fit.finite(bench.run(sweep, "v(vref)")[0], len(TEMPS), "amplifier VREF")
    data["offset_mv"] = [(volt - evaluate(centre, temp, fit.T_REF_C)) * 1e3 for temp, volt in zip(TEMPS, amplifier)]
    session.command(f"option temp = {fit.T_REF_C}")
    low, high = vdd - LINE_STEP_V, vdd + LINE_STEP_V
    line = fit.finite(bench.run(f"dc vdd {low!r} {high!r} {LINE_STEP_V!r}", "v(vref)")[0], 3, "amplifier VREF against VDD")
    data["line_mv_per_v"] = (line[2] - line[0]) / (high - low) * 1e3

    session.command(f"source {decks['whole']}")
    data["whole"] = {}
    for code in END_CODES:
        bench.set("vcode", code)
        data["whole"][code] = fit.finite(bench.run(sweep, "v(vref)")[0], len(TEMPS), f"whole-circuit VREF at code {code}")

    # the whole circuit's line sensitivity, printed beside the model's and never fitted
    bench.set("vcode", fit.MIDDLE)
    session.command(f"option temp = {fit.T_REF_C}")
    line = fit.finite(bench.run(f"dc vdd {low!r} {high!r} {LINE_STEP_V!r}", "v(vref)")[0], 3, "whole-circuit VREF against VDD")
    data["whole_line_mv_per_v"] = (line[2] - line[0]) / (high - low) * 1e3
    return data


def fit_all(data, vdd):
    temps = data["temps"]
    parameters = fit.fit_pnp(temps, data["vbe"])
    parameters.update(fit.fit_core(parameters, temps, data["core"][fit.MIDDLE]))
    parameters.update(fit.fit_law(data["law"]))
    shifts = {code: [(volt - middle) * 1e3 for volt, middle in zip(data["core"][code], data["core"][fit.MIDDLE])]
              for code in END_CODES if code != fit.MIDDLE}
    parameters.update(fit.fit_trim_share(parameters, temps, shifts))
    parameters.update(fit.fit_offset(temps, data["offset_mv"], data["line_mv_per_v"], vdd))
    return parameters


def run_icarus(folder, parameters, points):
    """VREF of model/ramflat.sv at every (temperature, supply, code) point."""
    overrides = ", ".join(f".{name}({parameters[name]!r})" for name in fit.PARAMETERS)
    lines = ["`timescale 1ns / 1ps", "module model_points;", "    real temp_c, vdd, vref;", "    logic [5:0] code;",
             f"    ramflat_model #({overrides}) part (.temp_c, .vdd, .code, .vref);", "    initial begin"]
    for temp, supply, code in points:
        lines.append(f'        temp_c = {temp!r}; vdd = {supply!r}; code = {code}; #1 $display("vref %.9f", vref);')
    lines += ["        $finish;", "    end", "endmodule", ""]
    testbench = Path(folder) / "model_points.sv"
    testbench.write_text("\n".join(lines))
    program = Path(folder) / "model_points.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), str(ROOT / "model" / "ramflat.sv"), str(testbench)],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(program)], check=True, capture_output=True, text=True)
    values = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("vref ")]
    return fit.finite(values, len(points), "VREF from Icarus")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args()
    if not args.header or not args.netlist or args.vdd is None:
        parser.error("the model header, the cells' netlist and the supply are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD)")

    decks = write_decks(args.folder, args.header, args.netlist)
    try:
        data = simulate(decks, args.vdd)
        parameters = fit_all(data, args.vdd)
        points = [(temp, args.vdd, code) for code in END_CODES for temp in data["temps"]]
        model = run_icarus(args.folder, parameters, points)
    except (SimulationError, fit.BadData, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1
    except subprocess.CalledProcessError as error:
        print(f"model bench failed: {error.cmd[0]} exited with {error.returncode}: {error.stderr.strip()[:500]}", file=sys.stderr)
        return 1

    whole = [volt for code in END_CODES for volt in data["whole"][code]]
    errors = [(m - w) * 1e3 for m, w in zip(model, whole)]
    count = len(data["temps"])
    core_errors = [(fit.core_vref(parameters, temp, code) - volt) * 1e3
                   for code in END_CODES for temp, volt in zip(data["temps"], data["core"][code])]
    law_errors = [fit.law_mv(parameters, code) - (volt - data["law"][fit.MIDDLE]) * 1e3 for code, volt in enumerate(data["law"])]
    mirror = max(abs(m - fit.vref(parameters, *point)) for m, point in zip(model, points)) * 1e3

    Path(args.folder, "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    figures = {"max_error_mv": max(abs(error) for error in errors)}
    for index, code in enumerate(END_CODES):
        figures[f"max_error_code{code}_mv"] = max(abs(error) for error in errors[index * count:(index + 1) * count])
    figures.update({
        "core_fit_error_mv": max(abs(error) for error in core_errors),
        "law_fit_error_mv": max(abs(error) for error in law_errors),
        "icarus_against_fit_mv": mirror,
        "step_mv": parameters["STEP_MV"],
        "offset_27c_mv": parameters["OS_MV"],
        "line_mv_per_v": parameters["LINE_MV"],
        "line_whole_mv_per_v": data["whole_line_mv_per_v"],
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
