# Trim bench's choice of the background check

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError
import trim


def corner(name, seed=""):
    return {"SIGNOFF_CORNER": name, "SIGNOFF_SEED": seed}


@pytest.mark.parametrize("env, expected", [
    (corner("tt"), True),
    (corner("tt", "3"), False),
    (corner("ss_cold"), False),
    (corner("ff_hot"), False),
])
def test_check_at_the_typical_corner_alone(monkeypatch, env, expected):
    # Run the check in the typical corner's own run, never in a sample or another corner
    monkeypatch.delenv("TRIM_RECAL_CHECK", raising=False)
    assert trim.runs_check(env) is expected


@pytest.mark.parametrize("forced, expected", [("1", True), ("0", False)])
def test_forced_either_way(monkeypatch, forced, expected):
    # Let make recal-corners force the check on, and a hand run force it off
    monkeypatch.setenv("TRIM_RECAL_CHECK", forced)
    assert trim.runs_check(corner("ss_cold")) is expected
    assert trim.runs_check(corner("tt")) is expected


def test_garbled_setting_fails(monkeypatch):
    # Refuse a setting that is neither 0 nor 1
    monkeypatch.setenv("TRIM_RECAL_CHECK", "yes")
    with pytest.raises(MeasureError):
        trim.runs_check(corner("tt"))
