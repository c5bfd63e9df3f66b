import cmath
import math
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import baseband  # noqa: E402
from baseband import BasebandError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


class AmplifierNoise(unittest.TestCase):
    def test_known_split(self):
        text = (CASES / "baseband_noise_print.txt").read_text()
        density, share = baseband.amplifier_noise(text, "xtia_m.xota.")
        self.assertAlmostEqual(density, 5e-9, delta=1e-12)
        self.assertAlmostEqual(share, 1.8 ** 2 / 25, delta=1e-6)
        self.assertAlmostEqual(baseband.noise_gain(text), 20.0, delta=1e-9)

    def test_other_amplifier(self):
        text = (CASES / "baseband_noise_print.txt").read_text()
        density, share = baseband.amplifier_noise(text, "xtia_ai.xota.")
        self.assertAlmostEqual(density, 9e-9, delta=1e-12)
        self.assertEqual(share, 0.0)

    def test_garbled(self):
        text = (CASES / "baseband_noise_print.txt").read_text()
        with self.assertRaises(BasebandError):
            baseband.amplifier_noise(text, "xsum.xota.")
        with self.assertRaises(BasebandError):
            baseband.amplifier_noise(text.replace("3.000000e-09", "nan"), "xtia_m.xota.")
        with self.assertRaises(BasebandError):
            baseband.amplifier_noise(text.replace("4.000000e-09\n", "-4e-9\n", 1), "xtia_m.xota.")
        with self.assertRaises(BasebandError):
            baseband.noise_gain(text.replace("inoise_spectrum", "ignored"))


class OpenLoop(unittest.TestCase):
    def setUp(self):
        self.frequency = [10 ** (3 + k / 10) for k in range(41)]
        self.gain = [1000 / (1 + 1j * f / 1e5) for f in self.frequency]

    def test_single_pole(self):
        self.assertAlmostEqual(baseband.open_loop(self.frequency, self.gain, 1e3), 1000 / math.sqrt(1.0001),
                               delta=0.01)
        gbw = baseband.open_loop(self.frequency, self.gain, 1e6) * 1e6
        self.assertAlmostEqual(gbw / 1e6, 99.5, delta=0.5)

    def test_between_points(self):
        value = baseband.open_loop(self.frequency, self.gain, 2e6)
        self.assertAlmostEqual(value, abs(1000 / (1 + 20j)), delta=0.05)

    def test_garbled(self):
        with self.assertRaises(BasebandError):
            baseband.open_loop(self.frequency, self.gain, 1e8)
        with self.assertRaises(BasebandError):
            baseband.open_loop(self.frequency[:1], self.gain[:1], 1e3)
        with self.assertRaises(BasebandError):
            baseband.open_loop(self.frequency, self.gain[:-1], 1e3)
        with self.assertRaises(BasebandError):
            baseband.read_ac(CASES / "baseband_ac_garbled.txt")
        with self.assertRaises(BasebandError):
            baseband.read_ac(CASES / "no_such_file.txt")


class PhaseDifference(unittest.TestCase):
    def test_sign_and_crossing(self):
        main = cmath.rect(2.0, math.radians(10))
        aux = -cmath.rect(0.5, math.radians(4))
        self.assertAlmostEqual(baseband.phase_difference(main, aux), 6.0, delta=1e-9)
        self.assertAlmostEqual(baseband.phase_difference(-aux, -main), -6.0, delta=1e-9)

    def test_wraps(self):
        main = cmath.rect(1.0, math.radians(179))
        aux = -cmath.rect(1.0, math.radians(-179))
        self.assertAlmostEqual(baseband.phase_difference(main, aux), -2.0, delta=1e-9)

    def test_zero(self):
        with self.assertRaises(BasebandError):
            baseband.phase_difference(0j, 1 + 0j)


class ProbedLevel(unittest.TestCase):
    TEXT = ".subckt tia a b outp outn vcm bias vdd vss\nxota a b outp outn vcm bias vdd vss ota_main\n.ends tia\n"

    def test_probe_in_first_input(self):
        text = baseband.probed_level(self.TEXT, "tia")
        self.assertIn("vprobe a_probe a dc 0 ac 0", text)
        self.assertIn("xota a_probe b outp", text)

    def test_not_one_amplifier(self):
        with self.assertRaises(BasebandError):
            baseband.probed_level(self.TEXT.replace("xota", "xamp"), "tia")
        doubled = self.TEXT.replace(".ends", "xota c d e f vcm bias vdd vss ota_main\n.ends")
        with self.assertRaises(BasebandError):
            baseband.probed_level(doubled, "tia")


if __name__ == "__main__":
    unittest.main()
