"""HIMQO loop model

Model agreement: `compare` reads a settling trace and a transistor trace. The
settling trace's final mean e_final, the mean of its last 20 points (of its
last half when it holds fewer than 40), is the loop's static error. Each
trace's step is its first error less e_final. The model steps by the same
amount from its own static error, with the filter at rest and the oscillator
at N fref plus the trace's start offset, Kvco (v0 - v_lock), where v0 is the
trace's vctrl at its first reference edge and v_lock the lock vctrl of the
parameter file (no offset where the file gives none). For each trace

    part = 100 * max |(e_model(t) - m_final) - (e_sim(t) - e_final)| / |e_sim(0) - e_final|

over the trace's times, where m_final is the model's own final mean over the
settling trace's times. model_error_pct is the worse of the two parts. The
model is read at the trace's times by linear interpolation between its
reference edges.
"""

import itertools
import json
import math
import os
import sys
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import brentq

from sampled import ModelError, SampledLoop

SEQUENCE_CYCLES = {
    "bias": 100,
    "start": 20,
    "order": 10,
    "search": 5 * 5 + 3 * 32 + 2 * 128,
    "check": 2 * (5 + 128),
}
LOCK_CYCLES = 128
ACQUIRE_LIMIT_S = 15e-6
DEFAULT_BAND_SPACING_HZ = 19e6
ACQUIRE_PHASES = 8
FINAL_POINTS = 20
MINIMUM_TRACE_POINTS = 10


@dataclass(frozen=True)
class Loop:
    f_ref: float
    divide_ratio: int
    kvco: float
    icp: float
    r1: float
    c1: float
    c2: float
    # Varactors on vctrl, in parallel with the filter's C2
    cvar: float = 0.0
    divider_delay: float = 0.0
    reset_delay: float = 0.0
    mismatch: float = 0.0
    vdd: float = 1.8
    # Pump window, from each rail
    headroom: float = 0.45
    # Curvature of f(vctrl), its second-order coefficient (Hz/V^2), which the sampled loop uses
    kvco2: float = 0.0

    @property
    def c2_total(self):
        return self.c2 + self.cvar


@dataclass(frozen=True)
class Parameters:
    loop: Loop
    corner: str
    tuning: tuple
    ripple_file: str
    lock_vctrl: float = None


# Parameter file

NUMBER_KEYS = {
    "f_ref_hz": "positive",
    "divide_ratio": "count",
    "kvco_hz_per_v": "positive",
    "vctrl_cap_f": "non-negative",
    "icp_a": "positive",
    "icp_mismatch": "finite",
    "r1_ohm": "positive",
    "c1_f": "positive",
    "c2_f": "non-negative",
    "divider_delay_s": "non-negative",
    "pfd_reset_delay_s": "non-negative",
    "vdd_v": "positive",
}


def _number(path, key, value, kind):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{path}: {key} must be a finite number, not {value!r}")
    if kind == "positive" and value <= 0:
        raise ModelError(f"{path}: {key} must be positive, not {value!r}")
    if kind == "non-negative" and value < 0:
        raise ModelError(f"{path}: {key} must not be negative, not {value!r}")
    if kind == "count" and (value != int(value) or value < 1):
        raise ModelError(f"{path}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def read_parameters(path):
    """Loop parameters from the sign-off bench's JSON file."""
    try:
        with open(path) as stream:
            data = json.load(stream)
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: garbled JSON ({error})")
    if not isinstance(data, dict):
        raise ModelError(f"{path}: the parameter file must hold one JSON object")

    # Check every required key
    missing = [key for key in ["corner", *NUMBER_KEYS] if key not in data]
    if missing:
        raise ModelError(f"{path}: missing key {', '.join(missing)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ModelError(f"{path}: corner must be a name such as tt")
    value = {key: _number(path, key, data[key], kind) for key, kind in NUMBER_KEYS.items()}

    # Check the values against each other
    period = 1 / value["f_ref_hz"]
    if abs(value["icp_mismatch"]) >= 1:
        raise ModelError(f"{path}: icp_mismatch is a fraction of Icp, not {value['icp_mismatch']}")
    if value["c2_f"] + value["vctrl_cap_f"] <= 0:
        raise ModelError(f"{path}: c2_f and vctrl_cap_f are both zero, so the filter has no C2")
    for key in ("divider_delay_s", "pfd_reset_delay_s"):
        if value[key] >= period / 2:
            raise ModelError(f"{path}: {key} must be shorter than half a reference period")

    loop = Loop(f_ref=value["f_ref_hz"], divide_ratio=int(value["divide_ratio"]),
                kvco=value["kvco_hz_per_v"], icp=value["icp_a"], r1=value["r1_ohm"],
                c1=value["c1_f"], c2=value["c2_f"], cvar=value["vctrl_cap_f"],
                divider_delay=value["divider_delay_s"], reset_delay=value["pfd_reset_delay_s"],
                mismatch=value["icp_mismatch"], vdd=value["vdd_v"])
    tuning = _read_tuning(path, data.get("tuning"))

    # Take a relative ripple path from the parameter file's folder
    ripple = data.get("ripple_file")
    if ripple is not None:
        if not isinstance(ripple, str) or not ripple:
            raise ModelError(f"{path}: ripple_file must be a path")
        ripple = os.path.join(os.path.dirname(os.path.abspath(path)), ripple)
    # Take the lock vctrl, which sets each trace's start offset, and the curvature where they are given
    lock_vctrl = data.get("lock_vctrl_v")
    if lock_vctrl is not None:
        lock_vctrl = _number(path, "lock_vctrl_v", lock_vctrl, "positive")
    if "kvco2_hz_per_v2" in data:
        loop = replace(loop, kvco2=_number(path, "kvco2_hz_per_v2", data["kvco2_hz_per_v2"], "finite"))
    return Parameters(loop=loop, corner=data["corner"], tuning=tuning, ripple_file=ripple,
                      lock_vctrl=lock_vctrl)


def _read_tuning(path, rows):
    if rows is None:
        return ()
    if not isinstance(rows, list) or not rows:
        raise ModelError(f"{path}: tuning must be a list of [band, vctrl_v, f_hz] rows")
    table = []
    for row in rows:
        if not isinstance(row, list) or len(row) != 3:
            raise ModelError(f"{path}: tuning row {row!r} is not [band, vctrl_v, f_hz]")
        band, vctrl, frequency = (_number(path, "tuning", item, "finite") for item in row)
        if band != int(band) or band < 0 or frequency <= 0:
            raise ModelError(f"{path}: tuning row {row!r} needs a band of 0 or more and a positive frequency")
        table.append((int(band), float(vctrl), float(frequency)))
    return tuple(table)


# Open-loop gain

def impedance(loop, s):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))"""
    total = loop.c1 + loop.c2_total
    tau_zero = loop.r1 * loop.c1
    tau_pole = tau_zero * loop.c2_total / total
    return (1 + s * tau_zero) / (s * total * (1 + s * tau_pole))


def loop_delay(loop):
    """Td = Tref / 2 for the PFD's sampling, plus the divider delay"""
    return 0.5 / loop.f_ref + loop.divider_delay


def open_loop_gain(loop, frequency):
    """G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) / N exp(-s Td) at s = j 2 pi f"""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (loop.icp / (2 * np.pi) * impedance(loop, s) * (2 * np.pi * loop.kvco / s)
            / loop.divide_ratio * np.exp(-s * loop_delay(loop)))


def zero_hz(loop):
    """fz = 1 / (2 pi R1 C1)"""
    return 1 / (2 * np.pi * loop.r1 * loop.c1)


def pole_hz(loop):
    """fp = (C1 + C2) / (2 pi R1 C1 C2)"""
    return (loop.c1 + loop.c2_total) / (2 * np.pi * loop.r1 * loop.c1 * loop.c2_total)


def bandwidth_hz(loop):
    """Unity-gain frequency fc, |G(j 2 pi fc)| = 1; |G| falls at every frequency."""
    def log_gain(frequency):
        return math.log(abs(open_loop_gain(loop, frequency)))

    low, high = 1.0, 10.0
    for _ in range(11):
        if log_gain(low) > 0 > log_gain(high):
            return brentq(log_gain, low, high, xtol=1e-9, rtol=1e-14)
        low, high = high, high * 10
    raise ModelError("the open-loop gain does not cross unity between 1 Hz and 100 GHz")


def phase_margin_deg(loop, frequency=None):
    """PM = 180 + arg G(j 2 pi fc) = atan(w R1 C1) - atan(w tau_p) - w Td, in degrees"""
    if frequency is None:
        frequency = bandwidth_hz(loop)
    omega = 2 * np.pi * frequency
    tau_pole = loop.r1 * loop.c1 * loop.c2_total / (loop.c1 + loop.c2_total)
    radians = math.atan(omega * loop.r1 * loop.c1) - math.atan(omega * tau_pole) - omega * loop_delay(loop)
    return math.degrees(radians)


# Phase step

def step_response(loop, step_s, cycles, offset_hz=0.0):
    """Reference edge times and phase errors (fb - ref) after a phase step of step_s."""
    errors = SampledLoop(loop, step_s, offset_hz).run(cycles)
    return np.arange(cycles) / loop.f_ref, errors


def wrap(errors, period):
    """Phase error to the nearest fb edge, within half a reference period"""
    return errors - period * np.round(errors / period)


def final_mean(errors):
    count = FINAL_POINTS if len(errors) >= 2 * FINAL_POINTS else len(errors) // 2
    return float(np.mean(errors[-count:]))


def model_error_pct(model_errors, sim_errors, step, model_level, sim_level):
    """100 max |(e_model - model_level) - (e_sim - sim_level)| / |step|"""
    difference = ((np.asarray(model_errors, dtype=float) - model_level)
                  - (np.asarray(sim_errors, dtype=float) - sim_level))
    return float(100 * np.max(np.abs(difference)) / abs(step))


def read_trace(path):
    """Times and phase errors in seconds from a trace (time_s phase_error_s)."""
    units = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12}
    scale = [1.0, 1.0]
    rows = []
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise ModelError(f"cannot read trace {path}: {error.strerror}")
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue

        # Take units from a header such as "time_us phase_error_ps"
        if not rows and fields[0].startswith("time_"):
            names = fields[:2]
            prefixes = ("time_", "phase_error_")
            if len(names) < 2 or any(not name.startswith(prefix) or name[len(prefix):] not in units
                                     for name, prefix in zip(names, prefixes)):
                raise ModelError(f"{path}:{number}: header must name time_s and phase_error_s")
            scale = [units[name.split("_")[-1]] for name in names]
            continue
        try:
            row = [float(field) for field in fields[:2]]
        except ValueError:
            row = []
        if len(row) != 2 or not all(math.isfinite(item) for item in row):
            raise ModelError(f"{path}:{number}: cannot read '{line.strip()}'")
        rows.append(row)
    if len(rows) < MINIMUM_TRACE_POINTS:
        raise ModelError(f"{path}: the trace holds {len(rows)} points, fewer than {MINIMUM_TRACE_POINTS}")
    data = np.array(rows) * scale
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ModelError(f"{path}: trace times must rise")
    return data[:, 0], data[:, 1]


def start_vctrl(path):
    """vctrl at a trace's first reference edge, from its third column"""
    with open(path) as stream:
        for line in stream:
            fields = line.split()
            if not fields or fields[0].startswith("#") or fields[0].startswith("time_"):
                continue
            try:
                value = float(fields[2])
            except (IndexError, ValueError):
                raise ModelError(f"{path}: the first row holds no vctrl in its third column")
            if not math.isfinite(value):
                raise ModelError(f"{path}: the first row's vctrl is not finite")
            return value
    raise ModelError(f"{path}: the trace holds no row")


def model_part(loop, step, static, cycles, times, settle_times, offset_hz=0.0):
    """Model errors at the elapsed `times` after a step from its static error, and its final mean"""
    model_times, model_errors = step_response(loop, static + step, cycles, offset_hz)
    return (np.interp(times, model_times, model_errors),
            final_mean(np.interp(settle_times, model_times, model_errors)))


def start_loop(loop, deviation):
    """Loop and frequency offset of a start `deviation` volts from the lock vctrl.

    f(v) - N fref = Kvco (v - lock) + Kvco2 (v - lock)^2 about the lock, so about
    the start it is offset + (Kvco + 2 Kvco2 deviation) x + Kvco2 x^2.
    """
    offset = loop.kvco * deviation + loop.kvco2 * deviation ** 2
    return replace(loop, kvco=loop.kvco + 2 * loop.kvco2 * deviation), offset


def compare(loop, settle, transistors, offsets=(0.0, 0.0), deviations=None):
    """model_error_pct, the worse of the settling and transistor parts, and both parts

    With `deviations` (each trace's start vctrl less the lock vctrl) each part's
    model starts there on the curved f(vctrl); otherwise it starts at `offsets`.
    """
    settle_elapsed = settle[0] - settle[0][0]
    level = final_mean(settle[1])
    longest = max(settle_elapsed[-1], transistors[0][-1] - transistors[0][0])
    cycles = int(math.ceil(longest * loop.f_ref)) + 2

    # Take the model's own static error once, over the settling trace's times
    model_times, model_errors = step_response(loop, 0.0, cycles)
    static = final_mean(np.interp(settle_elapsed, model_times, model_errors))

    result = {}
    for index, (name, (times, errors)) in enumerate(zip(("settle", "transistor"), (settle, transistors))):
        step = float(errors[0]) - level
        if step == 0:
            raise ModelError(f"the {name} trace starts at the static error, so there is no step to compare")
        part, offset = (loop, offsets[index]) if deviations is None else start_loop(loop, deviations[index])
        model_errors, model_level = model_part(part, step, static, cycles, times - times[0], settle_elapsed,
                                               offset)
        result[f"model_error_{name}_pct"] = model_error_pct(model_errors, errors, step, model_level, level)
    worse = max(result["model_error_settle_pct"], result["model_error_transistor_pct"])
    return {"model_error_pct": worse, **result}


# Lock time of the sequence

def band_spacing_hz(tuning, vmid):
    """Largest spacing of adjacent bands at vmid, interpolated in each band's rows"""
    if not tuning:
        return DEFAULT_BAND_SPACING_HZ
    bands = {}
    for band, vctrl, frequency in tuning:
        bands.setdefault(band, []).append((vctrl, frequency))
    if len(bands) < 2:
        raise ModelError("the tuning table holds one band, so it gives no band spacing")
    at_vmid = []
    for band in sorted(bands):
        vctrl, frequency = np.array(sorted(bands[band])).T
        if not vctrl[0] <= vmid <= vctrl[-1]:
            raise ModelError(f"band {band} of the tuning table does not span vmid = {vmid} V")
        at_vmid.append(np.interp(vmid, vctrl, frequency))
    return float(np.max(np.abs(np.diff(at_vmid))))


def residual_offset_hz(params):
    """Worst frequency error after the search: half a band spacing plus one count"""
    loop = params.loop
    count = loop.divide_ratio * loop.f_ref / (8 * 32)
    return band_spacing_hz(params.tuning, loop.vdd / 2) / 2 + count


def acquire_cycles(loop, offset_hz, first_error):
    """Reference edges from release until the phase error stays within one count for LOCK_CYCLES."""
    period = 1 / loop.f_ref
    window = period / 8
    limit = int(math.ceil(ACQUIRE_LIMIT_S * loop.f_ref))
    sampled = SampledLoop(loop, first_error, offset_hz)
    edges = 2 * LOCK_CYCLES
    while True:
        inside = np.abs(wrap(sampled.run(edges), period)) <= window

        # Find the first run of LOCK_CYCLES edges inside the window
        run = 0
        for index, good in enumerate(inside):
            run = run + 1 if good else 0
            if run == LOCK_CYCLES:
                return index + 1 - LOCK_CYCLES
        if edges >= limit + LOCK_CYCLES:
            raise ModelError(f"no lock within {ACQUIRE_LIMIT_S * 1e6:.0f} us from {offset_hz / 1e6:+.1f} MHz "
                             f"and a {first_error * 1e9:+.2f} ns first error")
        edges = min(edges + LOCK_CYCLES, limit + LOCK_CYCLES)


def lock_time(params, progress=None):
    """Lock time from enable: the fixed steps, then the worst acquisition and the lock count."""
    loop = params.loop
    period = 1 / loop.f_ref
    offset = residual_offset_hz(params)
    if progress:
        progress(f"acquiring from +-{offset / 1e6:.2f} MHz at {ACQUIRE_PHASES} initial phases")
    worst = 0
    for sign, step in itertools.product((1, -1), range(ACQUIRE_PHASES)):
        first_error = (step / ACQUIRE_PHASES - 0.5) * period
        worst = max(worst, acquire_cycles(loop, sign * offset, first_error))
    steps = sum(SEQUENCE_CYCLES.values())
    return {
        "lock_time_us": (steps + worst + LOCK_CYCLES) * period * 1e6,
        "steps_us": steps * period * 1e6,
        "search_us": SEQUENCE_CYCLES["search"] * period * 1e6,
        "acquire_us": worst * period * 1e6,
        "residual_offset_mhz": offset / 1e6,
    }


# Reference spur

def fourier_amplitude(times, values, frequency):
    """Amplitude at `frequency` of a piecewise-linear waveform: |2/T integral v exp(-j w t) dt|."""
    omega = 2 * np.pi * frequency
    t = times - times[0]
    slope = np.diff(values) / np.diff(t)
    start = values[:-1] - slope * t[:-1]

    # Integrate (a + b t) exp(-j w t) exactly on each segment
    def antiderivative(at):
        return np.exp(-1j * omega * at) * (1j * (start + slope * at) / omega + slope / omega ** 2)

    integral = np.sum(antiderivative(t[1:]) - antiderivative(t[:-1]))
    return float(2 * abs(integral) / t[-1])


def read_ripple(path, f_ref):
    """vctrl against time, cut to the largest whole number of reference periods."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except OSError as error:
        raise ModelError(f"cannot read ripple file {path}: {error}")
    except ValueError as error:
        raise ModelError(f"{path}: garbled ripple file ({error})")
    if data.shape[1] < 2 or len(data) < 2 or not np.all(np.isfinite(data[:, :2])):
        raise ModelError(f"{path}: the ripple file needs two finite columns, time_s and vctrl_v")
    times, values = data[:, 0], data[:, 1]
    if np.any(np.diff(times) <= 0):
        raise ModelError(f"{path}: ripple times must rise")

    # Cut at the last whole period, interpolating its end
    periods = math.floor((times[-1] - times[0]) * f_ref * (1 + 1e-9))
    if periods < 1:
        raise ModelError(f"{path}: the ripple file holds less than one reference period")
    end = times[0] + periods / f_ref
    keep = times < end
    return (np.append(times[keep], end), np.append(values[keep], np.interp(end, times, values)))


def spur_dbc(kvco, amplitude, modulation_hz):
    """Narrowband FM sideband: 20 log10(Kvco V / (2 fm))"""
    return 20 * math.log10(kvco * amplitude / (2 * modulation_hz))


def ripple_spurs(loop, path):
    times, values = read_ripple(path, loop.f_ref)
    return {
        f"spur{suffix}_dbc": spur_dbc(loop.kvco, fourier_amplitude(times, values, harmonic * loop.f_ref),
                                      harmonic * loop.f_ref)
        for harmonic, suffix in ((1, ""), (2, "_2"))
    }


# Spread budget

def spread_budget(loop, kvco=0.2, icp=0.05, r1=0.14, c=0.115, cvar=None, tracking=True):
    """Bandwidth and margin at every corner of the spreads.

    kvco, icp, r1 and c are relative spreads (c moves C1 and the filter's C2),
    and cvar is an optional (low, high) pair of varactor capacitances on vctrl.
    With tracking, Icp also moves as 1 / R1, because the pump current is a share
    of VDD across a resistor of the same kind as R1.
    """
    cvars = cvar if cvar is not None else (loop.cvar,)
    cases = []
    for signs in itertools.product((-1, 1), repeat=4):
        resistor = 1 + signs[2] * r1
        current = (1 + signs[1] * icp) / (resistor if tracking else 1)
        for capacitance in cvars:
            case = replace(loop, kvco=loop.kvco * (1 + signs[0] * kvco), icp=loop.icp * current,
                           r1=loop.r1 * resistor, c1=loop.c1 * (1 + signs[3] * c),
                           c2=loop.c2 * (1 + signs[3] * c), cvar=capacitance)
            fc = bandwidth_hz(case)
            cases.append((case, fc, phase_margin_deg(case, fc)))
    bandwidths = [fc for _, fc, _ in cases]
    return {
        "bandwidth_min_mhz": min(bandwidths) / 1e6,
        "bandwidth_max_mhz": max(bandwidths) / 1e6,
        "phase_margin_min_deg": min(margin for _, _, margin in cases),
        "cases": cases,
    }


# Command line

def figures(params, progress=None):
    loop = params.loop
    fc = bandwidth_hz(loop)
    result = {
        "bandwidth_mhz": fc / 1e6,
        "phase_margin_deg": phase_margin_deg(loop, fc),
        "fc_over_fref": fc / loop.f_ref,
        "zero_hz": zero_hz(loop),
        "pole_hz": pole_hz(loop),
    }
    result.update(lock_time(params, progress))
    if params.ripple_file:
        result.update(ripple_spurs(loop, params.ripple_file))
    return result


FORMATS = {"zero_hz": "{:.0f}", "pole_hz": "{:.0f}", "fc_over_fref": "{:.4f}", "bandwidth_mhz": "{:.4f}",
           "bandwidth_min_mhz": "{:.4f}", "bandwidth_max_mhz": "{:.4f}"}


def show(values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")
    for name, value in values.items():
        print(f"{name} = {FORMATS.get(name, '{:.3f}').format(value)}")


USAGE = """usage: python3 model/loop.py figures PARAMS.json
       python3 model/loop.py compare PARAMS.json SETTLE_TRACE TRANSISTOR_TRACE
       python3 model/loop.py step PARAMS.json STEP_S [CYCLES]
       python3 model/loop.py budget PARAMS.json"""


def main(arguments):
    def progress(message):
        print(f"loop: {message}", file=sys.stderr, flush=True)

    if len(arguments) < 2 or arguments[0] not in ("figures", "compare", "step", "budget"):
        print(USAGE, file=sys.stderr)
        return 2
    command, path = arguments[0], arguments[1]
    if command == "compare" and len(arguments) != 4:
        print("loop: compare needs the settling trace and the transistor trace", file=sys.stderr)
        print(USAGE, file=sys.stderr)
        return 2
    try:
        params = read_parameters(path)
        progress(f"{command} at corner {params.corner} from {path}")
        if command == "figures" and len(arguments) == 2:
            show(figures(params, progress))
        elif command == "compare":
            settle = read_trace(arguments[2])
            transistors = read_trace(arguments[3])
            level = final_mean(settle[1])
            offsets = [0.0, 0.0]
            deviations = None if params.lock_vctrl is None else [0.0, 0.0]
            for index, (name, trace, (times, errors)) in enumerate(
                    (("settling", arguments[2], settle), ("transistor", arguments[3], transistors))):
                if deviations is not None:
                    deviations[index] = start_vctrl(trace) - params.lock_vctrl
                    offsets[index] = start_loop(params.loop, deviations[index])[1]
                progress(f"{name} trace of {len(times)} points, a {(errors[0] - level) * 1e12:.1f} ps step "
                         f"from the {level * 1e12:.1f} ps static error, starting "
                         f"{offsets[index] / 1e6:+.3f} MHz off")
            values = compare(params.loop, settle, transistors, offsets, deviations)
            values.update({"start_offset_settle_mhz": offsets[0] / 1e6,
                           "start_offset_transistor_mhz": offsets[1] / 1e6})
            show(values)
        elif command == "step" and len(arguments) in (3, 4):
            step = float(arguments[2])
            cycles = int(arguments[3]) if len(arguments) == 4 else 300
            if not math.isfinite(step) or cycles < 2:
                raise ModelError("step needs a finite STEP_S and at least 2 cycles")
            times, errors = step_response(params.loop, step, cycles)
            print("time_s phase_error_s")
            for time, error in zip(times, errors):
                print(f"{time:.6e} {error:.6e}")
        elif command == "budget" and len(arguments) == 2:
            budget = spread_budget(params.loop)
            show({name: value for name, value in budget.items() if name != "cases"})
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    except ValueError as error:
        print(f"loop: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
