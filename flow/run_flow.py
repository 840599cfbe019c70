# ARKOSE-BIAS SAR through the OpenROAD flow

import json
import os
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
CONFIG = os.path.join(ROOT, "flow", "config.mk")
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish"]
CORNERS = ["slow", "fast"]
CHECKS = ["max", "min"]
ROUTE_COUNTS = ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"]

# Read back the final design at each corner, with the extracted parasitics and the
# constraints as the flow wrote them, derate included
SLACK_TCL = """define_corners {corners}
read_liberty -corner slow {slow_lib}
read_liberty -corner fast {fast_lib}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]
set_cmd_units -time ns
foreach corner {{{corners}}} {{
  foreach check {{{checks}}} {{
    puts "== $corner $check"
    report_checks -path_delay $check -corner $corner -format slack_only -digits 4
  }}
}}
"""


class FlowError(Exception):
    pass


def read_route_violations(path):
    """Sum the router's DRC errors and antenna nets from the route stage's metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read the route metrics {path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"the route metrics {path} hold no table")

    total = 0
    for key in ROUTE_COUNTS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"the route metrics {path} give no count for {key}")
        total += value
    return total


def worst_slacks(text):
    """Return the worst slack in ns at each corner, over setup and hold of every path group."""
    sections = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "==":
            current = (words[1], words[2])
            if current in sections:
                raise FlowError(f"slack section {current} appears twice")
            sections[current] = []
        elif current and len(words) == 2 and words[0] != "Group":
            try:
                sections[current].append(float(words[1]))
            except ValueError:
                raise FlowError(f"garbled slack line: {line.strip()}")

    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            slacks = sections.get((corner, check))
            if not slacks:
                raise FlowError(f"no {check} slack reported at the {corner} corner")
            worst[corner] = min(slacks + [worst.get(corner, float("inf"))])
    return worst


# Run one make target of the flow, logging its output
def run_make(target, environment, log):
    command = ["make", "-C", environment["FLOW_HOME"], f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={WORK}", "NUM_CORES=1", target]
    log.write(f"$ {' '.join(command)}\n")
    log.flush()
    result = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {target} exited with {result.returncode}, see {log.name}")


def main():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")

    # Start from an empty work folder and an empty home
    shutil.rmtree(WORK, ignore_errors=True)
    home = os.path.join(WORK, "home")
    os.makedirs(home)
    environment = dict(os.environ, HOME=home, TMPDIR="/tmp")

    # Run the stages
    with open(os.path.join(WORK, "flow.log"), "w") as log:
        for stage in STAGES:
            print(f"flow: {stage}", flush=True)
            run_make(stage, environment, log)

    # Report the slack of the final design at both corners
    print("flow: reading the slack at both corners", flush=True)
    results = os.path.join(WORK, "results", "sky130hd", "ab_sar", "base")
    lib_dir = os.path.join(environment["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
    script = os.path.join(WORK, "slack.tcl")
    with open(script, "w") as handle:
        handle.write(SLACK_TCL.format(
            corners=" ".join(CORNERS), checks=" ".join(CHECKS), results=results,
            slow_lib=os.path.join(lib_dir, "sky130_fd_sc_hd__ss_n40C_1v60.lib"),
            fast_lib=os.path.join(lib_dir, "sky130_fd_sc_hd__ff_n40C_1v95.lib")))
    result = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", script],
                            env=environment, capture_output=True, text=True)
    with open(os.path.join(WORK, "slack.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"openroad exited with {result.returncode}, see {handle.name}")
    slacks = worst_slacks(result.stdout)

    # Count the violations left after routing
    violations = read_route_violations(
        os.path.join(WORK, "logs", "sky130hd", "ab_sar", "base", "5_2_route.json"))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {usage.ru_utime + usage.ru_stime:.0f} CPU-seconds")
    print(f"route_violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAIL, {error}", file=sys.stderr)
        sys.exit(1)
