"""abelia_cal through the stock OpenROAD flow on sky130hd, then each corner timed on its own."""

import argparse
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from reports import (ReportError, cell_figures, route_violations, total_power_mw,  # noqa: E402
                     worst_slacks)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "flow", "config.mk")
SDC = os.path.join(ROOT, "flow", "abelia_cal.sdc")
STA = os.path.join(ROOT, "flow", "sta.tcl")
TOOLS = ("make", "yosys", "openroad", "klayout")


class FlowError(Exception):
    """A step that failed or could not start."""


def log(message):
    print(message, file=sys.stderr, flush=True)


def run(command, log_path, env):
    with open(log_path, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited {result.returncode}; see {log_path}")


def make_command(env, work, *targets):
    return ["make", "-f", os.path.join(env["FLOW_HOME"], "Makefile"), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", *targets]


def flow_variables(env, work, names):
    """Values of the flow's own variables, as its Makefile sets them from flow/config.mk."""
    command = make_command(env, work, *(f"print-{name}" for name in names))
    result = subprocess.run(["make", "-s", *command[1:]], cwd=ROOT, env=env, capture_output=True,
                            text=True, stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        raise FlowError(f"the flow's Makefile did not read flow/config.mk:\n{result.stderr}")
    values = {}
    for line in result.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise FlowError(f"the flow's Makefile gives no {name}")
    return values


def one_file(value, name):
    files = value.split()
    if len(files) != 1 or not os.path.isfile(files[0]):
        raise FlowError(f"{name} should be one Liberty file, not {value!r}")
    return files[0]


def read(path):
    if not os.path.isfile(path):
        raise ReportError(f"no report {path}")
    with open(path) as handle:
        return handle.read()


def sta(env, results, lib, mode, log_path):
    corner_env = dict(env, ABELIA_LIB=lib, ABELIA_ODB=os.path.join(results, "6_final.odb"),
                      ABELIA_SPEF=os.path.join(results, "6_final.spef"), ABELIA_SDC=SDC,
                      ABELIA_MODE=mode)
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", STA], log_path, corner_env)
    return read(log_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--out", default=os.path.join(ROOT, "build", "flow"),
                        help="run folder, emptied first (default build/flow)")
    args = parser.parse_args(argv)
    work = os.path.abspath(args.out)
    start = time.monotonic()

    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"missing tools: {' '.join(missing)}")
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    if not os.path.isfile(os.path.join(env["FLOW_HOME"], "Makefile")):
        raise FlowError(f"no OpenROAD flow in FLOW_HOME={env['FLOW_HOME']}")
    if not os.path.isdir(os.path.join(env.get("PDK_ROOT", ""), "sky130A")):
        raise FlowError("PDK_ROOT does not hold sky130A")
    # Yosys's ABC can hang with a long TMPDIR
    env["TMPDIR"] = "/tmp"

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    names = ("SLOW_LIB_FILES", "FAST_LIB_FILES", "LIB_FILES", "RESULTS_DIR", "LOG_DIR")
    variables = flow_variables(env, work, names)
    corners = {"slow": one_file(variables["SLOW_LIB_FILES"], "SLOW_LIB_FILES"),
               "fast": one_file(variables["FAST_LIB_FILES"], "FAST_LIB_FILES")}
    typical = one_file(variables["LIB_FILES"], "LIB_FILES")
    results, logs = variables["RESULTS_DIR"], variables["LOG_DIR"]

    log(f"flow: make, log in {work}/make.log")
    run(make_command(env, work), os.path.join(work, "make.log"), env)
    log(f"flow: make took {time.monotonic() - start:.0f} s")

    figures = {"route_violations": route_violations(read(os.path.join(logs, "5_2_route.json")))}
    for corner, lib in corners.items():
        log(f"flow: timing at {corner}, {os.path.basename(lib)}")
        text = sta(env, results, lib, "timing", os.path.join(work, f"sta_{corner}.log"))
        setup, hold = worst_slacks(text)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
    cells = read(os.path.join(logs, "6_report.json"))
    figures["cell_count"], figures["area_um2"] = cell_figures(cells)
    log(f"flow: power at typical, {os.path.basename(typical)}")
    figures["power_mw"] = total_power_mw(sta(env, results, typical, "power",
                                             os.path.join(work, "power_typical.log")))
    log(f"flow: wall time {time.monotonic() - start:.0f} s")

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
