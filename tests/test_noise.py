"""Noise model tests"""

import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

import noise  # noqa: E402
from loop import Loop  # noqa: E402

LOOP = Loop(f_ref=1e8, divide_ratio=32, kvco=128e6, icp=291e-6, r1=12e3, c1=35e-12, c2=0.103e-12, cvar=0.875e-12)


class Integration(unittest.TestCase):
    def test_white_floor(self):
        print("noise test: a white phase floor integrates to sqrt(S (f2 - f1)) / (2 pi f0)")
        frequency = np.logspace(3, 9, 61)
        density = np.full_like(frequency, 1e-14)
        expected = math.sqrt(1e-14 * (50e6 - 10e3)) / (2 * math.pi * 3.2e9)
        self.assertAlmostEqual(noise.rms_jitter_s(density, frequency, 3.2e9) / expected, 1.0, places=4)

    def test_one_over_f_squared(self):
        print("noise test: S = a / f^2 integrates to a (1/f1 - 1/f2)")
        frequency = np.logspace(3, 9, 61)
        density = 1e-2 / frequency ** 2
        expected = 1e-2 * (1 / 10e3 - 1 / 50e6)
        self.assertAlmostEqual(noise.integrate_log(frequency, density) / expected, 1.0, places=4)

    def test_first_order_lowpass(self):
        print("noise test: a white source through a first-order low-pass integrates to S fc (atan(f2/fc) - atan(f1/fc))")
        corner = 2e6
        frequency = np.logspace(3, 9, 601)
        density = 1e-12 / (1 + (frequency / corner) ** 2)
        expected = 1e-12 * corner * (math.atan(50e6 / corner) - math.atan(10e3 / corner))
        self.assertAlmostEqual(noise.integrate_log(frequency, density) / expected, 1.0, places=3)

    def test_white_timing_jitter(self):
        print("noise test: white edge jitter sigma at rate fs keeps sigma^2 2 (f2 - f1) / fs in the band")
        sigma = 100e-15
        carrier = 3.2e9
        frequency = np.logspace(4, 7.7, 50)
        timing = noise.white_timing_density(frequency, sigma, carrier)
        phase = (2 * np.pi * carrier) ** 2 * timing
        expected = sigma * math.sqrt(2 * (50e6 - 10e3) / carrier)
        self.assertAlmostEqual(noise.rms_jitter_s(phase, frequency, carrier) / expected, 1.0, places=4)


class Shaping(unittest.TestCase):
    def test_oscillator_high_pass(self):
        print("noise test: the oscillator's noise is passed as |1 / (1 + G)|^2, near 1 well above the bandwidth")
        frequency = np.array([1e4, 1e8])
        shaped = noise.shaped_sources(LOOP, frequency, {"oscillator": np.ones(2)})["oscillator"]
        self.assertLess(shaped[0], 1e-4)
        self.assertAlmostEqual(shaped[1], 1.0, delta=0.02)

    def test_reference_low_pass(self):
        print("noise test: the reference is multiplied by N^2 in band and falls off above it")
        frequency = np.array([1e3, 1e9])
        shaped = noise.shaped_sources(LOOP, frequency, {"reference": np.ones(2)})["reference"]
        self.assertAlmostEqual(shaped[0] / 32 ** 2, 1.0, delta=0.01)
        self.assertLess(shaped[1], 1e-2)

    def test_pump_referred_to_detector(self):
        print("noise test: the pump's current noise is (2 pi / Icp)^2 times the reference's shaping")
        frequency = np.array([1e4])
        shaped = noise.shaped_sources(LOOP, frequency, {"pump": np.array([1e-22]), "reference": np.array([1.0])})
        ratio = shaped["pump"][0] / shaped["reference"][0]
        self.assertAlmostEqual(ratio / (1e-22 * (2 * math.pi / LOOP.icp) ** 2), 1.0, places=9)

    def test_vco_through_first_order_loop(self):
        print("noise test: a 1/f^2 oscillator in a first-order loop gives S0 f0^2 / (f^2 + fc^2) in closed form")
        gain = 1e6
        frequency = np.logspace(3, 9, 601)

        # Close a first-order loop by hand, G = fc / (j f)
        error = 1 / (1 + gain / (1j * frequency))
        free = 1e-2 / frequency ** 2
        closed = np.abs(error) ** 2 * free
        expected = 1e-2 / (frequency ** 2 + gain ** 2)
        np.testing.assert_allclose(closed, expected, rtol=1e-12)
        integral = noise.integrate_log(frequency, closed)
        exact = 1e-2 / gain * (math.atan(50e6 / gain) - math.atan(10e3 / gain))
        self.assertAlmostEqual(integral / exact, 1.0, places=3)

    def test_reference_assumption(self):
        print("noise test: the assumed reference reads -140 dBc/Hz at 10 kHz and its floor far out")
        self.assertAlmostEqual(float(noise.dbc(noise.reference_density(1e4))), -139.86, places=2)
        self.assertAlmostEqual(float(noise.dbc(noise.reference_density(1e8))), -155.0, places=2)


class Oscillator(unittest.TestCase):
    def test_white_through_isf_rms(self):
        print("noise test: white current noise through h(theta) gives mean(h^2 S) / (2 pi f)^2")
        theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
        h = 1e12 * np.cos(theta)
        white = (h ** 2) * 1e-22
        frequency = np.array([1e6])
        result = noise.oscillator_density(frequency, white, np.zeros((16, 2)) + 1e-300, [1e3, 1e9])
        expected = 0.5 * 1e24 * 1e-22 / (2 * np.pi * 1e6) ** 2
        self.assertAlmostEqual(result[0] / expected, 1.0, places=6)

    def test_flicker_through_isf_mean(self):
        print("noise test: flicker is up-converted through the mean of the effective sensitivity")
        frequency = np.array([1e5])
        rows = np.full((16, 2), 4.0)
        result = noise.oscillator_density(frequency, np.zeros(16), rows, [1e3, 1e9])
        self.assertAlmostEqual(result[0] / (4.0 / (2 * np.pi * 1e5) ** 2), 1.0, places=6)

    def test_kick_fit_recovers_steps(self):
        print("noise test: the kick fit recovers known steps under a shared relaxation")
        times = np.arange(0, 100e-9, 156e-12)
        kicks = [{"time": 30e-9 + 5e-9 * k} for k in range(10)]
        steps = np.linspace(-2e-3, 3e-3, 10)
        tau = 8e-9
        deviation = np.zeros_like(times)
        for kick, step in zip(kicks, steps):
            elapsed = times - kick["time"]
            deviation = deviation + np.where(elapsed > 0, 0.4 * step + 0.6 * step * (1 - np.exp(-np.maximum(elapsed, 0) / tau)), 0)
        residual, found_tau, shifts, _ = noise.fit_kicks(times, deviation, kicks, 0.5e-9, [4e-9, 8e-9, 16e-9])
        self.assertEqual(found_tau, 8e-9)
        np.testing.assert_allclose(shifts, steps, atol=1e-9)

    def test_fourier_fit(self):
        print("noise test: the Fourier fit of 16 samples returns a two-harmonic sensitivity exactly")
        theta = np.linspace(0, 2 * np.pi, 16, endpoint=False)
        values = 1 + 2 * np.cos(theta) - 0.5 * np.sin(2 * theta)
        fit = noise.fourier_fit(theta, values, range(1, 8))
        np.testing.assert_allclose(noise.fourier_value(fit, theta + 0.1),
                                   1 + 2 * np.cos(theta + 0.1) - 0.5 * np.sin(2 * theta + 0.2), atol=1e-9)


if __name__ == "__main__":
    unittest.main()
