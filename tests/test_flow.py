"""Flow bench: figures from the flow's final metrics and route report"""

import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from daplaneclock.benches import flow, logic
from daplaneclock.benches.flow import FlowBenchError, count_route_violations, read_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def figures(final="flow_final_slow_worse.json", route="flow_route.json",
            report="flow_route_drc.rpt"):
    return read_figures(CASES / final, CASES / route, CASES / report)


# known answers

def test_slow_corner_worse_for_setup_fast_for_hold():
    found = figures()
    assert found["setup_slack_slow_ns"] == 1.25
    assert found["setup_slack_fast_ns"] == 6.5
    assert found["hold_slack_slow_ns"] == 0.375
    assert found["hold_slack_fast_ns"] == 0.0625


def test_fast_corner_worse_for_setup_slow_for_hold():
    found = figures("flow_final_fast_worse.json")
    assert found["setup_slack_slow_ns"] == 2.75
    assert found["setup_slack_fast_ns"] == -0.5
    assert found["hold_slack_slow_ns"] == -0.02
    assert found["hold_slack_fast_ns"] == 0.125


def test_datasheet_figures_are_standard_cells_and_die():
    found = figures()
    assert found["design_area_um2"] == 8549.45
    assert found["die_area_um2"] == 23151.1
    assert found["cell_count"] == 1071
    other = figures("flow_final_fast_worse.json")
    assert other["design_area_um2"] == 7000.25
    assert other["die_area_um2"] == 40000
    assert other["cell_count"] == 905


def test_route_figures_are_final_violations_and_antenna_nets():
    found = figures()
    assert found["route_violations"] == 2
    assert found["antenna_violations"] == 1


def test_clean_route():
    found = figures(route="flow_route_clean.json", report="flow_route_clean_drc.rpt")
    assert found["route_violations"] == 0
    assert found["antenna_violations"] == 0


def test_route_report_count():
    assert count_route_violations(CASES / "flow_route_drc.rpt") == 2
    assert count_route_violations(CASES / "flow_route_clean_drc.rpt") == 0


# inputs that must fail

def test_overall_slack_must_be_the_worst_corner():
    with pytest.raises(FlowBenchError, match="least of the corners"):
        figures("flow_final_disagrees.json")


def test_route_count_must_agree_with_its_report():
    with pytest.raises(FlowBenchError, match="lists 0"):
        figures(report="flow_route_clean_drc.rpt")


@pytest.mark.parametrize("final, route, report", [
    ("flow_missing.json", "flow_route.json", "flow_route_drc.rpt"),
    ("flow_final_slow_worse.json", "flow_missing.json", "flow_route_drc.rpt"),
    ("flow_final_slow_worse.json", "flow_route.json", "flow_missing.rpt"),
])
def test_missing_report_fails(final, route, report):
    with pytest.raises(FlowBenchError, match="is missing"):
        figures(final, route, report)


def test_garbled_metrics_fail():
    with pytest.raises(FlowBenchError):
        figures("flow_final_garbled.json")
    with pytest.raises(FlowBenchError, match="not a number"):
        figures("flow_final_text_slack.json")


def test_garbled_route_line_fails():
    with pytest.raises(FlowBenchError, match="unparsed line"):
        count_route_violations(CASES / "flow_route_drc_garbled.rpt")


@pytest.mark.parametrize("key", [
    "finish__timing__hold__ws__corner:fast", "finish__timing__setup__ws",
    "finish__design__instance__area__stdcell", "finish__design__die__area",
    "finish__design__instance__count__stdcell"])
def test_missing_metric_fails(tmp_path, key):
    metrics = json.loads((CASES / "flow_final_slow_worse.json").read_text())
    del metrics[key]
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(FlowBenchError, match="has no"):
        read_figures(path, CASES / "flow_route.json", CASES / "flow_route_drc.rpt")


def test_violation_without_bbox_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("violation type: Short\n\tsrcs: net:a net:b\n")
    with pytest.raises(FlowBenchError, match="no bbox"):
        count_route_violations(path)


# the flow's configuration

def test_flow_reads_the_logic_bench_rtl_list(tmp_path):
    """The flow's VERILOG_FILES are the logic bench's RTL list, in order."""
    print("# asking ORFS for the flow's VERILOG_FILES")
    ran = subprocess.run(["make", "-s", "-C", os.environ["FLOW_HOME"],
                          f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
                          f"WORK_HOME={tmp_path}",
                          "print-VERILOG_FILES"],
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    assert ran.returncode == 0, ran.stdout
    found = re.search(r"(?m)^VERILOG_FILES: (.*)$", ran.stdout)
    assert found, ran.stdout
    assert found.group(1).split() == [str(ROOT / "rtl" / name) for name in logic.RTL]


def test_bench_is_listed():
    assert flow.NO_CORNERS
    text = (ROOT / "benches" / "run.py").read_text()
    assert '"flow"' in text
