"""Van der Pol tank model: block fits, frequency against the free-running core, phase-noise terms."""

import json
import math
import os
import pathlib
import re
import sys

import numpy as np

from meas import spice_run, waveform
from meas.spice_run import LINES, SpiceError, column, phasor, read_table, simulate

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "anavarlc_dco.va"
MODEL_OSDI = ROOT / "build" / "model" / "anavarlc_dco.osdi"
CORE_SCHEMATIC = ROOT / "cells" / "core.spice"

CHECK_CODES = (0, 128, 255)
F_TARGET = 5.5e9
OFFSETS = (1e5, 1e6, 1e7)
OFFSET_NAMES = {1e5: "100khz", 1e6: "1mhz", 1e7: "10mhz"}
BOLTZMANN = 1.380649e-23

# free-running core: the first code settles from its plain operating point, the others start
# from the loop's levels at the first; operating point from the last 2 ns before the fine window
FREE_ORDER = (128, 0, 255)
KICK = 14e-3
SETTLE_FIRST = 14e-9
SETTLE_NEXT = 8e-9
OPERATING_LENGTH = 2e-9
FINE_LENGTH = 0.95e-9
FINE_CORNER = 4e-12
FINE_CYCLES = 3
PRESET = {"vg": "v(vg)", "ct": "v(ct)", "pk": "v(xloop.pk)", "pr": "v(xloop.pr)"}

# the target code's own free-running run, long enough for the loop to settle
SETTLE_TARGET = 20e-9
DRIFT_SETTLED = 0.1

# held operating point at the target code: VG and VB from sources, loop open
HELD_FIRST_SETTLE = 6e-9
HELD_STEP_SETTLE = 2.5e-9
HELD_EDGE = 20e-12
HELD_CONDITIONS = ("base", "vg_low", "vg_high", "base", "vdd_low", "vdd_high", "base")
VB_STEP = 25e-3
VDD_STEP = 25e-3
CURRENT_STEP = 0.05
VG_PROBE = 10e-3

# supply noise is given as the density that holds its term at this level
SUPPLY_TERM_DBC = -122.0

# driven blocks, at the sweep's drive frequency and time step; the extracted core starts with
# CT at its free-running level, the replica settles from its own operating point
DRIVE_CYCLES = (2, 1)
REPLICA_CYCLES = (4, 1)
REPLICA_SPREAD = (0.8, 0.9, 1.0, 1.1, 1.2)

# model runs: two maximum steps, the finer one is the figure
MODEL_STEPS = (1e-12, 0.5e-12)
MODEL_SETTLE = 6e-9
MODEL_CYCLES = 30
MODEL_AGREE = 0.1

NOISE_CHECK = {"rppd": "w=1u l=1.65u", "rhigh": "w=0.5u l=3u"}


class ModelError(RuntimeError):
    pass


# ---- tank and pair arithmetic

def coil_loss(l_diff, r_diff, c_diff):
    """Parallel conductance of the series-R coil at the tank's own frequency, where
    R^2 + w^2 L^2 = L / C, so G = R C / L."""
    return r_diff * c_diff / l_diff


def vdp_amplitude(g_tank, g1, g3):
    """Differential peak of i = (G - g1) v + g3 v^3: (3/4) g3 A^2 = g1 - G."""
    if g3 <= 0:
        raise ModelError(f"compression g3 = {g3:.4g} A/V^3 must be positive")
    if g1 <= g_tank:
        raise ModelError(f"pair conductance {g1 * 1e3:.4g} mS does not exceed the tank loss "
                         f"{g_tank * 1e3:.4g} mS, so the model cannot oscillate")
    return math.sqrt(4.0 * (g1 - g_tank) / (3.0 * g3))


def vdp_frequency(l_diff, r_diff, c_diff, g, g1):
    """Frequency of the van der Pol tank with the series-R coil.

    The linear part gives w^2 = 1 / (L C) - (R / L)^2. The cubic's harmonics lower it by
    eps^2 / 16 with eps = (g1 - G_total) / (w C), the van der Pol result.
    """
    w2 = 1.0 / (l_diff * c_diff) - (r_diff / l_diff) ** 2
    if w2 <= 0:
        raise ModelError("the coil's resistance leaves the tank overdamped")
    w = math.sqrt(w2)
    eps = (g1 - g - coil_loss(l_diff, r_diff, c_diff)) / (w * c_diff)
    return w * (1.0 - eps ** 2 / 16.0) / (2.0 * math.pi)


def fit_pair(amplitudes, conductances):
    """g1 and g3 from the pair's conductance at several differential peaks.

    The describing function of i = -g1 v + g3 v^3 is -g1 + (3/4) g3 A^2, a straight line in A^2.
    Returns g1, g3 and the largest residual.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    conductances = np.asarray(conductances, dtype=float)
    if amplitudes.shape != conductances.shape or amplitudes.ndim != 1 or len(amplitudes) < 3:
        raise ModelError("the pair fit needs at least three amplitudes and one conductance each")
    if not np.all(np.isfinite(conductances)) or np.any(amplitudes <= 0):
        raise ModelError("the pair fit got a non-finite conductance or a non-positive amplitude")
    slope, offset = np.polyfit(amplitudes ** 2, conductances, 1)
    residual = conductances - (offset + slope * amplitudes ** 2)
    return -offset, slope / 0.75, float(np.max(np.abs(residual)))


def leeson(offset, f0, q, p_sig, noise_factor, temperature):
    """Leeson's estimate in dBc/Hz, 1/f^2 region: 10 log10[(2 F k T / P)(1 + (f0 / (2 Q df))^2)]."""
    if min(f0, q, p_sig, noise_factor, temperature) <= 0:
        raise ModelError("Leeson's estimate needs a positive f0, Q, power, noise factor and "
                         "temperature")
    kt = BOLTZMANN * temperature
    return 10.0 * math.log10(2.0 * noise_factor * kt / p_sig
                             * (1.0 + (f0 / (2.0 * q * np.asarray(offset, dtype=float))) ** 2))


def bank_fit(capacitance, share):
    """Tank capacitance of every code from the driven core at codes 0 and 255.

    capacitance[code] is the per-side capacitance and share[code] the bank's share k of the
    tank swing. Per side C = Cfixed + Ccouple (1 - k), and the bank side of the coupling MIM holds
    Cbank = Ccouple (1 - k) / k. The bank side is taken as linear in the code (equal unit cells,
    the half and quarter in proportion).
    """
    (c_low, k_low), (c_high, k_high) = (capacitance[0], share[0]), (capacitance[255], share[255])
    if k_high == k_low:
        raise ModelError("the bank's share of the swing is the same at codes 0 and 255")
    couple = (c_low - c_high) / (k_high - k_low)
    fixed = c_low - couple * (1 - k_low)
    bank_low = couple * (1 - k_low) / k_low
    bank_high = couple * (1 - k_high) / k_high
    codes = np.arange(256)
    bank = bank_low + (bank_high - bank_low) * codes / 255.0
    return fixed + spice_run.series(couple, bank), fixed, couple


def worst_error(model_f, transistors):
    """Largest |f_model / f_transistors - 1| in percent over the codes, and its code."""
    if set(model_f) != set(transistors) or not model_f:
        raise ModelError("the model and the transistors must hold the same codes")
    errors = {code: 100 * (model_f[code] / transistors[code] - 1) for code in model_f}
    code = max(errors, key=lambda key: abs(errors[key]))
    return abs(errors[code]), code


def nearest_code(frequencies, target):
    frequencies = np.asarray(frequencies, dtype=float)
    if frequencies.shape != (256,) or not np.all(np.isfinite(frequencies)):
        raise ModelError("need one finite frequency for each of the 256 codes")
    return int(np.argmin(np.abs(frequencies - target)))


# ---- phase-noise terms

def fm_term(pushing, density, offset):
    """Phase noise in dBc/Hz of a noise source that moves the frequency: L = K^2 S / (2 df^2).

    pushing is K in Hz per unit of the source, density its one-sided S in unit^2/Hz.
    """
    offset = np.asarray(offset, dtype=float)
    if not math.isfinite(pushing) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ModelError("an FM term needs a finite pushing factor and a non-negative density")
    if np.any(offset <= 0):
        raise ModelError("an FM term needs a positive offset")
    power = pushing ** 2 * np.asarray(density, dtype=float) / (2 * offset ** 2)
    if np.any(power <= 0):
        raise ModelError("an FM term with no pushing or no noise has no level in dB")
    return 10.0 * np.log10(power)


def power_sum(levels):
    """Sum of uncorrelated terms given in dB."""
    levels = np.asarray(levels, dtype=float)
    if levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ModelError("a power sum needs at least one finite term")
    return float(10.0 * np.log10(np.sum(10.0 ** (levels / 10.0))))


def pushing(f_low, f_high, x_low, x_high):
    """K = df / dx from two readings at the same step and options."""
    values = (f_low, f_high, x_low, x_high)
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a pushing factor needs finite readings")
    if x_high == x_low:
        raise ModelError("a pushing factor needs two different conditions")
    return (f_high - f_low) / (x_high - x_low)


def density_for_level(pushing_factor, offset, level):
    """Source density S that gives an FM term of level dBc/Hz at offset, unit^2/Hz."""
    if pushing_factor == 0 or not math.isfinite(pushing_factor):
        raise ModelError("no finite pushing factor to refer the level to")
    return 2 * offset ** 2 * 10.0 ** (level / 10.0) / pushing_factor ** 2


def target_label(f_target):
    """Figure label of the target frequency: 5.5 GHz reads 5g5, 5.15 GHz 5g15."""
    return f"{f_target / 1e9:g}".replace(".", "g")


# ---- decks

def schematic_device(name):
    """Width, length and fingers of one device of the core's schematic."""
    text = CORE_SCHEMATIC.read_text()
    match = re.search(rf"(?im)^{name}\s.*\bw=(\S+)\s+l=(\S+)\s+ng=(\d+)", text)
    if not match:
        raise ModelError(f"{CORE_SCHEMATIC.name} has no device {name} with w, l and ng")
    return match.group(1), match.group(2), int(match.group(3))


def level_sources(levels):
    return [f"V{line} {line} 0 {levels[line]:.6g}" for line in LINES]


def encoder_deck(codes, output="encoder.txt"):
    """Encoder line levels at the given codes, one DC point each."""
    lines = ["* model: encoder lines at the model's codes", *spice_run.deck_header(), "",
             "Vdd vdd 0 {vdd}", "Vindex index 0 0"]
    points = list(codes) + [codes[-1]]
    for bit in range(8):
        pairs = ",".join(f"{index},{(code >> bit) & 1}" for index, code in enumerate(points))
        lines.append(f"Bd{bit} d{bit} 0 v={{vdd}}*pwl(v(index),{pairs})")
    lines.append("Xenc d0 d1 d2 d3 d4 d5 d6 d7 " + " ".join(LINES) + " vdd 0 encoder")
    saves = [f"v({line})" for line in LINES]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              f"dc Vindex 0 {len(points) - 1} 1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=8",
              f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def tank_blocks(core_vdd="vdd", vb_buffer=True):
    """Everything on the tank lines but the coil, as in the macro with TEST_EN low."""
    return [
        "Xcore p n ct vg vb " + " ".join(LINES) + f" {core_vdd} 0 core",
        "Xloop p n ct vg pb nb vdd 0 amp_loop",
        "Xgmb pb nb vdd 0 gm_bias",
        *(["Xvb vb nb vdd 0 vb_buf"] if vb_buffer else []),
        "Ibias 0 ibias {ibias}",
        "Xbias vdd 0 ibias test_en tb bias",
        "Xcml vdd 0 p n test_en tb qp qn cml_div2",
        "XloadP p 0 cap_cmim w=3.16u l=3.16u",
        "XloadN n 0 cap_cmim w=3.16u l=3.16u",
    ]


FREE_COLUMNS = ("v(p)", "v(n)", "i(vtop)", "v(vb)") + tuple(PRESET.values())


def free_timing(settle):
    """Start of the saved data, the operating window, and the fine window."""
    operating = (settle - OPERATING_LENGTH, settle)
    return operating[0] - 0.1e-9, operating, (settle, settle + FINE_LENGTH)


def free_deck(levels, settle, output, preset=None):
    """The free-running core with the coil and the amplitude loop, code held.

    The run starts from its operating point with a short differential current pulse into the
    tank. With a preset, that operating point holds VG, CT and the loop's detector and set-point
    nodes at the given levels, which are released at t = 0. The run settles at the
    configuration's step and ends in a window of PWL corners every 4 ps, which hold ngspice's
    step near 1 ps there.
    """
    start, _, (fine, stop) = free_timing(settle)
    corners = int(round(FINE_LENGTH / FINE_CORNER)) + 1
    # Sparse, because KLU stops this run at 40 fs ("timestep too small") on the core with
    # MIM-decoupled cells when it starts from its operating point
    lines = ["* model: free-running core, amplitude loop closed, code held", *spice_run.deck_header(),
             ".option sparse", "", "Vdd vdd 0 {vdd}", "Vtest test_en 0 0",
             *level_sources(levels), "",
             "Xcoil p n ct coil",
             # the top source's current, through the core's supply pin
             "Vtop vdd vddcore 0",
             *tank_blocks("vddcore"), "",
             f"Ikick n p pulse(0 {KICK:g} 0 10p 10p 30p)",
             "Vfine fine 0 pwl(0 0 1n 0)", "Rfine fine 0 1k"]
    if preset:
        lines.append(".ic " + " ".join(f"{PRESET[name]}={value:.6f}"
                                       for name, value in preset.items()))
    lines += ["", ".control", "set num_threads=1",
              "save " + " ".join(FREE_COLUMNS),
              f"let index = vector({2 * corners})",
              "let pair = floor(index / 2)",
              "let odd = index - 2 * pair",
              f"let corner = (1 - odd) * pair * {FINE_CORNER:g} + odd * 1m * (pair - 2 * floor(pair / 2))",
              f"let fine = (1 - odd) * {fine:g} + corner",
              "alter @Vfine[pwl] = fine",
              f"tran 2p {stop:g} {start:g} 5p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              f"wrdata {output} " + " ".join(FREE_COLUMNS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def drive_sources(swing, ac=False):
    extra = " ac 1" if ac else ""
    return [f"Vp p ct dc 0{extra} sin(0 {swing / 2:.6g} {spice_run.F_DRIVE:.6e})",
            f"Vn n ct dc 0 sin(0 {-swing / 2:.6g} {spice_run.F_DRIVE:.6e})"]


def drive_alters(swing):
    return [f"alter @vp[sin] = [ 0 {swing / 2:.6g} {spice_run.F_DRIVE:.6e} ]",
            f"alter @vn[sin] = [ 0 {-swing / 2:.6g} {spice_run.F_DRIVE:.6e} ]"]


# differential current into P and N as a voltage, through 1 ohm transresistances
NOISE_PROBE = ["Hp dp 0 Vp 0.5", "Hn dn dp Vn -0.5", "Rdn dn 0 1g"]


def driven_deck(levels, point, bank_nets, output, noise=False):
    """The extracted core and its neighbours with P and N driven about a floating CT.

    P = CT + v/2 and N = CT - v/2, and VG is held at the loop's level, so the top source feeds
    the pair its operating current and CT finds the pair's common mode as in oscillation. CT
    starts at its free-running level. With noise, .noise of the same circuit at its operating
    point comes first; ngspice gives no .noise with KLU, so that deck runs on Sparse.
    """
    stop = sum(DRIVE_CYCLES) / spice_run.F_DRIVE
    step = spice_run.timing()[1]
    lines = ["* model: core driven at the free-running swing", *spice_run.deck_header()]
    if noise:
        lines.append(".option sparse")
    lines += ["", "Vdd vdd 0 {vdd}", "Vtest test_en 0 0", *level_sources(levels),
              f"Vvg vg 0 {point['vg']:.6g}", *drive_sources(point["swing"], noise),
              *tank_blocks(), f".ic v(ct)={point['ct']:.6f}"]
    if noise:
        lines += NOISE_PROBE
    saves = ["vp#branch", "vn#branch", "v(ct)"] + [f"v({net})" for net in bank_nets]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "option numdgt=10"]
    if noise:
        lines += noise_lines("core_noise")
    lines += ["save " + " ".join(saves),
              f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "linearize",
              f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def noise_lines(name):
    """White noise at the drive frequency and a sweep for the flicker corner. Each .noise makes
    two plots, the spectrum first, and these are the deck's first two."""
    return [f"noise v(dn) vp lin 2 {spice_run.F_DRIVE:.6e} {spice_run.F_DRIVE * 1.001:.6e}",
            "setplot noise1",
            f"wrdata {name}_f0.txt onoise_spectrum",
            "noise v(dn) vp dec 5 1e5 1e10",
            "setplot noise3",
            f"wrdata {name}_sweep.txt onoise_spectrum"]


def replica_deck(points, codes, noise_code):
    """The pair and the top source on their schematic sizes, P and N driven about a floating CT,
    at each code's VG and at several swings around its own; .noise of the pair at the operating
    point of noise_code (on Sparse, for .noise)."""
    stop = sum(REPLICA_CYCLES) / spice_run.F_DRIVE
    step = spice_run.timing()[1]
    pair_w, pair_l, pair_ng = schematic_device("XmP")
    top_w, top_l, top_ng = schematic_device("XmTop")
    lines = ["* model: pair and top source, driven at the operating current", *spice_run.deck_header(),
             ".option sparse", "",
             "Vdd vdd 0 {vdd}", "Vvg vg 0 0.5",
             f"XmTop ct vg vdd vdd sg13_lv_pmos w={top_w} l={top_l} ng={top_ng}",
             "XcCT ct 0 cap_cmim w=50u l=50u",
             *drive_sources(0.8, ac=True),
             f"XmP p n 0 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}",
             f"XmN n p 0 0 sg13_lv_nmos w={pair_w} l={pair_l} ng={pair_ng}",
             *NOISE_PROBE, "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10"]
    # .noise before any save, which would leave it nothing to record
    lines.append(f"alter vvg dc={points[noise_code]['vg']:.6g}")
    lines += noise_lines("pair_noise")
    saves = ["vp#branch", "vn#branch", "v(ct)", "i(vdd)"]
    for code in codes:
        lines.append(f"alter vvg dc={points[code]['vg']:.6g}")
        for spread in REPLICA_SPREAD:
            lines += drive_alters(points[code]["swing"] * spread)
            lines += ["save " + " ".join(saves),
                      f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "linearize",
                      f"wrdata {replica_file(code, spread)} " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def replica_file(code, spread):
    return f"replica_{code}_{spread:g}.txt"


def model_deck(parameters, codes, l_diff, r_diff):
    """The Verilog-A tank across the coil, each code at two maximum steps.

    Every run starts at the loop's 0.8 V set point on the differential voltage with the coil's
    current at zero, which is the phase of a sinusoid's peak, and the amplitude then finds its own
    level within a nanosecond or two.
    """
    first = parameters[codes[0]]
    lines = ["* model: van der Pol tank around the coil", *spice_run.deck_header(), "",
             "Xcoil p n ct coil", "Vct ct 0 0",
             f"N1 p n dco c={first['c']:.6e} g={first['g']:.6e} g1={first['g1']:.6e} "
             f"g3={first['g3']:.6e}",
             ".model dco anavarlc_dco",
             ".ic v(p)=0.4 v(n)=-0.4", "",
             ".control", f"pre_osdi {MODEL_OSDI}", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=10", "save v(p) v(n)"]
    for code in codes:
        values = parameters[code]
        period = 1.0 / vdp_frequency(l_diff, r_diff, values["c"], values["g"], values["g1"])
        stop = MODEL_SETTLE + MODEL_CYCLES * period
        for name in ("c", "g", "g1", "g3"):
            lines.append(f"alter @n1[{name}] = {values[name]:.6e}")
        for step in MODEL_STEPS:
            lines += [f"tran {step:g} {stop:.6e} 0 {step:g} uic",
                      f"wrdata {model_file(code, step)} v(p) v(n)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def model_file(code, step):
    return f"model_{code}_{step * 1e12:g}ps.txt"


def resistor_noise_deck():
    """Each kit poly resistor alone, to see that .noise counts its thermal noise."""
    lines = ["* model: kit poly resistor noise", *spice_run.deck_header(), ".option sparse", "",
             "Vin in 0 dc 0 ac 1"]
    for name, size in NOISE_CHECK.items():
        lines += [f"I{name} 0 {name} dc 1u", f"X{name} {name} 0 0 {name} {size}",
                  f"Rin{name} in {name} 1g"]
    lines += ["", ".control", "set num_threads=1", "op"]
    lines += [f"let r_{name} = v({name}) / 1u" for name in NOISE_CHECK]
    lines += [f"echo \"r_{name} = $&r_{name}\"" for name in NOISE_CHECK]
    for index, name in enumerate(NOISE_CHECK):
        lines += [f"noise v({name}) vin lin 2 1e6 1.001e6", f"setplot noise{2 * index + 1}",
                  "let density = onoise_spectrum[0]",
                  f"echo \"noise_{name} = $&density\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_timing(count):
    """Fine windows of a held run, the first after its start and each later one after a step."""
    windows = []
    for index in range(count):
        start = round(HELD_FIRST_SETTLE + index * (FINE_LENGTH + HELD_STEP_SETTLE), 15)
        windows.append((start, round(start + FINE_LENGTH, 15)))
    return windows


def held_levels(point, conditions, vg_step):
    """VG and VDD of each condition of a held run."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    moves = {"base": (0, 0), "vg_low": (-vg_step, 0), "vg_high": (vg_step, 0),
             "vdd_low": (0, -VDD_STEP), "vdd_high": (0, VDD_STEP)}
    return [(point["vg"] + moves[name][0], vdd + moves[name][1]) for name in conditions]


def step_source(name, nodes, values, windows):
    """A PWL source that holds each value through its window and steps right after it."""
    pairs = [(0.0, values[0])]
    for previous, value, window in zip(values, values[1:], windows):
        pairs += [(window[1], previous), (window[1] + HELD_EDGE, value)]
    points = " ".join(f"{t:.6g} {v:.6g}" for t, v in pairs)
    return f"{name} {nodes} pwl({points})"


def fine_source(windows):
    """Corners every 4 ps through every window, which hold ngspice's step near 1 ps there."""
    corners = int(round(FINE_LENGTH / FINE_CORNER)) + 1
    if corners % 2 == 0:
        corners += 1
    pairs = [(0.0, 0.0)]
    for start, _ in windows:
        pairs += [(start + index * FINE_CORNER, 1e-3 * (index % 2)) for index in range(corners)]
    lines = ["Vfine fine 0 pwl("]
    for first in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(f"{t:.6g} {v:g}" for t, v in pairs[first:first + 8]))
    lines.append("+ )")
    return lines + ["Rfine fine 0 1k"]


HELD_COLUMNS = ("v(p)", "v(n)", "i(vtop)", "v(xloop.pk)", "v(xloop.pr)")


def held_deck(levels, point, vb, conditions, vg_step, output):
    """The free-running core at one code with VG and VB from sources, so the loop is open.

    The run starts from its operating point with the kick of the free-running runs, and VG and
    VDD step in turn to each condition, with a fine window at the end of each.
    """
    windows = held_timing(len(conditions))
    vg, vdd = zip(*held_levels(point, conditions, vg_step))
    start, stop = windows[0][0] - 1.1e-9, windows[-1][1]
    lines = ["* model: free-running core with VG and VB held, loop open", *spice_run.deck_header(),
             ".option sparse", "",
             step_source("Vdd", "vdd 0", vdd, windows), "Vtest test_en 0 0",
             *level_sources(levels),
             step_source("Vvg", "vg 0", vg, windows), f"Vvb vb 0 {vb:.6g}", "",
             "Xcoil p n ct coil", "Vtop vdd vddcore 0",
             *tank_blocks("vddcore", vb_buffer=False), "",
             f"Ikick n p pulse(0 {KICK:g} 0 10p 10p 30p)",
             *fine_source(windows),
             "", ".control", "set num_threads=1",
             "save " + " ".join(HELD_COLUMNS),
             f"tran 2p {stop:g} {start:g} 5p",
             "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
             f"wrdata {output} " + " ".join(HELD_COLUMNS), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def held_noise_deck(levels, point):
    """.noise at the target's operating point with VG held: VB from vb_buf with its real load,
    the loop's detector against its set point, and the top source alone with its drain held at
    CT. Then VB's gain from VDD and the top source's current at VG and 10 mV either side.

    Runs on Sparse, since ngspice gives no .noise with KLU.
    """
    top_w, top_l, top_ng = schematic_device("XmTop")
    vg = point["vg"]
    span = f"dec 1 {OFFSETS[0]:g} {OFFSETS[-1]:g}"
    lines = ["* model: noise of VB, of the loop's set point and of the top source",
             *spice_run.deck_header(), ".option sparse", "",
             "Vdd vdd 0 dc {vdd} ac 1", "Vtest test_en 0 0", *level_sources(levels),
             f"Vvg vg 0 {vg:.6g}", "",
             "Xcoil p n ct coil", *tank_blocks(), "",
             f"XmTopAlone dtop vg vdd vdd sg13_lv_pmos w={top_w} l={top_l} ng={top_ng}",
             f"Vtopd dtop 0 {point['ct']:.6g}",
             "Htop ntop 0 Vtopd 1", "Rntop ntop 0 1g", "",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=10"]
    # every .noise makes two plots, the spectrum first
    for index, (output, name) in enumerate((("v(vb)", "vb_noise"),
                                            ("v(xloop.pk,xloop.pr)", "loop_noise"),
                                            ("v(ntop)", "top_noise"))):
        lines += [f"noise {output} vdd {span}", f"setplot noise{2 * index + 1}",
                  f"wrdata {name}.txt onoise_spectrum"]
    lines += [f"ac lin 1 {OFFSETS[1]:g} {OFFSETS[1]:g}",
              "let vb_gain = real(v(vb))", "echo \"vb_gain = $&vb_gain\"",
              f"dc vvg {vg - VG_PROBE:.6g} {vg + VG_PROBE:.6g} {VG_PROBE:g}",
              "let i_top = vtopd#branch[1]",
              f"let gm_top = (vtopd#branch[0] - vtopd#branch[2]) / {2 * VG_PROBE:g}",
              "echo \"i_top = $&i_top\"", "echo \"gm_top = $&gm_top\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- measurements

def free_figures(table, settle, path):
    """Frequency in the fine window, and the loop's operating point just before it."""
    _, operating, fine = free_timing(settle)
    t = column(table, "time", path)
    vd = column(table, "v(p)", path) - column(table, "v(n)", path)
    figures = {"f": waveform.frequency(t, vd, fine[0] + 50e-12, fine[1], FINE_CYCLES),
               "f_coarse": waveform.frequency(t, vd, *operating, 5)}
    t_env, a_env = waveform.envelope(t, vd)
    middle = (operating[0] + operating[1]) / 2
    first = waveform.mean(t_env, a_env, operating[0], middle)
    second = waveform.mean(t_env, a_env, middle, operating[1])
    figures["swing"] = (first + second) / 2
    figures["drift_pct_ns"] = 100 * (second - first) / second / ((middle - operating[0]) * 1e9)
    figures["i_top"] = waveform.mean(t, column(table, "i(vtop)", path), *operating)
    # levels of the last nanosecond, the start of the next code's run
    figures["preset"] = {name: waveform.mean(t, column(table, key, path), middle, operating[1])
                         for name, key in PRESET.items()}
    for name in ("vg", "ct"):
        figures[name] = waveform.mean(t, column(table, PRESET[name], path), *operating)
    figures["vb"] = waveform.mean(t, column(table, "v(vb)", path), *operating)
    return figures


def measured_mean(table, name, cycles, path):
    """Mean of a column of a driven run over its measured cycles."""
    period = 1.0 / spice_run.F_DRIVE
    t0 = cycles[0] * period
    return waveform.mean(column(table, "time", path), column(table, name, path), t0,
                         t0 + cycles[1] * period)


def driven_admittance(table, swing, cycles, bank_nets=None, path="driven table"):
    """Differential admittance of the driven circuit, and the bank's share of the swing.

    With v = V(P) - V(N) = swing sin(w t), the differential current (i_P - i_N) / 2 flows
    as through an element between P and N, so Y = C s + G across the tank.
    """
    period = 1.0 / spice_run.F_DRIVE
    t = column(table, "time", path)
    t0 = cycles[0] * period
    drive = -1j * swing
    current = (column(table, "vn#branch", path) - column(table, "vp#branch", path)) / 2
    result = {"y": phasor(t, current, spice_run.F_DRIVE, t0, cycles[1]) / drive,
              "ct": measured_mean(table, "v(ct)", cycles, path)}
    if bank_nets:
        bp, bn = bank_nets
        bank = column(table, f"v({bp})", path) - column(table, f"v({bn})", path)
        result["k"] = float(np.real(phasor(t, bank, spice_run.F_DRIVE, t0, cycles[1]) / drive))
    return result


def noise_density(path):
    """Current noise density of the first point of a .noise run, A^2/Hz."""
    table = read_table(path, "frequency")
    return float(column(table, "onoise_spectrum", path)[0] ** 2)


def flicker_corner(path, white):
    """Highest frequency at which the noise is still twice the white level, or 0 if none."""
    table = read_table(path, "frequency")
    frequency = column(table, "frequency", path)
    density = column(table, "onoise_spectrum", path) ** 2
    above = np.nonzero(density >= 2 * white)[0]
    if len(above) == 0:
        return 0.0
    last = above[-1]
    if last + 1 >= len(frequency):
        raise ModelError(f"{path}: the noise is still above twice the white level at "
                         f"{frequency[-1]:.3g} Hz")
    # log-log interpolation to the crossing
    x = np.log(frequency[last:last + 2])
    y = np.log(density[last:last + 2])
    return float(np.exp(x[0] + (math.log(2 * white) - y[0]) * (x[1] - x[0]) / (y[1] - y[0])))


def window_figures(table, windows, path):
    """Frequency, swing, top-source current, PK and PR in each fine window of a held run, and
    the swing's drift over the nanosecond before it. The swing leaves out the window's last
    half cycle, which a run that ends there cuts short."""
    t = column(table, "time", path)
    vd = column(table, "v(p)", path) - column(table, "v(n)", path)
    t_env, a_env = waveform.envelope(t, vd)
    figures = []
    for start, stop in windows:
        first = waveform.mean(t_env, a_env, start - 1e-9, start - 0.5e-9)
        second = waveform.mean(t_env, a_env, start - 0.5e-9, start)
        figures.append({
            "f": waveform.frequency(t, vd, start + 50e-12, stop, FINE_CYCLES),
            "swing": waveform.mean(t_env, a_env, start, stop - 0.15e-9),
            "drift_pct_ns": 100 * (second - first) / second / 0.5,
            "i_top": waveform.mean(t, column(table, "i(vtop)", path), start, stop),
            "pk": waveform.mean(t, column(table, "v(xloop.pk)", path), start, stop),
            "pr": waveform.mean(t, column(table, "v(xloop.pr)", path), start, stop),
        })
    return figures


def noise_levels(path):
    """Output noise density at each of the offsets, unit^2/Hz."""
    table = read_table(path, "frequency")
    frequency = column(table, "frequency", path)
    if len(frequency) != len(OFFSETS) or not np.allclose(frequency, OFFSETS, rtol=1e-6):
        raise ModelError(f"{path}: noise not at {', '.join(f'{f:g}' for f in OFFSETS)} Hz")
    return column(table, "onoise_spectrum", path) ** 2


def logged_values(path, names):
    text = pathlib.Path(path).read_text()
    values = {}
    for name in names:
        match = re.search(rf"(?m)^{name} = (\S+)\s*$", text)
        if not match:
            raise ModelError(f"{path}: no '{name} = ...' line")
        values[name] = float(match.group(1))
    return values


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise ModelError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}")




# ---- bench steps

def check_model_build():
    if not MODEL_OSDI.is_file():
        raise ModelError(f"{MODEL_OSDI.relative_to(ROOT)} is missing; run make model")
    if MODEL_OSDI.stat().st_mtime < MODEL_SOURCE.stat().st_mtime:
        raise ModelError(f"{MODEL_OSDI.relative_to(ROOT)} is older than "
                         f"{MODEL_SOURCE.relative_to(ROOT)}; run make model")


def resistor_check(folder, temperature, cpu):
    """Each kit poly resistor's .noise against 4kT/R; outside 10 % fails."""
    cpu["resistors"] = simulate(folder, "resistors", resistor_noise_deck(), [])
    logged = logged_values(folder / "resistors.log",
                           [f"{kind}_{name}" for name in NOISE_CHECK for kind in ("r", "noise")])
    ratio = {}
    for name in NOISE_CHECK:
        resistance = logged[f"r_{name}"]
        ratio[name] = logged[f"noise_{name}"] ** 2 / (4 * BOLTZMANN * temperature * resistance)
        if not 0.9 < ratio[name] < 1.1:
            raise ModelError(f"{name} gives {ratio[name]:.3f} of its thermal noise in .noise")
    return ratio


def encoder_levels(folder, codes, cpu, name):
    """Line levels at each code, {code: {line: volts}}; a line between 10 % and 90 % of VDD fails."""
    output = f"{name}.txt"
    cpu[name] = simulate(folder, name, encoder_deck(codes, output), [output])
    table = read_table(folder / output, "v-sweep")
    vdd = float(os.environ["SIGNOFF_VDD"])
    levels = {}
    for index, code in enumerate(codes):
        levels[code] = {line: float(column(table, f"v({line})", output)[index]) for line in LINES}
        for line, level in levels[code].items():
            if 0.1 * vdd < level < 0.9 * vdd:
                raise ModelError(f"encoder line {line} at {level:.3f} V at code {code}")
    return levels


def free_run(folder, levels, code, settle, preset, cpu):
    output = f"free_{code}.txt"
    cpu[f"free_{code}"] = simulate(folder, f"free_{code}",
                                   free_deck(levels, settle, output, preset), [output])
    return free_figures(read_table(folder / output, "time"), settle, output)


def free_runs(folder, levels, cpu):
    """The free-running core at each check code, the first from its plain operating point and
    the others from the levels that the loop reached at the first."""
    free, preset = {}, None
    for code in FREE_ORDER:
        settle = SETTLE_NEXT if preset else SETTLE_FIRST
        free[code] = free_run(folder, levels[code], code, settle, preset, cpu)
        preset = preset or free[code]["preset"]
    return free


def driven_run(folder, levels, point, bank_nets, code, cpu, noise=False):
    output = f"driven_{code}.txt"
    outputs = [output] + (["core_noise_f0.txt", "core_noise_sweep.txt"] if noise else [])
    cpu[f"driven_{code}"] = simulate(folder, f"driven_{code}",
                                     driven_deck(levels, point, bank_nets, output, noise), outputs)
    return driven_admittance(read_table(folder / output, "time"), point["swing"], DRIVE_CYCLES,
                             bank_nets, output)


def find_target(driven, l_diff, r_diff, f_target):
    """Code nearest f_target from the bank's share of the swing at codes 0 and 255."""
    w_drive = 2 * math.pi * spice_run.F_DRIVE
    c_side = {code: 2 * float(np.imag(driven[code]["y"])) / w_drive for code in CHECK_CODES}
    share = {code: driven[code]["k"] for code in CHECK_CODES}
    c_codes, c_fixed, c_couple = bank_fit(c_side, share)
    target = nearest_code(spice_run.tank_frequency(l_diff, c_codes, r_diff), f_target)
    if target in CHECK_CODES:
        raise ModelError(f"code {target} is nearest {f_target / 1e9:g} GHz, which is already a "
                         "check code")
    bank = {"c_fixed_side": c_fixed, "c_couple_side": c_couple,
            "c_128_predicted": float(c_codes[128]), "c_128_driven": c_side[128]}
    return target, bank


def settled_target(folder, levels, target, free, cpu):
    """The target code's own free-running run from the loop's levels at the nearest check code,
    long enough for the loop to settle."""
    nearest = min(CHECK_CODES, key=lambda code: abs(code - target))
    return free_run(folder, levels, target, SETTLE_TARGET, free[nearest]["preset"], cpu)


def replica_fits(folder, points, codes, target, driven, cpu):
    """g1 and g3 at each code's VG from the pair and top source replica, and the tank loss
    left when the pair's own conductance is taken out of the driven core's."""
    outputs = [replica_file(code, spread) for code in codes for spread in REPLICA_SPREAD]
    outputs += ["pair_noise_f0.txt"]
    cpu["replica"] = simulate(folder, "replica", replica_deck(points, codes, target), outputs)
    w_drive = 2 * math.pi * spice_run.F_DRIVE
    parameters = {}
    for code in codes:
        swing = points[code]["swing"]
        real, currents = [], []
        for spread in REPLICA_SPREAD:
            name = replica_file(code, spread)
            table = read_table(folder / name, "time")
            real.append(float(np.real(
                driven_admittance(table, swing * spread, REPLICA_CYCLES, None, name)["y"])))
            currents.append(-measured_mean(table, "i(vdd)", REPLICA_CYCLES, name))
        g1, g3, residual = fit_pair([swing * spread for spread in REPLICA_SPREAD], real)
        at_swing = REPLICA_SPREAD.index(1.0)
        c_diff = float(np.imag(driven[code]["y"])) / w_drive
        parameters[code] = {
            "code": code, "c": c_diff, "c_side": 2 * c_diff,
            "g": float(np.real(driven[code]["y"])) - real[at_swing], "g1": g1, "g3": g3,
            "fit_residual": residual, "vg": points[code]["vg"], "swing": swing,
            "ct": points[code]["ct"], "ct_driven": driven[code]["ct"],
            "i_replica": currents[at_swing],
        }
        if parameters[code]["g"] <= 0:
            raise ModelError(f"code {code}: tank loss {parameters[code]['g'] * 1e3:.3g} mS left "
                             "after the pair's conductance is taken out")
    return parameters


def model_runs(folder, parameters, codes, l_diff, r_diff, free, cpu):
    """The Verilog-A tank at every code, at two steps; adds the model's and the transistors'
    figures to parameters."""
    outputs = [model_file(code, step) for code in codes for step in MODEL_STEPS]
    cpu["model"] = simulate(folder, "model", model_deck(parameters, codes, l_diff, r_diff),
                            outputs)
    for code in codes:
        values = parameters[code]
        period = 1.0 / vdp_frequency(l_diff, r_diff, values["c"], values["g"], values["g1"])
        runs = []
        for step in MODEL_STEPS:
            name = model_file(code, step)
            table = read_table(folder / name, "time")
            t = column(table, "time", name)
            vd = column(table, "v(p)", name) - column(table, "v(n)", name)
            t_env, a_env = waveform.envelope(t, vd)
            runs.append((waveform.frequency(t, vd, MODEL_SETTLE, t[-1], 20),
                         waveform.mean(t_env, a_env, MODEL_SETTLE, t[-1] - period)))
        change = 100 * abs(runs[-1][0] / runs[0][0] - 1)
        if change > MODEL_AGREE:
            raise ModelError(f"code {code}: the model's frequency moved {change:.3f} % from a "
                             f"{MODEL_STEPS[0] * 1e12:g} ps to a {MODEL_STEPS[-1] * 1e12:g} ps step")
        values["f_model"], values["amplitude_model"] = runs[-1]
        values["f_model_coarse_step"] = runs[0][0]
        values["g_coil"] = coil_loss(l_diff, r_diff, values["c"])
        values["f_equation"] = vdp_frequency(l_diff, r_diff, values["c"], values["g"], values["g1"])
        values["amplitude_equation"] = vdp_amplitude(values["g"] + values["g_coil"], values["g1"],
                                                     values["g3"])
        if code in free:
            values["f_transistors"] = free[code]["f"]
            values["amplitude_transistors"] = free[code]["swing"]
            values["i_top"] = free[code]["i_top"]
            values["drift_pct_ns"] = free[code]["drift_pct_ns"]
            if code in CHECK_CODES:
                values["f_err_pct"] = 100 * (values["f_model"] / values["f_transistors"] - 1)


def leeson_term(folder, values, temperature):
    """Leeson's estimate for the pair, tank and feeds, with P_sig from the settled transistor
    swing and F from the driven core's .noise."""
    g_loss = values["g"] + values["g_coil"]
    kt = BOLTZMANN * temperature
    s_core = noise_density(folder / "core_noise_f0.txt")
    s_pair = noise_density(folder / "pair_noise_f0.txt")
    noise_factor = (s_core + 4 * kt * values["g_coil"]) / (4 * kt * g_loss)
    f0 = values["f_model"]
    q_loaded = 2 * math.pi * f0 * values["c"] / g_loss
    p_sig = values["amplitude_transistors"] ** 2 / 2 * g_loss
    levels = {offset: float(leeson(offset, f0, q_loaded, p_sig, noise_factor, temperature))
              for offset in OFFSETS}
    return {"estimate": True, "f0": f0, "q_loaded": q_loaded, "p_sig": p_sig,
            "p_sig_model_swing": values["amplitude_model"] ** 2 / 2 * g_loss,
            "noise_factor": noise_factor, "kt": kt, "g_loss": g_loss,
            "noise_core": s_core, "noise_pair": s_pair,
            "flicker_corner": flicker_corner(folder / "core_noise_sweep.txt", s_core),
            "phase_noise_dbc": levels}


def held_noise(folder, levels, point, cpu):
    """Densities at the offsets: VB (V^2/Hz), PK against PR (V^2/Hz), the top source's drain
    current (A^2/Hz); VB's gain from VDD, the top source's current and gm."""
    outputs = ["vb_noise.txt", "loop_noise.txt", "top_noise.txt"]
    cpu["held_noise"] = simulate(folder, "held_noise", held_noise_deck(levels, point), outputs)
    logged = logged_values(folder / "held_noise.log", ["vb_gain", "i_top", "gm_top"])
    if logged["gm_top"] <= 0 or logged["i_top"] <= 0:
        raise ModelError(f"top source alone: {logged['i_top'] * 1e3:.4g} mA, "
                         f"gm {logged['gm_top'] * 1e3:.4g} mS")
    result = {name.split("_")[0]: noise_levels(folder / name) for name in outputs}
    result.update(logged)
    return result


def held_runs(folder, levels, point, vb, vg_step, cpu):
    """Frequency windows with VG and VB held: one run through the VG and VDD steps, and one
    from its own operating point at each VB, since the feeds settle VB too slowly for a step."""
    runs = {"steps": (HELD_CONDITIONS, vb), "vb_low": (("base",), vb - VB_STEP),
            "vb_high": (("base",), vb + VB_STEP)}
    windows = {}
    for name, (conditions, vb_level) in runs.items():
        output = f"held_{name}.txt"
        deck = held_deck(levels, point, vb_level, conditions, vg_step, output)
        cpu[f"held_{name}"] = simulate(folder, f"held_{name}", deck, [output])
        figures = window_figures(read_table(folder / output, "time"),
                                 held_timing(len(conditions)), output)
        windows[name] = dict(zip(conditions, figures)) if name != "steps" else figures
    steps = dict(zip(HELD_CONDITIONS, windows["steps"]))
    steps["bases"] = [figures for condition, figures in zip(HELD_CONDITIONS, windows["steps"])
                      if condition == "base"]
    steps["vb_low"], steps["vb_high"] = windows["vb_low"]["base"], windows["vb_high"]["base"]
    return steps


def pushing_factors(windows, point, vb, vg_step):
    """K of VB, VG, the swing, the top source's current and VDD, with each frequency difference
    and the spread of the base windows."""
    low, high = windows["vg_low"], windows["vg_high"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    factors = {
        "vb": pushing(windows["vb_low"]["f"], windows["vb_high"]["f"], vb - VB_STEP, vb + VB_STEP),
        "vg": pushing(low["f"], high["f"], point["vg"] - vg_step, point["vg"] + vg_step),
        "swing": pushing(low["f"], high["f"], low["swing"], high["swing"]),
        "current": pushing(low["f"], high["f"], low["i_top"], high["i_top"]),
        "vdd": pushing(windows["vdd_low"]["f"], windows["vdd_high"]["f"], vdd - VDD_STEP,
                       vdd + VDD_STEP),
        "dpk_dswing": pushing(low["pk"], high["pk"], low["swing"], high["swing"]),
        "dpkpr_dswing": pushing(low["pk"] - low["pr"], high["pk"] - high["pr"], low["swing"],
                                high["swing"]),
        "dswing_dvg": pushing(low["swing"], high["swing"], point["vg"] - vg_step,
                              point["vg"] + vg_step),
        "dswing_dvdd": pushing(windows["vdd_low"]["swing"], windows["vdd_high"]["swing"],
                               vdd - VDD_STEP, vdd + VDD_STEP),
    }
    # the first base window and the VB runs are read at the same time from the start, the other
    # base windows after steps, so each group has its own check
    bases = [figures["f"] for figures in windows["bases"][1:]]
    differences = {
        "vb": windows["vb_high"]["f"] - windows["vb_low"]["f"],
        "vg": high["f"] - low["f"],
        "vdd": windows["vdd_high"]["f"] - windows["vdd_low"]["f"],
        "spread": max(bases) - min(bases),
        "vb_midpoint": (windows["vb_high"]["f"] + windows["vb_low"]["f"]) / 2
                       - windows["bases"][0]["f"],
    }
    return factors, differences


def phase_noise_terms(leeson_levels, factors, noise):
    """Every term at the offsets, in dBc/Hz, and the supply density that holds the supply's
    term at SUPPLY_TERM_DBC."""
    if factors["dpk_dswing"] <= 0:
        raise ModelError(f"PK moves {factors['dpk_dswing']:.3g} V a volt of swing, so the loop's "
                         "noise cannot be referred to the swing")
    offsets = np.array(OFFSETS)
    terms = {
        "pair": np.array([leeson_levels[offset] for offset in OFFSETS]),
        "vb": fm_term(factors["vb"], noise["vb"], offsets),
        "loop": fm_term(factors["swing"], noise["loop"] / factors["dpk_dswing"] ** 2, offsets),
        "top_bound": fm_term(factors["current"], noise["top"], offsets),
    }
    total = np.array([power_sum([terms[name][index] for name in terms])
                      for index in range(len(OFFSETS))])
    # inside the loop's bandwidth the swing is held, so VG takes back what VDD does to it;
    # VB follows VDD through vb_buf in the macro
    supply_closed = (factors["vdd"] - factors["vg"] * factors["dswing_dvdd"]
                     / factors["dswing_dvg"] + factors["vb"] * noise["vb_gain"])
    supply_open = factors["vdd"] + factors["vb"] * noise["vb_gain"]
    supply = {
        "k_closed": supply_closed, "k_open": supply_open,
        "density_closed": [density_for_level(supply_closed, offset, SUPPLY_TERM_DBC)
                           for offset in OFFSETS],
        "density_open": [density_for_level(supply_open, offset, SUPPLY_TERM_DBC)
                         for offset in OFFSETS],
    }
    return terms, total, supply


def cpu_line(started, cpu):
    elapsed = os.times()
    total = (elapsed.children_user + elapsed.children_system
             - started.children_user - started.children_system)
    return (f"# CPU {total:.1f} s of ngspice: "
            + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))


def print_model(parameters, codes, target, label, free, bank, worst, coil):
    l_diff, r_diff = coil
    print(f"# coil {l_diff * 1e9:.4g} nH, {r_diff:.4g} ohm differential; "
          f"bank fit: Cfixed {bank['c_fixed_side'] * 1e15:.1f} fF, Ccouple "
          f"{bank['c_couple_side'] * 1e15:.1f} fF a side, code 128 predicted "
          f"{bank['c_128_predicted'] * 1e15:.1f} fF against {bank['c_128_driven'] * 1e15:.1f} fF")
    for code in CHECK_CODES + (target,):
        values = parameters[code]
        print(f"# code {code}: VG {values['vg']:.4f} V, top source {values['i_top'] * 1e3:.3f} mA "
              f"(replica {values['i_replica'] * 1e3:.3f} mA), swing drift "
              f"{values['drift_pct_ns']:+.2f} %/ns, 5 ps reading "
              f"{free[code]['f_coarse'] / 1e9:.4f} GHz, equation {values['f_equation'] / 1e9:.4f} GHz "
              f"and {values['amplitude_equation']:.4f} V")
    figure("f_err_pct", worst)
    for code in codes:
        values = parameters[code]
        name = f"{code}" if code in CHECK_CODES else label
        figure(f"f_model_{name}_ghz", values["f_model"] / 1e9)
        figure(f"f_transistors_{name}_ghz", values["f_transistors"] / 1e9)
        figure(f"amplitude_transistors_{name}_v", values["amplitude_transistors"])
        figure(f"amplitude_model_{name}_v", values["amplitude_model"])
        figure(f"c_diff_{name}_ff", values["c"] * 1e15)
        figure(f"g_{name}_ms", values["g"] * 1e3)
        figure(f"g1_{name}_ms", values["g1"] * 1e3)
        figure(f"g3_{name}_ma_v3", values["g3"] * 1e3)
    figure(f"code_{label}", target)
    figure(f"swing_drift_{label}_pct_ns", parameters[target]["drift_pct_ns"])


def print_phase_noise(leeson_figures, factors, differences, noise, windows, terms, total, supply,
                      target, settled):
    kt = leeson_figures["kt"]
    print(f"# Leeson estimate at code {target}: noise density {leeson_figures['noise_core']:.4g} "
          f"A^2/Hz from the core, {leeson_figures['noise_pair']:.4g} from the pair alone, 4kT G "
          f"{4 * kt * leeson_figures['g_loss']:.4g}; P_sig from the settled transistor swing, "
          f"{leeson_figures['p_sig_model_swing'] * 1e3:.4g} mW at the model's swing")
    if not settled:
        print(f"# the target's swing still drifts more than {DRIFT_SETTLED:g} %/ns, so the "
              "phase-noise figures are bounds")
    figure("noise_factor", leeson_figures["noise_factor"])
    figure("q_loaded", leeson_figures["q_loaded"])
    figure("p_sig_mw", leeson_figures["p_sig"] * 1e3)
    figure("f0_ghz", leeson_figures["f0"] / 1e9)
    figure("kt_zj", kt * 1e21)
    print("# phase noise: Leeson's estimate, 1/f^2 region, flicker noise not included")
    for offset in OFFSETS:
        figure(f"pn_{OFFSET_NAMES[offset]}_dbc", leeson_figures["phase_noise_dbc"][offset])
    figure("flicker_corner_mhz", leeson_figures["flicker_corner"] / 1e6)

    print("# held operating point, loop open: frequency in each fine window")
    for name in ("vb_low", "vb_high") + HELD_CONDITIONS[1:3] + HELD_CONDITIONS[4:6]:
        values = windows[name]
        print(f"#   {name}: {values['f'] / 1e9:.6f} GHz, swing {values['swing']:.4f} V "
              f"(drift {values['drift_pct_ns']:+.2f} %/ns), top source "
              f"{values['i_top'] * 1e3:.4f} mA, PK {values['pk']:.4f} V, PR {values['pr']:.4f} V")
    for index, values in enumerate(windows["bases"]):
        print(f"#   base {index + 1}: {values['f'] / 1e9:.6f} GHz, swing {values['swing']:.4f} V "
              f"(drift {values['drift_pct_ns']:+.2f} %/ns), top source "
              f"{values['i_top'] * 1e3:.4f} mA, PK {values['pk']:.4f} V, PR {values['pr']:.4f} V")
    figure("df_vb_mhz", differences["vb"] / 1e6)
    figure("df_vg_mhz", differences["vg"] / 1e6)
    figure("df_vdd_mhz", differences["vdd"] / 1e6)
    figure("df_base_spread_mhz", differences["spread"] / 1e6)
    figure("df_vb_midpoint_mhz", differences["vb_midpoint"] / 1e6)
    figure("k_vb_mhz_v", factors["vb"] / 1e6)
    figure("k_vg_mhz_v", factors["vg"] / 1e6)
    figure("k_swing_mhz_v", factors["swing"] / 1e6)
    figure("k_top_mhz_ma", factors["current"] / 1e9)
    figure("k_vdd_held_mhz_v", factors["vdd"] / 1e6)
    figure("dpk_dswing", factors["dpk_dswing"])
    # PR follows CT through an RC of about 5 ns and has not settled in the windows
    print(f"# PK - PR moved {factors['dpkpr_dswing']:.4g} V a volt of swing, with PR unsettled; "
          "the loop's noise is referred by dPK/dA")
    figure("vb_supply_gain", noise["vb_gain"])
    figure("gm_top_ms", noise["gm"] * 1e3)

    print("# noise densities: VB from vb_buf with gm_bias and its load, PK against PR with VG "
          "held, the top source's drain current alone")
    for index, offset in enumerate(OFFSETS):
        name = OFFSET_NAMES[offset]
        figure(f"s_vb_{name}_nv_rthz", math.sqrt(noise["vb"][index]) * 1e9)
        figure(f"s_loop_{name}_nv_rthz", math.sqrt(noise["loop"][index]) * 1e9)
        figure(f"s_top_{name}_pa_rthz", math.sqrt(noise["top"][index]) * 1e12)

    print("# phase-noise terms, L = 10 log10(K^2 S / (2 df^2)); the loop's term treats every "
          "offset as inside its bandwidth, and the top source's is an open-loop bound")
    for index, offset in enumerate(OFFSETS):
        name = OFFSET_NAMES[offset]
        for term, levels in terms.items():
            figure(f"pn_{term}_{name}_dbc", levels[index])
        figure(f"pn_total_{name}_dbc", total[index])
    print(f"# supply: K {supply['k_closed'] / 1e6:.4g} MHz/V with the swing held by the loop and "
          f"VB following VDD, {supply['k_open'] / 1e6:.4g} MHz/V with VG held; densities that "
          f"hold the supply's term at {SUPPLY_TERM_DBC:g} dBc/Hz, not in the total")
    figure("k_supply_mhz_v", supply["k_closed"] / 1e6)
    figure("k_supply_open_mhz_v", supply["k_open"] / 1e6)
    for index, offset in enumerate(OFFSETS):
        name = OFFSET_NAMES[offset]
        figure(f"supply_density_{name}_nv_rthz", math.sqrt(supply["density_closed"][index]) * 1e9)
        figure(f"supply_density_open_{name}_nv_rthz",
               math.sqrt(supply["density_open"][index]) * 1e9)


def main():
    started = os.times()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    f_target = float(os.environ.get("SIGNOFF_F_TARGET", F_TARGET))
    label = target_label(f_target)
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    l_diff, r_diff = spice_run.coil_values(netlist)
    bank_nets = [spice_run.core_net(netlist, "bp"), spice_run.core_net(netlist, "bn")]
    check_model_build()
    cpu = {}

    # kit poly resistors in .noise
    noise_ratio = resistor_check(folder, temperature, cpu)

    # free-running core, then the core driven at its swing and VG
    levels = encoder_levels(folder, CHECK_CODES, cpu, "encoder")
    free = free_runs(folder, levels, cpu)
    points = {code: {name: free[code][name] for name in ("swing", "vg", "ct")}
              for code in CHECK_CODES}
    driven = {code: driven_run(folder, levels[code], points[code], bank_nets, code, cpu)
              for code in CHECK_CODES}

    # target code, its own settled run, and the core driven there with .noise
    target, bank = find_target(driven, l_diff, r_diff, f_target)
    codes = CHECK_CODES + (target,)
    levels.update(encoder_levels(folder, (target,), cpu, "encoder_target"))
    free[target] = settled_target(folder, levels[target], target, free, cpu)
    points[target] = {name: free[target][name] for name in ("swing", "vg", "ct", "vb")}
    settled = abs(free[target]["drift_pct_ns"]) <= DRIFT_SETTLED
    driven[target] = driven_run(folder, levels[target], points[target], bank_nets, target, cpu,
                                noise=True)

    # replica fits and the model in ngspice
    parameters = replica_fits(folder, points, codes, target, driven, cpu)
    model_runs(folder, parameters, codes, l_diff, r_diff, free, cpu)
    worst, _ = worst_error({code: parameters[code]["f_model"] for code in CHECK_CODES},
                           {code: parameters[code]["f_transistors"] for code in CHECK_CODES})

    # noise terms at the target
    leeson_figures = leeson_term(folder, parameters[target], temperature)
    noise = held_noise(folder, levels[target], points[target], cpu)
    noise["gm"] = noise.pop("gm_top")
    vg_step = CURRENT_STEP * noise["i_top"] / noise["gm"]
    windows = held_runs(folder, levels[target], points[target], points[target]["vb"], vg_step, cpu)
    factors, differences = pushing_factors(windows, points[target], points[target]["vb"], vg_step)
    terms, total, supply = phase_noise_terms(leeson_figures["phase_noise_dbc"], factors, noise)

    # figures
    print(cpu_line(started, cpu))
    print_model(parameters, codes, target, label, free, bank, worst, (l_diff, r_diff))
    print_phase_noise(leeson_figures, factors, differences, noise, windows, terms, total, supply,
                      target, settled)
    for name, ratio in noise_ratio.items():
        figure(f"{name}_noise_ratio", ratio)

    leeson_figures["phase_noise_dbc"] = {f"{offset:g}": value for offset, value
                                         in leeson_figures["phase_noise_dbc"].items()}
    record = {
        "about": "SI units; c, g, g1 and g3 are the model's parameters between P and N, "
                 "c_side the per-side capacitance; every phase-noise figure is an estimate",
        "corner": os.environ.get("SIGNOFF_CORNER"), "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "coil": {"l_diff": l_diff, "r_diff": r_diff},
        "codes": {str(code): parameters[code] for code in codes},
        "f_target": f_target, "code_target": target, f"code_{label}": target,
        "bank": bank,
        "leeson": leeson_figures,
        "phase_noise": {
            "estimate": True, "settled": settled,
            "offsets": list(OFFSETS),
            "terms_dbc": {name: [float(value) for value in levels] for name, levels in terms.items()},
            "total_dbc": [float(value) for value in total],
            "pushing": factors, "differences": differences, "vg_step": vg_step,
            "densities": {name: [float(value) for value in noise[name]]
                          for name in ("vb", "loop", "top")},
            "vb_supply_gain": noise["vb_gain"], "gm_top": noise["gm"], "i_top_alone": noise["i_top"],
            "supply": supply,
        },
        "f_err_pct": worst,
    }
    (folder / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (ModelError, SpiceError, waveform.WaveformError, KeyError, OSError) as error:
        sys.exit(f"model: {error}")
