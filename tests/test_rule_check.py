# ==============================================================================
# test_rule_check.py  Tests of the own LU.b and wide-metal measurement
# ==============================================================================

import os
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rule_check.py"
MAKER = ROOT / "tests" / "cases" / "rules" / "make_cases.py"

sys.path.insert(0, str(MAKER.parent))
from make_cases import CASES  # noqa: E402


def klayout_python():
    """KLayout's Python if the machine names one, else this interpreter."""
    python = os.environ.get("PYTHON_EXE") or sys.executable
    probe = subprocess.run([python, "-c", "import klayout.db"], capture_output=True)
    assert probe.returncode == 0, f"{python} has no klayout module"
    return python


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([klayout_python(), str(MAKER), str(folder)], check=True)
    return folder


def run(path, *extra):
    result = subprocess.run([klayout_python(), str(SCRIPT), str(path), *extra],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return result.returncode, figures, result.stderr


@pytest.mark.parametrize("name", sorted(CASES))
def test_counts(cases, name):
    code, figures, _ = run(cases / f"{name}.gds")
    assert code == 0
    assert (figures["lu_b_violations"], figures["wide_space_violations"]) == CASES[name]


def test_named_top_cell(cases):
    code, figures, _ = run(cases / "m1_wide_close.gds", "TOP")
    assert code == 0
    assert figures["wide_space_violations"] == 1


def test_unknown_top_cell_fails(cases):
    code, figures, stderr = run(cases / "clean.gds", "nocell")
    assert code != 0
    assert "nocell" in stderr
    assert not figures


def test_cell_named_by_netlist(cases, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\n.subckt TOP A B\nR1 A B 1k\n.ends TOP\n")
    code, figures, _ = run(cases / "m1_wide_close.gds", "--netlist", netlist)
    assert code == 0
    assert figures["wide_space_violations"] == 1


@pytest.mark.parametrize("text", ["* extracted\n.subckt other A B\n.ends other\n", "* no circuit\n"])
def test_netlist_of_another_cell_fails(cases, tmp_path, text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    code, figures, _ = run(cases / "clean.gds", "--netlist", netlist)
    assert code != 0
    assert not figures


def test_missing_netlist_fails(cases, tmp_path):
    code, figures, _ = run(cases / "clean.gds", "--netlist", tmp_path / "absent.spice")
    assert code != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    code, figures, _ = run(tmp_path / "absent.gds")
    assert code != 0
    assert not figures


def test_garbled_file_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    code, figures, stderr = run(garbled)
    assert code != 0
    assert not figures


def one_box(path, layer):
    """A layout whose top cell holds one 1 um square on layer."""
    subprocess.run([klayout_python(), "-c",
                    "import klayout.db as db, sys\n"
                    "layout = db.Layout(); cell = layout.create_cell('TOP')\n"
                    f"cell.shapes(layout.layer({layer[0]}, {layer[1]})).insert(db.DBox(0, 0, 1, 1))\n"
                    "layout.write(sys.argv[1])", str(path)], check=True)
    return path


@pytest.mark.parametrize("layer, missing", [((8, 0), "Activ"), ((1, 0), "Metal1")])
def test_layout_without_a_needed_layer_fails(tmp_path, layer, missing):
    code, figures, stderr = run(one_box(tmp_path / "one.gds", layer))
    assert code != 0
    assert missing in stderr
    assert not figures
