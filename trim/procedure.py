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
SWEEP_C = (-40, 125, 5)


def top_cell_text(path):
    """The top subcircuit without its own includes, so that the leaf cells given beside it are the ones simulated."""
    return "\n".join(line for line in Path(path).read_text().split("\n") if not re.match(r"(?i)\s*\.inc", line))


def write_deck(folder, header, netlist, overrides=()):
    deck = Path(folder) / "trim.sp"
    deck.write_text("\n".join([
        "* Ramflat production trim",
        f'.include "{header}"',
        *overrides,
        f'.include "{netlist}"',
        top_cell_text(ROOT / "cells" / "ramflat.spice"),
        "vdd vdd 0 dc {vdd}",
        "ven en_drive 0 dc {vdd}",
        *(f"vtrim{bit} trim{bit}_drive 0 dc 0" for bit in range(6)),
        f'.include "{ROOT / "benches" / "dut.spice"}"',
        ".end",
        "",
    ]))
    return deck


def apply_code(session, code, vdd):
    for bit in range(6):
        level = vdd if code >> bit & 1 else 0
        session.command(f"alter vtrim{bit} dc = {level}")


def vref_at(session, temperatures):
    """VREF over a temperature sweep (start, stop, step), checked for its length."""
    start, stop, step = temperatures
    session.command(f"dc temp {start} {stop} {step}")
    count = int(round((stop - start) / step)) + 1
    return arithmetic.finite(session.vector("v(vref)"), count, "VREF from ngspice")


def trim(session, vdd, law_mv):
    """Figures of one part: the reading, the code, the check, the TC and the code sweep."""
    at_trim = (TRIM_TEMP_C, TRIM_TEMP_C, 1)
    apply_code(session, arithmetic.MIDDLE, vdd)
    reading = vref_at(session, at_trim)[0]

    code = arithmetic.code_for(reading, law_mv)
    apply_code(session, code, vdd)
    trimmed = vref_at(session, at_trim)[0]
    sweep = vref_at(session, SWEEP_C)
    temperatures = [SWEEP_C[0] + SWEEP_C[2] * index for index in range(len(sweep))]

    by_code = []
    for each in range(arithmetic.CODES):
        apply_code(session, each, vdd)
        by_code.append(vref_at(session, at_trim)[0])
    steps = arithmetic.steps_mv(by_code)

    return {
        "untrimmed_error_mv": (reading - arithmetic.TARGET_V) * 1e3,
        "trim_code": code,
        "trimmed_error_mv": abs(trimmed - arithmetic.TARGET_V) * 1e3,
        "tc_ppm": arithmetic.box_tc_ppm(temperatures, sweep, trimmed),
        "min_step_mv": min(steps),
        "max_step_mv": max(steps),
        "range_low_mv": (by_code[0] - by_code[arithmetic.MIDDLE]) * 1e3,
        "range_high_mv": (by_code[-1] - by_code[arithmetic.MIDDLE]) * 1e3,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    args = parser.parse_args()
    if not args.header or not args.netlist or not args.vdd == args.vdd:
        parser.error("the model header, the cells' netlist and vdd are needed (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD)")

    from trim import step_law

    deck = write_deck(args.folder, args.header, args.netlist)
    log = open(Path(args.folder) / "trim_ngspice.log", "w")
    try:
        session = Session(echo=lambda line: print(line, file=log))
        for setting in ("set num_threads=1", "set ngbehavior=hsa"):
            session.command(setting)
        session.command(f"source {deck}")
        figures = trim(session, args.vdd, step_law.LAW_MV)
    except (SimulationError, arithmetic.BadReading) as error:
        print(f"trim failed: {error}", file=sys.stderr)
        return 1
    finally:
        log.close()
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
