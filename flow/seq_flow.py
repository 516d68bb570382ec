#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
DESIGN = "rishold_seq"
PLATFORM = "sky130hd"
THREADS = 2

# corner name, Liberty view, RC rules
CORNERS = [
    ("slow", "sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    ("fast", "sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
]

NUMBER = re.compile(r"-?\d+(\.\d+)?([eE][-+]?\d+)?")


class FlowError(Exception):
    pass


# PARSERS

def number(text, what):
    if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
        raise FlowError(f"{what} is {text!r}, not a number")
    return float(text)


def slacks(log):
    holes = re.findall(r"(?m)^Warning: There (?:is|are) .*$", log)
    if holes:
        raise FlowError(f"the constraints leave paths out: {holes[0]}")
    found = {}
    for check, kind in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"(?m)^worst slack {kind} (.*)$", log)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines give the worst {check} slack, not one")
        found[check] = number(lines[0].strip(), f"the worst {check} slack")
    return found


def route_violations(metrics):
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise FlowError("the route metrics hold no detailedroute__route__drc_errors") from None
    if type(count) is not int or count < 0:
        raise FlowError(f"the route violation count is {count!r}")
    return count


def figures(corner_slacks, violations):
    if sorted(corner_slacks) != sorted(name for name, _, _ in CORNERS):
        raise FlowError(f"slacks for {sorted(corner_slacks)}, not for every corner")
    lines = []
    for check in ("setup", "hold"):
        for corner, found in corner_slacks.items():
            lines.append(f"{check}_slack_{corner}_ns = {found[check]:.4f}")
        worst = min(found[check] for found in corner_slacks.values())
        lines.append(f"{check}_slack_ns = {worst:.4f}")
    lines.append(f"route_violations = {violations}")
    return lines


# RUNS

def run(command, log, env, cwd):
    with open(log, "w") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if done.returncode:
        tail = Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"{command[0]} ended with {done.returncode}; see {log}\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def folder(variable, inside):
    value = os.environ.get(variable, "")
    if not value or not (Path(value) / inside).exists():
        raise FlowError(f"{variable} does not hold {inside}")
    return Path(value)


def main():
    flow_home = folder("FLOW_HOME", "Makefile")
    pdk_root = folder("PDK_ROOT", "sky130A")
    for tool in ("make", "openroad", "yosys"):
        if not shutil.which(tool):
            raise FlowError(f"{tool} is not on the path")

    # every run starts from an empty folder
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "seq_flow" if signoff_dir else Path("build/seq_flow")
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    work = work.resolve()

    # STOCK FLOW TO DETAILED ROUTE
    run(["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         "WORK_HOME=.", f"NUM_CORES={THREADS}", "route"], work / "flow.log", os.environ, work)
    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"))

    # TIMING AT EACH CORNER
    # One session for each corner, with only that corner's view loaded, on the routed
    # database with extracted parasitics. The derate comes with the SDC.
    corner_slacks = {}
    for corner, liberty, rules in CORNERS:
        inputs = {"SEQ_ODB": results / "5_route.odb",
                  "SEQ_SDC": FLOW / f"{DESIGN}.sdc",
                  "SEQ_LIB": pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty,
                  "SEQ_RCX_RULES": pdk_root / f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rules}.calibre"}
        for path in inputs.values():
            if not path.is_file():
                raise FlowError(f"{path} is missing")
        sta_env = dict(os.environ) | {key: str(path) for key, path in inputs.items()} | {"SEQ_SPEF": f"{corner}.spef"}
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-threads", str(THREADS), "-exit", str(FLOW / "seq_sta.tcl")], log, sta_env, work)
        corner_slacks[corner] = slacks(read(log))

    print("\n".join(figures(corner_slacks, violations)))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        sys.exit(1)
