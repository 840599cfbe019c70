# Model tracking measurement tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError
from model_measure import (balance_codes, blend_tables, code_changes, gm_errors, read_points, track_samples,
                           tracking_errors, worst)
from model_tracking import header_at

LSB = 60e-9
GM_PER_AMPERE = 5.0


def ideal_table(base):
    # Step 60 nA a code from a base, round by half a code, and give 5 uS per uA at 12 uS of f x C
    codes = [base + LSB * k for k in range(64)]
    return {"code_current": codes, "rounded_current": [current + LSB / 2 for current in codes],
            "tail_points": [0.0, 10e-6], "gm_points": [0.0, GM_PER_AMPERE * 10e-6],
            "fc": 12e-6, "balance_gm": 12e-6}


def ideal_tables():
    # Move the base from 0.8 uA at 0 C to 1.0 uA at 100 C, so the balance falls from 26.67 to 23.33
    return {0.0: ideal_table(0.8e-6), 100.0: ideal_table(1.0e-6)}


def test_blend_tables_between_two_temperatures():
    blended = blend_tables(ideal_tables(), 25.0)
    assert blended["code_current"][0] == pytest.approx(0.85e-6)
    assert blended["code_current"][10] == pytest.approx(0.85e-6 + 10 * LSB)
    assert blended["fc"] == pytest.approx(12e-6)
    assert blend_tables(ideal_tables(), 100.0)["code_current"][0] == pytest.approx(1.0e-6)


def test_blend_tables_picks_the_neighbours_of_three():
    tables = {-20.0: {"value": 1.0}, 27.0: {"value": 2.0}, 85.0: {"value": 4.0}}
    assert blend_tables(tables, 3.5)["value"] == pytest.approx(1.5)
    assert blend_tables(tables, 56.0)["value"] == pytest.approx(3.0)


def test_blend_tables_refuses_bad_input():
    with pytest.raises(MeasureError):
        blend_tables(ideal_tables(), 101.0)
    with pytest.raises(MeasureError):
        blend_tables({0.0: ideal_table(0.8e-6)}, 0.0)
    short = ideal_tables()
    short[100.0]["code_current"] = short[100.0]["code_current"][:63]
    with pytest.raises(MeasureError):
        blend_tables(short, 50.0)
    missing = ideal_tables()
    del missing[100.0]["fc"]
    with pytest.raises(MeasureError):
        blend_tables(missing, 50.0)


def test_balance_codes_of_known_tables():
    codes = balance_codes(ideal_tables(), [0.0, 50.0, 100.0])
    assert codes == pytest.approx([26.0 + 2 / 3, 25.0, 23.0 + 1 / 3])


def test_tracking_errors_carry_the_sign_of_the_balance():
    errors = tracking_errors(ideal_tables(), [0.0, 0.0, 0.0], [26, 25, 27])
    assert errors == pytest.approx([1 / 6, 1 + 1 / 6, -5 / 6])


def test_gm_errors_of_known_codes():
    # Code 26 with its half unit carries 2.39 uA, 11.95 uS; code 28 carries 2.51 uA, 12.55 uS
    errors = gm_errors(ideal_tables(), [0.0, 0.0], [26, 28])
    assert errors == pytest.approx([-100 * 0.05 / 12, 100 * 0.55 / 12])


def test_errors_refuse_unequal_records():
    with pytest.raises(MeasureError):
        gm_errors(ideal_tables(), [0.0], [26, 27])
    with pytest.raises(MeasureError):
        tracking_errors(ideal_tables(), [0.0, 1.0], [26])


def test_code_changes_counts_each_change():
    assert code_changes([26, 26, 27, 27, 26, 24]) == (3, 2)
    assert code_changes([30]) == (0, 0)
    with pytest.raises(MeasureError):
        code_changes([])


def test_worst_in_both_orders():
    assert worst([-1.0, 3.0]) == 3.0
    assert worst([3.0, -1.0]) == 3.0
    assert worst([-3.0, 2.0]) == -3.0
    assert worst([2.0, -3.0]) == -3.0
    with pytest.raises(MeasureError):
        worst([])


def test_track_samples_of_a_log():
    log = "model_tracking_tb: locked\ntrack_sample 20.0 -20.0 27 1 0\ntrack_sample 30.0 -19.99 28 1 1\n"
    samples = track_samples(read_points(log, "track_sample", 5))
    assert [sample["code"] for sample in samples] == [27, 28]
    assert samples[1]["temperature"] == pytest.approx(-19.99)


def test_track_samples_refuses_bad_input():
    with pytest.raises(MeasureError):
        track_samples(read_points("track_sample 20.0 -20.0 27 0 0\n", "track_sample", 5))
    with pytest.raises(MeasureError):
        track_samples(read_points("track_sample 20.0 -20.0 27.5 1 0\n", "track_sample", 5))
    with pytest.raises(MeasureError):
        track_samples(read_points("track_sample 30.0 -20.0 27 1 0\ntrack_sample 20.0 -20.0 27 1 0\n",
                                  "track_sample", 5))
    with pytest.raises(MeasureError):
        read_points("track_sample 20.0 -20.0 27 1\n", "track_sample", 5)
    with pytest.raises(MeasureError):
        read_points("model_tracking_tb: no lock\n", "track_sample", 5)


def test_header_at_replaces_the_temperature(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text("* tt\n.option seed=1\n.temp 27\n.param vdd=1.8\n")
    folder = tmp_path / "cold"
    folder.mkdir()
    text = open(header_at(str(header), -20.0, str(folder))).read()
    assert ".temp -20\n" in text and ".temp 27" not in text and ".param vdd=1.8" in text


def test_header_at_refuses_bad_input(tmp_path):
    with pytest.raises(MeasureError):
        header_at(str(tmp_path / "missing.spice"), -20.0, str(tmp_path))
    header = tmp_path / "corner.spice"
    header.write_text("* tt\n.param vdd=1.8\n")
    with pytest.raises(MeasureError):
        header_at(str(header), -20.0, str(tmp_path))
    header.write_text("* tt\n.temp 27\n.temp 85\n")
    with pytest.raises(MeasureError):
        header_at(str(header), -20.0, str(tmp_path))
