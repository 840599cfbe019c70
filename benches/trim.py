# ARKOSE-BIAS trim bench

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, code_at, common_mode_range, crossings, fill_deck, first_rise,
                     gm_error_pct, held_logic, largest_difference, largest_excursion, packet_ratios,
                     read_before, read_blocks, read_figures, read_wrdata, swap_and_capacitance,
                     unity_gain, value_at, windows)

CLOCK_HZ = 10e6
STEP_NS = float(os.environ.get("TRIM_STEP_NS", "2.5"))
EN_RISE_US = 0.5
SETTLE_AFTER_LOCK_US = 1.5
SENTINEL_WINDOW_US = 0.2
SENTINEL_LIMIT_MV = 0.2
STROBE_ADVANCE_NS = 1.0
CHANNELS = 8
DECIDED_BITS = 6

# Run on through one background check at the typical corner, or as TRIM_RECAL_CHECK says
# The check shares the typical trim run's search, so no other bench repeats it. The SAR build
# checks five bit periods after lock, and the check lasts four, so 16 us covers it.
CHECK_AFTER_LOCK_US = 16.0
CHECK_LOGIC = os.path.join("build", "rtl_recal5", "ab_logic.spice")
CHECK_VECTORS = ["v(xdut.cal_en)", "i(vdda)", "i(vddd)"] + [f"i(v.xloads.vm{k})" for k in range(CHANNELS)]
CHECK_FIGURES = ["recal_lock_code", "recal_code_change", "recal_disturbance_lsb", "recal_idd_locked_ua",
                 "recal_check_charge_pc", "recal_idd_product_ua"]

# Compare the replica's and the channels' diodes, which carry the draws of every device that sets
# their currents. vbp itself is left out, because it still settles by about 0.06 mV over the
# 2 us after lock as the step's and the integrator's copies of it go idle.
SENTINELS = ["v(xdut.ioutr)"] + [f"v(iout{k})" for k in range(CHANNELS)]

LOOP_VECTORS = ["v(lock)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)", "v(trim5)",
                "v(xdut.vout)", "v(xdut.vg)", "v(xdut.vref)", "v(xdut.p1s)", "v(xdut.p2)", "v(xdut.rst)",
                "v(xdut.dump)", "v(xdut.strobe)", "v(xdut.xsc.platea)", "v(xdut.xsc.plateb)",
                "v(xdut.vinp)", "v(xdut.vinn)"] + SENTINELS

# Refuse held figures of a chip that is not the one the search trimmed
# Allow the swap states about four sigma of the mirror's gain mismatch, and the capacitance
# plate B's switch junctions and wiring over the device alone.
SWAP_LIMIT_PCT = 10.0
CAP_LIMIT_PCT = 3.0

# Channel unity-gain frequency, 380 kHz within 12%, over the channels' input common mode
UGF_TARGET_KHZ = 380.0
UGF_LIMIT_PCT = 12.0
COMMON_MODE_V = 0.4

HERE = os.path.dirname(os.path.abspath(__file__))
LOOP_DECK = os.path.join(HERE, "trim_loop.spice")
HELD_DECK = os.path.join(HERE, "trim_held.spice")


def environment():
    # Read the corner from signoff
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    env = {name: os.environ[name] for name in names}
    env["SIGNOFF_SEED"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def runs_check(env):
    # Check after lock in the typical corner's own run, not in its mismatch samples
    forced = os.environ.get("TRIM_RECAL_CHECK", "")
    if forced not in ("", "0", "1"):
        raise MeasureError(f"TRIM_RECAL_CHECK is '{forced}', not 0 or 1")
    if forced:
        return forced == "1"
    return env["SIGNOFF_CORNER"] == "tt" and not env["SIGNOFF_SEED"]


def run(deck_text, name, folder):
    # Run one deck in batch mode, on one thread, and return its log
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as handle:
        handle.write(deck_text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0:
        raise MeasureError(f"ngspice ended with {result.returncode} on {name}, see {log}")
    for trouble in ["d_cosim failed", "Error:", "error:", "simulation(s) aborted", "Timestep too small"]:
        if trouble in text:
            raise MeasureError(f"ngspice reported '{trouble}' on {name}, see {log}")
    return text


def logic_copy(folder, root, source=os.path.join("cells", "ab_logic.spice")):
    # Put the project root into the co-simulation library path
    with open(os.path.join(root, source)) as handle:
        text = handle.read().replace("$ROOT", root)
    path = os.path.join(folder, "ab_logic.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def held_logic_copy(folder, root, code, locked, vdd):
    # Write the logic cell with the SAR replaced by the held code
    with open(os.path.join(root, "cells", "ab_logic.spice")) as handle:
        text = held_logic(handle.read(), code, locked, vdd)
    path = os.path.join(folder, f"ab_logic_held_{code}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def read_deck(path):
    # Read one of the bench's deck files
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")


def loop(env, root, check=False):
    # Run the search from a settled supply until lock and the settling after it
    folder = env["SIGNOFF_DIR"]
    after_lock = CHECK_AFTER_LOCK_US if check else SETTLE_AFTER_LOCK_US + SENTINEL_WINDOW_US + 0.3
    logic = logic_copy(folder, root, CHECK_LOGIC) if check else logic_copy(folder, root)
    saved = LOOP_VECTORS + CHECK_VECTORS if check else LOOP_VECTORS
    tokens = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"],
              "logic": logic, "root": root, "vectors": " ".join(saved)}
    values = {"vdd": env["SIGNOFF_VDD"], "en_rise": f"{EN_RISE_US}u", "step": f"{STEP_NS}n",
              "after_lock": f"{after_lock:.2f}u", "recal_level": env["SIGNOFF_VDD"] if check else "0",
              "check_recal": "1" if check else "0"}
    log = run(fill_deck(read_deck(LOOP_DECK), tokens, values), "loop", folder)
    wave = read_wrdata(os.path.join(folder, "loop.txt"), LOOP_VECTORS)
    return wave, read_figures(log, CHECK_FIGURES) if check else None


def loop_figures(wave, vdd):
    # Reduce the search to its lock, code and packet figures
    time = wave["time"]
    half = vdd / 2
    lock = first_rise(time, wave["v(lock)"], half)
    if lock + SETTLE_AFTER_LOCK_US * 1e-6 > time[-1]:
        raise MeasureError(f"lock at {lock * 1e6:.2f} us leaves no settling time")
    bits = [wave[f"v(trim{k})"] for k in range(6)]
    code = code_at(time, bits, lock + SETTLE_AFTER_LOCK_US * 1e-6, half)

    # Keep the six deciding windows, from reset release to the dump
    starts = crossings(time, wave["v(xdut.rst)"], half, rising=False)
    ends = crossings(time, wave["v(xdut.dump)"], half, rising=True)
    spans = [span for span in windows(starts, ends) if span[1] < lock][-DECIDED_BITS:]
    if len(spans) != DECIDED_BITS:
        raise MeasureError(f"{len(spans)} deciding windows before lock")

    # Find the window and the packet of the smallest packet, counted from one
    per_window = [packet_ratios(time, wave["v(xdut.p1s)"], wave["v(xdut.p2)"],
                                wave["v(xdut.xsc.platea)"], wave["v(xdut.xsc.plateb)"],
                                wave["v(xdut.vinp)"], wave["v(xdut.vinn)"], half, 0.01, [span])
                  for span in spans]
    ratios = [ratio for window in per_window for ratio in window]
    smallest = min((ratio, w + 1, k + 1) for w, window in enumerate(per_window)
                   for k, ratio in enumerate(window))
    excursion = largest_excursion(time, wave["v(xdut.vout)"], wave["v(xdut.vref)"], spans)

    # Read each deciding window 1 ns before its strobe, as the latch does against vg
    # Read at the strobe, not at the dump. vout - vg moves by about 4 to 5 mV between the two as
    # the virtual ground's capacitor gives its lag back to Cint.
    strobes = crossings(time, wave["v(xdut.strobe)"], half, rising=True)
    results = read_before(time, wave["v(xdut.vout)"], wave["v(xdut.vg)"], spans, strobes,
                          STROBE_ADVANCE_NS * 1e-9)

    # Compare vout at each window's end with vout 10 ns later
    drift = 0.0
    for start, end in spans:
        moved = value_at(time, wave["v(xdut.vout)"], end + 10e-9) - value_at(time, wave["v(xdut.vout)"], end)
        drift = max(drift, abs(moved))

    # Take vref as the mean over the last window
    last = [k for k, instant in enumerate(time) if spans[-1][0] <= instant <= spans[-1][1]]
    vref = sum(wave["v(xdut.vref)"][k] for k in last) / len(last)

    # Average the sentinel nodes over two clock periods once the outputs have settled after lock
    # Read them soon after lock, because the replica's output drifts once the integrator is off.
    settled = lock + SETTLE_AFTER_LOCK_US * 1e-6
    if settled + SENTINEL_WINDOW_US * 1e-6 > time[-1]:
        raise MeasureError(f"lock at {lock * 1e6:.2f} us leaves no time for the sentinel nodes")
    tail = [k for k, instant in enumerate(time) if settled <= instant <= settled + SENTINEL_WINDOW_US * 1e-6]
    sentinels = {name: sum(wave[name][k] for k in tail) / len(tail) for name in SENTINELS}
    return {"lock_us": lock * 1e6, "lock_code": code, "packet_ratio_min": min(ratios),
            "packet_ratio_max": max(ratios), "packets": len(ratios),
            "packet_ratio_min_window": smallest[1], "packet_ratio_min_packet": smallest[2],
            "vout_excursion_mv": excursion * 1e3, "vout_after_window_mv": drift * 1e3,
            "vref_v": vref, "sentinels": sentinels, "windows_mv": [1e3 * value for value in results]}


def capacitor_size(root):
    # Read the switched capacitor's W and L from its cell
    path = os.path.join(root, "cells", "ab_sc_resistor.spice")
    found = [line.split() for line in read_deck(path).splitlines() if line.startswith("XCsc ")]
    if len(found) != 1:
        raise MeasureError(f"{path} has {len(found)} lines XCsc, not one")
    sizes = dict(field.split("=", 1) for field in found[0] if "=" in field)
    if "W" not in sizes or "L" not in sizes:
        raise MeasureError(f"{path} gives the capacitor no W and L")
    return sizes["W"], sizes["L"]


def common_mode_sweep(folder, log):
    # Reduce the common-mode sweep to the range where every channel holds its unity-gain frequency
    levels = read_figures(log, ["common_mode_v"])["common_mode_v"]
    names = [f"vdb(gout{k})" for k in range(CHANNELS)]
    blocks = read_blocks(os.path.join(folder, "common_mode.txt"), names)
    if len(blocks) != len(levels):
        raise MeasureError(f"{len(blocks)} sweeps for {len(levels)} common-mode levels")
    pairs = []
    for block in blocks:
        found = [unity_gain(block["frequency"], block[name]) for name in names]
        pairs.append(None if None in found else (min(found) / 1e3, max(found) / 1e3))
    low = UGF_TARGET_KHZ * (1 - UGF_LIMIT_PCT / 100)
    high = UGF_TARGET_KHZ * (1 + UGF_LIMIT_PCT / 100)
    return levels, pairs, common_mode_range(levels, pairs, low, high, COMMON_MODE_V)


def held(env, root, code, locked, vref, sweep=False):
    # Measure gm, C, the sentinel nodes and every channel's unity-gain frequency at a held code
    folder = env["SIGNOFF_DIR"]
    width, length = capacitor_size(root)
    tokens = {"header": env["SIGNOFF_HEADER"], "netlist": env["SIGNOFF_NETLIST"], "root": root,
              "logic": held_logic_copy(folder, root, code, locked, env["SIGNOFF_VDD"]),
              "cap_w": width, "cap_l": length}
    values = {"vdd": env["SIGNOFF_VDD"], "supply": env["SIGNOFF_VDD"], "vref": f"{vref:.4f}",
              "cm": f"{COMMON_MODE_V}",
              "sweep_common_mode": "1" if sweep else "0"}

    # Start the appended common-mode table afresh
    table = os.path.join(folder, "common_mode.txt")
    if os.path.exists(table):
        os.remove(table)
    log = run(fill_deck(read_deck(HELD_DECK), tokens, values), f"held_{code}", folder)
    names = ["gm_s", "gm_swap_pct", "cap_f", "cap_device_f", "ugf_khz"]
    figures = read_figures(log, names + [f"sentinel_{k}" for k in range(len(SENTINELS))])
    figures["sentinels"] = {name: figures[f"sentinel_{k}"][0] for k, name in enumerate(SENTINELS)}
    figures["cap_off_pct"] = swap_and_capacitance(figures["gm_swap_pct"][0], figures["cap_f"][0],
                                                  figures["cap_device_f"][0], SWAP_LIMIT_PCT,
                                                  CAP_LIMIT_PCT)
    if sweep:
        figures["common_mode"] = common_mode_sweep(folder, log)
    return figures


def check_sentinels(loop_values, held_values, label):
    # Refuse a held measurement that simulates another chip than the search
    name, distance = largest_difference(loop_values, held_values)
    print(f"sentinel_mv = {distance * 1e3:.4g}")
    if distance * 1e3 > SENTINEL_LIMIT_MV:
        raise MeasureError(f"{name} differs by {distance * 1e3:.3g} mV between the search and {label}")


def main():
    root = os.getcwd()
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])

    check = runs_check(env)
    print(f"trim: search loop at {env['SIGNOFF_CORNER']}, time step {STEP_NS} ns"
          + (", recal high through one background check" if check else ""), flush=True)
    wave, check_figures = loop(env, root, check)
    figures = loop_figures(wave, vdd)
    code = figures["lock_code"]

    # Sweep the channels' common mode in the corner runs alone, since no row reads it
    # It costs about two CPU-minutes a run, and the mismatch samples are ten runs.
    sweep = not env["SIGNOFF_SEED"]
    print(f"trim: locked at code {code}, measuring the held code on the same chip", flush=True)
    locked = held(env, root, code, True, figures["vref_v"], sweep)
    check_sentinels(figures["sentinels"], locked["sentinels"], "the locked code")
    print("trim: measuring code 32 with the half unit off", flush=True)
    middle = held(env, root, 32, False, figures["vref_v"])

    capacitance = locked["cap_f"][0]
    for name in ["lock_us", "lock_code", "packet_ratio_min", "packet_ratio_min_window",
                 "packet_ratio_min_packet", "packet_ratio_max",
                 "vout_excursion_mv", "vout_after_window_mv", "vref_v"]:
        print(f"{name} = {figures[name]:.6g}")
    for value in figures["windows_mv"]:
        print(f"window_mv = {value:.4f}")
    print(f"fc_us = {CLOCK_HZ * capacitance * 1e6:.6g}")
    print(f"gm_us = {locked['gm_s'][0] * 1e6:.6g}")
    print(f"gm_error_pct = {gm_error_pct(locked['gm_s'][0], CLOCK_HZ, capacitance):.4f}")
    print(f"gm_swap_pct = {locked['gm_swap_pct'][0]:.4f}")
    print(f"cap_off_pct = {locked['cap_off_pct']:.4f}")
    print(f"gm_untrimmed_pct = {gm_error_pct(middle['gm_s'][0], CLOCK_HZ, middle['cap_f'][0]):.4f}")
    ugf = locked["ugf_khz"]
    if len(ugf) != CHANNELS:
        raise MeasureError(f"{len(ugf)} unity-gain frequencies for {CHANNELS} channels")
    for value in ugf:
        print(f"ugf_khz = {value:.6g}")
    print(f"ugf_spread_pct = {100 * (max(ugf) - min(ugf)) / (sum(ugf) / len(ugf)):.4g}")

    # Report the background check, read before the held decks ran
    if check:
        if check_figures["recal_lock_code"][0] != code:
            raise MeasureError(f"the check read code {check_figures['recal_lock_code'][0]:g} at lock, "
                               f"the search {code}")
        for name in CHECK_FIGURES[1:]:
            print(f"{name} = {check_figures[name][0]:.6g}")

    # Report the common-mode sweep at the held code
    if not sweep:
        print("trim: the common-mode sweep is left out in mismatch samples")
        return 0
    levels, pairs, span = locked["common_mode"]
    for level, pair in zip(levels, pairs):
        reading = "no crossing" if pair is None else f"{pair[0]:.1f} to {pair[1]:.1f} kHz"
        print(f"trim: input common mode {level:.2f} V, channels {reading}")
    if span is None:
        print(f"trim: no input common mode around {COMMON_MODE_V} V holds every channel within "
              f"{UGF_LIMIT_PCT:g}% of {UGF_TARGET_KHZ:g} kHz")
    else:
        print(f"ugf_common_mode_low_v = {span[0]:.3f}")
        print(f"ugf_common_mode_high_v = {span[1]:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
