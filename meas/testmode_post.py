"""Testmode bench post: latched count against the tank frequency over the same window, and power."""

import os
import pathlib
import sys

import numpy as np

from meas import tester, waveform

BITS = 14
DIVIDE = 16
DIVCLK_LEAD_CYCLES = 3
STEADY = 0.05


def latched_count(data, t_read, vdd):
    count = 0
    for bit in range(BITS):
        level = float(np.interp(t_read, data["time"], data[f"v(c{bit})"]))
        if 0.2 * vdd < level < 0.8 * vdd:
            raise waveform.WaveformError(f"COUNT[{bit}] at {level:.3f} V when read")
        count |= int(level > vdd / 2) << bit
    return count


def measure(data, settings):
    """Figures of one run. The window is placed on the REFCLK edges from DONE back, and must lie
    where the counter's sequence puts it after START."""
    t = data["time"]
    vdd, tref, cycles = settings["vdd"], settings["tref"], int(settings["window_cycles"])
    t_zero = settings["tramp"]

    t_done = waveform.crossing(t, data["v(done)"], vdd / 2, 0.0)
    t_start = waveform.crossing(t, data["v(start)"], vdd / 2, 0.0)
    ref_edges = waveform.rising_edges(t, data["v(refclk)"], vdd / 2)

    # DONE follows its REFCLK edge by the bridge and co-simulation delays only
    done_edge = np.nonzero((ref_edges <= t_done) & (ref_edges > t_done - 0.25 * tref))[0]
    if len(done_edge) != 1:
        raise waveform.WaveformError(f"DONE at {t_done * 1e9:.3f} ns follows no REFCLK edge")
    close_index = done_edge[0] - tester.DONE_AFTER_CLOSE_CYCLES
    open_index = close_index - cycles
    if open_index < 0:
        raise waveform.WaveformError("DONE came before a whole window of REFCLK edges")
    t_open, t_close = ref_edges[open_index], ref_edges[close_index]

    # START is sampled on the first edge after it, and the window opens two edges later
    first = np.nonzero(ref_edges > t_start)[0]
    if len(first) == 0 or first[0] + 2 != open_index:
        raise waveform.WaveformError("the window does not open on the third REFCLK edge after START")

    f = waveform.frequency(t, data["v(outp)"] - data["v(outn)"], t_open, t_close)

    # DIVCLK must run steadily at f / 16 for a few cycles before the window opens
    div_edges = waveform.rising_edges(t, data["v(divclk)"], vdd / 2)
    periods = np.diff(div_edges[div_edges <= t_open])
    wrong = np.nonzero(np.abs(periods * f / DIVIDE - 1) > STEADY)[0]
    steady_from = wrong[-1] + 1 if len(wrong) else 0
    if len(periods) - steady_from < DIVCLK_LEAD_CYCLES:
        raise waveform.WaveformError(
            f"DIVCLK does not run steadily for {DIVCLK_LEAD_CYCLES} cycles before the window opens "
            f"at {(t_open - t_zero) * 1e9:.2f} ns")
    t_divclk = div_edges[steady_from]

    window = t_close - t_open
    count = latched_count(data, min(t_done + 0.5e-9, t[-1]), vdd)
    power = data["v(vdd)"] * data["i(vmeter)"] + data["v(ibias)"] * data["i(vmeter_ibias)"]
    return {
        "count": count,
        "window_ns": window * 1e9,
        "count_err": count - f * window / DIVIDE,
        "p_mw": waveform.mean(t, power, t_open, t_close) * 1e3,
        "t_start_ns": (t_start - t_zero) * 1e9,
        "t_divclk_ns": (t_divclk - t_zero) * 1e9,
        "t_open_ns": (t_open - t_zero) * 1e9,
        "t_done_ns": (t_done - t_zero) * 1e9,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        settings = waveform.read_settings(
            folder / "testmode_settings.txt", ("vdd", "tramp", "tstart", "tref", "window_cycles"))
        data = {name.lower(): values for name, values in waveform.read_wrdata(folder / "testmode.dat").items()}
        needed = ["v(outp)", "v(outn)", "v(divclk)", "v(refclk)", "v(start)", "v(done)", "v(vdd)", "v(ibias)",
                  "i(vmeter)", "i(vmeter_ibias)", *(f"v(c{bit})" for bit in range(BITS))]
        missing = [name for name in needed if name not in data]
        if missing:
            raise waveform.WaveformError(f"testmode.dat lacks {', '.join(missing)}")
        figures = measure(data, settings)
    except waveform.WaveformError as error:
        sys.exit(f"testmode_post: {error}")
    for name, value in figures.items():
        waveform.figure(name, value)


if __name__ == "__main__":
    main()
