import os
import re

import pytest

import flow_figures
from flow_figures import ReportError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    with open(os.path.join(CASES, name), encoding="utf-8") as handle:
        return handle.read()


def split_paths(text):
    head, *paths = re.split(r"(?=^Startpoint:)", text, flags=re.MULTILINE)
    return head, paths


def run(tmp_path, capsys, checks, route_log=None, drc=""):
    files = {"checks.rpt": checks, "route.log": route_log or case("flow_route.log"), "drc.rpt": drc}
    for name, text in files.items():
        (tmp_path / name).write_text(text)
    status = flow_figures.main(["--route-log", str(tmp_path / "route.log"), "--drc", str(tmp_path / "drc.rpt"),
                                "--checks", str(tmp_path / "checks.rpt"), "--corners", "slow", "fast"])
    output = capsys.readouterr().out
    return status, dict(re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE))


def test_known_report():
    slacks = flow_figures.corner_slacks(case("flow_checks.rpt"))
    assert slacks == {("slow", "max"): 8.707, ("slow", "min"): 0.612,
                      ("fast", "max"): 499.12, ("fast", "min"): 0.124}


def test_worst_path_in_either_order():
    head, paths = split_paths(case("flow_checks.rpt"))
    reordered = head + "".join([paths[1], paths[0], paths[2], paths[3], paths[5], paths[4]])
    slacks = flow_figures.corner_slacks(reordered)
    assert slacks[("slow", "max")] == 8.707
    assert slacks[("fast", "min")] == 0.124


def test_worst_corner_in_either_order(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, case("flow_checks.rpt"))
    assert status == 0
    assert figures["worst_slack_ns"] == "0.124"
    assert figures["hold_slack_slow_ns"] == "0.612"
    swapped = case("flow_checks.rpt").replace("Corner: slow", "Corner: other")
    swapped = swapped.replace("Corner: fast", "Corner: slow").replace("Corner: other", "Corner: fast")
    status, figures = run(tmp_path, capsys, swapped)
    assert status == 0
    assert figures["worst_slack_ns"] == "0.124"
    assert figures["hold_slack_fast_ns"] == "0.612"


def test_violated_slack_prints_negative(tmp_path, capsys):
    text = case("flow_checks.rpt").replace("0.124   slack (MET)", "-0.042   slack (VIOLATED)")
    status, figures = run(tmp_path, capsys, text)
    assert status == 0
    assert figures["hold_slack_fast_ns"] == "-0.042"
    assert figures["worst_slack_ns"] == "-0.042"


def test_picoseconds_are_scaled():
    text = case("flow_checks.rpt").replace(" time 1ns", " time 1ps")
    assert flow_figures.corner_slacks(text)[("fast", "min")] == pytest.approx(0.000124)


def test_clean_route_and_leftover_violations(tmp_path, capsys):
    status, figures = run(tmp_path, capsys, case("flow_checks.rpt"))
    assert status == 0
    assert figures["route_violations"] == "0"
    log = case("flow_route.log").replace("Number of violations = 0.", "Number of violations = 2.")
    status, figures = run(tmp_path, capsys, case("flow_checks.rpt"), route_log=log, drc=case("flow_drc.rpt"))
    assert status == 0
    assert figures["route_violations"] == "2"


def test_report_and_log_must_agree():
    with pytest.raises(ReportError):
        flow_figures.route_violations(case("flow_route.log"), case("flow_drc.rpt"))


def test_unfinished_route_fails():
    log = case("flow_route.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError):
        flow_figures.route_violations(log, "")


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("8.707   slack (MET)", "8.707"),
    lambda text: text.replace("Corner: fast", "Corner:"),
    lambda text: text.replace(" time 1ns\n", ""),
    lambda text: text.replace("0.124   slack (MET)", "-0.124   slack (MET)"),
    lambda text: split_paths(text)[0] + "".join(split_paths(text)[1][:3]),
    lambda text: "",
])
def test_garbled_timing_report_fails(tmp_path, capsys, garble):
    status, figures = run(tmp_path, capsys, garble(case("flow_checks.rpt")))
    assert status == 1
    assert figures == {}


def test_missing_report_fails(tmp_path, capsys):
    status = flow_figures.main(["--route-log", str(tmp_path / "none.log"), "--drc", str(tmp_path / "none.rpt"),
                                "--checks", str(tmp_path / "none.rpt"), "--corners", "slow", "fast"])
    assert status == 1
    assert "cannot be read" in capsys.readouterr().err
