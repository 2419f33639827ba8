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


def with_counts(text, slew, cap, fanout):
    for kind, count in (("slew", slew), ("cap", cap), ("fanout", fanout)):
        text = re.sub(rf"^max {kind} violation count .*$", f"max {kind} violation count {count}", text, flags=re.MULTILINE)
    return text


def with_off_total(text, total_w):
    """The OFF table's total set to total_w, with its internal power taking up the difference."""
    head, off = text.split("power in OFF\n")
    line = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+.*$", off, re.MULTILINE)
    switching, leakage = float(line.group(2)), float(line.group(3))
    internal = total_w - switching - leakage
    new = f"Total                {internal:.6e} {switching:.6e} {leakage:.6e} {total_w:.6e} 100.0%"
    return head + "power in OFF\n" + off.replace(line.group(0), new)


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


def test_off_current_known_answer():
    found = flow_figures.corner_figures(case("flow_final_slow.rpt"), "slow")
    assert found["volts"] == pytest.approx(1.08, abs=1e-12)
    assert found["off_power"] == pytest.approx(4.654471, rel=1e-6)
    assert found["off_current"] == pytest.approx(4.654471 / 1.08, rel=1e-6)
    assert found["off_leakage_current"] == pytest.approx(0.3710041 / 1.08, rel=1e-6)
    figures = run()
    assert float(figures["off_current_ua"]) == pytest.approx(4.3097, abs=1e-4)
    assert float(figures["off_leakage_ua"]) == pytest.approx(0.3435, abs=1e-4)
    assert float(figures["off_power_uw"]) == pytest.approx(4.6545, abs=1e-4)
    assert float(figures["off_current_ua_fast"]) == pytest.approx(5.1562, abs=1e-4)
    assert float(figures["off_current_ua_typ"]) == pytest.approx(4.5433, abs=1e-4)


def test_off_power_apart_from_the_default_table():
    found = flow_figures.corner_figures(case("flow_final_fast.rpt"), "fast")
    assert found["power"] == pytest.approx(5.477636, rel=1e-6)
    assert found["off_power"] == pytest.approx(6.806198, rel=1e-6)
    assert found["off_current"] == pytest.approx(6.806198 / 1.32, rel=1e-6)


@pytest.mark.parametrize("library, volts", [
    ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
    ("sg13g2_stdcell_typ_1p20V_25C.lib", 1.2),
    ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32),
])
def test_volts_from_the_library_name(library, volts):
    assert flow_figures.library_volts(library, "test") == pytest.approx(volts, abs=1e-12)


@pytest.mark.parametrize("library", ["nokit_slow.lib", "nokit_slow_1p08V_1p32V_125C.lib"])
def test_library_name_without_one_voltage_fails(library):
    with pytest.raises(flow_figures.ReportError):
        flow_figures.library_volts(library, "test")


# The OFF current is the slow corner's, whichever corner draws more
@pytest.mark.parametrize("slow_w, fast_w", [(2.0e-06, 9.0e-06), (9.0e-06, 2.0e-06)])
def test_off_current_from_the_slow_corner(slow_w, fast_w):
    figures = run(
        slow=with_off_total(case("flow_final_slow.rpt"), slow_w),
        fast=with_off_total(case("flow_final_fast.rpt"), fast_w),
    )
    assert float(figures["off_current_ua"]) == pytest.approx(slow_w * 1e6 / 1.08, abs=1e-4)
    assert float(figures["off_power_uw"]) == pytest.approx(slow_w * 1e6, abs=1e-4)


# Electrical violations, every kind at both corners summed

@pytest.mark.parametrize("slow_counts, fast_counts, total", [
    ((2, 0, 0), (0, 1, 4), 7),
    ((0, 1, 4), (2, 0, 0), 7),
    ((0, 0, 0), (0, 0, 1), 1),
    ((0, 3, 0), (0, 0, 0), 3),
])
def test_electrical_violations_summed(slow_counts, fast_counts, total):
    figures = run(
        slow=with_counts(case("flow_final_slow.rpt"), *slow_counts),
        fast=with_counts(case("flow_final_fast.rpt"), *fast_counts),
    )
    assert figures["electrical_violations"] == str(total)
    assert figures["electrical_violations_slow"] == str(sum(slow_counts))
    assert figures["electrical_violations_fast"] == str(sum(fast_counts))


def test_electrical_violations_clean():
    assert run()["electrical_violations"] == "0"


@pytest.mark.parametrize("kind", ["slew", "cap", "fanout"])
@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_electrical_count_missing_fails(kind, corner):
    text = case(f"flow_final_{corner}.rpt")
    line = f"max {kind} violation count 0\n"
    assert line in text
    with pytest.raises(flow_figures.ReportError):
        run(**{corner: text.replace(line, "")})


@pytest.mark.parametrize("new", ["max slew violation count two", "max slew violation count -1",
                                 "max slew violation count 1.5", "max slew violation count 0\nmax slew violation count 0"])
def test_electrical_count_garbled_fails(new):
    text = case("flow_final_slow.rpt").replace("max slew violation count 0", new)
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(text, "slow")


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


@pytest.mark.parametrize("old, new", [
    ("power in OFF\n", ""),
    ("power in OFF\n", "power in OFF\npower in OFF\n"),
    ("Total                3.760145e-06", "Total                3.76x145e-06"),
    ("3.760145e-06 5.233208e-07 3.710041e-07 4.654471e-06", "3.760145e-06 5.233208e-07 3.710041e-07 9.308942e-06"),
    ("3.760145e-06 5.233208e-07 3.710041e-07 4.654471e-06", "3.760145e-06 5.233208e-07 0.000000e+00 4.654471e-06"),
    ("off_active_pins 0", "off_active_pins 3"),
    ("off_active_pins 0\n", ""),
])
def test_garbled_off_section_fails(old, new):
    text = case("flow_final_slow.rpt")
    assert old in text
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(text.replace(old, new), "slow")


def test_off_section_cut_off_fails():
    text = case("flow_final_slow.rpt")
    with pytest.raises(flow_figures.ReportError):
        flow_figures.corner_figures(text[:text.index("power in OFF")], "slow")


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
