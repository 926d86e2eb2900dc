"""Marginal-step retest on the counter RTL: rtl/retest_tb.sv in Icarus around a behavioural DIVCLK."""

import argparse
import dataclasses
import pathlib
import re
import subprocess
import sys

from meas import tester

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/counter.sv", "rtl/retest_tb.sv"]
BUILD = ROOT / "build" / "retest"
WSEL = 8
CODES = ("low", "high")

READING = re.compile(r"reading code=(low|high) index=(\d+) wait=(\d+) start=(\d+) count=(\d+)")
END = re.compile(r"cycles=(\d+)")


class RetestError(RuntimeError):
    pass


@dataclasses.dataclass
class Retest:
    low_hz: float
    high_hz: float
    low_counts: list
    high_counts: list
    step: float
    verdict: str
    cycles: int

    @property
    def means(self):
        return (sum(self.low_counts) / len(self.low_counts), sum(self.high_counts) / len(self.high_counts))

    @property
    def expected(self):
        """f x window / 16 at both codes."""
        return (tester.expected_count(self.low_hz, WSEL), tester.expected_count(self.high_hz, WSEL))

    @property
    def near_lock(self):
        res = tester.resolution(WSEL)
        return tuple(tester.near_lock(mean * res) for mean in self.means)

    @property
    def limits(self):
        """Step limits that retest_step applied, with the full guard at a code near lock."""
        guard = sum(tester.GUARD_COUNTS if lock else tester.RETEST_GUARD_COUNTS for lock in self.near_lock)
        guard *= tester.resolution(WSEL)
        return tester.STEP_MIN_HZ + guard, tester.STEP_MAX_HZ - guard

    def summary(self):
        res = tester.resolution(WSEL)
        low_mean, high_mean = self.means
        low_expected, high_expected = self.expected
        step_min, step_max = self.limits
        lock = " (near lock)" if any(self.near_lock) else ""
        return (f"{self.low_hz / 1e9:.6f} GHz +{(self.high_hz - self.low_hz) / 1e6:.2f} MHz: "
                f"means {low_mean:.4f} ({low_mean - low_expected:+.4f}) and {high_mean:.4f} "
                f"({high_mean - high_expected:+.4f}), step {self.step / 1e6:.4f} MHz "
                f"({(high_mean - low_mean):.4f} counts of {res / 1e6:g} MHz), "
                f"limits {step_min / 1e6:.4f} to {step_max / 1e6:.4f} MHz{lock}, {self.verdict}, "
                f"{self.cycles} REFCLK cycles")


def parse(log, waits):
    """Counts of both codes from the testbench log. Every line must be a reading, in order and with
    the wait it was given, except the last, which gives the REFCLK cycles of the run. Within a
    code each START must come tester.RETEST_READING_CYCLES plus its wait after the one before."""
    lines = log.splitlines()
    if not lines:
        raise RetestError("testbench log is empty")
    *body, last = lines
    expected = [(code, index) for code in CODES for index in range(len(waits))]
    counts = {code: [] for code in CODES}
    for number, line in enumerate(body, start=1):
        match = READING.fullmatch(line)
        if not match:
            raise RetestError(f"testbench log line {number}: cannot parse {line[:60]!r}")
        if number > len(expected):
            raise RetestError(f"testbench log has more than {len(expected)} readings")
        code, index, wait, start, count = match[1], int(match[2]), int(match[3]), int(match[4]), int(match[5])
        if (code, index) != expected[number - 1]:
            raise RetestError(f"testbench log line {number}: reading {code} {index} out of order")
        if wait != waits[index]:
            raise RetestError(f"testbench log line {number}: wait {wait}, expected {waits[index]}")
        if index > 0 and start - previous_start != wait + tester.RETEST_READING_CYCLES:
            raise RetestError(f"testbench log line {number}: START {start - previous_start} cycles after the "
                              f"one before, expected {wait + tester.RETEST_READING_CYCLES}")
        previous_start = start
        counts[code].append(count)
    end = END.fullmatch(last)
    if not end:
        raise RetestError(f"testbench log ends with {last[:60]!r}, not the cycle count")
    if len(body) != len(expected):
        raise RetestError(f"testbench log has {len(body)} readings, expected {len(expected)}")
    return counts["low"], counts["high"], int(end[1])


def build():
    BUILD.mkdir(parents=True, exist_ok=True)
    image = BUILD / "retest_tb.vvp"
    compile_run = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *SOURCES],
                                 cwd=ROOT, capture_output=True, text=True)
    if compile_run.returncode != 0:
        raise RetestError("iverilog failed:\n" + compile_run.stdout + compile_run.stderr)
    return image


def run(low_hz, high_hz, phase=0.0, jitter_ps=0.0, seed=1, name="retest", cycle_limit=None,
        image=None):
    """Retest of one step on the RTL. The testbench stops itself after cycle_limit REFCLK cycles
    (its own default when None)."""
    waits = tester.retest_waits()
    image = image or build()
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "waits.txt").write_text("".join(f"{wait}\n" for wait in waits))

    command = ["vvp", "-n", str(image), f"+low_hz={low_hz:.3f}", f"+high_hz={high_hz:.3f}",
               f"+phase={phase:.6f}", f"+jitter_ps={jitter_ps:.6f}", f"+seed={seed}",
               f"+wsel={WSEL}", f"+readings={len(waits)}", "+waits=waits.txt"]
    if cycle_limit is not None:
        command.append(f"+cycle_limit={cycle_limit}")
    sim = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "retest_tb.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0 or sim.stderr:
        tail = "\n".join((sim.stdout + sim.stderr).splitlines()[-5:])
        raise RetestError(f"vvp failed in {folder} (exit {sim.returncode}):\n{tail}")

    low_counts, high_counts, cycles = parse(sim.stdout, waits)
    step, verdict = tester.retest_step(low_counts, high_counts, WSEL)
    return Retest(low_hz, high_hz, low_counts, high_counts, step, verdict, cycles)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Retest one step on the counter RTL in Icarus.")
    parser.add_argument("--low", type=float, required=True, help="lower code's tank frequency, Hz")
    parser.add_argument("--step", type=float, required=True, help="Hz")
    parser.add_argument("--phase", type=float, default=0.0, help="DIVCLK's first edge after TEST_EN, in periods")
    parser.add_argument("--jitter-ps", type=float, default=0.0, help="rms spread of each DIVCLK period")
    parser.add_argument("--seed", type=int, default=1)
    args = parser.parse_args(argv)

    try:
        result = run(args.low, args.low + args.step, args.phase, args.jitter_ps, args.seed)
    except (RetestError, tester.TesterError) as error:
        sys.exit(f"retest_rtl: {error}")
    print(result.summary())
    print("low counts " + " ".join(str(count) for count in result.low_counts))
    print("high counts " + " ".join(str(count) for count in result.high_counts))
    return 0 if result.verdict == "pass" else 1


if __name__ == "__main__":
    sys.exit(main())
