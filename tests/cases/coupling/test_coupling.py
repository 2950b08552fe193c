import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "../../../doc/study"))
import coupling as c


def netlist(text):
    f = tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False)
    f.write(text)
    f.close()
    return f.name


NETLIST = """* threshold, extracted by Magic
.subckt threshold VDD VSS NBIAS VTH IDIV
X0 VTH pgate pt4 VDD sky130_fd_pr__pfet_01v8 w=2 l=16
C0 VDD VTH 4.1e-14
C1 VTH pt4 7.4e-14
C2 pgate VTH 1.9e-14
C3 VTH VSS 1.1e-13
C4 VTH pt1 2.4e-15
C5 pt4 VTH 1e-15
.ends threshold
"""


class Coupling(unittest.TestCase):
    def test_sums_the_matched_nets_and_names_the_largest_three_in_either_order(self):
        total, largest = c.coupling(netlist(NETLIST), "VTH", ["VDD", "PGATE", "pt*"])
        self.assertAlmostEqual(total * 1e15, 41 + 75 + 19 + 2.4, places=6)
        self.assertEqual([n for n, _ in largest], ["pt4", "VDD", "pgate"])
        swapped = NETLIST.replace("C0 VDD VTH 4.1e-14", "C0 VDD VTH 9e-14")
        _, largest = c.coupling(netlist(swapped), "VTH", ["VDD", "PGATE", "pt*"])
        self.assertEqual([n for n, _ in largest], ["VDD", "pt4", "pgate"])

    def test_a_net_not_in_the_patterns_is_left_out(self):
        total, _ = c.coupling(netlist(NETLIST), "VTH", ["VDD"])
        self.assertAlmostEqual(total, 4.1e-14)

    def test_units_in_a_suffix_read(self):
        total, _ = c.coupling(netlist("C1 a b 2f\nC2 a c 0.5p\n"), "a", ["b", "c"])
        self.assertAlmostEqual(total, 502e-15)

    def test_missing_garbled_or_untouched_input_fails(self):
        for text, net in [("* nothing\n", "VTH"), ("C1 VTH VDD\n", "VTH"), ("C1 VTH VDD 4x\n", "VTH"), (NETLIST, "NOSUCH")]:
            with self.assertRaises(c.CouplingError):
                c.coupling(netlist(text), net, ["VDD"])
        with self.assertRaises(c.CouplingError):
            c.coupling("/nonexistent.spice", "VTH", ["VDD"])


if __name__ == "__main__":
    unittest.main()
