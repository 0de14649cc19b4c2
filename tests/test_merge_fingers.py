#------------------------------------------------------------------------------
# test_merge_fingers.py  Parallel fingers merged from an extracted netlist
#------------------------------------------------------------------------------
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from merge_fingers import NetlistError, logical_lines, merge, schematic_count, split_subcircuit  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def parameters(line):
    return dict(token.split("=", 1) for token in line.split()[6:])


def test_fingers_with_swapped_ends_merge_into_one_device():
    _, body = split_subcircuit(logical_lines(CASE.read_text()))
    devices, others = merge(body)
    assert len(devices) == 2
    pair = parameters(devices[0])
    assert devices[0].split()[1:4] == ["a", "g", "b"]
    assert float(pair["w"]) == pytest.approx(4e-6)
    assert float(pair["ad"]) == pytest.approx(2e-12)
    assert float(pair["as"]) == pytest.approx(5e-12)
    assert float(pair["pd"]) == pytest.approx(8e-6)
    assert float(pair["ps"]) == pytest.approx(14e-6)
    assert pair["ng"] == "2" and pair["l"] == "0.5u" and pair["pre_layout"] == "0"
    assert parameters(devices[1])["ng"] == "1"
    assert len(others) == 2


def test_other_length_stays_apart():
    _, body = split_subcircuit(logical_lines(CASE.read_text()))
    devices, _ = merge(body)
    assert sorted(parameters(line)["l"] for line in devices) == ["0.5u", "1u"]


def test_schematic_count_follows_hierarchy(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt leaf a b\nX1 a b a b sg13_hv_nmos w=1u l=1u\n.ends\n"
                    ".subckt top a b\nXL1 a b leaf\nXL2 b a leaf\n"
                    "X3 a a b b sg13_hv_pmos w=1u l=1u m=2\n.ends\n")
    assert schematic_count([cell], "top") == 4


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        split_subcircuit(["X0 a g b vss sg13_hv_nmos w=1u l=1u"])
    with pytest.raises(NetlistError):
        merge(["X0 a g b vss sg13_hv_nmos w=1u l=1u ad=1p as=1p pd=1u"])
    with pytest.raises(NetlistError):
        merge(["X0 a g b vss sg13_hv_nmos w=1x l=1u ad=1p as=1p pd=1u ps=1u"])
