# ==============================================================================
# test_generated.py  Committed netlists and decks equal their generators' output
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent

GENERATED = [
    ("scripts/gen_array.py", "spice", ["sram_column.spice", "sram_critical_column.spice",
                                         "sram16x16.spice"]),
    ("scripts/gen_benches.py", "benches", ["function.sp", "retention.sp", "startup.sp", "reset.sp"]),
    ("scripts/gen_column_bench.py", "benches", ["column.sp"]),
]


@pytest.mark.parametrize("script, folder, names", GENERATED)
def test_committed_output_is_current(tmp_path, script, folder, names):
    subprocess.run([sys.executable, str(ROOT / script), str(tmp_path)], check=True, cwd=ROOT)
    for name in names:
        built = (tmp_path / name).read_text()
        committed = (ROOT / folder / name).read_text()
        assert built == committed, f"{folder}/{name} differs from {script}'s output"
