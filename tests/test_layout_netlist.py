import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
spec = importlib.util.spec_from_file_location("netlist", ROOT / "layout" / "netlist.py")
netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist)

CASES = ROOT / "tests" / "cases" / "layout"
SCHEMATIC = (CASES / "schematic.spice").read_text()
EXTRACTED = (CASES / "extracted.spice").read_text()


def converted(extracted=EXTRACTED, schematic=SCHEMATIC):
    lines = netlist.convert(schematic, extracted).splitlines()
    return lines[0], {line.split()[0]: line.split()[1:] for line in lines[1:-1]}


def params(words):
    return {key: value for key, value in (word.split("=") for word in words if "=" in word)}


def test_schematic_name_and_port_order():
    header, _ = converted()
    assert header == ".subckt pair vdd vss inp inn outp outn bias"


def test_fingers_join_with_their_areas_on_the_right_side():
    _, devices = converted()
    words = devices["XM1"]
    assert words[:5] == ["outn", "inp", "tail", "tail", "sg13_lv_pmos"]
    assert params(words) == {"w": "4u", "l": "0.5u", "ng": "2", "ad": "0.4p", "as": "0.8p", "pd": "2.4u", "ps": "5.6u"}


def test_schematic_terminal_order_and_areas_follow_it():
    _, devices = converted()
    words = devices["XML2"]
    assert words[:4] == ["vss", "outn", "outp", "vss"]
    assert params(words)["ad"] == "0.1p" and params(words)["as"] == "0.3p"
    assert params(words)["pd"] == "1.2u" and params(words)["ps"] == "1.6u"


def test_inner_net_takes_schematic_name():
    _, devices = converted()
    assert devices["XMT"][:4] == ["tail", "bias", "vdd", "vdd"]


def test_dummies_dropped_and_units_kept_apart():
    _, devices = converted()
    transistors = [name for name, words in devices.items() if "sg13_lv_pmos" in words or "sg13_lv_nmos" in words]
    assert sorted(transistors) == ["XM1", "XM2", "XML1", "XML2", "XMT"]
    assert devices["XC1"][:2] == ["outp", "outn"] and devices["XC2"][:2] == ["outp", "outn"]


def test_parasitics_reach_substrate_as_vss():
    _, devices = converted()
    values = {tuple(words[:2]): words[2] for name, words in devices.items() if name.startswith("cpar")}
    assert values[("tail", "vss")] == "1.25f"
    assert values[("outp", "outn")] == "0.5f"
    assert values[("inp", "layout_c0_C1")] == "0.02f"


BROKEN = [
    ("w=8u l=1u m=1 ng=4", "w=4u l=1u m=1 ng=4", "XMT"),
    ("X7 outp outn vss", "X7 outp vss outn", "no unique drawn match|no drawn device"),
    ("X9 outp outn cap_cmim l=5u w=5u\n", "", "XC2"),
    ("C0 outp", "X11 outp outn cap_cmim l=5u w=5u\nC0 outp", "not in the schematic"),
    ("pair_flat bias inp", "pair_flat inp", "bias"),
]


@pytest.mark.parametrize("old, new, message", BROKEN)
def test_layout_that_differs_fails(old, new, message):
    assert old in EXTRACTED
    with pytest.raises(netlist.BadNetlist, match=message):
        converted(EXTRACTED.replace(old, new))


def test_garbled_card_fails():
    with pytest.raises(netlist.BadNetlist):
        converted(EXTRACTED.replace("C0 outp outn 0.5f", "C0 outp outn"))
    with pytest.raises(netlist.BadNetlist):
        converted(EXTRACTED.replace("l=2u\nX7", "l=2x\nX7"))
    with pytest.raises(netlist.BadNetlist):
        converted(EXTRACTED.replace(".ends", ""))


def test_command_fails_on_missing_file(tmp_path):
    assert netlist.main([str(CASES / "schematic.spice"), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
