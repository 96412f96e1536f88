"""Loop model tests"""

import json
import math
import os
import subprocess
import sys
import tempfile
import unittest
from dataclasses import replace
from pathlib import Path

import numpy as np
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "model" / "loop.py"
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
from sampled import ModelError  # noqa: E402


def report(message):
    print(f"test_model: {message}", file=sys.stderr, flush=True)


def run_model(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=300)


def printed(output):
    values = {}
    for line in output.splitlines():
        name, separator, value = line.partition(" = ")
        if separator:
            values[name] = float(value)
    return values


def continuous_step(model, times):
    """Linear continuous-time error response 1 / (1 + G(s)) of a delay-free loop to a unit step."""
    total = model.c1 + model.c2_total
    tau_zero = model.r1 * model.c1
    tau_pole = tau_zero * model.c2_total / total
    gain = model.icp * model.kvco / (model.divide_ratio * total)

    # Work in microseconds to keep the coefficients within a few decades
    scale = 1e6
    numerator = [tau_pole * scale ** 3, scale ** 2, 0, 0]
    denominator = [tau_pole * scale ** 3, scale ** 2, gain * tau_zero * scale, gain]
    _, response = signal.step(signal.lti(numerator, denominator), T=times * scale)
    return response


class HandWorkedGain(unittest.TestCase):
    # Kvco = 125 MHz/V, Icp = 300 uA, R1 = 12 kohm, C1 = 35 pF, C2 = 0.9 pF, N = 32,
    # fref = 100 MHz and no divider delay, so Td = Tref / 2 = 5 ns.
    #   C = C1 + C2 = 35.9 pF, tau_z = R1 C1 = 420 ns, tau_p = R1 C1 C2 / C = 10.529 ns
    #   |G(jw)| = K / w^2 * sqrt(1 + (w tau_z)^2) / sqrt(1 + (w tau_p)^2)
    #   K = Icp Kvco / (N C) = 300e-6 * 125e6 / (32 * 35.9e-12) = 3.2643e13 / s^2
    # Setting |G| = 1 gives w = K tau_z sqrt(1 + 1 / (w tau_z)^2) / sqrt(1 + (w tau_p)^2):
    #   K tau_z = 1.3710e7 rad/s
    #   w = 1.3710e7 -> 1.3772e7 -> 1.37693e7 -> 1.37695e7 rad/s, so fc = 2.1915 MHz
    # Phase margin at that w:
    #   atan(w tau_z) = atan(5.7832) = 80.19 deg
    #   atan(w tau_p) = atan(0.14498) = 8.25 deg
    #   w Td = 0.068848 rad = 3.94 deg
    #   PM = 80.19 - 8.25 - 3.94 = 68.00 deg
    # A dropped 2 pi moves fc by a factor near 2.5 and a factor of 2 in the gain moves
    # it by about 1.9, so 0.5 % on fc and 0.1 deg on the margin catch both.
    model = loop.Loop(f_ref=1e8, divide_ratio=32, kvco=125e6, icp=300e-6, r1=12e3, c1=35e-12, c2=0.9e-12)

    def test_bandwidth_and_margin(self):
        report("hand-worked bandwidth and phase margin")
        fc = loop.bandwidth_hz(self.model)
        self.assertAlmostEqual(fc / 2.1915e6, 1, delta=0.005)
        self.assertAlmostEqual(loop.phase_margin_deg(self.model, fc), 68.00, delta=0.1)

    def test_gain_at_fc(self):
        report("open-loop gain is one at fc, with the delay's phase")
        gain = complex(loop.open_loop_gain(self.model, 2.1915e6))
        self.assertAlmostEqual(abs(gain), 1, delta=0.002)
        self.assertAlmostEqual(180 + math.degrees(np.angle(gain)), 68.00, delta=0.1)

    def test_zero_and_pole(self):
        report("zero and pole")
        self.assertAlmostEqual(loop.zero_hz(self.model) / 378.94e3, 1, delta=1e-4)
        self.assertAlmostEqual(loop.pole_hz(self.model) / 15.1155e6, 1, delta=1e-4)

    def test_example_figures(self):
        report("figures of the example parameter file")
        result = run_model("figures", CASES / "model_tt.json")
        self.assertEqual(result.returncode, 0, result.stderr)
        values = printed(result.stdout)
        for name in ("bandwidth_mhz", "phase_margin_deg", "lock_time_us", "search_us", "acquire_us",
                     "fc_over_fref", "zero_hz", "pole_hz"):
            self.assertIn(name, values)
        self.assertAlmostEqual(values["bandwidth_mhz"], 2.1915, delta=0.001)
        self.assertAlmostEqual(values["search_us"], 3.77, delta=1e-6)
        self.assertAlmostEqual(values["lock_time_us"], 7.73 + values["acquire_us"] + 1.28, delta=0.002)


class LockTime(unittest.TestCase):
    def test_residual_offset(self):
        # Bands 20 MHz apart at vmid except 30 MHz between bands 2 and 3, so the worst
        # residual error is 30 / 2 + 12.5 = 27.5 MHz; with no table it is 19 / 2 + 12.5 = 22 MHz.
        report("residual frequency error from the tuning table")
        params = loop.read_parameters(CASES / "model_tt.json")
        centres = {0: 3.14e9, 1: 3.16e9, 2: 3.18e9, 3: 3.21e9, 4: 3.23e9}
        tuning = tuple((band, vctrl, centre + 120e6 * (vctrl - 0.9))
                       for band, centre in centres.items() for vctrl in (0.45, 1.35))
        self.assertAlmostEqual(loop.residual_offset_hz(replace(params, tuning=tuning)), 27.5e6, delta=1)
        self.assertAlmostEqual(loop.residual_offset_hz(params), 22e6, delta=1)

    def test_sequence_steps(self):
        report("fixed steps of the sequence")
        self.assertEqual(sum(loop.SEQUENCE_CYCLES.values()), 773)
        self.assertEqual(loop.SEQUENCE_CYCLES["search"], 377)


class StepResponse(unittest.TestCase):
    # At fref = 1 GHz (fref / fc = 456) the sampled loop must follow the linear
    # continuous-time loop within 1.5 % of the step, while 10 % more Kvco moves
    # the continuous response by about 4 %.
    model = loop.Loop(f_ref=1e9, divide_ratio=32, kvco=125e6, icp=300e-6, r1=12e3, c1=35e-12, c2=0.9e-12)

    def test_against_continuous(self):
        report("step response against the continuous-time loop")
        step = 20e-12
        times, errors = loop.step_response(self.model, step, 2000)
        self.assertAlmostEqual(errors[0], step, delta=1e-18)
        self.assertLess(np.max(np.abs(errors / step - continuous_step(self.model, times))), 0.015)
        stronger = continuous_step(replace(self.model, kvco=1.1 * self.model.kvco), times)
        self.assertGreater(np.max(np.abs(errors / step - stronger)), 0.03)

    def test_static_error(self):
        report("static phase error from the pump mismatch in the reset overlap")
        # Charge balance: Idn |e| = (Iup - Idn) treset, so e = -m treset / (1 - m / 2)
        model = replace(HandWorkedGain.model, mismatch=0.01, reset_delay=200e-12)
        _, errors = loop.step_response(model, 0.5e-9, 3000)
        self.assertAlmostEqual(np.mean(errors[-20:]) / (-0.01 * 200e-12 / 0.995), 1, delta=0.01)

    def test_cycle_slip_and_lock(self):
        # At 10 uA the loop is slow enough that a 50 MHz offset slips a cycle before lock.
        report("slips and lock from a 50 MHz offset")
        model = replace(HandWorkedGain.model, icp=10e-6)
        period = 1 / model.f_ref
        cycles = loop.acquire_cycles(model, 50e6, 0.0)
        _, errors = loop.step_response(model, 0.0, cycles + loop.LOCK_CYCLES, offset_hz=50e6)
        self.assertGreater(abs(errors[cycles]), period / 2)
        self.assertTrue(np.all(np.abs(loop.wrap(errors[cycles:], period)) <= period / 8))


class Spur(unittest.TestCase):
    # A 2 mV sine at fref with Kvco = 125 MHz/V gives 20 log10(125e6 * 2e-3 / 2e8) = -58.06 dBc,
    # and a 1 mV sine at 2 fref gives 20 log10(125e6 * 1e-3 / 4e8) = -70.10 dBc.
    def ripple(self, folder, amplitude, periods=3.4):
        generator = np.random.default_rng(7)
        times = np.sort(np.concatenate([[0.0], generator.uniform(0, periods * 1e-8, 4000)]))
        values = (0.9 + amplitude * np.sin(2 * np.pi * 1e8 * times + 0.3)
                  + 1e-3 * np.cos(2 * np.pi * 2e8 * times) + 3e-3 * np.cos(2 * np.pi * 3e8 * times))
        path = Path(folder) / f"ripple_{amplitude:g}.txt"
        np.savetxt(path, np.column_stack([times + 201e-9, values]))
        return path

    def parameters(self, folder, ripple):
        data = json.loads((CASES / "model_tt.json").read_text())
        data["ripple_file"] = ripple.name
        path = Path(folder) / "model.json"
        path.write_text(json.dumps(data))
        return path

    def test_known_amplitude(self):
        report("spur of a synthetic ripple")
        with tempfile.TemporaryDirectory() as folder:
            path = self.ripple(folder, 2e-3)
            times, values = loop.read_ripple(path, 1e8)
            self.assertAlmostEqual((times[-1] - times[0]) * 1e8, 3, delta=1e-9)
            amplitude = loop.fourier_amplitude(times, values, 1e8)
            self.assertAlmostEqual(amplitude / 2e-3, 1, delta=1e-3)
            self.assertAlmostEqual(loop.spur_dbc(125e6, amplitude, 1e8), -58.06, delta=0.02)

    def test_doubled_amplitude(self):
        report("spur from the command line and a doubled ripple")
        with tempfile.TemporaryDirectory() as folder:
            spurs = []
            for amplitude in (2e-3, 4e-3):
                result = run_model("figures", self.parameters(folder, self.ripple(folder, amplitude)))
                self.assertEqual(result.returncode, 0, result.stderr)
                spurs.append(printed(result.stdout))
            self.assertAlmostEqual(spurs[0]["spur_dbc"], -58.06, delta=0.02)
            self.assertAlmostEqual(spurs[1]["spur_dbc"] - spurs[0]["spur_dbc"], 6.02, delta=0.02)
            self.assertAlmostEqual(spurs[0]["spur_2_dbc"], -70.10, delta=0.02)


class Compare(unittest.TestCase):
    # Traces of the model's own response, shifted by a static error of 40 ps, read 0.
    # A bump of 10 % of a trace's step at one reference edge reads 10 % in that
    # trace's part, and model_error_pct is the worse of the two parts.
    model = loop.read_parameters(CASES / "model_tt.json").loop
    offset = 40e-12

    def responses(self, transistor_offset_hz=0.0):
        _, settle = loop.step_response(self.model, 0.5e-9, 300)
        _, transistors = loop.step_response(self.model, 0.3e-9, 10, transistor_offset_hz)
        settle = settle + self.offset
        transistors = transistors + self.offset
        level = loop.final_mean(settle)
        return settle, transistors, settle[0] - level, transistors[0] - level

    def write(self, folder, name, errors, start, vctrl=0.9):
        path = Path(folder) / f"{name}.txt"
        times = start + np.arange(len(errors)) / self.model.f_ref
        np.savetxt(path, np.column_stack([times, errors, np.full(len(errors), vctrl)]),
                   header="time_s phase_error_s vctrl_v", comments="")
        return path

    def compare(self, folder, settle, transistors, parameters=CASES / "model_tt.json", vctrl=0.9):
        result = run_model("compare", parameters, self.write(folder, "settle", settle, 4e-9),
                           self.write(folder, "transistors", transistors, 7.2e-9, vctrl))
        self.assertEqual(result.returncode, 0, result.stderr)
        return printed(result.stdout)

    def test_offset_reads_zero(self):
        report("compare the model's own responses with a static error added")
        settle, transistors, _, _ = self.responses()
        with tempfile.TemporaryDirectory() as folder:
            values = self.compare(folder, settle, transistors)
        for name in ("model_error_pct", "model_error_settle_pct", "model_error_transistor_pct"):
            self.assertAlmostEqual(values[name], 0, delta=0.1, msg=name)

    def test_settle_bump(self):
        report("a bump of 10 % of the step in the settling trace")
        settle, transistors, step, _ = self.responses()
        settle[30] += 0.1 * step
        with tempfile.TemporaryDirectory() as folder:
            values = self.compare(folder, settle, transistors)
        self.assertAlmostEqual(values["model_error_settle_pct"], 10, delta=0.1)
        self.assertAlmostEqual(values["model_error_transistor_pct"], 0, delta=0.1)
        self.assertAlmostEqual(values["model_error_pct"], 10, delta=0.1)

    def test_transistor_bump(self):
        report("a bump of 10 % of the step in the transistor trace")
        settle, transistors, _, step = self.responses()
        transistors[5] -= 0.1 * step
        with tempfile.TemporaryDirectory() as folder:
            values = self.compare(folder, settle, transistors)
        self.assertAlmostEqual(values["model_error_transistor_pct"], 10, delta=0.1)
        self.assertAlmostEqual(values["model_error_settle_pct"], 0, delta=0.1)
        self.assertAlmostEqual(values["model_error_pct"], 10, delta=0.1)

    def test_worse_part_gates(self):
        report("the worse of the two parts gates, whichever it is")
        for settle_bump, transistor_bump in ((0.1, 0.05), (0.05, 0.1)):
            settle, transistors, settle_step, transistor_step = self.responses()
            settle[30] += settle_bump * settle_step
            transistors[5] += transistor_bump * transistor_step
            with tempfile.TemporaryDirectory() as folder:
                values = self.compare(folder, settle, transistors)
            self.assertAlmostEqual(values["model_error_settle_pct"], 100 * settle_bump, delta=0.1)
            self.assertAlmostEqual(values["model_error_transistor_pct"], 100 * transistor_bump, delta=0.1)
            self.assertAlmostEqual(values["model_error_pct"], 100 * max(settle_bump, transistor_bump), delta=0.1)

    def test_start_offset(self):
        # A transistor trace that starts 5 mV above lock runs Kvco x 5 mV fast; with the
        # lock vctrl given, the model starts with that offset and reads 0.
        report("a transistor trace that starts 5 mV above the lock vctrl")
        offset_hz = self.model.kvco * 5e-3
        settle, transistors, _, _ = self.responses(offset_hz)
        with tempfile.TemporaryDirectory() as folder:
            parameters = Path(folder) / "model.json"
            data = json.loads((CASES / "model_tt.json").read_text())
            data["lock_vctrl_v"] = 0.9
            parameters.write_text(json.dumps(data))
            with_lock = self.compare(folder, settle, transistors, parameters, vctrl=0.905)
            without = self.compare(folder, settle, transistors, vctrl=0.905)
        self.assertAlmostEqual(with_lock["model_error_transistor_pct"], 0, delta=0.1)
        self.assertAlmostEqual(with_lock["start_offset_transistor_mhz"], offset_hz / 1e6, delta=1e-3)
        self.assertGreater(without["model_error_transistor_pct"], 1.0)

    def test_curved_start(self):
        # A transistor trace that starts 100 mV below lock on a curved f(vctrl) reads 0
        # when the parameters give the lock vctrl and the curvature, and not without it.
        report("a transistor trace that starts 100 mV below lock on a curved f(vctrl)")
        curved = replace(self.model, kvco2=-4e8)
        part, offset_hz = loop.start_loop(curved, -0.1)
        _, settle = loop.step_response(curved, 0.5e-9, 300)
        _, transistors = loop.step_response(part, 0.3e-9, 10, offset_hz)
        settle, transistors = settle + self.offset, transistors + self.offset
        with tempfile.TemporaryDirectory() as folder:
            data = json.loads((CASES / "model_tt.json").read_text())
            data["lock_vctrl_v"] = 0.9
            linear = Path(folder) / "linear.json"
            linear.write_text(json.dumps(data))
            data["kvco2_hz_per_v2"] = -4e8
            parameters = Path(folder) / "curved.json"
            parameters.write_text(json.dumps(data))
            with_curve = self.compare(folder, settle, transistors, parameters, vctrl=0.8)
            without = self.compare(folder, settle, transistors, linear, vctrl=0.8)
        self.assertAlmostEqual(with_curve["model_error_transistor_pct"], 0, delta=0.1)
        self.assertAlmostEqual(with_curve["start_offset_transistor_mhz"], offset_hz / 1e6, delta=1e-3)
        self.assertGreater(without["model_error_transistor_pct"], 1.0)

    def test_square_area(self):
        # The exact integral of x^2 between events matches a quadrature of the level.
        report("integral of the squared vctrl deviation between events")
        from scipy.integrate import quad
        sampled = loop.SampledLoop(replace(self.model, kvco2=-4e8), 0.3e-9)
        sampled.charge, sampled.difference = 2e-14, 3e-3
        for current, span in ((3e-4, 2e-9), (-3e-4, 7e-9), (0.0, 5e-9)):
            final = current * sampled.tau_pole / sampled.loop.c2_total
            decay = -math.expm1(-span / sampled.tau_pole)
            exact = sampled._square_area(span, current, final, decay)
            numeric, _ = quad(lambda tau: sampled._level(tau, current) ** 2, 0, span, epsabs=0, epsrel=1e-12)
            self.assertAlmostEqual(exact / numeric, 1, delta=1e-9)

    def test_scaled_response(self):
        # The rule divides by the simulated step, so a model 1.2 times the
        # simulation reads 20 %, and a simulation 1.2 times the model 0.2 / 1.2 = 16.7 %.
        report("compare rule on a response scaled by 1.2")
        _, errors = loop.step_response(replace(self.model, mismatch=0.0), 0.5e-9, 300)
        self.assertAlmostEqual(loop.model_error_pct(1.2 * errors, errors, errors[0], 0, 0), 20.0, delta=0.01)
        self.assertAlmostEqual(loop.model_error_pct(errors, 1.2 * errors, 1.2 * errors[0], 0, 0),
                               100 * 0.2 / 1.2, delta=0.01)

    def test_units_from_header(self):
        report("traces in microseconds and picoseconds")
        settle, transistors, _, _ = self.responses()
        with tempfile.TemporaryDirectory() as folder:
            paths = []
            for name, errors in (("settle", settle), ("transistors", transistors)):
                path = Path(folder) / f"{name}_us.txt"
                times = np.arange(len(errors)) * 1e-2
                np.savetxt(path, np.column_stack([times, errors * 1e12, np.full(len(errors), 0.9)]),
                           header="time_us phase_error_ps vctrl_v", comments="")
                paths.append(path)
            result = run_model("compare", CASES / "model_tt.json", *paths)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertAlmostEqual(printed(result.stdout)["model_error_pct"], 0, delta=0.1)


class BadInputs(unittest.TestCase):
    def assertFails(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertIn(message, result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_parameter_files(self):
        report("missing, garbled and incomplete parameter files")
        self.assertFails(run_model("figures", CASES / "model_absent.json"), "cannot read parameter file")
        self.assertFails(run_model("figures", CASES / "model_garbled.json"), "garbled JSON")
        self.assertFails(run_model("figures", CASES / "model_missing_icp.json"), "missing key icp_a")
        self.assertFails(run_model("figures", CASES / "model_negative_kvco.json"), "kvco_hz_per_v must be positive")

    def test_bad_values(self):
        report("values of the wrong kind")
        data = json.loads((CASES / "model_tt.json").read_text())
        with tempfile.TemporaryDirectory() as folder:
            for key, value, message in (("r1_ohm", "12k", "must be a finite number"),
                                        ("divide_ratio", 32.5, "whole number"),
                                        ("tuning", [[3, 0.9]], "is not [band, vctrl_v, f_hz]"),
                                        ("tuning", [[3, 0.45, 3.1e9], [3, 1.35, 3.2e9]], "one band")):
                path = Path(folder) / "model.json"
                path.write_text(json.dumps({**data, key: value}))
                self.assertFails(run_model("figures", path), message)

    def test_traces(self):
        report("short, garbled and missing traces")
        with tempfile.TemporaryDirectory() as folder:
            good = Path(folder) / "good.txt"
            good.write_text("time_s phase_error_s\n" + "".join(f"{k}e-8 {5e-10 * 0.9 ** k:e}\n" for k in range(40)))
            short = Path(folder) / "short.txt"
            short.write_text("time_s phase_error_s\n" + "".join(f"{k}e-8 5e-10\n" for k in range(9)))
            garbled = Path(folder) / "garbled.txt"
            garbled.write_text("".join(f"{k}e-8 5e-10\n" for k in range(20)) + "2.1e-7 nan\n")
            absent = Path(folder) / "absent.txt"
            for first, second, message in ((short, good, "fewer than 10"), (good, short, "fewer than 10"),
                                           (garbled, good, "cannot read"), (good, garbled, "cannot read"),
                                           (absent, good, "cannot read trace"), (good, absent, "cannot read trace")):
                self.assertFails(run_model("compare", CASES / "model_tt.json", first, second), message)

    def test_two_file_compare(self):
        report("compare without the transistor trace")
        with tempfile.TemporaryDirectory() as folder:
            trace = Path(folder) / "settle.txt"
            trace.write_text("time_s phase_error_s\n" + "".join(f"{k}e-8 {5e-10 * 0.9 ** k:e}\n" for k in range(40)))
            result = run_model("compare", CASES / "model_tt.json", trace)
        self.assertEqual(result.returncode, 2)
        self.assertIn("compare needs the settling trace and the transistor trace", result.stderr)
        self.assertNotIn(" = ", result.stdout)

    def test_ripple_files(self):
        report("short, garbled and missing ripple files")
        data = json.loads((CASES / "model_tt.json").read_text())
        with tempfile.TemporaryDirectory() as folder:
            times = np.linspace(0, 0.9e-8, 100)
            np.savetxt(Path(folder) / "short.txt", np.column_stack([times, 0.9 + 1e-3 * np.sin(2e8 * np.pi * times)]))
            (Path(folder) / "garbled.txt").write_text("0 0.9\n1e-9 0.91\n2e-9 high\n")
            for name, message in (("short.txt", "less than one reference period"),
                                  ("garbled.txt", "garbled ripple file"),
                                  ("absent.txt", "cannot read ripple file")):
                path = Path(folder) / "model.json"
                path.write_text(json.dumps({**data, "ripple_file": name}))
                self.assertFails(run_model("figures", path), message)

    def test_non_finite_figure(self):
        report("a non-finite figure fails")
        with self.assertRaises(ModelError):
            loop.show({"spur_dbc": float("-inf")})

    def test_usage(self):
        report("unknown command")
        result = run_model("sweep", CASES / "model_tt.json")
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
