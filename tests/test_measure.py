import math
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import measure  # noqa: E402
from measure import MeasurementError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def uneven_time(stop, points, seed=7):
    """A time axis with uneven steps, as a transient writes it."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, points)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time * stop / time[-1]


class Phasor(unittest.TestCase):
    def test_known_tone(self):
        time = uneven_time(2e-6, 40000)
        values = 0.3 * numpy.cos(2 * math.pi * 2e6 * time + 0.4) + 0.05
        value = measure.phasor(time, values, 2e6, 1e-6, 2e-6)
        self.assertAlmostEqual(abs(value), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(numpy.angle(value), 0.4, delta=2e-3)

    def test_sine_lags_cosine(self):
        time = uneven_time(1e-6, 20000)
        value = measure.phasor(time, numpy.sin(2 * math.pi * 5e6 * time), 5e6, 0, 1e-6)
        self.assertAlmostEqual(numpy.angle(value), -math.pi / 2, delta=2e-3)

    def test_rejects_neighbour_tone(self):
        time = uneven_time(1e-6, 200000)
        values = numpy.cos(2 * math.pi * 433.92e6 * time) + 1e-3 * numpy.cos(2 * math.pi * 435.92e6 * time)
        value = measure.phasor(time, values, 435.92e6, 0, 1e-6)
        self.assertAlmostEqual(abs(value), 1e-3, delta=0.01e-3)

    def test_garbled(self):
        time = uneven_time(1e-6, 100)
        values = numpy.ones_like(time)
        values[5] = math.nan
        with self.assertRaises(MeasurementError):
            measure.phasor(time, values, 1e6, 0, 1e-6)
        with self.assertRaises(MeasurementError):
            measure.phasor(time, numpy.ones_like(time), 1e6, 0, 2e-6)
        with self.assertRaises(MeasurementError):
            measure.phasor(time[::-1], numpy.ones_like(time), 1e6, 0, 1e-6)
        with self.assertRaises(MeasurementError):
            measure.phasor(time, numpy.ones(5), 1e6, 0, 1e-6)


class Harmonic(unittest.TestCase):
    def test_two_tones_and_dc_in_one_cycle(self):
        time = uneven_time(1e-6, 40000)
        values = (0.2 + 0.3 * numpy.cos(2 * math.pi * 1e6 * time + 0.4)
                  - 0.05 * numpy.sin(2 * math.pi * 2e6 * time))
        first = measure.harmonic(time, values, 1e6, 0, 1e-6)
        second = measure.harmonic(time, values, 2e6, 0, 1e-6)
        self.assertAlmostEqual(abs(first), 0.3, delta=0.3e-3)
        self.assertAlmostEqual(numpy.angle(first), 0.4, delta=2e-3)
        self.assertAlmostEqual(abs(second), 0.05, delta=0.05e-3)
        self.assertAlmostEqual(numpy.angle(second), math.pi / 2, delta=2e-3)

    def test_garbled(self):
        time = uneven_time(2e-6, 1000)
        with self.assertRaises(MeasurementError):
            measure.harmonic(time, numpy.ones_like(time), 1.5e6, 0, 1e-6)
        with self.assertRaises(MeasurementError):
            measure.harmonic(time, numpy.ones_like(time), 1e6, 0, 3e-6)
        values = numpy.ones_like(time)
        values[3] = math.inf
        with self.assertRaises(MeasurementError):
            measure.harmonic(time, values, 1e6, 0, 1e-6)


class Reflection(unittest.TestCase):
    def test_known_loads(self):
        impedance, s11 = measure.reflection(1.0, 1 / 100)
        self.assertAlmostEqual(impedance, 100)
        self.assertAlmostEqual(s11, 20 * math.log10(1 / 3), places=6)
        impedance, s11 = measure.reflection(1.0, 1 / 25)
        self.assertAlmostEqual(s11, 20 * math.log10(1 / 3), places=6)
        _, s11 = measure.reflection(1.0, 1 / 45)
        self.assertAlmostEqual(s11, 20 * math.log10(5 / 95), places=6)

    def test_current_sign(self):
        # current taken out of the port instead of into it
        _, s11 = measure.reflection(1.0, -1 / 100)
        self.assertGreater(s11, 0)

    def test_no_current(self):
        with self.assertRaises(MeasurementError):
            measure.reflection(1.0, 0)


class PolarityResponse(unittest.TestCase):
    def square(self, response, drift, first=0, count=6, half=300e-9):
        time = uneven_time(count * half, 30000)
        polarity = ((time // half).astype(int) + first) % 2
        values = 0.6 + drift * time + response * (polarity - 0.5)
        levels = [(k * half, (k + 1) * half, (k + first) % 2) for k in range(count)]
        return time, values, levels

    def test_known_step_with_drift(self):
        time, values, levels = self.square(0.08, drift=2e4)
        self.assertAlmostEqual(measure.polarity_response(time, values, levels, 100e-9), 0.08, delta=1e-4)

    def test_sign_follows_polarity(self):
        time, values, levels = self.square(-0.03, drift=-1e4, first=1)
        self.assertAlmostEqual(measure.polarity_response(time, values, levels, 100e-9), -0.03, delta=1e-4)

    def test_bad_schedule(self):
        time, values, levels = self.square(0.08, drift=0)
        with self.assertRaises(MeasurementError):
            measure.polarity_response(time, values, levels[:2], 100e-9)
        broken = list(levels)
        broken[2] = (broken[2][0], broken[2][1], broken[1][2])
        with self.assertRaises(MeasurementError):
            measure.polarity_response(time, values, broken, 100e-9)
        with self.assertRaises(MeasurementError):
            measure.polarity_response(time, values, [(0, 1, 2)] * 3, 0)


class LevelDifference(unittest.TestCase):
    def two_levels(self, response, first, half=300e-9):
        time = uneven_time(2 * half, 20000)
        polarity = ((time // half).astype(int) + first) % 2
        values = 0.6 + response * (polarity - 0.5)
        levels = [(k * half, (k + 1) * half, (k + first) % 2) for k in range(2)]
        return time, values, levels

    def test_known_step_in_both_orders(self):
        for first in (0, 1):
            time, values, levels = self.two_levels(0.12, first)
            self.assertAlmostEqual(measure.level_difference(time, values, levels, 100e-9), 0.12, delta=1e-4)
            time, values, levels = self.two_levels(-0.05, first)
            self.assertAlmostEqual(measure.level_difference(time, values, levels, 100e-9), -0.05, delta=1e-4)

    def test_bad_schedule(self):
        time, values, levels = self.two_levels(0.12, 0)
        with self.assertRaises(MeasurementError):
            measure.level_difference(time, values, levels[:1], 100e-9)
        with self.assertRaises(MeasurementError):
            measure.level_difference(time, values, [levels[0], levels[0]], 100e-9)
        with self.assertRaises(MeasurementError):
            measure.level_difference(time, values, [levels[1], levels[0]], 100e-9)
        with self.assertRaises(MeasurementError):
            measure.level_difference(time, values[:-1], levels, 100e-9)


class ResponseMoved(unittest.TestCase):
    def test_one_code_up_and_down(self):
        # a slope of 3.5 mV a code from -128.6 at code 0 to 91.9 at code 63
        self.assertAlmostEqual(measure.response_moved(-4.2, 36, 37, -128.6, 91.9), -0.7)
        self.assertAlmostEqual(measure.response_moved(-0.7, 37, 36, -128.6, 91.9), -4.2)

    def test_falling_slope(self):
        self.assertAlmostEqual(measure.response_moved(2.0, 10, 12, 63.0, 0.0), 0.0)

    def test_same_code(self):
        self.assertEqual(measure.response_moved(1.25, 20, 20, -1.0, 1.0), 1.25)

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            measure.response_moved(1.0, 36, 37, 5.0, 5.0)
        with self.assertRaises(MeasurementError):
            measure.response_moved(math.nan, 36, 37, -1.0, 1.0)
        with self.assertRaises(MeasurementError):
            measure.response_moved(1.0, 36.5, 37, -1.0, 1.0)
        with self.assertRaises(MeasurementError):
            measure.response_moved(1.0, 36, 64, -1.0, 1.0)


class TwoPointCode(unittest.TestCase):
    def test_interpolates(self):
        self.assertEqual(measure.two_point_code(1.0, -0.5), (42, True))
        self.assertEqual(measure.two_point_code(-0.5, 1.0), (21, True))

    def test_clamps_outside(self):
        self.assertEqual(measure.two_point_code(1.0, 0.5), (63, False))
        self.assertEqual(measure.two_point_code(-0.2, -1.0), (0, False))

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            measure.two_point_code(0.3, 0.3)
        with self.assertRaises(MeasurementError):
            measure.two_point_code(math.nan, 0.3)


class Residual(unittest.TestCase):
    def test_ratio(self):
        self.assertAlmostEqual(measure.residual_db(0.015, -0.15), -20, places=9)
        self.assertAlmostEqual(measure.residual_db(-0.3, 0.15), 20 * math.log10(2), places=9)

    def test_missing_reference(self):
        with self.assertRaises(MeasurementError):
            measure.residual_db(0.01, 0)
        with self.assertRaises(MeasurementError):
            measure.residual_db(math.nan, 0.1)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(measure.worst({"a": -9.0, "b": -12.0}), ("a", -9.0))
        self.assertEqual(measure.worst({"b": -12.0, "a": -9.0}), ("a", -9.0))
        self.assertEqual(measure.worst({"a": 50.0, "b": 61.0}, larger_is_worse=False), ("a", 50.0))
        self.assertEqual(measure.worst({"b": 61.0, "a": 50.0}, larger_is_worse=False), ("a", 50.0))

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            measure.worst({})
        with self.assertRaises(MeasurementError):
            measure.worst({"a": math.nan})


class NoiseFactor(unittest.TestCase):
    base = dict(temperature=300.0, source_resistance=50.0, main_resistance=50.0,
                switch_resistance=50.0, main_transimpedance=-2000.0, aux_transimpedance=0.0,
                aux_transconductance=0.05, main_baseband={}, uncancelled={},
                gm_input_noise=0.0)

    def test_mixer_first(self):
        factor, gain, cancellation, _ = measure.noise_factor(**self.base)
        self.assertAlmostEqual(factor, 2 * math.pi ** 2 / 8, places=9)
        self.assertAlmostEqual(gain, 2 * math.sin(math.pi / 4) / math.pi * 2000 / 100, places=9)
        self.assertAlmostEqual(cancellation, 1.0)

    def test_cancelled_leaves_transconductor(self):
        four_kt = 4 * measure.BOLTZMANN * 300.0
        settings = dict(self.base)
        settings["aux_transimpedance"] = 2000.0 / (0.05 * 50.0)
        settings["gm_input_noise"] = math.sqrt(four_kt / 0.05)
        settings["main_baseband"] = {"rt": (1e-6, 1.0)}
        factor, gain, cancellation, shares = measure.noise_factor(**settings)
        self.assertAlmostEqual(cancellation, 0.0, places=12)
        self.assertAlmostEqual(factor, math.pi ** 2 / 8 * (1 + 1 / (0.05 * 50)), places=9)
        # noise cancelling doubles the gain of a matched mixer-first path
        self.assertAlmostEqual(gain, 2 * 2 * math.sin(math.pi / 4) / math.pi * 2000 / 100, places=9)
        self.assertAlmostEqual(shares["main_rt"], 0.0)

    def test_only_the_series_share_cancels(self):
        # At the null a source with series share r keeps |1 - r| of its output:
        # Rf (share 0) stays whole and the OTA's share of 2/3 keeps a third.
        settings = dict(self.base)
        settings["aux_transimpedance"] = 2000.0 / (0.05 * 50.0)
        settings["main_baseband"] = {"rf": (3e-8, 0.0), "ota": (3e-8, 2 / 3)}
        settings["uncancelled"] = {"summer": 2e-8}
        _, gain, _, shares = measure.noise_factor(**settings)
        reference = gain ** 2 * 4 * measure.BOLTZMANN * 300.0 * 50.0
        self.assertAlmostEqual(shares["main_rf"] * reference, 9e-16, delta=1e-20)
        self.assertAlmostEqual(shares["main_ota"] * reference, 1e-16, delta=1e-20)
        self.assertAlmostEqual(shares["summer"] * reference, 4e-16, delta=1e-20)
        # mixer-first, nothing cancels
        settings["aux_transimpedance"] = 0.0
        _, _, _, shares = measure.noise_factor(**settings)
        self.assertAlmostEqual(shares["main_ota"], shares["main_rf"], places=12)

    def test_quadrature_channel_through_the_auxiliary_path(self):
        # an auxiliary cross transimpedance of half the null's carries half of
        # the quadrature channel's series share over
        settings = dict(self.base)
        settings["aux_transimpedance"] = 2000.0 / (0.05 * 50.0)
        settings["main_baseband"] = {"ota": (3e-8, 2 / 3)}
        _, gain, _, shares = measure.noise_factor(**settings)
        self.assertEqual(shares["main_quadrature"], 0.0)
        settings["cross_transimpedance"] = -1000.0 / (0.05 * 50.0)
        _, gain, _, shares = measure.noise_factor(**settings)
        reference = gain ** 2 * 4 * measure.BOLTZMANN * 300.0 * 50.0
        self.assertAlmostEqual(shares["main_quadrature"] * reference, (3e-8 * 2 / 3 * 0.5) ** 2,
                               delta=1e-20)

    def test_measured_cancellation_replaces_the_model(self):
        # a series share of one keeps |C| of its output, the switch |C| of its own
        four_kt = 4 * measure.BOLTZMANN * 300.0
        settings = dict(self.base)
        settings["aux_transimpedance"] = 2000.0 / (0.05 * 50.0)
        settings["main_baseband"] = {"rt": (1e-7, 1.0)}
        _, gain, cancellation, shares = measure.noise_factor(
            baseband_cancellation=0.1j, switch_cancellation=-0.2, **settings)
        self.assertAlmostEqual(cancellation, 0.1)
        reference = gain ** 2 * four_kt * 50.0
        self.assertAlmostEqual(shares["main_rt"] * reference, (0.1 * 1e-7) ** 2, delta=1e-24)
        switch = math.pi ** 2 / 8 * (0.2 * 2 * math.sin(math.pi / 4) / math.pi * 2000 / 100) ** 2
        self.assertAlmostEqual(shares["switch"] * reference, switch * four_kt * 50.0, delta=1e-26)
        with self.assertRaises(MeasurementError):
            measure.noise_factor(baseband_cancellation=complex(math.nan, 0), **settings)

    def test_wrong_sign_of_weight_adds_noise(self):
        settings = dict(self.base)
        settings["aux_transimpedance"] = -2000.0 / (0.05 * 50.0)
        with self.assertRaises(MeasurementError):
            measure.noise_factor(**settings)
        settings["aux_transimpedance"] = -1000.0 / (0.05 * 50.0)
        settings["main_baseband"] = {"rt": (1e-7, 1.0)}
        factor, _, cancellation, shares = measure.noise_factor(**settings)
        self.assertAlmostEqual(cancellation, 1.5)
        self.assertGreater(factor, 2 * math.pi ** 2 / 8)
        settings["main_baseband"] = {"rt": (1e-7, 0.0)}
        _, _, _, unshared = measure.noise_factor(**settings)
        self.assertAlmostEqual(shares["main_rt"] / unshared["main_rt"], 1.5 ** 2, places=9)

    def test_garbled(self):
        for name, value in (("switch_resistance", -1.0), ("gm_input_noise", math.nan),
                            ("main_transimpedance", 0.0), ("temperature", 0.0)):
            settings = dict(self.base)
            settings[name] = value
            with self.assertRaises(MeasurementError, msg=name):
                measure.noise_factor(**settings)
        for field, value in (("main_baseband", {"ota": (math.nan, 0.5)}),
                             ("main_baseband", {"ota": (1e-8, complex(math.nan, 0))}),
                             ("uncancelled", {"summer": -1e-8})):
            settings = dict(self.base)
            settings[field] = value
            with self.assertRaises(MeasurementError, msg=field):
                measure.noise_factor(**settings)


class SeriesShare(unittest.TestCase):
    """A TIA with an ideal amplifier, feedback Zf, a capacitor Zg at its input
    and the mixer's termination Zs: a voltage v at the amplifier input gives
    v (1 + Zf/Zs + Zf/Zg) at the output and draws -v/Zs from the mixer, and
    a series voltage e gives -e Zf/Zs with e/Zs. The share is
    (Zf/Zs) / (1 + Zf/Zs + Zf/Zg)."""

    @staticmethod
    def tia(feedback, termination, capacitor):
        ota_output = 1 + feedback / termination + feedback / capacitor
        return (ota_output, -1 / termination), (-feedback / termination, 1 / termination)

    def test_resistive_case(self):
        (output, current), (series_output, series_current) = self.tia(4000, 400, 1000)
        share = measure.series_share(output, current, series_output, series_current)
        self.assertAlmostEqual(share.real, 2 / 3, places=12)
        self.assertAlmostEqual(share.imag, 0.0, places=12)

    def test_capacitor_at_one_megahertz(self):
        capacitor = 1 / (2j * math.pi * 1e6 * 170e-12)
        (output, current), series = self.tia(4000, 380, capacitor)
        share = measure.series_share(output, current, *series)
        expected = (4000 / 380) / (1 + 4000 / 380 + 4000 / capacitor)
        self.assertAlmostEqual(share, expected, places=12)
        self.assertAlmostEqual(abs(share), 0.8563, delta=1e-4)

    def test_series_source_is_whole(self):
        _, (series_output, series_current) = self.tia(4000, 400, 1000)
        self.assertAlmostEqual(measure.series_share(2 * series_output, 2 * series_current,
                                                    series_output, series_current), 1.0)

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            measure.series_share(0, 1, 1, 1)
        with self.assertRaises(MeasurementError):
            measure.series_share(1, 1, 1, 0)
        with self.assertRaises(MeasurementError):
            measure.series_share(1, complex(math.inf, 0), 1, 1)


class NoiseGroups(unittest.TestCase):
    text = (CASES / "noise_print_two_stages.txt").read_text()

    def test_two_stages(self):
        groups, spectrum = measure.noise_groups(self.text)
        self.assertEqual(sorted(groups), ["x1", "x2"])
        first = math.sqrt(1.360950e-08 ** 2 + 1.619579e-09 ** 2 + 5.002174e-10 ** 2)
        second = math.sqrt(2.043321e-08 ** 2 + 1.375817e-09 ** 2 + 4.366981e-10 ** 2)
        self.assertAlmostEqual(groups["x1"], first, delta=1e-12)
        self.assertAlmostEqual(groups["x2"], second, delta=1e-12)
        self.assertAlmostEqual(spectrum, 2.465139e-08)

    def test_split_by_inner_instance(self):
        groups, _ = measure.noise_groups(self.text, split=("x1",))
        self.assertEqual(sorted(groups), ["x1.xm1", "x1.xr1", "x2"])
        self.assertAlmostEqual(groups["x1.xm1"], 1.360950e-08, delta=1e-12)
        self.assertAlmostEqual(groups["x1.xr1"], math.hypot(1.619579e-09, 5.002174e-10), delta=1e-12)

    def test_missing_device_breaks_the_sum(self):
        lines = [line for line in self.text.splitlines()
                 if not line.startswith("onoise.m.x2.xm1.msky130_fd_pr__nfet_01v8 ")]
        with self.assertRaises(MeasurementError):
            measure.noise_groups("\n".join(lines))

    def test_garbled(self):
        with self.assertRaises(MeasurementError):
            measure.noise_groups(self.text.replace("= 2.043321e-08", "= 2.0433x21e-08"))
        with self.assertRaises(MeasurementError):
            measure.noise_groups("onoise.q.x1.q1 = 1e-9\nonoise_spectrum = 1e-9\n")
        with self.assertRaises(MeasurementError):
            measure.noise_groups("")


if __name__ == "__main__":
    unittest.main()
