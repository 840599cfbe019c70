# ARKOSE-BIAS clock generator over the corners

import itertools
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, read_figures as read_all_figures

PROCESSES = ["ss", "tt", "ff"]
PASSIVES = ["low", "nominal", "high"]
SUPPLIES = ["1.6", "2.0"]
TEMPERATURES = ["-20", "85"]
WORKERS = int(os.environ.get("CLOCKGEN_WORKERS", "2"))

FIGURES = ["phi1_ns", "phi1s_ns", "phi2_ns", "gap_phi2_phi1_ns", "gap_phi1_phi1s_ns",
           "gap_phi1s_phi2_ns", "retime_after_phi1_ns", "retime_before_phi1s_ns",
           "flip_after_phi1s_ns", "strobe_after_dump_ns", "stray_phase_v", "clockgen_ok"]

COLUMNS = [("phi1", "phi1_ns"), ("phi1s", "phi1s_ns"), ("phi2", "phi2_ns"),
           ("gap a", "gap_phi2_phi1_ns"), ("gap b", "gap_phi1_phi1s_ns"), ("gap c", "gap_phi1s_phi2_ns"),
           ("rst after phi1", "retime_after_phi1_ns"), ("rst before phi1s", "retime_before_phi1s_ns"),
           ("flip after phi1s", "flip_after_phi1s_ns"), ("strobe after dump", "strobe_after_dump_ns")]


class CornerError(Exception):
    pass


def header(pdk, process, passives, vdd, temp):
    # Write the kit's model files for one combination
    files = {"low": "low", "nominal": "nom", "high": "high"}[passives]
    rescap = {"low": "low", "nominal": "typical", "high": "high"}[passives]
    models = f"{pdk}/sky130A/libs.tech/combined"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in [f"parameters_fet_{process}", f"parameters_res_{files}", f"parameters_cap_{files}",
                 "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors",
                 "models_capacitors"]:
        lines.append(f".include {models}/continuous/{name}.spice")
    lines.append(f".include {models}/corners/{process}.spice")
    lines.append(f".include {models}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {models}/rescap/res_{rescap}__cap_{rescap}.spice")
    lines.append(f".include {models}/rescap/res_{rescap}__cap_{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    lines.append(f".include {pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    return "\n".join(lines) + "\n"


def read_figures(text, names):
    # Keep the last value printed under each name
    try:
        return {name: values[-1] for name, values in read_all_figures(text, names).items()}
    except MeasureError as error:
        raise CornerError(str(error))


def simulate(root, deck, work, combination):
    # Run one deck at one combination in its own folder and return the log
    process, passives, vdd, temp = combination
    os.makedirs(work, exist_ok=True)
    with open(os.path.join(root, deck)) as handle:
        bench = handle.read().split("\n", 1)[1]
    bench = bench.replace(".include cells/", f".include {root}/cells/")
    with open(os.path.join(work, "run.sp"), "w") as handle:
        handle.write(f"* {process} {passives} {vdd} V {temp} C\n"
                     + header(os.environ["PDK_ROOT"], process, passives, vdd, temp) + bench)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    with open(os.path.join(work, "run.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return result


def run_one(root, folder, combination):
    # Run the clock generator at one combination and return its figures or its failure
    process, passives, vdd, temp = combination
    name = f"{process}_{passives}_{vdd}v_{temp}c"
    result = simulate(root, "benches/clockgen.spice", os.path.join(folder, name), combination)
    try:
        if result.returncode != 0:
            raise CornerError(f"ngspice ended with {result.returncode}")
        figures = read_figures(result.stdout, FIGURES)
        status = "pass" if figures["clockgen_ok"] == 1 else "FAIL"
    except CornerError as error:
        figures, status = None, f"FAIL ({error})"
    print(f"clockgen: {name} {status}", flush=True)
    return combination, figures, status


def table(results):
    # Lay the results out one combination a row
    head = ["process", "passives", "vdda", "temp"] + [label for label, _ in COLUMNS] + ["result"]
    rows = [head, ["---"] * len(head)]
    for (process, passives, vdd, temp), figures, status in results:
        values = [f"{figures[key]:.2f}" if figures else "" for _, key in COLUMNS]
        rows.append([process, passives, f"{vdd} V", f"{temp} C"] + values + [status])
    return "\n".join("| " + " | ".join(row) + " |" for row in rows) + "\n"


def one(root, deck, combination):
    # Run one deck at one combination and print its figures
    name = os.path.splitext(os.path.basename(deck))[0]
    work = os.path.join(root, "build", "corner_runs", name + "_" + "_".join(combination))
    print(f"{name}: {' '.join(combination)} in {work}", flush=True)
    result = simulate(root, deck, work, combination)
    for line in result.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().endswith(("_ns", "_v", "_mv", "_fc", "_ok", "errors", "above")):
            print(line.strip())
    return result.returncode


def main():
    root = os.getcwd()
    if len(sys.argv) == 6:
        return one(root, sys.argv[1], tuple(sys.argv[2:]))
    folder = os.path.join(root, "build", "clockgen_corners")
    record = sys.argv[1] if len(sys.argv) > 1 else os.path.join(root, "benches", "records", "clockgen_corners.md")
    combinations = list(itertools.product(PROCESSES, PASSIVES, SUPPLIES, TEMPERATURES))
    print(f"clockgen: {len(combinations)} combinations, {WORKERS} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        results = list(pool.map(lambda combination: run_one(root, folder, combination), combinations))
    failures = sum(1 for _, _, status in results if status != "pass")
    os.makedirs(os.path.dirname(record), exist_ok=True)
    with open(record, "w") as handle:
        handle.write("# Clock generator over the corners\n\n")
        handle.write("Generated by `make clockgen-corners` (benches/clockgen_corners.py running "
                     "benches/clockgen.spice). Do not edit by hand.\n\n")
        handle.write("Times are in ns and are the worst of five periods. The gaps are taken between one "
                     "phase falling below 10% of vdda and the next rising above it: a is phi2 to phi1, "
                     "b is phi1 to phi1s and c is phi1s to phi2. The retimed edges are taken at half "
                     "of vdda, rst and dump against phi1 falling and phi1s rising, flip and swap "
                     "against phi1s rising, strobe against dump.\n\n")
        handle.write(table(results))
        handle.write(f"\n{len(results) - failures} of {len(results)} combinations pass.\n")
    print(f"clockgen: {len(results) - failures} of {len(results)} pass, recorded in {record}", flush=True)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
