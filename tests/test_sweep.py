import math
import pathlib

import numpy as np
import pytest

from meas import spice_run, sweep

CASES = pathlib.Path(__file__).resolve().parent / "cases"

L_DIFF = 1.0e-9
R_DIFF = 3.456


def test_known_tank():
    # 1.0 nH across 2.29 pF a side (1.145 pF differential) rings at 4.703 GHz without loss
    assert spice_run.tank_frequency(L_DIFF, 2.29e-12) == pytest.approx(4.7035e9, rel=1e-4)
    # the coil's series resistance lowers it by about (R / L)^2 / (2 w^2), 0.7 % here
    lossy = spice_run.tank_frequency(L_DIFF, 2.29e-12, R_DIFF)
    w2 = 1 / (L_DIFF * 1.145e-12) - (R_DIFF / L_DIFF) ** 2
    assert lossy == pytest.approx(math.sqrt(w2) / (2 * math.pi), rel=1e-12)
    assert lossy / spice_run.tank_frequency(L_DIFF, 2.29e-12) == pytest.approx(0.99314, abs=1e-4)


def test_factor_of_two():
    # four times the capacitance halves the frequency; twice the capacitance does not
    low = spice_run.tank_frequency(L_DIFF, 4 * 1.24e-12)
    high = spice_run.tank_frequency(L_DIFF, 1.24e-12)
    assert high / low == pytest.approx(2.0, rel=1e-12)
    assert spice_run.tank_frequency(L_DIFF, 2 * 1.24e-12) / low == pytest.approx(math.sqrt(2), rel=1e-12)


def test_bad_tank():
    with pytest.raises(sweep.SweepError):
        spice_run.tank_frequency(L_DIFF, 0.0)
    with pytest.raises(sweep.SweepError):
        spice_run.tank_frequency(L_DIFF, 1e-12, r_diff=100.0)


def uniform_bank(lsb=4.15e-15, top=1.24e-12):
    codes = np.arange(256)
    c_side = top + (255 - codes) * lsb
    return codes, spice_run.tank_frequency(L_DIFF, c_side)


def test_steps_of_uniform_bank():
    codes, freqs = uniform_bank()
    step = sweep.steps(codes, freqs)
    assert len(step) == 255
    # df = f dC / 2C per side: 4.3 MHz at code 0 and 10.7 MHz at code 255 for this plan
    assert step[0] == pytest.approx(4.26e6, rel=0.01)
    assert step[-1] == pytest.approx(10.7e6, rel=0.01)
    assert np.all(np.diff(step) > 0)


def test_steps_in_both_orders():
    codes, freqs = uniform_bank()
    forward = sweep.steps(codes, freqs)
    backward = sweep.steps(codes[::-1], freqs[::-1])
    assert np.array_equal(forward, backward)
    shuffled = np.random.default_rng(1).permutation(256)
    assert np.array_equal(sweep.steps(codes[shuffled], freqs[shuffled]), forward)


def test_swapped_codes_give_a_negative_step():
    codes, freqs = uniform_bank()
    swapped = freqs.copy()
    swapped[[43, 44]] = swapped[[44, 43]]
    step = sweep.steps(codes, swapped)
    assert step.min() == pytest.approx(-(freqs[44] - freqs[43]), rel=1e-9)
    assert np.argmin(step) == 43
    assert step[42] == pytest.approx(freqs[44] - freqs[42], rel=1e-9)
    assert step[44] == pytest.approx(freqs[45] - freqs[43], rel=1e-9)


def test_missing_or_repeated_code_fails():
    codes, freqs = uniform_bank()
    with pytest.raises(sweep.SweepError):
        sweep.steps(codes[:-1], freqs[:-1])
    repeated = codes.copy()
    repeated[10] = 11
    with pytest.raises(sweep.SweepError):
        sweep.steps(repeated, freqs)
    broken = freqs.copy()
    broken[7] = np.nan
    with pytest.raises(sweep.SweepError):
        sweep.steps(codes, broken)


def test_phasor_reads_capacitance():
    freq = spice_run.F_DRIVE
    period = 1 / freq
    t = np.arange(0, 6 * period, period / spice_run.POINTS)
    w = 2 * math.pi * freq
    c_true, g_true, peak = 33e-15, 2e-6, 0.35
    v = peak * np.sin(w * t)
    i = c_true * peak * w * np.cos(w * t) + g_true * v
    y = spice_run.phasor(t, i, freq, 2 * period, 2) / spice_run.phasor(t, v, freq, 2 * period, 2)
    assert np.imag(y) / w == pytest.approx(c_true, rel=1e-6)
    assert np.real(y) == pytest.approx(g_true, rel=1e-4)
    # a current with its sign turned reads negative, and half the current half the capacitance
    y_half = spice_run.phasor(t, i / 2, freq, 2 * period, 2) / (-1j * peak)
    assert np.imag(y_half) / w == pytest.approx(c_true / 2, rel=1e-6)


def test_phasor_needs_the_whole_window():
    freq = spice_run.F_DRIVE
    period = 1 / freq
    t = np.arange(0, 3 * period, period / spice_run.POINTS)
    with pytest.raises(sweep.SweepError):
        spice_run.phasor(t, np.sin(t), freq, 2 * period, 2)


def test_tank_model_recovers_its_parts():
    w = 2 * math.pi * spice_run.F_DRIVE
    fixed, couple, lines = 500e-15, 8.0e-12, 85e-15
    bank = {0: 2.2e-12, 128: 1.5e-12, 255: 0.75e-12}
    admittance = {}
    for code, c_bank in bank.items():
        k = couple / (couple + lines + c_bank)
        admittance[code] = (1j * w * (fixed + couple * (1 - k)), k)
    got_fixed, got_couple, parasitic = sweep.tank_model(admittance, bank)
    assert got_fixed == pytest.approx(fixed, rel=1e-9)
    assert got_couple == pytest.approx(couple, rel=1e-9)
    for code in bank:
        assert parasitic[code] == pytest.approx(lines, rel=1e-6)


def test_cell_states():
    vdd = 1.2
    high = np.full(256, vdd)
    switched = high.copy()
    switched[4:] = 0.0
    states = sweep.cell_states({"xu0": switched, "xu63": high}, vdd)
    assert not states["xu0"][:4].any() and states["xu0"][4:].all()
    assert not states["xu63"].any()
    half_way = switched.copy()
    half_way[100] = 0.6
    with pytest.raises(sweep.SweepError):
        sweep.cell_states({"xu0": half_way}, vdd)


def test_gray_order_back_to_codes():
    index = np.arange(256)
    table = {"v-sweep": index.astype(float), "v(x)": sweep.gray(index).astype(float)}
    assert np.array_equal(sweep.by_code(table, ["x"], "test")["x"], index)


def test_read_table(tmp_path):
    table = spice_run.read_table(CASES / "sweep_dc.txt", "v-sweep")
    assert list(table) == ["v-sweep", "v(xcore.xu0.k)", "v(xcore.xhalf.k)"]
    assert table["v(xcore.xu0.k)"][1] == pytest.approx(1.2)


def test_truncated_table_fails(tmp_path):
    text = (CASES / "sweep_dc.txt").read_text()
    cut = tmp_path / "cut.txt"
    cut.write_text(text[:-9])
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(cut, "v-sweep")
    short = tmp_path / "short.txt"
    short.write_text("\n".join(text.splitlines()[:-1])[:-20] + "\n")
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(short, "v-sweep")


def test_garbled_table_fails(tmp_path):
    text = (CASES / "sweep_dc.txt").read_text()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(text.replace("1.200000e+00", "1.2000x0e+00", 1))
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(garbled, "v-sweep")
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(CASES / "sweep_dc.txt", "time")
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(tmp_path / "absent.txt", "v-sweep")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(sweep.SweepError):
        spice_run.read_table(empty, "v-sweep")


NETLIST_SCHEMATIC = """
.subckt coil P N CT
L1 P LP 0.5n
R1 LP CT 1.728
L2 N LN 0.5n
R2 LN CT 1.728
.ends coil
.subckt core P N CT
Xu10 BP BN RF1 RP1 C5 VDD VSS var_unit
.ends core
"""

NETLIST_EXTRACTED = """
.subckt core P N CT
XM1 xu10_k BP xu10_k xu10_k sg13_lv_pmos w=1.35u l=0.5u
.ends core
"""


def test_netlist_reading():
    assert spice_run.coil_values(NETLIST_SCHEMATIC) == pytest.approx((1.0e-9, 3.456))
    assert spice_run.core_net(NETLIST_SCHEMATIC, "xu10/k") == "xcore.xu10.k"
    assert spice_run.core_net(NETLIST_EXTRACTED, "xu10/k") == "xcore.xu10_k"
    assert spice_run.core_net(NETLIST_EXTRACTED, "bp", "xcore_0") == "xcore_0.bp"
    with pytest.raises(sweep.SweepError):
        spice_run.core_net(NETLIST_SCHEMATIC, "xu11/k")
    with pytest.raises(sweep.SweepError):
        spice_run.coil_values(NETLIST_EXTRACTED)
    assert spice_run.spice_number("14.7u") == pytest.approx(14.7e-6)
    assert spice_run.spice_number("2meg") == pytest.approx(2e6)
    with pytest.raises(sweep.SweepError):
        spice_run.spice_number("abc")


def cell_lines(cell):
    """Row, partial and column lines of a cell's decoder, as the schematic core wires them."""
    if cell == "xhalf":
        return "dh", "vss", "vss"
    if cell == "xquarter":
        return "dq", "vss", "vss"
    unit = int(cell[2:])
    if unit == 63:
        return "vss", "vss", "vss"
    row, offset = divmod(unit, 8)
    column = offset if row % 2 == 0 else 7 - offset
    return f"rf{row}", f"rp{row}", f"c{column}"


def flat_core(unnamed=("xu10", "xu11"), fingers=None):
    """A flat core with varactor fingers, decoder and decoupling on every cell, where the cells
    in unnamed have K nets named by the extractor."""
    lines = [".subckt core P N CT VG VB RF0 C5 VDD VSS"]
    for index, cell in enumerate(sweep.CELLS):
        net = f"well_{index}" if cell in unnamed else f"{cell}_k"
        rf, rp, column = cell_lines(cell)
        count = fingers or {"xhalf": 2, "xquarter": 1}.get(cell, 4)
        for finger in range(count):
            lines.append(f"X{cell}p{finger} {net} bp {net} {net} sg13_lv_pmos w=1.35u l=0.5u")
            lines.append(f"X{cell}n{finger} {net} bn {net} {net} sg13_lv_pmos w=1.35u l=0.5u")
        lines += [f"X{cell}a vdd {rf} {cell}_k1 vdd sg13_lv_pmos w=0.6u l=0.13u",
                  f"X{cell}b {cell}_k1 {rp} {net} vdd sg13_lv_pmos w=0.6u l=0.13u",
                  f"X{cell}c {net} {column} {cell}_k1 vdd sg13_lv_pmos w=0.6u l=0.13u",
                  f"X{cell}d vss {rf} {net} vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"X{cell}e {cell}_k2 {rp} {net} vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"X{cell}f vss {column} {cell}_k2 vss sg13_lv_nmos w=0.3u l=0.13u",
                  f"X{cell}g vss {net} vss vss sg13_lv_nmos w=1.5u l=1u"]
    lines += ["XmP P N VSS VSS sg13_lv_nmos w=2u l=0.13u",
              "XcBank P bp cap_cmim w=73u l=73u",
              "C1 bp VSS 1f",
              ".ends core"]
    return "\n".join(lines) + "\n"


def test_control_nets_named_and_interchangeable():
    nets = sweep.control_nets(flat_core(()), sweep.CELLS)
    assert nets["xu10"] == "xcore.xu10_k" and nets["xquarter"] == "xcore.xquarter_k"
    nets = sweep.control_nets(flat_core(), sweep.CELLS)
    assert {nets["xu10"], nets["xu11"]} == {"xcore.well_10", "xcore.well_11"}
    assert nets["xu12"] == "xcore.xu12_k"


def test_control_nets_never_take_a_cell_of_another_row_or_kind():
    # well_3 sorts after well_15 and well_64, so name order alone would hand them out wrongly
    nets = sweep.control_nets(flat_core(("xu3", "xu15", "xhalf", "xquarter")), sweep.CELLS)
    assert nets["xu3"] == "xcore.well_3" and nets["xu15"] == "xcore.well_15"
    assert nets["xhalf"] == "xcore.well_64" and nets["xquarter"] == "xcore.well_65"
    nets = sweep.control_nets(flat_core(("xu63", "xu62")), sweep.CELLS)
    assert nets["xu63"] == "xcore.well_63" and nets["xu62"] == "xcore.well_62"


def test_control_nets_do_not_count_fingers():
    nets = sweep.control_nets(flat_core(("xu10", "xu11", "xhalf"), fingers=2), sweep.CELLS)
    assert {nets["xu10"], nets["xu11"]} == {"xcore.well_10", "xcore.well_11"}
    assert nets["xhalf"] == "xcore.well_64"


def test_control_nets_tell_half_from_quarter():
    core = flat_core(("xhalf", "xquarter")).replace("well_65", "well_0")
    nets = sweep.control_nets(core, sweep.CELLS)
    assert nets["xhalf"] == "xcore.well_64" and nets["xquarter"] == "xcore.well_0"


def test_control_nets_missing_fail():
    with pytest.raises(sweep.SweepError):
        sweep.control_nets(flat_core(("xu10",)).replace("well_10", "xu9_k"), sweep.CELLS)
    # a well whose decoder sits on another row's lines is no cell of this row
    moved = flat_core(("xu10",)).replace("Xxu10a vdd rf1", "Xxu10a vdd rf2") \
        .replace("Xxu10d vss rf1", "Xxu10d vss rf2")
    with pytest.raises(sweep.SweepError):
        sweep.control_nets(moved, sweep.CELLS)


def test_dc_core_drops_only_wells_and_decoupling():
    netlist = flat_core()
    core = sweep.dc_core(netlist)
    assert core.splitlines()[0] == ".subckt core_dc P N CT VG VB RF0 C5 VDD VSS"
    assert core.splitlines()[-1] == ".ends core_dc"
    kept = [line.split()[0] for line in core.splitlines()[1:-1]]
    # six decoder devices a cell, the pair, the MIM and the wire capacitor stay
    assert len(kept) == 6 * len(sweep.CELLS) + 3
    assert "Xxu10a" in kept and "Xxu10f" in kept and "XmP" in kept and "XcBank" in kept
    assert not any(name.endswith("g") or "p0" in name or "n0" in name for name in kept
                   if name.startswith("Xxu"))
    assert "C1" in kept
    with pytest.raises(sweep.SweepError):
        sweep.dc_core(netlist.replace(".subckt core ", ".subckt coreX "))


def cell_tables(high=33e-15, low=10e-15):
    """Drive currents of every cell as ngspice reports them: a source's branch current flows
    into its positive node, so it is minus the cell's current."""
    freq = spice_run.F_DRIVE
    w = 2 * math.pi * freq
    period = 1 / freq
    t = np.arange(0, (sweep.SETTLE_CYCLES + sweep.MEASURE_CYCLES) * period + period / 2,
                  period / spice_run.POINTS)
    tables = []
    for c_cell in (high, low):
        table = {"time": t}
        for cell in sweep.CELLS:
            into_p = c_cell * sweep.BANK_PEAK * w * np.cos(w * t)
            table[f"vp_{cell}#branch"] = -into_p
            table[f"vn_{cell}#branch"] = into_p
        tables.append(table)
    return tables


def test_cell_capacitance_known():
    values = sweep.cell_capacitance(cell_tables())
    assert values["xu0"]["high"] == pytest.approx(33e-15, rel=1e-6)
    assert values["xquarter"]["low"] == pytest.approx(10e-15, rel=1e-6)


def test_cell_capacitance_in_the_wrong_order_fails():
    with pytest.raises(sweep.SweepError):
        sweep.cell_capacitance(cell_tables(high=10e-15, low=33e-15))
    # a current of the wrong sign reads as a negative capacitance
    with pytest.raises(sweep.SweepError):
        sweep.cell_capacitance(cell_tables(high=-33e-15, low=-10e-15))


def test_bank_sum():
    values = {"xu0": {"high": 30e-15, "low": 10e-15}, "xhalf": {"high": 15e-15, "low": 5e-15}}
    states = {"xu0": np.arange(256) >= 4, "xhalf": np.arange(256) % 4 >= 2}
    bank = sweep.bank_capacitance(values, states)
    assert bank[0] == pytest.approx(45e-15)
    assert bank[2] == pytest.approx(35e-15)
    assert bank[4] == pytest.approx(25e-15)
    assert bank[7] == pytest.approx(15e-15)
