import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "sauqpll_ctrl"
PLATFORM = "asap7"
CORNERS = ("slow", "fast")
SLACKS = tuple(f"{kind}_slack_{corner}_ps" for corner in CORNERS for kind in ("setup", "hold"))

FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def read_slacks(text):
    """Worst slacks that the final report's hook wrote, in ps."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = FIGURE_LINE.match(line.strip())
        if not match:
            raise FlowError(f"unread line {number} of the slack file: {line!r}")
        name, value = match.groups()
        if name not in SLACKS:
            raise FlowError(f"unknown figure {name} in the slack file")
        if name in slacks:
            raise FlowError(f"{name} given twice in the slack file")
        try:
            slack = float(value)
        except ValueError:
            raise FlowError(f"{name} is not a number: {value!r}") from None
        # OpenSTA gives an infinite slack where no path is constrained
        if not math.isfinite(slack) or abs(slack) >= 1e20:
            raise FlowError(f"{name} is {value}: no constrained path at that corner")
        slacks[name] = slack
    missing = [name for name in SLACKS if name not in slacks]
    if missing:
        raise FlowError(f"slack file lacks {', '.join(missing)}")
    return slacks


def router_violations(metrics_text, log_text):
    """Violations left by the detailed router, from its metrics and checked against its log."""
    metrics = json.loads(metrics_text)
    key = "detailedroute__route__drc_errors"
    if key not in metrics:
        raise FlowError(f"router metrics lack {key}")
    count = metrics[key]
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{key} is {count!r}")
    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise FlowError("router log has no violation count")
    if int(counts[-1]) != count:
        raise FlowError(f"router log ends at {counts[-1]} violations, its metrics say {count}")
    return count


def layout_figures(metrics_text):
    """Cell count and areas of the finished layout, fill cells left out."""
    metrics = json.loads(metrics_text)
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
    }
    figures = {}
    for name, key in keys.items():
        if key not in metrics:
            raise FlowError(f"final metrics lack {key}")
        figures[name] = float(metrics[key])
    figures["cells"] = int(figures["cells"])
    figures["utilisation_pct"] = 100 * figures["cell_area_um2"] / figures["core_area_um2"]
    return figures


def synthesis_cells(stat_text):
    """Cell count of Yosys's stat after mapping."""
    counts = re.findall(r"^\s*(\d+)\s+[\d.]+\s+cells\s*$", stat_text, re.MULTILINE)
    if not counts:
        raise FlowError("synthesis statistics have no cell count")
    return int(counts[-1])


def run_flow(work, log):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").exists():
        raise FlowError(f"no OpenROAD flow at FLOW_HOME={flow_home!r}")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    target = work / "logs" / PLATFORM / DESIGN / "base" / "6_report.log"

    # variables given to an outer make would override the flow's own
    env = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=1", str(target)]
    print(" ".join(command), file=sys.stderr)
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        raise FlowError(f"flow stopped with code {result.returncode}, see {log}")
    return work


def figures_of(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"

    def text(path):
        if not path.exists():
            raise FlowError(f"flow left no {path}")
        return path.read_text()

    # the slacks must come from extracted parasitics, not estimates
    text(results / "6_final.spef")
    figures = read_slacks(text(reports / "flow_figures.txt"))
    figures["drc_violations"] = router_violations(text(logs / "5_2_route.json"), text(logs / "5_2_route.log"))
    figures["synthesis_cells"] = synthesis_cells(text(reports / "synth_stat.txt"))
    figures.update(layout_figures(text(logs / "6_report.json")))
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--build", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    args = parser.parse_args()
    build = Path(args.build).resolve()
    build.mkdir(parents=True, exist_ok=True)

    started = time.time()
    work = run_flow(build / "orfs", build / "flow.log")
    figures = figures_of(work)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"wall {time.time() - started:.1f} s", file=sys.stderr)
    print(f"bench cpu: {used.ru_utime + used.ru_stime:.0f} s", file=sys.stderr)
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif name.endswith("_ps"):
            print(f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, json.JSONDecodeError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
