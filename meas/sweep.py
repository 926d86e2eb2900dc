"""Code sweep: tank frequency of all 256 codes from per-cell capacitance, and the steps between them."""

import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

CODES = 256
UNITS = [f"xu{u}" for u in range(64)]
LSB_CELLS = {"xhalf": "var_half", "xquarter": "var_quarter"}
CELLS = UNITS + list(LSB_CELLS)
# gate width of one varactor side (cells/var_unit.spice and the LSB cells)
VARACTOR_WIDTH = {"unit": 5.4e-6, "xhalf": 2.7e-6, "xquarter": 1.35e-6}
CHECK_CODES = (0, 128, 255)

# drive, at the tank's regulated swing and the bank's share of it behind the coupling MIM
F_DRIVE = 5.5e9
TANK_PEAK = 0.4
BANK_PEAK = 0.35
# tank common mode, the pair's Vgs at its regulated current (0.68 V at code 0, 0.61 V at
# code 255 in the core bench at typical)
TANK_CM = 0.65

# one fixed time step for every cell and every code, 100 points a drive period
POINTS = 100
SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
CORE_SETTLE_CYCLES = 2


class SweepError(RuntimeError):
    pass


# ---- tank arithmetic

def tank_frequency(l_diff, c_side, r_diff=0.0):
    """Oscillation frequency of a differential coil (series R) across a tank of c_side a side.

    The two sides are in series across the coil, so the differential capacitance is c_side / 2.
    With the coil's series resistance the tank's admittance is real where
    w^2 = 1 / (L C) - (R / L)^2.
    """
    c_diff = np.asarray(c_side, dtype=float) / 2.0
    if l_diff <= 0 or np.any(c_diff <= 0) or r_diff < 0:
        raise SweepError("tank needs a positive inductance and capacitance")
    w2 = 1.0 / (l_diff * c_diff) - (r_diff / l_diff) ** 2
    if np.any(w2 <= 0):
        raise SweepError("the coil's resistance leaves the tank overdamped")
    return np.sqrt(w2) / (2.0 * math.pi)


def series(c_a, c_b):
    return c_a * c_b / (c_a + c_b)


def steps(codes, freqs):
    """Steps f(n + 1) - f(n) in code order, for every code 0 to 255 given once, in any order.

    The steps are taken in code order, never in frequency order, so a code that lowers the
    frequency shows as a negative step.
    """
    codes = np.asarray(codes)
    freqs = np.asarray(freqs, dtype=float)
    if codes.shape != freqs.shape or codes.ndim != 1:
        raise SweepError("codes and frequencies differ in shape")
    if not np.all(np.isfinite(freqs)):
        raise SweepError("non-finite frequency")
    if not np.all(codes == np.round(codes)):
        raise SweepError("non-integer code")
    codes = codes.astype(int)
    if sorted(codes.tolist()) != list(range(CODES)):
        missing = sorted(set(range(CODES)) - set(codes.tolist()))
        raise SweepError(f"codes must be 0 to {CODES - 1}, each once; missing {missing[:8]}")
    order = np.argsort(codes)
    return np.diff(freqs[order])


def phasor(t, x, freq, t0, cycles):
    """Fundamental of x over whole cycles from t0, as X with x = Re(X exp(j w t)).

    t must be a uniform grid (linearized) with a whole number of points a period.
    """
    t = np.asarray(t, dtype=float)
    x = np.asarray(x, dtype=float)
    period = 1.0 / freq
    t1 = t0 + cycles * period
    dt = t[1] - t[0]
    if t[0] > t0 + dt / 2 or t[-1] < t1 - dt / 2:
        raise SweepError(f"window {t0:.4g} to {t1:.4g} s lies outside the run "
                         f"({t[0]:.4g} to {t[-1]:.4g} s); the run may have been cut short")
    first = int(round((t0 - t[0]) / dt))
    count = int(round(cycles * period / dt))
    if abs(count * dt - cycles * period) > 1e-3 * dt:
        raise SweepError("the time grid does not hold a whole number of points a cycle")
    tw = t[first:first + count]
    xw = x[first:first + count]
    if not np.allclose(np.diff(tw), dt, rtol=1e-6, atol=0):
        raise SweepError("time grid is not uniform")
    return 2.0 * np.mean(xw * np.exp(-2j * math.pi * freq * tw))


# ---- simulator output

_NUMBER = re.compile(r"^[-+]?\d\.(\d+)e[-+]\d\d\d?$", re.IGNORECASE)


def read_table(path, scale):
    """An ngspice wrdata table (wr_singlescale, wr_vecnames) whose first column is scale."""
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise SweepError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise SweepError(f"{path}: empty file")
    names = [name.lower() for name in lines[0].split()]
    if not names or names[0] != scale:
        raise SweepError(f"{path}: no header line starting with '{scale}'")
    if len(set(names)) != len(names):
        raise SweepError(f"{path}: repeated column in the header")
    rows, digits = [], None
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise SweepError(f"{path}:{number}: {len(fields)} columns, header has {len(names)}")
        for field in fields:
            match = _NUMBER.match(field)
            if not match:
                raise SweepError(f"{path}:{number}: not a number: {field[:40]}")
            # wrdata gives every value the same digits, so a shorter one is a cut-off line
            digits = digits or len(match.group(1))
            if len(match.group(1)) != digits:
                raise SweepError(f"{path}:{number}: cut-off value {field[:40]}")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise SweepError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: non-finite value")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise SweepError(f"{path}: {scale} does not increase")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(table, name, path="table"):
    try:
        return table[name.lower()]
    except KeyError:
        raise SweepError(f"{path}: no column {name}") from None


# ---- netlist

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*",
                         text.strip().lower())
    if not match:
        raise SweepError(f"not a SPICE number: {text}")
    return float(match.group(1)) * _SUFFIX.get(match.group(2), 1.0)


def subckt_body(netlist, name):
    match = re.search(rf"(?ims)^\s*\.subckt\s+{name}\b(.*?)^\s*\.ends\b", netlist)
    if not match:
        raise SweepError(f"netlist has no subcircuit {name}")
    return match.group(1)


def coil_values(netlist):
    """Differential inductance and series resistance of the coil subcircuit."""
    body = subckt_body(netlist, "coil")
    inductance = resistance = 0.0
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or fields[0].startswith("*"):
            continue
        kind = fields[0][0].lower()
        if kind == "l":
            inductance += spice_number(fields[3])
        elif kind == "r":
            resistance += spice_number(fields[3])
    if inductance <= 0:
        raise SweepError("coil subcircuit has no inductor")
    return inductance, resistance


def core_net(netlist, name, core="xcore"):
    """Name of a core net below the core instance, for the schematic or an extracted core.

    name is the schematic's path inside the core, for example bp or xu10/k. The schematic core
    holds the cell as an instance (net xcore.xu10.k); an extracted core is flat, and its nets
    read like xu10_k (net xcore.xu10_k).
    """
    body = subckt_body(netlist, "core").lower()
    if "/" not in name:
        return f"{core}.{name}"
    cell, net = name.split("/")
    if re.search(rf"(?m)^\s*{cell}\s", body):
        return f"{core}.{cell}.{net}"
    flat = f"{cell}_{net}"
    if re.search(rf"(?<![\w.]){flat}(?![\w.])", body):
        return f"{core}.{flat}"
    raise SweepError(f"core has neither an instance {cell} nor a net {flat}")


def control_nets(netlist, cells, core="xcore"):
    """Control node K of every cell, named where the netlist names it.

    In a flat extraction a net is named after the schematic only where the match pairs it
    uniquely. Two cells on the same row and column lines are interchangeable, so their K nets
    keep the extractor's names. They are found here as the nets that are drain, source and bulk
    of varactor fingers gated by BP, and given to the unnamed cells of the same total gate width
    in name order. Interchangeable cells switch together at every code, so the order does not
    change the bank.
    """
    nets, missing = {}, []
    for cell in cells:
        try:
            nets[cell] = core_net(netlist, f"{cell}/k", core)
        except SweepError:
            missing.append(cell)
    if not missing:
        return nets
    body = subckt_body(netlist, "core").lower()
    widths = {}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].startswith("x") and fields[2] == "bp" \
                and fields[1] == fields[3] == fields[4]:
            width = [spice_number(field[2:]) for field in fields if field.startswith("w=")]
            if len(width) != 1:
                raise SweepError(f"varactor finger without one width: {line.strip()}")
            widths[fields[1]] = widths.get(fields[1], 0.0) + width[0]
    named = {net.split(".", 1)[1] for net in nets.values()}
    spare = sorted(net for net in widths if net not in named)
    for cell in missing:
        width = VARACTOR_WIDTH.get(cell, VARACTOR_WIDTH["unit"])
        match = [net for net in spare if abs(widths[net] - width) < 0.01 * width]
        if not match:
            raise SweepError(f"core has neither an instance {cell} nor a net {cell}_k, and no "
                             f"unnamed varactor net of {width * 1e6:g} um is left")
        nets[cell] = f"{core}.{match[0]}"
        spare.remove(match[0])
    return nets


def by_code(table, names, path):
    """Columns of a DC pass in Gray order, reordered by code."""
    index = np.round(column(table, "v-sweep", path)).astype(int)
    if index.tolist() != list(range(CODES)):
        raise SweepError(f"{path}: DC pass does not hold indices 0 to {CODES - 1} in order")
    order = np.argsort(gray(index))
    return {name: column(table, f"v({name})", path)[order] for name in names}


def cell_states(levels, vdd):
    """Capacitance state of every cell at every code: True where switched low.

    The control node is at 0 when the cell is switched to low capacitance; a node between 20 %
    and 80 % of vdd has no state and fails.
    """
    states = {}
    for cell, level in levels.items():
        share = np.asarray(level) / vdd
        undefined = np.nonzero((share > 0.2) & (share < 0.8))[0]
        if len(undefined):
            raise SweepError(f"{cell}: control node at {share[undefined[0]]:.2f} vdd at code "
                             f"{undefined[0]}")
        states[cell] = share < 0.5
    return states


# ---- decks

def deck_header():
    return [f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]


def timing():
    period = 1.0 / F_DRIVE
    return period, period / POINTS


def cells_deck(vdd):
    """Every bank cell as its own instance, driven at the bank's swing around VB. One run holds
    the cells at high capacitance and a second, on the same instances and so the same draws,
    switches them low."""
    period, step = timing()
    stop = (SETTLE_CYCLES + MEASURE_CYCLES) * period
    lines = ["* sweep: bank cells, large-signal capacitance in both states", *deck_header(), "",
             "Vdd vdd 0 {vdd}",
             "Xgmb pb nb vdd 0 gm_bias",
             "Xvb vb nb vdd 0 vb_buf",
             "Evb vbx 0 vb 0 1",
             "Vsel sel 0 0", ""]
    saves = []
    for cell in CELLS:
        kind = LSB_CELLS.get(cell, "var_unit")
        lines += [f"Vp_{cell} bp_{cell} vbx sin(0 {BANK_PEAK} {F_DRIVE:.6e})",
                  f"Vn_{cell} bn_{cell} vbx sin(0 {-BANK_PEAK} {F_DRIVE:.6e})",
                  f"X{cell} bp_{cell} bn_{cell} sel 0 0 vdd 0 {kind}"]
        saves += [f"vp_{cell}#branch", f"vn_{cell}#branch"]
    run = [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "linearize"]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              *run, "set wr_singlescale", "set wr_vecnames", "option numdgt=10",
              "wrdata cells_high.txt " + " ".join(saves),
              f"alter vsel dc={vdd}", *run,
              "wrdata cells_low.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


LINES = ([f"rf{r}" for r in range(8)] + [f"rp{r}" for r in range(8)]
         + [f"c{c}" for c in range(8)] + ["dh", "dq"])


def gray(index):
    index = np.asarray(index, dtype=int)
    return index ^ (index >> 1)


def encoder_deck():
    """The encoder over all 256 codes at DC, in Gray order so one input moves at each step."""
    lines = ["* sweep: encoder lines at every code", *deck_header(), "",
             "Vdd vdd 0 {vdd}",
             "Vindex index 0 0"]
    lines += [f"Bg{bit} g{bit} 0 v=floor((v(index)+0.5)/{2 ** bit})"
              f"-2*floor((v(index)+0.5)/{2 ** (bit + 1)})" for bit in range(8)]
    lines += [f"Bd{bit} d{bit} 0 v={{vdd}}*abs(v(g{bit})-v(g{bit + 1}))" for bit in range(7)]
    lines += ["Bd7 d7 0 v={vdd}*v(g7)",
              "Xenc d0 d1 d2 d3 d4 d5 d6 d7 " + " ".join(LINES) + " vdd 0 encoder"]
    saves = [f"v({line})" for line in LINES]
    lines += ["", ".control", "set num_threads=1",
              # the pass needs logic levels only
              "option reltol=1e-3",
              "save " + " ".join(saves),
              "dc Vindex 0 255 1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
              "wrdata encoder.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decoder_deck(levels, nets):
    """The core's local decoders at every code, each line held at the encoder's own DC level.

    The encoder and the core run apart because together they need about twice the CPU: every
    Newton iteration of a flip deep in the encoder evaluates the whole bank too.
    """
    lines = ["* sweep: core decoders at every code, lines from the encoder pass", *deck_header(),
             "", "Vdd vdd 0 {vdd}", "Vindex index 0 0"]
    for line in LINES:
        points = ",".join(f"{index},{level:.6g}" for index, level in enumerate(levels[line]))
        lines.append(f"B{line} {line} 0 v=pwl(v(index),{points})")
    saves = [f"v({net})" for net in nets.values()]
    lines += ["Vvb vb 0 0.2",
              f"Vcm p 0 {TANK_CM}", "Rn p n 1", "Rct p ct 1",
              "Xcore p n ct vdd vb " + " ".join(LINES) + " vdd 0 core",
              "", ".control", "set num_threads=1",
              "option reltol=1e-3",
              "save " + " ".join(saves),
              "dc Vindex 0 255 1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
              "wrdata decoders.txt " + " ".join(saves), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def core_deck(levels, bank_nets):
    """The core and everything on the tank lines, driven at the regulated swing. One copy runs at
    codes 0, 128 and 255 in turn, each run from its own operating point, so every code sees the
    same mismatch draws and the bank starts at its DC bias."""
    period, step = timing()
    stop = (CORE_SETTLE_CYCLES + MEASURE_CYCLES) * period
    first = CHECK_CODES[0]
    lines = ["* sweep: whole core driven at the tank's swing, codes 0, 128 and 255", *deck_header(),
             "", "Vdd vdd 0 {vdd}", "Vtest test_en 0 0", ""]
    lines += [f"V{line} {line} 0 {levels[line][first]:.6g}" for line in LINES]
    lines += [
        "Xgmb pb nb vdd 0 gm_bias",
        "Xvb vb nb vdd 0 vb_buf",
        f"Vp p 0 dc {TANK_CM} sin({TANK_CM} {TANK_PEAK} {F_DRIVE:.6e})",
        f"Vn n 0 dc {TANK_CM} sin({TANK_CM} {-TANK_PEAK} {F_DRIVE:.6e})",
        f"Vct ct 0 {TANK_CM}",
        "Xcore p n ct vg vb " + " ".join(LINES) + " vdd 0 core",
        "Xloop p n ct vg pb nb vdd 0 amp_loop",
        "Ibias 0 ibias {ibias}",
        "Xbias vdd 0 ibias test_en tb bias",
        "Xcml vdd 0 p n test_en tb qp qn cml_div2",
        "XloadP p 0 cap_cmim w=3.16u l=3.16u",
        "XloadN n 0 cap_cmim w=3.16u l=3.16u",
    ]
    saves = ["vp#branch", "vn#branch"] + [f"v({net})" for net in bank_nets]
    lines += ["", ".control", "set num_threads=1", "save " + " ".join(saves),
              "set wr_singlescale", "set wr_vecnames", "option numdgt=10"]
    for code in CHECK_CODES:
        lines += [f"alter v{line} dc={levels[line][code]:.6g}" for line in LINES]
        lines += [f"tran {step:.6e} {stop:.6e} 0 {step:.6e}", "linearize",
                  f"wrdata core_{code}.txt " + " ".join(saves)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---- runs

def simulate(folder, name, deck, outputs):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    before = os.times()
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?im)^\s*error|simulation interrupted|aborted|"
                                        r"timestep too small", run.stdout + run.stderr):
        raise SweepError(f"ngspice failed on {name}.sp (exit {run.returncode}); see {name}.log")
    for output in outputs:
        if not (folder / output).is_file():
            raise SweepError(f"ngspice wrote no {output} for {name}.sp; see {name}.log")
    after = os.times()
    return (after.children_user + after.children_system
            - before.children_user - before.children_system)


def cell_capacitance(tables, paths=("high table", "low table")):
    """Per-side capacitance of every cell in the high and the low state, from its drive current."""
    period = 1.0 / F_DRIVE
    w = 2.0 * math.pi * F_DRIVE
    drive = -1j * BANK_PEAK   # phasor of BANK_PEAK sin(w t)
    t0 = SETTLE_CYCLES * period
    result = {cell: {} for cell in CELLS}
    for state, table, path in zip(("high", "low"), tables, paths):
        t = column(table, "time", path)
        for cell in CELLS:
            # the source's branch current flows out of the cell
            current_p = -column(table, f"vp_{cell}#branch", path)
            current_n = -column(table, f"vn_{cell}#branch", path)
            y_p = phasor(t, current_p, F_DRIVE, t0, MEASURE_CYCLES) / drive
            y_n = phasor(t, current_n, F_DRIVE, t0, MEASURE_CYCLES) / -drive
            result[cell][state] = float(np.imag(y_p + y_n) / 2.0 / w)
    for cell, values in result.items():
        if not values["high"] > values["low"] > 0:
            raise SweepError(f"{cell}: capacitance {values['high']:.4g} F high, "
                             f"{values['low']:.4g} F low")
    return result


def bank_capacitance(capacitance, states):
    """Per-side bank capacitance of every code, summed over the cells in their states."""
    total = np.zeros(CODES)
    for cell, values in capacitance.items():
        low = states[cell]
        total += np.where(low, values["low"], values["high"])
    return total


def core_admittance(table, bank_nets, path="core table"):
    """Per-side input admittance of the driven core and the bank's share k of the tank swing."""
    period = 1.0 / F_DRIVE
    t = column(table, "time", path)
    t0 = CORE_SETTLE_CYCLES * period
    tank = -1j * 2 * TANK_PEAK   # phasor of P - N
    bp, bn = bank_nets
    current = -(column(table, "vp#branch", path) - column(table, "vn#branch", path))
    bank = column(table, f"v({bp})", path) - column(table, f"v({bn})", path)
    admittance = phasor(t, current, F_DRIVE, t0, MEASURE_CYCLES) / tank
    ratio = phasor(t, bank, F_DRIVE, t0, MEASURE_CYCLES) / tank
    return admittance, ratio


def tank_model(admittance, bank):
    """Fixed capacitance, coupling and bank-side parasitic from the driven core at codes 0 and 255.

    Per side, Y_in = Y_fixed + Y_couple (1 - k), with k the bank's share of the tank swing, and
    the bank side takes Y_couple (1 - k) / k. Two codes fix Y_fixed and Y_couple; the bank side
    less the cells' own sum leaves the bank lines' parasitic, which should not depend on the code.
    """
    w = 2.0 * math.pi * F_DRIVE
    (y_lo, k_lo), (y_hi, k_hi) = admittance[0], admittance[255]
    couple = (y_lo - y_hi) / (k_hi - k_lo)
    fixed = y_lo - couple * (1 - k_lo)
    parasitic = {code: float(np.imag(couple * (1 - k) / k) / w) - bank[code]
                 for code, (_, k) in admittance.items()}
    return float(np.imag(fixed) / w), float(np.imag(couple) / w), parasitic


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise SweepError(f"figure {name} is not a finite number")
    print(f"{name} = {value:.6g}")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    l_diff, r_diff = coil_values(netlist)
    nets = control_nets(netlist, CELLS)
    bank_nets = [core_net(netlist, "bp"), core_net(netlist, "bn")]
    cpu = {}

    cpu["cells"] = simulate(folder, "cells", cells_deck(vdd), ["cells_high.txt", "cells_low.txt"])
    capacitance = cell_capacitance([read_table(folder / name, "time")
                                    for name in ("cells_high.txt", "cells_low.txt")])

    cpu["encoder"] = simulate(folder, "encoder", encoder_deck(), ["encoder.txt"])
    levels = by_code(read_table(folder / "encoder.txt", "v-sweep"), LINES, "encoder.txt")
    in_gray = {line: level[gray(np.arange(CODES))] for line, level in levels.items()}
    cpu["decoders"] = simulate(folder, "decoders", decoder_deck(in_gray, nets), ["decoders.txt"])
    controls = by_code(read_table(folder / "decoders.txt", "v-sweep"), nets.values(),
                       "decoders.txt")
    states = cell_states({cell: controls[net] for cell, net in nets.items()}, vdd)
    bank = bank_capacitance(capacitance, states)

    outputs = [f"core_{code}.txt" for code in CHECK_CODES]
    cpu["core"] = simulate(folder, "core", core_deck(levels, bank_nets), outputs)
    admittance = {code: core_admittance(read_table(folder / name, "time"), bank_nets, name)
                  for code, name in zip(CHECK_CODES, outputs)}
    fixed, couple, parasitic = tank_model(admittance, bank)
    bank_lines = (parasitic[0] + parasitic[255]) / 2.0

    w = 2.0 * math.pi * F_DRIVE
    c_tank = fixed + series(couple, bank_lines + bank)
    freqs = tank_frequency(l_diff, c_tank, r_diff)
    step = steps(np.arange(CODES), freqs)
    worst_low, worst_high = int(np.argmin(step)), int(np.argmax(step))
    np.savetxt(folder / "codes.txt", np.column_stack([np.arange(CODES), freqs, c_tank]),
               fmt=["%d", "%.9e", "%.6e"], header="code frequency_hz c_tank_side_f")

    print(f"# CPU {sum(cpu.values()):.1f} s: "
          + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in cpu.items()))
    for cell in ("xu0", "xu31", "xhalf", "xquarter", "xu63"):
        values = capacitance[cell]
        print(f"# {cell}: {values['high'] * 1e15:.3f} fF high, {values['low'] * 1e15:.3f} fF low")
    print(f"# smallest step {step[worst_low] / 1e6:.3f} MHz from code {worst_low}, "
          f"largest {step[worst_high] / 1e6:.3f} MHz from code {worst_high}")
    figure("step_min_mhz", step[worst_low] / 1e6)
    figure("step_max_mhz", step[worst_high] / 1e6)
    for code in CHECK_CODES:
        whole = tank_frequency(l_diff, np.imag(admittance[code][0]) / w, r_diff)
        figure(f"f{code}_ghz", freqs[code] / 1e9)
        figure(f"check{code}_mhz", (freqs[code] - whole) / 1e6)
    figure("c_fixed_ff", fixed * 1e15)
    figure("c_couple_ff", couple * 1e15)
    figure("c_bank_lines_ff", bank_lines * 1e15)
    figure("c_unit_high_ff", np.mean([capacitance[c]["high"] for c in UNITS[:63]]) * 1e15)
    figure("c_unit_low_ff", np.mean([capacitance[c]["low"] for c in UNITS[:63]]) * 1e15)


if __name__ == "__main__":
    try:
        main()
    except (SweepError, KeyError) as error:
        sys.exit(f"sweep: {error}")
