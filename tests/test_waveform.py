import numpy as np
import pytest

from meas import waveform


def sine(frequency, amplitude=0.4, duration=20e-9, step=2e-12, offset=0.0, phase=0.3):
    t = np.arange(0.0, duration, step)
    return t, offset + amplitude * np.sin(2 * np.pi * frequency * t + phase)


def write(path, columns, names):
    lines = [" ".join(names)]
    lines += [" ".join(f"{x:.12e}" for x in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")


# frequency

@pytest.mark.parametrize("f", [4.7e9, 5.5e9, 6.4e9])
def test_frequency_of_a_known_sine(f):
    t, v = sine(f, offset=0.7)
    measured = waveform.frequency(t, v, 2e-9, 18e-9)
    assert abs(measured / f - 1) < 1e-4


def test_frequency_tells_apart_a_factor_of_two():
    t, v = sine(2.75e9)
    assert abs(waveform.frequency(t, v, 1e-9, 19e-9) / 5.5e9 - 0.5) < 1e-4


def test_frequency_needs_enough_cycles():
    t, v = sine(5e9, duration=3e-9)
    with pytest.raises(waveform.WaveformError, match="cycles"):
        waveform.frequency(t, v, 0.0, 2.9e-9)


def test_frequency_window_beyond_the_waveform_fails():
    t, v = sine(5e9, duration=10e-9)
    with pytest.raises(waveform.WaveformError, match="outside"):
        waveform.frequency(t, v, 2e-9, 15e-9)


# envelope, start-up and settling

def growing(rate=1e9, f=5e9, a0=1e-3, a_max=0.8):
    t = np.arange(0.0, 40e-9, 2e-12)
    a = np.minimum(a0 * np.exp(rate * t), a_max)
    return t, a * np.sin(2 * np.pi * f * t), a


def test_first_reach_of_an_exponential_start():
    t, v, a = growing()
    tp, ap = waveform.envelope(t, v)
    expected = np.log(0.6 / 1e-3) / 1e9
    assert abs(waveform.first_reach(tp, ap, 0.6) - expected) < 0.15e-9


def test_first_reach_counts_from_its_start_time():
    t, v, a = growing()
    tp, ap = waveform.envelope(t, v)
    assert waveform.first_reach(tp, ap, 0.6, t_from=30e-9) >= 30e-9


def test_first_reach_of_a_dead_tank_fails():
    t, v = sine(5e9, amplitude=0.1)
    tp, ap = waveform.envelope(t, v)
    with pytest.raises(waveform.WaveformError, match="never reaches"):
        waveform.first_reach(tp, ap, 0.6)


def decaying_step(t_step=10e-9, tau=4e-9, jump=0.36, duration=80e-9):
    t = np.arange(0.0, duration, 2e-12)
    a = 0.8 * (1 + jump * np.exp(-(t - t_step) / tau) * (t >= t_step))
    return t, a * np.sin(2 * np.pi * 5e9 * t)


def test_settle_time_of_a_known_decay():
    t, v = decaying_step()
    tp, ap = waveform.envelope(t, v)
    expected = 4e-9 * np.log(0.36 / 0.05)
    assert abs(waveform.settle_time(tp, ap, 10e-9, 80e-9) - expected) < 0.3e-9


def test_settle_time_of_an_undershoot_is_the_same():
    t, v = decaying_step(jump=-0.36)
    tp, ap = waveform.envelope(t, v)
    expected = 4e-9 * np.log(0.36 / 0.05)
    assert abs(waveform.settle_time(tp, ap, 10e-9, 80e-9) - expected) < 0.3e-9


def test_an_envelope_still_moving_prints_the_whole_time():
    t, v = decaying_step(tau=60e-9)
    tp, ap = waveform.envelope(t, v)
    assert waveform.settle_time(tp, ap, 10e-9, 80e-9) == pytest.approx(70e-9)


# mean and crossing

def test_mean_of_a_ramp():
    t = np.linspace(0, 10e-9, 1001)
    assert waveform.mean(t, 2 * t / 10e-9, 0, 10e-9) == pytest.approx(1.0)


def test_crossing_tells_edges_apart():
    t = np.linspace(0, 10e-9, 10001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    assert waveform.crossing(t, v, 0.6, rising=True) == pytest.approx(2e-9, abs=2e-12)
    assert waveform.crossing(t, v, 0.6, rising=False) == pytest.approx(6e-9, abs=2e-12)


# files

def test_read_wrdata_round_trip(tmp_path):
    t, v = sine(5e9)
    path = tmp_path / "wave.txt"
    write(path, [t, v, -v], ["time", "v(outp)", "v(outn)"])
    data = waveform.read_wrdata(path)
    assert set(data) == {"time", "v(outp)", "v(outn)"}
    assert np.allclose(data["v(outn)"], -v)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(waveform.WaveformError, match="cannot read"):
        waveform.read_wrdata(tmp_path / "absent.txt")


def test_read_wrdata_empty_file_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(waveform.WaveformError, match="empty"):
        waveform.read_wrdata(path)


def test_read_wrdata_truncated_line_fails(tmp_path):
    t, v = sine(5e9)
    path = tmp_path / "cut.txt"
    write(path, [t, v], ["time", "v(outp)"])
    text = path.read_text()
    path.write_text(text[: len(text) // 2 - 7])
    with pytest.raises(waveform.WaveformError, match="cut-off|columns|not a number"):
        waveform.read_wrdata(path)


def test_read_wrdata_garbled_number_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(outp)\n0 0.1\n1e-12 0.x2\n")
    with pytest.raises(waveform.WaveformError, match="not a number"):
        waveform.read_wrdata(path)


def test_read_wrdata_without_header_fails(tmp_path):
    path = tmp_path / "bare.txt"
    path.write_text("0 0.1\n1e-12 0.2\n")
    with pytest.raises(waveform.WaveformError, match="header"):
        waveform.read_wrdata(path)
