"""Code sweep: tank frequency of all 256 codes from per-cell capacitance, and the steps between them."""

import math
import os
import pathlib
import re
import sys

import numpy as np

from meas.spice_run import (F_DRIVE, LINES, SpiceError, column, core_net, coil_values,
                            deck_header, phasor, read_table, series, simulate, subckt_body,
                            tank_frequency, timing)

CODES = 256
UNITS = [f"xu{u}" for u in range(64)]
LSB_CELLS = {"xhalf": "var_half", "xquarter": "var_quarter"}
CELLS = UNITS + list(LSB_CELLS)
CHECK_CODES = (0, 128, 255)
DUMMY = 63

# drive, at the tank's regulated swing and the bank's share of it behind the coupling MIM
TANK_PEAK = 0.4
BANK_PEAK = 0.35
# tank common mode, the pair's Vgs at its regulated current (0.68 V at code 0, 0.61 V at
# code 255 in the core bench at typical)
TANK_CM = 0.65

SETTLE_CYCLES = 2
MEASURE_CYCLES = 2
CORE_SETTLE_CYCLES = 2

SweepError = SpiceError


# ---- steps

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


# ---- netlist

def control_nets(netlist, cells, core="xcore"):
    """Control node K of every cell, named where the netlist names it.

    In a flat extraction a net is named after the schematic only where the match pairs it
    uniquely. Two cells on the same row and column lines are interchangeable, so their K nets
    keep the extractor's names. They are found here as the wells of varactors gated by BP
    (drain, source and bulk on one net), and each goes to an unnamed cell of its own row line,
    DH, DQ or no line at all (the dummy), in name order. Interchangeable cells switch together
    at every code, so the order does not change the bank.
    """
    nets, missing = {}, []
    for cell in cells:
        try:
            nets[cell] = core_net(netlist, f"{cell}/k", core)
        except SweepError:
            missing.append(cell)
    if not missing:
        return nets

    # lines gating a device on each well
    body = subckt_body(netlist, "core").lower()
    devices = [line.split() for line in body.splitlines()]
    devices = [fields for fields in devices if len(fields) > 5 and fields[0].startswith("x")]
    wells = {fields[1] for fields in devices
             if fields[2] == "bp" and fields[1] == fields[3] == fields[4]}
    gates = {well: set() for well in wells}
    for fields in devices:
        for net in (fields[1], fields[3]):
            if net in gates and fields[2] in LINES:
                gates[net].add(fields[2])

    named = {net.split(".", 1)[1] for net in nets.values()}
    spare = sorted(well for well in wells if well not in named)
    for cell in missing:
        key = cell_line(cell)
        match = [well for well in spare
                 if (key in gates[well] if key else not gates[well])]
        if not match:
            raise SweepError(f"core has neither an instance {cell} nor a net {cell}_k, and no "
                             f"unnamed varactor well on {key or 'no line'} is left")
        nets[cell] = f"{core}.{match[0]}"
        spare.remove(match[0])
    return nets


def cell_line(cell):
    """The line that tells a cell's decoder apart: its row's RF, DH, DQ, or none for the dummy."""
    if cell == "xhalf":
        return "dh"
    if cell == "xquarter":
        return "dq"
    unit = int(cell[2:])
    return None if unit == DUMMY else f"rf{unit // 8}"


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


def dc_core(netlist):
    """The core subcircuit as core_dc, without the MOS devices whose drain, source and bulk are
    one net (varactors and decoupling fingers). They carry no DC current and set no DC level, and
    on the extracted core they are two thirds of the transistors and of a DC pass's CPU."""
    # the body starts with the rest of the .subckt line, the ports
    ports, body = subckt_body(netlist, "core").split("\n", 1)
    if body.lstrip().startswith("+"):
        raise SweepError("core ports run onto a continuation line")
    kept = []
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xXmM" and re.fullmatch(
                r"sg13_lv_[np]mos", fields[5], re.IGNORECASE) \
                and fields[1].lower() == fields[3].lower() == fields[4].lower():
            continue
        kept.append(line)
    return "\n".join([f".subckt core_dc{ports}", *kept, ".ends core_dc"])


def decoder_deck(levels, nets, netlist, title="sweep: core decoders at every code, lines from "
                 "the encoder pass", output="decoders.txt"):
    """The core's local decoders at DC, one point for each entry of every line's levels.

    The encoder and the core run apart because together they need about twice the CPU: every
    Newton iteration of a flip deep in the encoder evaluates the whole bank too.
    """
    points = {len(level) for level in levels.values()}
    if len(points) != 1 or set(levels) != set(LINES):
        raise SweepError("decoder pass needs every line at the same number of points")
    count = points.pop()
    lines = [f"* {title}", *deck_header(), "", dc_core(netlist), "",
             "Vdd vdd 0 {vdd}", "Vindex index 0 0"]
    for line in LINES:
        pairs = ",".join(f"{index},{level:.6g}" for index, level in enumerate(levels[line]))
        lines.append(f"B{line} {line} 0 v=pwl(v(index),{pairs})")
    saves = [f"v({net})" for net in nets.values()]
    lines += ["Vvb vb 0 0.2",
              f"Vcm p 0 {TANK_CM}", "Rn p n 1", "Rct p ct 1",
              "Xcore p n ct vdd vb " + " ".join(LINES) + " vdd 0 core_dc",
              "", ".control", "set num_threads=1",
              "option reltol=1e-3",
              "save " + " ".join(saves),
              f"dc Vindex 0 {count - 1} 1",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=6",
              f"wrdata {output} " + " ".join(saves), ".endc", ".end"]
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
    cpu["decoders"] = simulate(folder, "decoders", decoder_deck(in_gray, nets, netlist),
                               ["decoders.txt"])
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
