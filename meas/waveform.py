"""Waveform measurements on ngspice wrdata files: frequency, envelope, start-up and settling."""

import math
import re

import numpy as np

_NUMBER = re.compile(r"^[-+]?\d\.(\d+)e[-+]\d\d\d?$", re.IGNORECASE)


class WaveformError(ValueError):
    pass


_trapezoid = getattr(np, "trapezoid", None) or np.trapz


def read_wrdata(path, scale="time"):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise WaveformError(f"{path}: empty file")

    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise WaveformError(f"{path}: no header line starting with '{scale}' (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise WaveformError(f"{path}: repeated column in the header (set wr_singlescale)")

    rows = []
    digits = None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        for field in fields:
            match = _NUMBER.match(field)
            if not match:
                raise WaveformError(f"{path}:{number}: not a number: {field[:40]}")
            # wrdata prints every value with the same number of digits, so a shorter one
            # is a line cut off mid-write
            digits = digits or len(match.group(1))
            if len(match.group(1)) != digits:
                raise WaveformError(f"{path}:{number}: cut-off value {field[:40]}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: non-finite sample")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise WaveformError(f"{path}: {scale} does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def read_settings(path, required):
    """name = number lines that a deck writes beside its waveforms."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror})") from None
    settings = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}
    for name in required:
        if name not in settings:
            raise WaveformError(f"{path}: no '{name} = ...' line")
    return settings


def _window(t, v, t_start, t_stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise WaveformError("time and signal differ in shape")
    if not t_start < t_stop:
        raise WaveformError(f"empty window {t_start:g} to {t_stop:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise WaveformError(
            f"window {t_start:g} to {t_stop:g} s lies outside the waveform "
            f"({t[0]:g} to {t[-1]:g} s); the run may have been cut short")
    keep = (t >= t_start) & (t <= t_stop)
    return t[keep], v[keep]


def _rising(t, v, level):
    below = v[:-1] < level
    above = v[1:] >= level
    index = np.nonzero(below & above)[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, level, t_from=0.0):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t_from
    return _rising(t[keep], v[keep], level)


def frequency(t, v, t_start, t_stop, min_cycles=20):
    tw, vw = _window(t, v, t_start, t_stop)
    # Zero crossings about the window's mean, so a common-mode offset does not matter
    edges = _rising(tw, vw, float(np.mean(vw)))
    if len(edges) < min_cycles + 1:
        raise WaveformError(
            f"{max(len(edges) - 1, 0)} cycles between {t_start:g} and {t_stop:g} s, "
            f"need {min_cycles}")
    cycles = np.arange(len(edges))
    slope = np.polyfit(cycles, edges, 1)[0]
    return 1.0 / slope


def envelope(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if len(t) < 3:
        raise WaveformError("too few samples for an envelope")
    sign = np.sign(v)
    sign[sign == 0] = 1
    starts = np.concatenate(([0], np.nonzero(np.diff(sign))[0] + 1, [len(v)]))
    times, peaks = [], []
    for first, last in zip(starts[:-1], starts[1:]):
        segment = np.abs(v[first:last])
        if len(segment) == 0:
            continue
        top = first + int(np.argmax(segment))
        times.append(t[top])
        peaks.append(abs(v[top]))
    return np.array(times), np.array(peaks)


def first_reach(t_env, a_env, level, t_from=0.0):
    t_env = np.asarray(t_env, dtype=float)
    a_env = np.asarray(a_env, dtype=float)
    hit = np.nonzero((t_env >= t_from) & (a_env >= level))[0]
    if len(hit) == 0:
        raise WaveformError(f"the envelope never reaches {level:g} after {t_from:g} s")
    return float(t_env[hit[0]])


def settle_time(t_env, a_env, t_step, t_end, tol=0.05, tail=10e-9):
    t_env = np.asarray(t_env, dtype=float)
    a_env = np.asarray(a_env, dtype=float)
    inside = (t_env >= t_step) & (t_env <= t_end)
    te, ae = t_env[inside], a_env[inside]
    last = te >= t_end - tail
    if len(te) < 2 or np.count_nonzero(last) < 4:
        raise WaveformError(f"no envelope between {t_step:g} and {t_end:g} s")
    final = float(np.mean(ae[last]))
    if final <= 0:
        raise WaveformError("the envelope is zero at the end of the window")

    # An envelope still drifting at the end would leave the band if the run went on as long
    # again, so it counts as not settled and gets the whole time
    drift = np.polyfit(te[last], ae[last], 1)[0]
    if abs(drift) * (t_end - t_step) > tol * final:
        return t_end - t_step

    outside = np.nonzero(np.abs(ae - final) > tol * final)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(te) - 1 or te[outside[-1]] >= t_end - tail:
        return t_end - t_step
    return float(te[outside[-1] + 1] - t_step)


def mean(t, y, t0, t1):
    tw, yw = _window(t, y, t0, t1)
    if len(tw) < 2:
        raise WaveformError(f"fewer than two samples between {t0:g} and {t1:g} s")
    return float(_trapezoid(yw, tw) / (tw[-1] - tw[0]))


def crossing(t, v, level, t_from=0.0, rising=True):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    keep = t >= t_from
    tw, vw = t[keep], v[keep]
    edges = _rising(tw, vw, level) if rising else _rising(tw, -vw, -level)
    if len(edges) == 0:
        direction = "rising" if rising else "falling"
        raise WaveformError(f"no {direction} crossing of {level:g} after {t_from:g} s")
    return float(edges[0])


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise WaveformError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}")
