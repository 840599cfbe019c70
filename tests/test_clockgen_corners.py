# Clock generator corner runner tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from clockgen_corners import COLUMNS, CornerError, FIGURES, header, read_figures, table


def log_with(values):
    # Build an ngspice log that prints each figure once among other lines
    lines = ["Circuit: clock generator", "No. of Data Rows : 20175", "p1_on = 1.53e-07 at= 1e-07"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_figures_read_back_with_their_values():
    # Read each figure at its own value, not at its neighbour's
    values = {name: 1.5 * (k + 1) for k, name in enumerate(FIGURES)}
    found = read_figures(log_with(values), FIGURES)
    assert found == pytest.approx(values)
    assert found["phi1_ns"] == pytest.approx(1.5)
    assert found["clockgen_ok"] == pytest.approx(1.5 * len(FIGURES))


def test_negative_gap_keeps_its_sign():
    # Keep a negative gap negative, since it means overlapping phases
    values = {name: 2.0 for name in FIGURES}
    values["gap_phi1_phi1s_ns"] = -0.75
    assert read_figures(log_with(values), FIGURES)["gap_phi1_phi1s_ns"] == pytest.approx(-0.75)


def test_missing_figure_fails():
    # Fail on a log that lacks a figure
    values = {name: 1.0 for name in FIGURES if name != "phi1s_ns"}
    with pytest.raises(CornerError, match="phi1s_ns"):
        read_figures(log_with(values), FIGURES)


def test_garbled_figure_fails():
    # Fail on a figure whose value is not a number, as an unset ngspice vector prints
    text = log_with({name: 1.0 for name in FIGURES}).replace("clockgen_ok = 1.0", "clockgen_ok = ")
    with pytest.raises(CornerError, match="clockgen_ok"):
        read_figures(text, FIGURES)


def test_header_picks_the_combination():
    # Take the process, passives, supply and temperature of the combination asked for
    text = header("/kit", "ss", "high", "1.6", "-20")
    assert "parameters_fet_ss.spice" in text and "corners/ss.spice" in text
    assert "parameters_res_high.spice" in text and "res_high__cap_high.spice" in text
    assert ".temp -20" in text and ".param vdd=1.6" in text
    nominal = header("/kit", "ff", "nominal", "2.0", "85")
    assert "parameters_res_nom.spice" in nominal and "res_typical__cap_typical.spice" in nominal
    assert "fet_ss" not in nominal


def test_table_keeps_failures_and_order():
    # Keep a failed combination in the table with its reason, in the order given
    good = {name: 2.5 for name in FIGURES}
    rows = table([(("tt", "nominal", "1.6", "85"), good, "pass"),
                  (("ss", "high", "2.0", "-20"), None, "FAIL (missing phi1_ns)")])
    lines = rows.splitlines()
    assert len(lines) == 4
    assert lines[2].startswith("| tt | nominal | 1.6 V | 85 C | 2.50")
    assert lines[3].endswith("FAIL (missing phi1_ns) |")
    assert lines[0].count("|") == len(COLUMNS) + 6
