"""Bank states: every cell's control node at the codes that make each row the partial row, judged
against the encoder's truth."""

import os
import pathlib
import sys

import numpy as np

from meas import sweep
from meas.encoder_post import expected_lines

ROWS = 8
LEVEL_LOW, LEVEL_HIGH = 0.2, 0.8

# Every unit count 0 to 63 once, so every row is the partial row at each of its fills and both
# LSB cells see all four combinations. A cell on a wrong line is only seen while its own row is
# the partial row, so no fill of any row is left out.
CODES = [4 * units + units % 4 for units in range(64)]


def switched_low(code):
    """Cells at low capacitance for a code: units below code >> 2, then the half and the quarter.

    Unit 63 is the dummy, which no code reaches.
    """
    if not 0 <= code <= 255:
        raise sweep.SweepError(f"code {code} outside 0 to 255")
    units = code >> 2
    low = {f"xu{unit}": unit < units for unit in range(64)}
    low["xhalf"] = bool(code & 2)
    low["xquarter"] = bool(code & 1)
    return low


def position(unit):
    """Row and column of a unit, in serpentine order: u = 8 r + c on even rows, 8 r + 7 - c on
    odd rows."""
    row, offset = divmod(unit, 8)
    return row, offset if row % 2 == 0 else 7 - offset


def line_levels(codes, vdd):
    """Level of every encoder line at each code, in the order given."""
    return {line: np.array([vdd * expected_lines(code)[line] for code in codes], dtype=float)
            for line in sweep.LINES}


def judge(controls, codes, vdd):
    """Cells in the wrong state, as {cell: [(code, level), ...]}.

    controls holds every cell's control node at each code, in the order of codes. A node between
    20 % and 80 % of vdd is in no state and counts as wrong.
    """
    if vdd <= 0:
        raise sweep.SweepError("supply must be positive")
    codes = list(codes)
    if len(set(codes)) != len(codes):
        raise sweep.SweepError("a code appears twice")
    missing = [cell for cell in sweep.CELLS if cell not in controls]
    if missing:
        raise sweep.SweepError(f"no control node for {', '.join(missing[:4])}")
    wrong = {}
    for cell in sweep.CELLS:
        level = np.asarray(controls[cell], dtype=float)
        if level.shape != (len(codes),):
            raise sweep.SweepError(f"{cell}: {level.size} levels for {len(codes)} codes")
        if not np.all(np.isfinite(level)):
            raise sweep.SweepError(f"{cell}: non-finite level")
        for code, value in zip(codes, level):
            share = value / vdd
            defined = share <= LEVEL_LOW or share >= LEVEL_HIGH
            # K at 0 is low capacitance
            if not defined or (share < 0.5) != switched_low(code)[cell]:
                wrong.setdefault(cell, []).append((code, float(value)))
    return wrong


def read_controls(path, nets, count):
    """Control node of every cell from the DC pass, one row per code in visiting order."""
    table = sweep.read_table(path, "v-sweep")
    index = sweep.column(table, "v-sweep", path)
    if index.size != count or not np.array_equal(np.round(index), np.arange(count)):
        raise sweep.SweepError(f"{path}: DC pass does not hold points 0 to {count - 1} in order")
    return {cell: sweep.column(table, f"v({net})", path) for cell, net in nets.items()}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    nets = sweep.control_nets(netlist, sweep.CELLS)

    deck = sweep.decoder_deck(line_levels(CODES, vdd), nets, netlist,
                              title="bank_states: core decoders at every fill of every row",
                              output="bank_states.txt")
    cpu = sweep.simulate(folder, "bank_states", deck, ["bank_states.txt"])
    controls = read_controls(folder / "bank_states.txt", nets, len(CODES))
    wrong = judge(controls, CODES, vdd)

    print(f"# CPU {cpu:.1f} s, {len(CODES)} codes, {len(nets)} cells")
    for cell, cases in sorted(wrong.items()):
        shown = ", ".join(f"code {code} at {level:.3f} V" for code, level in cases[:4])
        more = f" and {len(cases) - 4} more" if len(cases) > 4 else ""
        place = "row {}, column {}".format(*position(int(cell[2:]))) if cell in sweep.UNITS \
            else cell[1:]
        print(f"# {cell} ({place}, {nets[cell]}) wrong: {shown}{more}")
    sweep.figure("wrong_cells", float(len(wrong)))


if __name__ == "__main__":
    try:
        main()
    except (sweep.SweepError, KeyError, ValueError) as error:
        sys.exit(f"bank_states: {error}")
