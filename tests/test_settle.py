import math
import sys
import unittest
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import settle  # noqa: E402
from settle import SettlingError  # noqa: E402

LEVEL = 295e-9


def uneven_time(stop, points, seed=3):
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.3, 1.7, points)
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time * stop / time[-1]


def exponential_levels(targets, taus, points=60000):
    """Levels that each settle exponentially from the last value to a target."""
    count = len(targets)
    time = uneven_time(count * LEVEL, points)
    values = numpy.empty_like(time)
    value = targets[0]
    for index, (target, tau) in enumerate(zip(targets, taus)):
        start = index * LEVEL
        inside = time >= start if index == count - 1 else (time >= start) & (time <= start + LEVEL)
        values[inside] = target + (value - target) * numpy.exp(-(time[inside] - start) / tau)
        value = target + (value - target) * math.exp(-LEVEL / tau)
    return time, values


class KnownAnswer(unittest.TestCase):
    def test_exponential_settles_in_tau_ln100(self):
        # each state appears twice, so its second copy starts settled
        targets = [0.1, -0.1, 0.1, -0.1, 0.3, -0.3]
        taus = [20e-9, 20e-9, 20e-9, 40e-9, 10e-9, 10e-9]
        states = ["a", "b", "a", "b", "c", "d"]
        time, values = exponential_levels(targets, taus)
        levels = [(k * LEVEL, (k + 1) * LEVEL, state) for k, state in enumerate(states)]
        results = settle.levels_settling(time, values, levels)
        self.assertEqual([result["index"] for result in results], [1, 2, 3, 4, 5])
        expected = {1: 20e-9, 2: 20e-9, 3: 40e-9, 4: 10e-9, 5: 10e-9}
        for result in results:
            tau = expected[result["index"]]
            self.assertAlmostEqual(result["settle"], tau * math.log(100), delta=0.02 * tau * math.log(100))
        self.assertAlmostEqual(settle.worst_settling(results), 40e-9 * math.log(100), delta=0.02 * 40e-9 * math.log(100))

    def test_step_sign_and_size(self):
        targets = [0.1, -0.1, 0.1, -0.1]
        time, values = exponential_levels(targets, [5e-9] * 4)
        levels = [(k * LEVEL, (k + 1) * LEVEL, "ab"[k % 2]) for k in range(4)]
        results = settle.levels_settling(time, values, levels)
        self.assertAlmostEqual(results[0]["step"], -0.2, delta=1e-6)
        self.assertAlmostEqual(results[1]["step"], 0.2, delta=1e-6)

    def test_slow_level_has_no_settling_time(self):
        # a 100 ns time constant leaves 5 % of the step after 295 ns
        targets = [0.1, -0.1, 0.1, -0.1, 0.1]
        time, values = exponential_levels(targets, [5e-9, 5e-9, 100e-9, 5e-9, 5e-9])
        levels = [(k * LEVEL, (k + 1) * LEVEL, "ab"[k % 2]) for k in range(5)]
        results = settle.levels_settling(time, values, levels)
        self.assertIsNone(results[1]["settle"])
        # the end is read as the mean of its last 10 ns
        tau, window = 100e-9, settle.FINAL_WINDOW
        expected = tau / window * (math.exp(-(LEVEL - window) / tau) - math.exp(-LEVEL / tau))
        self.assertAlmostEqual(results[1]["end_error"], expected, delta=5e-4)
        self.assertIsNone(settle.worst_settling(results))

    def test_drift_of_a_state_against_its_last_copy(self):
        # the second copy of state a ends 2 % of its step away from the first
        time, values = exponential_levels([0.100, -0.100, 0.104], [2e-9] * 3)
        levels = [(0, LEVEL, "a"), (LEVEL, 2 * LEVEL, "b"), (2 * LEVEL, 3 * LEVEL, "a")]
        results = settle.levels_settling(time, values, levels)
        self.assertAlmostEqual(results[1]["drift"], 0.004 / 0.204, delta=1e-4)
        self.assertAlmostEqual(settle.worst_drift(results), 0.004 / 0.204, delta=1e-4)


class WorstPick(unittest.TestCase):
    def test_both_orders(self):
        first = [{"settle": 30e-9, "drift": 0.002}, {"settle": 80e-9, "drift": 0.01}]
        self.assertEqual(settle.worst_settling(first), 80e-9)
        self.assertEqual(settle.worst_settling(first[::-1]), 80e-9)
        self.assertEqual(settle.worst_drift(first), 0.01)
        self.assertEqual(settle.worst_drift(first[::-1]), 0.01)


class Garbled(unittest.TestCase):
    def setUp(self):
        self.time, self.values = exponential_levels([0.1, -0.1, 0.1], [5e-9] * 3)
        self.levels = [(k * LEVEL, (k + 1) * LEVEL, "ab"[k % 2]) for k in range(3)]

    def test_not_finite(self):
        values = self.values.copy()
        values[100] = math.nan
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time, values, self.levels)

    def test_bad_levels(self):
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time, self.values, self.levels[:1])
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time, self.values, self.levels[::-1])
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time, self.values, [(0, 4 * LEVEL, "a"), (4 * LEVEL, 5 * LEVEL, "b")])

    def test_short_or_reversed_waveform(self):
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time[:2], self.values[:2], self.levels)
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time[::-1], self.values, self.levels)

    def test_no_step(self):
        flat = numpy.full_like(self.time, 0.6)
        with self.assertRaises(SettlingError):
            settle.levels_settling(self.time, flat, self.levels)

    def test_no_drift_without_repeats(self):
        with self.assertRaises(SettlingError):
            settle.worst_drift([{"drift": None}])
        with self.assertRaises(SettlingError):
            settle.worst_settling([])


def second_order_step(zeta, low, high, ripple=0.0, period=2.3e-9, start=50e-9, stop=400e-9, points=200000):
    """A step from low to high at `start` through a second-order response of
    damping zeta at 20 MHz, with a square ripple of the given peak."""
    time = uneven_time(stop, points, seed=5)
    omega = 2 * math.pi * 20e6
    after = numpy.clip(time - start, 0, None)
    if zeta < 1:
        damped = omega * math.sqrt(1 - zeta ** 2)
        shape = 1 - numpy.exp(-zeta * omega * after) * (
            numpy.cos(damped * after) + zeta / math.sqrt(1 - zeta ** 2) * numpy.sin(damped * after))
    else:
        shape = 1 - numpy.exp(-omega * after)
    square = ripple * numpy.sign(numpy.sin(2 * math.pi * time / period))
    return time, low + (high - low) * shape + square


class StepShape(unittest.TestCase):
    def test_damped_step_overshoot_and_two_crossings(self):
        # zeta = 0.5 overshoots by exp(-pi zeta / sqrt(1 - zeta^2)) = 16.3 %,
        # then undershoots by 2.7 % and peaks again at 0.4 %, inside 1 %
        for low, high in ((0.1, -0.2), (-0.2, 0.1)):
            time, values = second_order_step(0.5, low, high, ripple=0.02)
            shape = settle.step_shape(time, values, 50e-9, 400e-9, 2.3e-9)
            self.assertAlmostEqual(shape["step"], high - low, delta=2e-4)
            self.assertAlmostEqual(shape["overshoot"], 0.163, delta=0.01)
            self.assertEqual(shape["crossings"], 2)

    def test_first_order_step_has_no_overshoot(self):
        time, values = second_order_step(1.0, 0.3, 0.1, ripple=0.05)
        shape = settle.step_shape(time, values, 50e-9, 400e-9, 2.3e-9)
        self.assertLess(shape["overshoot"], 0.002)
        self.assertEqual(shape["crossings"], 0)

    def test_lighter_damping_reads_more_overshoot(self):
        time, light = second_order_step(0.3, 0.0, 0.1)
        _, heavy = second_order_step(0.7, 0.0, 0.1)
        light = settle.step_shape(time, light, 50e-9, 400e-9, 2.3e-9)
        heavy = settle.step_shape(time, heavy, 50e-9, 400e-9, 2.3e-9)
        self.assertAlmostEqual(light["overshoot"], 0.372, delta=0.01)
        self.assertAlmostEqual(heavy["overshoot"], 0.046, delta=0.005)
        self.assertGreater(light["crossings"], heavy["crossings"])

    def test_bad_input_fails(self):
        time, values = second_order_step(0.5, 0.0, 0.1)
        with self.assertRaises(SettlingError):
            settle.step_shape(time, values, 50e-9, 400e-9, 0.0)
        with self.assertRaises(SettlingError):
            settle.step_shape(time, values, 50e-9, 500e-9, 2.3e-9)
        with self.assertRaises(SettlingError):
            settle.step_shape(time, numpy.zeros_like(values), 50e-9, 400e-9, 2.3e-9)
        values[100] = numpy.nan
        with self.assertRaises(SettlingError):
            settle.step_shape(time, values, 50e-9, 400e-9, 2.3e-9)
