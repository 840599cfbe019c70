# ARKOSE-BIAS window balance of the calibration core

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError
from window import TAILS_UA, at_zero, prepare, run, window_results


def main():
    text, folder, vdd = prepare()

    # Bracket the balance with two tails and interpolate each kept window to zero
    runs = [run(text, folder, tail, "window_balance") for tail in TAILS_UA]
    errors = [figures["gm_error_pct"] for figures, wave in runs]
    results = [window_results(wave, vdd / 2) for figures, wave in runs]
    balances = []
    for k in range(len(results[0])):
        pair = [results[0][k], results[1][k]]
        print(f"window_balance: window {k + 1} reads {pair[0] * 1e3:+.2f} mV at {errors[0]:+.3f}% "
              f"and {pair[1] * 1e3:+.2f} mV at {errors[1]:+.3f}%", flush=True)
        balances.append(at_zero(errors, pair))
    print(f"window_balance_pct = {sum(balances) / len(balances):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"window_balance: failed: {error}")
        sys.exit(1)
