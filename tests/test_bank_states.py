import numpy as np
import pytest

from meas import bank_states, sweep
from meas.encoder_post import expected_lines

VDD = 1.2


def decoded(code, cell, column_of=None):
    """Level of a cell's K from the encoder's lines through K = not(RF + RP.C)."""
    lines = expected_lines(code)
    if cell == "xhalf":
        return VDD * (1 - lines["dh"])
    if cell == "xquarter":
        return VDD * (1 - lines["dq"])
    unit = int(cell[2:])
    if unit == 63:
        return VDD
    row, column = bank_states.position(unit)
    if column_of:
        column = column_of.get(cell, column)
    low = lines[f"rf{row}"] or (lines[f"rp{row}"] and lines[f"c{column}"])
    return 0.0 if low else VDD


def controls(codes, column_of=None):
    return {cell: np.array([decoded(code, cell, column_of) for code in codes])
            for cell in sweep.CELLS}


def test_known_states():
    # code 47: eleven units, the half and the quarter
    low = bank_states.switched_low(47)
    assert [cell for cell in sweep.UNITS if low[cell]] == [f"xu{unit}" for unit in range(11)]
    assert low["xhalf"] and low["xquarter"]
    low = bank_states.switched_low(255)
    assert all(low[f"xu{unit}"] for unit in range(63)) and not low["xu63"]
    assert not any(bank_states.switched_low(0).values())
    with pytest.raises(sweep.SweepError):
        bank_states.switched_low(256)


def test_serpentine_positions():
    assert bank_states.position(10) == (1, 5)
    assert bank_states.position(11) == (1, 4)
    assert bank_states.position(16) == (2, 0)
    assert bank_states.position(63) == (7, 0)


def test_truth_agrees_with_the_encoder_at_every_code():
    codes = list(range(256))
    assert bank_states.judge(controls(codes), codes, VDD) == {}


def test_codes_make_every_row_partial_at_every_fill():
    assert sorted(code >> 2 for code in bank_states.CODES) == list(range(64))
    pairs = [code & 3 for code in bank_states.CODES]
    assert all(pairs.count(lsb) == 16 for lsb in range(4))


def test_line_levels():
    levels = bank_states.line_levels([47, 0], VDD)
    assert set(levels) == set(sweep.LINES)
    high = [line for line in sweep.LINES if levels[line][0] == VDD]
    assert high == ["rf0", "rp1", "c5", "c6", "c7", "dh", "dq"]
    # code 0 leaves row 0 partial with no column set
    assert [line for line in sweep.LINES if levels[line][1]] == ["rp0"]


def test_column_fault_found_in_both_orders():
    codes = bank_states.CODES
    fault = {"xu10": 4}
    wrong = bank_states.judge(controls(codes, fault), codes, VDD)
    assert wrong == {"xu10": [(47, VDD)]}
    backward = codes[::-1]
    assert bank_states.judge(controls(backward, fault), backward, VDD) == wrong
    # two wrong cells count as two, whichever comes first
    both = {"xu10": 4, "xu21": 6}
    assert len(bank_states.judge(controls(codes, both), codes, VDD)) == 2
    assert len(bank_states.judge(controls(backward, both), backward, VDD)) == 2


def test_polarity_and_scale():
    codes = bank_states.CODES
    good = controls(codes)
    inverted = {cell: VDD - level for cell, level in good.items()}
    assert len(bank_states.judge(inverted, codes, VDD)) == len(sweep.CELLS)
    # levels read against twice the supply sit at 50 % and have no state
    assert len(bank_states.judge(good, codes, 2 * VDD)) == len(sweep.CELLS)


def test_undefined_level_is_wrong():
    codes = bank_states.CODES
    levels = controls(codes)
    levels["xquarter"] = levels["xquarter"].copy()
    levels["xquarter"][5] = 0.5 * VDD
    assert bank_states.judge(levels, codes, VDD) == {"xquarter": [(codes[5], 0.5 * VDD)]}
    levels["xquarter"][5] = 0.21 * VDD
    assert "xquarter" in bank_states.judge(levels, codes, VDD)
    levels["xquarter"][5] = 0.19 * VDD
    assert bank_states.judge(levels, codes, VDD) == {}


def test_missing_or_bad_levels_fail():
    codes = bank_states.CODES
    levels = controls(codes)
    del levels["xu63"]
    with pytest.raises(sweep.SweepError):
        bank_states.judge(levels, codes, VDD)
    levels = controls(codes)
    levels["xu5"] = levels["xu5"][:-1]
    with pytest.raises(sweep.SweepError):
        bank_states.judge(levels, codes, VDD)
    levels = controls(codes)
    levels["xu5"] = levels["xu5"].copy()
    levels["xu5"][3] = np.nan
    with pytest.raises(sweep.SweepError):
        bank_states.judge(levels, codes, VDD)
    with pytest.raises(sweep.SweepError):
        bank_states.judge(controls(codes), codes[:-1] + codes[:1], VDD)


def write_table(path, rows, names=("v(xcore.xu0_k)", "v(xcore.xhalf_k)")):
    lines = ["v-sweep " + " ".join(names)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


NETS = {"xu0": "xcore.xu0_k", "xhalf": "xcore.xhalf_k"}


def test_read_controls(tmp_path):
    path = tmp_path / "bank_states.txt"
    write_table(path, [(0, 1.2, 1.2), (1, 0.0, 1.2), (2, 0.0, 0.0)])
    levels = bank_states.read_controls(path, NETS, 3)
    assert levels["xu0"].tolist() == [1.2, 0.0, 0.0]
    assert levels["xhalf"].tolist() == [1.2, 1.2, 0.0]


def test_read_controls_fails_on_a_bad_table(tmp_path):
    path = tmp_path / "bank_states.txt"
    write_table(path, [(0, 1.2, 1.2), (1, 0.0, 1.2), (2, 0.0, 0.0)])
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(path, NETS, 4)
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(path, {**NETS, "xu1": "xcore.xu1_k"}, 3)
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(tmp_path / "absent.txt", NETS, 3)
    write_table(path, [(0, 1.2, 1.2), (2, 0.0, 1.2), (3, 0.0, 0.0)])
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(path, NETS, 3)
    text = path.read_text()
    path.write_text(text.replace("1.200000e+00", "1.2x0000e+00", 1))
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(path, NETS, 3)
    path.write_text("")
    with pytest.raises(sweep.SweepError):
        bank_states.read_controls(path, NETS, 3)
