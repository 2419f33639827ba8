"""Known-answer tests of the flow's report parser in scripts/flow_figures.py."""
import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flow_figures  # noqa: E402

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


def with_slack(text, setup, hold):
    text = re.sub(r"^worst slack max .*$", f"worst slack max {setup}", text, flags=re.MULTILINE)
    return re.sub(r"^worst slack min .*$", f"worst slack min {hold}", text, flags=re.MULTILINE)


def parsed(lines):
    return dict(line.split(" = ") for line in lines)


def run(slow=None, fast=None, typ=None, log=None, drc=None):
    return parsed(flow_figures.figures(
        case("flow_route.log") if log is None else log,
        case("flow_route_drc.rpt") if drc is None else drc,
        {
            "slow": case("flow_final_slow.rpt") if slow is None else slow,
            "fast": case("flow_final_fast.rpt") if fast is None else fast,
        },
        case("flow_final_typ.rpt") if typ is None else typ,
    ))


# Known answers

def test_slow_corner_known_answer():
    found = flow_figures.corner_figures(case("flow_final_slow.rpt"), "slow")
    assert found["setup"] == pytest.approx(198.0566, abs=1e-4)
    assert found["hold"] == pytest.approx(0.3801, abs=1e-4)
    assert found["power"] == pytest.approx(3.719993, rel=1e-6)
    assert found["core_area"] == pytest.approx(104.64 * 102.06, rel=1e-9)
    assert found["cells"] == 302
    assert found["electrical"] == 0


def test_figures_from_the_final_reports():
    figures = run()
    assert figures["route_violations"] == "0"
    assert float(figures["setup_slack_ns"]) == pytest.approx(198.0566, abs=1e-4)
    assert float(figures["hold_slack_ns"]) == pytest.approx(0.1018, abs=1e-4)
    assert float(figures["power_uw"]) == pytest.approx(4.3856, abs=1e-4)
    assert float(figures["power_uw_fast"]) == pytest.approx(5.4776, abs=1e-4)


def test_negative_slack_keeps_its_sign():
    figures = run(fast=with_slack(case("flow_final_fast.rpt"), "-3.2500", "-0.0420"))
    assert float(figures["setup_slack_ns"]) == pytest.approx(-3.25, abs=1e-4)
    assert float(figures["hold_slack_ns"]) == pytest.approx(-0.042, abs=1e-4)


def test_route_violations_counted():
    assert flow_figures.route_violations(case("flow_route_three.log"), case("flow_route_drc_three.rpt")) == 3
    assert flow_figures.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 0


# Worst of the two corners, in both orders

@pytest.mark.parametrize("slow_slack, fast_slack, worst", [
    (("198.0566", "0.3801"), ("199.1381", "0.1018"), ("198.0566", "0.1018")),
    (("199.1381", "0.1018"), ("198.0566", "0.3801"), ("198.0566", "0.1018")),
    (("12.5000", "0.0200"), ("11.0000", "0.0900"), ("11.0000", "0.0200")),
])
def test_worst_of_both_corners(slow_slack, fast_slack, worst):
    figures = run(
        slow=with_slack(case("flow_final_slow.rpt"), *slow_slack),
        fast=with_slack(case("flow_final_fast.rpt"), *fast_slack),
    )
    assert figures["setup_slack_ns"] == worst[0]
    assert figures["hold_slack_ns"] == worst[1]
    assert figures["setup_slack_ns_slow"] == slow_slack[0]
    assert figures["hold_slack_ns_fast"] == fast_slack[1]


# Missing and garbled input

def test_missing_report_fails(tmp_path):
    args = ["--route-log", str(CASES / "flow_route.log"), "--route", str(CASES / "flow_route_drc.rpt"),
            "--slow", str(CASES / "flow_final_slow.rpt"), "--fast", str(tmp_path / "final_fast.rpt"),
            "--typ", str(CASES / "flow_final_typ.rpt")]
    assert flow_figures.main(args) == 1


def test_main_prints_figures(capsys):
    args = ["--route-log", str(CASES / "flow_route.log"), "--route", str(CASES / "flow_route_drc.rpt"),
            "--slow", str(CASES / "flow_final_slow.rpt"), "--fast", str(CASES / "flow_final_fast.rpt"),
            "--typ", str(CASES / "flow_final_typ.rpt")]
    assert flow_figures.main(args) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[:3] == ["route_violations = 0", "setup_slack_ns = 198.0566", "hold_slack_ns = 0.1018"]


@pytest.mark.parametrize("old, new", [
    ("worst slack max 198.0566", "worst slack max 198.05x6"),
    ("worst slack min 0.3801", "worst slack min INF"),
    ("worst slack min 0.3801\n", ""),
    ("worst slack max 198.0566", "worst slack max 198.0566\nworst slack max 1.0"),
    ("Total                2.901202e-06", "Total                2.901202e-06 5.0e-07"),
    ("set_timing_derate -late 1.0500\n", ""),
    ("set_timing_derate -early 0.9500", "set_timing_derate -early 1.0000"),
    ("library sg13g2_stdcell_slow_1p08V_125C.lib", "library sg13g2_stdcell_fast_1p32V_m40C.lib"),
    ("max fanout violation count 0\n", ""),
    ("cell_count 302\n", "cell_count 302\nWarning: There are 17 unconstrained endpoints.\n"),
])
def test_garbled_corner_report_fails(old, new):
    text = case("flow_final_slow.rpt")
    assert old in text
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(text.replace(old, new), "slow")


def test_corner_reports_of_different_layouts_fail():
    text = case("flow_final_fast.rpt").replace("cell_count 302", "cell_count 298")
    with pytest.raises(flow_figures.ReportError):
        run(fast=text)


@pytest.mark.parametrize("log, drc", [
    ("flow_route.log", "flow_route_drc_three.rpt"),
    ("flow_route_three.log", "flow_route_drc.rpt"),
])
def test_route_count_disagreeing_with_its_report_fails(log, drc):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(case(log), case(drc))


def test_route_log_cut_short_fails():
    log = case("flow_route.log")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations(log.replace("[INFO DRT-0198] Complete detail routing.\n", ""), "")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.route_violations("[INFO DRT-0198] Complete detail routing.\n", "")
