# ==============================================================================
# test_fixture.py   the benches' fixture around the filter
# ==============================================================================

import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "benches" / "fixture.sp"


def top_instances(text):
    """Instance lines outside any .subckt, as lists of words."""
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside and words[0][0] in "xX":
            yield words


def supply_drains(text):
    """Bench instances other than the filter that conduct current from vdd."""
    found = []
    for words in top_instances(text):
        name, nodes = words[0], [word for word in words[1:] if "=" not in word]
        if name == "xdut":
            continue
        if nodes[-1].startswith("sky130_fd_pr__"):
            drain, source = nodes[0], nodes[2]
            if "vdd" in (drain, source):
                found.append(name)
        elif "vdd" in nodes[:-1]:
            found.append(name)
    return found


def test_sense_replicas_draw_nothing_from_the_supply():
    assert supply_drains(FIXTURE.read_text()) == []


def test_a_replica_on_the_supply_is_found():
    text = FIXTURE.read_text().replace("xhn3  hd_n3  xdut.vbp xdut.vbpc vhead head_slice",
                                       "xhn3  hd_n3  xdut.vbp xdut.vbpc vdd head_slice")
    assert supply_drains(text) == ["xhn3"]


def test_a_kit_device_from_the_supply_is_found():
    text = "xprobe a vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1\nxgate b vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n"
    assert supply_drains(text) == ["xprobe"]
