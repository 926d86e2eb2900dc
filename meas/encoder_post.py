"""Encoder bench post: output lines against the decoding equations, and the worst settling time."""

import os
import pathlib
import sys

import numpy as np

from meas import waveform

ROWS = range(8)
COLUMNS = range(8)
OUTPUTS = ([f"rf{r}" for r in ROWS] + [f"rp{r}" for r in ROWS] + [f"c{c}" for c in COLUMNS] + ["dh", "dq"])
SETTLE_BAND = 0.1


def expected_lines(code):
    """Logic level of every output line for an 8-bit code."""
    if not 0 <= code <= 255:
        raise ValueError(f"code {code} outside 0 to 255")
    units = code >> 2
    row, filled = units >> 3, units & 7
    lines = {}
    for r in ROWS:
        lines[f"rf{r}"] = int(row > r)
        lines[f"rp{r}"] = int(row == r)
    for c in COLUMNS:
        lines[f"c{c}"] = int(c < filled) if row % 2 == 0 else int(c >= 8 - filled)
    lines["dh"] = (code >> 1) & 1
    lines["dq"] = code & 1
    return lines


def check(data, codes, tfirst, tcode, vdd):
    """Wrong or undefined output samples, the worst settling time and the step that set it.

    Code codes[n] is applied from tfirst + n tcode; outputs are sampled at the end of each step.
    """
    t = data["time"]
    errors, worst, worst_step = 0, 0.0, None
    for n, code in enumerate(codes):
        t_step = tfirst + n * tcode
        t_sample = t_step + 0.95 * tcode
        if t_sample > t[-1]:
            raise waveform.WaveformError(f"the run ends at {t[-1]:g} s, before code {code} is sampled")

        applied = sum(int(np.interp(t_sample, t, data[f"v(d{bit}s)"]) > vdd / 2) << bit for bit in range(8))
        if applied != code:
            raise waveform.WaveformError(f"step {n}: the sources apply code {applied}, expected {code}")

        keep = (t >= t_step) & (t <= t_sample)
        for name, level in expected_lines(code).items():
            v = data[f"v({name})"]
            final = float(np.interp(t_sample, t, v))
            if final > 0.8 * vdd:
                errors += level != 1
            elif final < 0.2 * vdd:
                errors += level != 0
            else:
                errors += 1
            if n == 0:
                continue
            away = np.nonzero(np.abs(v[keep] - final) > SETTLE_BAND * vdd)[0]
            if len(away):
                settle = t[keep][away[-1]] - t_step
                if settle > worst:
                    worst, worst_step = settle, (codes[n - 1], code)
    return errors, worst, worst_step


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settings = waveform.read_settings(folder / "encoder_timing.txt", ("tfirst", "tcode", "vdd"))
        data = waveform.read_wrdata(folder / "encoder.dat")
        missing = [name for name in [*OUTPUTS, *(f"d{bit}s" for bit in range(8))] if f"v({name})" not in data]
        if missing:
            raise waveform.WaveformError(f"encoder.dat lacks {', '.join(missing)}")
        codes = [*range(256), 0]
        errors, worst, step = check(data, codes, settings["tfirst"], settings["tcode"], settings["vdd"])
    except waveform.WaveformError as error:
        sys.exit(f"encoder_post: {error}")

    print(f"worst settling from code {step[0]} to {step[1]}" if step else "no output moved")
    print(f"enc_errors = {errors}")
    waveform.figure("enc_settle_ns", worst * 1e9)


if __name__ == "__main__":
    main()
