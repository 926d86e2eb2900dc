"""Amplitude loop margin from a small current step into VG: overshoot, damping and phase margin."""

import math
import os
import sys

import numpy as np
from scipy.optimize import least_squares

from meas import waveform

WAVE_COLUMNS = (
    "time", "v(outp)", "v(outn)", "v(xdut.vg)", "v(xdut.xloop.pk)", "v(xdut.xloop.pr)")

# Windows, seconds
BASELINE = 10e-9
LEVEL = 3e-9
FINAL = 5e-9
PEAK_SPAN = 0.6e-9

# The start-up's tail drifts by a few tenths of a millivolt over the run, so a smaller step of
# PK - PR is not read
SMALLEST_STEP = 0.5e-3

# The final value must hold within this share of the step over the run after the step
SETTLED = 0.05


def carrier_cycles(t, vdiff, t_from):
    """Rising zero crossings of the tank voltage from t_from on."""
    edges = waveform.rising_edges(t, vdiff, 0.0, t_from)
    if len(edges) < 10:
        raise waveform.WaveformError(f"only {len(edges)} carrier cycles after {t_from:g} s")
    return edges


def cycle_means(t, y, edges):
    """Mean of y over each carrier cycle, so the detector's ripple drops out."""
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))
    at_edges = np.interp(edges, t, integral)
    return np.diff(at_edges) / np.diff(edges)


def cycle_amplitudes(t, vdiff, edges):
    """Differential peak in each carrier cycle from the cycle's RMS. The sampled maximum and the
    rectified mean both beat with the time step by a few millivolts."""
    return np.sqrt(2 * cycle_means(t, vdiff ** 2, edges))


def step_response(t, y, t_step):
    """y after the step less its level just before it, and the slope of y before the step.
    The slope is printed, not taken off: it is the tail of the start-up, and it decays."""
    before = (t >= t_step - BASELINE) & (t < t_step)
    if np.count_nonzero(before) < 10:
        raise waveform.WaveformError(f"too few samples in the {BASELINE:g} s before the step")
    slope = np.polyfit(t[before] - t_step, y[before], 1)[0]
    level = np.mean(y[before & (t >= t_step - LEVEL)])
    after = t >= t_step
    return t[after] - t_step, y[after] - level, slope


def final_value(elapsed, response, name, smallest=0.0):
    span = elapsed[-1]
    last = elapsed >= span - FINAL
    if np.count_nonzero(last) < 10:
        raise waveform.WaveformError(f"too few samples in the last {FINAL:g} s")
    final = float(np.mean(response[last]))
    if abs(final) <= smallest:
        raise waveform.WaveformError(f"the step did not move {name} (by {1e3 * final:.3f} mV)")
    drift = np.polyfit(elapsed[last], response[last], 1)[0]
    if abs(drift) * span > SETTLED * abs(final):
        raise waveform.WaveformError(
            f"{name} not settled: it still drifts by {100 * abs(drift) * span / abs(final):.1f} % "
            f"of the step over the run")
    return final


def overshoot(elapsed, normalized):
    """Peak of a response normalized to a final value of 1, from a parabola through the samples
    near the highest one, and its time."""
    top = int(np.argmax(normalized))
    near = np.abs(elapsed - elapsed[top]) <= PEAK_SPAN
    if top == len(normalized) - 1 or np.count_nonzero(near) < 3:
        return max(float(normalized[top]) - 1, 0.0), float(elapsed[top])
    a, b, c = np.polyfit(elapsed[near] - elapsed[top], normalized[near], 2)
    shift = -b / (2 * a) if a < 0 else PEAK_SPAN
    if abs(shift) >= PEAK_SPAN:
        return max(float(normalized[top]) - 1, 0.0), float(elapsed[top])
    return max(c - b * b / (4 * a) - 1, 0.0), float(elapsed[top] + shift)


def damping_from_overshoot(fraction):
    """Damping ratio of a second-order step response with this overshoot. An overshoot too
    small to read is taken at 0.1 %, which bounds the damping from below (0.91)."""
    logarithm = math.log(max(fraction, 1e-3))
    return -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2)


def crossover_ratio(zeta):
    """Loop crossover over the natural frequency, for T = wn^2 / (s (s + 2 zeta wn))."""
    return math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)


def phase_margin(zeta):
    """Phase margin in degrees of the same loop."""
    return math.degrees(math.atan2(2 * zeta, crossover_ratio(zeta)))


def second_order_step(elapsed, zeta, omega, delay):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), starting after delay."""
    time = np.clip(elapsed - delay, 0.0, None)
    if abs(zeta - 1) < 1e-6:
        zeta = 1 + 1e-6
    root = np.sqrt(complex(zeta * zeta - 1))
    fast, slow = omega * (zeta + root), omega * (zeta - root)
    step = 1 - (fast * np.exp(-slow * time) - slow * np.exp(-fast * time)) / (fast - slow)
    return np.real(step)


def fit_second_order(elapsed, normalized, omega_guess):
    """Least-squares fit of gain, damping, natural frequency and delay to the whole response,
    from a few starting dampings, since a flat response leaves delay and damping close to
    interchangeable. The frequency is fitted relative to the guess and the delay in ns, so that
    the solver's steps suit every parameter."""
    def residual(p):
        return p[0] * second_order_step(elapsed, p[1], p[2] * omega_guess, p[3] * 1e-9) - normalized

    lower = [0.5, 0.05, 0.05, 0.0]
    upper = [1.5, 5.0, 20.0, 3.0]
    best = None
    for zeta in (0.3, 0.6, 1.0, 1.5):
        fit = least_squares(residual, [1.0, zeta, 1.0, 0.1], bounds=(lower, upper))
        if fit.success and (best is None or fit.cost < best.cost):
            best = fit
    if best is None:
        raise waveform.WaveformError("the second-order fit did not converge")
    gain, zeta, omega, delay = best.x
    rms = float(np.sqrt(np.mean(best.fun ** 2)))
    return gain, zeta, omega * omega_guess, delay * 1e-9, rms


def measure(data, t_step):
    t = data["time"]
    vdiff = data["v(outp)"] - data["v(outn)"]
    edges = carrier_cycles(t, vdiff, t_step - BASELINE - 1e-9)
    middle = (edges[1:] + edges[:-1]) / 2
    error = cycle_means(t, data["v(xdut.xloop.pk)"] - data["v(xdut.xloop.pr)"], edges)
    gate = cycle_means(t, data["v(xdut.vg)"], edges)
    amplitude = cycle_amplitudes(t, vdiff, edges)
    if middle[-1] - t_step < BASELINE:
        raise waveform.WaveformError(f"the run ends {middle[-1] - t_step:g} s after the step")

    elapsed, response, drift = step_response(middle, error, t_step)
    final = final_value(elapsed, response, "PK - PR", SMALLEST_STEP)
    normalized = response / final
    peak, t_peak = overshoot(elapsed, normalized)

    env_elapsed, env_response, _ = step_response(middle, amplitude, t_step)
    env_final = final_value(env_elapsed, env_response, "the envelope")
    env_peak, _ = overshoot(env_elapsed, env_response / env_final)
    _, gate_response, _ = step_response(middle, gate, t_step)
    gate_final = final_value(elapsed, gate_response, "VG")

    zeta = damping_from_overshoot(peak)
    # a second-order step passes half its final value near 1.8 / wn
    half = elapsed[np.argmax(normalized >= 0.5)]
    omega_guess = 1.8 / max(half, 0.1e-9)
    gain, fit_zeta, omega, delay, rms = fit_second_order(elapsed, normalized, omega_guess)

    before = (middle >= t_step - LEVEL) & (middle < t_step)
    return {
        "loop_error_mv": 1e3 * float(np.mean(error[before])),
        "loop_gate_v": float(np.mean(gate[before])),
        "loop_step_mv": 1e3 * final,
        "loop_gate_step_mv": 1e3 * gate_final,
        "loop_envelope_step_mv": 1e3 * env_final,
        "loop_drift_pct": 100 * abs(drift) * elapsed[-1] / abs(final),
        "loop_overshoot_pct": 100 * peak,
        "loop_envelope_overshoot_pct": 100 * env_peak,
        "loop_peak_ns": 1e9 * t_peak,
        "loop_zeta": zeta,
        "loop_pm_deg": phase_margin(zeta),
        "loop_fit_zeta": fit_zeta,
        "loop_fit_delay_ns": 1e9 * delay,
        "loop_fit_rms_pct": 100 * rms,
        "loop_pm_fit_deg": phase_margin(fit_zeta),
        "loop_crossover_mhz": omega * crossover_ratio(fit_zeta) / (2 * math.pi) / 1e6,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        settings = waveform.read_settings(os.path.join(folder, "run.log"), ["t_step", "i_step"])
        raw = waveform.read_wrdata(os.path.join(folder, "loop_wave.txt"))
        data = {name.lower(): value for name, value in raw.items()}
        missing = [name for name in WAVE_COLUMNS if name not in data]
        if missing:
            raise waveform.WaveformError(f"loop_wave.txt lacks {', '.join(missing)}")
        for name, value in measure(data, settings["t_step"]).items():
            waveform.figure(name, value)
    except waveform.WaveformError as error:
        sys.exit(f"loop_margin: {error}")


if __name__ == "__main__":
    main()
