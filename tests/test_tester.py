import random
import time

import numpy as np
import pytest

from meas import retest_scan, tester

RES_8 = 781250.0


def sweep_counts(first=6144, steps=None):
    """Counts at WSEL 8 from 4.8 GHz up, with steps of 5 to 10 counts (3.9 to 7.8 MHz)."""
    steps = steps or [5 + (6 * code) // 255 for code in range(255)]
    counts = [first]
    for step in steps:
        counts.append(counts[-1] + step)
    return list(enumerate(counts))


def test_window_and_resolution():
    assert tester.window_seconds(0) == pytest.approx(80e-9)
    assert tester.window_seconds(8) == pytest.approx(20.48e-6)
    assert tester.resolution(8) == pytest.approx(RES_8)
    assert tester.resolution(0) == pytest.approx(200e6)
    assert tester.window_cycles(15) == tester.window_cycles(8) == 1024
    assert tester.resolution(8, refclk=25e6) == pytest.approx(RES_8 / 2)


def test_known_frequencies():
    assert tester.frequency(7040, 8) == pytest.approx(5.5e9)
    assert tester.frequency(27, 0) == pytest.approx(5.4e9)
    assert tester.frequency(7040, 12) == tester.frequency(7040, 8)
    assert tester.frequency(110, 2) == pytest.approx(5.5e9)
    assert tester.expected_count(5.5e9, 0) == pytest.approx(27.5)


def test_bad_wsel_and_count():
    for wsel in (-1, 16, 2.0, True):
        with pytest.raises(tester.TesterError):
            tester.window_cycles(wsel)
    for count in (0, 16383, 16384, -3, 12.5, "x"):
        with pytest.raises(tester.TesterError):
            tester.frequency(count, 8)


def test_recommended_wsel():
    assert tester.recommended_wsel(1e6) == 8
    assert tester.recommended_wsel(3.125e6) == 6
    assert tester.recommended_wsel(3.0e6) == 7
    assert tester.recommended_wsel(200e6) == 0
    with pytest.raises(tester.TesterError):
        tester.recommended_wsel(0.5e6)
    with pytest.raises(tester.TesterError):
        tester.recommended_wsel(1e6, f_max=13e9)


def test_guarded_limits():
    bounds = tester.limits(8)
    assert bounds.step_min == pytest.approx(2e6 + 2 * RES_8)
    assert bounds.step_max == pytest.approx(15e6 - 2 * RES_8)
    assert bounds.f_low_max == pytest.approx(5.15e9 - RES_8)
    assert bounds.f_high_min == pytest.approx(5.85e9 + RES_8)
    with pytest.raises(tester.TesterError):
        tester.limits(5)


def test_sweep_passes_in_either_order():
    readings = sweep_counts()
    up = tester.check_sweep(readings, 8)
    down = tester.check_sweep(list(reversed(readings)), 8)
    shuffled = readings[:]
    random.Random(3).shuffle(shuffled)
    mixed = tester.check_sweep(shuffled, 8)
    assert up.passed and down.passed and mixed.passed
    assert up.freqs == down.freqs == mixed.freqs
    assert up.freqs[0] == pytest.approx(4.8e9)
    assert min(up.steps) == pytest.approx(5 * RES_8)
    assert max(up.steps) == pytest.approx(10 * RES_8)


def test_missing_and_repeated_codes():
    readings = sweep_counts()
    with pytest.raises(tester.TesterError, match="code 17"):
        tester.check_sweep(readings[:17] + readings[18:], 8)
    with pytest.raises(tester.TesterError, match="twice"):
        tester.check_sweep(readings + [readings[40]], 8)
    with pytest.raises(tester.TesterError):
        tester.check_sweep(readings + [(256, 9000)], 8)


def test_saturated_or_zero_count():
    readings = sweep_counts()
    readings[255] = (255, 16383)
    with pytest.raises(tester.TesterError, match="saturated"):
        tester.check_sweep(readings, 8)
    readings = sweep_counts()
    readings[10] = (10, 0)
    with pytest.raises(tester.TesterError, match="code 10"):
        tester.check_sweep(readings, 8)


def test_non_monotonic_code():
    readings = sweep_counts()
    readings[100], readings[101] = (100, readings[101][1]), (101, readings[100][1])
    sweep = tester.check_sweep(list(reversed(readings)), 8)
    assert not sweep.passed
    assert sweep.steps[100] < 0
    assert any("code 100 to 101" in failure and "not monotonic" in failure for failure in sweep.failures)


@pytest.mark.parametrize("step_counts, verdict", [
    (5, "pass"), (4, "marginal"), (3, "marginal"), (2, "fail"),
    (17, "pass"), (18, "marginal"), (19, "marginal"), (20, "fail")])
def test_step_at_guarded_limits(step_counts, verdict):
    steps = [6] * 255
    steps[128] = step_counts
    sweep = tester.check_sweep(sweep_counts(steps=steps), 8)
    assert sweep.passed == (verdict == "pass")
    if verdict == "marginal":
        assert not sweep.failures and sweep.marginal_steps == [(128, 129)]
    if verdict == "fail":
        assert not sweep.marginal and len(sweep.failures) == 1 and "code 128 to 129" in sweep.failures[0]


def test_coverage_at_guarded_limits():
    low_limit = round((5.15e9 - RES_8) / RES_8)
    steps = [6] * 255
    assert tester.check_sweep(sweep_counts(first=low_limit, steps=steps), 8).passed
    edge = tester.check_sweep(sweep_counts(first=low_limit + 1, steps=steps), 8)
    assert not edge.passed and not edge.failures and "lowest frequency" in edge.marginal[0]
    high = tester.check_sweep(sweep_counts(first=low_limit + 2, steps=steps), 8)
    assert "lowest frequency" in high.failures[0]
    short = tester.check_sweep(sweep_counts(first=6144, steps=[5] * 255), 8)
    assert not short.passed and "highest frequency" in short.failures[0]


@pytest.mark.parametrize("freq", [4.765e9, 4.8e9, 5.3e9])
def test_retest_clears_good_steps_only(freq):
    draws = random.Random(7)
    for step, allowed in ((3.4e6, {"pass"}), (13.06e6, {"pass"}), (1.9e6, {"fail", "marginal"}),
                          (15.2e6, {"fail", "marginal"})):
        for _ in range(40):
            low, now = tester.ideal_retest_counts(freq, draws.random() * 1e-3)
            high, _ = tester.ideal_retest_counts(freq + step, now)
            found, verdict = tester.retest_step(low, high, 8)
            assert verdict in allowed
            assert found == pytest.approx(step, abs=0.4e6)


def test_retest_near_lock_keeps_full_guard():
    assert tester.near_lock(4.8e9) and tester.near_lock(5.6014e9)
    assert not tester.near_lock(5.6016e9) and not tester.near_lock(5.3e9)
    readings, half = tester.RETEST_READINGS, tester.RETEST_READINGS // 2
    low = [6144] * readings
    assert tester.retest_step(low, [6148] * readings, 8)[1] == "marginal"
    assert tester.retest_step([7168] * readings, [7172] * readings, 8) == (pytest.approx(3.125e6), "marginal")
    assert tester.retest_step([6400] * readings, [6404] * readings, 8)[1] == "pass"
    split = [0] * (readings - half) + [1] * half
    assert tester.retest_step([6400 + one for one in split], [6404 + one for one in split], 8)[1] == "pass"
    with pytest.raises(tester.TesterError):
        tester.retest_step(low[:-1], low, 8)


def test_ideal_counts_in_arrays():
    freqs, starts = np.array([[4.765e9], [5.3e9]]), np.array([0.0, 2e-4, 7e-4])
    counts, ends = tester.ideal_retest_counts(freqs, starts)
    for row, freq in enumerate(freqs[:, 0]):
        for column, start in enumerate(starts):
            one, end = tester.ideal_retest_counts(freq, start)
            assert [reading[row, column] for reading in counts] == one
            assert ends[column] == end


@pytest.fixture(scope="module")
def scan():
    began = time.process_time()
    found = retest_scan.scan()
    print(f"\n{retest_scan.report(found)}, {time.process_time() - began:.1f} s of CPU")
    return found


def furthest(freq, sign):
    """Counts at the scan's starting phase that puts the code's mean furthest up (sign 1) or down."""
    expected = tester.expected_count(freq, 8)
    trials = [tester.ideal_retest_counts(freq, phase * 16 / freq)[0] for phase in retest_scan.start_phases()]
    return max(trials, key=lambda counts: sign * (sum(counts) / len(counts) - expected))


def test_scan_worst_cases_on_single_codes(scan):
    freq = scan.mean_error_hz
    errors = [abs(sum(furthest(freq, sign)) / tester.RETEST_READINGS - tester.expected_count(freq, 8))
              for sign in (1, -1)]
    assert max(errors) == pytest.approx(scan.mean_error, abs=1e-6)
    assert scan.mean_error < tester.RETEST_GUARD_COUNTS

    low_hz, high_hz = scan.step_error_hz
    assert tester.STEP_MIN_HZ <= high_hz - low_hz <= tester.STEP_MAX_HZ
    errors = []
    for sign in (1, -1):
        step, _ = tester.retest_step(furthest(low_hz, -sign), furthest(high_hz, sign), 8)
        errors.append(abs(step - (high_hz - low_hz)) / tester.resolution(8))
    assert max(errors) == pytest.approx(scan.step_error, abs=1e-6)


def test_scan_worst_step_within_retest_guard(scan):
    assert scan.step_margin > 0, retest_scan.report(scan)


def test_scan_good_steps_pass_off_lock(scan):
    assert scan.good["bottom"].off_lock > 0, retest_scan.report(scan)
    assert scan.good["top"].margin > 0, retest_scan.report(scan)


@pytest.mark.xfail(strict=True, reason="a code near 4.8 GHz keeps the full guard, so a 3.40 MHz step "
                   "there fails at some phases (doc/tester.md, Marginal steps)")
def test_scan_good_steps_pass_near_lock(scan):
    assert scan.good["bottom"].margin > 0, retest_scan.report(scan)


def test_readings_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("# code count\n" + "".join(f"{code} {count}\n" for code, count in sweep_counts()))
    assert tester.main([str(good)]) == 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 6144\n1 61x4\n")
    with pytest.raises(SystemExit, match="garbled.txt:2"):
        tester.main([str(garbled)])
    with pytest.raises(SystemExit):
        tester.main([str(tmp_path / "none.txt")])
