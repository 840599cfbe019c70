# ARKOSE-BIAS model bench

import os
import resource
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_figures, read_table, read_wrdata, value_at
from model_measure import (bracketed_balance, check_window, code_error, fill_deck, interpolate, linearity,
                           read_points, read_windows, switch_point)
import trim

CLOCK_HZ = 10e6
FIRST_EDGE_NS = 50.0
CODES = 64
EN_RISE_US = trim.EN_RISE_US

# Hold the replica's output and the outputs at fixed levels in the block decks
ROUT_V = 0.65
OUTPUT_V = 1.0

# Bracket the balance by two replica tails whose gm lies this far from f x C
# The comparison's one-sign errors put the balance above f x C. The bracket reaches past the
# specification's 8% on that side and keeps each window's end within about 0.2 V of vg.
BRACKET = (0.94, 1.10)

# Refuse a window that leaves the integrator's linear swing about vref or nears a rail
SWING_LIMIT_V = 0.45
RAIL_MARGIN_V = 0.1

# Sweep the replica's tail current, in uA
TAIL_FIRST_UA = 0.4
TAIL_STEP_UA = 0.2
TAIL_POINTS = 29

# Run the window deck for four bit periods: one from the operating point, one at the low tail,
# one just after the step to the high tail and one settled there
WINDOW_PERIODS = 4

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "model")

# Run long supply ramps, each a ramp time, a stall level from ref_ok's rise and a stall time, in us and V
# The stalls sit 5 mV either side of the rise, where a supply that hangs must still end in one search.
LONG_RUNS = [("ramp_10us", 10.0, None, 0.0), ("ramp_100us", 100.0, None, 0.0),
             ("ramp_1ms", 1000.0, None, 0.0), ("stall_above", 10.0, 0.005, 50.0),
             ("stall_below", 10.0, -0.005, 50.0)]


def cpu_seconds():
    # Add up the CPU time of every simulation so far
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def report(stage, started):
    print(f"model: {stage} ({cpu_seconds() - started:.1f} CPU-s)", flush=True)


def deck(name, env, **values):
    # Read one characterisation deck and fill in the corner and the bench's values
    path = os.path.join(DECKS, name + ".spice")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    return fill_deck(text, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], values)


def environment():
    # Read the corner from signoff, its temperature too
    env = trim.environment()
    if not os.environ.get("SIGNOFF_TEMP"):
        raise MeasureError("missing SIGNOFF_TEMP, the corner's temperature")
    try:
        env["SIGNOFF_TEMP"] = float(os.environ["SIGNOFF_TEMP"])
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is '{os.environ['SIGNOFF_TEMP']}', not a temperature")
    return env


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
    trim.run(deck("reference", env, settle_us=RAMP_SETTLE_US, top_us=top, hold_us=hold, bottom_us=hold + RAMP_US),
             "reference", folder)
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
    trim.run(deck("reference_trip", env), "reference_trip", folder)
    forced = read_table(os.path.join(folder, "reference_trip.txt"), ["i(vcopy)", "v(xref.low_current)"])
    tripped = switch_point(forced["scale"], forced["v(xref.low_current)"], [vdd] * len(forced["scale"]),
                           rising=True)
    parameters["current_trip"] = -interpolate(tripped, forced["scale"], forced["i(vcopy)"])
    if not 0 < parameters["current_trip"] < nominal:
        raise MeasureError(f"the current check trips at {parameters['current_trip']:.4g} A, "
                           f"against {nominal:.4g} A settled")

    # Time the core's start from en, and ref_ok after the current check
    stop = EN_RISE_US + 5.0
    trim.run(deck("reference_start", env, en_rise_us=EN_RISE_US, stop_us=stop), "reference_start", folder)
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
    log = trim.run(deck("dac", env, output_v=OUTPUT_V, rout_v=ROUT_V), "dac", folder)
    points = read_points(log, "dac_point", 4)
    if len(points) != 2 * CODES:
        raise MeasureError(f"the DAC deck gave {len(points)} points for {2 * CODES}")
    table = {(int(code), int(half)): (idac, tail) for code, half, idac, tail in points}
    if len(table) != 2 * CODES:
        raise MeasureError("the DAC deck repeated a code")
    return {"idac": [table[(code, 0)][0] for code in range(CODES)],
            "tail": [table[(code, 0)][1] for code in range(CODES)],
            "tail_rounded": [table[(code, 1)][1] for code in range(CODES)]}


def replica(env):
    # Characterise gm against tail current, averaged over the two swap states, and C
    folder = env["SIGNOFF_DIR"]
    log = trim.run(deck("replica", env, rout_v=ROUT_V, tail_first_ua=TAIL_FIRST_UA, tail_step_ua=TAIL_STEP_UA,
                        tail_points=TAIL_POINTS), "replica", folder)
    points = read_points(log, "replica_point", 3)
    if len(points) != TAIL_POINTS:
        raise MeasureError(f"the replica deck gave {len(points)} points for {TAIL_POINTS}")
    capacitance = read_figures(log, ["cap_f"])["cap_f"][0]
    return {"tail": [point[0] for point in points],
            "gm": [(point[1] + point[2]) / 2 for point in points],
            "swap_pct": max(abs(100 * (point[2] - point[1]) / point[1]) for point in points),
            "capacitance": capacitance}


WINDOW_VECTORS = {"vout": "v(vout)", "vg": "v(vg)", "vref": "v(vref)", "rst": "v(rst)", "dump": "v(dump)",
                  "strobe": "v(strobe)"}


def window(env, tail_low, tail_high, step_ns):
    # Run the calibration core alone at two replica tails and read each window
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    trim.run(deck("window", env, tail_low_ua=f"{tail_low * 1e6:.6g}", tail_high_ua=f"{tail_high * 1e6:.6g}",
                  step_ns=step_ns, periods=WINDOW_PERIODS), "window", folder)
    table = read_wrdata(os.path.join(folder, "window.txt"), list(WINDOW_VECTORS.values()))
    time = table["time"]
    wave = {key: table[name] for key, name in WINDOW_VECTORS.items()}
    results = read_windows(time, wave, vdd / 2, FIRST_EDGE_NS * 1e-9)
    if len(results) != WINDOW_PERIODS:
        raise MeasureError(f"{len(results)} windows in the window deck for {WINDOW_PERIODS} bit periods")

    # Refuse a clipped window, leaving out the first, which starts from the operating point
    for result in results[1:]:
        check_window(result, vdd, SWING_LIMIT_V, RAIL_MARGIN_V)

    # Take vg's level as its mean over the last window
    last = [k for k, instant in enumerate(time) if results[-1]["start"] <= instant <= results[-1]["end"]]
    vg = sum(wave["vg"][k] for k in last) / len(last)
    return results, vg


def latch(env, vg):
    # Find the input difference that balances the latch's preamplifier, vout against vg
    folder = env["SIGNOFF_DIR"]
    trim.run(deck("latch", env, vg_v=f"{vg:.5f}"), "latch", folder)
    table = read_table(os.path.join(folder, "latch.txt"), ["v(xlat.pre_out_p)", "v(xlat.pre_out_n)"])
    difference = [p - n for p, n in zip(table["v(xlat.pre_out_p)"], table["v(xlat.pre_out_n)"])]
    found = crossings(table["scale"], difference, 0.0, rising=True)
    if len(found) != 1:
        raise MeasureError(f"the latch's preamplifier balances {len(found)} times")
    return found[0] - vg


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


def characterise(env, temperature, started, window_step_ns=trim.STEP_NS):
    # Characterise the blocks at one temperature and find the comparison's balance
    reference_values = reference(env)
    reference_values["temperature"] = temperature
    report("reference swept", started)
    dac_values = dac(env)
    report("DAC swept over 64 codes", started)
    replica_values = replica(env)
    report("replica swept", started)

    # Set the replica's tail at the two ends of the bracket, then run the windows
    fc = CLOCK_HZ * replica_values["capacitance"]
    tails = [interpolate(ratio * fc, replica_values["gm"], replica_values["tail"]) for ratio in BRACKET]
    gm_ends = [interpolate(tail, replica_values["tail"], replica_values["gm"]) for tail in tails]
    print(f"model: running the windows at tails of {tails[0] * 1e6:.4f} and {tails[1] * 1e6:.4f} uA", flush=True)
    results, vg = window(env, tails[0], tails[1], window_step_ns)
    report("windows run", started)
    low, stepped, high = (result["value"] for result in results[1:])
    balanced, gain = bracketed_balance((gm_ends[0], low), (gm_ends[1], high))
    offset = latch(env, vg)
    report("latch swept", started)
    return {"reference": reference_values, "dac": dac_values, "replica": replica_values,
            "comparison": {"ratio": balanced / fc, "gain": gain, "offset": offset},
            "fc": fc, "tails": tails, "results": results}


def main():
    root = os.getcwd()
    env = environment()
    folder = env["SIGNOFF_DIR"]
    vdd = float(env["SIGNOFF_VDD"])
    temperature = env["SIGNOFF_TEMP"]
    corner = env["SIGNOFF_CORNER"]
    started = cpu_seconds()

    # Characterise the blocks
    print(f"model: characterising the blocks at {corner}", flush=True)
    blocks = characterise(env, temperature, started)
    reference_values, dac_values, replica_values, comparison_values = (
        blocks[name] for name in ("reference", "dac", "replica", "comparison"))
    fc, tails, results = blocks["fc"], blocks["tails"], blocks["results"]
    low, stepped, high = (result["value"] for result in results[1:])
    gain, offset = comparison_values["gain"], comparison_values["offset"]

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
    figures = trim.loop_figures(trim.loop(env, root)[0], vdd)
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
    print(f"tail_low_ua = {tails[0] * 1e6:.5f}")
    print(f"tail_high_ua = {tails[1] * 1e6:.5f}")
    print(f"window_low_mv = {1e3 * low:.4f}")
    print(f"window_high_mv = {1e3 * high:.4f}")
    print(f"window_start_mv = {1e3 * (results[0]['value'] - low):.4f}")
    print(f"window_step_mv = {1e3 * (stepped - high):.4f}")
    print(f"window_swing_mv = {1e3 * max(result['swing'] for result in results[1:]):.4f}")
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
