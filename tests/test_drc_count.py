# ==============================================================================
# test_drc_count.py  Tests of the DRC marker count
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "drc_count.py"
CASES = ROOT / "tests" / "cases" / "drc_count"


def run(*reports, cell="sram_tile_bitcell"):
    result = subprocess.run([sys.executable, str(SCRIPT), "--cell", cell,
                             *[str(CASES / report) for report in reports]],
                            capture_output=True, text=True)
    counts = {}
    for line in result.stdout.splitlines():
        name, rule, value = line.split()
        assert name == cell
        counts[rule] = int(value)
    return result.returncode, counts, result.stderr


def test_clean_report_passes():
    assert run("clean.lyrdb")[:2] == (0, {"total": 0})


def test_markers_counted_by_rule():
    code, counts, _ = run("markers.lyrdb")
    assert code == 1
    assert counts == {"Gat.b": 3, "M1.b": 1, "total": 4}


@pytest.mark.parametrize("order", [("markers.lyrdb", "second_deck.lyrdb"),
                                   ("second_deck.lyrdb", "markers.lyrdb")])
def test_reports_add_up(order):
    code, counts, _ = run(*order)
    assert code == 1
    assert counts == {"Gat.b": 3, "M1.b": 2, "total": 5}


def test_marker_in_second_report_fails():
    code, counts, _ = run("clean.lyrdb", "second_deck.lyrdb")
    assert code == 1
    assert counts == {"M1.b": 1, "total": 1}


@pytest.mark.parametrize("report, message", [
    ("missing.lyrdb", "no such file"),
    ("truncated.lyrdb", "unreadable"),
    ("other_cell.lyrdb", "not 'sram_tile_bitcell'"),
    ("no_rules.lyrdb", "no rules"),
    ("no_items.lyrdb", "no items section"),
    ("unnamed_marker.lyrdb", "marker without a rule"),
])
def test_bad_report_fails(report, message):
    code, counts, stderr = run("clean.lyrdb", report)
    assert code == 2
    assert not counts
    assert message in stderr
