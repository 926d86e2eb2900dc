import math

import numpy as np
import pytest

from meas import model, spice_run, waveform

L_DIFF = 1.0e-9
R_DIFF = 3.456


def test_coil_loss_is_the_coil_admittance_at_resonance():
    c_diff = 1.1e-12
    w = math.sqrt(1 / (L_DIFF * c_diff) - (R_DIFF / L_DIFF) ** 2)
    admittance = 1 / (R_DIFF + 1j * w * L_DIFF)
    # the coil's susceptance cancels the capacitor's and its conductance is R C / L
    assert -admittance.imag == pytest.approx(w * c_diff, rel=1e-12)
    assert model.coil_loss(L_DIFF, R_DIFF, c_diff) == pytest.approx(admittance.real, rel=1e-12)
    assert model.coil_loss(L_DIFF, R_DIFF, c_diff) == pytest.approx(3.8016e-3, rel=1e-6)


def test_amplitude_of_a_known_tank():
    # (3/4) g3 A^2 = g1 - G: 15 mA/V^3 against 5.2 mS of net gain gives 0.68 V
    assert model.vdp_amplitude(4.8e-3, 10e-3, 15e-3) == pytest.approx(0.67987, rel=1e-4)
    # twice the compression is a factor sqrt(2) in the amplitude, twice the gain is not
    assert model.vdp_amplitude(4.8e-3, 10e-3, 30e-3) == pytest.approx(0.67987 / math.sqrt(2),
                                                                      rel=1e-4)
    assert model.vdp_amplitude(4.8e-3, 15.2e-3, 15e-3) == pytest.approx(0.67987 * math.sqrt(2),
                                                                        rel=1e-4)


def test_amplitude_needs_gain():
    with pytest.raises(model.ModelError):
        model.vdp_amplitude(5e-3, 4e-3, 15e-3)
    with pytest.raises(model.ModelError):
        model.vdp_amplitude(4e-3, 5e-3, -15e-3)


def test_frequency_of_a_known_tank():
    # no loss and no net gain: the plain LC, 1 nH across 1.1 pF differential is 4.7987 GHz
    assert model.vdp_frequency(L_DIFF, 0.0, 1.1e-12, 0.0, 0.0) == pytest.approx(4.79866e9,
                                                                                rel=1e-5)
    # net gain lowers it by eps^2 / 16
    c_diff, g1 = 1.1e-12, 10e-3
    w = 1 / math.sqrt(L_DIFF * c_diff)
    eps = g1 / (w * c_diff)
    assert model.vdp_frequency(L_DIFF, 0.0, c_diff, 0.0, g1) == pytest.approx(
        w * (1 - eps ** 2 / 16) / (2 * math.pi), rel=1e-12)
    with pytest.raises(model.ModelError):
        model.vdp_frequency(L_DIFF, 100.0, c_diff, 0.0, g1)


def cubic(amplitudes, g1, g3):
    return -g1 + 0.75 * g3 * np.asarray(amplitudes) ** 2


def test_pair_fit_recovers_a_cubic():
    amplitudes = np.array([0.64, 0.72, 0.8, 0.88, 0.96])
    g1, g3, residual = model.fit_pair(amplitudes, cubic(amplitudes, 12e-3, 9e-3))
    assert g1 == pytest.approx(12e-3, rel=1e-9)
    assert g3 == pytest.approx(9e-3, rel=1e-9)
    assert residual < 1e-12


def test_pair_fit_in_both_orders():
    amplitudes = np.array([0.5, 0.7, 0.9, 1.1])
    values = -8e-3 + 3e-3 * amplitudes ** 2 - 1e-3 * amplitudes ** 4
    forward = model.fit_pair(amplitudes, values)
    backward = model.fit_pair(amplitudes[::-1], values[::-1])
    assert forward == pytest.approx(backward, rel=1e-9)
    # a curve that is no cubic leaves a residual
    assert forward[2] > 1e-5


def test_pair_fit_refuses_bad_input():
    with pytest.raises(model.ModelError):
        model.fit_pair([0.7, 0.8], [-1e-3, -2e-3])
    with pytest.raises(model.ModelError):
        model.fit_pair([0.7, 0.8, 0.9], [-1e-3, float("nan"), -2e-3])
    with pytest.raises(model.ModelError):
        model.fit_pair([0.7, 0.8, 0.9], [-1e-3, -2e-3])


def test_leeson_by_hand():
    # F = 2, T = 300 K, P = 1 mW, Q = 8, f0 = 5.5 GHz, 1 MHz: 2 F k T / P = 1.656779e-17 and
    # f0 / (2 Q df) = 343.75, so 10 log10(1.656779e-17 x 118165.06) = -117.083 dBc/Hz
    value = model.leeson(1e6, 5.5e9, 8.0, 1e-3, 2.0, 300.0)
    assert value == pytest.approx(-117.083, abs=1e-3)
    # 20 dB a decade well inside the tank's bandwidth; twice the noise factor is 3 dB
    assert model.leeson(1e7, 5.5e9, 8.0, 1e-3, 2.0, 300.0) == pytest.approx(value - 20.0, abs=0.01)
    assert model.leeson(1e6, 5.5e9, 8.0, 1e-3, 4.0, 300.0) == pytest.approx(value + 3.0103,
                                                                            abs=1e-3)
    # twice the Q is 6 dB better
    assert model.leeson(1e6, 5.5e9, 16.0, 1e-3, 2.0, 300.0) == pytest.approx(value - 6.02,
                                                                             abs=0.01)
    with pytest.raises(model.ModelError):
        model.leeson(1e6, 5.5e9, 8.0, 0.0, 2.0, 300.0)


def synthetic_bank(fixed=0.37e-12, couple=8.0e-12, bank_low=2.6e-12, bank_high=0.9e-12):
    codes = np.arange(256)
    bank = bank_low + (bank_high - bank_low) * codes / 255
    share = couple / (couple + bank)
    return fixed + couple * (1 - share), share


def test_bank_fit_recovers_every_code():
    tank, share = synthetic_bank()
    fitted, fixed, couple = model.bank_fit({0: tank[0], 255: tank[255]},
                                           {0: share[0], 255: share[255]})
    assert fixed == pytest.approx(0.37e-12, rel=1e-9)
    assert couple == pytest.approx(8.0e-12, rel=1e-9)
    assert np.allclose(fitted, tank, rtol=1e-9, atol=0)


def test_nearest_code_either_way():
    tank, _ = synthetic_bank()
    freqs = spice_run.tank_frequency(L_DIFF, tank, R_DIFF)
    code = model.nearest_code(freqs, 5.5e9)
    assert abs(freqs[code] - 5.5e9) == np.min(np.abs(freqs - 5.5e9))
    # the same frequencies in falling order give the mirrored code
    assert model.nearest_code(freqs[::-1], 5.5e9) == 255 - code
    with pytest.raises(model.ModelError):
        model.nearest_code(freqs[:100], 5.5e9)


def test_worst_error_in_both_orders():
    model_f = {0: 4.80e9, 128: 5.40e9, 255: 6.40e9}
    transistors = {0: 4.81e9, 128: 5.35e9, 255: 6.41e9}
    worst, code = model.worst_error(model_f, transistors)
    assert code == 128
    assert worst == pytest.approx(100 * (5.40 / 5.35 - 1), rel=1e-9)
    # a negative error that is larger in size wins
    transistors[0] = 4.90e9
    assert model.worst_error(model_f, transistors) == (pytest.approx(100 * (1 - 4.80 / 4.90),
                                                                     rel=1e-9), 0)
    with pytest.raises(model.ModelError):
        model.worst_error(model_f, {0: 4.81e9})


def driven_table(swing, c_diff, g_diff, k=0.0, cycles=(2, 1), offset=3e-3, stop=None):
    period = 1 / spice_run.F_DRIVE
    points = 100
    count = points * sum(cycles) + 1 if stop is None else int(stop / period * points)
    t = np.arange(count) * period / points
    w = 2 * math.pi * spice_run.F_DRIVE
    v = swing * np.sin(w * t)
    current = g_diff * v + c_diff * swing * w * np.cos(w * t)
    return {"time": t, "vp#branch": -(offset + current), "vn#branch": -(offset - current),
            "v(ct)": np.full(count, 0.65), "v(xcore.bp)": k * v / 2, "v(xcore.bn)": -k * v / 2,
            "i(vdd)": np.full(count, -2 * offset)}


def test_driven_admittance_of_a_known_element():
    table = driven_table(0.8, 1.05e-12, -2.5e-3, k=0.78)
    result = model.driven_admittance(table, 0.8, (2, 1), ["xcore.bp", "xcore.bn"])
    w = 2 * math.pi * spice_run.F_DRIVE
    assert result["y"].imag / w == pytest.approx(1.05e-12, rel=1e-9)
    assert result["y"].real == pytest.approx(-2.5e-3, rel=1e-9)
    assert result["k"] == pytest.approx(0.78, rel=1e-9)
    assert result["ct"] == pytest.approx(0.65, rel=1e-12)
    # half the swing given for the same currents reads twice the admittance
    half = model.driven_admittance(table, 0.4, (2, 1))
    assert half["y"] == pytest.approx(2 * result["y"], rel=1e-9)


def test_driven_admittance_of_a_short_run():
    table = driven_table(0.8, 1.05e-12, -2.5e-3, stop=2.5 / spice_run.F_DRIVE)
    with pytest.raises((spice_run.SpiceError, waveform.WaveformError)):
        model.driven_admittance(table, 0.8, (2, 1))


def free_table(settle, frequency=4.7e9, swing=0.84, drift=0.0, stop=None):
    start, operating, fine = model.free_timing(settle)
    stop = fine[1] if stop is None else stop
    # a coarse grid up to the window and a fine one in it, as ngspice leaves them
    t = np.concatenate([np.arange(start, fine[0], 5e-12), np.arange(fine[0], stop, 1e-12), [stop]])
    envelope = swing * (1 + drift * (t - operating[1]) * 1e9)
    vd = envelope * np.sin(2 * math.pi * frequency * t + 0.3)
    count = len(t)
    return {"time": t, "v(p)": 0.65 + vd / 2, "v(n)": 0.65 - vd / 2,
            "i(vtop)": np.full(count, 5.5e-3), "v(vg)": np.full(count, 0.395),
            "v(ct)": np.full(count, 0.64), "v(xloop.pk)": np.full(count, 0.39),
            "v(xloop.pr)": np.full(count, 0.392), "v(vb)": np.full(count, 0.176)}


def test_free_figures_of_a_known_sinusoid():
    figures = model.free_figures(free_table(10e-9), 10e-9, "synthetic")
    assert figures["f"] == pytest.approx(4.7e9, rel=1e-6)
    assert figures["swing"] == pytest.approx(0.84, rel=2e-3)
    assert figures["drift_pct_ns"] == pytest.approx(0.0, abs=0.05)
    assert figures["i_top"] == pytest.approx(5.5e-3)
    assert figures["preset"] == pytest.approx({"vg": 0.395, "ct": 0.64, "pk": 0.39, "pr": 0.392})
    assert figures["vb"] == pytest.approx(0.176)


def test_free_figures_see_a_drift_of_either_sign():
    rising = model.free_figures(free_table(10e-9, drift=0.01), 10e-9, "synthetic")
    falling = model.free_figures(free_table(10e-9, drift=-0.01), 10e-9, "synthetic")
    assert rising["drift_pct_ns"] == pytest.approx(1.0, abs=0.1)
    assert falling["drift_pct_ns"] == pytest.approx(-1.0, abs=0.1)


def test_free_figures_of_a_truncated_run():
    table = free_table(10e-9, stop=10.5e-9)
    with pytest.raises(waveform.WaveformError):
        model.free_figures(table, 10e-9, "truncated")


def noise_file(path, frequencies, densities):
    lines = [" frequency onoise_spectrum"]
    lines += [f" {f:.9e} {d:.9e}" for f, d in zip(frequencies, densities)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_flicker_corner(tmp_path):
    frequencies = 10 ** np.arange(5, 10.01, 0.2)
    white = 1e-22
    densities = np.sqrt(white * (1 + 30e6 / frequencies))
    path = noise_file(tmp_path / "noise.txt", frequencies, densities)
    assert model.noise_density(path) == pytest.approx(white * (1 + 30e6 / 1e5), rel=1e-6)
    assert model.flicker_corner(path, white) == pytest.approx(30e6, rel=0.05)
    # all white: no corner in the sweep
    flat = noise_file(tmp_path / "flat.txt", frequencies, np.full(len(frequencies), 1e-11))
    assert model.flicker_corner(flat, 1e-22) == 0.0
    # still twice the white level at the top of the sweep: no figure
    with pytest.raises(model.ModelError):
        model.flicker_corner(path, white / 10)


def test_noise_file_garbled(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency onoise_spectrum\n 1.0e+05 nan\n 1.0e+06 2.0e-11\n")
    with pytest.raises(spice_run.SpiceError):
        model.noise_density(path)


def test_logged_values(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("r_rppd = 493.913\nnoise_rppd = 2.86132E-09\n")
    assert model.logged_values(log, ["r_rppd", "noise_rppd"]) == {
        "r_rppd": 493.913, "noise_rppd": 2.86132e-9}
    with pytest.raises(model.ModelError):
        model.logged_values(log, ["r_rhigh"])


def test_pair_sizes_from_the_schematic():
    assert model.schematic_device("XmP") == ("32u", "0.13u", 16)
    assert model.schematic_device("XmTop") == ("90u", "0.13u", 30)


def test_noise_decks_leave_klu(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    point = {"swing": 0.8, "vg": 0.4, "ct": 0.64}
    levels = {line: 0.0 for line in spice_run.LINES}
    for deck in (model.driven_deck(levels, point, ["xcore.bp", "xcore.bn"], "d.txt", noise=True),
                 model.replica_deck({5: point}, (5,), 5),
                 model.resistor_noise_deck()):
        lines = deck.splitlines()
        assert lines.index(".option sparse") > lines.index(".include header.spice")
        assert "noise v(" in deck
    plain = model.driven_deck(levels, point, ["xcore.bp", "xcore.bn"], "d.txt")
    assert ".option sparse" not in plain and "noise" not in plain
