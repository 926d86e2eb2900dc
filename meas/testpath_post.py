"""Division ratio of the test path, from the waveforms that the testpath bench writes."""

import os
from pathlib import Path

import numpy as np

from meas import waveform


def division(t, differential, divclk, vdd, t_enable, t_start, t_stop):
    """Figures of one run: input frequency and swing, DIVCLK edges and the ratio."""
    f_in = waveform.frequency(t, differential, t_start, t_stop)
    window = (t >= t_start) & (t <= t_stop)
    level = 0.5 * vdd
    edges = int(np.count_nonzero(np.diff((divclk[window] >= level).astype(int)) == 1))
    figures = {
        "divclk_edges": edges,
        "fin_ghz": f_in * 1e-9,
        "vin_se_mv": 1e3 * 0.25 * (differential[window].max() - differential[window].min()),
        "divclk_swing_v": divclk[window].max() - divclk[window].min(),
    }

    # A divider that stops reads as ratio 0, so that a row on it fails rather than goes missing
    if edges <= 20:
        return figures | {"fdiv_mhz": 0.0, "ratio": 0.0}

    f_out = waveform.frequency(t, divclk, t_start, t_stop)
    return figures | {
        "t_divclk_ns": 1e9 * (waveform.crossing(t, divclk, level, t_enable) - t_enable),
        "fdiv_mhz": f_out * 1e-6,
        "ratio": f_in / f_out,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    data = waveform.read_wrdata(folder / "testpath.dat")

    # TEST_EN edge and measuring window, written by the deck
    t_enable, t_start, t_stop = (float(word) for word in (folder / "window.txt").read_text().split())

    figures = division(data["time"], data["v(p)"] - data["v(n)"], data["v(divclk)"],
                       float(os.environ["SIGNOFF_VDD"]), t_enable, t_start, t_stop)
    for name, value in figures.items():
        waveform.figure(name, value)


if __name__ == "__main__":
    main()
