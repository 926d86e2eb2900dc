"""Production tester arithmetic: counts to frequencies, window choice and the code sweep's limits."""

import argparse
import dataclasses
import sys

REFCLK_HZ = 50e6
DIVIDE = 16
COUNT_BITS = 14
COUNT_FULL = (1 << COUNT_BITS) - 1
WSEL_PINS = 4
WSEL_LONGEST = 8

# DONE rises on the REFCLK edge after the window closes (rtl/counter.sv)
DONE_AFTER_CLOSE_CYCLES = 1

CODES = range(256)
F_LOW_HZ = 5.15e9
F_HIGH_HZ = 5.85e9
STEP_MIN_HZ = 2e6
STEP_MAX_HZ = 15e6

# Each reading is within one count of f x window / 16
GUARD_COUNTS = 1

# Half a count a code, so one count a step. Every START of a retest comes a whole number of half
# windows after the first, so DIVCLK's phase at each START and the mean error of a code depend
# only on f x window / 16 modulo 2 and the starting phase. On ideal counts the mean stays within
# 0.38 count of f x window / 16 at every phase (meas/retest_scan.py).
RETEST_GUARD_COUNTS = 0.5
RETEST_SPACING_CYCLES = 512
RETEST_SPACINGS = (3, 3, 3, 5, 3, 3, 4, 3, 3, 3, 5, 4)
RETEST_READINGS = len(RETEST_SPACINGS) + 1

# START to START at WSEL 8, less the wait (rtl/retest_tb.sv)
RETEST_READING_CYCLES = 1028


class TesterError(ValueError):
    pass


def window_cycles(wsel):
    if isinstance(wsel, bool) or not isinstance(wsel, int) or not 0 <= wsel < 1 << WSEL_PINS:
        raise TesterError(f"WSEL must be a whole number from 0 to {(1 << WSEL_PINS) - 1}, not {wsel!r}")
    return 4 << min(wsel, WSEL_LONGEST)


def window_seconds(wsel, refclk=REFCLK_HZ):
    if not refclk > 0:
        raise TesterError(f"REFCLK must be positive, not {refclk!r}")
    return window_cycles(wsel) / refclk


def resolution(wsel, refclk=REFCLK_HZ):
    """Frequency of one count."""
    return DIVIDE / window_seconds(wsel, refclk)


def check_count(count):
    if isinstance(count, bool) or not isinstance(count, int):
        try:
            whole = int(count)
        except (TypeError, ValueError):
            raise TesterError(f"count {count!r} is not a whole number") from None
        if whole != count:
            raise TesterError(f"count {count!r} is not a whole number")
        count = whole
    if count < 0 or count > COUNT_FULL:
        raise TesterError(f"count {count} does not fit in {COUNT_BITS} bits")
    if count == 0:
        raise TesterError("count 0: DIVCLK did not run (TEST_EN, IBIAS or the oscillator)")
    if count == COUNT_FULL:
        raise TesterError(f"count {COUNT_FULL} is saturated: the window is too long for the frequency")
    return count


def frequency(count, wsel, refclk=REFCLK_HZ):
    return check_count(count) * resolution(wsel, refclk)


def expected_count(freq, wsel, refclk=REFCLK_HZ):
    """f x window / 16, the count before quantisation."""
    return freq * window_seconds(wsel, refclk) / DIVIDE


def recommended_wsel(step_resolution, refclk=REFCLK_HZ, f_max=None):
    """Shortest window whose count is no coarser than step_resolution, and that does not saturate
    at f_max when one is given."""
    if not step_resolution > 0:
        raise TesterError(f"resolution must be positive, not {step_resolution!r}")
    for wsel in range(WSEL_LONGEST + 1):
        if resolution(wsel, refclk) <= step_resolution:
            if f_max is not None and expected_count(f_max, wsel, refclk) >= COUNT_FULL - GUARD_COUNTS:
                raise TesterError(f"WSEL {wsel} saturates at {f_max / 1e9:.3f} GHz")
            return wsel
    best = resolution(WSEL_LONGEST, refclk)
    raise TesterError(f"no window resolves {step_resolution / 1e6:.4g} MHz (best {best / 1e6:.4g} MHz)")


@dataclasses.dataclass(frozen=True)
class Limits:
    f_low_max: float
    f_high_min: float
    step_min: float
    step_max: float


def limits(wsel, refclk=REFCLK_HZ, guard_counts=GUARD_COUNTS):
    """Pass limits on the readings. A frequency may be off by guard_counts counts and a step, the
    difference of two readings, by twice that."""
    guard = guard_counts * resolution(wsel, refclk)
    found = Limits(F_LOW_HZ - guard, F_HIGH_HZ + guard, STEP_MIN_HZ + 2 * guard, STEP_MAX_HZ - 2 * guard)
    if found.step_min > found.step_max:
        raise TesterError(
            f"WSEL {wsel} is too coarse: the guarded step limits are {found.step_min / 1e6:.4g} "
            f"to {found.step_max / 1e6:.4g} MHz")
    return found


@dataclasses.dataclass
class Sweep:
    codes: list
    freqs: list
    steps: list
    limits: Limits
    failures: list
    marginal: list
    marginal_steps: list

    @property
    def passed(self):
        return not self.failures and not self.marginal


def arrange(readings, codes=CODES):
    """Counts in code order from (code, count) pairs in any order."""
    expected = list(codes)
    by_code = {}
    for reading in readings:
        try:
            code, count = reading
        except (TypeError, ValueError):
            raise TesterError(f"reading {reading!r} is not a (code, count) pair") from None
        if code not in expected:
            raise TesterError(f"code {code!r} is not one of the codes tested")
        if code in by_code:
            raise TesterError(f"code {code} is read twice")
        try:
            by_code[code] = check_count(count)
        except TesterError as error:
            raise TesterError(f"code {code}: {error}") from None
    missing = [code for code in expected if code not in by_code]
    if missing:
        shown = ", ".join(str(code) for code in missing[:8])
        more = f" and {len(missing) - 8} more" if len(missing) > 8 else ""
        raise TesterError(f"no reading for code {shown}{more}")
    ordered = sorted(expected)
    return ordered, [by_code[code] for code in ordered]


def check_sweep(readings, wsel, refclk=REFCLK_HZ, codes=CODES, guard_counts=GUARD_COUNTS):
    """Coverage and steps of a code sweep. Steps are taken in code order, so a code that lowers
    the frequency gives a negative step."""
    bounds = limits(wsel, refclk, guard_counts)
    ordered, counts = arrange(readings, codes)
    if len(ordered) < 2:
        raise TesterError("a sweep needs at least two codes")
    freqs = [count * resolution(wsel, refclk) for count in counts]
    steps = [high - low for low, high in zip(freqs, freqs[1:])]

    # A reading outside the specification's own limits fails outright. One inside them but within
    # the guard band is marginal, which fails too unless a retest clears it.
    failures, marginal, marginal_steps = [], [], []
    f_low, f_high = min(freqs), max(freqs)
    if f_low > F_LOW_HZ:
        failures.append(f"lowest frequency {f_low / 1e9:.6f} GHz is above {F_LOW_HZ / 1e9:.2f} GHz")
    elif f_low > bounds.f_low_max:
        marginal.append(f"lowest frequency {f_low / 1e9:.6f} GHz is above {bounds.f_low_max / 1e9:.6f} GHz")
    if f_high < F_HIGH_HZ:
        failures.append(f"highest frequency {f_high / 1e9:.6f} GHz is below {F_HIGH_HZ / 1e9:.2f} GHz")
    elif f_high < bounds.f_high_min:
        marginal.append(f"highest frequency {f_high / 1e9:.6f} GHz is below {bounds.f_high_min / 1e9:.6f} GHz")

    for low_code, high_code, step in zip(ordered, ordered[1:], steps):
        label = f"code {low_code} to {high_code}"
        if step <= 0:
            failures.append(f"{label}: frequency falls by {-step / 1e6:.4f} MHz (not monotonic)")
        elif step < STEP_MIN_HZ or step > STEP_MAX_HZ:
            failures.append(f"{label}: step {step / 1e6:.4f} MHz is outside {STEP_MIN_HZ / 1e6:g} to {STEP_MAX_HZ / 1e6:g} MHz")
        elif not bounds.step_min <= step <= bounds.step_max:
            marginal.append(f"{label}: step {step / 1e6:.4f} MHz is outside the guarded "
                            f"{bounds.step_min / 1e6:.4f} to {bounds.step_max / 1e6:.4f} MHz")
            marginal_steps.append((low_code, high_code))
    return Sweep(ordered, freqs, steps, bounds, failures, marginal, marginal_steps)


def retest_waits():
    """REFCLK cycles to wait before each START of a retest. The first START follows the code's
    100 ns at once, and each later one comes RETEST_SPACINGS half windows after the one before."""
    return [0] + [spacing * RETEST_SPACING_CYCLES - RETEST_READING_CYCLES for spacing in RETEST_SPACINGS]


def ideal_retest_counts(freq, start=0.0, refclk=REFCLK_HZ, waits=None):
    """Counts of a retest at WSEL 8 with ideal arithmetic, f x window / 16 plus DIVCLK's phase at
    each START, for a retest that begins at time start (s) with DIVCLK at phase 0 at time 0.
    Returns the counts and the time of the last START. freq and start may be numpy arrays, and
    waits replaces retest_waits() when given."""
    counts, now = [], start
    expected = expected_count(freq, WSEL_LONGEST, refclk)
    for wait in retest_waits() if waits is None else waits:
        now = now + (wait + RETEST_READING_CYCLES) / refclk
        phase = (freq / DIVIDE * now) % 1
        counts.append((expected + phase) // 1)
    return counts, now


def near_lock(freq, refclk=REFCLK_HZ):
    """True where DIVCLK slips fewer than two cycles against a multiple of REFCLK over a window at
    WSEL 8, which is within 1.5625 MHz of 4.8, 5.6 or 6.4 GHz with REFCLK at 50 MHz."""
    beat = freq / (DIVIDE * refclk)
    return abs((beat + 0.5) % 1 - 0.5) * window_cycles(WSEL_LONGEST) < 2


def retest_step(low_counts, high_counts, wsel, refclk=REFCLK_HZ):
    """Step between two codes from RETEST_READINGS readings of each, taken after retest_waits(),
    judged on the mean counts. A code near lock keeps the full guard of one count. Returns the
    step and 'pass', 'fail' or 'marginal'."""
    res = resolution(wsel, refclk)
    means, guards = [], []
    for counts in (low_counts, high_counts):
        counts = [check_count(count) for count in counts]
        if len(counts) != RETEST_READINGS:
            raise TesterError(f"a retest takes {RETEST_READINGS} readings of each code, got {len(counts)}")
        mean = sum(counts) / len(counts)
        means.append(mean)
        guards.append(GUARD_COUNTS if near_lock(mean * res, refclk) else RETEST_GUARD_COUNTS)
    step = (means[1] - means[0]) * res
    guard = (guards[0] + guards[1]) * res
    if step < STEP_MIN_HZ or step > STEP_MAX_HZ:
        return step, "fail"
    if STEP_MIN_HZ + guard <= step <= STEP_MAX_HZ - guard:
        return step, "pass"
    return step, "marginal"


def read_readings(path):
    """'code count' lines, with # starting a comment."""
    readings = []
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise TesterError(f"{path}: cannot read ({error.strerror})") from None
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2 or not all(field.isdigit() for field in fields):
            raise TesterError(f"{path}:{number}: expected 'code count', got {line.strip()[:40]!r}")
        readings.append((int(fields[0]), int(fields[1])))
    if not readings:
        raise TesterError(f"{path}: no readings")
    return readings


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check a code sweep read from the counter.")
    parser.add_argument("readings", help="file of 'code count' lines")
    parser.add_argument("--wsel", type=int, default=WSEL_LONGEST)
    parser.add_argument("--refclk", type=float, default=REFCLK_HZ, help="Hz")
    args = parser.parse_args(argv)

    try:
        sweep = check_sweep(read_readings(args.readings), args.wsel, args.refclk)
    except TesterError as error:
        sys.exit(f"tester: {error}")

    bounds = sweep.limits
    print(f"resolution = {resolution(args.wsel, args.refclk) / 1e6:.6g} MHz")
    print(f"f_low = {min(sweep.freqs) / 1e9:.6f} GHz (at most {bounds.f_low_max / 1e9:.6f})")
    print(f"f_high = {max(sweep.freqs) / 1e9:.6f} GHz (at least {bounds.f_high_min / 1e9:.6f})")
    print(f"step_min = {min(sweep.steps) / 1e6:.4f} MHz (at least {bounds.step_min / 1e6:.4f})")
    print(f"step_max = {max(sweep.steps) / 1e6:.4f} MHz (at most {bounds.step_max / 1e6:.4f})")
    for failure in sweep.failures:
        print(f"FAIL {failure}")
    for failure in sweep.marginal:
        print(f"MARGINAL {failure}")
    print("PASS" if sweep.passed else "FAIL")
    return 0 if sweep.passed else 1


if __name__ == "__main__":
    sys.exit(main())
