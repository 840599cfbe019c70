# Virtual-ground lag deck measurement tests

import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
DECK = os.path.join(ROOT, "benches", "budget", "vg_lag.spice")

STEP = 35e-3
CAPACITOR = 1.2e-12
REPLICA = 0.42e-6
VREF = 0.65
EDGE = 1e-9
VECTORS = ["v(vdda)", "v(vg)", "v(vref)", "v(vinp)", "v(vinn)", "v(p1s)", "v(p2)", "v(rst)",
           "v(dump)", "i(vreplica)", "i(vpackets)"]

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def count_start(index):
    # Start of count index, where the edge at 50 ns is count 15
    return 50e-9 + 100e-9 * index


def ramp(t, start):
    # Rise from 0 to 1 over one edge from start
    return min(max((t - start) / EDGE, 0.0), 1.0)


def pulse(t, rise, fall):
    # Rise at rise and fall at fall, each over one edge
    return ramp(t, rise) - ramp(t, fall)


def count_of(index):
    # Count within the sequence of the period that starts at edge index
    return (index - 1) % 16


def sign_of(index):
    # Chop sign of the period from the phase 1s of edge index
    return -1.0 if 6 <= count_of(index) <= 11 else 1.0


def held_sign(t):
    # Held step's sign, which changes as phase 1s opens 32 ns after each edge
    index = int((t - 50e-9 - 32e-9) // 100e-9)
    start = count_start(index) + 32e-9
    return sign_of(index - 1) + (sign_of(index) - sign_of(index - 1)) * ramp(t, start)


def levels(t, lag, offset):
    # Every saved vector at time t for a known lag and offset
    sign = held_sign(t)
    index = int((t - 50e-9) // 100e-9)
    start = count_start(index)
    phase1s = pulse(t, start + 32e-9, start + 42e-9)
    phase2 = pulse(t, start + 45e-9, start + 100.5e-9) + pulse(t, start - 55e-9, start + 0.5e-9)
    reset = sum(pulse(t, count_start(1 + 16 * w) + 25e-9, count_start(4 + 16 * w) + 25e-9) for w in range(4))
    dump = sum(pulse(t, count_start(16 * w) + 25e-9, count_start(4 + 16 * w) + 25e-9) for w in range(4))
    packet = CAPACITOR * (STEP + lag) / 55.5e-9
    return [1.8, VREF + offset - lag * sign, VREF, 0.4 + 0.5 * STEP * sign, 0.4 - 0.5 * STEP * sign,
            1.8 * phase1s, 1.8 * phase2, 1.8 * reset, 1.8 * dump, -REPLICA * sign, packet * sign * phase2]


def write_raw(path, lag, offset, vectors=VECTORS):
    # Write an ASCII raw file on a 0.25 ns grid up to 4.95 us
    points = [k * 0.25e-9 for k in range(int(4.95e-6 / 0.25e-9) + 1)]
    keep = [VECTORS.index(name) for name in vectors]
    lines = ["Title: synthetic lag", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(vectors) + 1}", f"No. Points: {len(points)}", "Variables:",
             "\t0\ttime\ttime"]
    for k, name in enumerate(vectors):
        lines.append(f"\t{k + 1}\t{name}\t{'current' if name.startswith('i(') else 'voltage'}")
    lines.append("Values:")
    for k, t in enumerate(points):
        values = levels(t, lag, offset)
        lines.append(f" {k}\t{t:.9e}")
        lines += [f"\t{values[j]:.12e}" for j in keep]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def measurement():
    # Take the deck's measurement, everything after its transient
    with open(DECK) as handle:
        text = handle.read()
    body = text.split("rusage all\n", 1)[1]
    return body.split(".endc", 1)[0]


def run(folder, lag, offset, vectors=VECTORS):
    # Measure a synthetic run and return ngspice's output
    raw = os.path.join(folder, "synthetic.raw")
    write_raw(raw, lag, offset, vectors)
    deck = os.path.join(folder, "measure.sp")
    with open(deck, "w") as handle:
        handle.write("* lag measurement\n.control\nload synthetic.raw\n" + measurement() + ".endc\n.end\n")
    print(f"measuring a lag of {lag * 1e3:.2f} mV with {offset * 1e3:.2f} mV of offset", flush=True)
    result = subprocess.run(["ngspice", "-b", "measure.sp"], cwd=folder, capture_output=True, text=True)
    return result.stdout + result.stderr


def figure(output, name):
    # Read one printed figure, failing when it is missing
    found = re.findall(rf"^{name} = (\S+)", output, re.M)
    assert found, f"{name} was not printed"
    return float(found[-1])


def test_known_lag_reads_one_percent(tmp_path):
    # Read 0.35 mV against a 35 mV step at the balance as 1% of gm
    output = run(str(tmp_path), 0.35e-3, 0.0)
    assert figure(output, "packets") == 24
    assert figure(output, "step_mv") == pytest.approx(35.0, rel=1e-3)
    assert figure(output, "vg_lag_pct") == pytest.approx(1.0, rel=0.02)


def test_lag_that_shrinks_packets_is_negative(tmp_path):
    # Keep the sign when vg sits on the step's side
    output = run(str(tmp_path), -0.35e-3, 0.0)
    assert figure(output, "vg_lag_pct") == pytest.approx(-1.0, rel=0.02)


def test_offset_drops_out(tmp_path):
    # Leave a 2 mV offset of vg out of the figure
    output = run(str(tmp_path), 0.35e-3, 2e-3)
    assert figure(output, "vg_lag_pct") == pytest.approx(1.0, rel=0.02)


def test_missing_virtual_ground_fails(tmp_path):
    # Print no figure when vg is missing from the run
    output = run(str(tmp_path), 0.35e-3, 0.0, [name for name in VECTORS if name != "v(vg)"])
    assert re.search(r"^vg_lag_pct = -?\d", output, re.M) is None
