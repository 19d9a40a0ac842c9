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


def duplicate_instances(text):
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or not lines[0].lower().startswith(".subckt") or lines[-1].lower() != ".ends":
        raise ValueError("not one subcircuit")
    names = [line.split()[0].lower() for line in lines[1:-1] if line[0].isalpha()]
    if not names:
        raise ValueError("a subcircuit without instances")
    return sorted({name for name in names if names.count(name) > 1})


@pytest.mark.parametrize("cell", CELLS)
def test_cell_instance_names_are_unique(tmp_path, cell):
    subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), cell, str(tmp_path)], check=True, cwd=ROOT)
    assert duplicate_instances((tmp_path / f"{cell}.spice").read_text()) == []


def test_duplicate_instance_is_found():
    text = (ROOT / "tests/cases/netlist_duplicate_name.spice").read_text()
    assert duplicate_instances(text) == ["xmrn"]


@pytest.mark.parametrize("text", ["", ".subckt bias a b\n.ends\n", "XMRN a b c d nfet\n"])
def test_duplicate_check_refuses_a_garbled_netlist(text):
    with pytest.raises(ValueError):
        duplicate_instances(text)
