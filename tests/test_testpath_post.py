import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import testpath_post, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run(ratio, f_in=5.5e9, stop_at=None, duration=120e-9, step=2e-12):
    t = np.arange(0.0, duration, step)
    differential = 0.5 * np.sin(2 * np.pi * f_in * t)
    phase = (f_in / ratio * (t - 3e-9)) % 1.0
    divclk = np.where((t > 3e-9) & (phase < 0.5), 1.2, 0.0)
    if stop_at is not None:
        divclk[t > stop_at] = 0.0
    return testpath_post.division(t, differential, divclk, 1.2, 2e-9, 15e-9, duration - 1e-9)


def test_ratio_of_sixteen():
    figures = run(16)
    assert abs(figures["ratio"] - 16) < 0.01
    assert abs(figures["fin_ghz"] - 5.5) < 1e-3
    assert abs(figures["vin_se_mv"] - 250) < 1


def test_ratio_of_eight_is_told_apart():
    assert abs(run(8)["ratio"] - 8) < 0.01


def test_stopped_divider_reads_zero():
    figures = run(16, stop_at=20e-9)
    assert figures["ratio"] == 0.0


def test_start_time_from_test_enable():
    assert abs(run(16)["t_divclk_ns"] - 1.0) < 0.01


def test_truncated_file_fails(tmp_path):
    path = tmp_path / "testpath.dat"
    path.write_text(" time v(p)\n 1.000000000e-12 7.000000000e-01\n 2.0000")
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(path)


# Chirped input, as in the sweep bench: 4.3 GHz until 15 ns, a ramp to 7.1 GHz over 200 ns
F_LOW = 4.3e9
F_HIGH = 7.1e9
T_SWEEP = 15e-9
SWEEP_TIME = 200e-9
RATE = (F_HIGH - F_LOW) / SWEEP_TIME
T_FROM = T_SWEEP + (4.4e9 - F_LOW) / RATE
T_TO = T_SWEEP + (7.0e9 - F_LOW) / RATE
LATENCY = 0.9e-9


def chirp_phase(t):
    late = np.clip(t - T_SWEEP, 0.0, SWEEP_TIME)
    return F_LOW * t + 0.5 * RATE * late**2 + RATE * SWEEP_TIME * np.clip(t - T_SWEEP - SWEEP_TIME, 0.0, None)


def chirp(ratio=16, moved=(), stop_at=None, duration=T_SWEEP + SWEEP_TIME + 4e-9, step=2e-12):
    """Waveforms of a sweep run. `moved` lists (DIVCLK period, input cycles) pairs: that
    period's closing edge comes so many input cycles late, and the next period is shorter."""
    t = np.arange(0.0, duration, step)
    cycles = chirp_phase(t)
    differential = 0.5 * np.sin(2 * np.pi * cycles)

    # DIVCLK follows the input's cycle count, LATENCY later
    counted = np.interp(t - LATENCY, t, cycles) - chirp_phase(np.array([3e-9 - LATENCY]))[0]
    for period, shift in moved:
        window = (counted >= period * ratio) & (counted < period * ratio + shift)
        counted = np.where(window, period * ratio - 0.25 * ratio, counted)
    divclk = np.where((t > 3e-9) & ((counted % ratio) < ratio / 2), 1.2, 0.0)
    if stop_at is not None:
        divclk[t > stop_at] = 0.0
    return t, differential, divclk


def judge(t, differential, divclk):
    return testpath_post.sweep(t, differential, divclk, 1.2, 2e-9, T_FROM, T_TO, 4.4e9, 7.0e9)


def test_sweep_of_sixteen():
    figures = judge(*chirp())
    # the chirp under a fixed latency reads a few hundredths of a cycle long
    assert figures["sweep_dev_cycles"] < 0.1
    assert figures["sweep_wrong_periods"] == 0
    assert abs(figures["sweep_fin_start_ghz"] - 4.4) < 0.01
    assert abs(figures["sweep_fin_stop_ghz"] - 7.0) < 0.01
    assert abs(figures["sweep_vin_se_mv"] - 250) < 1

    # about 1060 input cycles from 4.4 to 7.0 GHz, so about 66 periods of 16
    assert 64 <= figures["sweep_periods"] <= 67


def test_sweep_of_eight_and_thirty_two():
    eight = judge(*chirp(ratio=8))
    assert abs(eight["sweep_dev_cycles"] - 8) < 0.15
    assert eight["sweep_wrong_periods"] > 100
    thirty_two = judge(*chirp(ratio=32))
    assert abs(thirty_two["sweep_dev_cycles"] - 16) < 0.15
    assert 30 <= thirty_two["sweep_wrong_periods"] <= 40


def test_one_edge_a_cycle_late():
    figures = judge(*chirp(moved=[(30, 1)]))
    assert abs(figures["sweep_dev_cycles"] - 1) < 0.15
    assert figures["sweep_wrong_periods"] == 2


@pytest.mark.parametrize("moved", [[(20, 3), (50, 1)], [(20, 1), (50, 3)]])
def test_worst_in_either_order(moved):
    figures = judge(*chirp(moved=moved))
    assert abs(figures["sweep_dev_cycles"] - 3) < 0.15
    assert figures["sweep_wrong_periods"] == 4


def test_divider_that_stops_mid_sweep():
    t, differential, divclk = chirp(stop_at=120e-9)
    figures = judge(t, differential, divclk)
    assert figures["sweep_dev_cycles"] > 400
    assert figures["sweep_wrong_periods"] == 1


def test_divider_that_never_starts():
    t, differential, divclk = chirp()
    figures = judge(t, differential, np.zeros_like(divclk))
    assert figures["sweep_dev_cycles"] > 1000


def test_truncated_sweep_fails():
    t, differential, divclk = chirp()
    keep = t < T_TO - 5e-9
    with pytest.raises(waveform.WaveformError):
        judge(t[keep], differential[keep], divclk[keep])


def test_input_off_its_range_fails():
    t, differential, divclk = chirp()
    with pytest.raises(waveform.WaveformError):
        testpath_post.sweep(t, differential, divclk, 1.2, 2e-9, T_FROM, T_TO, 4.4e9, 6.8e9)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError):
        waveform.read_wrdata(tmp_path / "testpath_sweep.dat")


def test_sweep_post_fails_on_a_cut_file(tmp_path):
    (tmp_path / "testpath_sweep.dat").write_text(
        " time v(p) v(n) v(divclk)\n 1.000000000e-12 7.000000000e-01 7.000000000e-01 0.0000")
    (tmp_path / "sweep.txt").write_text(
        "t_enable = 3E-09\nt_from = 2.21429E-08\nt_to = 2.07857E-07\nf_first = 4.4E+09\n"
        "f_last = 7E+09\n")
    result = subprocess.run(
        [sys.executable, "-m", "meas.testpath_post", "--sweep"], cwd=ROOT, capture_output=True,
        env=os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2"})
    assert result.returncode != 0
