# ==============================================================================
# test_cells.py   drawn cells and their netlists
# ==============================================================================

import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
GENERATORS = {
    "scripts/draw_cells.py": ["lossy_int", "lossless_int", "splitter"],
    "scripts/draw_bias_dac.py": ["bias", "tune_dac"],
}
CELLS = [cell for cells in GENERATORS.values() for cell in cells]


@pytest.mark.parametrize("generator", GENERATORS)
def test_drawn_cells_match_their_generator(tmp_path, generator):
    subprocess.run([sys.executable, str(ROOT / generator), str(tmp_path)], check=True)
    for cell in GENERATORS[generator]:
        for suffix in (".sch", ".sym"):
            fresh = (tmp_path / (cell + suffix)).read_text()
            committed = (ROOT / "cells" / (cell + suffix)).read_text()
            assert fresh == committed, f"cells/{cell}{suffix} differs from {generator}; run make drawings"


@pytest.mark.parametrize("cell", CELLS)
def test_cell_netlists_with_its_ports(tmp_path, cell):
    subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), cell, str(tmp_path)], check=True, cwd=ROOT)
    text = (tmp_path / f"{cell}.spice").read_text()
    head = text.splitlines()[0].split()
    assert head[:2] == [".subckt", cell]
    symbol = (ROOT / "cells" / f"{cell}.sym").read_text()
    pins = [line.split("name=")[1].split()[0] for line in symbol.splitlines() if line.startswith("B 5")]
    assert [word for word in head[2:] if "=" not in word] == pins
    assert text.rstrip().endswith(".ends")


def test_netlisting_a_missing_cell_fails(tmp_path):
    result = subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), "nocell", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "nocell.spice").exists()
    assert "nocell" in result.stderr
