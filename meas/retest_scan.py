"""Worst case of the marginal-step retest over DIVCLK's phase, on ideal counts."""

import argparse
import dataclasses
import time

import numpy as np
from scipy.ndimage import maximum_filter1d, minimum_filter1d

from meas import tester

# Grid: every 10 kHz from 4.7 to 6.5 GHz (180001 frequencies), each at 32 starting phases of
# DIVCLK (0, 1/32, ... 31/32 of a cycle when the retest begins). A code's mean error changes
# within some 30 kHz, because the 16 STARTs span about 25600 REFCLK cycles, so the grid has to be
# this fine, and it still misses a little of the worst case (doc/tester.md, Marginal steps).
F_LOW_HZ = 4.7e9
F_HIGH_HZ = 6.5e9
FREQ_STEP_HZ = 10e3
PHASES = 32
CHUNK = 4096
WSEL = 8


@dataclasses.dataclass(frozen=True)
class Scan:
    """Errors in counts. A step's error is its high code's mean error less its low code's, and
    its margin is the guard retest_step gives the pair less the size of that error."""
    frequencies: int
    phases: int
    mean_error: float
    mean_error_hz: float
    over_half: float
    step_error: float
    step_error_hz: tuple
    step_margin: float
    step_margin_hz: tuple


def code_errors(freqs, phases):
    """Mean error and retest guard of each code (rows) at each starting phase (columns)."""
    freqs = freqs[:, None]
    counts, _ = tester.ideal_retest_counts(freqs, phases[None, :] * tester.DIVIDE / freqs)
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


def scan(f_low=F_LOW_HZ, f_high=F_HIGH_HZ, freq_step=FREQ_STEP_HZ, phases=PHASES,
         step_min=tester.STEP_MIN_HZ, step_max=tester.STEP_MAX_HZ):
    """Worst mean error of one code and worst step of two codes, each code at its own starting
    phase, over every pair of grid frequencies from step_min to step_max apart."""
    freqs = f_low + freq_step * np.arange(round((f_high - f_low) / freq_step) + 1)
    starts = np.arange(phases) / phases

    # Extremes over the phases, code by code
    highest, lowest, rise_room, fall_room = (np.empty(len(freqs)) for _ in range(4))
    for first in range(0, len(freqs), CHUNK):
        part = slice(first, first + CHUNK)
        errors, guards = code_errors(freqs[part], starts)
        highest[part] = errors.max(axis=1)
        lowest[part] = errors.min(axis=1)
        rise_room[part] = (guards - errors).min(axis=1)
        fall_room[part] = (guards + errors).min(axis=1)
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
    return Scan(len(freqs), phases, float(worst.max()), float(freqs[np.argmax(worst)]),
                float(np.mean(worst > tester.RETEST_GUARD_COUNTS)), float(step[low]),
                (float(freqs[low]), float(freqs[high])), float(margin[tight]),
                (float(freqs[tight]), float(freqs[tight_high])))


def report(found):
    low, high = found.step_error_hz
    tight_low, tight_high = found.step_margin_hz
    return (f"{found.frequencies} frequencies x {found.phases} phases: worst mean error "
            f"{found.mean_error:.4f} count at {found.mean_error_hz / 1e9:.6f} GHz, "
            f"{100 * found.over_half:.2f} % of the frequencies over half a count; worst step error "
            f"{found.step_error:.4f} count at {low / 1e9:.6f} to {high / 1e9:.6f} GHz; least step "
            f"margin {found.step_margin:+.4f} count at {tight_low / 1e9:.6f} to {tight_high / 1e9:.6f} GHz")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst case of the retest over DIVCLK's phase.")
    parser.add_argument("--freq-step", type=float, default=FREQ_STEP_HZ, help="Hz")
    parser.add_argument("--phases", type=int, default=PHASES)
    args = parser.parse_args(argv)
    began = time.process_time()
    found = scan(freq_step=args.freq_step, phases=args.phases)
    print(report(found))
    print(f"{time.process_time() - began:.1f} s of CPU")


if __name__ == "__main__":
    main()
