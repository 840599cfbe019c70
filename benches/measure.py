# ARKOSE-BIAS waveform measurements

import math
import re


class MeasureError(Exception):
    pass


def read_table(path, names, scale=None):
    # Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [name.lower() for name in lines[0]]
    if scale is not None and header[0] != scale:
        raise MeasureError(f"{path} has no {scale} column")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} lacks {', '.join(missing)}")

    columns = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields")
        try:
            values = [float(field) for field in row]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"{path} line {number} holds nan or inf")
        for name, value in zip(header, values):
            columns[name].append(value)
    if len(columns[header[0]]) < 2:
        raise MeasureError(f"{path} has fewer than two points")
    table = {"scale": columns[header[0]]}
    table.update({name: columns[name.lower()] for name in names})
    return table


def read_wrdata(path, names):
    # Read a transient table, keyed by time
    table = read_table(path, names, scale="time")
    table["time"] = table.pop("scale")
    return table


def crossings(time, values, level, rising=True):
    # Interpolate every crossing of level in one direction
    found = []
    for k in range(1, len(time)):
        before, after = values[k - 1] - level, values[k] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def value_at(time, values, instant):
    # Interpolate one value, refusing instants outside the record
    if not time[0] <= instant <= time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    share = (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def first_rise(time, values, level):
    # Time of the first rising crossing
    found = crossings(time, values, level, rising=True)
    if not found:
        raise MeasureError(f"the signal never rises through {level:.3g}")
    return found[0]


def code_at(time, bits, instant, level):
    # Read a bus of bit waveforms, least significant bit first
    return sum((value_at(time, bit, instant) > level) << k for k, bit in enumerate(bits))


def windows(starts, ends):
    # Pair each window's start with the first end after it
    pairs = []
    for start in starts:
        closing = [end for end in ends if end > start]
        if closing and not (pairs and pairs[-1][1] == closing[0]):
            pairs.append((start, closing[0]))
    return pairs


def packet_ratios(time, sample, transfer, plate_a, plate_b, gate_p, gate_n, level, least_step, spans):
    # Compare each packet's charge with C x Vs held by the replica, inside the spans
    ratios = []
    ends = crossings(time, transfer, level, rising=False)
    for sampled in crossings(time, sample, level, rising=False):
        if not any(start <= sampled <= end for start, end in spans):
            continue
        later = [end for end in ends if end > sampled]
        if not later:
            break
        step = value_at(time, gate_p, sampled) - value_at(time, gate_n, sampled)
        if abs(step) < least_step:
            continue
        held = value_at(time, plate_a, sampled) - value_at(time, plate_b, sampled)
        left = value_at(time, plate_a, later[0]) - value_at(time, plate_b, later[0])
        ratios.append((held - left) / step)
    if not ratios:
        raise MeasureError("no packet with a step was found")
    return ratios


def largest_excursion(time, output, reference, spans):
    # Largest distance of output from reference inside the spans
    largest = None
    for start, end in spans:
        for k, instant in enumerate(time):
            if start <= instant <= end:
                distance = abs(output[k] - reference[k])
                if largest is None or distance > largest:
                    largest = distance
    if largest is None:
        raise MeasureError("no integration window was found")
    return largest


def gm_error_pct(gm, frequency, capacitance):
    # Error of gm from f x C, in percent
    if gm <= 0 or frequency <= 0 or capacitance <= 0:
        raise MeasureError(f"gm {gm:.4g}, f {frequency:.4g} and C {capacitance:.4g} must be positive")
    return 100 * (gm / (frequency * capacitance) - 1)


def read_figures(text, names):
    # Pick "name = number" lines out of a simulator log
    figures = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name = parts[0].strip().lower()
        if name in names:
            try:
                value = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise MeasureError(f"cannot read the value of {name} in '{line.strip()}'")
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{name} is {value}")
            figures.setdefault(name, []).append(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"the log lacks {', '.join(missing)}")
    return figures


def held_logic(cell_text, code, locked, level):
    # Replace the co-simulated SAR by fixed levels, keeping every kit buffer in its place
    lines = cell_text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.lower().startswith(".subckt ab_logic")]
    ends = [k for k, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or not ends or ends[-1] < starts[0]:
        raise MeasureError("the logic cell has no single ab_logic subcircuit")
    if not 0 <= code <= 63:
        raise MeasureError(f"code {code} lies outside 0 to 63")

    # Drop the bridges, the co-simulation and their models with their continuation lines
    kept, dropping = [], False
    for line in lines[starts[0]:ends[-1]]:
        word = line.strip().lower()
        if word.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        dropping = word.startswith("a") or word.startswith(".model")
        if not dropping:
            kept.append(line)

    # Drive each raw output from a source
    nets = sorted({field for line in kept[1:] if not line.strip().startswith("*")
                   for field in line.split() if field.endswith("_raw")})
    wanted = [f"trim{k}_raw" for k in range(6)] + ["lock_raw"]
    missing = [net for net in wanted if net not in nets]
    if missing:
        raise MeasureError(f"the logic cell lacks {', '.join(missing)}")
    sources = []
    for net in nets:
        high = net == "lock_raw" and locked
        if net.startswith("trim"):
            high = bool(code >> int(net[4:-4]) & 1)
        sources.append(f"Vheld_{net} {net} vss {level if high else 0}")
    return "\n".join(kept + ["* Held levels in place of the SAR"] + sources + [".ends ab_logic", ""])


def largest_difference(first, second):
    # Largest distance between two sets of named values, with the name that sets it
    if not first or set(first) != set(second):
        raise MeasureError("the two sets of values do not name the same nodes")
    name = max(sorted(first), key=lambda key: abs(first[key] - second[key]))
    return name, abs(first[name] - second[name])


def fit_tone(time, values, frequency, start, stop):
    # Fit offset, slope and one tone by least squares over whole periods, return amplitude and mean
    periods = (stop - start) * frequency
    if stop <= start or abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"{start:.4g} s to {stop:.4g} s is not a whole number of periods")
    if len(time) != len(values):
        raise MeasureError("time and values differ in length")
    if not time or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasureError(f"the record does not cover {start:.4g} s to {stop:.4g} s")
    picked = [(t, v) for t, v in zip(time, values) if start <= t < stop]
    if len(picked) < 16:
        raise MeasureError("too few points for a fit")

    # Build and solve the normal equations of offset, slope, sine and cosine
    omega = 2 * math.pi * frequency
    middle = (start + stop) / 2
    rows = [[1.0, t - middle, math.sin(omega * t), math.cos(omega * t)] for t, _ in picked]
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(4)] for i in range(4)]
    vector = [sum(row[i] * v for row, (_, v) in zip(rows, picked)) for i in range(4)]
    for column in range(4):
        pivot = max(range(column, 4), key=lambda r: abs(matrix[r][column]))
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        vector[column], vector[pivot] = vector[pivot], vector[column]
        for r in range(4):
            if r != column:
                factor = matrix[r][column] / matrix[column][column]
                matrix[r] = [a - factor * b for a, b in zip(matrix[r], matrix[column])]
                vector[r] -= factor * vector[column]
    solution = [vector[k] / matrix[k][k] for k in range(4)]
    return math.hypot(solution[2], solution[3]), solution[0]


def fill_deck(text, tokens, values):
    # Replace each @token@ and set each .param or control let value, refusing any left unfilled
    for name, replacement in tokens.items():
        marker = f"@{name}@"
        if marker not in text:
            raise MeasureError(f"the deck has no {marker}")
        text = text.replace(marker, str(replacement))
    left = re.findall(r"@[a-z_]+@", text)
    if left:
        raise MeasureError(f"the deck leaves {', '.join(sorted(set(left)))} unfilled")

    # Rewrite each value where the deck sets it, once
    lines = text.splitlines()
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\b.*?\b|let\s+){re.escape(name)}(\s*=\s*)\S+", re.IGNORECASE)
        found = [k for k, line in enumerate(lines) if pattern.search(line)]
        if len(found) != 1:
            raise MeasureError(f"the deck sets {name} {len(found)} times, not once")
        k = found[0]
        lines[k] = pattern.sub(lambda match: f"{match.group(1)}{name}{match.group(2)}{value}", lines[k])
    return "\n".join(lines) + "\n"


def swap_and_capacitance(gm_swap_pct, cap, cap_device, swap_limit_pct, cap_limit_pct):
    # Refuse a held gm whose swap states disagree, or a capacitance far from the device's own
    if cap_device <= 0 or cap <= 0:
        raise MeasureError(f"capacitance {cap:.4g} F and device {cap_device:.4g} F must be positive")
    if abs(gm_swap_pct) > swap_limit_pct:
        raise MeasureError(f"the two swap states differ by {gm_swap_pct:.3g}%, "
                           f"more than {swap_limit_pct:.3g}%")
    off_pct = 100 * (cap / cap_device - 1)
    if abs(off_pct) > cap_limit_pct:
        raise MeasureError(f"the held capacitance is {off_pct:+.3g}% from the device's, "
                           f"beyond {cap_limit_pct:.3g}%")
    return off_pct


def read_blocks(path, names):
    # Read a table that wrdata appended block by block, each under its own header
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    blocks = []
    for number, fields in enumerate(lines, start=1):
        if fields[0].lower() == "frequency":
            if [field.lower() for field in fields[1:]] != [name.lower() for name in names]:
                raise MeasureError(f"{path} line {number} does not list {', '.join(names)}")
            blocks.append({"frequency": [], **{name: [] for name in names}})
            continue
        if not blocks or len(fields) != len(names) + 1:
            raise MeasureError(f"{path} line {number} does not fit its header")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric")
        blocks[-1]["frequency"].append(values[0])
        for name, value in zip(names, values[1:]):
            blocks[-1][name].append(value)
    if not blocks:
        raise MeasureError(f"{path} holds no block")
    return blocks


def unity_gain(frequency, gain_db):
    # Frequency of the first fall through 0 dB, interpolated in log frequency, or None
    for k in range(1, len(frequency)):
        if gain_db[k - 1] > 0 >= gain_db[k]:
            share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
            low, high = math.log(frequency[k - 1]), math.log(frequency[k])
            return math.exp(low + share * (high - low))
    return None


def common_mode_range(levels, worst_pairs, low, high, centre):
    # Widest run of levels around the centre where every channel's figure lies in low to high
    if len(levels) != len(worst_pairs) or not levels:
        raise MeasureError(f"{len(levels)} levels for {len(worst_pairs)} results")
    inside = [pair is not None and low <= pair[0] and pair[1] <= high for pair in worst_pairs]
    nearest = min(range(len(levels)), key=lambda k: abs(levels[k] - centre))
    if not inside[nearest]:
        return None
    first = last = nearest
    while first > 0 and inside[first - 1]:
        first -= 1
    while last < len(levels) - 1 and inside[last + 1]:
        last += 1
    return levels[first], levels[last]


def read_before(time, signal, reference, spans, events, advance):
    # Read signal less reference an advance before the first event after each span's end
    results = []
    for start, end in spans:
        later = [instant for instant in events if instant > end]
        if not later:
            raise MeasureError(f"no event follows the span ending at {end:.4g} s")
        if later[0] - advance < end:
            raise MeasureError(f"the event at {later[0]:.4g} s comes within the advance of the span's end")
        read = later[0] - advance
        results.append(value_at(time, signal, read) - value_at(time, reference, read))
    return results
