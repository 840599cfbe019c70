# ARKOSE-BIAS virtual-ground charge at the chop reversals

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError, crossings, fill_deck, read_wrdata, value_at, windows

DECK = os.path.join(HERE, "reversal.spice")
VECTORS = ["v(vg)", "v(vref)", "v(flip)", "v(rst)", "v(dump)", "v(strobe)", "v(p1s)", "v(vinp)", "v(vinn)"]
PACKETS = 12
FLIPS = 2
WINDOWS = 2

# Read vg - vref 2.5 ns before each flip, in the gap before phase 1s, where the last packet
# has settled and the replica's current has not yet reversed. Read the end 1 ns before the strobe.
FLIP_LEAD = 2.5e-9
STROBE_LEAD = 1e-9


def cell_size(path, device):
    # Read one capacitor's W and L from its cell
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    found = [line.split() for line in lines if line.split()[:1] == [device]]
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} lines {device}, not one")
    sizes = {key.upper(): value for key, value in (field.split("=", 1) for field in found[0] if "=" in field)}
    if "W" not in sizes or "L" not in sizes:
        raise MeasureError(f"{path} gives {device} no W and L")
    return sizes["W"], sizes["L"]


def reversal_pct(wave, level, load, capacitance):
    # Refer the load's charge over each window to the packets' ideal charge, in percent
    time = wave["time"]
    starts = crossings(time, wave["v(rst)"], level, rising=False)
    ends = crossings(time, wave["v(dump)"], level, rising=True)
    spans = windows(starts, ends)
    if len(spans) < WINDOWS:
        raise MeasureError(f"{len(spans)} windows, not {WINDOWS}")
    strobes = crossings(time, wave["v(strobe)"], level, rising=True)
    samples = crossings(time, wave["v(p1s)"], level, rising=False)
    turns = sorted(crossings(time, wave["v(flip)"], level, rising=True)
                   + crossings(time, wave["v(flip)"], level, rising=False))
    figures = []
    for start, end in spans[-WINDOWS:]:
        # Find the window's flips and its strobe
        inside = [turn for turn in turns if start < turn < end]
        if len(inside) != FLIPS:
            raise MeasureError(f"{len(inside)} flips in the window from {start * 1e6:.3f} us")
        later = [strobe for strobe in strobes if strobe > end]
        if not later:
            raise MeasureError(f"no strobe after the window ending at {end * 1e6:.3f} us")

        # Add each segment's change of vg - vref, signed by Cint's orientation
        # Start straight, which is the orientation of the first segment.
        if value_at(time, wave["v(flip)"], start) > level:
            raise MeasureError(f"Cint starts crossed in the window from {start * 1e6:.3f} us")
        instants = [start] + [turn - FLIP_LEAD for turn in inside] + [later[0] - STROBE_LEAD]
        across = [value_at(time, wave["v(vg)"], t) - value_at(time, wave["v(vref)"], t) for t in instants]
        signed = sum((-1) ** k * (across[k + 1] - across[k]) for k in range(len(across) - 1))
        charge = -load * signed

        # Sum the held steps of the window's packets with the same signs
        held = [t for t in samples if start < t < end]
        if len(held) != PACKETS:
            raise MeasureError(f"{len(held)} packets in the window from {start * 1e6:.3f} us")
        steps = 0.0
        for t in held:
            sense = -1.0 if value_at(time, wave["v(flip)"], t) > level else 1.0
            steps += sense * (value_at(time, wave["v(vinp)"], t) - value_at(time, wave["v(vinn)"], t))
        if steps == 0:
            raise MeasureError("the held steps sum to zero")
        figures.append(100 * charge / (capacitance * steps))
    return figures


def read_capacitance(text, name):
    # Pick one printed capacitance out of the log
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times")
    value = float(found[0])
    if not value > 0:
        raise MeasureError(f"{name} is {value}")
    return value


def main():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    folder = os.environ["SIGNOFF_DIR"]
    root = os.getcwd()
    vdd = float(os.environ["SIGNOFF_VDD"])

    # Copy both capacitors at their cells' sizes
    load_w, load_l = cell_size(os.path.join(root, "cells", "ab_integrator.spice"), "XCvg")
    cap_w, cap_l = cell_size(os.path.join(root, "cells", "ab_sc_resistor.spice"), "XCsc")
    with open(DECK) as handle:
        text = handle.read()
    tokens = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
              "load_w": load_w, "load_l": load_l, "cap_w": cap_w, "cap_l": cap_l,
              "vectors": " ".join(VECTORS)}
    deck = os.path.join(folder, "reversal.sp")
    with open(deck, "w") as handle:
        handle.write(fill_deck(text, tokens, {"vdd": os.environ["SIGNOFF_VDD"]}))
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # Run three windows of the calibration core
    print("cvg_reversal: running three windows of the calibration core", flush=True)
    log = os.path.join(folder, "reversal.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with {result.returncode}, see {log}")
    for trouble in ["Error:", "error:", "simulation(s) aborted", "Timestep too small"]:
        if trouble in output:
            raise MeasureError(f"ngspice reported '{trouble}', see {log}")

    # Refer the virtual ground's load to the packets of the last two windows
    load = read_capacitance(output, "load_f")
    capacitance = read_capacitance(output, "cap_f")
    wave = read_wrdata(os.path.join(folder, "reversal.txt"), VECTORS)
    figures = reversal_pct(wave, vdd / 2, load, capacitance)
    for k, value in enumerate(figures):
        print(f"cvg_reversal_window{k + 1}_pct = {value:.4g}")
    print(f"cvg_reversal_pct = {sum(figures) / len(figures):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cvg_reversal: failed: {error}")
        sys.exit(1)
