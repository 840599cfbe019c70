# ARKOSE-BIAS model bench

import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, held_logic, read_figures, read_table, value_at, windows
from model_measure import (balance, code_error, interpolate, linearity, predicted_code, read_points,
                           switch_point)
import trim

CLOCK_HZ = 10e6
CLOCK_NS = 100.0
FIRST_EDGE_NS = 50.0
REQUEST_DELAY_NS = 3.0
PERIOD_CLOCKS = 16
CODES = 64
EN_RISE_US = trim.EN_RISE_US

# Hold the replica's output and the outputs at fixed levels in the block decks
ROUT_V = 0.65
OUTPUT_V = 1.0

# Guess the balance above f x C to pick the window deck's two codes, which bracket it
BALANCE_GUESS = 1.04
CODE_SPREAD = 2

# Sweep the replica's tail current, in uA
TAIL_POINTS_UA = [0.4 + 0.2 * k for k in range(29)]

# Run long supply ramps, each a ramp time, a stall level from ref_ok's rise and a stall time, in us and V
# The stalls sit 5 mV either side of the rise, where a supply that hangs must still end in one search.
LONG_RUNS = [("ramp_10us", 10.0, None, 0.0), ("ramp_100us", 100.0, None, 0.0),
             ("ramp_1ms", 1000.0, None, 0.0), ("stall_above", 10.0, 0.005, 50.0),
             ("stall_below", 10.0, -0.005, 50.0)]

REFERENCE_DECK = """* ARKOSE-BIAS model characterisation, reference
.include {header}
.include {netlist}

* Supply, a slow rise from 1.0 V to 2.0 V and a slow fall back, en tied to it
* Ramp rather than sweep, since a DC sweep solves each point afresh and loses the checks' hysteresis.
Vdda vdda 0 PWL(0 0 {settle}u 1.0 {top}u 2.0 {hold}u 2.0 {bottom}u 1.0)
Ven en vdda 0
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* Copy the core current
* Hold the copy's Vsd at 0.9 V, as a cascoded mirror in another block would.
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save {vectors}
tran 20n {bottom}u
wrdata reference_ramps.txt {vectors}

* Sweep the temperature at the corner's supply
alter vdda dc = {vdd}
dc temp -20 85 5
wrdata reference_temperature.txt i(vcopy)
.endc
.end
"""

REFERENCE_TRIP_DECK = """* ARKOSE-BIAS model characterisation, reference current check
.include {header}
.include {netlist}

* Settled supply and en
Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Force vbp, and so the core current, from the bench
* Override the core's own loop, since on a supply ramp the supply detector hides this check.
Vforce vbp 0 {vdd}

* Copy the core current
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save i(vcopy) v(xref.low_current)
dc vforce {low} {high} 2m
wrdata reference_trip.txt i(vcopy) v(xref.low_current)
.endc
.end
"""

REFERENCE_START_DECK = """* ARKOSE-BIAS model characterisation, reference start-up
.include {header}
.include {netlist}

* Settled supply, en raised as in the trim loop
Vdda vdda 0 {vdd}
Ven en 0 PWL(0 0 {en_rise}u 0 {en_end}u {vdd})
Xref vdda 0 en vbp ref_ok ab_reference
Cload_ok ref_ok 0 5f

* Load vbp with the gates of the blocks that copy it
Cload_vbp vbp vdda 3p

* Copy the core current
XMcopy copy vbp vdda vdda sky130_fd_pr__pfet_01v8 W=8 L=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
Vcopy vdda copy 0.9

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(en) i(vcopy) v(ref_ok) v(xref.low_current)
tran 2n {stop}u
wrdata reference_start.txt v(en) i(vcopy) v(ref_ok) v(xref.low_current)
.endc
.end
"""

DAC_DECK = """* ARKOSE-BIAS model characterisation, trim DAC
.include {header}
.include {netlist}

Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference

* DAC into the array, the replica's diode on its output
Xdac vdda 0 vbp trim0 trim1 trim2 trim3 trim4 trim5 lock idac_dac ab_trim_dac
Vidac idac_dac idac 0
Xarr vdda 0 vbp idac outputs outputs outputs outputs outputs outputs outputs outputs ioutr_array ab_mirror_array
Voutputs outputs 0 {output}
Vtail ioutr ioutr_array 0
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Vinp vinp 0 0.4
Vinn vinn 0 0.4
Vrout rout 0 {rout}
Vswap swap 0 0

* Code and half unit
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vtrim5 trim5 0 0
Vlock lock 0 0

.control
{points}
.endc
.end
"""

REPLICA_DECK = """* ARKOSE-BIAS model characterisation, replica and switched capacitor
.include {header}
.include {netlist}

Vdda vdda 0 {vdd}
Ven en 0 {vdd}
Xref vdda 0 en vbp ref_ok ab_reference

* Replica, its tail set by a bench sink
Xrep vdda 0 vbp ioutr vinp vinn rout swap ab_replica
Itail ioutr 0 2.4u
Vinp vinp 0 DC 0.4 AC 0.5
Vinn vinn 0 DC 0.4 AC 0.5 180
Vrout rout 0 {rout}
Vswap swap 0 0

* Switched capacitor with every phase open, its plates driven from the bench
Xsc vdda 0 taps taps vinp vinn rout rout p1 p1b p1s p1sb p2 p2b ab_sc_resistor
Vtaps taps 0 0.4
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1s p1s 0 0
Vp1sb p1sb 0 {vdd}
Vp2 p2 0 0
Vp2b p2b 0 {vdd}
Vplatea xsc.platea 0 DC 0.4 AC 1
Vplateb xsc.plateb 0 0.4

.control
ac lin 1 1k 1k
let cap = mag(i(vplateb)) / (2 * pi * 1k)
echo "cap_f = $&cap"
{points}
.endc
.end
"""

LATCH_DECK = """* ARKOSE-BIAS model characterisation, latch offset
.include {header}
.include {netlist}

Vdda vdda 0 {vdd}
Vcal cal_en 0 {vdd}
Vstrobe strobe 0 0
Vref vref 0 {vref}
Vout vout 0 {vref}
Xlat vdda 0 cal_en strobe vout vref dec ab_latch

.control
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(xlat.pre_out_p) v(xlat.pre_out_n)
dc vout {low} {high} 0.2m
wrdata latch.txt v(xlat.pre_out_p) v(xlat.pre_out_n)
.endc
.end
"""

WINDOW_VECTORS = ["v(xdut.vout)", "v(xdut.vref)", "v(xdut.rst)", "v(xdut.dump)", "v(xdut.strobe)"]

WINDOW_DECK = """* ARKOSE-BIAS model characterisation, calibration windows
.include {header}
.include {netlist}
.include {logic}
.include {root}/cells/arkose_bias.spice

* Settled supplies, en high
Vdda vdda 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}

* Bench clock through 50 ohm with 1 ns edges
Vclk clk_src 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_src clk 50

Xdut vdda vddd 0 en clk outputs outputs outputs outputs outputs outputs outputs outputs
+ trim0 trim1 trim2 trim3 trim4 trim5 lock arkose_bias
Voutputs outputs 0 {output}
Clock lock 0 20f

.control
* Match the trim loop's truncation error, since the loop's d_cosim sets trtol through xtrtol
option trtol=3
save {vectors}
tran {step}n {stop}u 0 {step}n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata window.txt {vectors}
.endc
.end
"""


def cpu_seconds():
    # Add up the CPU time of every simulation so far
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(stage, started):
    print(f"model: {stage} ({cpu_seconds() - started:.1f} CPU-s)", flush=True)


def fill(template, env, **values):
    return template.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                           vdd=env["SIGNOFF_VDD"], **values)


REFERENCE_VECTORS = ["v(vdda)", "i(vcopy)", "v(ref_ok)", "v(xref.headroom)", "v(xref.supply_low)",
                     "v(xref.low_current)", "v(xref.low_headroom)"]

# Time the reference deck's ramps, in us
RAMP_SETTLE_US = 5.0
RAMP_US = 100.0
RAMP_HOLD_US = 10.0
SUPPLY_STEP_V = 0.005


def reference(env):
    # Characterise the core current, ref_ok's checks and the core's start-up
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    top = RAMP_SETTLE_US + RAMP_US
    hold = top + RAMP_HOLD_US
    trim.run(fill(REFERENCE_DECK, env, settle=RAMP_SETTLE_US, top=top, hold=hold, bottom=hold + RAMP_US,
                  vectors=" ".join(REFERENCE_VECTORS)), "reference", folder)
    ramps = read_table(os.path.join(folder, "reference_ramps.txt"), REFERENCE_VECTORS)
    temperature = read_table(os.path.join(folder, "reference_temperature.txt"), ["i(vcopy)"])

    # Split the record into the rise and the fall
    time = ramps["scale"]
    rise = [k for k, instant in enumerate(time) if RAMP_SETTLE_US * 1e-6 <= instant <= top * 1e-6]
    fall = [k for k, instant in enumerate(time) if hold * 1e-6 <= instant]
    up = {name: [values[k] for k in rise] for name, values in ramps.items()}
    down = {name: [values[k] for k in reversed(fall)] for name, values in ramps.items()}

    # Tabulate the core current and the diode copy's level on the slow rise
    supply = [round(1.0 + SUPPLY_STEP_V * k, 6) for k in range(int(round(1.0 / SUPPLY_STEP_V)) + 1)]
    instants = [(RAMP_SETTLE_US + (level - 1.0) * RAMP_US) * 1e-6 for level in supply]
    current = [-value_at(time, ramps["i(vcopy)"], instant) for instant in instants]
    headroom = [value_at(time, ramps["v(xref.headroom)"], instant) for instant in instants]
    nominal = interpolate(vdd, supply, current)

    # Take each check's trip as the supply where it last switches on the rise, its release on the fall
    # A check that stays passed down to 1.0 V reads the fall's end.
    def trip(name, rising):
        found = crossings(up["v(vdda)"], [v / s for v, s in zip(up[name], up["v(vdda)"])], 0.5, rising=rising)
        if not found:
            raise MeasureError(f"{name} never switches on the rise")
        return found[-1]

    def release(name, rising):
        found = crossings(down["v(vdda)"], [v / s for v, s in zip(down[name], down["v(vdda)"])], 0.5,
                          rising=rising)
        return found[-1] if found else down["v(vdda)"][0]

    supply_rise = trip("v(xref.supply_low)", False)
    headroom_rise_vdda = trip("v(xref.low_headroom)", False)
    headroom_fall_vdda = release("v(xref.low_headroom)", False)
    ref_ok_rise = trip("v(ref_ok)", True)
    ref_ok_fall = release("v(ref_ok)", True)

    # Find the lowest supply where the core carries a tenth of its current
    running = [value for value, amount in zip(supply, current) if amount > 0.1 * nominal]
    if not running:
        raise MeasureError("the reference never runs between 1.0 and 2.0 V")

    parameters = {
        "supply": supply, "current": current, "headroom": headroom, "nominal": nominal,
        "temperature_points": temperature["scale"],
        "temperature_current": [-value for value in temperature["i(vcopy)"]],
        "start_supply": running[0],
        "supply_rise": supply_rise,
        "supply_fall": release("v(xref.supply_low)", False),
        "headroom_rise": interpolate(headroom_rise_vdda, up["v(vdda)"], up["v(xref.headroom)"]),
        "headroom_fall": interpolate(headroom_fall_vdda, down["v(vdda)"], down["v(xref.headroom)"]),
        "ref_ok_rise": ref_ok_rise, "ref_ok_fall": ref_ok_fall,
    }

    # Find the core current where the current check trips, with vbp forced from the bench
    trim.run(fill(REFERENCE_TRIP_DECK, env, low=f"{max(0.0, vdd - 1.5):.3f}", high=f"{vdd - 0.8:.3f}"),
             "reference_trip", folder)
    forced = read_table(os.path.join(folder, "reference_trip.txt"), ["i(vcopy)", "v(xref.low_current)"])
    tripped = switch_point(forced["scale"], forced["v(xref.low_current)"], [vdd] * len(forced["scale"]),
                           rising=True)
    parameters["current_trip"] = -interpolate(tripped, forced["scale"], forced["i(vcopy)"])
    if not 0 < parameters["current_trip"] < nominal:
        raise MeasureError(f"the current check trips at {parameters['current_trip']:.4g} A, "
                           f"against {nominal:.4g} A settled")

    # Time the core's start from en, and ref_ok after the current check
    stop = EN_RISE_US + 5.0
    trim.run(fill(REFERENCE_START_DECK, env, en_rise=EN_RISE_US, en_end=EN_RISE_US + 0.01, stop=stop),
             "reference_start", folder)
    start = read_table(os.path.join(folder, "reference_start.txt"),
                       ["v(en)", "i(vcopy)", "v(ref_ok)", "v(xref.low_current)"])
    time = start["scale"]
    supply_levels = [vdd] * len(time)
    en_time = switch_point(time, start["v(en)"], supply_levels, rising=True)
    trip_time = switch_point(time, start["v(xref.low_current)"], supply_levels, rising=False)
    ref_ok_time = switch_point(time, start["v(ref_ok)"], supply_levels, rising=True)
    # ref_ok can rise with the current check, within the simulator's interpolation
    if not en_time < trip_time or not en_time < ref_ok_time:
        raise MeasureError(f"en at {en_time * 1e6:.3f} us, current check at {trip_time * 1e6:.3f} us and "
                           f"ref_ok at {ref_ok_time * 1e6:.3f} us are out of order")
    parameters["start_delay_ns"] = (trip_time - en_time) * 1e9
    parameters["ref_ok_delay_ns"] = max(0.0, ref_ok_time - trip_time) * 1e9
    return parameters


def dac(env):
    # Characterise the replica's tail current at every code, half unit off and on
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    lines, levels = [], {}
    for half in (0, 1):
        for code in range(CODES):
            wanted = {f"vtrim{k}": vdd * (code >> k & 1) for k in range(6)}
            wanted["vlock"] = vdd * half
            for source, level in wanted.items():
                if levels.get(source, 0.0) != level:
                    lines.append(f"alter {source} dc = {level}")
                    levels[source] = level
            lines += ["op", "let idac = i(vidac)", "let tail = i(vtail)",
                      f"echo \"dac_point {code} {half} $&idac $&tail\""]
    log = trim.run(fill(DAC_DECK, env, output=OUTPUT_V, rout=ROUT_V, points="\n".join(lines)), "dac", folder)
    points = read_points(log, "dac_point", 4)
    if len(points) != 2 * CODES:
        raise MeasureError(f"the DAC deck gave {len(points)} points for {2 * CODES}")
    table = {(int(code), int(half)): (idac, tail) for code, half, idac, tail in points}
    return {"idac": [table[(code, 0)][0] for code in range(CODES)],
            "tail": [table[(code, 0)][1] for code in range(CODES)],
            "tail_rounded": [table[(code, 1)][1] for code in range(CODES)]}


def replica(env):
    # Characterise gm against tail current, averaged over the two swap states, and C
    folder = env["SIGNOFF_DIR"]
    lines = []
    for current in TAIL_POINTS_UA:
        lines += [f"alter itail dc = {current}u", "alter vswap dc = 0", "ac lin 1 1k 1k",
                  "let gm_straight = mag(i(vrout))", "set gm_straight = \"$&gm_straight\"",
                  f"alter vswap dc = {env['SIGNOFF_VDD']}", "ac lin 1 1k 1k", "let gm_swapped = mag(i(vrout))",
                  f"echo \"replica_point {current:.4g}e-6 $gm_straight $&gm_swapped\""]
    log = trim.run(fill(REPLICA_DECK, env, rout=ROUT_V, points="\n".join(lines)), "replica", folder)
    points = read_points(log, "replica_point", 3)
    if len(points) != len(TAIL_POINTS_UA):
        raise MeasureError(f"the replica deck gave {len(points)} points for {len(TAIL_POINTS_UA)}")
    capacitance = read_figures(log, ["cap_f"])["cap_f"][0]
    return {"tail": [point[0] for point in points],
            "gm": [(point[1] + point[2]) / 2 for point in points],
            "swap_pct": max(abs(100 * (point[2] - point[1]) / point[1]) for point in points),
            "capacitance": capacitance}


def scripted_logic(folder, root, codes, vdd):
    # Write the logic cell with the SAR's outputs played from the bench, one code a bit period
    with open(os.path.join(root, "cells", "ab_logic.spice")) as handle:
        text = held_logic(handle.read(), codes[0], False, vdd)
    edges = PERIOD_CLOCKS * len(codes)

    def levels(edge):
        count = edge % PERIOD_CLOCKS
        code = codes[edge // PERIOD_CLOCKS]
        wanted = {"cal_en_raw": 1, "rst_req_raw": count <= 2, "dump_req_raw": count == 15 or count <= 2,
                  "run_req_raw": count != 15, "flip_req_raw": 6 <= count <= 11,
                  "chop_raw": 6 <= count <= 11, "swap_req_raw": count >= 9,
                  "strobe_req_raw": count == 15, "lock_raw": 0}
        wanted.update({f"trim{k}_raw": code >> k & 1 for k in range(6)})
        return {net: int(bool(level)) for net, level in wanted.items()}

    # Start from the operating point of count 0, with cal_en already high
    # Starting with cal_en low, as the SAR does, costs two bit periods of settling. From this
    # start the first window still reads about 3 mV low at tt, so the bench discards it.
    # Change each request 3 ns after the clock edge, as the SAR does through its buffers.
    waves = {net: [(0.0, level)] for net, level in levels(0).items()}
    for edge in range(edges):
        instant = FIRST_EDGE_NS + CLOCK_NS * edge + REQUEST_DELAY_NS
        for net, level in levels(edge).items():
            if waves[net][-1][1] != level:
                waves[net] += [(instant, waves[net][-1][1]), (instant + 0.1, level)]

    lines = []
    for line in text.splitlines():
        fields = line.split()
        if line.startswith("Vheld_") and fields[1] in waves:
            points = " ".join(f"{instant:.3f}n {vdd * level:g}" for instant, level in waves[fields[1]])
            line = f"Vheld_{fields[1]} {fields[1]} vss PWL({points})"
        lines.append(line)
    path = os.path.join(folder, "ab_logic_scripted.spice")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def window(env, root, codes):
    # Run the calibration core for one bit period a code and read each window's end
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    stop_ns = FIRST_EDGE_NS + CLOCK_NS * PERIOD_CLOCKS * len(codes) + 100
    text = WINDOW_DECK.format(header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"],
                              logic=scripted_logic(folder, root, codes, vdd), root=root, vdd=vdd,
                              output=OUTPUT_V, vectors=" ".join(WINDOW_VECTORS), step=trim.STEP_NS,
                              stop=stop_ns / 1e3)
    trim.run(text, "window", folder)
    wave = read_table(os.path.join(folder, "window.txt"), WINDOW_VECTORS)
    time = wave["scale"]
    half = vdd / 2
    starts = crossings(time, wave["v(xdut.rst)"], half, rising=False)
    ends = crossings(time, wave["v(xdut.dump)"], half, rising=True)
    first_edge = FIRST_EDGE_NS * 1e-9
    spans = [span for span in windows(starts, ends) if span[0] > first_edge][-len(codes):]
    if len(spans) != len(codes):
        raise MeasureError(f"{len(spans)} windows in the window deck for {len(codes)} codes")
    # Read each window where the latch reads it, at the strobe after the window's end
    # vout still moves by 5 to 15 mV after the dump, so the window's end would misplace the balance.
    strobes = crossings(time, wave["v(xdut.strobe)"], half, rising=True)
    results = []
    for start, end in spans:
        later = [instant for instant in strobes if instant > end]
        if not later:
            raise MeasureError(f"no strobe after the window ending at {end * 1e6:.3f} us")
        results.append(value_at(time, wave["v(xdut.vout)"], later[0]) - value_at(time, wave["v(xdut.vref)"], later[0]))
    last = [k for k, instant in enumerate(time) if spans[-1][0] <= instant <= spans[-1][1]]
    vref = sum(wave["v(xdut.vref)"][k] for k in last) / len(last)
    return results, vref


def latch(env, vref):
    # Find the input difference that balances the latch's preamplifier
    folder = env["SIGNOFF_DIR"]
    trim.run(fill(LATCH_DECK, env, vref=f"{vref:.5f}", low=f"{vref - 0.02:.5f}", high=f"{vref + 0.02:.5f}"),
             "latch", folder)
    table = read_table(os.path.join(folder, "latch.txt"), ["v(xlat.pre_out_p)", "v(xlat.pre_out_n)"])
    difference = [p - n for p, n in zip(table["v(xlat.pre_out_p)"], table["v(xlat.pre_out_n)"])]
    found = crossings(table["scale"], difference, 0.0, rising=True)
    if len(found) != 1:
        raise MeasureError(f"the latch's preamplifier balances {len(found)} times")
    return found[0] - vref


def svh_array(name, values):
    return f"    {name} = '{{{', '.join(f'{value:.9g}' for value in values)}}};"


def write_parameters(folder, corner, reference_values, dac_values, replica_values, comparison_values):
    # Write each model's parameters into the run's own folder
    stamp = f"// Generated by benches/model.py from the {corner} characterisation, for this run only\n"
    files = {
        "ab_reference_parameters.svh": "\n".join([
            stamp,
            f"localparam real CORNER_TEMPERATURE = {reference_values['temperature']:.6g};",
            f"localparam real START_SUPPLY = {reference_values['start_supply']:.6g};",
            f"localparam real START_DELAY_NS = {reference_values['start_delay_ns']:.6g};",
            f"localparam real CURRENT_TRIP = {reference_values['current_trip']:.6g};",
            f"localparam real SUPPLY_TRIP_RISE = {reference_values['supply_rise']:.6g};",
            f"localparam real SUPPLY_TRIP_FALL = {reference_values['supply_fall']:.6g};",
            f"localparam real HEADROOM_TRIP_RISE = {reference_values['headroom_rise']:.6g};",
            f"localparam real HEADROOM_TRIP_FALL = {reference_values['headroom_fall']:.6g};",
            f"localparam real REF_OK_DELAY_NS = {reference_values['ref_ok_delay_ns']:.6g};",
            "real supply_points[];", "real current_points[];", "real headroom_points[];",
            "real temperature_points[];", "real temperature_scale[];",
            "initial begin",
            svh_array("supply_points", reference_values["supply"]),
            svh_array("current_points", reference_values["current"]),
            svh_array("headroom_points", reference_values["headroom"]),
            svh_array("temperature_points", reference_values["temperature_points"]),
            svh_array("temperature_scale", reference_values["temperature_current"]),
            "end", ""]),
        "ab_trim_dac_parameters.svh": "\n".join([
            stamp,
            f"localparam real CHARACTERISED_CORE_CURRENT = {reference_values['nominal']:.9g};",
            "real code_current[];", "real rounded_current[];",
            "initial begin",
            svh_array("code_current", dac_values["tail"]),
            svh_array("rounded_current", dac_values["tail_rounded"]),
            "end", ""]),
        "ab_replica_parameters.svh": "\n".join([
            stamp,
            "real tail_points[];", "real gm_points[];",
            "initial begin",
            svh_array("tail_points", replica_values["tail"]),
            svh_array("gm_points", replica_values["gm"]),
            "end", ""]),
        "ab_comparison_parameters.svh": "\n".join([
            stamp,
            f"localparam real CLOCK_HZ = {CLOCK_HZ:.6g};",
            f"localparam real CAPACITANCE = {replica_values['capacitance']:.9g};",
            f"localparam real BALANCE_RATIO = {comparison_values['ratio']:.9g};",
            f"localparam real WINDOW_GAIN = {comparison_values['gain']:.9g};",
            f"localparam real LATCH_OFFSET = {comparison_values['offset']:.9g};", ""]),
    }
    for name, text in files.items():
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)


def compile_model(folder, root):
    # Compile the model with this run's parameters
    sources = [os.path.join(root, "model", name) for name in
               ["ab_reference_model.sv", "ab_trim_dac_model.sv", "ab_replica_model.sv",
                "ab_comparison_model.sv", "ab_bias_model.sv"]]
    sources += [os.path.join(root, "rtl", "ab_sar.sv"), os.path.join(root, "benches", "model_tb.sv")]
    binary = os.path.join(folder, "model.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-I", folder, "-I", os.path.join(root, "model"),
                             "-s", "model_tb", "-o", binary] + sources,
                            cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasureError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(folder, binary, name, arguments):
    # Run the model once and read its lock time and code
    result = subprocess.run(["vvp", "-n", binary] + [f"+{key}={value}" for key, value in arguments.items()],
                            cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"model_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasureError(f"the model's {name} run failed: {(result.stdout + result.stderr).strip()[-300:]}")
    figures = read_figures(result.stdout, ["lock_us", "lock_code", "ref_ok_us"])
    return figures["lock_us"][0], int(figures["lock_code"][0]), figures["ref_ok_us"][0]


def main():
    root = os.getcwd()
    env = trim.environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    corner = env["SIGNOFF_CORNER"]
    started = cpu_seconds()

    # Characterise the blocks
    print(f"model: characterising the blocks at {corner}", flush=True)
    reference_values = reference(env)
    reference_values["temperature"] = temperature
    report("reference swept", started)
    dac_values = dac(env)
    report("DAC swept over 64 codes", started)
    replica_values = replica(env)
    report("replica swept", started)

    # Pick two codes about the expected balance, then run their windows
    gm_codes = [interpolate(current, replica_values["tail"], replica_values["gm"]) for current in dac_values["tail"]]
    fc = CLOCK_HZ * replica_values["capacitance"]
    guess = predicted_code(gm_codes, BALANCE_GUESS * fc)
    low, high = max(0, guess - CODE_SPREAD), min(CODES - 1, guess + CODE_SPREAD)
    print(f"model: running the windows at codes {low}, {low} and {high}", flush=True)
    results, vref = window(env, root, [low, low, high])
    report("windows run", started)
    balanced, gain = balance((gm_codes[low], results[1]), (gm_codes[high], results[2]))
    offset = latch(env, vref)
    report("latch swept", started)
    comparison_values = {"ratio": balanced / fc, "gain": gain, "offset": offset}

    # Run the model from the settled supply, as the transistor loop starts
    write_parameters(folder, corner, reference_values, dac_values, replica_values, comparison_values)
    binary = compile_model(folder, root)
    common = {"supply": vdd, "temperature": temperature}
    model_lock, model_code, model_ref_ok = run_model(
        folder, binary, "settled", dict(common, en_ns=EN_RISE_US * 1e3 + 5, stop_ns=100e3))
    report(f"model locked at code {model_code}", started)

    # Run the long supply ramps that the transistors cannot afford
    long_figures = []
    for name, ramp_us, stall_offset, stall_us in LONG_RUNS:
        arguments = dict(common, ramp_ns=ramp_us * 1e3, stop_ns=(ramp_us + stall_us) * 1e3 + 100e3)
        if stall_offset is not None:
            arguments.update(stall_v=f"{reference_values['ref_ok_rise'] + stall_offset:.4f}", stall_ns=stall_us * 1e3)
        long_figures.append((name,) + run_model(folder, binary, name, arguments))
    report("long ramps run", started)

    # Run the transistor loop from the same settled supply
    print(f"model: transistor loop at {corner}, time step {trim.STEP_NS} ns", flush=True)
    loop_started = cpu_seconds()
    figures = trim.loop_figures(trim.loop(env, root), vdd)
    transistor_code = figures["lock_code"]
    print(f"model: transistors locked at code {transistor_code} "
          f"({cpu_seconds() - loop_started:.1f} CPU-s)", flush=True)

    # Report agreement, the blocks and the long runs
    dac_linearity = linearity(dac_values["idac"])
    rounding = [(rounded - plain) / dac_linearity["lsb"]
                for plain, rounded in zip(dac_values["tail"], dac_values["tail_rounded"])]
    print(f"code_error_lsb = {code_error(model_code, transistor_code)}")
    print(f"model_code = {model_code}")
    print(f"transistor_code = {transistor_code}")
    print(f"model_lock_us = {model_lock:.4f}")
    print(f"transistor_lock_us = {figures['lock_us']:.4f}")
    print(f"model_ref_ok_us = {model_ref_ok:.4f}")
    for name, lock_us, code, ref_ok_us in long_figures:
        print(f"{name}_lock_us = {lock_us:.4f}")
        print(f"{name}_code = {code}")
    print(f"dac_dnl_lsb = {dac_linearity['dnl_worst']:.4f}")
    print(f"dac_inl_lsb = {dac_linearity['inl_worst']:.4f}")
    print(f"dac_lsb_na = {dac_linearity['lsb'] * 1e9:.4f}")
    print(f"half_unit_lsb = {sum(rounding) / len(rounding):.4f}")
    print(f"core_current_ua = {reference_values['nominal'] * 1e6:.5f}")
    print(f"ref_ok_rise_v = {reference_values['ref_ok_rise']:.4f}")
    print(f"ref_ok_fall_v = {reference_values['ref_ok_fall']:.4f}")
    print(f"current_trip_ua = {reference_values['current_trip'] * 1e6:.4f}")
    print(f"start_delay_ns = {reference_values['start_delay_ns']:.2f}")
    print(f"fc_us = {fc * 1e6:.5f}")
    print(f"balance_ratio = {comparison_values['ratio']:.5f}")
    print(f"window_gain_mv_per_us = {gain * 1e-3:.4f}")
    print(f"window_settling_mv = {1e3 * (results[1] - results[0]):.4f}")
    print(f"window_low_mv = {1e3 * results[1]:.4f}")
    print(f"window_high_mv = {1e3 * results[2]:.4f}")
    print(f"latch_offset_mv = {offset * 1e3:.4f}")
    print(f"replica_swap_pct = {replica_values['swap_pct']:.4f}")
    print(f"model_cpu_s = {loop_started - started:.1f}")
    print(f"loop_cpu_s = {cpu_seconds() - loop_started:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"model: failed: {error}", file=sys.stderr)
        sys.exit(1)
