import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import loop_margin, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]

T_STEP = 41e-9
T_STOP = 71e-9
CARRIER = 5.0e9
OMEGA = 2 * math.pi * 120e6
DELAY = 0.3e-9

NAMES = [
    "loop_error_mv", "loop_gate_v", "loop_step_mv", "loop_gate_step_mv", "loop_envelope_step_mv", "loop_drift_pct",
    "loop_overshoot_pct", "loop_envelope_overshoot_pct", "loop_peak_ns", "loop_zeta",
    "loop_pm_deg", "loop_fit_zeta", "loop_fit_delay_ns", "loop_fit_rms_pct", "loop_pm_fit_deg",
    "loop_crossover_mhz"]


def closed_loop(t, zeta):
    return loop_margin.second_order_step(t - T_STEP, zeta, OMEGA, DELAY) * (t >= T_STEP)


def run(zeta=0.45, error_step=-4e-3, drift=0.0, creep=0.0, step=5e-12, t_stop=T_STOP):
    """Waveforms on the deck's timeline. PK - PR answers the step as a second-order loop with
    this damping, the swing falls by 5 times as much, and PK carries a ripple at twice the
    carrier. drift is a slope of PK before the step, in V/s, and creep one after it."""
    t = np.arange(0.0, t_stop + 0.5e-9, step)
    response = closed_loop(t, zeta)
    before = np.clip(t - T_STEP, None, 0.0)
    after = np.clip(t - T_STEP, 0.0, None)
    error = -2e-3 + error_step * response + drift * before + creep * after
    amplitude = 0.8 + 5 * error_step * response
    ripple = 3e-3 * np.abs(np.sin(2 * math.pi * CARRIER * t))
    differential = amplitude * np.sin(2 * math.pi * CARRIER * t)
    return {
        "time": t,
        "v(outp)": 0.66 + differential / 2,
        "v(outn)": 0.66 - differential / 2,
        "v(xdut.vg)": 0.37 - 0.8 * error_step * response,
        "v(xdut.xloop.pk)": 0.40 + error + ripple,
        "v(xdut.xloop.pr)": np.full_like(t, 0.40),
    }


def overshoot_of(zeta):
    return math.exp(-math.pi * zeta / math.sqrt(1 - zeta * zeta))


def write_run(folder, data, t_end=None, log=True):
    keep = slice(None) if t_end is None else data["time"] < t_end
    rows = np.column_stack([values[keep] for values in data.values()])
    lines = [" " + " ".join(data)]
    lines += [" " + " ".join(f"{x:.9e}" for x in row) for row in rows]
    (folder / "loop_wave.txt").write_text("\n".join(lines) + "\n")
    if log:
        (folder / "run.log").write_text(f"code = 0\nt_step = {T_STEP:.6E}\ni_step = 2E-06\n")


def post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "meas.loop_margin"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# second-order relations

@pytest.mark.parametrize("zeta, margin", [(0.5, 51.83), (0.6, 59.19), (0.7, 65.16)])
def test_phase_margin_of_the_second_order_loop(zeta, margin):
    assert loop_margin.phase_margin(zeta) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("zeta", [0.2, 0.45, 0.9])
def test_phase_margin_at_the_crossover(zeta):
    # phase of T = wn^2 / (s (s + 2 zeta wn)) where its magnitude falls through 1
    omega = np.logspace(-2, 1, 300001)
    gain = 1 / (1j * omega * (1j * omega + 2 * zeta))
    crossing = np.argmin(np.abs(np.abs(gain) - 1))
    margin = 180 + math.degrees(np.angle(gain[crossing]))
    assert loop_margin.phase_margin(zeta) == pytest.approx(margin, abs=0.01)


@pytest.mark.parametrize("zeta", [0.3, 0.45, 0.6, 0.8])
def test_damping_from_overshoot(zeta):
    assert loop_margin.damping_from_overshoot(overshoot_of(zeta)) == pytest.approx(zeta, rel=1e-9)


def test_crossover_ratio_at_sixty_degrees():
    # |T| = 1 at this ratio for T = wn^2 / (s (s + 2 zeta wn))
    zeta = 0.6
    ratio = loop_margin.crossover_ratio(zeta)
    assert abs(1 / (1j * ratio * (1j * ratio + 2 * zeta))) == pytest.approx(1, rel=1e-12)


def test_step_of_the_model_settles_to_one():
    elapsed = np.linspace(0, 200e-9, 5)
    for zeta in (0.3, 1.0, 2.0):
        assert loop_margin.second_order_step(elapsed, zeta, OMEGA, 0.0)[-1] == pytest.approx(1)


# figures of known runs

@pytest.mark.parametrize("error_step", [-4e-3, 3e-3])
@pytest.mark.parametrize("zeta", [0.35, 0.45, 0.6])
def test_known_run(zeta, error_step):
    figures = loop_margin.measure(run(zeta, error_step), T_STEP)
    assert list(figures) == NAMES
    # the ripple's mean, 3 mV x 2 / pi, rides on PK
    assert figures["loop_error_mv"] == pytest.approx(-2 + 6 / math.pi, abs=0.01)
    assert figures["loop_gate_v"] == pytest.approx(0.37, abs=1e-6)
    assert figures["loop_step_mv"] == pytest.approx(1e3 * error_step, rel=1e-3)
    assert figures["loop_gate_step_mv"] == pytest.approx(-0.8e3 * error_step, rel=1e-3)
    assert figures["loop_envelope_step_mv"] == pytest.approx(5e3 * error_step, rel=2e-3)
    assert figures["loop_drift_pct"] == pytest.approx(0, abs=0.1)
    assert figures["loop_overshoot_pct"] == pytest.approx(100 * overshoot_of(zeta), abs=0.3)
    assert figures["loop_envelope_overshoot_pct"] == pytest.approx(
        100 * overshoot_of(zeta), abs=0.3)
    peak = DELAY + math.pi / (OMEGA * math.sqrt(1 - zeta * zeta))
    assert figures["loop_peak_ns"] == pytest.approx(1e9 * peak, abs=0.1)
    assert figures["loop_zeta"] == pytest.approx(zeta, abs=0.01)
    assert figures["loop_pm_deg"] == pytest.approx(loop_margin.phase_margin(zeta), abs=1)
    assert figures["loop_fit_zeta"] == pytest.approx(zeta, abs=0.01)
    assert figures["loop_fit_delay_ns"] == pytest.approx(1e9 * DELAY, abs=0.1)
    assert figures["loop_fit_rms_pct"] < 1
    assert figures["loop_pm_fit_deg"] == pytest.approx(loop_margin.phase_margin(zeta), abs=1)
    crossover = OMEGA * loop_margin.crossover_ratio(zeta) / (2 * math.pi)
    assert figures["loop_crossover_mhz"] == pytest.approx(crossover / 1e6, rel=0.02)


def test_overdamped_run():
    figures = loop_margin.measure(run(zeta=1.3), T_STEP)
    assert figures["loop_overshoot_pct"] < 0.1
    assert figures["loop_pm_deg"] > 72
    assert figures["loop_fit_zeta"] == pytest.approx(1.3, rel=0.03)


def test_drift_before_the_step_is_printed():
    # 0.01 mV/ns over the 30 ns after the step is 7.5 % of a 4 mV step
    figures = loop_margin.measure(run(drift=1e4), T_STEP)
    assert figures["loop_drift_pct"] == pytest.approx(7.5, rel=0.02)


# failures

def test_creeping_response_fails():
    with pytest.raises(waveform.WaveformError, match="PK - PR not settled"):
        loop_margin.measure(run(creep=-1e4), T_STEP)


def test_step_that_moves_nothing_fails():
    with pytest.raises(waveform.WaveformError, match="did not move PK - PR"):
        loop_margin.measure(run(error_step=0.0), T_STEP)


def test_post_reads_the_files(tmp_path):
    write_run(tmp_path, run(step=10e-12))
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == NAMES
    assert float(printed["loop_zeta"]) == pytest.approx(0.45, abs=0.01)


def test_missing_wave_fails(tmp_path):
    (tmp_path / "run.log").write_text(f"t_step = {T_STEP:.6E}\ni_step = 2E-06\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "loop_margin:" in result.stderr and "loop_wave.txt: cannot read" in result.stderr


def test_missing_step_time_fails(tmp_path):
    write_run(tmp_path, run(step=10e-12), log=False)
    (tmp_path / "run.log").write_text("i_step = 2E-06\n")
    result = post(tmp_path)
    assert result.returncode != 0
    assert "no 't_step = ...' line" in result.stderr


def test_run_stopped_early_fails(tmp_path):
    write_run(tmp_path, run(step=10e-12), t_end=T_STEP + 5e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "loop_margin: the run ends" in result.stderr


def test_missing_column_fails(tmp_path):
    data = run(step=10e-12)
    del data["v(xdut.xloop.pr)"]
    write_run(tmp_path, data, t_end=2e-9)
    result = post(tmp_path)
    assert result.returncode != 0
    assert "loop_margin: loop_wave.txt lacks v(xdut.xloop.pr)" in result.stderr
