# ARKOSE-BIAS datasheet plot inputs

import csv
import glob
import math
import os
import re


class PlotDataError(Exception):
    pass


def number(text, where):
    # Convert one field, refusing text, nan and infinity
    try:
        value = float(text)
    except ValueError:
        raise PlotDataError(f"{where}: '{text}' is not a number")
    if math.isnan(value) or math.isinf(value):
        raise PlotDataError(f"{where}: {text} is not a finite number")
    return value


def read_values(path):
    # Read the rows of a values.csv that signoff wrote
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}")
    if not records or records[0] != ["row", "where", "value", "unit", "netlist"]:
        raise PlotDataError(f"{path} has no row,where,value,unit,netlist header")

    values = []
    for number_of_line, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != 5:
            raise PlotDataError(f"{path} line {number_of_line} has {len(record)} fields")
        row, where, value, unit, netlist = record
        values.append({"row": row, "where": where, "value": number(value, f"{path} line {number_of_line}"),
                       "unit": unit, "netlist": netlist})
    return values


def split_where(where):
    # Split "tt", "tt sample 3" or "tt, sigma of 30 samples" into the corner and the sample number
    match = re.fullmatch(r"(\w+)(?: sample (\d+)|, [\w/]+ of \d+ samples)?", where.strip())
    if not match:
        raise PlotDataError(f"cannot read the corner in '{where}'")
    sample = match.group(2)
    return match.group(1), int(sample) if sample else None


def row_values(values, row):
    # Pick one row's values as (corner, sample, value, netlist)
    picked = []
    for record in values:
        if record["row"] == row:
            corner, sample = split_where(record["where"])
            picked.append((corner, sample, record["value"], record["netlist"]))
    return picked


def read_table(path, names):
    # Read an ngspice wrdata table written with wr_singlescale and wr_vecnames, scale first
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise PlotDataError(f"{path} holds fewer than two points")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in names if name.lower() not in header[1:]]
    if missing:
        raise PlotDataError(f"{path} lacks {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number_of_line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise PlotDataError(f"{path} line {number_of_line} has {len(fields)} fields, not {len(header)}")
        for name, field in zip(header, fields):
            columns[name].append(number(field, f"{path} line {number_of_line}"))
    table = {"scale": columns[header[0]]}
    table.update({name: columns[name.lower()] for name in names})
    return table


def read_figures(path, names):
    # Pick "name = number" lines out of a run's log, in order
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PlotDataError(f"cannot read {path}: {error}")
    figures = {name: [] for name in names}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in figures:
            fields = parts[1].split()
            figures[parts[0].strip()].append(number(fields[0] if fields else "", path))
    missing = [name for name in names if not figures[name]]
    if missing:
        raise PlotDataError(f"{path} lacks {', '.join(missing)}")
    return figures


def transfer(figures):
    # Pair each code with its current and check that every code comes once
    codes, currents = figures["transfer_code"], figures["transfer_ua"]
    if len(codes) != len(currents):
        raise PlotDataError(f"{len(codes)} codes against {len(currents)} currents")
    pairs = sorted(zip((int(round(code)) for code in codes), currents))
    if [code for code, _ in pairs] != list(range(64)):
        raise PlotDataError("the sweep does not hold each code from 0 to 63 once")
    return [code for code, _ in pairs], [current for _, current in pairs]


def codes_from_bits(bits, level):
    # Read a bus of bit columns, least significant bit first, at every point
    if not bits or len({len(bit) for bit in bits}) != 1:
        raise PlotDataError("the bit columns differ in length")
    return [sum((bit[k] > level) << position for position, bit in enumerate(bits)) for k in range(len(bits[0]))]


def value_at(scale, values, instant):
    # Interpolate one value, refusing instants outside the record
    if not scale[0] <= instant <= scale[-1]:
        raise PlotDataError(f"{instant:.4g} lies outside {scale[0]:.4g} to {scale[-1]:.4g}")
    for k in range(1, len(scale)):
        if scale[k] >= instant:
            span = scale[k] - scale[k - 1]
            share = (instant - scale[k - 1]) / span if span > 0 else 1.0
            return values[k - 1] + share * (values[k] - values[k - 1])
    return values[-1]


def change_from(scale, values, start, stop):
    # Change of values in percent from their value at start, over start to stop
    reference = value_at(scale, values, start)
    if reference == 0:
        raise PlotDataError(f"the value at {start:.4g} is zero")
    value_at(scale, values, stop)
    kept = [k for k, instant in enumerate(scale) if start <= instant <= stop]
    return kept, [100 * (values[k] / reference - 1) for k in kept]


def find_file(folders, bench, corner, name):
    # Find a file that one run of a bench at a corner left, looking in the folders in order
    for folder in folders:
        found = glob.glob(os.path.join(folder, "spec", bench, corner, name))
        found += glob.glob(os.path.join(folder, "*", "spec", bench, corner, name))
        if len(found) > 1:
            raise PlotDataError(f"{len(found)} runs of {bench} at {corner} under {folder} left {name}")
        if found:
            return found[0]
    raise PlotDataError(f"no run of {bench} at {corner} under {' or '.join(folders)} left {name}")


def tracking(path, level=0.8):
    # Read time in us, vdda, the code and the first output's current in uA from the tracking run
    bits = [f"v(trim{k})" for k in range(6)]
    wave = read_table(path, ["v(vdda)"] + bits + ["i(v.xloads.vm0)"])
    time_us = [time * 1e6 for time in wave["scale"]]
    codes = codes_from_bits([wave[bit] for bit in bits], level)
    current_ua = [abs(current) * 1e6 for current in wave["i(v.xloads.vm0)"]]
    return time_us, wave["v(vdda)"], codes, current_ua
