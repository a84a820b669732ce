import math
import os
import sys
import tempfile
import unittest

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import budget  # noqa: E402

CASES = os.path.join(HERE, "cases")


def loop_of(**changes):
    loop = {"icp": 100e-6, "kvco": 900e6, "n": 24.37, "r": 2.62e3, "c1": 174e-12, "c2": 9.95e-12, "delay": 0.0}
    loop.update(changes)
    return loop


class Integration(unittest.TestCase):
    def test_flat_phase_noise(self):
        frequency = numpy.exp(numpy.linspace(math.log(1e3), math.log(1e8), 50))
        density = numpy.full_like(frequency, 2 * 1e-10)
        expected = math.sqrt(2e-10 * (50e6 - 10e3)) / (2 * math.pi * 2.437e9)
        self.assertAlmostEqual(budget.integrated_jitter(frequency, density, 2.437e9) / expected, 1.0, places=9)

    def test_carrier_and_band(self):
        frequency = numpy.linspace(1e3, 1e8, 1001)
        density = numpy.full_like(frequency, 1e-12)
        low = budget.integrated_jitter(frequency, density, 1e9, 1e4, 1e6)
        high = budget.integrated_jitter(frequency, density, 2e9, 1e4, 4e6 - 3e4)
        self.assertAlmostEqual(low / high, 1.0, places=6)

    def test_power_law(self):
        # 1/f^2 from 10 kHz to 50 MHz integrates to a (1/f1 - 1/f2)
        frequency = numpy.exp(numpy.linspace(math.log(1e3), math.log(1e8), 3000))
        density = 1e-2 / frequency ** 2
        expected = math.sqrt(1e-2 * (1 / 1e4 - 1 / 50e6)) / (2 * math.pi * 2e9)
        self.assertAlmostEqual(budget.integrated_jitter(frequency, density, 2e9) / expected, 1.0, places=4)

    def test_bad_inputs_fail(self):
        frequency = numpy.linspace(1e3, 1e8, 11)
        density = numpy.full_like(frequency, 1e-12)
        broken = density.copy()
        broken[3] = numpy.nan
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(frequency, broken, 1e9)
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(frequency[:5], density[:5], 1e9)
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(frequency[::-1], density, 1e9)
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(frequency, -density, 1e9)
        with self.assertRaises(budget.BudgetError):
            budget.integrated_jitter(frequency, density[:-1], 1e9)


class Loop(unittest.TestCase):
    def test_known_point(self):
        # C1 alone: G = -Icp K / (N C1 w^2), set to -0.5
        loop = loop_of(r=0.0, c2=0.0)
        omega = math.sqrt(2 * loop["icp"] * loop["kvco"] / (loop["n"] * loop["c1"]))
        frequency = omega / (2 * math.pi)
        gain = budget.open_loop(frequency, loop)
        self.assertAlmostEqual(gain.real, -0.5, places=9)
        self.assertAlmostEqual(gain.imag, 0.0, places=9)
        shaping = budget.transfers(numpy.array([frequency]), loop)
        self.assertAlmostEqual(shaping["oscillator"][0], 4.0, places=6)
        self.assertAlmostEqual(shaping["divider"][0], 1.0, places=6)
        self.assertAlmostEqual(shaping["reference"][0], loop["n"] ** 2, places=4)
        # a current at vc: Z 2 pi K / s / (1 + G) = -(2 pi K / (C1 w^2)) / 0.5
        expected = (2 * 2 * math.pi * loop["kvco"] / (loop["c1"] * omega ** 2)) ** 2
        self.assertAlmostEqual(shaping["current"][0] / expected, 1.0, places=6)

    def test_limits(self):
        loop = loop_of()
        shaping = budget.transfers(numpy.array([1e2, 1e9]), loop)
        self.assertAlmostEqual(shaping["reference"][0] / loop["n"] ** 2, 1.0, places=3)
        self.assertLess(shaping["oscillator"][0], 1e-6)
        self.assertAlmostEqual(shaping["oscillator"][1], 1.0, places=3)

    def test_crossover_and_delay(self):
        loop = loop_of()
        frequency = budget.crossover(loop)
        self.assertAlmostEqual(abs(budget.open_loop(frequency, loop)), 1.0, places=6)
        self.assertTrue(1.3e6 < frequency < 1.7e6)
        delayed = loop_of(delay=5e-9)
        turn = numpy.angle(budget.open_loop(frequency, delayed) / budget.open_loop(frequency, loop))
        self.assertAlmostEqual(turn, -2 * math.pi * frequency * 5e-9, places=9)

    def test_bad_loop_fails(self):
        with self.assertRaises(budget.BudgetError):
            budget.open_loop(1e6, loop_of(icp=-1e-4))
        loop = loop_of()
        del loop["kvco"]
        with self.assertRaises(budget.BudgetError):
            budget.open_loop(1e6, loop)
        with self.assertRaises(budget.BudgetError):
            budget.open_loop(1e6, loop_of(n=float("nan")))


class Filter(unittest.TestCase):
    def test_round_trip(self):
        r, c1, c2 = 2.62e3, 174e-12, 9.95e-12
        admittances = [1 / budget.filter_impedance(frequency, r, c1, c2) for frequency in (1e4, 1e8)]
        fitted = budget.fit_filter(1e4, admittances[0], 1e8, admittances[1])
        for value, expected in zip(fitted, (r, c1, c2)):
            self.assertAlmostEqual(value / expected, 1.0, places=6)

    def test_not_a_filter(self):
        with self.assertRaises(budget.BudgetError):
            budget.fit_filter(1e4, complex(1e-3, -1e-3), 1e8, complex(1e-3, 1e-2))
        with self.assertRaises(budget.BudgetError):
            budget.fit_filter(1e4, complex(float("nan"), 1e-3), 1e8, complex(1e-3, 1e-2))


class Modulator(unittest.TestCase):
    def test_closed_form_variance(self):
        # unshaped by the loop, the accumulated error of a MASH 1-1 is the first difference of a
        # white error of variance 1/12, so its phase variance is (2 pi)^2 2/12
        frequency = numpy.linspace(0, 50e6, 200001)
        density = budget.mash_closed_form(frequency, 100e6)
        variance = numpy.trapezoid(density, frequency)
        self.assertAlmostEqual(variance / ((2 * math.pi) ** 2 * 2 / 12), 1.0, places=6)

    def test_closed_form_slope(self):
        low = budget.mash_closed_form(numpy.array([1e5, 1e6]), 100e6)
        self.assertAlmostEqual(low[1] / low[0], 100.0, delta=0.1)
        first = budget.mash_closed_form(numpy.array([1e6]), 100e6, order=1)
        self.assertAlmostEqual(first[0], 2 * (2 * math.pi) ** 2 / (12 * 100e6), places=20)

    def test_sequence(self):
        whole, fraction, output = budget.mash_sequence(24.37, 1 << 16)
        self.assertEqual(whole, 24)
        self.assertAlmostEqual(fraction, 0.37, places=6)
        self.assertGreaterEqual(output.min(), -1)
        self.assertLessEqual(output.max(), 2)
        self.assertAlmostEqual(output.mean(), fraction, places=3)

    def test_sequence_against_closed_form(self):
        word, frequency, density = budget.mash_spectrum(24.37, 100e6, 1 << 17, 1 << 12)
        band = (frequency > 5e6) & (frequency < 45e6)
        measured = numpy.trapezoid(density[band], frequency[band])
        expected = numpy.trapezoid(budget.mash_closed_form(frequency[band], 100e6), frequency[band])
        self.assertAlmostEqual(measured / expected, 1.0, delta=0.1)

    def test_word_out_of_range(self):
        with self.assertRaises(budget.BudgetError):
            budget.mash_sequence(19.5, 16)
        with self.assertRaises(budget.BudgetError):
            budget.mash_sequence(28.5, 16)


class Oscillator(unittest.TestCase):
    def test_lock_point(self):
        vcs = [0.45, 0.6, 0.75]
        frequencies = [2.4e9 * math.exp(0.37 * (vc - 0.6)) for vc in vcs]
        vc, gain = budget.lock_point(vcs, frequencies, 2.437e9)
        self.assertAlmostEqual(vc, 0.6 + math.log(2.437 / 2.4) / 0.37, places=9)
        self.assertAlmostEqual(gain / (0.37 * 2.437e9), 1.0, places=9)
        with self.assertRaises(budget.BudgetError):
            budget.lock_point(vcs, frequencies[::-1], 2.437e9)
        with self.assertRaises(budget.BudgetError):
            budget.lock_point(vcs, frequencies, 4e9)

    def test_frequency_after(self):
        times = numpy.linspace(0, 10e-9, 20001)
        values = numpy.sin(2 * math.pi * 2.4e9 * times)
        frequency = budget.frequency_after(times, values, 1e-9, 8)[0]
        self.assertAlmostEqual(frequency / 2.4e9, 1.0, places=6)
        with self.assertRaises(budget.BudgetError):
            budget.frequency_after(times, values, 9e-9, 8)
        chirp = numpy.sin(2 * math.pi * 2.4e9 * times * (1 + 1e7 * times))
        with self.assertRaises(budget.BudgetError):
            budget.frequency_after(times, chirp, 1e-9, 8)

    def test_kick_shifts(self):
        # a positive kick advances the phase: every later edge of the plus run comes earlier
        period = 1 / 2.4e9
        settle = 8 * period
        spacing = 3.05 * period
        kicks = 6
        charge = 2e-15
        expected = 1e10 * (1 + 0.5 * numpy.cos(2 * math.pi * numpy.arange(kicks) * 0.05))
        times = numpy.linspace(0, settle + kicks * spacing + 2 * period, 400001)

        def run(sign):
            phase = 2 * math.pi * times / period
            for kick in range(kicks):
                moment = settle + kick * spacing + budget.KICK_EDGE
                phase = phase + sign * expected[kick] * charge * (times > moment)
            return numpy.sin(phase)

        phases, sensitivity, measured, settled = budget.kick_shifts(times, run(1), times, run(-1), settle, spacing,
                                                                    kicks, charge)
        self.assertAlmostEqual(measured / period, 1.0, places=6)
        for value, target in zip(sensitivity, expected):
            self.assertAlmostEqual(value / target, 1.0, places=3)
        self.assertLess(settled, 1e-3)
        self.assertAlmostEqual(phases[1] - phases[0], 0.05, places=3)
        swapped = budget.kick_shifts(times, run(-1), times, run(1), settle, spacing, kicks, charge)[1]
        self.assertTrue(numpy.all(swapped < 0))
        with self.assertRaises(budget.BudgetError):
            budget.kick_shifts(times[:1000], run(1)[:1000], times, run(-1), settle, spacing, kicks, charge)


class RingNoise(unittest.TestCase):
    def test_white_and_flicker_fit(self):
        frequency = numpy.exp(numpy.linspace(math.log(1e3), math.log(1e8), 26))
        white, flicker = budget.white_and_flicker(frequency, 1e-22 + 1e-17 / frequency)
        self.assertAlmostEqual(white / 1e-22, 1.0, places=6)
        self.assertAlmostEqual(flicker / 1e-17, 1.0, places=6)
        with self.assertRaises(budget.BudgetError):
            budget.white_and_flicker(frequency, -numpy.ones_like(frequency))

    def test_phase_noise_from_sensitivity(self):
        frequency = numpy.array([1e6])
        sensitivity = numpy.full(24, 2e13)
        white = numpy.full((1, 24), 1e-22)
        flicker = numpy.full((1, 24), 1e-16)
        white_part, flicker_part = budget.ring_phase_noise(frequency, sensitivity, white, flicker, 6)
        omega = 2 * math.pi * 1e6
        self.assertAlmostEqual(white_part[0] / (6 * 4e26 * 1e-22 / omega ** 2), 1.0, places=9)
        self.assertAlmostEqual(flicker_part[0] / (6 * 4e26 * 1e-16 / (1e6 * omega ** 2)), 1.0, places=9)
        # an odd sensitivity cancels flicker but not white noise
        odd = 2e13 * numpy.cos(2 * math.pi * numpy.arange(24) / 24)
        white_part, flicker_part = budget.ring_phase_noise(frequency, odd, white, flicker, 6)
        self.assertLess(flicker_part[0], 1e-12 * white_part[0])
        self.assertAlmostEqual(white_part[0] / (6 * 2e26 * 1e-22 / omega ** 2), 1.0, places=9)

    def test_periodic_fit(self):
        phases = numpy.linspace(0, 1, 24, endpoint=False) + 0.013
        values = 1 + 2 * numpy.sin(2 * math.pi * phases) - 0.5 * numpy.cos(4 * math.pi * phases)
        evaluate = budget.periodic_fit(phases, values, 3)
        self.assertAlmostEqual(float(evaluate(0.25)), 1 + 2 + 0.5, places=9)
        with self.assertRaises(budget.BudgetError):
            budget.periodic_fit(phases[:4], values[:4], 3)


class Files(unittest.TestCase):
    def test_noise_raw(self):
        raw = budget.read_raw(os.path.join(CASES, "budget_noise.txt"))
        frequency, groups = budget.noise_groups(raw, {"regulator": ["xldo"], "ring": ["xvco.xring"]})
        self.assertEqual(list(frequency), [1e3, 1e6])
        self.assertAlmostEqual(groups["ring"][0] / 9e-18, 1.0, places=9)
        self.assertAlmostEqual(groups["regulator"][0] / 16e-18, 1.0, places=9)
        self.assertAlmostEqual(groups["regulator"][1] / 1e-18, 1.0, places=9)
        self.assertEqual(groups["other"][0], 0.0)
        frequency, devices = budget.noise_devices(raw)
        self.assertEqual(sorted(devices), ["q.xvco.xring.xq1a.qnpn13g2", "r.xldo.xra.rppd"])

    def test_noise_that_does_not_add_up(self):
        raw = budget.read_raw(os.path.join(CASES, "budget_noise.txt"))
        raw["onoise_spectrum"] = raw["onoise_spectrum"] * 2
        with self.assertRaises(budget.BudgetError):
            budget.noise_groups(raw, {"regulator": ["xldo"]})

    def test_garbled_and_missing_raw(self):
        for name in ("budget_noise_garbled.txt", "budget_noise_short.txt", "budget_noise_absent.txt"):
            with self.assertRaises(budget.BudgetError, msg=name):
                budget.read_raw(os.path.join(CASES, name))

    def test_tables(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.txt")
            with open(path, "w") as handle:
                handle.write("time diff\n0 -1\n1e-12 0.5\n2e-12 1\n")
            table = budget.read_table(path)
            self.assertEqual(list(table["diff"]), [-1, 0.5, 1])
            for garbled in ("time diff\n0 -1\n1e-12\n2e-12 1\n", "time diff\n0 -1\n1e-12 nan\n2e-12 1\n",
                            "time diff\n0 -1\n1e-12 x\n2e-12 1\n", "time diff\n0 1\n"):
                with open(path, "w") as handle:
                    handle.write(garbled)
                with self.assertRaises(budget.BudgetError, msg=garbled):
                    budget.read_table(path)
            with self.assertRaises(budget.BudgetError):
                budget.read_table(os.path.join(folder, "absent.txt"))

    def test_measures(self):
        log = "@up -1.02e-04\n@down 1.03e-04\n@idle nan\n@half 4.2e\n"
        values = budget.measures(log, ["up", "down"])
        self.assertEqual(values["up"], -1.02e-4)
        for name in ("idle", "half", "absent"):
            with self.assertRaises(budget.BudgetError, msg=name):
                budget.measures(log, [name])


class Pushing(unittest.TestCase):
    def test_larger_in_both_orders(self):
        self.assertEqual(budget.larger_pushing(0.196e9, -0.009e9), 0.196e9)
        self.assertEqual(budget.larger_pushing(-0.009e9, 0.196e9), 0.196e9)
        self.assertEqual(budget.larger_pushing(0.1e9, -0.45e9), 0.45e9)
        with self.assertRaises(budget.BudgetError):
            budget.larger_pushing(float("nan"), 0.1e9)


class Logs(unittest.TestCase):
    def test_stepping_warnings(self):
        completed = ("Note: Starting dynamic gmin stepping\nWarning: singular matrix:  check node a\n"
                     "Note: Dynamic gmin stepping completed\n")
        self.assertNotIn("singular", budget.drop_stepping_warnings(completed + completed))
        failed = ("Note: Starting true gmin stepping\nWarning: singular matrix:  check node a\n"
                  "Warning: True gmin stepping failed\n")
        self.assertIn("singular", budget.drop_stepping_warnings(completed + failed))
        self.assertIn("singular", budget.drop_stepping_warnings("Warning: singular matrix:  check node b\n" + completed))


class Reference(unittest.TestCase):
    def test_assumed_reference(self):
        levels = budget.dbc(budget.reference_noise(numpy.array([1e4, 1e5, 1e7])))
        self.assertAlmostEqual(levels[0], -140.0, places=6)
        self.assertAlmostEqual(levels[1], -150.0, places=6)
        self.assertAlmostEqual(levels[2], -155.0, places=6)


if __name__ == "__main__":
    unittest.main()
