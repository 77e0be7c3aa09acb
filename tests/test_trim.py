"""Unit tests of the production trim's arithmetic and of its ngspice session."""

import math
import re
import sys
import subprocess
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trim import arithmetic, procedure, step_law  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
LINEAR_LAW = [(code - 32) * 1.5 for code in range(64)]


class CodeChoice(unittest.TestCase):
    def test_high_reading_takes_a_low_code(self):
        # 30 mV high needs -30 mV, which is 20 codes down at 1.5 mV
        self.assertEqual(arithmetic.code_for(1.230, LINEAR_LAW), 12)

    def test_low_reading_takes_a_high_code(self):
        self.assertEqual(arithmetic.code_for(1.1775, LINEAR_LAW), 47)

    def test_reading_on_target_keeps_the_middle(self):
        self.assertEqual(arithmetic.code_for(1.2003, LINEAR_LAW), 32)

    def test_beyond_the_range_takes_the_end_code(self):
        self.assertEqual(arithmetic.code_for(1.300, LINEAR_LAW), 0)
        self.assertEqual(arithmetic.code_for(1.100, LINEAR_LAW), 63)

    def test_graded_law_is_read_as_a_table(self):
        # steps of 1 mV below the middle and 2 mV above: 8 mV low is four codes up, 8 mV high eight down
        graded = [(code - 32) * (2.0 if code > 32 else 1.0) for code in range(64)]
        self.assertEqual(arithmetic.code_for(1.192, graded), 36)
        self.assertEqual(arithmetic.code_for(1.208, graded), 24)

    def test_a_law_off_zero_at_the_middle_is_refused(self):
        with self.assertRaises(arithmetic.BadReading):
            arithmetic.code_for(1.2, [value + 1 for value in LINEAR_LAW])

    def test_a_short_law_is_refused(self):
        with self.assertRaises(arithmetic.BadReading):
            arithmetic.code_for(1.2, LINEAR_LAW[:63])


class BoxTc(unittest.TestCase):
    temperatures = [-40, 27, 125]

    def test_known_answer(self):
        # 2.2 mV of spread over 165 C at 1.2 V
        tc = arithmetic.box_tc_ppm(self.temperatures, [1.1990, 1.2000, 1.2012], 1.2)
        self.assertAlmostEqual(tc, 11.111, places=3)

    def test_extremes_in_either_order(self):
        rising = arithmetic.box_tc_ppm(self.temperatures, [1.1990, 1.2000, 1.2012], 1.2)
        falling = arithmetic.box_tc_ppm(self.temperatures, [1.2012, 1.2000, 1.1990], 1.2)
        bowed = arithmetic.box_tc_ppm(self.temperatures, [1.2000, 1.2012, 1.1990], 1.2)
        self.assertAlmostEqual(rising, falling, places=9)
        self.assertAlmostEqual(rising, bowed, places=9)

    def test_span_comes_from_the_temperatures(self):
        tc = arithmetic.box_tc_ppm([0, 50], [1.2, 1.2006], 1.2)
        self.assertAlmostEqual(tc, 10.0, places=6)

    def test_a_point_missing_is_refused(self):
        with self.assertRaises(arithmetic.BadReading):
            arithmetic.box_tc_ppm(self.temperatures, [1.2, 1.2], 1.2)

    def test_a_nan_is_refused(self):
        with self.assertRaises(arithmetic.BadReading):
            arithmetic.box_tc_ppm(self.temperatures, [1.2, math.nan, 1.2], 1.2)


class Steps(unittest.TestCase):
    def ramp(self, small_at):
        volts, level = [], 1.152
        for code in range(64):
            volts.append(level)
            level += 0.0010 if code == small_at else 0.0015
        return volts

    def test_smallest_step_early_or_late(self):
        for small_at in (3, 60):
            steps = arithmetic.steps_mv(self.ramp(small_at))
            self.assertEqual(len(steps), 63)
            self.assertAlmostEqual(min(steps), 1.0, places=9)
            self.assertAlmostEqual(max(steps), 1.5, places=9)

    def test_falling_law_gives_negative_steps(self):
        steps = arithmetic.steps_mv(list(reversed(self.ramp(10))))
        self.assertAlmostEqual(max(steps), -1.0, places=9)
        self.assertAlmostEqual(min(steps), -1.5, places=9)


class Readings(unittest.TestCase):
    def test_garbled_values_are_refused(self):
        for garbled in ([], ["1.2", "abc"], [None], [math.inf], "x"):
            with self.assertRaises(arithmetic.BadReading):
                arithmetic.finite(garbled)


class FakeSession:
    """A linear part: VREF = 1.2 V + offset + 1.5 mV per code from 32 + a parabola in temperature."""

    def __init__(self, offset_mv, step_mv=1.5, curvature=-2e-7, vector_length=None):
        self.offset, self.step, self.curvature = offset_mv * 1e-3, step_mv * 1e-3, curvature
        self.code, self.temperature, self.points, self.vector_length = 32, 27.0, [], vector_length

    def command(self, text):
        if match := re.fullmatch(r"alter vcode dc = (\d+)", text):
            self.code = int(match[1])
        elif match := re.fullmatch(r"option temp = (\S+)", text):
            self.temperature = float(match[1])
        elif text == "op":
            self.points = [(self.code, self.temperature)]
        elif match := re.fullmatch(r"dc (vcode|temp) (\S+) (\S+) (\S+)", text):
            start, stop, step = map(float, match.groups()[1:])
            values = [start + step * index for index in range(int(round((stop - start) / step)) + 1)]
            if match[1] == "vcode":
                self.points = [(int(value), self.temperature) for value in values]
            else:
                self.points = [(self.code, value) for value in values]
        else:
            raise AssertionError(f"unexpected command {text}")
        return []

    def vector(self, name):
        assert name == "v(vref)"
        values = [1.2 + self.offset + self.step * (code - 32) + self.curvature * (temp - 27) ** 2 for code, temp in self.points]
        return values[: self.vector_length] if self.vector_length is not None else values


class Procedure(unittest.TestCase):
    def test_figures_of_a_linear_part(self):
        figures = procedure.trim(FakeSession(offset_mv=22.0), lambda error: LINEAR_LAW)
        self.assertAlmostEqual(figures["untrimmed_error_mv"], 22.0, places=6)
        self.assertEqual(figures["trim_code"], 17)
        self.assertAlmostEqual(figures["trimmed_error_mv"], 0.5, places=6)
        self.assertAlmostEqual(figures["min_step_mv"], 1.5, places=6)
        self.assertAlmostEqual(figures["range_low_mv"], -48.0, places=6)
        self.assertAlmostEqual(figures["range_high_mv"], 46.5, places=6)
        # parabola: highest at 26 C (the sweep has no 27), lowest at 125 C, over 165 C and 1.1995 V
        self.assertAlmostEqual(figures["tc_ppm"], 2e-7 * (98 ** 2 - 1 ** 2) / (1.1995 * 165) * 1e6, places=6)

    def test_a_low_part_trims_upwards(self):
        figures = procedure.trim(FakeSession(offset_mv=-31.0), lambda error: LINEAR_LAW)
        self.assertAlmostEqual(figures["untrimmed_error_mv"], -31.0, places=6)
        self.assertEqual(figures["trim_code"], 53)

    def test_a_short_sweep_from_ngspice_fails(self):
        with self.assertRaises(arithmetic.BadReading):
            procedure.trim(FakeSession(offset_mv=0.0, vector_length=1), lambda error: LINEAR_LAW)


class StepLaw(unittest.TestCase):
    def test_no_error_gives_the_designed_1p5_mv_step(self):
        law = step_law.law_mv(0.0)
        self.assertEqual(law[32], 0.0)
        self.assertAlmostEqual(law[33], 1.5, places=9)
        self.assertAlmostEqual(law[0], -48.0, places=9)

    def test_a_high_reading_widens_the_step_and_a_low_one_narrows_it(self):
        # 24.39 mV of error is 10 % of step at a slope of 0.0041 per mV
        self.assertAlmostEqual(step_law.law_mv(24.39)[33], 1.65, places=3)
        self.assertAlmostEqual(step_law.law_mv(-24.39)[33], 1.35, places=3)

    def test_the_procedure_hands_the_reading_error_in_mv_to_the_law(self):
        seen = []

        def law(error_mv):
            seen.append(error_mv)
            return LINEAR_LAW

        procedure.trim(FakeSession(offset_mv=22.0), law)
        self.assertEqual(len(seen), 1)
        self.assertAlmostEqual(seen[0], 22.0, places=6)


class SheetSkew(unittest.TestCase):
    def test_poly_high_sets_poly_up_and_diffusion_down(self):
        lines = procedure.skew_overrides("1")
        self.assertEqual(len(lines), 3)
        self.assertIn("sw_sky130_fd_pr__res_high_po_rs = {370.0}", lines[0])
        self.assertIn("sw_poly_head_res = {1.125}", lines[1])
        self.assertIn("sw_rdn = {108.0}", lines[2])

    def test_poly_low_is_the_reverse(self):
        lines = procedure.skew_overrides("-1")
        self.assertIn("{277.0}", lines[0])
        self.assertIn("{0.875}", lines[1])
        self.assertIn("{132.0}", lines[2])

    def test_no_skew_adds_nothing(self):
        self.assertEqual(procedure.skew_overrides("0"), [])

    def test_an_unknown_skew_is_refused(self):
        for value in ("2", "0.5", "high", "", "inf", "nan"):
            with self.assertRaises(ValueError):
                procedure.skew_overrides(value)


class DcNetlist(unittest.TestCase):
    def test_capacitors_go_and_the_rest_stays(self):
        with tempfile.TemporaryDirectory() as folder:
            lines = procedure.dc_netlist(CASES / "extracted_cell.spice", folder).read_text().splitlines()
        self.assertEqual(lines, [
            "* a cell as the extraction writes it, with a capacitor continued on a second line",
            ".subckt divider top mid bottom vss",
            "X0 top mid vss sky130_fd_pr__res_high_po_1p41 l=10",
            "X1 mid bottom vss sky130_fd_pr__res_high_po_1p41",
            "+ l=12",
            ".ends",
        ])


class MismatchHeader(unittest.TestCase):
    def test_a_sample_is_seen_and_a_nominal_run_is_not(self):
        with tempfile.TemporaryDirectory() as folder:
            sample = Path(folder) / "sample.spice"
            sample.write_text("* tt sample 3\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
            nominal = Path(folder) / "nominal.spice"
            nominal.write_text("* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n")
            self.assertTrue(procedure.has_mismatch(sample))
            self.assertFalse(procedure.has_mismatch(nominal))

    def test_a_sample_trim_leaves_the_steps_out(self):
        figures = procedure.trim(FakeSession(offset_mv=3.0), lambda error_mv: LINEAR_LAW, code_sweep=False)
        self.assertEqual(set(figures), {"untrimmed_error_mv", "trim_code", "trimmed_error_mv", "tc_ppm"})


class NgspiceSession(unittest.TestCase):
    """The session on real ngspice, with small decks of plain elements.

    Each case runs in a fresh process, because libngspice is one instance per
    process and stays unusable once a failed deck has asked it to exit.
    """

    def session_says(self, *commands, read="v(vref)"):
        script = "\n".join([
            "import sys",
            f"sys.path.insert(0, {str(ROOT)!r})",
            "from trim.session import Session, SimulationError",
            "session = Session()",
            "try:",
            *(f"    session.command({command!r})" for command in commands),
            f"    print('VALUE', session.value({read!r}))",
            "except SimulationError as error:",
            "    print('FAILED', error)",
        ])
        done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120)
        self.assertEqual(done.returncode, 0, done.stderr)
        return done.stdout.split("\n")[-2] if done.stdout.strip() else ""

    def test_a_divider_reads_back(self):
        said = self.session_says(f"source {CASES / 'divider.sp'}", "op")
        self.assertTrue(said.startswith("VALUE"), said)
        self.assertAlmostEqual(float(said.split()[1]), 1.2, places=9)

    def test_a_missing_vector_fails(self):
        said = self.session_says(f"source {CASES / 'divider.sp'}", "op", read="v(nowhere)")
        self.assertTrue(said.startswith("FAILED"), said)

    def test_a_garbled_deck_fails(self):
        said = self.session_says(f"source {CASES / 'garbled.sp'}", "op")
        self.assertTrue(said.startswith("FAILED"), said)

    def test_a_missing_deck_fails(self):
        said = self.session_says(f"source {CASES / 'absent.sp'}", "op")
        self.assertTrue(said.startswith("FAILED"), said)


if __name__ == "__main__":
    unittest.main()
