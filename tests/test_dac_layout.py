# ==============================================================================
# test_dac_layout.py   unit placement of the DAC's layout script
# ==============================================================================

import importlib.util
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("draw_dac", ROOT / "scripts/draw_dac.py")
draw_dac = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(draw_dac)

# a unit's place is within this share of a place of the array centre, on average
CENTROID_TOLERANCE = 0.01


@pytest.fixture(scope="module")
def counts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    subprocess.run([str(ROOT / "scripts/netlist_cell.sh"), "tune_dac", str(folder)], check=True, cwd=ROOT)
    _, devices = draw_dac.read_devices(folder / "tune_dac.spice")
    return {net: len(members) for net, members in draw_dac.unit_groups(devices).items()}


def test_units_of_the_law(counts):
    assert counts == {"r": 20, "o": 24, "u0": 1, "u1": 2, "u2": 4, "u3": 8, "u4": 16, "u5": 32}


# pitches of the drawn unit, and a wider and a taller one
@pytest.mark.parametrize("pitch_x, pitch_y", [(21.4, 10.1), (10.0, 10.0), (5.0, 20.0)])
def test_every_bit_on_the_array_centre(counts, pitch_x, pitch_y):
    columns, rows, placed = draw_dac.unit_grid(counts, pitch_x, pitch_y)
    centre = ((columns + 1) / 2, (rows + 1) / 2)
    for net, count in counts.items():
        places = placed[net]
        assert len(places) == count
        for axis in (0, 1):
            mean = sum(place[axis] for place in places) / count
            assert abs(mean - centre[axis]) <= CENTROID_TOLERANCE, (net, axis, mean)


def test_ring_of_dummies_holds_no_unit(counts):
    columns, rows, placed = draw_dac.unit_grid(counts, 21.4, 10.1)
    every = [place for net, places in placed.items() if net is not None for place in places]
    assert len(every) == len(set(every)) == sum(counts.values())
    for column, row in every:
        assert 1 <= column <= columns and 1 <= row <= rows


def test_a_shifted_unit_is_seen():
    columns, rows, placed = draw_dac.unit_grid({"a": 4, "b": 1, "c": 4}, 10.0, 10.0)
    places = list(placed["a"])
    places[0] = (places[0][0] + 1, places[0][1])
    mean = sum(place[0] for place in places) / len(places)
    assert abs(mean - (columns + 1) / 2) > CENTROID_TOLERANCE


def test_netlist_without_the_dac_fails(tmp_path):
    path = tmp_path / "other.spice"
    path.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(SystemExit, match="no subcircuit tune_dac"):
        draw_dac.read_devices(path)
