import math

import numpy as np
import pytest

from meas import testmode_post, waveform

VDD = 1.2
TREF = 20e-9
F_TANK = 5.5e9


def synthetic(count=28, t_done=142.02e-9, t_divclk=10e-9, t_start=1e-9, i_vdd=5e-3, v_ibias=0.8):
    t = np.arange(0.0, t_done + 1.5e-9, 2e-12)
    phase = 2 * math.pi * F_TANK * t
    ref_phase = ((t - 2e-9) / TREF) % 1.0
    div_phase = ((t - t_divclk) * F_TANK / 16) % 1.0
    data = {
        "time": t,
        "v(outp)": 0.7 + 0.4 * np.sin(phase),
        "v(outn)": 0.7 - 0.4 * np.sin(phase),
        "v(refclk)": VDD * ((t >= 2e-9 - 1e-12) & (ref_phase < 0.5)),
        "v(divclk)": VDD * ((t >= t_divclk) & (div_phase < 0.5)),
        "v(start)": VDD * (t >= t_start),
        "v(done)": VDD * (t >= t_done),
        "v(vdd)": np.full_like(t, VDD),
        "v(ibias)": np.full_like(t, v_ibias),
        "i(vmeter)": np.full_like(t, i_vdd),
        "i(vmeter_ibias)": np.full_like(t, 50e-6),
    }
    for bit in range(14):
        data[f"v(c{bit})"] = VDD * ((t >= t_done) & bool((count >> bit) & 1))
    return data


SETTINGS = {"vdd": VDD, "tramp": 1e-9, "tstart": 1e-9, "tref": TREF, "window_cycles": 4}


def test_known_count():
    figures = testmode_post.measure(synthetic(count=28), SETTINGS)
    assert figures["count"] == 28
    assert "f_ghz" not in figures
    assert figures["window_ns"] == pytest.approx(80.0, abs=0.01)
    # 5.5 GHz x 80 ns / 16 = 27.5
    assert figures["count_err"] == pytest.approx(0.5, abs=0.01)
    assert figures["p_mw"] == pytest.approx(6.04, rel=1e-3)
    assert figures["t_open_ns"] == pytest.approx(41.0, abs=0.01)
    assert figures["t_done_ns"] == pytest.approx(141.02, abs=0.01)


def test_short_count_is_negative():
    figures = testmode_post.measure(synthetic(count=26), SETTINGS)
    assert figures["count_err"] == pytest.approx(-1.5, abs=0.01)


def test_late_divclk_fails():
    with pytest.raises(waveform.WaveformError):
        testmode_post.measure(synthetic(t_divclk=40e-9), SETTINGS)


def test_missing_done_fails():
    data = synthetic()
    data["v(done)"] = np.zeros_like(data["time"])
    with pytest.raises(waveform.WaveformError):
        testmode_post.measure(data, SETTINGS)



@pytest.mark.parametrize("t_done", [122.02e-9, 162.02e-9])
def test_window_out_of_sequence_fails(t_done):
    # DONE a REFCLK cycle early or late: the window would open on the second or fourth edge
    # after START
    with pytest.raises(waveform.WaveformError):
        testmode_post.measure(synthetic(t_done=t_done), SETTINGS)


def test_undefined_count_bit_fails():
    data = synthetic()
    data["v(c3)"] = np.full_like(data["time"], VDD / 2)
    with pytest.raises(waveform.WaveformError):
        testmode_post.measure(data, SETTINGS)


def write_run(folder, data, cut=False):
    names = list(data)
    rows = ["  ".join(names)]
    rows += ["  ".join(f"{data[name][i]:.9e}" for name in names) for i in range(len(data["time"]))]
    if cut:
        rows = rows[: len(rows) // 2] + [rows[len(rows) // 2][:30]]
    (folder / "testmode.dat").write_text("\n".join(rows) + "\n")
    (folder / "testmode_settings.txt").write_text(
        "vdd = 1.2\ntramp = 1e-09\ntstart = 1e-09\ntref = 2e-08\nwindow_cycles = 4\n")


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path, synthetic())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    testmode_post.main()
    out = capsys.readouterr().out
    assert "count = 28" in out
    assert "count_err = 0.5" in out


def test_truncated_run_fails(tmp_path, monkeypatch):
    write_run(tmp_path, synthetic(), cut=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        testmode_post.main()
    assert stop.value.code != 0


def test_missing_settings_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        testmode_post.main()
    assert stop.value.code != 0
