import math
import pathlib
import re
import shutil
import subprocess

import pytest

from meas import model, waveform

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / "model" / "anavarlc_dco.va"

# a tank with round numbers: 1 nH and 3.456 ohm differential, as the coil subcircuit
L_DIFF = 1.0e-9
R_DIFF = 3.456
TANK = {"c": 1.0e-12, "g": 1.0e-3, "g1": 12e-3, "g3": 20e-3}

STEP = 0.25e-12
SETTLE = 6e-9
CYCLES = 30
F_TOLERANCE = 2e-4
A_TOLERANCE = 0.005


def expected(tank):
    loss = tank["g"] + model.coil_loss(L_DIFF, R_DIFF, tank["c"])
    return (model.vdp_frequency(L_DIFF, R_DIFF, tank["c"], tank["g"], tank["g1"]),
            model.vdp_amplitude(loss, tank["g1"], tank["g3"]))


def compile_model(folder, text):
    if shutil.which("openvaf") is None:
        pytest.fail("openvaf is not on PATH")
    source = folder / "anavarlc_dco.va"
    source.write_text(text)
    osdi = folder / "anavarlc_dco.osdi"
    run = subprocess.run(["openvaf", str(source), "-o", str(osdi)], capture_output=True, text=True)
    assert run.returncode == 0 and osdi.is_file(), run.stdout + run.stderr
    return osdi


def simulate(folder, osdi, tank, name="tank", start=0.8):
    """The model across a series-R coil, from a differential start; frequency and peak."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    stop = SETTLE + CYCLES / 5e9
    deck = "\n".join([
        "* van der Pol tank check",
        f"L1 p lp {L_DIFF / 2:g}", f"R1 lp ct {R_DIFF / 2:g}",
        f"L2 n ln {L_DIFF / 2:g}", f"R2 ln ct {R_DIFF / 2:g}",
        "Vct ct 0 0",
        "N1 p n dco " + " ".join(f"{key}={value:g}" for key, value in tank.items()),
        ".model dco anavarlc_dco",
        f".ic v(p)={start / 2:g} v(n)={-start / 2:g}",
        ".options reltol=1e-4 method=gear",
        ".control", f"pre_osdi {osdi}", "set num_threads=1",
        f"tran {STEP:g} {stop:g} 0 {STEP:g} uic",
        "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
        f"wrdata {name}.txt v(p) v(n)", ".endc", ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                         text=True)
    assert run.returncode == 0 and not re.search(r"(?im)^\s*error", run.stdout + run.stderr), \
        run.stdout[-2000:]
    data = waveform.read_wrdata(folder / f"{name}.txt")
    t = data["time"]
    vd = data["v(p)"] - data["v(n)"]
    t_env, a_env = waveform.envelope(t, vd)
    return (waveform.frequency(t, vd, SETTLE, t[-1], 20),
            waveform.mean(t_env, a_env, SETTLE, t[-1] - 0.3e-9))


def agrees(result, tank):
    """The comparison of a run with the equations, tight enough for a sign or a factor of 2."""
    frequency, amplitude = expected(tank)
    return (abs(result[0] / frequency - 1) < F_TOLERANCE
            and abs(result[1] / amplitude - 1) < A_TOLERANCE)


def rejected(folder, osdi, tank, name):
    """True if a run with these parameters or this source fails the comparison against the
    equations of the intended tank."""
    try:
        result = simulate(folder, osdi, tank, name)
    except waveform.WaveformError:
        # a tank that does not oscillate has no frequency to compare
        return True
    return not agrees(result, TANK)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("va")
    return folder, compile_model(folder, SOURCE.read_text())


def test_equations_of_the_test_tank():
    frequency, amplitude = expected(TANK)
    # w^2 = 1 / (L C) - (R / L)^2, less eps^2 / 16 with eps = (g1 - G - R C / L) / (w C)
    w = math.sqrt(1 / (L_DIFF * TANK["c"]) - (R_DIFF / L_DIFF) ** 2)
    eps = (TANK["g1"] - TANK["g"] - R_DIFF * TANK["c"] / L_DIFF) / (w * TANK["c"])
    assert frequency == pytest.approx(w / (2 * math.pi) * (1 - eps ** 2 / 16), rel=1e-12)
    assert frequency == pytest.approx(4.9847e9, rel=1e-4)
    assert amplitude == pytest.approx(math.sqrt(4 * 7.544e-3 / (3 * 20e-3)), rel=1e-9)


def test_model_follows_its_equations(built):
    folder, osdi = built
    frequency, amplitude = simulate(folder, osdi, TANK)
    want_f, want_a = expected(TANK)
    assert frequency == pytest.approx(want_f, rel=F_TOLERANCE)
    assert amplitude == pytest.approx(want_a, rel=A_TOLERANCE)
    # the van der Pol correction (0.36 % here) is larger than the tolerance, so it is checked too
    plain = math.sqrt(1 / (L_DIFF * TANK["c"]) - (R_DIFF / L_DIFF) ** 2) / (2 * math.pi)
    assert abs(frequency / plain - 1) > 2 * F_TOLERANCE


@pytest.mark.parametrize("change", [
    {"g3": 2 * TANK["g3"]},
    {"g1": TANK["g1"] / 2},
    {"c": 2 * TANK["c"]},
    {"g": 2 * TANK["g"] + 1e-3},
])
def test_comparison_rejects_wrong_parameters(built, change):
    folder, osdi = built
    name = "wrong_" + "_".join(change)
    assert rejected(folder, osdi, {**TANK, **change}, name)


@pytest.mark.parametrize("old, new", [
    ("-g1 * v + g3", "g1 * v + g3"),
    ("g3 * v * v * v", "2 * g3 * v * v * v"),
    ("c * ddt(v)", "0.5 * c * ddt(v)"),
    ("g * v;", "-g * v;"),
])
def test_comparison_rejects_wrong_source(tmp_path, old, new):
    text = SOURCE.read_text()
    assert old in text
    osdi = compile_model(tmp_path, text.replace(old, new))
    assert rejected(tmp_path, osdi, TANK, "mutant")


def test_amplitude_holds_from_above_and_below(built):
    folder, osdi = built
    want_f, want_a = expected(TANK)
    for start in (2 * want_a, want_a / 2):
        frequency, amplitude = simulate(folder, osdi, TANK, "start", start)
        assert frequency == pytest.approx(want_f, rel=F_TOLERANCE)
        assert amplitude == pytest.approx(want_a, rel=A_TOLERANCE)
