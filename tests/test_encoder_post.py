import numpy as np
import pytest

from meas import encoder_post, waveform

VDD = 1.2
TCODE = 2e-9
TFIRST = 2e-9


def lines_on(code):
    return sorted(name for name, level in encoder_post.expected_lines(code).items() if level)


def test_known_codes():
    assert lines_on(0) == ["rp0"]
    assert lines_on(7) == ["c0", "dh", "dq", "rp0"]
    assert lines_on(8) == ["c0", "c1", "rp0"]
    # odd row fills from column 7
    assert lines_on(36) == ["c7", "rf0", "rp1"]
    assert lines_on(63) == ["c1", "c2", "c3", "c4", "c5", "c6", "c7", "dh", "dq", "rf0", "rp1"]
    assert lines_on(64) == ["rf0", "rf1", "rp2"]
    assert lines_on(128) == ["rf0", "rf1", "rf2", "rf3", "rp4"]
    assert lines_on(255) == ["c1", "c2", "c3", "c4", "c5", "c6", "c7", "dh", "dq",
                             "rf0", "rf1", "rf2", "rf3", "rf4", "rf5", "rf6", "rp7"]
    with pytest.raises(ValueError):
        encoder_post.expected_lines(256)


def test_serpentine_order():
    # every code adds exactly one switched unit in the order u = 8 r + (c or 7 - c)
    previous = set()
    for units in range(64):
        lines = encoder_post.expected_lines(4 * units)
        on = {8 * r + (c if r % 2 == 0 else 7 - c)
              for r in range(8) for c in range(8)
              if lines[f"rf{r}"] or (lines[f"rp{r}"] and lines[f"c{c}"])}
        assert on == set(range(units))
        assert previous <= on
        previous = on


def synthetic(codes, delay=0.2e-9, ramp=0.1e-9, flip=None):
    """Ideal sources and outputs that move delay after each step, with linear edges of ramp."""
    t = np.arange(0.0, TFIRST + len(codes) * TCODE, 1e-12)
    data = {"time": t}
    step = np.clip(((t - TFIRST) // TCODE).astype(int), 0, len(codes) - 1)
    applied = np.array(codes)[step]
    for bit in range(8):
        data[f"v(d{bit}s)"] = VDD * ((applied >> bit) & 1)
    for name in encoder_post.OUTPUTS:
        levels = np.array([encoder_post.expected_lines(code)[name] for code in codes], dtype=float)
        if flip and flip[1] == name:
            levels[flip[0]] = 1 - levels[flip[0]]
        v = VDD * levels[step]
        since = t - TFIRST - step * TCODE
        previous = VDD * levels[np.maximum(step - 1, 0)]
        fraction = np.clip((since - delay) / ramp, 0, 1)
        data[f"v({name})"] = previous + (v - previous) * fraction
    return data


def test_check_counts_settling():
    codes = [*range(0, 20), 127, 128, 255, 0]
    errors, worst, step = encoder_post.check(synthetic(codes), codes, TFIRST, TCODE, VDD)
    assert errors == 0
    assert worst == pytest.approx(0.29e-9, abs=0.005e-9)
    assert step is not None


def test_check_finds_a_wrong_line():
    codes = [*range(0, 20)]
    errors, _, _ = encoder_post.check(synthetic(codes, flip=(9, "c1")), codes, TFIRST, TCODE, VDD)
    assert errors == 1


def test_check_rejects_wrong_stimulus():
    codes = [*range(0, 10)]
    with pytest.raises(waveform.WaveformError):
        encoder_post.check(synthetic(codes), [0, *codes[:-1]], TFIRST, TCODE, VDD)


def test_truncated_run_fails(tmp_path, monkeypatch):
    codes = [*range(0, 4)]
    data = synthetic(codes)
    names = ["time", *(f"v(d{bit}s)" for bit in range(8)), *(f"v({name})" for name in encoder_post.OUTPUTS)]
    rows = ["  ".join(names)]
    rows += ["  ".join(f"{data[name][i]:.9e}" for name in names) for i in range(0, len(data["time"]), 10)]
    (tmp_path / "encoder.dat").write_text("\n".join(rows[:-3]) + "\n" + rows[-3][:40] + "\n")
    (tmp_path / "encoder_timing.txt").write_text("tfirst = 2e-09\ntcode = 2e-09\nvdd = 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        encoder_post.main()
    assert stop.value.code != 0


def test_missing_timing_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        encoder_post.main()
    assert stop.value.code != 0
