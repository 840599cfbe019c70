# ARKOSE-BIAS trim bench

import math
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import (MeasureError, code_at, crossings, first_rise, gm_error_pct,
                     largest_excursion, packet_ratios, read_figures, read_wrdata, value_at, windows)

CLOCK_HZ = 10e6
LOOP_STOP_US = 17.5
SETTLE_AFTER_LOCK_US = 0.5
CHANNELS = 8
DECIDED_BITS = 6

LOOP_VECTORS = ["v(lock)", "v(trim0)", "v(trim1)", "v(trim2)", "v(trim3)", "v(trim4)", "v(trim5)",
                "v(xdut.vout)", "v(xdut.vref)", "v(xdut.p1s)", "v(xdut.p2)", "v(xdut.rst)",
                "v(xdut.dump)", "v(xdut.xsc.platea)", "v(xdut.xsc.plateb)",
                "v(xdut.vinp)", "v(xdut.vinn)"]

CHANNEL_LOADS = "\n".join(
    f"Vm{k} ch{k} iout{k} 0\nXch{k} vddch 0 ch{k} cm cm out{k} ab_channel" for k in range(CHANNELS))

LOOP_DECK = """* ARKOSE-BIAS trim loop
.include {header}
.include {netlist}
.include {logic}
.include {root}/cells/arkose_bias.spice
.include {root}/benches/lib/ab_channel.spice

* Settled supplies, channels on their own supply
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Vddch vddch 0 {vdd}
Ven en vdda 0
Vcm cm 0 0.4

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

Xdut vdda vddd 0 en clk iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Clock lock 0 20f
{channels}

.control
set xtrtol=3
save {vectors}
tran 2.5n {stop}u 0 2.5n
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
.include {root}/benches/lib/ab_code.spice
.include {root}/benches/lib/ab_bias_path.spice
.include {root}/benches/lib/ab_channel.spice

Vdda vdda 0 {vdd}
Vddch vddch 0 {vdd}
Ven en vdda 0
Vcm cm 0 0.4

* Locked code with the half unit on: replica under test
Xcode_lock vdda 0 t0 t1 t2 t3 t4 t5 ab_code code={code}
Vlock_on lock_on 0 {vdd}
Vinp_a inp_a 0 DC 0.4 AC 0.5
Vinn_a inn_a 0 DC 0.4 AC 0.5 180
Vrout_a rout_a 0 {vref}
Xlocked vdda 0 en t0 t1 t2 t3 t4 t5 lock_on
+ iout0 iout1 iout2 iout3 iout4 iout5 iout6 iout7 inp_a inn_a rout_a ab_bias_path
{channels}

* Locked code again: channel gain with the replica quiet
Vinp_b inp_b 0 0.4
Vinn_b inn_b 0 0.4
Vrout_b rout_b 0 {vref}
Xquiet vdda 0 en t0 t1 t2 t3 t4 t5 lock_on
+ jout0 jout1 jout2 jout3 jout4 jout5 jout6 jout7 inp_b inn_b rout_b ab_bias_path
Vstim stim 0 DC 0.4 AC 1
{gain_channels}

* Code 32 with the half unit off: replica before trim
Xcode_mid vdda 0 u0 u1 u2 u3 u4 u5 ab_code code=32
Vlock_off lock_off 0 0
Vinp_c inp_c 0 DC 0.4 AC 0.5
Vinn_c inn_c 0 DC 0.4 AC 0.5 180
Vrout_c rout_c 0 {vref}
Xmiddle vdda 0 en u0 u1 u2 u3 u4 u5 lock_off
+ kout0 kout1 kout2 kout3 kout4 kout5 kout6 kout7 inp_c inn_c rout_c ab_bias_path
{fixed_outputs}

* The switched capacitor's own device
Vcap cap_top 0 DC 0 AC 1
XCmeter cap_top 0 {capacitor}

.control
ac lin 1 1k 1k
let gm_locked = mag(i(vrout_a))
let gm_middle = mag(i(vrout_c))
let cap = mag(i(vcap)) / (2 * pi * 1k)
echo "gm_locked_s = $&gm_locked"
echo "gm_middle_s = $&gm_middle"
echo "cap_f = $&cap"
ac dec 40 10k 100meg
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


def switched_capacitor(netlist):
    # Copy the parameters of XCsc out of the switched-capacitor cell
    with open(netlist) as handle:
        text = handle.read()
    cell = re.search(r"^\.subckt\s+ab_sc_resistor\b(.*?)^\.ends", text, re.S | re.M | re.I)
    if not cell:
        raise MeasureError("the netlist has no ab_sc_resistor")
    lines = cell.group(1).replace("\n+", " ").splitlines()
    found = [line for line in lines if line.split() and line.split()[0].lower() == "xcsc"]
    if len(found) != 1:
        raise MeasureError(f"ab_sc_resistor holds {len(found)} XCsc lines")
    fields = found[0].split()
    if len(fields) < 4 or fields[3].lower() != "sky130_fd_pr__cap_mim_m3_1":
        raise MeasureError(f"XCsc is not a cap_mim_m3_1: {found[0]}")
    return " ".join(fields[3:])


def logic_copy(folder, root):
    # Put the project root into the co-simulation library path
    with open(os.path.join(root, "cells", "ab_logic.spice")) as handle:
        text = handle.read().replace("$ROOT", root)
    path = os.path.join(folder, "ab_logic.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def loop(env, root):
    # Run the search from a settled supply until lock
    folder = env["SIGNOFF_DIR"]
    text = LOOP_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                            logic=logic_copy(folder, root), root=root, vdd=env["SIGNOFF_VDD"],
                            channels=CHANNEL_LOADS, vectors=" ".join(LOOP_VECTORS),
                            stop=LOOP_STOP_US)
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

    # Compare vout at each window's end with vout at the strobe, a phi1s later
    drift = 0.0
    for start, end in spans:
        moved = value_at(time, wave["v(xdut.vout)"], end + 10e-9) - value_at(time, wave["v(xdut.vout)"], end)
        drift = max(drift, abs(moved))

    # Take vref as the mean over the last window
    last = [k for k, instant in enumerate(time) if spans[-1][0] <= instant <= spans[-1][1]]
    vref = sum(wave["v(xdut.vref)"][k] for k in last) / len(last)
    return {"lock_us": lock * 1e6, "lock_code": code, "packet_ratio_min": min(ratios),
            "packet_ratio_max": max(ratios), "packets": len(ratios),
            "vout_excursion_mv": excursion * 1e3, "vout_after_window_mv": drift * 1e3,
            "vref_v": vref}


def held(env, root, code, vref):
    # Measure gm, C and every channel's unity-gain frequency at the held code
    folder = env["SIGNOFF_DIR"]
    # Close each channel at DC through 1 GH, open at AC, so that its offset cannot rail it
    gain_channels = "\n".join(
        f"Vn{k} cg{k} jout{k} 0\nXcg{k} vddch 0 cg{k} stim fb{k} gout{k} ab_channel\n"
        f"Lfb{k} gout{k} fb{k} 1G\nCfb{k} fb{k} 0 1" for k in range(CHANNELS))
    fixed = "\n".join(f"Vk{k} kout{k} 0 0.9" for k in range(CHANNELS))
    ugf = "\n".join(
        f"meas ac ugf{k} when vdb(gout{k})=0 fall=1\nlet ugf{k}_khz = ugf{k} / 1k\necho \"ugf_khz = $&ugf{k}_khz\""
        for k in range(CHANNELS))
    text = HELD_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=root,
                            vdd=env["SIGNOFF_VDD"], code=code, vref=f"{vref:.4f}",
                            channels=CHANNEL_LOADS, gain_channels=gain_channels, fixed_outputs=fixed,
                            capacitor=switched_capacitor(env["SIGNOFF_NETLIST"]), ugf_lines=ugf)
    log = run(text, "held", folder)
    return read_figures(log, ["gm_locked_s", "gm_middle_s", "cap_f", "ugf_khz"])


def main():
    root = os.getcwd()
    env = environment()
    vdd = float(env["SIGNOFF_VDD"])

    print(f"trim: search loop at {env['SIGNOFF_CORNER']}", flush=True)
    figures = loop_figures(loop(env, root), vdd)
    print(f"trim: locked at code {figures['lock_code']}, measuring the held code", flush=True)
    measured = held(env, root, figures["lock_code"], figures["vref_v"])

    capacitance = measured["cap_f"][0]
    gm_locked = measured["gm_locked_s"][0]
    gm_middle = measured["gm_middle_s"][0]
    for name in ["lock_us", "lock_code", "packet_ratio_min", "packet_ratio_max",
                 "vout_excursion_mv", "vout_after_window_mv", "vref_v"]:
        print(f"{name} = {figures[name]:.6g}")
    print(f"fc_us = {CLOCK_HZ * capacitance * 1e6:.6g}")
    print(f"gm_us = {gm_locked * 1e6:.6g}")
    print(f"gm_error_pct = {gm_error_pct(gm_locked, CLOCK_HZ, capacitance):.4f}")
    print(f"gm_untrimmed_pct = {gm_error_pct(gm_middle, CLOCK_HZ, capacitance):.4f}")
    if len(measured["ugf_khz"]) != CHANNELS:
        raise MeasureError(f"{len(measured['ugf_khz'])} unity-gain frequencies for {CHANNELS} channels")
    for value in measured["ugf_khz"]:
        print(f"ugf_khz = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"trim: failed: {error}", file=sys.stderr)
        sys.exit(1)
