import json
import pathlib

import pytest

from meas import retest_rtl, tester

CASES = json.loads((pathlib.Path(__file__).parent / "cases" / "retest_rtl.json").read_text())
WAITS = [0, 507, 1019]


def log_of(low, high, waits=WAITS, end="cycles=9999"):
    lines = []
    for code, first, counts in (("low", 60, low), ("high", 4000, high)):
        start = first
        for index, (wait, count) in enumerate(zip(waits, counts)):
            if index > 0:
                start += wait + tester.RETEST_READING_CYCLES
            lines.append(f"reading code={code} index={index} wait={wait} start={start} count={count}")
    return "\n".join(lines + ([end] if end else [])) + "\n"


def test_parse_known_log():
    assert retest_rtl.parse(log_of([6099, 6099, 6100], [6103, 6104, 6104]), WAITS) == (
        [6099, 6099, 6100], [6103, 6104, 6104], 9999)


@pytest.mark.parametrize("log", [
    "",
    log_of([6099, 6099], [6103, 6104, 6104]),
    log_of([6099, 6099, 6100], [6103, 6104, 6104], end=None),
    log_of([6099, 6099, 6100], [6103, 6104, 6104]) + "cycles=9999\n",
    log_of([6099, 6099, 6100], [6103, 6104, 6104]).replace("count=6100", "count=61x0"),
    log_of([6099, 6099, 6100], [6103, 6104, 6104]).replace("wait=507", "wait=508"),
    log_of([6099, 6099, 6100], [6103, 6104, 6104]).replace("start=4000", "start=3999"),
    log_of([6099, 6099, 6100], [6103, 6104, 6104]).replace(f"start={60 + 507 + tester.RETEST_READING_CYCLES}",
                                                         f"start={61 + 507 + tester.RETEST_READING_CYCLES}"),
    log_of([6099, 6099, 6100], [6103, 6104, 6104]).replace("code=low index=2", "code=high index=2"),
    "VCD info: dumpfile open\n" + log_of([6099, 6099, 6100], [6103, 6104, 6104]),
])
def test_parse_bad_log_fails(log):
    with pytest.raises(retest_rtl.RetestError):
        retest_rtl.parse(log, WAITS)


@pytest.fixture(scope="module")
def image():
    return retest_rtl.build()


def test_compile_error_fails(monkeypatch):
    monkeypatch.setattr(retest_rtl, "SOURCES", ["rtl/counter.sv", "rtl/no_such_tb.sv"])
    with pytest.raises(retest_rtl.RetestError, match="iverilog"):
        retest_rtl.build()


def test_time_out_and_bad_setting_fail(image):
    with pytest.raises(retest_rtl.RetestError, match="time-out after 2000"):
        retest_rtl.run(4.765e9, 4.7684e9, name="time_out", cycle_limit=2000, image=image)
    with pytest.raises(retest_rtl.RetestError, match="phase"):
        retest_rtl.run(4.765e9, 4.7684e9, phase=1.5, name="bad_phase", image=image)


@pytest.mark.parametrize("name", list(CASES))
def test_retest_on_counter(name, image):
    case = CASES[name]
    result = retest_rtl.run(case["low_hz"], case["low_hz"] + case["step_hz"], case["phase"],
                            case["jitter_ps"], case["seed"], name=name, image=image)
    print(f"\n{name}: {result.summary()}")

    # Every reading within one count, every mean within its guard
    for counts, expected, lock in zip((result.low_counts, result.high_counts), result.expected, result.near_lock):
        assert all(abs(count - expected) < tester.GUARD_COUNTS for count in counts)
        guard = tester.GUARD_COUNTS if lock else tester.RETEST_GUARD_COUNTS
        assert abs(sum(counts) / len(counts) - expected) < guard

    if name == "near_lock":
        assert result.near_lock == (True, False)
        assert result.limits[0] == pytest.approx(tester.STEP_MIN_HZ + 1.5 * tester.resolution(8))
    else:
        assert result.near_lock == (False, False)

    # A step still marginal after the retest fails the part
    if case["expect"] == "pass":
        assert result.verdict == "pass"
    else:
        assert result.verdict in ("fail", "marginal")
