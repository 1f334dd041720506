# ==============================================================================
# test_seq_flow.py  Tests of the sequencer flow report readers
# ==============================================================================

import importlib.util
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "seq_flow"
SCRIPT = ROOT / "scripts" / "seq_flow.py"

spec = importlib.util.spec_from_file_location("seq_flow", SCRIPT)
seq_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seq_flow)
ReportError = seq_flow.ReportError


def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new, 1))
    return path


def reversed_paths(tmp_path, case):
    text = (CASES / case).read_text()
    head, _, rest = text.partition("== paths\n")
    body, _, tail = rest.partition("== end\n")
    blocks = ["Startpoint:" + block for block in body.split("Startpoint:")[1:]]
    path = tmp_path / f"reversed_{case}"
    path.write_text(head + "== paths\n" + "".join(reversed(blocks)) + "== end\n" + tail)
    return path


# ------------------------------------------------------------------------------
# Timing reports
# ------------------------------------------------------------------------------

def test_negative_setup_slack_keeps_sign_and_unit():
    result = seq_flow.read_sta_report(CASES / "setup_violated.rpt", "setup")
    assert result["slack_ns"] == pytest.approx(-0.12, abs=1e-9)
    assert result["cell_count"] == 40
    assert result["area_um2"] == pytest.approx(680.4)


def test_hold_slack_is_read_from_its_own_report():
    result = seq_flow.read_sta_report(CASES / "hold_fast.rpt", "hold")
    assert result["slack_ns"] == pytest.approx(0.1321, abs=1e-9)


@pytest.mark.parametrize("slacks, worst", [
    ([18.9659, -0.12, 12.4769], -0.12),
    ([12.4769, -0.12, 18.9659], -0.12),
    ([0.2082, 0.1321], 0.1321),
    ([0.1321, 0.2082], 0.1321),
])
def test_worst_path_slack_in_either_order(slacks, worst):
    lines = [f"{value:14.4f}   slack ({'MET' if value >= 0 else 'VIOLATED'})"
             for value in slacks]
    assert seq_flow.worst_path_slack(lines, "case") == pytest.approx(worst)


@pytest.mark.parametrize("case, check, worst", [
    ("setup_violated.rpt", "setup", -0.12),
    ("hold_fast.rpt", "hold", 0.1321),
])
def test_report_with_paths_reversed(tmp_path, case, check, worst):
    path = reversed_paths(tmp_path, case)
    assert seq_flow.read_sta_report(path, check)["slack_ns"] == pytest.approx(worst)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        seq_flow.read_sta_report(tmp_path / "setup_slow.rpt", "setup")


@pytest.mark.parametrize("old, new, message", [
    ("worst slack max -0.1200", "worst slack max -0.12OO", "not a number"),
    ("worst slack max -0.1200", "worst slack max INF", "nothing was timed"),
    ("worst slack max -0.1200", "worst slack max -0.1300", "worst path listed"),
    ("worst slack max -0.1200", "", "no worst slack"),
    ("-0.1200   slack (VIOLATED)", "0.1200   slack (VIOLATED)", "marked VIOLATED"),
    ("== end\n", "", "sections"),
    ("== check_setup\n", "== check_setup\nWarning: There is 1 unconstrained endpoint.\n",
     "check_setup"),
    ("Found 0 unannotated drivers.", "Found 2 unannotated drivers.", "without parasitics"),
    ("check setup", "check hold", "expected setup"),
    ("cell_count 40\n", "", "design section"),
])
def test_garbled_timing_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "setup_violated.rpt", old, new)
    with pytest.raises(ReportError, match=message):
        seq_flow.read_sta_report(path, "setup")


def test_setup_report_is_not_read_as_hold():
    with pytest.raises(ReportError):
        seq_flow.read_sta_report(CASES / "setup_violated.rpt", "hold")


# ------------------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------------------

def test_violations_are_counted_by_entry():
    assert seq_flow.read_drc_report(CASES / "drc_three.rpt") == 3
    assert seq_flow.route_violations(CASES / "drc_three.rpt", CASES / "route_three.log") == 3


def test_empty_report_of_a_clean_route_is_zero():
    assert seq_flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_clean.log") == 0


def test_log_takes_last_iteration():
    assert seq_flow.read_route_log(CASES / "route_clean.log") == 0
    assert seq_flow.read_route_log(CASES / "route_three.log") == 3


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        seq_flow.route_violations(tmp_path / "5_route_drc.rpt", CASES / "route_clean.log")


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        seq_flow.route_violations(CASES / "drc_clean.rpt", tmp_path / "5_2_route.log")


def test_report_and_log_must_agree():
    with pytest.raises(ReportError, match="lists 0 violations"):
        seq_flow.route_violations(CASES / "drc_clean.rpt", CASES / "route_three.log")


@pytest.mark.parametrize("old, new, message", [
    ("\tbbox = (28.2200, 50.3000) - (28.9000, 50.5000) on Layer Metal3\n", "", "no bbox"),
    ("violation type: Short", "Short", "unexpected line"),
])
def test_garbled_drc_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "drc_three.rpt", old, new)
    with pytest.raises(ReportError, match=message):
        seq_flow.read_drc_report(path)


@pytest.mark.parametrize("old, new", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("Number of violations = 0.", "Number of violations = O."),
])
def test_unfinished_or_garbled_route_log_fails(tmp_path, old, new):
    path = edited(tmp_path, "route_clean.log", old, new)
    with pytest.raises(ReportError):
        seq_flow.read_route_log(path)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def test_missing_flow_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            cwd=ROOT, env={"PATH": "/usr/bin:/bin",
                                           "FLOW_HOME": str(tmp_path / "noflow")})
    assert result.returncode != 0
    assert "no flow Makefile" in result.stderr
    assert "setup_slack_ns" not in result.stdout
