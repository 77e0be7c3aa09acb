#!/usr/bin/env python3
"""Production trim of Ramflat on the transistors, in one ngspice session."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import arithmetic  # noqa: E402
from trim.session import Session, SimulationError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TRIM_TEMP_C = 27
SWEEP_C = (-40, 125, 11)

# Sheet skew: res_high_po and res_generic_nd at opposite ends of the kit's resistor
# corners (sheet ohms, poly head factor, diffusion sheet ohms). The kit's own corners
# move both materials the same way, so they never show this case. Each value is
# written in the kit's form, with a zero GAUSS term, because a plain .param does not
# replace a kit parameter that carries one.
SHEET_SKEWS = {
    0: (),
    1: (370.0, 1.125, 108.0),
    -1: (277.0, 0.875, 132.0),
}


def skew_overrides(skew):
    """The .param lines of a sheet skew: 1 is poly high and diffusion low, -1 the reverse."""
    try:
        values = SHEET_SKEWS[float(skew)]
    except (TypeError, ValueError, KeyError):
        raise ValueError(f"sheet skew must be -1, 0 or 1, not {skew!r}") from None
    if not values:
        return []
    names = ("sw_sky130_fd_pr__res_high_po_rs", "sw_poly_head_res", "sw_rdn")
    return [f".param {name} = {{{value}}} + 0*GAUSS(0,1,1)" for name, value in zip(names, values)]


def code_drives(suffix="_drive"):
    """The six pin levels of the code on the source vcode, one behavioural source a bit."""
    return [f"btrim{bit} trim{bit}{suffix} 0 v = {{vdd}} * (floor(floor(v(code) + 0.5) / {1 << bit})"
            f" - 2 * floor(floor(v(code) + 0.5) / {2 << bit}))" for bit in range(6)]


def dc_netlist(netlist, folder):
    """The cells' netlist without its capacitors, for decks of operating points and DC sweeps.

    A capacitor carries no current there, but the thousands of coupling capacitors of the
    extracted blocks widen the sparse matrix, which doubled the time of every code sweep.
    """
    kept = []
    dropping = False
    for line in Path(netlist).read_text().splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = line[:1] in ("c", "C")
        if not dropping:
            kept.append(line)
    path = Path(folder) / "cells_dc.spice"
    path.write_text("\n".join(kept) + "\n")
    return path


def write_deck(folder, header, netlist, overrides=()):
    """The trim deck; netlist is the cells' DC netlist from dc_netlist."""
    deck = Path(folder) / "trim.sp"
    deck.write_text("\n".join([
        "* Ramflat production trim",
        "* Longer iteration limits for the operating points of a run. KLU is left out, because on",
        "* the extracted blocks its factorisation stopped 6 of 90 temperature sweeps with a singular",
        "* matrix at a Q2 emitter, and the default solver finishes those same decks.",
        ".options itl1=300 itl2=300",
        f'.include "{header}"',
        *overrides,
        f'.include "{netlist}"',
        f'.include "{ROOT / "cells" / "ramflat.spice"}"',
        "vdd vdd 0 dc {vdd}",
        "ven en_drive 0 dc {vdd}",
        "* The code is one swept source, decoded into the six pin levels.",
        f"vcode code 0 dc {arithmetic.MIDDLE}",
        *code_drives(),
        f'.include "{ROOT / "benches" / "dut.spice"}"',
        ".end",
        "",
    ]))
    return deck


def sweep(session, source, start, stop, step, what):
    """VREF over a DC sweep of a source (or temp), checked for its length."""
    session.command(f"dc {source} {start} {stop} {step}")
    count = int(round((stop - start) / step)) + 1
    return arithmetic.finite(session.vector("v(vref)"), count, what)


def vref_at_code(session, code):
    session.command(f"alter vcode dc = {code}")
    session.command(f"option temp = {TRIM_TEMP_C}")
    session.command("op")
    return arithmetic.finite(session.vector("v(vref)"), 1, "VREF from ngspice")[0]


def trim(session, law, curves=None, code_sweep=True):
    """Figures of one part: the reading, the code, the check, the code sweep and the TC.

    law(error_mv) gives the designed VREF change from code 32 for every code. A dict given
    as curves receives the sweeps. Without code_sweep the step and range figures are left out.
    """
    reading = vref_at_code(session, arithmetic.MIDDLE)

    code = arithmetic.code_for(reading, law((reading - arithmetic.TARGET_V) * 1e3))
    trimmed = vref_at_code(session, code)
    figures = {
        "untrimmed_error_mv": (reading - arithmetic.TARGET_V) * 1e3,
        "trim_code": code,
        "trimmed_error_mv": abs(trimmed - arithmetic.TARGET_V) * 1e3,
    }
    if code_sweep:
        by_code = sweep(session, "vcode", 0, arithmetic.CODES - 1, 1, "VREF against code")
        steps = arithmetic.steps_mv(by_code)
        figures.update(
            min_step_mv=min(steps),
            max_step_mv=max(steps),
            range_low_mv=(by_code[0] - by_code[arithmetic.MIDDLE]) * 1e3,
            range_high_mv=(by_code[-1] - by_code[arithmetic.MIDDLE]) * 1e3,
        )
        if curves is not None:
            curves["by_code"] = by_code

    session.command(f"alter vcode dc = {code}")
    by_temperature = sweep(session, "temp", *SWEEP_C, "VREF against temperature")
    temperatures = [SWEEP_C[0] + SWEEP_C[2] * index for index in range(len(by_temperature))]
    if curves is not None:
        curves.update(temperatures=temperatures, by_temperature=by_temperature)

    figures["tc_ppm"] = arithmetic.box_tc_ppm(temperatures, by_temperature, trimmed)
    return figures


def has_mismatch(header):
    """True for a mismatch sample: the model header turns the kit's mismatch switch on."""
    text = Path(header).read_text()
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", text, re.M | re.I) is not None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--sheet-skew", default=os.environ.get("SIGNOFF_SHEET_SKEW", "0"),
                        help="1: poly high, diffusion low; -1: the reverse; 0: the corner as it is")
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("the model header and the cells' netlist are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST)")

    from trim import step_law

    try:
        overrides = skew_overrides(args.sheet_skew)
    except ValueError as error:
        parser.error(str(error))
    deck = write_deck(args.folder, args.header, dc_netlist(args.netlist, args.folder), overrides)
    log = open(Path(args.folder) / "trim_ngspice.log", "w")
    try:
        session = Session(echo=lambda line: print(line, file=log))
        for setting in ("set num_threads=1", "set ngbehavior=hsa"):
            session.command(setting)
        session.command(f"source {deck}")
        # The code sweep takes four fifths of a run. trim_monotonic judges it at the nominal
        # runs of every corner, so a mismatch sample makes the reading, the trim and the TC only.
        curves = {}
        figures = trim(session, step_law.law_mv, curves, code_sweep=not has_mismatch(args.header))
    except (SimulationError, arithmetic.BadReading) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    finally:
        log.close()
    write_curves(Path(args.folder), curves)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def write_curves(folder, curves):
    """VREF against code at 27 C and against temperature at the trimmed code, for the datasheet's plots."""
    if "by_code" in curves:
        (folder / "vref_by_code.dat").write_text(
            "".join(f"{code} {vref:.7f}\n" for code, vref in enumerate(curves["by_code"])))
    (folder / "vref_by_temperature.dat").write_text(
        "".join(f"{temp:g} {vref:.7f}\n" for temp, vref in zip(curves["temperatures"], curves["by_temperature"])))


if __name__ == "__main__":
    sys.exit(main())
