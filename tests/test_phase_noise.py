import math

import numpy as np
import pytest

from meas import model, spice_run, waveform
from test_model import noise_file


def test_fm_term_of_a_known_source():
    # 1 MHz/V on 100 nV/rtHz at 1 MHz: 10 log10(1e12 x 1e-14 / 2e12) = -143.01 dBc/Hz
    assert model.fm_term(1e6, 1e-14, 1e6) == pytest.approx(-143.0103, abs=1e-3)
    # the sign of K does not matter, twice K is 6 dB, twice the offset is -6 dB
    assert model.fm_term(-1e6, 1e-14, 1e6) == pytest.approx(-143.0103, abs=1e-3)
    assert model.fm_term(2e6, 1e-14, 1e6) == pytest.approx(-136.9897, abs=1e-3)
    assert model.fm_term(1e6, 1e-14, 2e6) == pytest.approx(-149.0309, abs=1e-3)
    # twice the density is 3 dB
    assert model.fm_term(1e6, 2e-14, 1e6) == pytest.approx(-140.0000, abs=1e-3)
    levels = model.fm_term(1e6, np.array([1e-14, 1e-14]), np.array([1e5, 1e7]))
    assert levels == pytest.approx([-123.0103, -163.0103], abs=1e-3)


def test_fm_term_refuses_a_garbled_input():
    with pytest.raises(model.ModelError):
        model.fm_term(1e6, -1e-14, 1e6)
    with pytest.raises(model.ModelError):
        model.fm_term(float("nan"), 1e-14, 1e6)
    with pytest.raises(model.ModelError):
        model.fm_term(1e6, 1e-14, 0.0)
    with pytest.raises(model.ModelError):
        model.fm_term(0.0, 1e-14, 1e6)


def test_power_sum():
    assert model.power_sum([-120.0, -120.0]) == pytest.approx(-116.9897, abs=1e-3)
    assert model.power_sum([-110.0, -120.0]) == pytest.approx(-109.5861, abs=1e-3)
    assert model.power_sum([-120.0, -110.0]) == pytest.approx(-109.5861, abs=1e-3)
    assert model.power_sum([-115.0]) == pytest.approx(-115.0)
    with pytest.raises(model.ModelError):
        model.power_sum([])
    with pytest.raises(model.ModelError):
        model.power_sum([-110.0, float("nan")])


def test_pushing_from_a_difference():
    # 5.500 GHz at 0.15 V and 5.498 GHz at 0.20 V: -40 MHz/V
    assert model.pushing(5.500e9, 5.498e9, 0.15, 0.20) == pytest.approx(-40e6, rel=1e-9)
    # the same readings in the other order
    assert model.pushing(5.498e9, 5.500e9, 0.20, 0.15) == pytest.approx(-40e6, rel=1e-9)
    # frequencies swapped alone turn the sign
    assert model.pushing(5.498e9, 5.500e9, 0.15, 0.20) == pytest.approx(40e6, rel=1e-9)
    with pytest.raises(model.ModelError):
        model.pushing(5.5e9, 5.498e9, 0.2, 0.2)
    with pytest.raises(model.ModelError):
        model.pushing(5.5e9, float("nan"), 0.15, 0.2)


def test_density_for_level_gives_the_level_back():
    density = model.density_for_level(-50e6, 1e6, -122.0)
    # 2 (1e6)^2 10^-12.2 / (50e6)^2 = 5.048e-16 V^2/Hz, 22.5 nV/rtHz
    assert density == pytest.approx(5.0475e-16, rel=1e-4)
    assert model.fm_term(-50e6, density, 1e6) == pytest.approx(-122.0, abs=1e-9)
    with pytest.raises(model.ModelError):
        model.density_for_level(0.0, 1e6, -122.0)


def test_target_label():
    assert model.target_label(5.5e9) == "5g5"
    assert model.target_label(5.15e9) == "5g15"
    assert model.target_label(5.85e9) == "5g85"


def factors(**changes):
    values = {"vb": -70e6, "vg": 150e6, "swing": -20e6, "current": 2e9, "vdd": -100e6,
              "dpk_dswing": 0.37, "dpkpr_dswing": 0.31, "dswing_dvg": 8.0, "dswing_dvdd": -7.0}
    values.update(changes)
    return values


def noise(**changes):
    values = {"vb": np.full(3, 36e-9 ** 2), "loop": np.full(3, 120e-9 ** 2),
              "top": np.full(3, 200e-12 ** 2), "vb_gain": 0.6}
    values.update(changes)
    return values


def test_terms_and_their_sum():
    leeson = {1e5: -97.0, 1e6: -117.0, 1e7: -137.0}
    terms, total, supply = model.phase_noise_terms(leeson, factors(), noise())
    assert terms["pair"] == pytest.approx([-97.0, -117.0, -137.0])
    # VB: (70e6)^2 (36e-9)^2 / (2 (1e6)^2) = 3.175e-12, -114.98 dBc/Hz
    assert terms["vb"][1] == pytest.approx(10 * math.log10(70e6 ** 2 * 36e-9 ** 2 / 2e12), abs=1e-9)
    assert terms["vb"][1] == pytest.approx(-114.98, abs=0.01)
    # the loop's density is referred to the swing by dPK/dA squared
    swing_density = 120e-9 ** 2 / 0.37 ** 2
    assert terms["loop"][1] == pytest.approx(10 * math.log10(20e6 ** 2 * swing_density / 2e12),
                                             abs=1e-9)
    assert terms["top_bound"][2] == pytest.approx(
        10 * math.log10(2e9 ** 2 * 200e-12 ** 2 / 2e14), abs=1e-9)
    for index in range(3):
        assert total[index] == pytest.approx(
            model.power_sum([terms[name][index] for name in terms]), abs=1e-12)
    assert total[1] > max(terms[name][1] for name in terms)
    # the loop holds the swing: VG takes back -7 / 8 of a volt of VDD, VB follows at 0.6
    closed = -100e6 - 150e6 * (-7.0 / 8.0) + (-70e6) * 0.6
    assert supply["k_closed"] == pytest.approx(closed, rel=1e-12)
    assert supply["k_open"] == pytest.approx(-100e6 - 42e6, rel=1e-12)
    assert model.fm_term(closed, supply["density_closed"][1], 1e6) == pytest.approx(-122.0)


def test_terms_refuse_a_detector_that_does_not_follow_the_swing():
    leeson = {1e5: -97.0, 1e6: -117.0, 1e7: -137.0}
    with pytest.raises(model.ModelError):
        model.phase_noise_terms(leeson, factors(dpk_dswing=-0.37), noise())
    with pytest.raises(model.ModelError):
        model.phase_noise_terms(leeson, factors(), noise(vb=np.array([1e-15, -1e-15, 1e-15])))


def test_noise_levels(tmp_path):
    path = noise_file(tmp_path / "vb.txt", model.OFFSETS, [1e-7, 3.6e-8, 1.8e-8])
    assert model.noise_levels(path) == pytest.approx([1e-14, 1.296e-15, 3.24e-16])
    wrong = noise_file(tmp_path / "wrong.txt", [1e5, 1e6, 1e8], [1e-7, 3.6e-8, 1.8e-8])
    with pytest.raises(model.ModelError):
        model.noise_levels(wrong)
    short = noise_file(tmp_path / "short.txt", [1e5, 1e6], [1e-7, 3.6e-8])
    with pytest.raises(model.ModelError):
        model.noise_levels(short)
    with pytest.raises(spice_run.SpiceError):
        model.noise_levels(tmp_path / "missing.txt")


def held_table(conditions, frequencies, swings, stop=None):
    windows = model.held_timing(len(conditions))
    start = windows[0][0] - 1.1e-9
    stop = windows[-1][1] if stop is None else stop
    t = np.arange(start, stop, 1e-12)
    frequency = np.full(len(t), frequencies[0])
    swing = np.full(len(t), swings[0])
    for (_, end), f, a in zip(windows, frequencies[1:], swings[1:]):
        frequency[t > end] = f
        swing[t > end] = a
    phase = 2 * math.pi * np.cumsum(frequency) * 1e-12
    vd = swing * np.sin(phase)
    return {"time": t, "v(p)": 0.64 + vd / 2, "v(n)": 0.64 - vd / 2,
            "i(vtop)": 5e-3 * swing, "v(xloop.pk)": 0.1 + 0.37 * swing,
            "v(xloop.pr)": np.full(len(t), 0.3)}


def test_window_figures_of_known_steps():
    conditions = ("base", "vg_low", "vg_high")
    table = held_table(conditions, [5.50e9, 5.51e9, 5.49e9], [0.84, 0.80, 0.88])
    figures = model.window_figures(table, model.held_timing(3), "synthetic")
    assert [item["f"] for item in figures] == pytest.approx([5.50e9, 5.51e9, 5.49e9], rel=2e-5)
    assert [item["swing"] for item in figures] == pytest.approx([0.84, 0.80, 0.88], rel=2e-3)
    assert [item["drift_pct_ns"] for item in figures] == pytest.approx([0, 0, 0], abs=0.05)
    low, high = figures[1], figures[2]
    # -20 MHz over +0.08 V of swing, and PK at 0.37 a volt of swing
    assert model.pushing(low["f"], high["f"], low["swing"], high["swing"]) == pytest.approx(
        -250e6, rel=0.01)
    assert model.pushing(low["pk"], high["pk"], low["swing"], high["swing"]) == pytest.approx(
        0.37, rel=1e-3)


def test_window_figures_of_a_truncated_run():
    conditions = ("base", "vg_low")
    windows = model.held_timing(2)
    table = held_table(conditions, [5.5e9, 5.51e9], [0.84, 0.8], stop=windows[1][0] + 0.2e-9)
    with pytest.raises(waveform.WaveformError):
        model.window_figures(table, windows, "truncated")


def test_held_deck_steps_each_source_after_its_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    levels = {line: 0.0 for line in spice_run.LINES}
    point = {"vg": 0.4, "ct": 0.64}
    deck = model.held_deck(levels, point, 0.176, model.HELD_CONDITIONS, 0.01, "held.txt")
    assert "Xvb " not in deck and "Vvb vb 0 0.176" in deck
    vg = [line for line in deck.splitlines() if line.startswith("Vvg ")][0]
    values = [float(value) for value in vg.split("(")[1].rstrip(")").split()[1::2]]
    # base, low, high, base, then held through the supply steps
    assert values[0] == pytest.approx(0.4)
    assert sorted(set(round(value, 6) for value in values)) == [0.39, 0.4, 0.41]
    assert values[2] == pytest.approx(0.39) and values[4] == pytest.approx(0.41)
    vdd = [line for line in deck.splitlines() if line.startswith("Vdd ")][0]
    supply = [float(value) for value in vdd.split("(")[1].rstrip(")").split()[1::2]]
    assert min(supply) == pytest.approx(1.175) and max(supply) == pytest.approx(1.225)
    noise_deck = model.held_noise_deck(levels, point)
    lines = noise_deck.splitlines()
    assert lines.index(".option sparse") > lines.index(".include header.spice")
    assert "noise v(vb) vdd" in noise_deck and "noise v(xloop.pk,xloop.pr) vdd" in noise_deck
