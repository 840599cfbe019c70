# Budget window measurement tests

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches", "budget"))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from measure import MeasureError
from latch import latch_pct
from replica import replica_pct
from reversal import reversal_pct
from window import cell_size, signed_charge

STEP = 35e-3
LOAD = 16e-12
CAPACITOR = 1.2e-12
OFFSET = -0.3e-3
LEVEL = 0.9
EDGE = 1e-9
GRID = 0.5e-9


def count_start(index):
    # Start of count index, where the edge at 50 ns is count 15
    return 50e-9 + 100e-9 * index


def ramp(t, start):
    # Rise from 0 to 1 over one edge from start
    return min(max((t - start) / EDGE, 0.0), 1.0)


def pulse(t, rise, fall):
    # Rise at rise and fall at fall, each over one edge
    return ramp(t, rise) - ramp(t, fall)


def crossed(t, windows):
    # Cint crossed from the phase 1s of count 6 to the phase 1s of count 12
    return sum(pulse(t, count_start(7 + 16 * w) + 32e-9, count_start(13 + 16 * w) + 32e-9) for w in range(windows))


def wave(lag, windows=4, flips=True, packets=12, replica=0.0, latch=0.0):
    # Build every vector for a known lag, which follows the replica's current from reset release to the dump
    # Let the lag build 2 ns after reset release, as the replica's current reaches vg.
    names = ["v(vg)", "v(vref)", "v(flip)", "v(rst)", "v(dump)", "v(strobe)", "v(p1s)", "v(vinp)", "v(vinn)",
             "i(vreplica)", "i(vlatch)"]
    table = {name: [] for name in ["time"] + names}
    for k in range(int((windows * 1.6e-6 + 0.2e-6) / GRID) + 1):
        t = k * GRID
        flip = crossed(t, windows) if flips else 0.0
        sense = 1.0 - 2.0 * flip
        reset = sum(pulse(t, count_start(1 + 16 * w) + 25e-9, count_start(4 + 16 * w) + 25e-9) for w in range(windows))
        dump = sum(pulse(t, count_start(16 * w) + 25e-9, count_start(4 + 16 * w) + 25e-9) for w in range(windows + 1))
        late = sum(pulse(t, count_start(1 + 16 * w) + 25e-9, count_start(4 + 16 * w) + 27e-9) for w in range(windows))
        running = 1.0 - max(late, dump)
        index = int((t - 50e-9) // 100e-9)
        phase1s = pulse(t, count_start(index) + 32e-9, count_start(index) + 42e-9)
        if (index - 1) % 16 >= packets + 3:
            phase1s = 0.0
        strobe = sum(pulse(t, count_start(16 * w) + 37.5e-9, count_start(16 * w) + 87.5e-9) for w in range(1, windows + 1))
        table["time"].append(t)
        table["v(vg)"].append(0.65 + OFFSET - lag * sense * running)
        table["v(vref)"].append(0.65)
        table["v(flip)"].append(1.8 * flip)
        table["v(rst)"].append(1.8 * reset)
        table["v(dump)"].append(1.8 * dump)
        table["v(strobe)"].append(1.8 * strobe)
        table["v(p1s)"].append(1.8 * phase1s)
        table["v(vinp)"].append(0.4 + 0.5 * STEP * sense)
        table["v(vinn)"].append(0.4 - 0.5 * STEP * sense)
        table["i(vreplica)"].append(replica * sense * (1.0 - max(reset, dump)))
        table["i(vlatch)"].append(latch * running)
    return table


def expected(lag):
    # Four lags of charge on the load each window, two at each reversal, against 12 packets
    return 100 * 4 * LOAD * lag / (CAPACITOR * 12 * STEP)


def test_known_lag_reads_its_charge():
    # Read 0.1 mV of lag on 16 pF as 1.27% of the packets
    print("measuring 0.1 mV of lag", flush=True)
    figures = reversal_pct(wave(0.1e-3), LEVEL, LOAD, CAPACITOR)
    assert len(figures) == 2
    for value in figures:
        assert value == pytest.approx(expected(0.1e-3), rel=0.02)
        assert value == pytest.approx(1.27, rel=0.02)


def test_lag_of_the_other_sign_is_negative():
    # Keep the sign when vg leads the step
    print("measuring -0.1 mV of lag", flush=True)
    for value in reversal_pct(wave(-0.1e-3), LEVEL, LOAD, CAPACITOR):
        assert value == pytest.approx(expected(-0.1e-3), rel=0.02)


def test_no_lag_reads_zero():
    # Leave the offset of vg out of the figure
    print("measuring no lag with an offset", flush=True)
    for value in reversal_pct(wave(0.0), LEVEL, LOAD, CAPACITOR):
        assert abs(value) < 1e-9


def test_window_without_flips_fails():
    # Refuse a run whose Cint never flipped
    print("measuring a run without flips", flush=True)
    with pytest.raises(MeasureError, match="flips"):
        reversal_pct(wave(0.1e-3, flips=False), LEVEL, LOAD, CAPACITOR)


def test_missing_packets_fail():
    # Refuse a window that holds fewer than 12 packets
    print("measuring a run with ten packets a window", flush=True)
    with pytest.raises(MeasureError, match="packets"):
        reversal_pct(wave(0.1e-3, packets=10), LEVEL, LOAD, CAPACITOR)


def test_short_run_fails():
    # Refuse a run that holds a single window
    print("measuring a run of one window", flush=True)
    with pytest.raises(MeasureError, match="windows"):
        reversal_pct(wave(0.1e-3, windows=1), LEVEL, LOAD, CAPACITOR)


def test_cell_size_is_read(tmp_path):
    # Read W and L of one device, and refuse a cell without it
    print("reading a capacitor's size from a cell", flush=True)
    cell = tmp_path / "cell.spice"
    cell.write_text("* cell\nXCvg a b sky130_fd_pr__cap_mim_m3_1 W=90 L=90\n")
    assert cell_size(str(cell), "XCvg") == ("90", "90")
    with pytest.raises(MeasureError, match="0 lines"):
        cell_size(str(cell), "XCsc")


def test_replica_shortfall_is_positive():
    # Read a replica that delivers 2% less than gm x T x Vs as 2.04% of gm
    # Allow 0.1% for the synthetic edges, where the current reverses over 1 ns.
    print("measuring a replica 2% short of its gm", flush=True)
    gm = 12e-6
    for value in replica_pct(wave(0.0, replica=-0.98 * gm * STEP), LEVEL, gm):
        assert value == pytest.approx(100 * (1 / 0.98 - 1), rel=0.08)


def test_replica_of_the_packets_sign_fails():
    # Refuse a replica whose charge has the packets' sign
    print("measuring a replica of the wrong sign", flush=True)
    with pytest.raises(MeasureError, match="sign"):
        replica_pct(wave(0.0, replica=12e-6 * STEP), LEVEL, 12e-6)


def test_steady_latch_current_cancels():
    # Cancel a constant current over the + - - + segments
    print("measuring a steady latch current", flush=True)
    for value in latch_pct(wave(0.0, latch=1e-9), LEVEL, CAPACITOR):
        assert abs(value) < 0.02


def test_signed_charge_follows_the_flips():
    # Integrate 1 uA with Cint crossed over a middle third as one third of the span
    print("integrating over three segments", flush=True)
    time = [k * 1e-9 for k in range(301)]
    flip = [1.8 if 100 <= k < 200 else 0.0 for k in range(301)]
    table = {"time": time, "i(vlatch)": [1e-6] * 301, "v(flip)": flip}
    assert signed_charge(table, LEVEL, "i(vlatch)", (0.0, 300e-9)) == pytest.approx(1e-6 * 100e-9, rel=0.03)
