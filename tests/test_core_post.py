import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from meas import core_post, waveform

ROOT = pathlib.Path(__file__).resolve().parents[1]

F_LOW = 4.7e9
F_HIGH = 6.3e9
SWING_LOW = 0.8
SWING_HIGH = 1.0
TAU = 4e-9
PULL = 25e6
I_LOW = 7.9e-3
I_HIGH = 6.4e-3
REPLICA = {"pair_ia": 8.0e-3, "pair_ib": 8.125e-3, "pair_ic": 8.01e-3}

NAMES = [
    "f_min_ghz", "f_max_ghz", "tuning_pct", "swing_code0_v", "swing_code255_v", "mode_pull_mhz",
    "t_start_ns", "t_on_ns", "t_bias_ns", "loop_settle_ns", "i_code0_ma", "i_code255_ma", "stress_v",
    "gm_ms", "gds_ms", "loss_ms", "startup_margin_x"]


def ramp(t, start, length):
    return np.clip((t - start) / length, 0.0, 1.0)


def run(first_code=0, swing_low=SWING_LOW, swing_high=SWING_HIGH, step=2e-12):
    """Waveforms of one run on the deck's timeline. The amplitude settles with TAU after the code
    step, and the frequency moves by PULL when test mode is enabled."""
    t = np.arange(0.0, core_post.T_STOP + 0.5e-9, step)
    after_step = t >= core_post.T_STEP
    if first_code < 128:
        f_first, f_last, a_first, a_last = F_LOW, F_HIGH, swing_low, swing_high
        i_first, i_last = I_LOW, I_HIGH
    else:
        f_first, f_last, a_first, a_last = F_HIGH, F_LOW, swing_high, swing_low
        i_first, i_last = I_HIGH, I_LOW

    # phase of the stepped frequency
    f = np.where(after_step, f_last, f_first) + PULL * (t >= core_post.T_TEST)
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))

    # start-up and loop settling
    amplitude = np.minimum(1e-3 * np.exp(1e9 * (t - core_post.T_RAMP)), a_first)
    settling = a_last + (a_first - a_last) * np.exp(-(t - core_post.T_STEP) / TAU)
    amplitude = np.where(after_step, settling, amplitude)
    differential = amplitude * np.sin(phase)

    vdd = 1.2 * ramp(t, 0.0, core_post.T_RAMP)
    centre_tap = 0.6 * ramp(t, core_post.T_RAMP - 0.2e-9, 0.5e-9)
    return {
        "time": t,
        "v(outp)": centre_tap + differential / 2,
        "v(outn)": centre_tap - differential / 2,
        "v(vdd)": vdd,
        "i(vsup)": -np.where(after_step, i_last, i_first),
        "v(xdut.ct)": centre_tap,
        "v(xdut.vg)": vdd / 4,
        "v(xdut.vb)": vdd / 2,
        "v(xdut.xcore.bp)": vdd / 4,
        "v(xdut.xcore.bn)": vdd / 4,
        "v(xdut.xgmb.rs)": 0.25 * ramp(t, core_post.T_RAMP, 2.5e-9),
    }


def write_wave(folder, data, t_end=None):
    keep = slice(None) if t_end is None else data["time"] < t_end
    names = [name.replace("vsup", "Vsup") for name in data]
    lines = [" " + " ".join(names)]
    rows = np.column_stack([values[keep] for values in data.values()])
    lines += [" " + " ".join(f"{x:.9e}" for x in row) for row in rows]
    (folder / "core_wave.txt").write_text("\n".join(lines) + "\n")


def post(folder, first_code=None):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_FIRST_CODE", None)
    if first_code is not None:
        env["SIGNOFF_FIRST_CODE"] = str(first_code)
    return subprocess.run([sys.executable, "-m", "meas.core_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


# figures of a known run, in both step directions

@pytest.mark.parametrize("first_code, final", [(0, SWING_HIGH), (255, SWING_LOW)])
def test_known_run(first_code, final):
    figures = core_post.measure(run(first_code), first_code, REPLICA)
    assert list(figures) == NAMES
    assert figures["f_min_ghz"] == pytest.approx(4.7, rel=1e-4)
    assert figures["f_max_ghz"] == pytest.approx(6.3, rel=1e-4)
    assert figures["tuning_pct"] == pytest.approx(200 * 1.6 / 11.0, rel=1e-3)
    assert figures["swing_code0_v"] == pytest.approx(SWING_LOW, rel=2e-3)
    assert figures["swing_code255_v"] == pytest.approx(SWING_HIGH, rel=2e-3)
    assert figures["mode_pull_mhz"] == pytest.approx(25, abs=0.5)
    assert figures["t_start_ns"] == pytest.approx(math.log(600), abs=0.15)
    assert figures["t_on_ns"] == pytest.approx(0.25, abs=0.01)
    assert figures["t_bias_ns"] == pytest.approx(2.25, abs=0.01)
    settle = TAU * math.log(abs(SWING_HIGH - SWING_LOW) / (0.05 * final))
    assert figures["loop_settle_ns"] == pytest.approx(settle * 1e9, abs=0.3)
    assert figures["i_code0_ma"] == pytest.approx(7.9, rel=1e-3)
    assert figures["i_code255_ma"] == pytest.approx(6.4, rel=1e-3)
    assert figures["stress_v"] == pytest.approx(1.1, abs=2e-3)

    # 125 uA more for 5 mV on the gate and 10 uA more for 5 mV on the drain
    assert figures["gm_ms"] == pytest.approx(25.0, rel=1e-6)
    assert figures["gds_ms"] == pytest.approx(2.0, rel=1e-6)
    # loss at 4.7 GHz: coil 3.963 mS, two 500 ohm feeds through 0.78 0.608 mS, bank 0.1 mS
    assert figures["loss_ms"] == pytest.approx(4.6713, rel=1e-4)
    assert figures["startup_margin_x"] == pytest.approx(2.4618, rel=1e-4)


def test_replica_figures_need_the_log():
    assert list(core_post.measure(run(), 0, {})) == NAMES[:13]


# device stress

@pytest.mark.parametrize("name, level", [("v(xdut.xcore.bn)", 1.6), ("v(xdut.vg)", -0.4)])
def test_stress_follows_the_peak(name, level):
    data = run()
    data[name][np.searchsorted(data["time"], 30e-9)] = level
    assert core_post.measure(data, 0, REPLICA)["stress_v"] == pytest.approx(1.6, abs=1e-9)


# failures

def test_dead_tank_fails():
    with pytest.raises(waveform.WaveformError, match="never reaches 0.6"):
        core_post.measure(run(swing_low=0.5, swing_high=0.5), 0, REPLICA)


def test_post_reads_the_files(tmp_path):
    write_wave(tmp_path, run(255, step=5e-12))
    (tmp_path / "run.log").write_text(
        "".join(f"{name} = {value:e}\n" for name, value in REPLICA.items()) + "first_code = 255\n")
    result = post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == NAMES
    assert float(printed["f_min_ghz"]) == pytest.approx(4.7, rel=1e-4)
    assert float(printed["f_max_ghz"]) == pytest.approx(6.3, rel=1e-4)


def test_missing_wave_fails(tmp_path):
    result = post(tmp_path, 0)
    assert result.returncode != 0
    assert "core_post:" in result.stderr and "core_wave.txt: cannot read" in result.stderr


def test_wave_cut_mid_line_fails(tmp_path):
    write_wave(tmp_path, run(step=5e-12), t_end=20e-9)
    path = tmp_path / "core_wave.txt"
    path.write_text(path.read_text()[:-9])
    result = post(tmp_path, 0)
    assert result.returncode != 0
    assert "core_post:" in result.stderr and "core_wave.txt:" in result.stderr


def test_run_stopped_early_fails(tmp_path):
    write_wave(tmp_path, run(step=5e-12), t_end=60e-9)
    result = post(tmp_path, 0)
    assert result.returncode != 0
    assert "core_post:" in result.stderr and "cut short" in result.stderr


def test_missing_column_fails(tmp_path):
    data = run(step=5e-12)
    del data["v(xdut.ct)"]
    write_wave(tmp_path, data, t_end=1e-9)
    result = post(tmp_path, 0)
    assert result.returncode != 0
    assert "core_post: core_wave.txt lacks v(xdut.ct)" in result.stderr
