import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import loops  # noqa: E402

CASES = ROOT / "tests" / "cases"


def poles(frequency, gain, *corners):
    s = 2j * math.pi * frequency
    result = gain
    for corner in corners:
        result = result / (1 + s / (2 * math.pi * corner))
    return result


def exact_margin(gain, *corners):
    """Crossing of a gain with real poles, by bisection on the closed form."""
    low, high = 1.0, 1e13
    for _ in range(300):
        middle = math.sqrt(low * high)
        magnitude = gain / math.prod(math.sqrt(1 + (middle / corner) ** 2) for corner in corners)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - sum(math.degrees(math.atan(low / corner)) for corner in corners), low


def probe_runs(frequency, amplifier, feedback, source, load):
    """What the probe would read around an amplifier with output resistance
    `source`, a load `load` on the driven side and a return path `feedback`
    from the driven side to the amplifier input."""
    vy = -1 / (1 + amplifier * feedback + source / load)
    vx = vy + 1
    v = 1 / (1 / load + (1 + amplifier * feedback) / source)
    current = -(1 + amplifier * feedback) * v / source
    expected = amplifier * feedback * load / (source + load)
    return vx, vy, current, expected


class PhaseMargin(unittest.TestCase):
    frequency = np.logspace(2, 10, 1601)

    def test_known_loops(self):
        for gain, corners in ((1000, (1e5, 50e6)), (300, (2e4, 3e6)), (10, (1e6, 1e6)), (1e4, (1e4, 2e6, 5e6))):
            margin, crossing = loops.phase_margin(self.frequency, poles(self.frequency, gain, *corners))
            expected, expected_crossing = exact_margin(gain, *corners)
            self.assertAlmostEqual(margin, expected, delta=0.3)
            self.assertAlmostEqual(crossing / expected_crossing, 1, delta=0.01)

    def test_unstable_loop_is_negative(self):
        margin, _ = loops.phase_margin(self.frequency, poles(self.frequency, 1e4, 1e4, 2e6, 5e6))
        self.assertLess(margin, -20)

    def test_delay_lowers_margin(self):
        gain = poles(self.frequency, 1000, 1e5, 50e6)
        margin, crossing = loops.phase_margin(self.frequency, gain)
        late, _ = loops.phase_margin(self.frequency, gain * np.exp(-2j * math.pi * self.frequency * 1e-9))
        self.assertAlmostEqual(margin - late, 360 * crossing * 1e-9, delta=0.3)

    def test_worst_of_two_crossings(self):
        s = 2j * math.pi * self.frequency
        centre, quality = 2 * math.pi * 5e8, 10
        peak = 1 + 100 * (s / (centre * quality)) / (1 + s / (centre * quality) + (s / centre) ** 2)
        plain = loops.phase_margin(self.frequency, poles(self.frequency, 1000, 1e5, 50e6))
        margin, crossing = loops.phase_margin(self.frequency, poles(self.frequency, 1000, 1e5, 50e6) * peak)
        self.assertGreater(crossing, 5e8)
        self.assertLess(margin, plain[0] - 30)

    def test_positive_feedback_fails(self):
        with self.assertRaises(loops.LoopError):
            loops.phase_margin(self.frequency, -poles(self.frequency, 1000, 1e5, 50e6))

    def test_no_crossing_fails(self):
        with self.assertRaises(loops.LoopError):
            loops.phase_margin(self.frequency, poles(self.frequency, 0.5, 1e5, 50e6))


class Tian(unittest.TestCase):
    def setUp(self):
        self.frequency = np.logspace(3, 9, 301)
        s = 2j * math.pi * self.frequency
        self.amplifier = 2000 / (1 + s / (2 * math.pi * 1e5))
        self.feedback = 0.2 / (1 + s / (2 * math.pi * 2e7))
        self.source = 300.0
        self.load = 1 / (1 / 1500 + s * 2e-12)

    def test_single_probe(self):
        vx, vy, current, expected = probe_runs(self.frequency, self.amplifier, self.feedback, self.source, self.load)
        np.testing.assert_allclose(loops.tian(vx, vy, current), expected, rtol=1e-9)

    def test_differential_and_common_mode(self):
        vx, vy, current, expected = probe_runs(self.frequency, self.amplifier, self.feedback, self.source, self.load)
        _, _, current_cm, expected_cm = probe_runs(self.frequency, self.amplifier / 3, self.feedback,
                                                   self.source, self.load)
        vx_cm, vy_cm, _, _ = probe_runs(self.frequency, self.amplifier / 3, self.feedback, self.source, self.load)
        # antiphase drive sees the differential loop, in-phase drive the common-mode loop
        differential = loops.combine((vx, -vx, vy, -vy, None, None), (None,) * 4 + (current, -current), "dm")
        common = loops.combine((vx_cm, vx_cm, vy_cm, vy_cm, None, None), (None,) * 4 + (current_cm, current_cm), "cm")
        np.testing.assert_allclose(differential, expected, rtol=1e-9)
        np.testing.assert_allclose(common, expected_cm, rtol=1e-9)

    def test_margin_through_the_probe(self):
        vx, vy, current, expected = probe_runs(self.frequency, self.amplifier, self.feedback, self.source, self.load)
        from_probe = loops.phase_margin(self.frequency, loops.tian(vx, vy, current))
        direct = loops.phase_margin(self.frequency, expected)
        self.assertAlmostEqual(from_probe[0], direct[0], places=6)
        self.assertTrue(20 < direct[0] < 120)


def two_line_runs(gain, source, load):
    """The four probe runs of a loop broken on two lines, for an amplifier
    matrix `gain` that senses the driven side (2 x 2 at each frequency), a
    driving-side output impedance `source` and a driven-side load `load`: vx =
    -gain vy - source ix and vy = load iy. Each run is (vx_p, vx_n, vy_p, vy_n,
    i_p, i_n) with i the probe current from the driving to the driven side."""
    runs = {}
    for mode, drive in (("dm", np.array([1, -1])), ("cm", np.array([1, 1]))):
        voltage, current = [], []
        for g, zs, zl in zip(gain, source, load):
            i = -np.linalg.solve(g @ zl + zs + zl, drive)
            vy = zl @ i
            voltage.append(np.concatenate([vy + drive, vy, i]))
            iy = np.linalg.solve((np.eye(2) + g) @ zl + zs, zs @ drive)
            v = zl @ iy
            current.append(np.concatenate([v, v, iy - drive]))
        runs[mode, "v"] = list(np.array(voltage).T)
        runs[mode, "i"] = list(np.array(current).T)
    return runs


class TwoLines(unittest.TestCase):
    """Loops broken on both outputs of a fully differential amplifier."""

    def setUp(self):
        self.frequency = np.logspace(2, 9, 281)
        s = 2j * math.pi * self.frequency
        self.differential = 3000 / (1 + s / (2 * math.pi * 3e3)) / (1 + s / (2 * math.pi * 3e7))
        self.common = 40 / (1 + s / (2 * math.pi * 2e5)) / (1 + s / (2 * math.pi * 8e6))
        self.count = len(self.frequency)
        to_lines = np.array([[1, 1], [-1, 1]]) / 2  # columns: dm and cm shapes, half amplitude
        from_lines = np.array([[1, -1], [1, 1]])
        self.gain = np.array([to_lines @ np.diag([d, c]) @ from_lines
                              for d, c in zip(self.differential, self.common)])
        self.source = np.array([np.eye(2) * 400.0] * self.count)
        self.load = np.array([np.eye(2) / (1 / 1200 + x * 3e-12) for x in s])

    def runs(self, gain, source, load):
        r = two_line_runs(gain, source, load)
        return r["dm", "v"], r["cm", "v"], r["dm", "i"], r["cm", "i"]

    def test_symmetric_circuit_gives_the_two_modes(self):
        voltage_dm, voltage_cm, current_dm, current_cm = self.runs(self.gain, self.source, self.load)
        dm, cm = loops.two_line_loops(voltage_dm, voltage_cm, current_dm, current_cm)
        share = self.load[:, 0, 0] / (self.load[:, 0, 0] + 400)
        np.testing.assert_allclose(dm, self.differential * share, rtol=1e-7)
        np.testing.assert_allclose(cm, self.common * share, rtol=1e-7)
        # and the one-line readings of antiphase and in-phase drive agree
        np.testing.assert_allclose(loops.combine(voltage_dm, current_dm, "dm"), dm, rtol=1e-7)
        np.testing.assert_allclose(loops.combine(voltage_cm, current_cm, "cm"), cm, rtol=1e-7)

    def test_named_by_shape_not_size(self):
        # a common-mode loop stronger than the differential one keeps its name
        voltage_dm, voltage_cm, current_dm, current_cm = self.runs(
            np.array([np.array([[1, 1], [-1, 1]]) / 2 @ np.diag([c, d]) @ np.array([[1, -1], [1, 1]])
                      for d, c in zip(self.differential, self.common)]), self.source, self.load)
        dm, cm = loops.two_line_loops(voltage_dm, voltage_cm, current_dm, current_cm)
        self.assertLess(abs(dm[0]), abs(cm[0]))
        self.assertAlmostEqual(abs(cm[0]) / abs(dm[0]), abs(self.differential[0]) / abs(self.common[0]), delta=1e-6)

    def test_one_line_held_stays_exact(self):
        # the p line's driven side held by a low impedance, as with one switch on
        load = self.load.copy()
        load[:, 0, 0] = 1 / (1 / load[:, 0, 0] + 1 / 30.0)
        voltage_dm, voltage_cm, current_dm, current_cm = self.runs(self.gain, self.source, load)
        dm, cm = loops.two_line_loops(voltage_dm, voltage_cm, current_dm, current_cm)
        exact = np.array([np.linalg.eigvals(g @ zl @ np.linalg.inv(zl + zs))
                          for g, zs, zl in zip(self.gain, self.source, load)])
        for locus in (dm, cm):
            nearest = np.min(np.abs(exact - locus[:, None]), axis=1)
            np.testing.assert_array_less(nearest, 1e-7 * np.abs(locus) + 1e-12)
        # the larger locus at low frequency is the differential one here
        self.assertGreater(abs(dm[0]), abs(cm[0]))

    def test_lines_swapped_give_the_same_loops(self):
        load = self.load.copy()
        load[:, 1, 1] = 1 / (1 / load[:, 1, 1] + 1 / 30.0)
        swapped = self.load.copy()
        swapped[:, 0, 0] = 1 / (1 / swapped[:, 0, 0] + 1 / 30.0)
        first = loops.two_line_loops(*self.runs(self.gain, self.source, load))
        second = loops.two_line_loops(*self.runs(self.gain, self.source, swapped))
        for a, b in zip(first, second):
            np.testing.assert_allclose(a, b, rtol=1e-7)

    def test_margins_of_the_loci(self):
        voltage_dm, voltage_cm, current_dm, current_cm = self.runs(self.gain, self.source, self.load)
        dm, cm = loops.two_line_loops(voltage_dm, voltage_cm, current_dm, current_cm)
        share = self.load[:, 0, 0] / (self.load[:, 0, 0] + 400)
        for locus, exact in ((dm, self.differential * share), (cm, self.common * share)):
            self.assertAlmostEqual(loops.phase_margin(self.frequency, locus)[0],
                                   loops.phase_margin(self.frequency, exact)[0], places=6)

    def test_positive_feedback_fails(self):
        runs = self.runs(-self.gain, self.source, self.load)
        dm, _ = loops.two_line_loops(*runs)
        with self.assertRaises(loops.LoopError):
            loops.phase_margin(self.frequency, dm)

    def test_runs_that_fix_nothing_fail(self):
        voltage_dm, voltage_cm, current_dm, current_cm = self.runs(self.gain, self.source, self.load)
        with self.assertRaises(loops.LoopError):
            loops.two_line_loops(voltage_dm, voltage_dm, current_dm, current_cm)
        with self.assertRaises(loops.LoopError):
            loops.two_line_loops(voltage_dm, voltage_cm, current_dm, [x * np.nan for x in current_cm])


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(loops.worst([("code0", 61.0), ("code63", 57.5)]), ("code63", 57.5))
        self.assertEqual(loops.worst([("code63", 57.5), ("code0", 61.0)]), ("code63", 57.5))
        self.assertEqual(loops.worst([("lo_low", -3.0), ("lo_static", 40.0)]), ("lo_low", -3.0))
        self.assertEqual(loops.worst([("lo_static", 40.0), ("lo_low", -3.0)]), ("lo_low", -3.0))

    def test_empty_fails(self):
        with self.assertRaises(loops.LoopError):
            loops.worst([])


class ReadData(unittest.TestCase):
    def test_good_file(self):
        frequency, columns = loops.read_ac(CASES / "loops_ac_good.txt", 2)
        self.assertEqual(len(frequency), 4)
        self.assertAlmostEqual(columns[1][2], 0.25 - 0.5j)

    def test_missing_file(self):
        with self.assertRaises(loops.LoopError):
            loops.read_ac(CASES / "loops_no_such_file.txt", 2)

    def test_cut_short(self):
        with self.assertRaises(loops.LoopError):
            loops.read_ac(CASES / "loops_ac_cut.txt", 2)

    def test_garbled(self):
        with self.assertRaises(loops.LoopError):
            loops.read_ac(CASES / "loops_ac_garbled.txt", 2)

    def test_wrong_count(self):
        with self.assertRaises(loops.LoopError):
            loops.read_ac(CASES / "loops_ac_good.txt", 3)

    def test_operating_point(self):
        lines = loops.nodesets((CASES / "loops_op.raw").read_text())
        self.assertEqual(lines, [".nodeset v(vdd)=1.8", ".nodeset v(xrx.vcm)=0.613651"])
        with self.assertRaises(loops.LoopError):
            loops.nodesets((CASES / "loops_op.raw").read_text().split("Values:")[0])


class Splice(unittest.TestCase):
    NETLIST = """
.subckt amp inp inn outp outn vdd vss
XM1 outp inp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XM2 outn inn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XR1 outp mid vss sky130_fd_pr__res_high_po W=1 L=10
XR2 outn mid vss sky130_fd_pr__res_high_po W=1 L=10
.ends
.subckt stage a b y z vdd vss
xamp a b y z vdd vss amp
rf1 y b 1k
.ends
.subckt ftnc_rx in1 in2 o1 o2 vdd vss
xs in1 in2 o1 o2 vdd vss stage
xs2 in1 in2 q1 q2 vdd vss stage
.ends
"""

    def test_break_reaches_the_top(self):
        subckts = loops.read_subckts(self.NETLIST)
        spec = {"path": ("xs", "xamp"), "nets": ("outp", "outn"), "drive": {"outp": ("XM1",), "outn": ("XM2",)}}
        pairs, top, ports = loops.splice(subckts, "ftnc_rx", spec, "t")
        self.assertEqual(pairs, [("t__outp__drive", "o1"), ("t__outn__drive", "o2")])
        self.assertEqual(ports, ["in1", "in2", "o1", "o2", "vdd", "vss", "t__outp__drive", "t__outn__drive"])
        amp_ports, amp_body = subckts["amp__t"]
        self.assertIn("outp__drive", amp_ports)
        self.assertTrue(amp_body[0].startswith("XM1 outp__drive inp"))
        self.assertTrue(amp_body[2].startswith("XR1 outp mid"))
        top_body = subckts["ftnc_rx"][1]
        self.assertTrue(top_body[0].startswith("xs in1 in2 o1 o2 vdd vss t__outp__drive t__outn__drive stage__t"))
        self.assertTrue(top_body[1].endswith("stage"))

    def test_break_at_the_gates_of_a_flat_block(self):
        # a drawn block comes back flat with renumbered devices: the load side is every gate on the net
        subckts = loops.read_subckts(self.NETLIST.replace("XR2 outn mid", "X7 vdd outp mid vss sky130_fd_pr__pfet_01v8 L=1 W=2\nXR2 outn mid"))
        spec = {"path": ("xs", "xamp"), "nets": ("outp",), "load": {"outp": "gates"}}
        pairs, _, _ = loops.splice(subckts, "ftnc_rx", spec, "g")
        self.assertEqual(pairs, [("o1", "g__outp__load")])
        body = subckts["amp__g"][1]
        self.assertTrue(body[0].startswith("XM1 outp inp"))  # a drain on the net stays
        self.assertTrue(body[2].startswith("XR1 outp mid"))  # so does a resistor
        self.assertTrue(body[3].startswith("X7 vdd outp__load mid vss"))

    def test_no_gate_on_the_net_fails(self):
        subckts = loops.read_subckts(self.NETLIST)
        spec = {"path": ("xs", "xamp"), "nets": ("mid",), "load": {"mid": "gates"}}
        with self.assertRaises(loops.LoopError):
            loops.splice(subckts, "ftnc_rx", spec, "t")

    def test_unlisted_net_fails(self):
        subckts = loops.read_subckts(self.NETLIST)
        spec = {"path": ("xs", "xamp"), "nets": ("outp",), "drive": {"outp": ("XM9",)}}
        with self.assertRaises(loops.LoopError):
            loops.splice(subckts, "ftnc_rx", spec, "t")


if __name__ == "__main__":
    unittest.main()
