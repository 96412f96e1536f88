"""HIMQO phase noise and jitter by source

Oscillator (Hajimiri and Lee, A General Theory of Phase Noise in Electrical
Oscillators). A charge q injected at node k and phase theta shifts the
oscillator's phase by h_k(theta) q, which the kicks of the impulse-sensitivity
run measure (h in rad/C). A noise current i_k(t) at that node, with the
oscillator frozen at phase theta, then drives the phase as

    dphi/dt = sum_k h_k(theta) i_k(t)

White noise gives the phase a random walk and flicker noise is up-converted
through the mean of the effective sensitivity, so the free-running phase
noise (one-sided, rad^2/Hz) is

    S_phi(f) = [ mean_theta S_w(theta) + ( mean_theta sqrt(S_fl(theta, f)) )^2 ] / (2 pi f)^2

where S_w and S_fl are the white and flicker densities of sum_k h_k i_k,
which .noise gives at each bias point of the cycle. The flicker average takes
every device's contribution with one sign over the cycle, so it is an upper
estimate. A slow node (vctrl, vvar, a tail mirror's gate) moves the
frequency for as long as its step lasts, so its kicks give a frequency
sensitivity K (rad/s per V), and the noise voltage S_v that .noise gives there
is a frequency noise S_f = (K / 2 pi)^2 S_v: S_phi = S_f / f^2.

Loop (model/loop.py's open-loop gain G). Each source reaches the output as

    reference, pump, divider:  |N G / (1 + G)|^2 times its phase at the detector
    oscillator, bias:          |1 / (1 + G)|^2
    R1 (noise voltage on vctrl): (Kvco / f)^2 |1 / (1 + G)|^2

The pump's noise current is referred to the detector as 2 pi i / Icp, and a
white timing jitter sigma on each feedback edge (rate f_ref) has the
one-sided density 2 sigma^2 / f_ref, in time, at the detector. The output
buffers are outside the loop and add 2 sigma^2 / f0 in time at the output.

Jitter: sigma_t = sqrt(integral S_phi df over 10 kHz to 50 MHz) / (2 pi f0).
Every figure is an estimate from simulated sensitivities and device noise:
ngspice's devices are silent in transient.
"""

import json
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from loop import Loop, open_loop_gain  # noqa: E402
from sampled import ModelError  # noqa: E402

BAND_LOW_HZ = 10e3
BAND_HIGH_HZ = 50e6
REFERENCE_DBC = -140.0
REFERENCE_AT_HZ = 10e3
REFERENCE_FLOOR_DBC = -155.0
FIGURE_OFFSETS_HZ = (100e3, 1e6, 10e6)
PHASES = 16


# Integration

def integrate_log(frequency, density, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, points_per_decade=100):
    """Integral of a density over [low, high], exact for a power law between grid points"""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    grid = np.logspace(math.log10(low), math.log10(high),
                       int(points_per_decade * math.log10(high / low)) + 1)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(density)))

    # Integrate S = S0 (f / f0)^b on each segment
    ratio = grid[1:] / grid[:-1]
    slope = np.log(values[1:] / values[:-1]) / np.log(ratio)
    power = slope + 1
    near = np.abs(power) < 1e-9
    safe = np.where(near, 1.0, power)
    pieces = np.where(near, values[:-1] * grid[:-1] * np.log(ratio),
                      values[:-1] * grid[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def rms_jitter_s(phase_density, frequency, carrier_hz, low=BAND_LOW_HZ, high=BAND_HIGH_HZ):
    """sigma_t = sqrt(integral S_phi df) / (2 pi f0)"""
    return math.sqrt(integrate_log(frequency, phase_density, low, high)) / (2 * math.pi * carrier_hz)


def dbc(phase_density):
    """L(f) = 10 log10(S_phi / 2)"""
    return 10 * np.log10(np.asarray(phase_density) / 2)


# Sources

def reference_density(frequency):
    """Assumed reference: -140 dBc/Hz at 10 kHz falling 20 dB a decade, with a -155 dBc/Hz floor"""
    frequency = np.asarray(frequency, dtype=float)
    level = (10 ** (REFERENCE_DBC / 10) * (REFERENCE_AT_HZ / frequency) ** 2
             + 10 ** (REFERENCE_FLOOR_DBC / 10))
    return 2 * level


def oscillator_density(frequency, white, flicker_rows, flicker_frequency):
    """S_phi of the free-running oscillator from the bias points' densities.

    white: S_w at each phase ((rad/s)^2/Hz); flicker_rows: S_fl at each phase
    against flicker_frequency.
    """
    frequency = np.asarray(frequency, dtype=float)
    white_mean = float(np.mean(white))
    flicker_rows = np.asarray(flicker_rows, dtype=float)
    log_f = np.log(np.asarray(flicker_frequency, dtype=float))
    amplitudes = np.array([np.exp(0.5 * np.interp(np.log(frequency), log_f, np.log(np.maximum(row, 1e-300)),
                                                   right=np.nan))
                           for row in flicker_rows])
    amplitudes = np.nan_to_num(amplitudes, nan=0.0)
    flicker = np.mean(amplitudes, axis=0) ** 2
    return (white_mean + flicker) / (2 * np.pi * frequency) ** 2


def frequency_noise_density(frequency, density_frequency, density):
    """S_phi = S_f / f^2 for a source given as frequency noise (Hz^2/Hz)"""
    frequency = np.asarray(frequency, dtype=float)
    values = np.exp(np.interp(np.log(frequency), np.log(density_frequency), np.log(density)))
    return values / frequency ** 2


def white_timing_density(frequency, sigma_s, rate_hz):
    """One-sided density of white timing jitter sampled at rate_hz: 2 sigma^2 / rate (s^2/Hz)"""
    return np.full_like(np.asarray(frequency, dtype=float), 2 * sigma_s ** 2 / rate_hz)


# Loop shaping

def closed_loop(loop, frequency):
    """(N G / (1 + G), 1 / (1 + G)) at each frequency"""
    gain = open_loop_gain(loop, frequency)
    return loop.divide_ratio * gain / (1 + gain), 1 / (1 + gain)


def shaped_sources(loop, frequency, sources):
    """Output phase density (rad^2/Hz at f0) of each source.

    sources: dict with any of
      reference: S_phi at the detector (rad^2/Hz at f_ref)
      pump: noise current density at vctrl (A^2/Hz)
      divider: timing density at the detector (s^2/Hz)
      oscillator, bias: free-running S_phi (rad^2/Hz at f0)
      r1: noise voltage density on vctrl with the pump open (V^2/Hz)
      buffer: timing density at the output (s^2/Hz)
    """
    frequency = np.asarray(frequency, dtype=float)
    forward, error = closed_loop(loop, frequency)
    forward2 = np.abs(forward) ** 2
    error2 = np.abs(error) ** 2
    carrier = loop.divide_ratio * loop.f_ref
    result = {}
    for name, density in sources.items():
        density = np.asarray(density, dtype=float)
        if name == "reference":
            result[name] = forward2 * density
        elif name == "pump":
            result[name] = forward2 * (2 * np.pi / loop.icp) ** 2 * density
        elif name == "divider":
            result[name] = forward2 * (2 * np.pi * loop.f_ref) ** 2 * density
        elif name in ("oscillator", "bias"):
            result[name] = error2 * density
        elif name == "r1":
            result[name] = error2 * (loop.kvco / frequency) ** 2 * density
        elif name == "buffer":
            result[name] = (2 * np.pi * carrier) ** 2 * density
        else:
            raise ModelError(f"unknown source {name}")
    return result


# Impulse sensitivity from the kicked run

def read_wave(path, finite=True):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames"""
    try:
        with open(path) as stream:
            names = stream.readline().split()
            data = np.loadtxt(stream, ndmin=2)
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error.strerror}")
    except ValueError as error:
        raise ModelError(f"{path}: garbled table ({error})")
    if len(names) != data.shape[1] or data.shape[0] < 10:
        raise ModelError(f"{path}: {len(names)} names for {data.shape[1]} columns, or fewer than 10 rows")
    if finite and not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds a value that is not a number")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(times, values, edge):
    """Zero crossings by linear interpolation, rising (+1) or falling (-1)"""
    before, after = values[:-1], values[1:]
    index = np.nonzero((before * edge < 0) & (after * edge >= 0))[0]
    share = before[index] / (before[index] - after[index])
    return times[index] + share * (times[index + 1] - times[index])


def cycle_mean(times, values, period):
    """Running mean over one period, at each sample"""
    area = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(times))))
    later = np.interp(times + period, times, area, right=np.nan)
    return times + period / 2, (later - area) / period


def settle_time(times, step, period, kick, window):
    """Decay time of a node's cycle-mean step after a kick, from an exponential fitted over the window"""
    centres, means = cycle_mean(times, step, period)
    after = (centres > kick + period) & (centres < kick + window)
    if np.count_nonzero(after) < 4:
        raise ModelError(f"too few samples after the kick at {kick * 1e9:.3f} ns to read its decay")
    values = means[after]
    peak = np.max(np.abs(values))
    usable = np.abs(values) > 0.2 * peak
    if peak == 0 or np.count_nonzero(usable) < 3:
        raise ModelError(f"the kick at {kick * 1e9:.3f} ns left no step on its node")
    slope = np.polyfit(centres[after][usable], np.log(np.abs(values[usable])), 1)[0]
    return float(min(-1 / slope, 100e-9)) if slope < 0 else 100e-9


def fit_kicks(times, deviation, kicks, guard, taus, extra=None):
    """Least-squares phase steps of the kicks, for the best relaxation time.

    deviation(t) = sum_j u(t - t_j) [a_j + b_j (1 - exp(-(t - t_j) / tau))] + sum_g c_g G_g(t)
    against the unkicked run, where tau is the I/Q phase's relaxation (b_j for fast
    kicks only) and G_g are extra columns, such as a slow node's integrated step.
    Samples within `guard` after a kick are left out while the amplitude settles.
    Returns the residual, tau, the steps a_j + b_j and the c_g.
    """
    extra = extra or {}

    # Scale the extra columns to unit size, so that the rank test sees them
    scales = {name: float(np.max(np.abs(values))) or 1.0 for name, values in extra.items()}
    keep = np.ones_like(times, dtype=bool)
    for kick in kicks:
        keep &= ~((times >= kick["time"]) & (times < kick["time"] + guard))
    t = times[keep]
    y = deviation[keep]
    best = None
    for tau in taus:
        columns = []
        owners = []
        for index, kick in enumerate(kicks):
            elapsed = t - kick["time"]
            after = elapsed > 0
            columns.append(np.where(after, 1.0, 0.0))
            owners.append(index)
            if kick.get("kind", "fast") == "fast":
                columns.append(np.where(after, 1 - np.exp(-np.maximum(elapsed, 0) / tau), 0.0))
                owners.append(index)
        for name, values in extra.items():
            columns.append(values[keep] / scales[name])
        matrix = np.column_stack(columns)
        solution, _, rank, _ = np.linalg.lstsq(matrix, y, rcond=None)
        if rank < matrix.shape[1]:
            continue
        residual = float(np.sqrt(np.mean((matrix @ solution - y) ** 2)))
        if best is None or residual < best[0]:
            shifts = np.zeros(len(kicks))
            for owner, value in zip(owners, solution):
                shifts[owner] += value
            coefficients = {name: value / scales[name] for name, value in zip(extra, solution[len(owners):])}
            best = (residual, tau, shifts, coefficients, solution[:len(owners)], owners)
    if best is None:
        raise ModelError("the kick fit has too few samples for its unknowns")
    fit_kicks.parts = best[4]
    return best[:4]


def kick_model(times, kicks, tau, parts):
    """Phase of fitted kicks at any time, from fit_kicks' per-kick parts (step, then relaxation for fast kicks)"""
    total = np.zeros_like(times)
    index = 0
    for kick in kicks:
        elapsed = times - kick["time"]
        after = elapsed > 0
        total += np.where(after, parts[index], 0.0)
        index += 1
        if kick.get("kind", "fast") == "fast":
            total += np.where(after, parts[index] * (1 - np.exp(-np.maximum(elapsed, 0) / tau)), 0.0)
            index += 1
    return total


def fourier_fit(theta, values, harmonics):
    """Coefficients of a real Fourier series with the given harmonics, fitted to samples"""
    columns = [np.ones_like(theta)]
    for n in harmonics:
        columns += [np.cos(n * theta), np.sin(n * theta)]
    solution, *_ = np.linalg.lstsq(np.column_stack(columns), values, rcond=None)
    return {"harmonics": list(harmonics), "coefficients": solution.tolist()}


def fourier_value(fit, theta):
    theta = np.asarray(theta, dtype=float)
    coefficients = fit["coefficients"]
    value = np.full_like(theta, coefficients[0])
    for index, n in enumerate(fit["harmonics"]):
        value = value + coefficients[2 * index + 1] * np.cos(n * theta) + coefficients[2 * index + 2] * np.sin(n * theta)
    return value


def edge_phase(times, values, start):
    """Edges of a differential wave after start, both ways, sorted, with their direction"""
    rises = crossings(times, values, 1)
    falls = crossings(times, values, -1)
    return rises[rises >= start], falls[falls >= start]


def analyse_isf(wave, reference, plan):
    """Phase steps, sensitivities and bias points from the kicked and unkicked runs and the plan"""
    start = plan["first_kick_s"] - 2e-9
    first_kick = plan["first_kick_s"]

    # Read each edge stream's delay against the unkicked run, as phase
    phases = []
    for positive, negative in (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")):
        kicked = edge_phase(wave["time"], wave[positive] - wave[negative], start)
        unkicked = edge_phase(reference["time"], reference[positive] - reference[negative], start)
        for edges, base in zip(kicked, unkicked):
            count = min(len(edges), len(base))
            if count < 20:
                raise ModelError(f"only {count} edges of {positive} after {start * 1e9:.1f} ns")
            period = float(np.mean(np.diff(base[:count])))
            if np.max(np.abs(edges[:count] - base[:count])) > period / 4:
                raise ModelError(f"the kicked run's edges of {positive} moved by over a quarter period")
            phases.append((base[:count], -2 * np.pi * (edges[:count] - base[:count]) / period))
    period = float(np.mean(np.diff(edge_phase(reference["time"], reference["v(ip)"] - reference["v(in)"], start)[0])))

    # Take the common phase at I's edges as the mean of I's and Q's
    samples_t, samples_phi = [], []
    for (times_i, phase_i), (times_q, phase_q) in zip(phases[:2], phases[2:]):
        samples_t.append(times_i)
        samples_phi.append(0.5 * (phase_i + np.interp(times_i, times_q, phase_q)))
    order = np.argsort(np.concatenate(samples_t))
    sample_times = np.concatenate(samples_t)[order]
    sample_phase = np.concatenate(samples_phi)[order]

    # Integrate each slow group's node step from its first kick, against the unkicked run
    # A slow node moves the frequency for as long as its step lasts, so its phase
    # is K times that integral, and K (rad/s per V) is what the fit returns.
    kicks = [dict(kick) for kick in plan["kicks"]]
    extra = {}
    steps = {}
    for kick in kicks:
        if kick["kind"] != "slow" or kick["group"] in extra:
            continue
        name = f"v({kick['decay_node']})"
        if name not in wave or name not in reference:
            raise ModelError(f"the kicked runs saved no {name}")
        step = wave[name] - np.interp(wave["time"], reference["time"], reference[name])
        centres, means = cycle_mean(wave["time"], step, period)
        valid = np.isfinite(means) & (centres >= kick["time"])
        area = np.concatenate(([0.0], np.cumsum(0.5 * (means[valid][1:] + means[valid][:-1]) * np.diff(centres[valid]))))
        extra[kick["group"]] = np.interp(sample_times, centres[valid], area, left=0.0)
        steps[kick["group"]] = (wave["time"], step, kick["time"])

    # Fit the fast kicks before the first slow one, then the slow ones on what they leave
    # The slow kicks come last, because their steps on the tail gates last for
    # microseconds and move the I/Q phase far more than a tank kick.
    fast = [kick for kick in kicks if kick["kind"] == "fast"]
    slow = [kick for kick in kicks if kick["kind"] != "fast"]
    first_slow = min(kick["time"] for kick in slow)
    early = sample_times < first_slow
    residual, tau, fast_shifts, _ = fit_kicks(sample_times[early], sample_phase[early], fast, plan["guard_s"],
                                              np.geomspace(0.5e-9, 80e-9, 50))
    left = sample_phase - kick_model(sample_times, fast, tau, fit_kicks.parts)
    late = sample_times >= first_slow
    slow_residual, _, slow_shifts, gains = fit_kicks(sample_times[late], left[late], slow, plan["guard_s"], [tau],
                                                     {name: values[late] for name, values in extra.items()})
    shifts = np.concatenate([fast_shifts, slow_shifts])
    kicks = fast + slow

    # Read the varactors' capacitance on vctrl from the decay of its first kick through the drive resistor
    times, step, kick_time = steps["vctrl"]
    vctrl_cap = settle_time(times, step, period, kick_time, plan["spacing_s"] - period) / plan["drive_ohm"]

    # Place each kick in the cycle against the unkicked I rising edge before it
    rises = edge_phase(reference["time"], reference["v(ip)"] - reference["v(in)"], 0.0)[0]
    results = []
    for kick, shift in zip(kicks, shifts):
        centre = kick["time"] + kick["width_s"] / 2
        before = rises[rises <= centre][-1]
        theta = 2 * np.pi * (((centre - before) / period) % 1.0)
        results.append({"node": kick["node"], "group": kick["group"], "theta": float(theta),
                        "charge_c": kick["charge_c"], "shift_rad": float(shift),
                        "h_rad_per_c": float(shift / kick["charge_c"])})

    # Voltages at the bias points, from the unkicked run's last cycle before the first kick
    last_rise = rises[rises < first_kick - period][-1]
    points = []
    for m in range(PHASES):
        at = last_rise + period * m / PHASES
        points.append({name: float(np.interp(at, reference["time"], reference[f"v({name})"])) for name in plan["held"]})
    return {"period_s": period, "tau_s": float(tau), "fit_residual_rad": residual, "slow_fit_residual_rad": slow_residual,
            "kicks": results, "bias_points": points, "slow_rad_per_s_per_v": gains, "vctrl_cap_f": vctrl_cap}


def sensitivities(isf):
    """Fits of the fast groups' h(theta): Fourier series for the tank and the tails.

    The tails' common nodes run at twice the oscillation frequency, so their
    fit keeps the mean and the second harmonic.
    """
    groups = {}
    for kick in isf["kicks"]:
        if kick["group"] not in isf["slow_rad_per_s_per_v"]:
            groups.setdefault(kick["group"], []).append(kick)
    fits = {}
    for group, kicks in groups.items():
        theta = np.array([kick["theta"] for kick in kicks])
        values = np.array([kick["h_rad_per_c"] for kick in kicks])
        if group.endswith("_tail"):
            fits[group] = {"kind": "fourier", **fourier_fit(theta, values, [2])}
        else:
            fits[group] = {"kind": "fourier", **fourier_fit(theta, values, range(1, (len(kicks) - 1) // 2 + 1))}
    return fits


def h_at(fits, group, theta):
    return fourier_value(fits[group], theta)


def held_weights(fits, theta):
    """Weight of each held node at a phase, by the QVCO's symmetry (Q lags I by a quarter cycle)"""
    quarter = np.pi / 2
    return {
        "ip": float(h_at(fits, "tank", theta)),
        "in": float(h_at(fits, "tank", theta - np.pi)),
        "qp": float(h_at(fits, "tank", theta - quarter)),
        "qn": float(h_at(fits, "tank", theta + quarter)),
        "xqvco.xcorei.sw": float(h_at(fits, "switch_tail", theta)),
        "xqvco.xcoreq.sw": float(h_at(fits, "switch_tail", theta - quarter)),
        "xqvco.xcorei.cpl": float(h_at(fits, "coupling_tail", theta)),
        "xqvco.xcoreq.cpl": float(h_at(fits, "coupling_tail", theta - quarter)),
    }


def isf_summary(fits, samples=256):
    """rms and mean of each fast node's h, in rad/C"""
    theta = np.linspace(0, 2 * np.pi, samples, endpoint=False)
    summary = {}
    for group, fit in fits.items():
        values = h_at(fits, group, theta)
        summary[group] = {"rms": float(np.sqrt(np.mean(values ** 2))), "mean": float(np.mean(values))}
    return summary


# Noise tables

def read_noise_table(path):
    """frequency, total output density squared, its flicker part, the flicker count and the unreadable components.

    A component that ngspice prints as nan (a kit switch fully on at ff and
    -40 C gives its channel a negative thermal noise) is counted and left out;
    the columns that the model uses must all be numbers.
    """
    wave = read_wave(path, finite=False)
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise ModelError(f"{path} holds no frequency or onoise_spectrum")
    flicker = np.zeros_like(wave["frequency"])
    count = 0
    unreadable = []
    for name, values in wave.items():
        if not np.all(np.isfinite(values)):
            unreadable.append(name)
        elif name.endswith("1overf"):
            flicker = flicker + values ** 2
            count += 1
    for name in ("frequency", "onoise_spectrum"):
        if name in unreadable:
            raise ModelError(f"{path}: {name} holds a value that is not a number")
    return wave["frequency"], wave["onoise_spectrum"] ** 2, flicker, count, unreadable


def value_at(frequency, density, at):
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))



# Decks from the sensitivities

HELD = ["ip", "in", "qp", "qn", "xqvco.xcorei.sw", "xqvco.xcoreq.sw", "xqvco.xcorei.cpl", "xqvco.xcoreq.cpl"]
WEIGHT_SCALE = 1e-12


def held_lines(isf, title, gain):
    """Holders of the held nodes at the first bias point and their sum, each node at `gain`"""
    lines = [title]
    for index, node in enumerate(HELD):
        lines.append(f"Rh{index} {node} h{index} 1 noisy=0")
        lines.append(f"Vh{index} h{index} 0 dc {isf['bias_points'][0][node]:.6f}")
    lines.append("Vsum s0 0 dc 0 ac 1")
    for index, node in enumerate(HELD):
        lines.append(f"Esum{index} s{index + 1} s{index} {node} h{index} {gain}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    return lines


def held_deck(isf):
    """Holders, the weighted sum and one noise run for each bias point (weights in rad/pC)"""
    lines = held_lines(isf, "* Held nodes and weighted sum, written by model/noise.py", 1)
    for phase, (point, weights) in enumerate(zip(isf["bias_points"], isf["weights"])):
        for index, node in enumerate(HELD):
            lines.append(f"alter vh{index} dc={point[node]:.6f}")
            lines.append(f"alter esum{index} gain={weights[node] * WEIGHT_SCALE:.6e}")
        lines.append(f"noise v(s{len(HELD)}) Vsum dec 5 10k 10g 1")
        lines.append(f"setplot noise{2 * phase + 1}")
        lines.append(f"wrdata qvco_phase{phase}.txt all")
    lines += [".endc", ""]
    return "\n".join(lines)


def bias_gains(isf):
    """Gains of the bias run's sum, K / 2 pi for each tail gate and vvar, in Hz/pV"""
    gains = isf["slow_rad_per_s_per_v"]
    scale = WEIGHT_SCALE / (2 * math.pi)
    return {"gain_sw": gains["switch_bias"] * scale, "gain_cpl": gains["coupling_bias"] * scale,
            "gain_vvar": gains["vvar"] * scale}


DIVIDER_NODES = {
    "cml": ("cml", ["v(div2p)", "-v(div2n)"]),
    "bufd_w": ("bufd", ["v(xbufd.w)"]),
    "tspc_qb": ("tspc", ["v(xtspc.qb)"]),
    "div8_fb": ("div8", ["v(fb)"]),
    "bufi_w": ("bufi", ["v(xbufi.w)"]),
}
SLOPE_FROM_S = 3e-9


def edge_slope(times, values, start=SLOPE_FROM_S):
    """Mean |dv/dt| where a waveform crosses the middle of its swing"""
    keep = times >= start
    times, values = times[keep], values[keep]
    middle = 0.5 * (np.max(values) + np.min(values))
    shifted = values - middle
    index = np.nonzero(shifted[:-1] * shifted[1:] < 0)[0]
    if len(index) == 0:
        raise ModelError("a node of the chain never crosses the middle of its swing")
    slopes = np.abs(np.diff(values)[index] / np.diff(times)[index])
    return float(np.mean(slopes))


def divider_jitter(log, wave):
    """Edge jitter of each cell: its first switching node's integrated noise over that node's slope"""
    cells = {}
    for label, (cell, columns) in DIVIDER_NODES.items():
        found = [line for line in log.splitlines() if line.startswith(f"vnoise_{label}_v = ")]
        if not found:
            raise ModelError(f"the divider run printed no vnoise_{label}_v")
        noise = float(found[-1].split("=")[1])
        values = sum((-1 if column.startswith("-") else 1) * wave[column.lstrip("-")] for column in columns)
        sigma = noise / edge_slope(wave["time"], values)
        cells[cell] = sigma
    return cells


def load_corner(path):
    """The corner's measurements and noise tables, as the bench wrote them"""
    with open(path) as stream:
        data = json.load(stream)
    folder = os.path.dirname(os.path.abspath(path))

    def table(name):
        return read_wave(os.path.join(folder, data[name]))

    # Oscillator: white at f0 and flicker at each bias point, in (rad/s)^2/Hz
    white, flicker = [], []
    unreadable = set()
    carrier = data["divide_ratio"] * data["f_ref_hz"]
    for phase in range(PHASES):
        frequency, total, part, count, bad = read_noise_table(
            os.path.join(folder, data["qvco_dir"], f"qvco_phase{phase}.txt"))
        unreadable.update(bad)
        if count == 0:
            raise ModelError(f"bias point {phase} lists no flicker component")
        scale = 1 / WEIGHT_SCALE ** 2
        white.append(value_at(frequency, total - part, carrier) * scale)
        flicker.append(np.maximum(part, 1e-300) * scale)
    data["white"] = white
    data["flicker"] = flicker
    data["unreadable"] = sorted(unreadable)
    data["flicker_frequency"] = frequency

    # Bias lines and vvar as frequency noise, Hz^2/Hz
    bias = table("bias_file")
    data["bias_frequency"] = bias["frequency"]
    data["bias_density"] = bias["onoise_spectrum"] ** 2 / WEIGHT_SCALE ** 2

    # Pump: each side's density weighted by its share of the reference period
    up, down = table("pump_up_file"), table("pump_dn_file")
    data["pump_frequency"] = up["frequency"]
    data["pump_density"] = (up["onoise_spectrum"] ** 2 * data["up_width_s"]
                            + down["onoise_spectrum"] ** 2 * data["dn_width_s"]) * data["f_ref_hz"]

    # R1 on vctrl with the pump open
    r1 = table("r1_file")
    data["r1_frequency"] = r1["frequency"]
    data["r1_density"] = r1["onoise_spectrum"] ** 2

    # Dividers and buffer
    with open(os.path.join(folder, data["div_log"])) as stream:
        log = stream.read()
    cells = divider_jitter(log, read_wave(os.path.join(folder, data["div_wave"])))
    data["divider_cells_s"] = cells
    data["divider_sigma_s"] = math.sqrt(sum(cells[name] ** 2 for name in ("cml", "bufd", "tspc", "div8")))
    data["buffer_sigma_s"] = cells["bufi"]
    return data


# Cross-check with seeded noise in one transient

CHECK_PHASES = (0, 4, 8, 12)
CHECK_SAMPLE_S = 10e-12


def check_held_deck(isf, carrier_hz):
    """One noise run for each held node alone at a few bias points, near f0"""
    lines = held_lines(isf, "* Held nodes, one at a time in the sum, written by model/noise.py", 0)
    run = 0
    for phase in CHECK_PHASES:
        point = isf["bias_points"][phase]
        for index, node in enumerate(HELD):
            lines.append(f"alter vh{index} dc={point[node]:.6f}")
        for index, node in enumerate(HELD):
            for other in range(len(HELD)):
                lines.append(f"alter esum{other} gain={1 if other == index else 0}")
            lines.append(f"noise v(s{len(HELD)}) Vsum lin 11 {carrier_hz * 0.99:.6e} {carrier_hz * 1.01:.6e}")
            lines.append(f"setplot noise{2 * run + 1}")
            lines.append(f"wrdata check_{phase}_{index}.txt onoise_spectrum")
            run += 1
    lines += [".endc", ""]
    return "\n".join(lines)


def check_sources(folder, gain):
    """Stationary white current densities of the held nodes, and trrandom sources of gain times that power"""
    densities = {}
    for index, node in enumerate(HELD):
        values = []
        for phase in CHECK_PHASES:
            wave = read_wave(os.path.join(folder, f"check_{phase}_{index}.txt"))
            values.append(float(np.mean(wave["onoise_spectrum"] ** 2)))
        densities[node] = float(np.mean(values))
    lines = ["* Seeded white noise currents, written by model/noise.py"]
    for index, (node, density) in enumerate(densities.items()):
        sigma = math.sqrt(gain * density / (2 * CHECK_SAMPLE_S))
        lines.append(f"Inoise{index} 0 {node} trrandom(2 {CHECK_SAMPLE_S:.3e} 0 {sigma:.6e} 0)")
    return densities, "\n".join(lines) + "\n"


def check_prediction(isf, densities, offset_hz):
    """S_phi at an offset for stationary white currents: sum_k rms(h_k)^2 S_k / (2 pi f)^2"""
    theta = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    total = 0.0
    for node, density in densities.items():
        weights = np.array([held_weights(isf["fits"], angle)[node] for angle in theta])
        total += float(np.mean(weights ** 2)) * density
    return total / (2 * np.pi * offset_hz) ** 2


def check_measurement(wave, reference, start, lags=(8, 16, 32)):
    """Phase diffusion D (rad^2/s) of I's rising edges against the noiseless run, from lagged variances"""
    noisy = edge_phase(wave["time"], wave["v(ip)"] - wave["v(in)"], start)[0]
    quiet = edge_phase(reference["time"], reference["v(ip)"] - reference["v(in)"], start)[0]
    count = min(len(noisy), len(quiet))
    if count < 4 * max(lags):
        raise ModelError(f"only {count} edges after {start * 1e9:.0f} ns")
    period = float(np.mean(np.diff(quiet[:count])))
    error = noisy[:count] - quiet[:count]
    if np.max(np.abs(error)) > period / 4:
        raise ModelError("the noisy run's edges moved by over a quarter period from the noiseless run's")
    slopes = []
    for lag in lags:
        variance = float(np.var(error[lag:] - error[:-lag]))
        slopes.append(variance * (2 * np.pi / period) ** 2 / (lag * period))
    return float(np.mean(slopes)), period, slopes


# Jitter of a whole corner

def corner_figures(data):
    """Every printed figure and the density table, from the bench's measurements"""
    loop = Loop(f_ref=data["f_ref_hz"], divide_ratio=int(data["divide_ratio"]), kvco=data["kvco_hz_per_v"],
                icp=data["icp_a"], r1=data["r1_ohm"], c1=data["c1_f"], c2=data["c2_f"], cvar=data["cvar_f"],
                vdd=data["vdd_v"])
    carrier = loop.divide_ratio * loop.f_ref
    frequency = np.logspace(math.log10(BAND_LOW_HZ), math.log10(BAND_HIGH_HZ), 401)

    oscillator = oscillator_density(frequency, data["white"], data["flicker"], data["flicker_frequency"])
    bias = frequency_noise_density(frequency, data["bias_frequency"], data["bias_density"])
    pump_density = np.exp(np.interp(np.log(frequency), np.log(data["pump_frequency"]),
                                    np.log(data["pump_density"])))
    r1_density = np.exp(np.interp(np.log(frequency), np.log(data["r1_frequency"]), np.log(data["r1_density"])))
    sources = {
        "oscillator": oscillator,
        "bias": bias,
        "pump": pump_density,
        "r1": r1_density,
        "reference": reference_density(frequency),
        "divider": white_timing_density(frequency, data["divider_sigma_s"], loop.f_ref),
        "buffer": white_timing_density(frequency, data["buffer_sigma_s"], carrier),
    }
    shaped = shaped_sources(loop, frequency, sources)
    names = {"oscillator": "vco", "bias": "bias", "pump": "pump", "r1": "r1", "reference": "ref",
             "divider": "div", "buffer": "buf"}
    figures = {}
    total = 0.0
    for source, short in names.items():
        jitter = rms_jitter_s(shaped[source], frequency, carrier)
        total += jitter ** 2
        figures[f"jitter_{short}_ps"] = jitter * 1e12
    jitter = math.sqrt(total)
    free = oscillator + bias
    for offset, name in zip(FIGURE_OFFSETS_HZ, ("pn_100khz_dbc", "pn_1mhz_dbc", "pn_10mhz_dbc")):
        figures[name] = float(dbc(np.interp(offset, frequency, free)))
    figures["jitter_ps"] = jitter * 1e12
    figures["power_mw"] = data["power_mw"]
    figures["fom_db"] = 10 * math.log10(jitter ** 2 * data["power_mw"])
    table = {"frequency_hz": frequency.tolist(), **{name: values.tolist() for name, values in shaped.items()},
             "free_running": free.tolist()}
    return figures, table


ORDER = ["jitter_ps", "jitter_vco_ps", "jitter_pump_ps", "jitter_r1_ps", "jitter_ref_ps", "jitter_bias_ps",
         "jitter_div_ps", "jitter_buf_ps", "pn_100khz_dbc", "pn_1mhz_dbc", "pn_10mhz_dbc", "power_mw", "fom_db"]


def show(figures):
    for name in ORDER:
        value = figures[name]
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite ({value})")
    for name in ORDER:
        print(f"{name} = {figures[name]:.4g}")


USAGE = """usage: python3 model/noise.py isf WAVE REFERENCE_WAVE PLAN.json OUT.json
       python3 model/noise.py jitter CORNER.json TABLE.json
       python3 model/noise.py check-held ISF.json CARRIER_HZ OUT.spice
       python3 model/noise.py check-sources ISF.json FOLDER GAIN OUT.spice
       python3 model/noise.py check WAVE REFERENCE_WAVE ISF.json FOLDER GAIN START_S"""


def main(arguments):
    def progress(message):
        print(f"noise: {message}", file=sys.stderr, flush=True)

    try:
        if len(arguments) == 5 and arguments[0] == "isf":
            with open(arguments[3]) as stream:
                plan = json.load(stream)
            progress(f"reading the kicked run {arguments[1]} and the unkicked run {arguments[2]}")
            isf = analyse_isf(read_wave(arguments[1]), read_wave(arguments[2]), plan)
            fits = sensitivities(isf)
            isf["fits"] = fits
            isf["summary"] = isf_summary(fits)
            isf["weights"] = [held_weights(fits, 2 * np.pi * m / PHASES) for m in range(PHASES)]
            with open(arguments[4], "w") as stream:
                json.dump(isf, stream, indent=1)
            folder = os.path.dirname(os.path.abspath(arguments[4]))
            with open(os.path.join(folder, "held.spice"), "w") as stream:
                stream.write(held_deck(isf))
            for name, value in bias_gains(isf).items():
                print(f"{name} = {value:.6e}")
            for group, value in isf["slow_rad_per_s_per_v"].items():
                print(f"k_{group}_mhz_per_v = {value / (2 * np.pi) / 1e6:.4f}")
            print(f"kvco_kick_hz_per_v = {isf['slow_rad_per_s_per_v']['vctrl'] / (2 * np.pi):.6e}")
            print(f"vctrl_cap_f = {isf['vctrl_cap_f']:.6e}")
            progress(f"period {isf['period_s'] * 1e12:.3f} ps, relaxation {isf['tau_s'] * 1e9:.2f} ns, "
                     f"fit residuals {isf['fit_residual_rad'] * 1e6:.2f} urad (fast kicks) and "
                     f"{isf['slow_fit_residual_rad'] * 1e6:.2f} urad (slow kicks)")
            for kick in isf["kicks"]:
                print(f"kick {kick['node']} theta_deg = {math.degrees(kick['theta']):.1f} "
                      f"shift_urad = {kick['shift_rad'] * 1e6:.3f}")
            for group, values in isf["summary"].items():
                print(f"h_{group}_rms = {values['rms']:.4g}")
                print(f"h_{group}_mean = {values['mean']:.4g}")
        elif len(arguments) == 3 and arguments[0] == "jitter":
            data = load_corner(arguments[1])
            progress(f"jitter at corner {data['corner']} from {arguments[1]}")
            for cell, sigma in data["divider_cells_s"].items():
                progress(f"{cell} edge jitter {sigma * 1e15:.1f} fs rms")
            if data["unreadable"]:
                progress(f"{len(data['unreadable'])} noise components read nan at some bias point and are left out "
                         f"of the flicker sum; the total density is ngspice's own: {', '.join(data['unreadable'])}")
            figures, table = corner_figures(data)
            with open(arguments[2], "w") as stream:
                json.dump(table, stream)
            show(figures)
        elif len(arguments) == 4 and arguments[0] == "check-held":
            with open(arguments[1]) as stream:
                isf = json.load(stream)
            with open(arguments[3], "w") as stream:
                stream.write(check_held_deck(isf, float(arguments[2])))
        elif len(arguments) == 5 and arguments[0] == "check-sources":
            densities, text = check_sources(arguments[2], float(arguments[3]))
            with open(arguments[4], "w") as stream:
                stream.write(text)
            for node, density in densities.items():
                print(f"white_{node} = {density:.4e}")
        elif len(arguments) == 7 and arguments[0] == "check":
            with open(arguments[3]) as stream:
                isf = json.load(stream)
            gain = float(arguments[5])
            densities, _ = check_sources(arguments[4], gain)
            offset = 1e6
            predicted = check_prediction(isf, densities, offset)
            diffusion, period, slopes = check_measurement(read_wave(arguments[1]), read_wave(arguments[2]),
                                                          float(arguments[6]))
            measured = 2 * diffusion / gain / (2 * np.pi * offset) ** 2
            progress(f"diffusion from lags 8, 16, 32: {', '.join(f'{value:.4g}' for value in slopes)} rad^2/s, "
                     f"period {period * 1e12:.3f} ps, noise raised {10 * math.log10(gain):.0f} dB and taken back")
            print(f"check_transient_pn_1mhz_dbc = {float(dbc(measured)):.2f}")
            print(f"check_isf_pn_1mhz_dbc = {float(dbc(predicted)):.2f}")
            print(f"check_difference_db = {float(dbc(measured)) - float(dbc(predicted)):.2f}")
        else:
            print(USAGE, file=sys.stderr)
            return 2
    except ModelError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    except (OSError, KeyError, ValueError) as error:
        print(f"noise: error: {error!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
