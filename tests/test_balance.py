# Window reading and balance tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "budget"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError
from window import at_zero, window_results


def test_balance_is_interpolated():
    # Put the balance at 4.5% between -40 mV at 0% and +14 mV at 6%
    print("interpolating a balance between 0% and 6%", flush=True)
    assert at_zero([0.0, 6.0], [-0.040, 0.014]) == pytest.approx(6.0 * 40 / 54)


def test_balance_in_either_order():
    # Read the same balance with the brackets given the other way round
    print("interpolating a balance from the high side", flush=True)
    assert at_zero([6.0, 0.0], [0.014, -0.040]) == pytest.approx(6.0 * 40 / 54)


def test_balance_below_zero_keeps_its_sign():
    # Read a balance below f C as negative
    print("interpolating a balance below f C", flush=True)
    assert at_zero([-8.0, -2.0], [-0.024, 0.048]) == pytest.approx(-6.0)


def test_balance_outside_the_bracket_fails():
    # Refuse two windows of one sign
    print("refusing windows of one sign", flush=True)
    with pytest.raises(MeasureError, match="outside the bracket"):
        at_zero([0.0, 6.0], [-0.040, -0.010])


def strobed(time):
    # Strobe 20 ns after each dump rises
    return [1.8 if 1.52e-6 <= (t % 1.6e-6) < 1.57e-6 else 0.0 for t in time]


def phase1s(time, packets, spacing=100e-9):
    # Pulse phase 1s for 10 ns every spacing from 0.31 us into each window, packets times
    pulses = []
    for t in time:
        into = t % 1.6e-6 - 0.31e-6
        pulses.append(1.8 if 0 <= into < packets * spacing and into % spacing < 10e-9 else 0.0)
    return pulses


def test_kept_windows_are_read_at_the_strobe():
    # Read vout - vg 1 ns before the strobe, 20 ns after the dump, in the last two of three windows
    print("reading the last two of three windows", flush=True)
    time = [k * 1e-9 for k in range(5000)]
    reset = [1.8 if (t % 1.6e-6) < 0.3e-6 else 0.0 for t in time]
    dump = [1.8 if 1.5e-6 <= (t % 1.6e-6) or (t % 1.6e-6) < 0.3e-6 else 0.0 for t in time]
    vout = [0.65 + 0.02 * ((t % 1.6e-6) / 1.6e-6) for t in time]
    wave = {"time": time, "v(rst)": reset, "v(dump)": dump, "v(strobe)": strobed(time), "v(vout)": vout,
            "v(vg)": [0.65] * len(time), "v(p1s)": phase1s(time, 12)}
    for value in window_results(wave, 0.9):
        assert value == pytest.approx(0.02 * 1.519 / 1.6, rel=1e-3)


def test_short_run_fails():
    # Refuse a run of fewer than three windows
    print("refusing a run of one window", flush=True)
    time = [k * 1e-9 for k in range(1700)]
    reset = [1.8 if (t % 1.6e-6) < 0.3e-6 else 0.0 for t in time]
    dump = [1.8 if 1.5e-6 <= (t % 1.6e-6) else 0.0 for t in time]
    wave = {"time": time, "v(rst)": reset, "v(dump)": dump, "v(strobe)": strobed(time), "v(vout)": [0.7] * len(time),
            "v(vg)": [0.65] * len(time), "v(p1s)": phase1s(time, 12)}
    with pytest.raises(MeasureError, match="windows"):
        window_results(wave, 0.9)


def test_window_of_thirteen_packets_fails():
    # Refuse a window that holds a thirteenth packet
    print("refusing a window of 13 packets", flush=True)
    time = [k * 1e-9 for k in range(5000)]
    reset = [1.8 if (t % 1.6e-6) < 0.3e-6 else 0.0 for t in time]
    dump = [1.8 if 1.5e-6 <= (t % 1.6e-6) or (t % 1.6e-6) < 0.3e-6 else 0.0 for t in time]
    wave = {"time": time, "v(rst)": reset, "v(dump)": dump, "v(strobe)": strobed(time), "v(vout)": [0.7] * len(time),
            "v(vg)": [0.65] * len(time), "v(p1s)": phase1s(time, 13, 90e-9)}
    with pytest.raises(MeasureError, match="13 packets"):
        window_results(wave, 0.9)
