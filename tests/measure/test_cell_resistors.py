"""Poly resistor widths of the cells"""
import glob
import os
import re
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# the fixed-width cells the kit makes of each high-resistance poly (um)
KIT_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
TOLERANCE = 0.005
POLY_MODEL = re.compile(r"^sky130_fd_pr__res_x?high_po(_(\d)p(\d\d))?$")
NUMBER = re.compile(r"^[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?$")


def logical_lines(text):
    """Netlist lines with '+' continuations joined, comments dropped: (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def resistor_faults(text):
    """One message for each high-resistance poly instance whose width the kit doesn't make or
    can't be read, and the number of such instances found."""
    faults, found = [], 0
    for number, line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line)
        tokens = line.split()
        if not tokens[0].lower().startswith("x"):
            continue
        models = [t for t in tokens[1:] if "=" not in t and POLY_MODEL.match(t.lower())]
        if not models:
            continue
        found += 1
        named = POLY_MODEL.match(models[0].lower())
        params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        if named.group(1):
            width = float(f"{named.group(2)}.{named.group(3)}")
        elif "w" in params and NUMBER.match(params["w"]):
            width = float(params["w"])
        else:
            faults.append(f"line {number}: {tokens[0]} has no width that can be read")
            continue
        if not any(abs(width - w) <= TOLERANCE for w in KIT_WIDTHS):
            faults.append(f"line {number}: {tokens[0]} is {width} um wide, not a kit width")
    return faults, found


class KnownCases(unittest.TestCase):
    def setUp(self):
        print(f"test_cell_resistors: {self._testMethodName}", flush=True)

    def test_unmade_width_flagged(self):
        faults, found = resistor_faults("xr1 a b vss sky130_fd_pr__res_high_po w=2 l=6.46\n")
        self.assertEqual(found, 1)
        self.assertEqual(len(faults), 1)

    def test_width_on_continuation_flagged(self):
        text = "xr1 a b vss sky130_fd_pr__res_high_po\n+ l=6.46\n+ w = 2\n"
        faults, found = resistor_faults(text)
        self.assertEqual(found, 1)
        self.assertEqual(len(faults), 1)

    def test_extra_high_flagged(self):
        faults, _ = resistor_faults("xr1 a b vss sky130_fd_pr__res_xhigh_po w=1 l=20\n")
        self.assertEqual(len(faults), 1)

    def test_missing_width_flagged(self):
        faults, _ = resistor_faults("xr1 a b vss sky130_fd_pr__res_high_po l=6.46\n")
        self.assertEqual(len(faults), 1)

    def test_unread_width_flagged(self):
        faults, _ = resistor_faults("xr1 a b vss sky130_fd_pr__res_high_po w={wu} l=6.46\n")
        self.assertEqual(len(faults), 1)

    def test_kit_widths_pass(self):
        text = ("xr1 a b vss sky130_fd_pr__res_high_po w=2.85 l=6.46   $ w=2 in a comment\n"
                "xr2 a b vss SKY130_FD_PR__RES_HIGH_PO W=1.41 L=2.27\n"
                "xr3 a b vss sky130_fd_pr__res_xhigh_po\n+ w=0.69 l=20\n"
                "xr4 a b vss sky130_fd_pr__res_high_po_5p73 l=10\n"
                "* xr5 a b vss sky130_fd_pr__res_high_po w=2 l=1\n"
                "xr6 a b vss sky130_fd_pr__res_generic_po w=0.5 l=200\n")
        faults, found = resistor_faults(text)
        self.assertEqual(faults, [])
        self.assertEqual(found, 4)


class Cells(unittest.TestCase):
    def test_every_cell_at_kit_widths(self):
        paths = sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice")))
        self.assertTrue(paths, "no cell netlists found under cells/")
        total, faults = 0, []
        for path in paths:
            with open(path) as f:
                cell_faults, found = resistor_faults(f.read())
            name = os.path.relpath(path, ROOT)
            print(f"test_cell_resistors: {name}: {found} poly resistors, {len(cell_faults)} off the kit's widths",
                  flush=True)
            total += found
            faults += [f"{name} {message}" for message in cell_faults]
        self.assertGreater(total, 0, "no res_high_po or res_xhigh_po instance found in cells/")
        self.assertEqual(faults, [], "\n".join(faults))


if __name__ == "__main__":
    unittest.main()
