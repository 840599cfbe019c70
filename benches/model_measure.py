# ARKOSE-BIAS model bench measurements

import math

from measure import MeasureError, crossings, value_at, windows


def read_points(text, tag, width):
    # Pick "tag value value ..." lines out of a simulator log
    points = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        if len(fields) != width + 1:
            raise MeasureError(f"'{line.strip()}' holds {len(fields) - 1} values, not {width}")
        try:
            values = [float(field) for field in fields[1:]]
        except ValueError:
            raise MeasureError(f"cannot read '{line.strip()}'")
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise MeasureError(f"'{line.strip()}' holds nan or inf")
        points.append(values)
    if not points:
        raise MeasureError(f"the log holds no {tag} line")
    return points


def switch_point(scale, values, reference, rising):
    # First place where values crosses half of reference, in one direction
    ratio = [value / level for value, level in zip(values, reference)]
    found = crossings(scale, ratio, 0.5, rising=rising)
    if not found:
        raise MeasureError("the node never switches")
    return found[0]


def interpolate(x, xs, ys):
    # Interpolate linearly inside a rising table, refusing points outside it
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("the table needs at least two points of equal length")
    if any(later <= earlier for earlier, later in zip(xs, xs[1:])):
        raise MeasureError("the table's abscissa does not rise")
    if not xs[0] <= x <= xs[-1]:
        raise MeasureError(f"{x:.4g} lies outside {xs[0]:.4g} to {xs[-1]:.4g}")
    for k in range(1, len(xs)):
        if x <= xs[k]:
            return ys[k - 1] + (x - xs[k - 1]) * (ys[k] - ys[k - 1]) / (xs[k] - xs[k - 1])
    return ys[-1]


def linearity(currents):
    # Endpoint LSB, DNL and INL of a DAC, in LSB, with the worst of each by magnitude
    if len(currents) < 3:
        raise MeasureError("linearity needs at least three codes")
    lsb = (currents[-1] - currents[0]) / (len(currents) - 1)
    if lsb <= 0:
        raise MeasureError("the DAC's last code carries no more current than its first")
    dnl = [(later - earlier) / lsb - 1 for earlier, later in zip(currents, currents[1:])]
    inl = [(current - currents[0]) / lsb - code for code, current in enumerate(currents)]
    return {"lsb": lsb, "dnl": dnl, "inl": inl,
            "dnl_worst": max(dnl, key=abs), "inl_worst": max(inl, key=abs)}


def balance(first, second):
    # Balance gm and window gain from two windows, each a (gm, window voltage) pair
    (gm_first, window_first), (gm_second, window_second) = first, second
    if gm_first == gm_second:
        raise MeasureError("the two windows ran at the same gm")
    gain = (window_second - window_first) / (gm_second - gm_first)
    if gain <= 0:
        raise MeasureError(f"the window falls with gm ({gain:.4g} V/S), so its sign is not the latch's")
    return gm_first - window_first / gain, gain


def bracketed_balance(first, second):
    # Balance of two windows, refused where it lies outside the gm that the two windows bracket
    balanced, gain = balance(first, second)
    low, high = sorted((first[0], second[0]))
    if not low <= balanced <= high:
        raise MeasureError(f"the balance {balanced * 1e6:.4g} uS lies outside the bracket "
                           f"{low * 1e6:.4g} to {high * 1e6:.4g} uS")
    return balanced, gain


def fill_deck(text, header, netlist, values):
    # Include the corner after the deck's title, and replace each named parameter's default
    lines = text.splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError("the deck has no title line")
    for name, value in values.items():
        found = [k for k, line in enumerate(lines) if line.split()[:3] == [".param", name, "="]]
        if len(found) != 1:
            raise MeasureError(f"the deck '{lines[0]}' has {len(found)} defaults for {name}, not one")
        lines[found[0]] = f".param {name} = {value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def code_error(first, second):
    # Distance between two codes, in LSB
    for code in (first, second):
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise MeasureError(f"code {code} is not a 6-bit code")
    return abs(first - second)


def read_windows(time, wave, level, after):
    # Read each integration window after a time: its span, vout - vg at the next strobe and its swing
    # Read at the strobe, where the latch decides, since vout still moves for a few ns after the dump.
    for name in ("vout", "vg", "vref", "rst", "dump", "strobe"):
        if name not in wave or len(wave[name]) != len(time):
            raise MeasureError(f"the window record lacks {name}")
    starts = crossings(time, wave["rst"], level, rising=False)
    ends = crossings(time, wave["dump"], level, rising=True)
    strobes = crossings(time, wave["strobe"], level, rising=True)
    results = []
    for start, end in windows([instant for instant in starts if instant > after], ends):
        later = [instant for instant in strobes if instant > end]
        if not later:
            break
        inside = [k for k, instant in enumerate(time) if start <= instant <= end]
        if not inside:
            raise MeasureError(f"the window from {start:.4g} s holds no point")
        reading = value_at(time, wave["vout"], later[0]) - value_at(time, wave["vg"], later[0])
        swing = max(abs(wave["vout"][k] - wave["vref"][k]) for k in inside)
        results.append({"start": start, "end": end, "value": reading, "swing": swing,
                        "low": min(wave["vout"][k] for k in inside), "high": max(wave["vout"][k] for k in inside)})
    return results


def check_window(result, vdd, swing_limit, rail_margin):
    # Refuse a window that reached a rail or left the integrator's linear swing
    where = f"the window from {result['start'] * 1e6:.3f} us"
    if result["low"] < rail_margin or result["high"] > vdd - rail_margin:
        raise MeasureError(f"{where} reaches a rail, vout from {result['low']:.3f} to {result['high']:.3f} V")
    if result["swing"] > swing_limit:
        raise MeasureError(f"{where} swings {result['swing'] * 1e3:.0f} mV from vref, beyond the "
                           f"integrator's linear {swing_limit * 1e3:.0f} mV")


def settling_errors(values, settled_count, settled_limit):
    # Each window's distance from the mean of the last ones, refusing a record that has not settled
    if settled_count < 2 or len(values) <= settled_count:
        raise MeasureError(f"{len(values)} windows cannot show settling against the last {settled_count}")
    last = values[-settled_count:]
    if max(last) - min(last) > settled_limit:
        raise MeasureError(f"the last {settled_count} windows still differ by {(max(last) - min(last)) * 1e3:.2f} mV")
    settled = sum(last) / settled_count
    return [value - settled for value in values[:-settled_count]], settled


def blend_tables(tables, temperature):
    # Interpolate each table linearly in temperature between the two characterisations around it
    temperatures = sorted(tables)
    if len(temperatures) < 2:
        raise MeasureError("blending needs tables at two temperatures or more")
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise MeasureError(f"{temperature:.4g} C lies outside the characterised {temperatures[0]:.4g} "
                           f"to {temperatures[-1]:.4g} C")
    upper = next(k for k in range(1, len(temperatures)) if temperature <= temperatures[k])
    colder, hotter = tables[temperatures[upper - 1]], tables[temperatures[upper]]
    weight = (temperature - temperatures[upper - 1]) / (temperatures[upper] - temperatures[upper - 1])
    blended = {}
    for name, value in colder.items():
        if name not in hotter:
            raise MeasureError(f"the table {name} is missing at {temperatures[upper]:.4g} C")
        other = hotter[name]
        if isinstance(value, list):
            if not isinstance(other, list) or len(other) != len(value):
                raise MeasureError(f"the table {name} changes its length between temperatures")
            blended[name] = [a + weight * (b - a) for a, b in zip(value, other)]
        else:
            blended[name] = value + weight * (other - value)
    return blended


def balance_codes(tables, temperatures):
    # The code, in LSB with its fraction, at which the replica's gm meets the balance
    codes = []
    for temperature in temperatures:
        table = blend_tables(tables, temperature)
        tail = interpolate(table["balance_gm"], table["gm_points"], table["tail_points"])
        codes.append(interpolate(tail, table["code_current"], list(range(len(table["code_current"])))))
    return codes


def tracking_errors(tables, temperatures, codes):
    # Balance less the channels' position, the code with its half unit, in LSB
    if len(temperatures) != len(codes):
        raise MeasureError("the temperatures and codes differ in length")
    errors = []
    for temperature, code, balance_code in zip(temperatures, codes, balance_codes(tables, temperatures)):
        table = blend_tables(tables, temperature)
        position = interpolate(table["rounded_current"][code], table["code_current"],
                               list(range(len(table["code_current"]))))
        errors.append(balance_code - position)
    return errors


def gm_errors(tables, temperatures, codes):
    # gm of the channels' tail, the code with its half unit, against f x C, in percent
    if len(temperatures) != len(codes):
        raise MeasureError("the temperatures and codes differ in length")
    errors = []
    for temperature, code in zip(temperatures, codes):
        table = blend_tables(tables, temperature)
        gm = interpolate(table["rounded_current"][code], table["tail_points"], table["gm_points"])
        errors.append(100 * (gm / table["fc"] - 1))
    return errors


def code_changes(codes):
    # Number of code changes and the largest single change
    if not codes:
        raise MeasureError("no code to count changes in")
    steps = [abs(later - earlier) for earlier, later in zip(codes, codes[1:])]
    return sum(1 for step in steps if step), max(steps, default=0)


def worst(values):
    # The value of largest magnitude, with its sign
    if not values:
        raise MeasureError("no value to pick the worst of")
    return max(values, key=abs)


def track_samples(points):
    # Read the ramp's samples, each time, temperature, code, lock and cal_en, refusing a lost lock
    samples = []
    for time, temperature, code, lock, cal_en in points:
        if code != int(code) or not 0 <= code <= 63:
            raise MeasureError(f"the sample at {time:.3f} us holds code {code}, not a 6-bit code")
        if lock != 1:
            raise MeasureError(f"lock is low at {time:.3f} us, during the ramp")
        if samples and time <= samples[-1]["time"]:
            raise MeasureError(f"the sample at {time:.3f} us does not follow {samples[-1]['time']:.3f} us")
        samples.append({"time": time, "temperature": temperature, "code": int(code), "cal_en": int(cal_en)})
    if not samples:
        raise MeasureError("the ramp gave no sample")
    return samples
