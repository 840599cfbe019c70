# Mirror lag deck measurement tests

import os
import re
import subprocess
import tempfile

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "budget", "mirror_lag.spice")


def measurement_block():
    # Take the deck's reading of the window, from its run check to the end of control
    text = open(DECK).read()
    start = text.index("* Refuse a run that stopped before the window's end")
    stop = text.index(".endc", start)
    return text[start:stop]


def pulse(levels, peaks, delay=0.0):
    # Write a PWL of the four segments, with a peak after each reversal listed
    s1, s2, s3, s4 = levels
    points = [(0, s1), (649.5e-9 + delay, s1), (650.5e-9 + delay, s2), (1249.5e-9 + delay, s3),
              (1250.5e-9 + delay, s4), (1600e-9, s4)]
    for peak_time, peak in peaks:
        settled = s2 if peak_time < 950e-9 else s4
        points += [(peak_time - 5e-9, settled), (peak_time, peak), (peak_time + 10e-9, settled)]
    points.sort()
    return " ".join(f"{t:.4e} {v:.4e}" for t, v in points)


def run_block(current_pwl, gate_pwl, stop="1600n"):
    # Run the deck's reading on synthetic waves and return its printed figures
    netlist = f"""mirror lag reading test
.subckt rep vss
Vmirror mirror vss 0.58
Vfold fold vss 0.42
Vgate gate vss PWL({gate_pwl})
.ends
Xrep 0 rep
Irout 0 out PWL({current_pwl})
Vrout out 0 0
.control
tran 0.5n {stop} 0 0.5n
{measurement_block()}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "reading.sp")
        with open(path, "w") as handle:
            handle.write(netlist)
        result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True, timeout=120)
    figures = {"exit_code": result.returncode}
    for line in result.stdout.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


GATE = "0 0.59 649.5e-9 0.59 650.5e-9 0.56 660e-9 0.557 670e-9 0.56 1600e-9 0.56"
LEVELS = (-0.4e-6, 0.5e-6, 0.5e-6, -0.4e-6)


def test_lag_of_a_late_step():
    # Delay both reversals by 3 ns: each loses 3 ns of the 0.9 uA step, 1.0% of the window
    print("running the reading on reversals 3 ns late")
    figures = run_block(pulse(LEVELS, [], delay=3e-9), GATE)
    assert figures["exit_code"] == 0
    assert figures["mirror_lag_pct"] == pytest.approx(1.0, abs=0.02)
    assert figures["lag_delay_ns"] == pytest.approx(3.0, abs=0.05)


def test_overshoot_of_the_rising_reversal():
    # A 10% peak after the first reversal reads 10%, the quiet second reversal 0%
    print("running the reading on a 10% peak at 660 ns")
    figures = run_block(pulse(LEVELS, [(660e-9, 0.59e-6)]), GATE)
    assert figures["overshoot_up_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["overshoot_down_pct"] == pytest.approx(0.0, abs=0.3)
    assert figures["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["gate_overshoot_pct"] == pytest.approx(10.0, abs=0.3)


def test_worst_reversal_in_both_orders():
    # Put the 10% peak on the rising reversal and 5% on the falling one, then swap them
    print("running the reading with the larger peak on each reversal in turn")
    rising_worst = run_block(pulse(LEVELS, [(660e-9, 0.59e-6), (1260e-9, -0.445e-6)]), GATE)
    assert rising_worst["overshoot_up_pct"] == pytest.approx(10.0, abs=0.3)
    assert rising_worst["overshoot_down_pct"] == pytest.approx(5.0, abs=0.3)
    assert rising_worst["overshoot_pct"] == pytest.approx(10.0, abs=0.3)
    falling_worst = run_block(pulse(LEVELS, [(660e-9, 0.545e-6), (1260e-9, -0.49e-6)]), GATE)
    assert falling_worst["overshoot_up_pct"] == pytest.approx(5.0, abs=0.3)
    assert falling_worst["overshoot_down_pct"] == pytest.approx(10.0, abs=0.3)
    assert falling_worst["overshoot_pct"] == pytest.approx(10.0, abs=0.3)


def test_short_run_fails():
    # Stop the run before the second reversal, so that no figure can be read as a pass
    print("running the reading on a run cut at 1000 ns")
    figures = run_block(pulse(LEVELS, [(660e-9, 0.59e-6)]), GATE, stop="1000n")
    assert figures["exit_code"] != 0
    assert "mirror_lag_pct" not in figures
    assert "overshoot_pct" not in figures
