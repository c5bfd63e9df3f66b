import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "netlist"))
import merge_fingers  # noqa: E402

NETLIST = """* core, extracted
.subckt core a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=2 pd=5 as=1 ps=4 w=10 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2
+ ps=5 w=10 l=0.15
X3 a b b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=10 l=0.15
X4 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=5 w=5 l=0.15
X5 a g vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25
Cw0 a b 1.5e-15
.ends core
"""


class Merge(unittest.TestCase):
    def merged(self, text=NETLIST):
        return merge_fingers.merge(merge_fingers.joined(text))

    def test_parallel_fingers_become_one_device(self):
        lines = self.merged()
        self.assertEqual(lines[2], "X0 a g b vss sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=3 ad=3 as=6 pd=12 ps=15")
        # another gate, or another finger width, stays apart
        self.assertEqual(lines[3], "X3 a b b vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=1 as=2 pd=4 ps=5")
        self.assertEqual(lines[4], "X4 a g b vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1 as=2 pd=4 ps=5")
        # capacitors and the rest are kept as they are
        self.assertEqual(lines[5:], ["X5 a g vss sky130_fd_pr__cap_mim_m3_1 l=25 w=25", "Cw0 a b 1.5e-15",
                                     ".ends core"])
        self.assertEqual(len(lines), 8)

    def test_shorted_finger_splits_its_junctions(self):
        lines = self.merged(NETLIST.replace("X4 a g b", "X4 a g a"))
        self.assertIn("X4 a g a vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.5 as=1.5 pd=4.5 ps=4.5", lines)

    def test_garbled_input_fails(self):
        with self.assertRaises(merge_fingers.MergeError):
            self.merged(NETLIST.replace(" ps=5 w=10 l=0.15\nX3", " w=10 l=0.15\nX3"))
        with self.assertRaises(merge_fingers.MergeError):
            self.merged(NETLIST.replace("ad=2 pd=5", "ad=two pd=5"))
        with self.assertRaises(merge_fingers.MergeError):
            self.merged(NETLIST.replace("w=5 l=0.15", "w=5 l=0.15 m=2"))


if __name__ == "__main__":
    unittest.main()
