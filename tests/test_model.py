# Model bench measurement tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError, read_table
from dac_linearity import transfer
from model_measure import (balance, bracketed_balance, check_window, code_error, fill_deck, interpolate,
                           linearity, read_points, read_windows, settling_errors, switch_point)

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


def test_code_error_in_both_orders():
    assert code_error(28, 27) == 1
    assert code_error(27, 28) == 1
    assert code_error(30, 30) == 0
    with pytest.raises(MeasureError):
        code_error(64, 28)
    with pytest.raises(MeasureError):
        code_error(28.0, 28)


def test_bracketed_balance_refuses_a_balance_outside():
    # Windows of -20 mV and +60 mV balance inside their bracket, windows of one sign outside it
    balanced, gain = bracketed_balance((12e-6, -0.020), (13e-6, 0.060))
    assert balanced == pytest.approx(12.25e-6)
    assert gain == pytest.approx(0.080 / 1e-6)
    assert bracketed_balance((13e-6, 0.060), (12e-6, -0.020))[0] == pytest.approx(12.25e-6)
    with pytest.raises(MeasureError):
        bracketed_balance((12e-6, 0.020), (13e-6, 0.060))
    with pytest.raises(MeasureError):
        bracketed_balance((12e-6, -0.060), (13e-6, -0.020))


DECK = """Title of a deck
* Defaults
.param tail_ua = 2.2
.param step_ns = 2.5
.csparam step = {step_ns * 1e-9}
I1 a 0 {tail_ua * 1u}
"""


def test_fill_deck_replaces_defaults():
    text = fill_deck(DECK, "/corner/header.spice", "/corner/cells.spice", {"tail_ua": 2.61, "step_ns": 1.25})
    lines = text.splitlines()
    assert lines[:3] == ["Title of a deck", ".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".param tail_ua = 2.61" in lines
    assert ".param step_ns = 1.25" in lines
    assert ".param tail_ua = 2.2" not in lines
    assert fill_deck(DECK, "h", "n", {}).count(".param") == 2


def test_fill_deck_refuses_bad_input():
    with pytest.raises(MeasureError):
        fill_deck(DECK, "h", "n", {"tail_high_ua": 2.6})
    with pytest.raises(MeasureError):
        fill_deck(DECK + ".param tail_ua = 2.4\n", "h", "n", {"tail_ua": 2.6})
    with pytest.raises(MeasureError):
        fill_deck("", "h", "n", {})


def window_record(readings):
    # Build windows of 1 us every 2 us, vout - vg at each strobe given by readings
    time = [0.1e-6 * k for k in range(20 * len(readings) + 10)]
    wave = {name: [] for name in ("vout", "vg", "vref", "rst", "dump", "strobe")}
    for instant in time:
        period, phase = divmod(round(instant / 0.1e-6), 20)
        reading = readings[min(period, len(readings) - 1)]
        wave["rst"].append(1.8 if phase < 3 else 0.0)
        wave["dump"].append(1.8 if phase < 3 or phase >= 13 else 0.0)
        wave["strobe"].append(1.8 if phase == 15 else 0.0)
        wave["vg"].append(0.65)
        wave["vref"].append(0.64)
        wave["vout"].append(0.65 + (reading if phase >= 13 else 0.1 * (phase >= 3)))
    return time, wave


def test_read_windows_of_a_known_record():
    # Two windows read +30 mV and -50 mV at their strobes, both swing 110 mV from vref at most
    time, wave = window_record([0.030, -0.050])
    results = read_windows(time, wave, 0.9, 0.0)
    assert [result["value"] for result in results] == pytest.approx([0.030, -0.050])
    assert results[0]["swing"] == pytest.approx(0.11)
    assert results[0]["start"] == pytest.approx(0.25e-6)
    assert results[0]["end"] == pytest.approx(1.25e-6)

    # Swap vout and vg, and every reading changes sign
    swapped = dict(wave, vout=wave["vg"], vg=wave["vout"])
    assert [result["value"] for result in read_windows(time, swapped, 0.9, 0.0)] == pytest.approx([-0.030, 0.050])

    # Start after the first window and read only the second
    assert [result["value"] for result in read_windows(time, wave, 0.9, 1.5e-6)] == pytest.approx([-0.050])
    with pytest.raises(MeasureError):
        read_windows(time, {name: values for name, values in wave.items() if name != "vg"}, 0.9, 0.0)


def test_check_window_refuses_clipping():
    result = {"start": 1e-6, "value": 0.05, "swing": 0.2, "low": 0.5, "high": 0.9}
    check_window(result, 1.8, 0.45, 0.1)
    with pytest.raises(MeasureError):
        check_window(dict(result, swing=0.46), 1.8, 0.45, 0.1)
    with pytest.raises(MeasureError):
        check_window(dict(result, high=1.75), 1.8, 0.45, 0.1)
    with pytest.raises(MeasureError):
        check_window(dict(result, low=0.05), 1.8, 0.45, 0.1)


def test_settling_errors_against_the_last_windows():
    # Windows settle to 70 mV, the first read 66 mV and 4 mV high
    errors, settled = settling_errors([0.136, 0.074, 0.0705, 0.0700, 0.0700], 2, 0.001)
    assert settled == pytest.approx(0.070)
    assert errors == pytest.approx([0.066, 0.004, 0.0005])
    falling, _ = settling_errors([0.004, 0.066, 0.070, 0.070], 2, 0.001)
    assert falling == pytest.approx([-0.066, -0.004])
    with pytest.raises(MeasureError):
        settling_errors([0.136, 0.074, 0.072, 0.070], 2, 0.001)
    with pytest.raises(MeasureError):
        settling_errors([0.070, 0.070], 2, 0.001)


def test_dac_transfer_in_code_order():
    log = "".join(f"transfer_code = {code}\ntransfer_ua = {0.8 + 0.06 * code}\n" for code in range(64))
    currents = transfer(log)
    assert len(currents) == 64
    assert currents[10] == pytest.approx(1.4e-6)
    assert linearity(currents)["lsb"] == pytest.approx(0.06e-6)
    with pytest.raises(MeasureError):
        transfer(log.replace("transfer_code = 5\n", "transfer_code = 6\n", 1))
    with pytest.raises(MeasureError):
        transfer(log.replace("transfer_ua = 0.8\n", ""))
    with pytest.raises(MeasureError):
        transfer("")


def test_dac_linearity_sees_a_missing_unit():
    # Fifteen units in bit 4: codes 15 and 16 carry the same current and 31 to 32 steps by two
    units = [code - (code >> 4 & 1) for code in range(64)]
    result = linearity([0.8e-6 + 0.06e-6 * unit for unit in units])
    assert result["dnl"][15] == pytest.approx(-1.0, abs=0.02)
    assert result["dnl"][31] == pytest.approx(1.0, abs=0.05)
    assert abs(result["dnl_worst"]) > 0.95
