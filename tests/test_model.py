"""Unit tests of the model's fit arithmetic, its Icarus module and the model bench's failures."""

import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import bench, fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TEMPS = list(range(-40, 126, 11))

# a part near the typical fit
PART = {"IS_LN": -40.1, "XTI": 5.5, "EG": 1.11, "G": 1.048, "RA_R1": 4.61, "SHARE_ND": 0.85, "LEAK_MV": 1.3,
        "STEP_MV": 1.49, "BOW": -8e-5, "TRIM_SHARE_ND": 1.1, "OS_MV": -0.1, "OS_TC1": -0.003, "OS_TC2": -1e-5,
        "LINE_MV": 0.2, "VDD_NOM": 1.8}


class Equations(unittest.TestCase):
    def test_vbe_known_answer(self):
        # 27 C, 5 uA, ln I_S = -40: 25.866 mV * (ln 5e-6 + 40) = 718.9 mV
        vt = 8.617333262e-5 * 300.15
        self.assertAlmostEqual(fit.vbe(PART | {"IS_LN": -40.0}, 27.0, 5e-6), vt * (math.log(5e-6) + 40), places=12)
        self.assertAlmostEqual(fit.vbe(PART | {"IS_LN": -40.0}, 27.0, 5e-6), 0.71890, places=4)

    def test_vbe_at_125c_known_answer(self):
        # XTI 5 and EG 1.12 V at 125 C: I_S rises by exp(17.97), V_BE falls to 539.45 mV
        part = PART | {"IS_LN": -40.0, "XTI": 5.0, "EG": 1.12}
        self.assertAlmostEqual(fit.vbe(part, 125.0, 5e-6), 0.5394527, places=6)

    def test_vref_at_125c_code_0_known_answer(self):
        # every term worked out from the cell's equations apart from model/fit.py, leakage at its full 1.3 mV
        self.assertAlmostEqual(fit.vref(PART, 125.0, 1.98, 0), 1.1307200, places=6)

    def test_vbe_falls_with_temperature(self):
        self.assertLess(fit.vbe(PART, 125.0), fit.vbe(PART, -40.0) - 0.2)

    def test_step_law_known_answer(self):
        law = PART | {"STEP_MV": 1.5, "BOW": 1e-3}
        self.assertAlmostEqual(fit.law_mv(law, 0), 1.5 * -32 * (1 - 0.032), places=12)
        self.assertAlmostEqual(fit.law_mv(law, 63), 1.5 * 31 * (1 + 0.031), places=12)
        self.assertEqual(fit.law_mv(law, 32), 0.0)

    def test_trim_scales_with_absolute_temperature(self):
        part = PART | {"TRIM_SHARE_ND": 0.0}
        ratio = fit.trim_mv(part, 125.0, 0) / fit.trim_mv(part, 27.0, 0)
        self.assertAlmostEqual(ratio, 398.15 / 300.15, places=9)

    def test_supply_moves_vref_by_the_line_sensitivity(self):
        moved = fit.vref(PART, 27.0, 1.9, 32) - fit.vref(PART, 27.0, 1.8, 32)
        self.assertAlmostEqual(moved, 0.1 * 0.2e-3, places=12)

    def test_typical_part_is_near_1v2(self):
        for temp in (-40.0, 27.0, 125.0):
            self.assertAlmostEqual(fit.vref(PART, temp, 1.8, 32), 1.2, delta=5e-3)


class Fits(unittest.TestCase):
    def test_pnp_law_is_recovered(self):
        vbe = [fit.vbe(PART, temp, fit.PNP_CURRENT_A * (temp + 273.15) / 300.15) for temp in TEMPS]
        found = fit.fit_pnp(TEMPS, vbe)
        for name in ("IS_LN", "XTI", "EG"):
            self.assertAlmostEqual(found[name], PART[name], places=6, msg=name)

    def test_core_is_recovered(self):
        core = [fit.core_vref(PART, temp) for temp in TEMPS]
        found = fit.fit_core(PART | {"G": 1.0, "RA_R1": 1.0, "SHARE_ND": 0.0, "LEAK_MV": 0.0}, TEMPS, core)
        for name in ("G", "RA_R1", "SHARE_ND", "LEAK_MV"):
            self.assertAlmostEqual(found[name], PART[name], places=6, msg=name)

    def test_core_of_opposite_curvature_gives_another_share(self):
        core = [fit.core_vref(PART, temp) - 2e-7 * (temp - 40) ** 2 for temp in TEMPS]
        self.assertNotAlmostEqual(fit.fit_core(PART, TEMPS, core)["SHARE_ND"], PART["SHARE_ND"], places=2)

    def test_law_is_recovered(self):
        volts = [1.2 + fit.law_mv(PART, code) * 1e-3 for code in range(64)]
        found = fit.fit_law(volts)
        self.assertAlmostEqual(found["STEP_MV"], 1.49, places=9)
        self.assertAlmostEqual(found["BOW"], -8e-5, places=9)

    def test_falling_law_gives_a_negative_step(self):
        volts = [1.2 - (code - 32) * 1.5e-3 for code in range(64)]
        self.assertAlmostEqual(fit.fit_law(volts)["STEP_MV"], -1.5, places=9)

    def test_trim_share_is_recovered(self):
        shifts = {code: [fit.trim_mv(PART, temp, code) for temp in TEMPS] for code in (0, 63)}
        self.assertAlmostEqual(fit.fit_trim_share(PART | {"TRIM_SHARE_ND": 0.0}, TEMPS, shifts)["TRIM_SHARE_ND"], 1.1, places=5)

    def test_offset_is_recovered(self):
        offsets = [-0.1 - 0.003 * (temp - 27) - 1e-5 * (temp - 27) ** 2 for temp in TEMPS]
        found = fit.fit_offset(TEMPS, offsets, 0.2, 1.8)
        self.assertAlmostEqual(found["OS_MV"], -0.1, places=9)
        self.assertAlmostEqual(found["OS_TC1"], -0.003, places=9)
        self.assertAlmostEqual(found["OS_TC2"], -1e-5, places=9)

    def test_solve_known_answer(self):
        self.assertEqual([round(value, 12) for value in fit.solve([[1, 1], [1, -1], [2, 0]], [3, 1, 4])], [2.0, 1.0])


class BadOutput(unittest.TestCase):
    def test_a_missing_point_is_refused(self):
        vbe = [0.7 - 0.002 * temp for temp in TEMPS]
        with self.assertRaises(fit.BadData):
            fit.fit_pnp(TEMPS, vbe[:-1])

    def test_garbled_values_are_refused(self):
        for garbled in ([], ["0.7", "v(e)"], [None], [math.nan], "x"):
            with self.assertRaises(fit.BadData):
                fit.finite(garbled)
        with self.assertRaises(fit.BadData):
            fit.fit_core(PART, TEMPS, [1.2] * (len(TEMPS) - 1) + [math.inf])

    def test_a_short_vector_from_ngspice_fails_the_bench(self):
        class ShortSession:
            def command(self, text):
                return []

            def vector(self, name):
                return [0.7, 0.6]

        with self.assertRaises(fit.BadData):
            bench.simulate({name: "deck" for name in ("pnp", "core", "amplifier", "whole")}, 1.8, ShortSession())

    def test_a_garbled_netlist_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py"),
                                     "--header", str(CASES / "model_header.spice"),
                                     "--netlist", str(CASES / "model_garbled_netlist.spice"),
                                     "--vdd", "1.8", "--folder", folder], capture_output=True, text=True, timeout=300)
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("model bench failed", result.stderr)
        self.assertNotIn("max_error_mv", result.stdout)


class Icarus(unittest.TestCase):
    def test_the_module_gives_the_fit_equations(self):
        points = [(temp, vdd, code) for temp in (-40.0, 27.0, 125.0) for vdd, code in ((1.62, 0), (1.8, 32), (1.98, 63))]
        with tempfile.TemporaryDirectory() as folder:
            volts = bench.run_icarus(folder, PART, points)
        for point, volt in zip(points, volts):
            self.assertAlmostEqual(volt, fit.vref(PART, *point), delta=1e-8, msg=str(point))


if __name__ == "__main__":
    unittest.main()
