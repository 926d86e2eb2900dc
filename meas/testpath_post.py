"""Division ratio of the test path, from the waveforms that the testpath benches write."""

import argparse
import os
from pathlib import Path

import numpy as np

from meas import waveform

RATIO = 16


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


def sweep(t, differential, divclk, vdd, t_enable, t_from, t_to, f_first, f_last):
    """Input cycles in every DIVCLK period while a chirped input runs from f_first to f_last.

    The input's phase is counted from its own zero crossings, so each DIVCLK period is judged
    against exactly the cycles that the divider saw."""
    t = np.asarray(t, dtype=float)
    if not t_enable < t_from < t_to:
        raise waveform.WaveformError(f"bad sweep window {t_from:g} to {t_to:g} s")
    if t[0] > t_enable or t[-1] < t_to:
        raise waveform.WaveformError(
            f"the waveform ({t[0]:g} to {t[-1]:g} s) does not reach the end of the sweep "
            f"({t_to:g} s); the run may have been cut short")

    crossings = waveform.rising_edges(t, differential, 0.0, t_enable)
    if len(crossings) < 2 * RATIO or crossings[0] > t_from or crossings[-1] < t_to:
        raise waveform.WaveformError("the input does not swing over the whole sweep")

    # input frequency at both ends, over 16 cycles, to show that the deck swept the range
    def local_frequency(t_at):
        cycles = np.interp(t_at, crossings, np.arange(len(crossings)))
        first = int(np.clip(round(cycles) - RATIO // 2, 0, len(crossings) - RATIO - 1))
        return RATIO / (crossings[first + RATIO] - crossings[first])

    f_start = local_frequency(t_from)
    f_stop = local_frequency(t_to)
    for name, measured, wanted in (("start", f_start, f_first), ("end", f_stop, f_last)):
        if abs(measured / wanted - 1) > 0.01:
            raise waveform.WaveformError(
                f"input at the sweep's {name} is {measured * 1e-9:.3f} GHz, "
                f"the deck says {wanted * 1e-9:.3f} GHz")

    def phase(times):
        return np.interp(times, crossings, np.arange(len(crossings), dtype=float))

    edges = waveform.rising_edges(t, divclk, 0.5 * vdd, t_enable)
    inside = edges[(edges >= t_from) & (edges <= t_to)]
    periods = np.diff(phase(inside)) if len(inside) >= 2 else np.array([])
    deviation = periods - RATIO

    # The gaps from the window's start to the first edge and from the last edge to its end may
    # be short, but a gap longer than one period is a divider that stopped or skipped.
    if len(inside):
        gaps = np.array([phase(inside[0]) - phase(t_from), phase(t_to) - phase(inside[-1])])
    else:
        gaps = np.array([phase(t_to) - phase(t_from)])
    overruns = np.clip(gaps - RATIO, 0.0, None)

    worst = max(np.max(np.abs(deviation), initial=0.0), np.max(overruns))
    wrong = int(np.count_nonzero(np.abs(deviation) > 0.5) + np.count_nonzero(overruns > 0.5))
    return {
        "sweep_dev_cycles": float(worst),
        "sweep_wrong_periods": wrong,
        "sweep_periods": len(periods),
        "sweep_fin_start_ghz": f_start * 1e-9,
        "sweep_fin_stop_ghz": f_stop * 1e-9,
        "sweep_vin_se_mv": 1e3 * 0.25 * (differential.max() - differential.min()),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--sweep", action="store_true", help="judge the chirped-input bench")
    arguments = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    if arguments.sweep:
        data = waveform.read_wrdata(folder / "testpath_sweep.dat")
        settings = waveform.read_settings(
            folder / "sweep.txt", ["t_enable", "t_from", "t_to", "f_first", "f_last"])
        figures = sweep(data["time"], data["v(p)"] - data["v(n)"], data["v(divclk)"], vdd,
                        settings["t_enable"], settings["t_from"], settings["t_to"],
                        settings["f_first"], settings["f_last"])
    else:
        data = waveform.read_wrdata(folder / "testpath.dat")

        # TEST_EN edge and measuring window, written by the deck
        t_enable, t_start, t_stop = (
            float(word) for word in (folder / "window.txt").read_text().split())
        figures = division(data["time"], data["v(p)"] - data["v(n)"], data["v(divclk)"],
                           vdd, t_enable, t_start, t_stop)

    for name, value in figures.items():
        waveform.figure(name, value)


if __name__ == "__main__":
    main()
