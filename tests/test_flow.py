import json
import shutil
from pathlib import Path

import pytest

from agatrickle import flow

CASES = Path(__file__).parent / "cases"
DESIGN = Path("ihp-sg13g2") / "decimator" / "base"


def text(name):
    return (CASES / name).read_text()


def work_folder(root, corners="flow_corners.rpt", drc="flow_drc_two.rpt", metrics="flow_route_metrics.json"):
    for folder, name, case in (("reports", "6_corners.rpt", corners), ("reports", "5_route_drc.rpt", drc),
                               ("logs", "5_2_route.json", metrics)):
        if case is not None:
            (root / folder / DESIGN).mkdir(parents=True, exist_ok=True)
            shutil.copy(CASES / case, root / folder / DESIGN / name)
    return root


# SLACK
def test_slack_known_answer():
    slacks = flow.read_slacks(text("flow_corners.rpt"))
    assert slacks == {("slow", "max"): 1.8853, ("slow", "min"): 0.4238, ("fast", "max"): 3.7716, ("fast", "min"): 0.176}


def test_worst_corner_in_both_orders():
    # Setup is worse at slow in the first report and at fast in the second, hold the other way.
    first = flow.worst(flow.read_slacks(text("flow_corners.rpt")))
    second = flow.worst(flow.read_slacks(text("flow_corners_swapped.rpt")))
    assert (first["setup_slack_ns"], first["hold_slack_ns"]) == (1.8853, 0.176)
    assert (second["setup_slack_ns"], second["hold_slack_ns"]) == (1.8853, -0.02)
    assert (second["setup_slack_slow_ns"], second["hold_slack_fast_ns"]) == (3.7716, 0.176)


def test_worst_group_in_a_section():
    slacks = flow.read_slacks(text("flow_corners_swapped.rpt"))
    assert slacks[("fast", "min")] == 0.176
    assert flow.read_slacks(text("flow_corners.rpt"))[("slow", "max")] == 1.8853


@pytest.mark.parametrize("heading", ["corner fast min", "corner slow max"])
def test_missing_section_fails(heading):
    lines = text("flow_corners.rpt").splitlines()
    start = lines.index(heading)
    end = lines.index("", start)
    report = "\n".join(lines[:start] + lines[end:])
    with pytest.raises(flow.FlowError, match="no .* section"):
        flow.read_slacks(report)


@pytest.mark.parametrize("old, new", [
    ("clk                                     0.1760", "No paths found."),
    ("clk                                     0.1760", "clk 0.17.60"),
    ("clk                                     0.1760", "clk nan"),
    ("corner fast max", "corner typ max"),
    ("corner fast max", "corner slow max"),
    ("corner fast min", "corner fast"),
])
def test_garbled_corner_report_fails(old, new):
    with pytest.raises(flow.FlowError):
        flow.read_slacks(text("flow_corners.rpt").replace(old, new))


def test_section_without_paths_fails():
    report = text("flow_corners.rpt").replace("clk                                     0.4238\n", "")
    with pytest.raises(flow.FlowError, match="slow min section holds no timed path"):
        flow.read_slacks(report)


def test_table_before_heading_fails():
    with pytest.raises(flow.FlowError, match="before any corner"):
        flow.read_slacks("clk 1.0\n" + text("flow_corners.rpt"))


# ROUTING
def test_route_violations_known_answer():
    assert flow.route_violations(text("flow_route_metrics.json"), text("flow_drc_two.rpt")) == 2


def test_clean_route():
    assert flow.route_violations(json.dumps({flow.ROUTE_METRIC: 0}), "") == 0


def test_report_and_metric_that_disagree_fail():
    with pytest.raises(flow.FlowError, match="lists 2 violations and the route metrics 0"):
        flow.route_violations(json.dumps({flow.ROUTE_METRIC: 0}), text("flow_drc_two.rpt"))
    with pytest.raises(flow.FlowError, match="lists 0 violations"):
        flow.route_violations(text("flow_route_metrics.json"), "")


def test_garbled_drc_report_fails():
    with pytest.raises(flow.FlowError, match="not part of a violation"):
        flow.route_violations(text("flow_route_metrics.json"), text("flow_drc_garbled.rpt"))


@pytest.mark.parametrize("metrics", ["", "{}", '{"detailedroute__route__drc_errors": -1}',
                                     '{"detailedroute__route__drc_errors": 2.5}', '{"detailedroute__route__drc_errors": "2"}'])
def test_bad_route_metrics_fail(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics, text("flow_drc_two.rpt"))


# ONE RUN
def test_figures_of_a_run(tmp_path):
    values = flow.figures(work_folder(tmp_path))
    assert values["route_violations"] == 2
    assert (values["setup_slack_ns"], values["hold_slack_ns"]) == (1.8853, 0.176)


@pytest.mark.parametrize("missing", ["corners", "drc", "metrics"])
def test_missing_report_fails(tmp_path, missing):
    work_folder(tmp_path, **{missing: None})
    with pytest.raises(flow.FlowError, match="missing flow report"):
        flow.figures(tmp_path)


def test_command_prints_no_figure_without_reports(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        flow.main([str(tmp_path)])
    assert stop.value.code not in (0, None)
    assert " = " not in capsys.readouterr().out
