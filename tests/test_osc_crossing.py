# Tests of the doubled wire loads of the osc crossing deck

import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = os.path.join(ROOT, "ip", "vco.spice")
DECK = os.path.join(ROOT, "bench", "osc_crossing.sp")


def capacitors(path, prefix):
    """{name without prefix: (net, value)} of the two-terminal capacitors to vss named prefix*."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) == 4 and words[0].startswith(prefix) and words[2] == "vss":
                found[words[0][len(prefix):]] = (words[1], words[3])
    return found


def cell_pins(path):
    with open(path) as handle:
        for line in handle:
            if line.startswith(".subckt vco "):
                return line.split()[2:]
    raise AssertionError("no .subckt vco line in " + path)


class DoubledLoads(unittest.TestCase):
    def test_every_wire_load_has_a_twin(self):
        print("osc crossing deck: every cw_ load of the ring has a twin", file=sys.stderr)
        pins = cell_pins(CELL)
        originals = capacitors(CELL, "cw_")
        twins = capacitors(DECK, "cx_")
        self.assertGreater(len(originals), 20)
        self.assertEqual(sorted(twins), sorted(originals))
        for name, (net, value) in originals.items():
            expected = net if net in pins else "xvco." + net
            self.assertEqual(twins[name], (expected, value), name)


if __name__ == "__main__":
    unittest.main()
