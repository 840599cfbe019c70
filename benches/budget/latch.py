# ARKOSE-BIAS latch input charge on the virtual ground

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError
from window import TAILS_UA, at_zero, prepare, run, signed_charge, signed_steps, spans_of, window_results


def latch_pct(wave, level, capacitance):
    # Refer the charge the latch's vg input draws over each kept window to the packets' ideal charge
    return [100 * signed_charge(wave, level, "i(vlatch)", span) / (capacitance * signed_steps(wave, level, span))
            for span in spans_of(wave, level)]


def main():
    text, folder, vdd = prepare()

    # Read the term in both runs and interpolate each kept window to where it reads zero
    # Interpolate, because the preamplifier's gate charge follows vout - vg along the window.
    runs = [run(text, folder, tail, "latch_charge") for tail in TAILS_UA]
    terms = [latch_pct(wave, vdd / 2, figures["cap_f"]) for figures, wave in runs]
    results = [window_results(wave, vdd / 2) for figures, wave in runs]
    balanced = []
    for k in range(len(terms[0])):
        print(f"latch_charge: window {k + 1} reads {terms[0][k]:+.3f}% at {results[0][k] * 1e3:+.2f} mV "
              f"and {terms[1][k]:+.3f}% at {results[1][k] * 1e3:+.2f} mV", flush=True)
        balanced.append(at_zero([terms[0][k], terms[1][k]], [results[0][k], results[1][k]]))
    print(f"latch_charge_pct = {sum(balanced) / len(balanced):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"latch_charge: failed: {error}")
        sys.exit(1)
