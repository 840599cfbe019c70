# ARKOSE-BIAS settling after cal_en

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, first_rise, read_wrdata
from model_measure import check_window, read_windows, settling_errors

PERIOD_US = 1.6
WINDOW_OFFSET_US = 0.3
LEAST_WINDOWS = 7
SETTLED_WINDOWS = 4
SETTLED_LIMIT_V = 0.03
SWING_LIMIT_V = 0.45
RAIL_MARGIN_V = 0.1
NAMES = {"cal_en": "v(xdut.cal_en)", "vout": "v(xdut.vout)", "vg": "v(xdut.vg)", "vref": "v(xdut.vref)",
         "rst": "v(xdut.rst)", "dump": "v(xdut.dump)", "strobe": "v(xdut.strobe)", "trim5": "v(trim5)"}


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0"))
    if vdd <= 0:
        raise MeasureError("SIGNOFF_VDD is missing")
    print(f"settling: reading the windows in {folder}", flush=True)
    table = read_wrdata(os.path.join(folder, "settling.txt"), list(NAMES.values()))
    time = table["time"]
    wave = {key: table[name] for key, name in NAMES.items()}

    # Read every window after cal_en rises
    enabled = first_rise(time, wave["cal_en"], vdd / 2)
    results = read_windows(time, wave, vdd / 2, enabled)
    if len(results) < LEAST_WINDOWS:
        raise MeasureError(f"{len(results)} windows after cal_en, fewer than {LEAST_WINDOWS}")

    # Refuse settled windows that clip, and mark the early ones that do
    for result in results[-SETTLED_WINDOWS:]:
        check_window(result, vdd, SWING_LIMIT_V, RAIL_MARGIN_V)
    for result in results:
        try:
            check_window(result, vdd, SWING_LIMIT_V, RAIL_MARGIN_V)
            result["clipped"] = 0
        except MeasureError:
            result["clipped"] = 1

    # Refuse a record whose code left the first trial
    if min(wave["trim5"][k] for k, instant in enumerate(time) if instant >= enabled) < vdd / 2:
        raise MeasureError("the code left its first trial during the record")

    # Compare each window with the mean of the last four, which scatter by a few mV from one period to the next
    errors, settled = settling_errors([result["value"] for result in results], SETTLED_WINDOWS, SETTLED_LIMIT_V)
    print(f"cal_en_us = {enabled * 1e6:.4f}")
    last = [result["value"] for result in results[-SETTLED_WINDOWS:]]
    print(f"settled_window_mv = {settled * 1e3:.3f}")
    print(f"settled_scatter_mv = {(max(last) - min(last)) * 1e3:.3f}")
    for result, error in zip(results, errors):
        periods = round((result["start"] - enabled) / (PERIOD_US * 1e-6) - WINDOW_OFFSET_US / PERIOD_US)
        print(f"settling: window {periods} periods after cal_en reads {result['value'] * 1e3:+.3f} mV, "
              f"{error * 1e3:+.3f} mV from settled, swings {result['swing'] * 1e3:.0f} mV"
              + (", clipped" if result["clipped"] else ""))
        print(f"window_{periods}_mv = {result['value'] * 1e3:.3f}")
        print(f"settling_{periods}_mv = {error * 1e3:.3f}")
        print(f"swing_{periods}_mv = {result['swing'] * 1e3:.1f}")
        print(f"clipped_{periods} = {result['clipped']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"settling: failed: {error}", file=sys.stderr)
        sys.exit(1)
