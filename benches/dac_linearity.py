# ARKOSE-BIAS trim DAC linearity

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_figures
from model_measure import linearity

CODES = 64


def transfer(text):
    # Pair each printed code with its output current, in code order
    figures = read_figures(text, ["transfer_code", "transfer_ua"])
    codes, currents = figures["transfer_code"], figures["transfer_ua"]
    if len(codes) != len(currents):
        raise MeasureError(f"{len(codes)} codes for {len(currents)} currents in the transfer")
    if codes != [float(code) for code in range(CODES)]:
        raise MeasureError(f"the transfer holds codes {codes[:3]}... rather than 0 to {CODES - 1} in order")
    return [current * 1e-6 for current in currents]


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    print(f"dac_linearity: reading the transfer in {path}", flush=True)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    result = linearity(transfer(text))

    # Name the worst step by the code it rises into
    worst_code = 1 + max(range(len(result["dnl"])), key=lambda k: abs(result["dnl"][k]))
    print(f"dnl_worst_lsb = {result['dnl_worst']:.5f}")
    print(f"dnl_worst_code = {worst_code}")
    print(f"inl_worst_lsb = {result['inl_worst']:.5f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasureError as error:
        print(f"dac_linearity: failed: {error}", file=sys.stderr)
        sys.exit(1)
