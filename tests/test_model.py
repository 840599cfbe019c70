# Model bench measurement tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, read_table
from model_measure import (balance, code_error, interpolate, linearity, predicted_code, read_points,
                           switch_point)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_read_table_of_a_sweep(tmp_path):
    # A DC sweep's scale column comes back under "scale"
    path = write(tmp_path, "v-sweep i(vcopy) v(ref_ok)\n1.0 -1e-6 0\n1.5 -2e-6 1.5\n2.0 -2e-6 2.0\n")
    table = read_table(path, ["i(vcopy)", "v(ref_ok)"])
    assert table["scale"] == [1.0, 1.5, 2.0]
    assert table["i(vcopy)"] == [-1e-6, -2e-6, -2e-6]


def test_read_table_refuses_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        read_table(str(tmp_path / "missing.txt"), ["i(vcopy)"])
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "v-sweep i(vcopy)\n1.0 -1e-6\n2.0\n"), ["i(vcopy)"])
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "v-sweep i(vcopy)\n1.0 -1e-6\n2.0 nan\n"), ["i(vcopy)"])
    with pytest.raises(MeasureError):
        read_table(write(tmp_path, "v-sweep i(vcopy)\n1.0 -1e-6\n2.0 -2e-6\n"), ["v(ref_ok)"])
    with pytest.raises(MeasureError):
        read_table(os.path.join(CASES, "wrdata_garbled.txt"), ["v(lock)"])


def test_read_points_of_a_log():
    log = "Note: op\ndac_point 3 0 1.5e-6 1.49e-6\nother 1\ndac_point 4 1 1.6e-6 1.59e-6\n"
    assert read_points(log, "dac_point", 4) == [[3, 0, 1.5e-6, 1.49e-6], [4, 1, 1.6e-6, 1.59e-6]]
    with pytest.raises(MeasureError):
        read_points(log, "replica_point", 3)
    with pytest.raises(MeasureError):
        read_points("dac_point 3 0 1.5e-6\n", "dac_point", 4)
    with pytest.raises(MeasureError):
        read_points("dac_point 3 0 x 1.49e-6\n", "dac_point", 4)


def test_switch_point_at_half_the_supply():
    # A node that falls from the supply to zero between 1.4 and 1.5 V crosses half at 1.45 V
    supply = [1.3, 1.4, 1.5, 1.6]
    node = [1.3, 1.4, 0.0, 0.0]
    assert switch_point(supply, node, supply, rising=False) == pytest.approx(1.4 + 0.1 * 0.5 / 1.0)
    with pytest.raises(MeasureError):
        switch_point(supply, node, supply, rising=True)


def test_interpolate_inside_and_outside():
    assert interpolate(1.25, [1.0, 1.5, 2.0], [2.0, 3.0, 5.0]) == pytest.approx(2.5)
    assert interpolate(1.75, [1.0, 1.5, 2.0], [2.0, 3.0, 5.0]) == pytest.approx(4.0)
    with pytest.raises(MeasureError):
        interpolate(2.5, [1.0, 1.5, 2.0], [2.0, 3.0, 5.0])
    with pytest.raises(MeasureError):
        interpolate(1.2, [1.0, 1.0, 2.0], [2.0, 3.0, 5.0])


def test_linearity_of_a_known_dac():
    # A 10 nA DAC whose code 2 is 5 nA high: DNL +0.5 then -0.5, INL +0.5 at code 2
    currents = [100e-9 + 10e-9 * code for code in range(5)]
    currents[2] += 5e-9
    result = linearity(currents)
    assert result["lsb"] == pytest.approx(10e-9)
    assert result["dnl"] == pytest.approx([0.0, 0.5, -0.5, 0.0])
    assert result["inl"] == pytest.approx([0.0, 0.0, 0.5, 0.0, 0.0])
    assert result["inl_worst"] == pytest.approx(0.5)


def test_linearity_picks_the_worst_in_either_order():
    # A low step of -0.8 LSB outweighs a high one of +0.3 LSB, wherever each sits
    first = [0.0, 1.0, 2.3, 3.3, 3.5, 4.5, 5.5, 6.5]
    second = [0.0, 0.2, 1.2, 2.2, 3.2, 4.2, 5.5, 6.5]
    for currents in (first, second):
        result = linearity([1e-9 * value for value in currents])
        assert result["dnl_worst"] == pytest.approx(min(result["dnl"]))
        assert result["dnl_worst"] < -0.7
    with pytest.raises(MeasureError):
        linearity([2e-9, 1e-9, 0.0])
    with pytest.raises(MeasureError):
        linearity([1e-9, 2e-9])


def test_balance_of_two_windows():
    # Windows of -20 mV at 12 uS and +60 mV at 13 uS balance at 12.25 uS, 80 mV per uS
    balanced, gain = balance((12e-6, -0.020), (13e-6, 0.060))
    assert balanced == pytest.approx(12.25e-6)
    assert gain == pytest.approx(0.080 / 1e-6)
    swapped, swapped_gain = balance((13e-6, 0.060), (12e-6, -0.020))
    assert swapped == pytest.approx(balanced)
    assert swapped_gain == pytest.approx(gain)
    with pytest.raises(MeasureError):
        balance((12e-6, 0.020), (13e-6, -0.060))
    with pytest.raises(MeasureError):
        balance((12e-6, 0.020), (12e-6, 0.030))


def test_predicted_code_ends_below_balance():
    gm = [10e-6 + 0.2e-6 * code for code in range(64)]
    assert predicted_code(gm, 15.05e-6) == 25
    assert predicted_code(gm, 5e-6) == 0
    assert predicted_code(gm, 50e-6) == 63


def test_code_error_in_both_orders():
    assert code_error(28, 27) == 1
    assert code_error(27, 28) == 1
    assert code_error(30, 30) == 0
    with pytest.raises(MeasureError):
        code_error(64, 28)
    with pytest.raises(MeasureError):
        code_error(28.0, 28)
