import json

import numpy as np
import pytest

from meas import tester_demo

F_TANK = 5.5e9
TREF = 20e-9
COUNT = 27
SCK_FIRST = 262e-9
SCK_PERIOD = 320e-9


def write_vcd(path, signals):
    idents = {name: chr(33 + index) for index, name in enumerate(signals)}
    lines = ["$timescale 1 fs $end"]
    lines += [f"$var wire 1 {idents[name]} {name} $end" for name in signals]
    lines += ["$enddefinitions $end", "$dumpvars"]
    lines += [f"{changes[0][1]}{idents[name]}" for name, changes in signals.items()]
    lines.append("$end")
    events = sorted((round(t * 1e15), idents[name], value)
                    for name, changes in signals.items() for t, value in changes[1:])
    for stamp, ident, value in events:
        lines += [f"#{stamp}", f"{value}{ident}"]
    path.write_text("\n".join(lines) + "\n")


def clock(first, period, stop, high):
    changes = [(0.0, "0")]
    t = first
    while t < stop:
        changes += [(t, "1"), (t + high, "0")]
        t += period
    return changes


def run_folder(folder, count=COUNT, sdo=True, done=True):
    """Files of a WSEL 0 run at F_TANK with the counter's timing: START at 1 ns, REFCLK edges at
    2 + 20k ns, the window on the third and seventh edge, DONE on the eighth."""
    t_stop = 164e-9
    t = np.arange(0.0, t_stop, 2e-12)
    lines = ["time v(p,n)"] + [f"{a:.8e} {b:.8e}" for a, b in zip(t, 0.8 * np.sin(2 * np.pi * F_TANK * t))]
    (folder / "tester_demo.dat").write_text("\n".join(lines) + "\n")
    (folder / "tester_demo_settings.txt").write_text(
        "tref = 2E-08\ntstart = 1E-09\ntopen = 4.2E-08\ntdone = 1.42E-07\n")

    t_done = 2e-9 + 7 * TREF + 20e-12
    signals = {
        "drefclk": clock(2e-9 + 10e-12, TREF, 6e-6, TREF / 2),
        "dstart": [(0.0, "0"), (1e-9, "1")],
        "ddivclk": clock(0.3e-9, 16 / F_TANK, t_stop, 8 / F_TANK),
        "ddone": [(0.0, "0")] + ([(t_done, "1")] if done else []),
    }
    for bit in range(14):
        signals[f"dc{bit}"] = [(0.0, "0")] + ([(t_done, "1")] if count >> bit & 1 else [])

    # SDO moves 60 ns after each falling SCK
    word = [str(count >> bit & 1) for bit in reversed(range(14))]
    sck = clock(SCK_FIRST, SCK_PERIOD, SCK_FIRST + 13.5 * SCK_PERIOD, SCK_PERIOD / 2) if sdo else [(0.0, "0")]
    signals["dsck"] = sck
    sdo_changes = [(0.0, "0"), (t_done, word[0])]
    for index in range(1, 15):
        fall = SCK_FIRST + (index - 1) * SCK_PERIOD + SCK_PERIOD / 2
        sdo_changes.append((fall + 60e-9, word[index] if index < 14 else "0"))
    signals["dsdo"] = sdo_changes
    write_vcd(folder / "tester_demo.vcd", signals)
    return folder


def test_measure_known_run(tmp_path):
    figures = tester_demo.measure(run_folder(tmp_path), 0, sdo=True)
    assert figures["count"] == COUNT
    assert figures["sdo_word"] == COUNT
    assert figures["f_model"] == pytest.approx(F_TANK, rel=1e-5)
    assert figures["window"] == pytest.approx(80e-9, abs=1e-15)
    assert figures["count_err"] == pytest.approx(COUNT - F_TANK * 80e-9 / 16, abs=1e-3)


def test_measure_uneven_word(tmp_path):
    figures = tester_demo.measure(run_folder(tmp_path, count=0b10110011100101), 0, sdo=True)
    assert figures["sdo_word"] == figures["count"] == 0b10110011100101


def test_measure_wrong_wsel_or_missing_done(tmp_path):
    with pytest.raises(tester_demo.DemoError):
        tester_demo.measure(run_folder(tmp_path), 1, sdo=False)
    with pytest.raises(tester_demo.DemoError, match="DONE"):
        tester_demo.measure(run_folder(tmp_path, done=False), 0, sdo=False)


def test_measure_missing_sck(tmp_path):
    with pytest.raises(tester_demo.DemoError, match="SCK"):
        tester_demo.measure(run_folder(tmp_path, sdo=False), 0, sdo=True)


def test_measure_cut_waveform(tmp_path):
    folder = run_folder(tmp_path)
    lines = (folder / "tester_demo.dat").read_text().splitlines()
    (folder / "tester_demo.dat").write_text("\n".join(lines[:30000]) + "\n")
    with pytest.raises(tester_demo.waveform.WaveformError):
        tester_demo.measure(folder, 0, sdo=False)


def test_load_params(tmp_path):
    good = {"corner": "tt", "codes": {"128": {"c": 8.7e-13, "g": 2e-3, "g1": 1e-2, "g3": 1.03e-2, "code": 128, "swing": 0.8},
                      "0": {"c": 1.1e-12, "g": 2e-3, "g1": 1e-2, "g3": 1.03e-2}}}
    path = tmp_path / "params.json"
    path.write_text(json.dumps(good))
    params = tester_demo.load_params(path)
    assert list(params) == [0, 128]
    assert params[128]["c"] == 8.7e-13

    for broken in ({"codes": {"128": {"c": 8.7e-13, "g": 2e-3, "g1": 1e-2}}},
                   {"codes": {"300": good["codes"]["0"]}},
                   {"codes": {"0": dict(good["codes"]["0"], c=0.0)}},
                   {"codes": {"0": dict(good["codes"]["0"], g="x")}},
                   {"nothing": 1}):
        path.write_text(json.dumps(broken))
        with pytest.raises(tester_demo.DemoError):
            tester_demo.load_params(path)
    path.write_text("{not json")
    with pytest.raises(tester_demo.DemoError):
        tester_demo.load_params(path)


def test_stand_in_params_load():
    params = tester_demo.load_params(tester_demo.PARAMS)
    assert list(params) == [0, 64, 128, 192, 255]
    assert all(params[low]["c"] > params[high]["c"] for low, high in zip(params, list(params)[1:]))


def test_rising_and_level():
    signal = (np.array([0.0, 1.0, 2.0, 3.0, 4.0]), ["0", "1", "0", "x", "1"])
    assert list(tester_demo.rising(signal)) == [1.0, 4.0]
    assert tester_demo.level(signal, 1.5) == "1"
    assert tester_demo.level(signal, 2.0) == "0"
    assert tester_demo.level(signal, -1.0) == "x"
