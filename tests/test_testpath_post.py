import numpy as np
import pytest

from meas import testpath_post, waveform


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
