# ARKOSE-BIAS trim bench

import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, code_at, crossings, first_rise, gm_error_pct, held_logic,
                     largest_difference, largest_excursion, packet_ratios, read_figures, read_wrdata,
                     value_at, windows)

CLOCK_HZ = 10e6
STEP_NS = float(os.environ.get("TRIM_STEP_NS", "2.5"))
EN_RISE_US = 0.5
LOOP_STOP_US = 18.5
SETTLE_AFTER_LOCK_US = 1.5
SENTINEL_WINDOW_US = 0.2
SENTINEL_LIMIT_MV = 0.2
CHANNELS = 8
DECIDED_BITS = 6

# Compare the replica's and the channels' diodes, which carry the draws of every device that sets
# their currents. vbp itself is left out, because the replica's output floats once the integrator
# is off and its drift couples onto vbp by a tenth of a millivolt.
SENTINELS = ["v(xdut.ioutr)"] + [f"v(iout{k})" for k in range(CHANNELS)]

LOOP_VECTORS = ["v(lock)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)", "v(trim5)",
                "v(xdut.vout)", "v(xdut.vref)", "v(xdut.p1s)", "v(xdut.p2)", "v(xdut.rst)",
                "v(xdut.dump)", "v(xdut.xsc.platea)", "v(xdut.xsc.plateb)",
                "v(xdut.vinp)", "v(xdut.vinn)"] + SENTINELS

OUTPUTS = " ".join(f"iout{k}" for k in range(CHANNELS))
GAIN_OUTPUTS = " ".join(f"gout{k}" for k in range(CHANNELS))

# The loop deck and the held deck list the same devices in the same order, so that a
# mismatch sample measures the chip that its search trimmed.
LOOP_DECK = """* ARKOSE-BIAS trim loop
.include {header}
.include {netlist}
.include {logic}
.include {root}/cells/arkose_bias.spice
.include {root}/benches/lib/ab_channel.spice
.include {root}/benches/lib/ab_channel_bank.spice

* Settled supplies, channels on their own supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Vcm cm 0 0.4

* Raise en on the settled supply, as a chip starts
Ven en 0 PWL(0 0 {en_rise}u 0 {en_end}u {vdd})

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

Xdut vdda vddd 0 en clk {outputs}
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 {outputs} cm ab_channel_bank

.control
set xtrtol=3
save {vectors}
tran {step}n {stop}u 0 {step}n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt {vectors}
.endc
.end
"""

HELD_DECK = """* ARKOSE-BIAS trim held code
.include {header}
.include {netlist}
.include {logic}
.include {root}/cells/arkose_bias.spice
.include {root}/benches/lib/ab_channel.spice
.include {root}/benches/lib/ab_channel_bank.spice

Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Ven en 0 {vdd}
Vclk clk 0 0

Xdut vdda vddd 0 en clk {outputs}
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
Xloads vddch 0 {outputs} stim {gain_outputs} ab_channel_bank_ac
Vstim stim 0 DC 0.4 AC 1

* Drive the replica's held gates and hold its output at vref
Vinp xdut.vinp 0 DC 0.4 AC 0.5
Vinn xdut.vinn 0 DC 0.4 AC 0.5 180
Vrout xdut.rout 0 {vref}

* Drive the switched capacitor's own plates
Vplatea xdut.xsc.platea 0 DC 0.4 AC 1
Vplateb xdut.xsc.plateb 0 0.4

* Hold the replica's mirror in one swap state, then in the other
Vswap xdut.swap 0 0

.control
op
{sentinel_lines}
ac lin 1 1k 1k
let gm_straight = mag(i(vrout))
set gm_straight = "$&gm_straight"
let cap = mag(i(vplateb)) / (2 * pi * 1k)
echo "cap_f = $&cap"

* Average gm over the two swap states, as each window of the search does
alter vswap dc = {vdd}
ac lin 1 1k 1k
let gm_swapped = mag(i(vrout))
let gm = ($gm_straight + gm_swapped) / 2
let swap_pct = 100 * (gm_swapped - $gm_straight) / gm
echo "gm_s = $&gm"
echo "gm_swap_pct = $&swap_pct"
alter vswap dc = 0
{ugf_lines}
.endc
.end
"""


def environment():
    # Read the corner from signoff
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"missing {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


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


def logic_copy(folder, root):
    # Put the project root into the co-simulation library path
    with open(os.path.join(root, "cells", "ab_logic.spice")) as handle:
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


def loop(env, root):
    # Run the search from a settled supply until lock
    folder = env["SIGNOFF_DIR"]
    text = LOOP_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                            logic=logic_copy(folder, root), root=root, vdd=env["SIGNOFF_VDD"],
                            en_rise=EN_RISE_US, en_end=EN_RISE_US + 0.01, outputs=OUTPUTS,
                            vectors=" ".join(LOOP_VECTORS), stop=LOOP_STOP_US, step=STEP_NS)
    run(text, "loop", folder)
    return read_wrdata(os.path.join(folder, "loop.txt"), LOOP_VECTORS)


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

    ratios = packet_ratios(time, wave["v(xdut.p1s)"], wave["v(xdut.p2)"],
                           wave["v(xdut.xsc.platea)"], wave["v(xdut.xsc.plateb)"],
                           wave["v(xdut.vinp)"], wave["v(xdut.vinn)"], half, 0.01, spans)
    excursion = largest_excursion(time, wave["v(xdut.vout)"], wave["v(xdut.vref)"], spans)

    # Read each deciding window's result at its end
    results = [value_at(time, wave["v(xdut.vout)"], end) - value_at(time, wave["v(xdut.vref)"], end)
               for start, end in spans]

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
            "vout_excursion_mv": excursion * 1e3, "vout_after_window_mv": drift * 1e3,
            "vref_v": vref, "sentinels": sentinels, "windows_mv": [1e3 * value for value in results]}


def held(env, root, code, locked, vref, with_ugf):
    # Measure gm, C, the sentinel nodes and every channel's unity-gain frequency at a held code
    folder = env["SIGNOFF_DIR"]
    sentinel_lines = "\n".join(f"let sentinel_{k} = {name}\necho \"sentinel_{k} = $&sentinel_{k}\""
                               for k, name in enumerate(SENTINELS))
    ugf_lines = ""
    if with_ugf:
        ugf_lines = "ac dec 40 10k 100meg\n" + "\n".join(
            f"meas ac ugf{k} when vdb(gout{k})=0 fall=1\nlet ugf{k}_khz = ugf{k} / 1k\n"
            f"echo \"ugf_khz = $&ugf{k}_khz\"" for k in range(CHANNELS))
    text = HELD_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=root,
                            logic=held_logic_copy(folder, root, code, locked, env["SIGNOFF_VDD"]),
                            vdd=env["SIGNOFF_VDD"], outputs=OUTPUTS, gain_outputs=GAIN_OUTPUTS,
                            vref=f"{vref:.4f}", sentinel_lines=sentinel_lines, ugf_lines=ugf_lines)
    log = run(text, f"held_{code}", folder)
    names = ["gm_s", "gm_swap_pct", "cap_f"] + [f"sentinel_{k}" for k in range(len(SENTINELS))]
    figures = read_figures(log, names + (["ugf_khz"] if with_ugf else []))
    figures["sentinels"] = {name: figures[f"sentinel_{k}"][0] for k, name in enumerate(SENTINELS)}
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

    print(f"trim: search loop at {env['SIGNOFF_CORNER']}, time step {STEP_NS} ns", flush=True)
    figures = loop_figures(loop(env, root), vdd)
    code = figures["lock_code"]
    print(f"trim: locked at code {code}, measuring the held code on the same chip", flush=True)
    locked = held(env, root, code, True, figures["vref_v"], True)
    check_sentinels(figures["sentinels"], locked["sentinels"], "the locked code")
    print("trim: measuring code 32 with the half unit off", flush=True)
    middle = held(env, root, 32, False, figures["vref_v"], False)

    capacitance = locked["cap_f"][0]
    for name in ["lock_us", "lock_code", "packet_ratio_min", "packet_ratio_max",
                 "vout_excursion_mv", "vout_after_window_mv", "vref_v"]:
        print(f"{name} = {figures[name]:.6g}")
    for value in figures["windows_mv"]:
        print(f"window_mv = {value:.4f}")
    print(f"fc_us = {CLOCK_HZ * capacitance * 1e6:.6g}")
    print(f"gm_us = {locked['gm_s'][0] * 1e6:.6g}")
    print(f"gm_error_pct = {gm_error_pct(locked['gm_s'][0], CLOCK_HZ, capacitance):.4f}")
    print(f"gm_swap_pct = {locked['gm_swap_pct'][0]:.4f}")
    print(f"gm_untrimmed_pct = {gm_error_pct(middle['gm_s'][0], CLOCK_HZ, middle['cap_f'][0]):.4f}")
    ugf = locked["ugf_khz"]
    if len(ugf) != CHANNELS:
        raise MeasureError(f"{len(ugf)} unity-gain frequencies for {CHANNELS} channels")
    for value in ugf:
        print(f"ugf_khz = {value:.6g}")
    print(f"ugf_spread_pct = {100 * (max(ugf) - min(ugf)) / (sum(ugf) / len(ugf)):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
