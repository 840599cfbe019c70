# Datasheet plot input tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
from plot_data import (PlotDataError, change_from, codes_from_bits, find_file, read_figures, read_table, tracking,
                       read_values, row_values, split_where, transfer, value_at)

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = os.path.join(folder, name)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def test_values_of_a_real_run():
    # Read the rows that signoff sim left for three cheap benches
    values = read_values(os.path.join(CASES, "plots_values.csv"))
    start = row_values(values, "reference_start")
    assert [corner for corner, _, _, _ in start] == ["tt", "ss_cold", "ff_hot"]
    assert start[0][2] == pytest.approx(2.01817)
    assert start[0][3] == "schematic"
    mismatch = row_values(values, "output_mismatch")
    assert [(corner, sample) for corner, sample, _, _ in mismatch] == [("tt", None), ("ss_cold", None),
                                                                      ("ff_hot", None)]
    assert mismatch[0][2] == pytest.approx(0.78888550)
    assert len(row_values(values, "integrator_stability")) == 6


def test_samples_keep_their_numbers(tmp_path):
    # Keep sample 10 apart from sample 1, and keep the sign of a value
    path = write(tmp_path, "values.csv", HEADER + "gm,tt,3.08,%,schematic\n"
                 "gm,tt sample 10,-1.5,%,schematic\ngm,tt sample 1,7.76,%,schematic\n"
                 "other,ff_hot,1,%,schematic\n")
    assert row_values(read_values(path), "gm") == [("tt", None, 3.08, "schematic"),
                                                  ("tt", 10, -1.5, "schematic"),
                                                  ("tt", 1, 7.76, "schematic")]
    assert row_values(read_values(path), "absent") == []


def test_where_reads_corner_sample_and_statistic():
    assert split_where("ss_cold") == ("ss_cold", None)
    assert split_where("tt sample 3") == ("tt", 3)
    assert split_where("tt, sigma of 30 samples") == ("tt", None)
    assert split_where("tt, sigma/mean of 30 samples") == ("tt", None)
    with pytest.raises(PlotDataError):
        split_where("tt sample")
    with pytest.raises(PlotDataError):
        split_where("")


def test_values_refuse_bad_files(tmp_path):
    with pytest.raises(PlotDataError):
        read_values(os.path.join(tmp_path, "missing.csv"))
    for name, text in [("header.csv", "row,value\ngm,1\n"),
                       ("empty.csv", ""),
                       ("text.csv", HEADER + "gm,tt,high,%,schematic\n"),
                       ("nan.csv", HEADER + "gm,tt,nan,%,schematic\n"),
                       ("short.csv", HEADER + "gm,tt,1.0\n")]:
        with pytest.raises(PlotDataError):
            read_values(write(tmp_path, name, text))


def test_table_with_a_sweep_scale(tmp_path):
    # Read a dc sweep table, whose scale is not time
    path = write(tmp_path, "sweep.txt", " v-sweep  iout0_ua\n 0.0  0.0\n 0.45  4.19\n 1.2  4.2\n")
    table = read_table(path, ["iout0_ua"])
    assert table["scale"] == [0.0, 0.45, 1.2]
    assert table["iout0_ua"] == [0.0, 4.19, 4.2]


def test_table_refuses_bad_files(tmp_path):
    with pytest.raises(PlotDataError):
        read_table(os.path.join(tmp_path, "missing.txt"), ["v(a)"])
    with pytest.raises(PlotDataError):
        read_table(os.path.join(CASES, "wrdata_ramp.txt"), ["v(c)"])
    with pytest.raises(PlotDataError):
        read_table(os.path.join(CASES, "wrdata_garbled.txt"), ["v(a)"])
    with pytest.raises(PlotDataError):
        read_table(os.path.join(CASES, "wrdata_short_row.txt"), ["v(a)"])
    with pytest.raises(PlotDataError):
        read_table(write(tmp_path, "one.txt", " time v(a)\n 0 1\n"), ["v(a)"])


def test_transfer_of_a_real_dac_sweep():
    # Pair each code with its current from a real dac_sweep log at tt
    codes, currents = transfer(read_figures(os.path.join(CASES, "plots_dac_sweep.log"),
                                            ["transfer_code", "transfer_ua"]))
    assert codes == list(range(64))
    assert currents[0] == pytest.approx(0.784355)
    assert currents[1] == pytest.approx(0.844707)
    assert all(later > earlier for earlier, later in zip(currents, currents[1:]))


def test_transfer_sorts_and_refuses_gaps():
    # Sort codes given in any order, and refuse a sweep with a code missing or repeated
    shuffled = list(range(63, -1, -1))
    codes, currents = transfer({"transfer_code": shuffled, "transfer_ua": [0.06 * c for c in shuffled]})
    assert codes == list(range(64))
    assert currents[63] == pytest.approx(3.78)
    with pytest.raises(PlotDataError):
        transfer({"transfer_code": list(range(63)), "transfer_ua": [1.0] * 63})
    with pytest.raises(PlotDataError):
        transfer({"transfer_code": list(range(63)) + [5], "transfer_ua": [1.0] * 64})
    with pytest.raises(PlotDataError):
        transfer({"transfer_code": list(range(64)), "transfer_ua": [1.0] * 63})


def test_figures_refuse_missing_and_garbled_logs(tmp_path):
    with pytest.raises(PlotDataError):
        read_figures(os.path.join(tmp_path, "missing.log"), ["transfer_ua"])
    with pytest.raises(PlotDataError):
        read_figures(write(tmp_path, "none.log", "transfer_code = 1\n"), ["transfer_code", "transfer_ua"])
    with pytest.raises(PlotDataError):
        read_figures(write(tmp_path, "bad.log", "transfer_ua = high\n"), ["transfer_ua"])


def test_code_reads_least_significant_bit_first():
    # Bits 0, 1 and 5 high give code 35, not its mirror 49
    high, low = [0.0, 1.8], [0.0, 0.0]
    assert codes_from_bits([high, high, low, low, low, high], 0.8) == [0, 35]
    with pytest.raises(PlotDataError):
        codes_from_bits([high, [0.0]], 0.8)


def test_change_from_the_start_keeps_its_sign():
    # A current that rises from 2.0 to 2.04 uA reads +2%, and one that falls reads -2%
    scale = [0.0, 1.0, 2.0, 3.0]
    kept, change = change_from(scale, [2.0, 2.0, 2.02, 2.04], 1.0, 3.0)
    assert kept == [1, 2, 3]
    assert change == pytest.approx([0.0, 1.0, 2.0])
    _, change = change_from(scale, [2.04, 2.04, 2.02, 2.0], 1.0, 3.0)
    assert change[-1] == pytest.approx(-100 * 0.04 / 2.04)
    assert value_at(scale, [0.0, 1.0, 2.0, 3.0], 1.5) == pytest.approx(1.5)
    with pytest.raises(PlotDataError):
        change_from(scale, [2.0] * 4, 1.0, 4.0)
    with pytest.raises(PlotDataError):
        change_from(scale, [0.0] * 4, 1.0, 3.0)


def test_find_file_takes_the_first_folder(tmp_path):
    # Prefer the whole run's waveform to the bench's own run, and refuse two runs in one folder
    whole = os.path.join(tmp_path, "whole")
    own = os.path.join(tmp_path, "own")
    first = write(whole, "spec/startup/tt/startup_wave.txt", "")
    write(own, "startup/spec/startup/tt/startup_wave.txt", "")
    assert find_file([whole, own], "startup", "tt", "startup_wave.txt") == first
    with pytest.raises(PlotDataError):
        find_file([whole, own], "startup", "ff_hot", "startup_wave.txt")
    write(own, "again/spec/startup/tt/startup_wave.txt", "")
    with pytest.raises(PlotDataError):
        find_file([own], "startup", "tt", "startup_wave.txt")


def test_tracking_wave(tmp_path):
    # Read codes 28 and 29 and the output current in uA from a two-point tracking waveform
    names = "time v(vdda) " + " ".join(f"v(trim{k})" for k in range(6)) + " i(v.xloads.vm0)"
    path = write(tmp_path, "tracking_wave.txt", names + "\n"
                 "1e-06 1.8 0 0 1.8 1.8 1.8 0 -2.5e-06\n"
                 "2e-06 1.8 1.8 0 1.8 1.8 1.8 0 -2.56e-06\n")
    time_us, vdda, codes, current_ua = tracking(path)
    assert time_us == pytest.approx([1.0, 2.0])
    assert codes == [28, 29]
    assert current_ua == pytest.approx([2.5, 2.56])


def test_tracking_wave_lacks_a_bit(tmp_path):
    # Refuse a waveform without every trim bit
    path = write(tmp_path, "tracking_wave.txt", "time v(vdda) v(trim0) i(v.xloads.vm0)\n1e-6 1.8 0 -2e-6\n2e-6 1.8 0 -2e-6\n")
    with pytest.raises(PlotDataError):
        tracking(path)
