# ARKOSE-BIAS virtual-ground charge at the chop reversals

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.dirname(HERE))
from measure import MeasureError, crossings, value_at
from window import TAILS_UA, at_zero, prepare, run, signed_steps, spans_of, window_results

FLIPS = 2

# Read vg - vref 2.5 ns before each flip, in the gap before phase 1s, where the last packet
# has settled and the replica's current has not yet reversed. Read the end 1 ns before the strobe.
FLIP_LEAD = 2.5e-9
STROBE_LEAD = 1e-9


def reversal_pct(wave, level, load, capacitance):
    # Refer the load's charge over each kept window to the packets' ideal charge, in percent
    time = wave["time"]
    strobes = crossings(time, wave["v(strobe)"], level, rising=True)
    turns = sorted(crossings(time, wave["v(flip)"], level, rising=True)
                   + crossings(time, wave["v(flip)"], level, rising=False))
    figures = []
    for start, end in spans_of(wave, level):
        # Find the window's flips and its strobe
        inside = [turn for turn in turns if start < turn < end]
        if len(inside) != FLIPS:
            raise MeasureError(f"{len(inside)} flips in the window from {start * 1e6:.3f} us")
        later = [strobe for strobe in strobes if strobe > end]
        if not later:
            raise MeasureError(f"no strobe after the window ending at {end * 1e6:.3f} us")

        # Add each segment's change of vg - vref, signed by Cint's orientation
        # Start straight, which is the orientation of the first segment.
        if value_at(time, wave["v(flip)"], start) > level:
            raise MeasureError(f"Cint starts crossed in the window from {start * 1e6:.3f} us")
        instants = [start] + [turn - FLIP_LEAD for turn in inside] + [later[0] - STROBE_LEAD]
        across = [value_at(time, wave["v(vg)"], t) - value_at(time, wave["v(vref)"], t) for t in instants]
        signed = sum((-1) ** k * (across[k + 1] - across[k]) for k in range(len(across) - 1))
        charge = -load * signed

        # Refer it to the packets' ideal charge over the same window
        steps = signed_steps(wave, level, (start, end))
        figures.append(100 * charge / (capacitance * steps))
    return figures


def main():
    text, folder, vdd = prepare()

    # Read the term in both runs and interpolate each kept window to where it reads zero
    runs = [run(text, folder, tail, "cvg_reversal") for tail in TAILS_UA]
    terms = [reversal_pct(wave, vdd / 2, figures["load_f"], figures["cap_f"]) for figures, wave in runs]
    results = [window_results(wave, vdd / 2) for figures, wave in runs]
    balanced = []
    for k in range(len(terms[0])):
        print(f"cvg_reversal: window {k + 1} reads {terms[0][k]:+.3f}% at {results[0][k] * 1e3:+.2f} mV "
              f"and {terms[1][k]:+.3f}% at {results[1][k] * 1e3:+.2f} mV", flush=True)
        balanced.append(at_zero([terms[0][k], terms[1][k]], [results[0][k], results[1][k]]))
    print(f"cvg_reversal_pct = {sum(balanced) / len(balanced):.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cvg_reversal: failed: {error}")
        sys.exit(1)
