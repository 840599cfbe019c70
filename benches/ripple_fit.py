# ARKOSE-BIAS ripple fit

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, fit_tone, read_wrdata

RIPPLE_HZ = 100e3
RIPPLE_V = 0.01
FIT_START = 10e-6
FIT_STOP = 30e-6
STILL_LIMIT_PCT_PER_V = 0.05
METERS = [f"i(v.xloads.vm{k})" for k in range(8)]


def response(path):
    # Fit the ripple tone of every output, in percent of its mean per volt of supply ripple
    wave = read_wrdata(path, METERS)
    figures = []
    for name in METERS:
        amplitude, mean = fit_tone(wave["time"], wave[name], RIPPLE_HZ, FIT_START, FIT_STOP)
        if mean == 0:
            raise MeasureError(f"{name} carries no current in {path}")
        figures.append(100 * amplitude / abs(mean) / RIPPLE_V)
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print("ripple: fitting the 100 kHz tone over two whole periods", flush=True)
    ripple = response(os.path.join(folder, "ripple.txt"))
    still = response(os.path.join(folder, "still.txt"))
    for value in ripple:
        print(f"iout_ripple_pct_per_v = {value:.6g}")
    for value in still:
        print(f"iout_still_pct_per_v = {value:.6g}")

    # Refuse a record that reads ripple where there is none
    if max(still) >= STILL_LIMIT_PCT_PER_V:
        raise MeasureError(f"the record with no ripple reads {max(still):.3g} %/V")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"ripple: failed: {error}", file=sys.stderr)
        sys.exit(1)
