# ARKOSE-BIAS model bench measurements

import math

from measure import MeasureError, crossings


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


def predicted_code(codes_gm, target):
    # Largest code whose gm lies below target, as a sign-only search ends
    below = [code for code, gm in enumerate(codes_gm) if gm < target]
    return max(below) if below else 0


def code_error(first, second):
    # Distance between two codes, in LSB
    for code in (first, second):
        if not isinstance(code, int) or not 0 <= code <= 63:
            raise MeasureError(f"code {code} is not a 6-bit code")
    return abs(first - second)
