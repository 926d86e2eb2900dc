"""Worst case of the marginal-step retest over DIVCLK's phase, on ideal counts."""

import argparse
import dataclasses
import time

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d

from meas import tester

# Grid: every 10 kHz from 4.7 to 6.5 GHz (180001 frequencies), each at 32 starting phases of
# DIVCLK (1/96, 4/96, ... 94/96 of a cycle when the retest begins). At whole-hertz frequencies
# every other phase in the model is a fraction over powers of 2 and 5 only, so the third of a step
# keeps DIVCLK edges off the window edges, where floating-point rounding would decide the count.
# 32 phases can still miss a little of the worst case (doc/tester.md, Marginal steps).
F_LOW_HZ = 4.7e9
F_HIGH_HZ = 6.5e9
FREQ_STEP_HZ = 10e3
PHASES = 32
CHUNK = 4096
WSEL = 8

# The design's smallest and largest steps: both codes in the band (GHz), step (MHz)
GOOD_STEPS = {
    "bottom": (4.72e9, 4.83e9, 3.40e6, 3.84e6),
    "top": (6.33e9, 6.50e9, 10.76e6, 13.06e6),
}


@dataclasses.dataclass(frozen=True)
class GoodMargin:
    """Least margin in counts of a good step against the retest's step limits, over every pair
    and both codes' starting phases, and the same without the pairs that can read near lock."""
    margin: float
    pair_hz: tuple
    off_lock: float
    off_lock_hz: tuple


@dataclasses.dataclass(frozen=True)
class Scan:
    """Errors in counts. A step's error is its high code's mean error less its low code's, and
    its margin is the guard retest_step gives the pair less the size of that error. good holds a
    GoodMargin for each GOOD_STEPS band, and step_seconds is the retest's time for one step."""
    frequencies: int
    phases: int
    mean_error: float
    mean_error_hz: float
    over_half: float
    step_error: float
    step_error_hz: tuple
    step_margin: float
    step_margin_hz: tuple
    good: dict
    step_seconds: float


def start_phases(phases=PHASES):
    return (np.arange(phases) + 1 / 3) / phases


def code_errors(freqs, phases, waits=None):
    """Mean error and retest guard of each code (rows) at each starting phase (columns)."""
    freqs = freqs[:, None]
    counts, _ = tester.ideal_retest_counts(freqs, phases[None, :] * tester.DIVIDE / freqs, waits=waits)
    means = sum(counts) / len(counts)
    errors = means - tester.expected_count(freqs, WSEL)
    lock = tester.near_lock(means * tester.resolution(WSEL))
    guards = np.where(lock, tester.GUARD_COUNTS, tester.RETEST_GUARD_COUNTS)
    return errors, guards


def ahead(values, near, far, extreme, fill):
    """extreme (a scipy.ndimage filter) of values[i + near : i + far + 1] for every i, with fill
    past the last code."""
    size = far - near + 1
    shifted = np.concatenate([values[near:], np.full(near, fill)])
    return extreme(shifted, size, mode="constant", cval=fill, origin=-(size // 2))


def good_margin(freqs, freq_step, rise_need, fall_need, lockable, band):
    """Least margin of the steps of a GOOD_STEPS band. rise_need and fall_need are the most a
    code's guard plus or less its mean error reaches at any phase."""
    f_low, f_high, step_min, step_max = band
    res = tester.resolution(WSEL)
    inside = np.flatnonzero((freqs >= f_low - 1e-3) & (freqs <= f_high + 1e-3))
    first, last = inside[0], inside[-1]
    best = {False: (np.inf, None), True: (np.inf, None)}
    for offset in range(int(np.ceil(step_min / freq_step - 1e-9)), int(np.floor(step_max / freq_step + 1e-9)) + 1):
        low = np.arange(first, last - offset + 1)
        high = low + offset
        step = freqs[high] - freqs[low]
        margin = np.minimum((step - tester.STEP_MIN_HZ) / res - rise_need[low] - fall_need[high],
                            (tester.STEP_MAX_HZ - step) / res - fall_need[low] - rise_need[high])
        for off_lock in (False, True):
            mask = ~(lockable[low] | lockable[high]) if off_lock else np.ones(len(low), bool)
            if mask.any():
                index = int(np.argmin(np.where(mask, margin, np.inf)))
                if margin[index] < best[off_lock][0]:
                    best[off_lock] = (float(margin[index]), (float(freqs[low[index]]), float(freqs[high[index]])))
    return GoodMargin(best[False][0], best[False][1], best[True][0], best[True][1])


def scan(f_low=F_LOW_HZ, f_high=F_HIGH_HZ, freq_step=FREQ_STEP_HZ, phases=PHASES,
         step_min=tester.STEP_MIN_HZ, step_max=tester.STEP_MAX_HZ, waits=None):
    """Worst mean error of one code and worst step of two codes, each code at its own starting
    phase, over every pair of grid frequencies from step_min to step_max apart. waits replaces
    tester.retest_waits() when given."""
    waits = tester.retest_waits() if waits is None else list(waits)
    freqs = f_low + freq_step * np.arange(round((f_high - f_low) / freq_step) + 1)
    starts = start_phases(phases)

    # Extremes over the phases, code by code
    highest, lowest, rise_room, fall_room, rise_need, fall_need = (np.empty(len(freqs)) for _ in range(6))
    lockable = np.empty(len(freqs), bool)
    for first in range(0, len(freqs), CHUNK):
        part = slice(first, first + CHUNK)
        errors, guards = code_errors(freqs[part], starts, waits)
        highest[part] = errors.max(axis=1)
        lowest[part] = errors.min(axis=1)
        rise_room[part] = (guards - errors).min(axis=1)
        fall_room[part] = (guards + errors).min(axis=1)
        rise_need[part] = (guards + errors).max(axis=1)
        fall_need[part] = (guards - errors).max(axis=1)
        lockable[part] = (guards > tester.RETEST_GUARD_COUNTS).any(axis=1)
    worst = np.maximum(highest, -lowest)

    # Pairs of a low code and a high code from step_min to step_max above it
    near = int(np.ceil(step_min / freq_step - 1e-9))
    far = int(np.floor(step_max / freq_step + 1e-9))
    rise = ahead(highest, near, far, maximum_filter1d, -np.inf) - lowest
    fall = highest - ahead(lowest, near, far, minimum_filter1d, np.inf)
    step = np.maximum(rise, fall)
    margin = np.minimum(fall_room + ahead(rise_room, near, far, minimum_filter1d, np.inf),
                        rise_room + ahead(fall_room, near, far, minimum_filter1d, np.inf))

    low = int(np.argmax(step))
    span = slice(low + near, low + far + 1)
    if rise[low] >= fall[low]:
        high = low + near + int(np.argmax(highest[span]))
    else:
        high = low + near + int(np.argmin(lowest[span]))
    tight = int(np.argmin(margin))
    span = slice(tight + near, tight + far + 1)
    rooms = np.minimum(fall_room[tight] + rise_room[span], rise_room[tight] + fall_room[span])
    tight_high = tight + near + int(np.argmin(rooms))

    good = {name: good_margin(freqs, freq_step, rise_need, fall_need, lockable, band)
            for name, band in GOOD_STEPS.items()}
    code_seconds = 100e-9 + sum(wait + tester.RETEST_READING_CYCLES for wait in waits) / tester.REFCLK_HZ
    return Scan(len(freqs), phases, float(worst.max()), float(freqs[np.argmax(worst)]),
                float(np.mean(worst > tester.RETEST_GUARD_COUNTS)), float(step[low]),
                (float(freqs[low]), float(freqs[high])), float(margin[tight]),
                (float(freqs[tight]), float(freqs[tight_high])), good, 2 * code_seconds)


def report(found):
    low, high = found.step_error_hz
    tight_low, tight_high = found.step_margin_hz
    lines = [f"{found.frequencies} frequencies x {found.phases} phases: worst mean error "
             f"{found.mean_error:.4f} count at {found.mean_error_hz / 1e9:.6f} GHz, "
             f"{100 * found.over_half:.2f} % of the frequencies over half a count; worst step error "
             f"{found.step_error:.4f} count at {low / 1e9:.6f} to {high / 1e9:.6f} GHz; least step "
             f"margin {found.step_margin:+.4f} count at {tight_low / 1e9:.6f} to {tight_high / 1e9:.6f} GHz"]
    for name, good in found.good.items():
        f_low, f_high, step_min, step_max = GOOD_STEPS[name]
        where = " to ".join(f"{freq / 1e9:.6f}" for freq in good.pair_hz)
        apart = " to ".join(f"{freq / 1e9:.6f}" for freq in good.off_lock_hz) if good.off_lock_hz else "none"
        lines.append(f"good steps {step_min / 1e6:.2f} to {step_max / 1e6:.2f} MHz within {f_low / 1e9:.2f} to "
                     f"{f_high / 1e9:.2f} GHz: least margin {good.margin:+.4f} count at {where} GHz, "
                     f"{good.off_lock:+.4f} count off lock at {apart} GHz")
    lines.append(f"retest time {found.step_seconds * 1e3:.3f} ms a step")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst case of the retest over DIVCLK's phase.")
    parser.add_argument("--freq-step", type=float, default=FREQ_STEP_HZ, help="Hz")
    parser.add_argument("--phases", type=int, default=PHASES)
    parser.add_argument("--waits", help="comma-separated REFCLK cycles before each START, in place of the tester's")
    args = parser.parse_args(argv)
    waits = None
    if args.waits:
        waits = [int(wait) for wait in args.waits.split(",")]
        if any(wait < 0 for wait in waits):
            parser.error("waits must not be negative")
    began = time.process_time()
    found = scan(freq_step=args.freq_step, phases=args.phases, waits=waits)
    print(report(found))
    print(f"{time.process_time() - began:.1f} s of CPU")


if __name__ == "__main__":
    main()
