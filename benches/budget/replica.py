# ARKOSE-BIAS replica's window charge against its held gm

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError
from window import TAILS_UA, at_zero, prepare, run, signed_charge, signed_steps, spans_of, window_results

PERIOD = 100e-9


def replica_pct(wave, level, gm):
    # Compare the replica's charge over each kept window with gm x T x the held steps
    # Count a shortfall as positive, since the loop then trims gm high to make it up.
    figures = []
    for span in spans_of(wave, level):
        delivered = -signed_charge(wave, level, "i(vreplica)", span)
        expected = gm * PERIOD * signed_steps(wave, level, span)
        if delivered / expected <= 0:
            raise MeasureError(f"the replica's charge has the packets' sign in the window from {span[0] * 1e6:.3f} us")
        figures.append(100 * (expected / delivered - 1))
    return figures


def main():
    text, folder, vdd = prepare()

    # Read the term in both runs and interpolate each kept window to where it reads zero
    runs = [run(text, folder, tail, "replica_charge") for tail in TAILS_UA]
    terms = [replica_pct(wave, vdd / 2, figures["gm_s"]) for figures, wave in runs]
    results = [window_results(wave, vdd / 2) for figures, wave in runs]
    balanced = []
    for k in range(len(terms[0])):
        print(f"replica_charge: window {k + 1} reads {terms[0][k]:+.3f}% at {results[0][k] * 1e3:+.2f} mV "
              f"and {terms[1][k]:+.3f}% at {results[1][k] * 1e3:+.2f} mV", flush=True)
        balanced.append(at_zero([terms[0][k], terms[1][k]], [results[0][k], results[1][k]]))
    print(f"replica_charge_pct = {sum(balanced) / len(balanced):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"replica_charge: failed: {error}")
        sys.exit(1)
