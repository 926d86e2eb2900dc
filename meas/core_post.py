"""Core bench figures: coverage, start-up, bias, loop settling, swing, mode pull and stress."""

import math
import os
import re
import sys

import numpy as np

from meas import waveform

# Timeline of benches/core.sp, seconds
T_RAMP = 1e-9
T_STEP = T_RAMP + 50e-9
T_TEST = T_STEP + 61e-9
T_STOP = T_TEST + 13e-9
WINDOW_BEFORE = (T_RAMP + 40e-9, T_STEP - 2e-9)
WINDOW_AFTER = (T_STEP + 40e-9, T_TEST - 1e-9)
WINDOW_TEST = (T_TEST + 4e-9, T_STOP)
# 3 ns at about a 1 ps step at the end of the first two windows (benches/core.sp), for the
# frequencies. The mode pull is a difference at one frequency, where the 5 ps step's error
# cancels, so it takes two plain windows.
FINE_BEFORE = (T_STEP - 5e-9, T_STEP - 2e-9)
FINE_AFTER = (T_TEST - 4e-9, T_TEST - 1e-9)
FINE_CYCLES = 10
PULL_BEFORE = (T_STEP + 40e-9, T_TEST - 5e-9)
PULL_AFTER = WINDOW_TEST

# Tank loss terms for the start-up margin
COIL_L = 1.0e-9
COIL_R = 2 * 1.728
FEED_R = 500.0
COUPLING = 0.78
BANK_LOSS = 0.1e-3


WAVE_COLUMNS = (
    "time", "v(outp)", "v(outn)", "v(vdd)", "i(vsup)", "v(xdut.ct)", "v(xdut.vg)",
    "v(xdut.xcore.bp)", "v(xdut.xcore.bn)", "v(xdut.xgmb.rs)")


def run_figures(log_text):
    values = {}
    for name in ("pair_ia", "pair_ib", "pair_ic", "first_code"):
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", log_text, re.M)
        if match:
            values[name] = float(match.group(1))
    return values


def measure(data, first_code, replica):
    """Figures of one run, in print order. The replica figures need pair_ia, pair_ib and pair_ic
    from run.log and are left out without them."""
    figures = {}
    t = data["time"]
    vp, vn = data["v(outp)"], data["v(outn)"]
    vdiff = vp - vn
    t_env, a_env = waveform.envelope(t, vdiff)

    # frequency windows
    f_before = waveform.frequency(t, vdiff, *FINE_BEFORE, FINE_CYCLES)
    f_after = waveform.frequency(t, vdiff, *FINE_AFTER, FINE_CYCLES)
    swing_before = waveform.mean(t_env, a_env, *WINDOW_BEFORE)
    swing_after = waveform.mean(t_env, a_env, *WINDOW_AFTER)
    if first_code < 128:
        f_low, f_high, swing_low, swing_high = f_before, f_after, swing_before, swing_after
        window_low, window_high = WINDOW_BEFORE, WINDOW_AFTER
    else:
        f_low, f_high, swing_low, swing_high = f_after, f_before, swing_after, swing_before
        window_low, window_high = WINDOW_AFTER, WINDOW_BEFORE
    figures["f_min_ghz"] = f_low / 1e9
    figures["f_max_ghz"] = f_high / 1e9
    figures["tuning_pct"] = 200 * (f_high - f_low) / (f_high + f_low)
    figures["swing_code0_v"] = swing_low
    figures["swing_code255_v"] = swing_high
    pull = waveform.frequency(t, vdiff, *PULL_AFTER) - waveform.frequency(t, vdiff, *PULL_BEFORE)
    figures["mode_pull_mhz"] = pull / 1e6

    # start-up
    t_start = waveform.first_reach(t_env, a_env, 0.6, T_RAMP)
    figures["t_start_ns"] = (t_start - T_RAMP) * 1e9
    # The pair carries the top source's full current once CT, its Vgs, has risen
    centre_tap = data["v(xdut.ct)"]
    full = waveform.mean(t, centre_tap, T_RAMP + 2e-9, T_RAMP + 4e-9)
    t_on = waveform.crossing(t, centre_tap, 0.9 * full, 0.0)
    figures["t_on_ns"] = max(t_on - T_RAMP, 0.0) * 1e9

    # bias reference, from the voltage on its rppd
    bias = data["v(xdut.xgmb.rs)"]
    bias_final = waveform.mean(t, bias, T_STEP - 7e-9, T_STEP - 2e-9)
    t_bias = waveform.crossing(t, bias, 0.9 * bias_final, 0.0)
    figures["t_bias_ns"] = max(t_bias - T_RAMP, 0.0) * 1e9

    # amplitude loop
    supply = np.abs(data["i(vsup)"])
    settle = waveform.settle_time(t_env, a_env, T_STEP, T_TEST)
    figures["loop_settle_ns"] = settle * 1e9
    figures["i_code0_ma"] = 1e3 * waveform.mean(t, supply, *window_low)
    figures["i_code255_ma"] = 1e3 * waveform.mean(t, supply, *window_high)

    # device stress over the whole run: pair, top source and varactors
    vdd, ct, vg = data["v(vdd)"], data["v(xdut.ct)"], data["v(xdut.vg)"]
    bp, bn = data["v(xdut.xcore.bp)"], data["v(xdut.xcore.bn)"]
    figures["stress_v"] = max(
        np.max(np.abs(vp)), np.max(np.abs(vn)), np.max(np.abs(vdiff)),
        np.max(np.abs(vdd - ct)), np.max(np.abs(vdd - vg)), np.max(np.abs(vg - ct)),
        np.max(np.abs(bp)), np.max(np.abs(vdd - bp)),
        np.max(np.abs(bn)), np.max(np.abs(vdd - bn)))

    # start-up margin at code 0: pair replica at full current against the tank loss
    if {"pair_ia", "pair_ib", "pair_ic"} <= replica.keys():
        gm = (replica["pair_ib"] - replica["pair_ia"]) / 5e-3
        gds = (replica["pair_ic"] - replica["pair_ia"]) / 5e-3
        omega = 2 * math.pi * f_low
        loss = COIL_R / (omega * COIL_L) ** 2 + COUPLING ** 2 / (2 * FEED_R) + BANK_LOSS
        figures["gm_ms"] = gm * 1e3
        figures["gds_ms"] = gds * 1e3
        figures["loss_ms"] = loss * 1e3
        figures["startup_margin_x"] = (gm / 2 - gds / 2) / loss
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        raw = waveform.read_wrdata(os.path.join(folder, "core_wave.txt"))
        data = {name.lower(): value for name, value in raw.items()}
        missing = [name for name in WAVE_COLUMNS if name not in data]
        if missing:
            raise waveform.WaveformError(f"core_wave.txt lacks {', '.join(missing)}")
        try:
            with open(os.path.join(folder, "run.log")) as handle:
                logged = run_figures(handle.read())
        except OSError:
            logged = {}
        first_code = os.environ.get("SIGNOFF_FIRST_CODE")
        first_code = float(first_code) if first_code is not None else logged.get("first_code")
        if first_code is None:
            raise waveform.WaveformError("first_code is neither in the environment nor in run.log")
        for name, value in measure(data, first_code, logged).items():
            waveform.figure(name, value)
    except waveform.WaveformError as error:
        sys.exit(f"core_post: {error}")


if __name__ == "__main__":
    main()
