"""The opened top of the benches against the macro's own top."""

import re
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# nets of ramflat_open and the macro net each stands for
JOINED = {"core_in": "vref", "drain": "vref", "sense_ladder": "sense_a", "sense_core": "sense_a"}


def subcircuit(path, name):
    """Ports and element lines of one subcircuit, comments and blank lines dropped."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {name} in {path}")
    lines = [line.split() for line in match.group(2).splitlines() if line.strip() and not line.startswith("*")]
    return match.group(1).split(), lines


class OpenTop(unittest.TestCase):
    def test_same_elements_as_the_macro(self):
        ports, elements = subcircuit(ROOT / "cells" / "ramflat.spice", "ramflat")
        open_ports, open_elements = subcircuit(ROOT / "benches" / "ramflat_open.spice", "ramflat_open")
        self.assertEqual(open_ports[:len(ports)], ports)
        self.assertEqual(sorted(open_ports[len(ports):]), sorted(JOINED))
        joined = [[JOINED.get(word, word) for word in line] for line in open_elements]
        self.assertEqual(sorted(joined), sorted(elements))

    def test_a_changed_element_is_seen(self):
        _, elements = subcircuit(ROOT / "cells" / "ramflat.spice", "ramflat")
        _, open_elements = subcircuit(ROOT / "benches" / "ramflat_open.spice", "ramflat_open")
        changed = [[JOINED.get(word, word) for word in line] for line in open_elements]
        changed[0] = changed[0][:-1] + ["other_cell"]
        self.assertNotEqual(sorted(changed), sorted(elements))

    def test_a_missing_subcircuit_fails(self):
        with self.assertRaises(ValueError):
            subcircuit(ROOT / "cells" / "ramflat.spice", "nosuchcell")


class SearchLogicViews(unittest.TestCase):
    """The Icarus view of trim_search and its unpowered view must fit the top alike."""

    def test_views_share_their_ports(self):
        cosim, _ = subcircuit(ROOT / "benches" / "trim_search_cosim.spice", "trim_search")
        idle, _ = subcircuit(ROOT / "benches" / "trim_search_idle.spice", "trim_search")
        self.assertEqual(cosim, idle)

    def test_top_instance_fits_the_views(self):
        ports, _ = subcircuit(ROOT / "benches" / "trim_search_idle.spice", "trim_search")
        _, elements = subcircuit(ROOT / "cells" / "ramflat.spice", "ramflat")
        instances = [line for line in elements if line[-1] == "trim_search"]
        self.assertEqual(len(instances), 1)
        self.assertEqual(len(instances[0]) - 2, len(ports))


if __name__ == "__main__":
    unittest.main()
