import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
import flatten  # noqa: E402

CELL = """
.subckt pair a b bias vss
XM1 a bias tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad='int((nf+1)/2) * W/nf * 0.29'
XM2 b bias tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2
+ nf=1
XR1 tail vss vss sky130_fd_pr__res_high_po W=0.35 L=10
.ends
"""
LEVEL = """
.subckt core in1 in2 vb vss
* a comment
xleft in1 mid vb vss pair
xright mid in2 vb vss pair
cw mid vss 20f
.ends core
"""


class Flatten(unittest.TestCase):
    def flat(self, level=LEVEL, cell=CELL):
        level = flatten.subckts(level)
        return flatten.flatten(level["core"], flatten.subckts(cell))

    def test_inner_nets_and_devices_take_the_instance_name(self):
        lines = self.flat()
        self.assertEqual(len(lines), 7)
        self.assertEqual(lines[0], "xleft_XM1 in1 vb xleft_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 "
                                   "ad='int((nf+1)/2) * W/nf * 0.29'")
        self.assertEqual(lines[1], "xleft_XM2 mid vb xleft_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1")
        self.assertEqual(lines[3], "xright_XM1 mid vb xright_tail vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 "
                                   "ad='int((nf+1)/2) * W/nf * 0.29'")
        self.assertEqual(lines[5], "xright_XR1 xright_tail vss vss sky130_fd_pr__res_high_po W=0.35 L=10")
        self.assertEqual(lines[6], "cw mid vss 20f")

    def test_port_count_must_match(self):
        with self.assertRaises(flatten.FlattenError):
            self.flat(level=LEVEL.replace("xleft in1 mid vb vss pair", "xleft in1 mid vss pair"))

    def test_garbled_input_fails(self):
        with self.assertRaises(flatten.FlattenError):
            self.flat(cell=CELL.replace(".ends", ""))
        with self.assertRaises(flatten.FlattenError):
            self.flat(cell=CELL.replace("0.29'", "0.29"))
        with self.assertRaises(flatten.FlattenError):
            self.flat(cell=CELL.replace("XR1", "M7"))


if __name__ == "__main__":
    unittest.main()
