# Results table tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "doc"))
import results_tables
from plot_data import PlotDataError

HEADER = "row,where,value,unit,netlist\n"
CONFIG = """[[spec]]
name = "gain"
figure = "bench.gain"
min = -8
max = 8
unit = "%"

[[spec]]
name = "gain_mismatch"
figure = "bench.gain"
min = -8
max = 8
unit = "%"
samples = 10

[[spec]]
name = "margin"
figure = "bench.margin"
min = 60
unit = "deg"

[[spec]]
name = "shift"
figure = "bench.shift"
max = 2
unit = "%"
"""
ROWS = """[[row]]
name = "gain"
text = "Gain error"
bench = "bench"
samples = "gain_mismatch"
signed = true

[[row]]
name = "margin"
text = "Phase margin"
bench = "bench"

[[row]]
name = "shift"
text = "Supply shift"
bench = "bench"
"""


def write(folder, name, text):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def build(folder, values):
    # Build a table from a small configuration and the given values
    return results_tables.build(write(folder, "values.csv", HEADER + values), write(folder, "config.toml", CONFIG),
                                write(folder, "rows.toml", ROWS))


def test_known_table(tmp_path):
    # Fill each corner with its worst value and the samples' range
    table = build(tmp_path, "gain,tt,3.07,%,schematic\ngain,ss_cold,-5.5,%,schematic\n"
                            "gain_mismatch,tt sample 1,1.7,%,schematic\ngain_mismatch,tt sample 1,2.2,%,schematic\n"
                            "gain_mismatch,tt sample 10,4.74,%,schematic\n"
                            "margin,tt,75.4,deg,schematic\nmargin,tt,69.7,deg,schematic\n"
                            "shift,ff_hot code=0 vout=0.45,0.222,%,schematic\nshift,ff_hot code=0 vout=1.2,0.230,%,schematic\n")
    assert table[0] == ["Gain error", "within 8%", "+3.07%", "-5.50%", "", "+1.70% to +4.74% (2 of 10 samples)", "bench"]
    assert table[1] == ["Phase margin", "60 deg or more", "69.7 deg", "", "", "", "bench"]
    assert table[2] == ["Supply shift", "2% or less", "", "", "0.230%", "", "bench"]


@pytest.mark.parametrize("order", [(69.7, 75.4), (75.4, 69.7)])
def test_worst_of_a_lower_bound_in_both_orders(order):
    # Pick the smallest margin whichever comes first
    assert results_tables.worst(list(order), {"min": 60}) == 69.7


@pytest.mark.parametrize("order", [(3.07, -5.5), (-5.5, 3.07)])
def test_worst_of_a_band_in_both_orders(order):
    # Pick the value farther from the band's centre, keeping its sign
    assert results_tables.worst(list(order), {"min": -8, "max": 8}) == -5.5


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_worst_of_an_exact_bar_in_both_orders(order):
    # Pick the value off a bar whose bounds are equal
    assert results_tables.worst(list(order), {"min": 1, "max": 1}) == 0


def test_exact_bar_in_words():
    # Write equal bounds as the one value, and a band as its ends
    assert results_tables.limit_text({"min": 1, "max": 1}) == "1"
    assert results_tables.limit_text({"min": 0.65, "max": 0.85, "unit": "LSB"}) == "0.65 to 0.85 LSB"


def test_row_never_run(tmp_path):
    # Mark a row without values as not run
    table = build(tmp_path, "gain,tt,3.07,%,schematic\n")
    assert table[1][2] == "not run"
    assert table[0][5] == "not run"


def test_garbled_value_fails(tmp_path):
    # Refuse a value that is not a number
    with pytest.raises(PlotDataError):
        build(tmp_path, "gain,tt,abc,%,schematic\n")


def test_missing_values_fail(tmp_path):
    # Refuse a run folder without its values
    with pytest.raises(PlotDataError):
        results_tables.build(str(tmp_path / "absent.csv"), write(tmp_path, "config.toml", CONFIG),
                             write(tmp_path, "rows.toml", ROWS))


def test_unknown_row_fails(tmp_path):
    # Refuse a table row that the configuration does not hold
    rows = write(tmp_path, "rows.toml", '[[row]]\nname = "noise"\ntext = "Noise"\nbench = "bench"\n')
    with pytest.raises(PlotDataError):
        results_tables.build(write(tmp_path, "values.csv", HEADER), write(tmp_path, "config.toml", CONFIG), rows)


def test_markers_must_stand_once(tmp_path):
    # Refuse a document without its generated block's markers
    path = write(tmp_path, "README.md", "# Title\n")
    with pytest.raises(PlotDataError):
        results_tables.replace_between(path, results_tables.MARKDOWN_BEGIN, results_tables.MARKDOWN_END, "x")
    path = write(tmp_path, "README.md", f"a\n{results_tables.MARKDOWN_BEGIN}\nold\n{results_tables.MARKDOWN_END}\nb\n")
    results_tables.replace_between(path, results_tables.MARKDOWN_BEGIN, results_tables.MARKDOWN_END, "new")
    assert open(path).read() == "a\nnew\nb\n"
