"""Tests of joining an extraction's fingers into multi-finger transistors."""

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "merge_fingers"
SCRIPT = Path(__file__).parent.parent / "scripts" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def transistors(path):
    """Name and fields of every transistor line of a netlist."""
    found = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) > 5 and words[5].startswith("sg13_hv"):
            fields = dict(word.split("=") for word in words[6:])
            found[words[0]] = (words[1:5], {key: fields[key] for key in fields})
    return found


def run(tmp_path, *extra):
    output = tmp_path / "merged.spice"
    return merge_fingers.main([str(CASES / "extracted.spice"), str(output), *extra]), output


def test_fingers_join_with_areas_of_the_schematic_orientation(tmp_path):
    print("two 2 um fingers of XM1, one drawn the other way round, join into 4 um and two fingers")
    status, output = run(tmp_path, "--schematic", str(CASES), "--top", "pair")
    assert status == 0
    devices = transistors(output)
    nets, fields = devices["xm1"]
    assert nets == ["out", "in", "tail", "vss"]
    assert float(fields["w"]) == pytest.approx(4e-6)
    assert fields["ng"] == "2"
    assert float(fields["ad"]) == pytest.approx(6e-12)
    assert float(fields["as"]) == pytest.approx(5e-12)
    assert float(fields["pd"]) == pytest.approx(16e-6)
    assert float(fields["ps"]) == pytest.approx(14e-6)
    assert fields["pre_layout"] == "0"


def test_other_lengths_and_blocks_stay_apart_and_keep_their_names(tmp_path):
    print("XM2 at 2 um and XM3 at 1 um share their nets but not their length; XM4 is in a block below")
    status, output = run(tmp_path, "--schematic", str(CASES), "--top", "pair")
    assert status == 0
    devices = transistors(output)
    assert sorted(devices) == ["xload_xm4", "xm1", "xm2", "xm3"]
    assert devices["xm2"][1]["l"] == "2u" and devices["xm3"][1]["l"] == "1u"
    assert devices["xload_xm4"][0] == ["xload_mid", "vdd", "out", "vdd"]
    assert "Cw0 out vss 1.5e-15" in output.read_text()


def test_without_a_schematic_magic_names_stay(tmp_path):
    print("with no schematic the first finger's name is kept")
    status, output = run(tmp_path)
    assert status == 0
    assert sorted(transistors(output)) == ["X0", "X2", "X3", "X4"]


def test_garbled_or_missing_input_fails(tmp_path):
    print("a transistor without ad, an unreadable width, no transistor at all and a missing file each fail")
    lines = (CASES / "extracted.spice").read_text().splitlines(keepends=True)
    with pytest.raises(ValueError):
        merge_fingers.merge([line.replace("ad=1p ", "") if line.startswith("X0") else line for line in lines])
    with pytest.raises(ValueError):
        merge_fingers.merge([line.replace("w=2u", "w=2x") if line.startswith("X1") else line for line in lines])
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n.subckt pair a\nCw0 a 0 1f\n.ends pair\n")
    output = str(tmp_path / "out.spice")
    assert merge_fingers.main([str(empty), output]) == 1
    assert merge_fingers.main([str(tmp_path / "none.spice"), output]) == 1
    assert merge_fingers.main([str(CASES / "extracted.spice"), output, "--schematic", str(CASES),
                               "--top", "missing_cell"]) == 1
