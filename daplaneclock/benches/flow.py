"""Flow bench: the controller through the stock OpenROAD flow"""

import json
import math
import os
import subprocess
import sys
import threading
import time
from pathlib import Path

from ..ngspice import ROOT
from .common import finish, progress, report

NO_CORNERS = True
SCRIPT = ROOT / "flow" / "run.sh"
CORNERS = ("slow", "fast")
DESIGN_PATH = Path("sky130hd") / "controller" / "base"
# the flow's own metrics round to six significant digits
SLACK_TOLERANCE = 1e-4


class FlowBenchError(RuntimeError):
    """A flow run that could not be judged."""


def final_files(work):
    """The final metrics, the route metrics and the route's violation report of a work folder."""
    work = Path(work)
    return (work / "logs" / DESIGN_PATH / "6_report.json",
            work / "logs" / DESIGN_PATH / "5_2_route.json",
            work / "reports" / DESIGN_PATH / "5_route_drc.rpt")


# reports

def read_metrics(path):
    """The metrics that a flow stage wrote, as a dict."""
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise FlowBenchError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowBenchError(f"{path} holds no metrics")
    return metrics


def metric(metrics, key, path):
    """One number of a metrics dict; a missing or non-numeric entry is an error."""
    if key not in metrics:
        raise FlowBenchError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowBenchError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def count_route_violations(path):
    """Violations listed in the detailed router's report, each with its bounding box."""
    path = Path(path)
    if not path.is_file():
        raise FlowBenchError(f"{path} is missing")
    violations = 0
    boxed = True
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith("violation type: ") and line[16:].strip():
            if not boxed:
                raise FlowBenchError(f"{path}:{number}: the violation above has no bbox")
            violations += 1
            boxed = False
        elif line[0].isspace() and violations and line.strip().startswith(("srcs:", "bbox = (")):
            boxed = boxed or line.strip().startswith("bbox = (")
        else:
            raise FlowBenchError(f"{path}:{number}: unparsed line {line.strip()!r}")
    if not boxed:
        raise FlowBenchError(f"{path}: the last violation has no bbox")
    return violations


def read_figures(final_metrics, route_metrics, route_report):
    """The bench's figures from the final metrics and the route's metrics and report."""
    final = read_metrics(final_metrics)
    figures = {f"{check}_slack_{corner}_ns":
               metric(final, f"finish__timing__{check}__ws__corner:{corner}", final_metrics)
               for corner in CORNERS for check in ("setup", "hold")}

    # check each corner's worst slack against the flow's worst of both
    for check in ("setup", "hold"):
        slacks = [figures[f"{check}_slack_{corner}_ns"] for corner in CORNERS]
        worst = metric(final, f"finish__timing__{check}__ws", final_metrics)
        if abs(min(slacks) - worst) > SLACK_TOLERANCE:
            raise FlowBenchError(f"{final_metrics}: worst {check} slack {worst:g} ns is not the "
                                 f"least of the corners' ({', '.join(f'{s:g}' for s in slacks)})")

    # route and antenna violations, counted twice for the route
    route = read_metrics(route_metrics)
    errors = metric(route, "detailedroute__route__drc_errors", route_metrics)
    listed = count_route_violations(route_report)
    if errors != listed:
        raise FlowBenchError(f"{route_metrics} gives {errors:g} route violations and "
                             f"{route_report} lists {listed}")
    figures["route_violations"] = listed
    figures["antenna_violations"] = metric(route, "detailedroute__antenna__violating__nets",
                                           route_metrics)

    # datasheet figures
    figures["design_area_um2"] = metric(final, "finish__design__instance__area__stdcell",
                                        final_metrics)
    figures["die_area_um2"] = metric(final, "finish__design__die__area", final_metrics)
    figures["cell_count"] = metric(final, "finish__design__instance__count__stdcell",
                                   final_metrics)
    return figures


# runs

def _follow(path, stop):
    """Print each stage that the flow's log starts, until stop is set."""
    position = 0
    while True:
        finished = stop.wait(1.0)
        if path.is_file():
            with open(path, "rb") as log:
                log.seek(position)
                text = log.read()
            cut = text.rfind(b"\n") + 1
            position += cut
            for line in text[:cut].decode(errors="replace").splitlines():
                if line.startswith("Running ") and ", stage " in line:
                    progress("flow: stage " + line.rsplit(", stage ", 1)[1].strip())
        if finished:
            return


def run_flow(work):
    """Run flow/run.sh into the work folder, with its output in run.log there."""
    work = Path(work).resolve()
    log = work / "run.log"
    work.mkdir(parents=True, exist_ok=True)
    stop = threading.Event()
    follower = threading.Thread(target=_follow, args=(log, stop))
    with open(log, "w") as output:
        follower.start()
        try:
            ran = subprocess.run([str(SCRIPT), str(work)], cwd=ROOT, stdout=output,
                                 stderr=subprocess.STDOUT)
        finally:
            stop.set()
            follower.join()
    if ran.returncode != 0:
        raise FlowBenchError(f"the flow exited {ran.returncode}; see {log}")
    return log


def run(folder=None):
    """Run the flow and print its figures."""
    started = time.time()
    if folder is None:
        folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build")
    work = Path(folder) / "flow"
    try:
        progress(f"flow: rtl/ through ORFS into {work}")
        run_flow(work)
        figures = read_figures(*final_files(work))
    except FlowBenchError as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        report(name, value)
    finish("flow", started)
    return 0
