# ARKOSE-BIAS windows of the calibration core

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError, crossings, fill_deck, read_wrdata, value_at, windows

DECK = os.path.join(HERE, "window.spice")
VECTORS = ["v(vout)", "v(vg)", "v(vref)", "v(flip)", "v(rst)", "v(dump)", "v(strobe)", "v(p1s)",
           "v(vinp)", "v(vinn)", "i(vreplica)", "i(vlatch)"]
CLOCK_HZ = 10e6
KEPT = 2
PACKETS = 12

# Bracket the balance with two replica tails, about -3% and +11% of gm against f C at tt
TAILS_UA = [2.3, 2.8]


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


def spans_of(wave, level):
    # Find the last kept windows, from reset release to the dump
    time = wave["time"]
    spans = windows(crossings(time, wave["v(rst)"], level, rising=False),
                    crossings(time, wave["v(dump)"], level, rising=True))
    if len(spans) < KEPT + 1:
        raise MeasureError(f"{len(spans)} windows, not {KEPT + 1}")

    # Refuse a window of another length than the search's
    samples = crossings(time, wave["v(p1s)"], level, rising=False)
    for start, end in spans[-KEPT:]:
        count = len([t for t in samples if start < t < end])
        if count != PACKETS:
            raise MeasureError(f"{count} packets in the window from {start * 1e6:.3f} us")
    return spans[-KEPT:]


def window_results(wave, level):
    # Read vout - vg 1 ns before the strobe that follows each kept window, as the latch does
    # Read at the strobe, not at the dump, since vout - vg still moves by about 4 mV in between.
    time = wave["time"]
    strobes = crossings(time, wave["v(strobe)"], level, rising=True)
    results = []
    for start, end in spans_of(wave, level):
        later = [strobe for strobe in strobes if strobe > end]
        if not later:
            raise MeasureError(f"no strobe after the window ending at {end * 1e6:.3f} us")
        read = later[0] - 1e-9
        results.append(value_at(time, wave["v(vout)"], read) - value_at(time, wave["v(vg)"], read))
    return results


def signed_steps(wave, level, span):
    # Sum the held steps of a window's packets, each signed by Cint's orientation
    time = wave["time"]
    start, end = span
    held = [t for t in crossings(time, wave["v(p1s)"], level, rising=False) if start < t < end]
    if len(held) != PACKETS:
        raise MeasureError(f"{len(held)} packets in the window from {start * 1e6:.3f} us")
    steps = 0.0
    for t in held:
        sense = -1.0 if value_at(time, wave["v(flip)"], t) > level else 1.0
        steps += sense * (value_at(time, wave["v(vinp)"], t) - value_at(time, wave["v(vinn)"], t))
    if steps == 0:
        raise MeasureError("the held steps sum to zero")
    return steps


def signed_charge(wave, level, name, span):
    # Integrate a current over a window by trapezoids, signed by Cint's orientation
    time, current, flip = wave["time"], wave[name], wave["v(flip)"]
    start, end = span
    inside = [k for k, t in enumerate(time) if start < t < end]
    if len(inside) < 2:
        raise MeasureError(f"{name} has no points in the window from {start * 1e6:.3f} us")
    points = [(start, value_at(time, current, start), value_at(time, flip, start))]
    points += [(time[k], current[k], flip[k]) for k in inside]
    points.append((end, value_at(time, current, end), value_at(time, flip, end)))
    charge = 0.0
    for (t0, i0, f0), (t1, i1, f1) in zip(points[:-1], points[1:]):
        sign = -1.0 if (f0 + f1) / 2 > level else 1.0
        charge += sign * (i0 + i1) / 2 * (t1 - t0)
    return charge


def at_zero(figures, results):
    # Interpolate a figure to where the window reads zero, between two runs
    (low_figure, high_figure), (low_result, high_result) = figures, results
    if low_result == high_result:
        raise MeasureError("both runs read the same window")
    if low_result * high_result > 0:
        raise MeasureError(f"windows of {low_result * 1e3:+.2f} and {high_result * 1e3:+.2f} mV "
                           "leave the balance outside the bracket")
    return low_figure + (high_figure - low_figure) * low_result / (low_result - high_result)


def read_value(text, name):
    # Pick one printed positive figure out of the log
    found = re.findall(rf"^{name} = (\S+)", text, re.M)
    if len(found) != 1:
        raise MeasureError(f"the log prints {name} {len(found)} times")
    value = float(found[0])
    if not value > 0:
        raise MeasureError(f"{name} is {value}")
    return value


def prepare():
    # Fill the deck from signoff's environment and the cells' capacitor sizes
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    cells = os.path.join(os.getcwd(), "cells")
    load_w, load_l = cell_size(os.path.join(cells, "ab_integrator.spice"), "XCvg")
    cap_w, cap_l = cell_size(os.path.join(cells, "ab_sc_resistor.spice"), "XCsc")
    with open(DECK) as handle:
        text = fill_deck(handle.read(), {"header": os.environ["SIGNOFF_HEADER"],
                                         "netlist": os.environ["SIGNOFF_NETLIST"],
                                         "load_w": load_w, "load_l": load_l, "cap_w": cap_w, "cap_l": cap_l,
                                         "vectors": " ".join(VECTORS)}, {})
    folder = os.environ["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return text, folder, float(os.environ["SIGNOFF_VDD"])


def run(text, folder, tail_ua, label):
    # Run three windows at one replica tail and return the log's figures and the waveforms
    name = f"window_{tail_ua:.2f}".replace(".", "p")
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(fill_deck(text.replace("wrdata window.txt", f"wrdata {name}.txt"), {},
                               {"vdd": os.environ["SIGNOFF_VDD"], "itail": f"{tail_ua}u"}))
    print(f"{label}: running four windows with a {tail_ua} uA replica tail", flush=True)
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        output = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with {result.returncode}, see {log}")
    for trouble in ["Error:", "error:", "simulation(s) aborted", "Timestep too small"]:
        if trouble in output:
            raise MeasureError(f"ngspice reported '{trouble}', see {log}")
    figures = {name: read_value(output, name) for name in ["gm_s", "cap_f", "load_f"]}
    figures["gm_error_pct"] = 100 * (figures["gm_s"] / (CLOCK_HZ * figures["cap_f"]) - 1)
    return figures, read_wrdata(os.path.join(folder, name + ".txt"), VECTORS)
