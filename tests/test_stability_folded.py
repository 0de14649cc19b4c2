#------------------------------------------------------------------------------
# test_stability_folded.py  Loop breaks of the folded memory pair
#------------------------------------------------------------------------------
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import stability  # noqa: E402

FOLDED = ROOT / "cells" / "candidates" / "folded"


def netlist(*paths):
    lines = []
    for path in paths:
        lines += [line.split("$")[0].rstrip() for line in path.read_text().splitlines()]
    return lines


@pytest.fixture
def folded():
    return netlist(FOLDED / "si_int1.spice", FOLDED / "si_int2.spice", FOLDED / "si_memcell.spice",
                   ROOT / "cells" / "si_input.spice", ROOT / "cells" / "resonator.spice")


@pytest.fixture
def telescopic():
    return netlist(ROOT / "cells" / "si_int1.spice", ROOT / "cells" / "si_int2.spice",
                   ROOT / "cells" / "si_memcell.spice", ROOT / "cells" / "resonator.spice")


def test_cell_is_told_apart_by_its_ports(folded, telescopic):
    assert stability.is_folded(folded)
    assert not stability.is_folded(telescopic)


def test_each_memory_loop_closes_in_its_sampling_phase(folded):
    found = {(name, states) for name, kind, _, _, _, states, *_ in stability.loops(folded) if kind == "booster"}
    assert found == {("si_int1_A_memory", ("ph1",)), ("si_int1_B_memory", ("ph2",)),
                     ("si_int2_A_memory", ("ph2",)), ("si_int2_B_memory", ("ph1",))}


def gates_in(lines, name):
    start, end = stability.subckt_block(lines, name)
    gates = {}
    for tokens in map(str.split, lines[start + 1:end]):
        if stability.is_mos(tokens):
            gates.setdefault(tokens[2], []).append(tokens[0])
    return gates


def test_memory_break_moves_every_gate_of_cell_a(folded):
    cells = stability.folded_ports(folded, "si_int2")
    lines = stability.folded_memory_netlist(folded, "si_int2", cells["a"])
    pair, integrator = gates_in(lines, stability.PROBE), gates_in(lines, "si_int2")
    assert pair["gap_tian"] == ["XMAP"] and pair["gan_tian"] == ["XMAN"]
    assert sorted(integrator["gap_tian"]) == ["XFP", "XTP"]
    assert "gap" not in pair and "gap" not in integrator and "gbp" in integrator
    assert any(line.startswith("Vtiann gan_tian gan") and line.endswith("180") for line in lines)


def test_cmfb_break_keeps_the_diode_on_its_node(folded):
    lines = stability.folded_cmfb_netlist(folded, "si_int1")
    gates = gates_in(lines, stability.PROBE)
    assert "XCZ" in gates["cmfb"]
    assert sorted(gates["cmfb_tian"]) == ["XCC", "XFCN", "XFCP"]


def test_missing_gate_port_fails(folded):
    broken = [line.replace(" gbn ", " gbx ") if line.startswith(".subckt si_memcell") else line
              for line in folded]
    with pytest.raises(stability.StabilityError):
        stability.folded_ports(broken, "si_int1")
