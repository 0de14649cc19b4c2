#------------------------------------------------------------------------------
# stability.py  Loop margins by Tian injection, and integrator start-up
#------------------------------------------------------------------------------
import os
import re
import resource
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from bpsd import loopgain  # noqa: E402

CELL = "si_memcell"
PROBE = "si_memcell_tian"
RESONATOR = "resonator"
INPUT = "si_input"
# the integrators in the resonator, with the phase on which each cell samples
INTEGRATORS = {"si_int1": ("xi1", {"ph1e": "A", "ph2e": "B"}),
               "si_int2": ("xi2", {"ph2e": "A", "ph1e": "B"})}
CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
BOOSTER_NETS = ("cgp", "cgn")
SENSE_PORTS = ("iop", "ion")
# folded cell: both memories in one instance, each with its gates and switch
FOLDED = {"a": ("gap", "gan", "swa"), "b": ("gbp", "gbn", "swb")}
FOLDING_NODES = ("fp", "fn")
CMFB_NODE = "cmfb"
# si_input: per side, the input amplifier that drives the cascode gate, and
# the mirror gate that closes the loop through the input node
INPUT_NETS = ("ap", "an", "gp", "gn")

STATES = {
    "ph1": {"ph1": 1, "ph1b": 0, "ph1e": 1, "ph1eb": 0, "ph2": 0, "ph2b": 1, "ph2e": 0, "ph2eb": 1},
    "ph2": {"ph1": 0, "ph1b": 1, "ph1e": 0, "ph1eb": 1, "ph2": 1, "ph2b": 0, "ph2e": 1, "ph2eb": 0},
}
EARLY = {"ph1": "ph1e", "ph2": "ph2e"}

# large states: a pulse of 80 % of J a side, as in the resonator testbench,
# followed through eight frozen phases of its response
LARGE_SHARE = 0.8
LARGE_PHASES = ("ph1", "ph2") * 4
SIGNS = {"p80": max, "m80": min}

# hold fixtures: 1 GOhm either to the cell's own drain or to the held level
OPEN = "1e18"
FAILED = 0.0


class StabilityError(Exception):
    pass


#------------------------------------------------------------------------------
# Netlist editing
#------------------------------------------------------------------------------
def subckt_block(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{name}\b", line, re.I)), None)
    if start is None:
        raise StabilityError(f"no .subckt {name} in the netlist")
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return start, end


def is_mos(tokens):
    return len(tokens) >= 6 and tokens[0][0] in "xX" and tokens[5].lower().startswith("sg13_")


def is_folded(lines):
    """True where si_memcell is the folded pair, told apart by its gate ports."""
    for line in lines:
        if re.match(rf"\.subckt\s+{CELL}\b", line, re.I):
            return "gap" in line.split()[2:]
    return False


def folded_ports(lines, top):
    """{cell: nets} of the two memories of the folded pair in top.

    The nets use the keys of the telescopic cell, so that its fixtures serve
    both. A held gate returns to its folding node, which is the voltage that
    the gate samples."""
    start, _ = subckt_block(lines, CELL)
    ports = lines[start].split()[2:]
    top_start, top_end = subckt_block(lines, top)
    pairs = [tokens for tokens in map(str.split, lines[top_start + 1:top_end]) if tokens and tokens[-1] == CELL]
    if len(pairs) != 1:
        raise StabilityError(f"{top} holds {len(pairs)} instances of the folded {CELL}, not 1")
    nets = dict(zip(ports, pairs[0][1:-1]))
    instance = pairs[0][0].lower()
    found = {}
    for cell, (gate_p, gate_n, switch) in FOLDED.items():
        if not all(port in nets for port in (gate_p, gate_n, switch)):
            raise StabilityError(f"folded {CELL} has no ports {gate_p}, {gate_n}, {switch}")
        found[cell] = {"gp": nets[gate_p], "gn": nets[gate_n], "sw": nets[switch],
                       "iop": f"{instance}.{FOLDING_NODES[0]}", "ion": f"{instance}.{FOLDING_NODES[1]}",
                       "instance": instance, "ports": (gate_p, gate_n)}
    return found


def memory_ports(lines, top):
    """{instance: {cell port: net of top}} of the memory cells of top."""
    if is_folded(lines):
        return folded_ports(lines, top)
    start, end = subckt_block(lines, CELL)
    ports = lines[start].split()[2:]
    top_start, top_end = subckt_block(lines, top)
    found = {}
    for line in lines[top_start + 1:top_end]:
        tokens = line.split()
        if tokens and tokens[-1] == CELL:
            found[tokens[0].lower()] = dict(zip(ports, tokens[1:-1]))
    return found


def fixtures(top, cells):
    """Hold fixtures of every memory gate of top, set by .param per case.

    A held gate has no DC path. In a cell that samples, or at rest, 1 GOhm to
    the cell's drain gives the gate its sampled operating point. A cell that
    holds a large state gets 1 GOhm to the level its gate took when it sampled
    in the phase before. Both are open at every frequency of interest."""
    lines = []
    for instance, nets in sorted(cells.items()):
        for side in "pn":
            gate, drain, keep = nets[f"g{side}"], nets[f"io{side}"], f"keep{instance}{side}"
            lines += [f"Rdrain{instance}{side} {gate} {drain} {{rd_{top}_{instance}}}",
                      f"Rkeep{instance}{side} {gate} {keep} {{rk_{top}_{instance}}}",
                      f"Vkeep{instance}{side} {keep} 0 dc {{keep_{top}_{instance}_{side}}}"]
    return lines


def held(lines):
    """The netlist with hold fixtures in every integrator that instantiates CELL."""
    lines = list(lines)
    for top in INTEGRATORS:
        if is_flat(lines, top):
            continue
        start, end = subckt_block(lines, top)
        lines = lines[:end] + fixtures(top, memory_ports(lines, top)) + lines[end:]
    return lines


def break_loop(block, net, name=None):
    """Move the gates that the loop net drives onto net_tian and insert the probe.

    With name, the block is renamed (a probed copy of a cell)."""
    moved = 0
    edited = []
    for line in block:
        tokens = line.split()
        if is_mos(tokens) and tokens[2] == net and tokens[1] != net:
            tokens[2] = f"{net}_tian"
            line = " ".join(tokens)
            moved += 1
        edited.append(line)
    header = edited[0].split()
    if moved == 0:
        raise StabilityError(f"loop net {net} drives no gate in {header[1]}")
    if name:
        header[1] = name
        edited[0] = " ".join(header)
    probe = [f"Vtian {net}_tian {net} dc 0 ac {{tv}}",
             f"Itian 0 {net}_tian dc 0 ac {{ti}}"]
    return edited[:-1] + probe + edited[-1:]


def use_probe(lines, top, match):
    """In subckt top, instantiate PROBE in place of CELL where match(tokens) holds."""
    start, end = subckt_block(lines, top)
    found = 0
    for i in range(start + 1, end):
        tokens = lines[i].split()
        if tokens and tokens[-1] == CELL and match(tokens):
            lines[i] = " ".join(tokens[:-1] + [PROBE])
            found += 1
    if not found:
        raise StabilityError(f"no instance of {CELL} to probe in {top}")
    return lines


def booster_netlist(lines, top, instance, net):
    """One booster loop of one memory cell of the integrator top."""
    lines = held(lines)
    start, end = subckt_block(lines, CELL)
    probe = break_loop(lines[start:end + 1], net, PROBE)
    lines = use_probe(list(lines), top, lambda tokens: tokens[0].lower() == instance)
    return probe + [""] + lines


def cmfb_netlist(lines, top):
    """Break the common-mode loop at the CMFB sense gates of both cells of top.

    Both cells sense the same input node, so their CMFB amplifiers form one
    loop. The sense gates move to new ports with a probe on each side.
    """
    lines = held(lines)
    start, end = subckt_block(lines, CELL)
    probe = []
    moved = 0
    for line in lines[start:end + 1]:
        tokens = line.split()
        if is_mos(tokens) and tokens[2] in SENSE_PORTS and tokens[1] not in SENSE_PORTS:
            tokens[2] = f"{tokens[2]}_tian"
            line = " ".join(tokens)
            moved += 1
        probe.append(line)
    if moved != 2:
        raise StabilityError(f"{CELL}: found {moved} CMFB sense gates, not 2")
    header = probe[0].split()
    header[1] = PROBE
    ports = header[2:]
    probe[0] = " ".join(header[:2] + ports + [f"{port}_tian" for port in SENSE_PORTS])

    top_start, top_end = subckt_block(lines, top)
    nets = None
    for i in range(top_start, top_end):
        tokens = lines[i].split()
        if tokens and tokens[-1] == CELL:
            sensed = [tokens[1 + ports.index(port)] for port in SENSE_PORTS]
            if nets not in (None, sensed):
                raise StabilityError(f"memory cells of {top} sense different nets {nets} and {sensed}")
            nets = sensed
            lines[i] = " ".join(tokens[:-1] + [f"{net}_tian" for net in sensed] + [PROBE])
    if nets is None:
        raise StabilityError(f"no instance of {CELL} in {top}")
    injection = []
    for side, net in zip("pn", nets):
        injection += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv{side}}}",
                      f"Itian{side} 0 {net}_tian dc 0 ac {{ti{side}}}"]
    lines = lines[:top_end] + injection + lines[top_end:]
    return probe + [""] + lines, nets


def input_netlist(lines, net):
    """One regulation loop of si_input, broken at the gates that net drives."""
    start, end = subckt_block(lines, INPUT)
    return lines[:start] + break_loop(lines[start:end + 1], net) + lines[end + 1:]


def moves_gate(tokens, nets):
    return is_mos(tokens) and tokens[2] in nets and tokens[2] not in (tokens[1], tokens[3])


def folded_memory_netlist(lines, top, nets):
    """The memory loop of one cell of the folded pair, broken at both of its gates.

    Every gate on the two gate nets, in the pair and in top (taps and gate
    loads), moves to net_tian. The pair becomes a probed copy with those nets
    as new ports, and both sides are driven at once in antiphase, because a
    break on one side alone closes through the CMFB replicas."""
    lines = held(lines)
    ports = nets["ports"]
    start, end = subckt_block(lines, CELL)
    probe = list(lines[start:end + 1])
    moved = set()
    for i, line in enumerate(probe):
        tokens = line.split()
        if moves_gate(tokens, ports):
            moved.add(tokens[2])
            tokens[2] = f"{tokens[2]}_tian"
            probe[i] = " ".join(tokens)
    if moved != set(ports):
        raise StabilityError(f"{CELL}: no memory gate on {sorted(set(ports) - moved)}")
    header = probe[0].split()
    header[1] = PROBE
    probe[0] = " ".join(header + [f"{port}_tian" for port in ports])

    gates = (nets["gp"], nets["gn"])
    top_start, top_end = subckt_block(lines, top)
    for i in range(top_start + 1, top_end):
        tokens = lines[i].split()
        if tokens and tokens[-1] == CELL:
            lines[i] = " ".join(tokens[:-1] + [f"{gate}_tian" for gate in gates] + [PROBE])
        elif moves_gate(tokens, gates):
            tokens[2] = f"{tokens[2]}_tian"
            lines[i] = " ".join(tokens)
    injection = []
    for side, gate, turn in zip("pn", gates, (0, 180)):
        injection += [f"Vtian{side} {gate}_tian {gate} dc 0 ac {{tv}} {turn}",
                      f"Itian{side} 0 {gate}_tian dc 0 ac {{ti}} {turn}"]
    lines = lines[:top_end] + injection + lines[top_end:]
    return probe + [""] + lines


def folded_cmfb_netlist(lines, top):
    """The CMFB loop of the folded pair in top, broken at its CMFB node."""
    lines = held(lines)
    start, end = subckt_block(lines, CELL)
    probe = break_loop(lines[start:end + 1], CMFB_NODE, PROBE)
    return probe + [""] + use_probe(list(lines), top, lambda tokens: True)


def memory_instances(lines, top, roles):
    """The memory cells of top by their role, found by the net on their sw port."""
    start, end = subckt_block(lines, CELL)
    ports = lines[start].split()[2:]
    switch = ports.index("sw")
    top_start, top_end = subckt_block(lines, top)
    found = {}
    for line in lines[top_start + 1:top_end]:
        tokens = line.split()
        if tokens and tokens[-1] == CELL:
            found[tokens[1 + switch]] = tokens[0].lower()
    if set(found) != set(roles):
        raise StabilityError(f"memory cells of {top} switch on {sorted(found)}, not {sorted(roles)}")
    return {roles[phase]: instance for phase, instance in found.items()}


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
def phases(state, vdd):
    return "\n".join(f"V{name:<6} {name:<6} 0 {level * vdd:g}"
                     for name, level in STATES[state].items())


def resonator_circuit(state, current, vdd, pulse=0.0):
    """Both integrators in their resonator, with the loads of bpsd_core."""
    source = "" if not pulse else f"""* pulse of the large-state runs, a current into the input as the input
* stage and DAC deliver it
Idp    0      inp    dc {pulse:g}
Idn    0      inn    dc {-pulse:g}
"""
    return f"""Iib1   ib1    0 {current:g}
Iib2   ib2    0 {current:g}
Vrst   rst    0 0
{phases(state, vdd)}

* input: the input stage, DAC and the other resonator's taps are current
* outputs, so the node sees a high resistance and its wire load
Rinp   inp    vin 10meg
Rinn   inn    vin 10meg
Vin    vin    0 1.2
XCWip  inp    0 cparasitic c=40f
XCWin  inn    0 cparasitic c=40f
{source}* output: the next block's input through the output switches in ph1
Vop    outp   0 1.4
Von    outn   0 1.4

Xdut inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib1 ib2 vdd 0 {RESONATOR}
"""


def input_circuit(state, current, vdd):
    """si_input between the mixer model of its testbench and an integrator input."""
    return f"""Iib    ib     0 {current:g}

* mixer: 20 kOhm and 0.5 pF at each input, DC blocked so that the input
* rests where the stage puts it
Rsp    iinp   mp 20k
Rsn    iinn   mn 20k
Cbp    mp     0 1u
Cbn    mn     0 1u
Csp    iinp   0 0.5p
Csn    iinn   0 0.5p
* output into the integrator input node
Vop    op     0 1.2
Von    on     0 1.2
XCWop  op     0 cparasitic c=40f
XCWon  on     0 cparasitic c=40f

Xdut iinp iinn op on ib vdd 0 {INPUT}
"""


def tian(run, node, source, prefix):
    """Two AC runs of one probe and its loop gain, as lines of a control block.

    The probe is switched by alter, because a reset would parse the circuit
    again for every run."""
    first, second = f"ac{run}", f"ac{run + 1}"
    voltage = f"@{source}[acmag]"
    head, _, name = source.rpartition(".")
    current = f"@i{head[1:]}.i{name[1:]}[acmag]"
    return f"""alter {voltage}=1
ac dec 40 1e4 1e10
let vx = v({node})
let iv = i({source})
alter {voltage}=0
alter {current}=1
ac dec 40 1e4 1e10
let vx = v({node})
let iv = i({source})
let loop{prefix} = -1/(1-1/(2*({first}.iv*{second}.vx-{first}.vx*{second}.iv)+{first}.vx+{second}.iv))
alter {current}=0
"""


class Antiphase(list):
    """Probe nodes or sources of both sides of a pair, driven at once in antiphase."""


def tian_antiphase(nodes, sources):
    """Differential loop gain of a pair broken at both sides, as lines of a control block."""
    voltages = [f"@{source}[acmag]" for source in sources]
    currents = []
    for source in sources:
        head, _, name = source.rpartition(".")
        currents.append(f"@i{head[1:]}.i{name[1:]}[acmag]")
    measure = (f"let vx = (v({nodes[0]})-v({nodes[1]}))/2\n"
               f"let iv = (i({sources[0]})-i({sources[1]}))/2\n")

    def switch(names, level):
        return "".join(f"alter {name}={level}\n" for name in names)

    return (switch(voltages, 1) + "ac dec 40 1e4 1e10\n" + measure + switch(voltages, 0)
            + switch(currents, 1) + "ac dec 40 1e4 1e10\n" + measure
            + "let loop = -1/(1-1/(2*(ac1.iv*ac2.vx-ac1.vx*ac2.iv)+ac1.vx+ac2.iv))\n"
            + switch(currents, 0))


def deck(header, netlist, circuit, title, node, source, data, extra=()):
    """A loop broken at one net, at both sides of a pair (node and source as lists,
    one side at a time), or at both sides at once (Antiphase)."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    settings = "".join(f"{line}\n" for line in extra)
    if isinstance(node, Antiphase):
        prefixes, control, loops = [""], tian_antiphase(node, source), "ac2.loop"
    else:
        if isinstance(node, str):
            prefixes, nodes, sources = [""], [node], [source]
        else:
            prefixes, nodes, sources = list("pn"), node, source
        control = "".join(tian(1 + 2 * k, node, source, prefix)
                          for k, (node, source, prefix) in enumerate(zip(nodes, sources, prefixes)))
        loops = " ".join(f"{plot}.loop{prefix}" for plot, prefix in
                         zip([f"ac{2 + 2 * k}" for k in range(len(prefixes))], prefixes))
    parameters = " ".join(f"tv{prefix}=0 ti{prefix}=0" for prefix in prefixes)
    return f"""* stability: {title}
.include {header}
.include {netlist}
.option num_threads=1
.param {parameters}
{settings}
Vdd    vdd    0 {vdd:g}
{circuit}
.control
set num_threads=1
{control}wrdata {data} {loops}
.endc
.end
"""


def op_deck(header, netlist, circuit, title, extra, currents, output):
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    settings = "".join(f"{line}\n" for line in extra)
    report = f"print {' '.join(currents)} > {output}.cells\n" if currents else ""
    return f"""* stability: {title}
.include {header}
.include {netlist}
.option num_threads=1
{settings}
Vdd    vdd    0 {vdd:g}
{circuit}
.control
set num_threads=1
op
print all > {output}.nodes
{report}.endc
.end
"""


def loop_figures(path):
    """Loop gain at 10 kHz, phase margin and unity-gain frequency of a wrdata table.

    A held cell at a large state can start near -180 degrees at 10 kHz. Its
    open loop then has a slow pole in the right half plane, which the loop
    encircles once counterclockwise, so the margin is still read at the
    crossing."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] not in (3, 6):
        raise StabilityError(f"{path}: no loop-gain table")
    frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
    if table.shape[1] == 6:
        # the CMFB: both cells sense the same pair, and every path back to it
        # runs through the CMFB node of a cell
        gain = loopgain.pair_loop(gain, table[:, 4] + 1j * table[:, 5])
    try:
        return loopgain.loop_figures(frequency, gain)
    except ValueError as error:
        raise StabilityError(f"{path}: {error}")


#------------------------------------------------------------------------------
# Flat netlists (a drawn si_int2, extracted)
#------------------------------------------------------------------------------
# An extracted integrator has no si_memcell inside. Its net names survive, and a
# memory cell's ports are nets of the integrator, so the loops are broken on
# those nets, found from the instances of the schematic.
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")


def is_flat(lines, top):
    start, end = subckt_block(lines, top)
    return not any(line.split() and line.split()[-1] == CELL for line in lines[start + 1:end])


def schematic_ports(top):
    """{instance: {cell port: integrator net}} of the memory cells of the schematic."""
    def block(path, name):
        with open(os.path.join(SCHEMATIC, path)) as source:
            lines = [line.split("$")[0].strip() for line in source]
        start, end = subckt_block(lines, name)
        return lines[start:end + 1]
    ports = block(f"{CELL}.spice", CELL)[0].split()[2:]
    found = {}
    for line in block(f"{top}.spice", top)[1:-1]:
        tokens = line.split()
        if tokens and tokens[-1] == CELL:
            found[tokens[0].lower()] = dict(zip(ports, tokens[1:-1]))
    if not found:
        raise StabilityError(f"no {CELL} in the schematic of {top}")
    return found


def flat_edit(lines, top, moves, extra):
    """Move the gates named in moves ({net: new net}) inside top and add lines."""
    lines = held(lines) if any(re.match(rf"\.subckt\s+{CELL}\b", line, re.I) for line in lines) else lines
    start, end = subckt_block(lines, top)
    block, moved = [], 0
    for line in lines[start:end]:
        tokens = line.split()
        # an extraction may name drain and source either way round: a diode
        # has its gate on either
        if is_mos(tokens) and tokens[2] in moves and tokens[2] not in (tokens[1], tokens[3]):
            tokens[2] = moves[tokens[2]]
            line = " ".join(tokens)
            moved += 1
        block.append(line)
    if moved == 0:
        raise StabilityError(f"no gate on {sorted(moves)} in the extracted {top}")
    return lines[:start] + block + extra + lines[end:]


def flat_loops(lines, top, xi, roles):
    cells = schematic_ports(top)
    hold = fixtures(top, cells)
    for instance, nets in sorted(cells.items()):
        for net in BOOSTER_NETS:
            loop = nets[net]
            probe = [f"Vtian {loop}_tian {loop} dc 0 ac {{tv}}",
                     f"Itian 0 {loop}_tian dc 0 ac {{ti}}"]
            yield (f"{top}_{roles[nets['sw']]}_{net}", "booster", top,
                   flat_edit(lines, top, {loop: f"{loop}_tian"}, hold + probe),
                   resonator_circuit, STATES, f"xdut.{xi}.{loop}_tian", f"v.xdut.{xi}.vtian")
    sensed = {cells[instance][port] for instance in cells for port in SENSE_PORTS}
    if len(sensed) != 2:
        raise StabilityError(f"memory cells of {top} sense {sorted(sensed)}, not one pair")
    nets = [next(iter(cells.values()))[port] for port in SENSE_PORTS]
    probe = []
    for side, net in zip("pn", nets):
        probe += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv{side}}}",
                  f"Itian{side} 0 {net}_tian dc 0 ac {{ti{side}}}"]
    yield (f"{top}_cmfb", "cmfb", top, flat_edit(lines, top, {n: f"{n}_tian" for n in nets}, hold + probe),
           resonator_circuit, STATES, [f"xdut.{xi}.{net}_tian" for net in nets],
           [f"v.xdut.{xi}.vtian{side}" for side in "pn"])


#------------------------------------------------------------------------------
# Folded pair
#------------------------------------------------------------------------------
# The folded cell has no booster. Its memory loop (gate, memory, shared node,
# folding cascode, folding node, closed switch) is the regulation loop of the
# sampling cell and takes the booster's place in the figures. A cell's memory
# loop is closed only in the phase in which it samples.
def folded_loops(lines, top, xi, roles):
    cells = folded_ports(lines, top)
    for cell, nets in sorted(cells.items()):
        phase = next(phase for phase, early in EARLY.items() if early == nets["sw"])
        yield (f"{top}_{roles[nets['sw']]}_memory", "booster", top, folded_memory_netlist(lines, top, nets),
               resonator_circuit, (phase,),
               Antiphase(f"xdut.{xi}.{gate}_tian" for gate in (nets["gp"], nets["gn"])),
               [f"v.xdut.{xi}.vtian{side}" for side in "pn"])
    instance = cells["a"]["instance"]
    yield (f"{top}_cmfb", "cmfb", top, folded_cmfb_netlist(lines, top), resonator_circuit, STATES,
           f"xdut.{xi}.{instance}.{CMFB_NODE}_tian", f"v.xdut.{xi}.{instance}.vtian")


#------------------------------------------------------------------------------
# Sweep
#------------------------------------------------------------------------------
def loops(lines):
    """Every loop to probe: name, kind, block, edited netlist, circuit, states, probe node and source."""
    for top, (xi, roles) in INTEGRATORS.items():
        if is_folded(lines):
            yield from folded_loops(lines, top, xi, roles)
            continue
        if is_flat(lines, top):
            yield from flat_loops(lines, top, xi, roles)
            continue
        for role, instance in sorted(memory_instances(lines, top, roles).items()):
            for net in BOOSTER_NETS:
                yield (f"{top}_{role}_{net}", "booster", top, booster_netlist(lines, top, instance, net),
                       resonator_circuit, STATES, f"xdut.{xi}.{instance}.{net}_tian",
                       f"v.xdut.{xi}.{instance}.vtian")
        netlist, nets = cmfb_netlist(lines, top)
        yield (f"{top}_cmfb", "cmfb", top, netlist, resonator_circuit, STATES,
               [f"xdut.{xi}.{net}_tian" for net in nets], [f"v.xdut.{xi}.vtian{side}" for side in "pn"])
    for net in INPUT_NETS:
        yield (f"{INPUT}_{net}", "input", INPUT, input_netlist(lines, net), input_circuit, ("dc",),
               f"xdut.{net}_tian", "v.xdut.vtian")


def run(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as target:
        target.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    return result.returncode == 0


def measure(folder, header, name, netlist_path, circuit, node, source, extra=()):
    data = os.path.join(folder, f"{name}.txt")
    if os.path.exists(data):
        os.remove(data)
    text = deck(header, netlist_path, circuit, name, node, source, data, extra)
    if not run(folder, name, text) or not os.path.exists(data):
        raise StabilityError(f"{name}: ngspice failed, see {name}.log")
    low, margin, unity = loop_figures(data)
    # a loop that starts near 180 degrees unwraps a turn away
    if margin is not None:
        margin = (margin + 180) % 360 - 180
    return low, margin, unity


#------------------------------------------------------------------------------
# Operating points
#------------------------------------------------------------------------------
def read_values(path):
    values = {}
    with open(path) as source:
        for line in source:
            name, equals, value = line.partition("=")
            try:
                values[name.strip().lower()] = float(value.split()[0])
            except (IndexError, ValueError):
                continue
    return values


class Memory:
    """The memory cells of both integrators, their hold fixtures and probes."""

    def __init__(self, lines):
        self.cells = {}
        self.currents = {}
        self.folded = is_folded(lines)
        if self.folded:
            self.folded_currents(lines)
            return
        start, end = subckt_block(lines, CELL) if any(
            re.match(rf"\.subckt\s+{CELL}\b", line, re.I) for line in lines) else (None, None)
        memory = {}
        if start is not None:
            for tokens in map(str.split, lines[start + 1:end]):
                if is_mos(tokens) and tokens[2] in ("gp", "gn"):
                    memory[tokens[2][1]] = f"{tokens[0]}.n{tokens[5]}".lower()
        for top, (xi, roles) in INTEGRATORS.items():
            flat = is_flat(lines, top)
            self.cells[top] = schematic_ports(top) if flat else memory_ports(lines, top)
            # device currents only where the schematic cell is simulated
            if flat or len(memory) != 2:
                continue
            for instance in self.cells[top]:
                self.currents[top, instance] = [f"@n.xdut.{xi}.{instance}.{memory[side]}[ids]" for side in "pn"]

    def folded_currents(self, lines):
        start, end = subckt_block(lines, CELL)
        devices = {}
        for tokens in map(str.split, lines[start + 1:end]):
            if moves_gate(tokens, [gate for cell in FOLDED.values() for gate in cell[:2]]):
                devices[tokens[2]] = f"{tokens[0]}.n{tokens[5]}".lower()
        for top, (xi, _) in INTEGRATORS.items():
            self.cells[top] = folded_ports(lines, top)
            for cell, nets in self.cells[top].items():
                if not all(port in devices for port in nets["ports"]):
                    raise StabilityError(f"folded {CELL}: no memory device on {nets['ports']}")
                self.currents[top, cell] = [f"@n.xdut.{xi}.{nets['instance']}.{devices[port]}[ids]"
                                            for port in nets["ports"]]

    def gates(self, top, instance):
        xi = INTEGRATORS[top][0]
        nets = self.cells[top][instance]
        return [f"xdut.{xi}.{nets['g' + side]}".lower() for side in "pn"]

    def holding(self, top, phase):
        """The instance of top that holds in phase."""
        return next(instance for instance, nets in self.cells[top].items() if nets["sw"] != EARLY[phase])

    def role(self, top, instance):
        return INTEGRATORS[top][1][self.cells[top][instance]["sw"]]

    def parameters(self, levels):
        """.param lines of every fixture; levels {(top, instance): (gate p, gate n)} of held gates."""
        lines = []
        for top, cells in self.cells.items():
            for instance in sorted(cells):
                level = levels.get((top, instance))
                key = f"{top}_{instance}"
                if level is None:
                    lines.append(f".param rd_{key}=1g rk_{key}={OPEN} keep_{key}_p=0 keep_{key}_n=0")
                else:
                    lines.append(f".param rd_{key}={OPEN} rk_{key}=1g "
                                 f"keep_{key}_p={level[0]:.10g} keep_{key}_n={level[1]:.10g}")
        return lines

    def state(self, values, top, instance, current):
        """Held differential state of a cell as a share of J, from its memory currents."""
        names = self.currents.get((top, instance))
        if not names or not all(name in values for name in names):
            return None
        return (values[names[0]] - values[names[1]]) / (2 * 10 * current)


def nodeset(values, path):
    """The operating point as .nodeset lines for the probed decks."""
    with open(path, "w") as target:
        for name, value in values.items():
            if "#" in name or "(" in name or "@" in name or name.startswith("n."):
                continue
            target.write(f".nodeset v({name})={value:.10g}\n")
    return f".include {path}"


def operating_point(folder, header, netlist, memory, name, circuit, levels):
    extra = memory.parameters(levels)
    probes = [probe for names in memory.currents.values() for probe in names]
    if not run(folder, name, op_deck(header, netlist, circuit, name, extra, probes, name)):
        raise StabilityError(f"{name}: operating point failed, see {name}.log")
    values = read_values(os.path.join(folder, f"{name}.nodes"))
    if probes:
        values |= read_values(os.path.join(folder, f"{name}.cells"))
    return values, extra + [nodeset(values, os.path.join(folder, f"{name}.nodeset"))]


def cases(folder, header, netlist, memory, vdd):
    """Rest and large-state cases: {top: [(case, current, circuit, deck lines, comment)]}.

    The large states are real ones. A pulse of 80 % of J a side is sampled by
    I1 in ph1, and the response is followed through eight frozen phases, each
    held gate kept at the level it settled to when its cell sampled in the
    phase before. Every integrator then holds about +-80 % of J in both
    phases. Per integrator and phase, the steps where its holding cell is
    most positive and most negative are probed, and those where its sampling
    cell is, if they are other steps."""
    found = {top: [] for top in INTEGRATORS}
    for current_name, current in CURRENTS.items():
        rest = {}
        for phase in STATES:
            circuit = resonator_circuit(phase, current, vdd)
            values, extra = operating_point(folder, header, netlist, memory, f"op_rest_{phase}_{current_name}",
                                            circuit, {})
            rest[phase] = values
            if memory.folded:
                # The held gate of a folded cell returns to the folding node, and
                # through 1 GOhm that closes its own memory loop below a few
                # MHz. The probed decks hold it at its rest level instead.
                levels = {}
                for top in INTEGRATORS:
                    instance = memory.holding(top, phase)
                    levels[top, instance] = tuple(values[gate] for gate in memory.gates(top, instance))
                extra = memory.parameters(levels) + extra[-1:]
            for top in INTEGRATORS:
                found[top].append((phase, current_name, circuit, extra, "rest"))

        previous = rest[LARGE_PHASES[-1]]
        steps = []
        for step, phase in enumerate(LARGE_PHASES):
            levels = {}
            for top in INTEGRATORS:
                instance = memory.holding(top, phase)
                levels[top, instance] = tuple(previous[gate] for gate in memory.gates(top, instance))
            pulse = LARGE_SHARE * 10 * current if step == 0 else 0.0
            values, extra = operating_point(folder, header, netlist, memory,
                                            f"op_step{step}_{current_name}",
                                            resonator_circuit(phase, current, vdd, pulse), levels)
            steps.append((step, phase, values, extra))
            previous = values

        for top in INTEGRATORS:
            for phase in STATES:
                holding = memory.holding(top, phase)
                sampling = next(instance for instance in memory.cells[top] if instance != holding)
                candidates = [(step, memory.state(values, top, holding, current),
                               memory.state(values, top, sampling, current), extra)
                              for step, step_phase, values, extra in steps[1:] if step_phase == phase]
                if any(held is None for _, held, _, _ in candidates):
                    # without device currents the gate difference gives the sign
                    candidates = [(step, values[gates[0]] - values[gates[1]], None, extra)
                                  for step, step_phase, values, extra in steps[1:] if step_phase == phase
                                  for gates in [memory.gates(top, holding)]]
                picked = {}
                for sign, pick in SIGNS.items():
                    picked[sign] = pick(candidates, key=lambda candidate: candidate[1])
                # the pair swings most where the sampling cell is at its peak,
                # which in I2 is a different step from the held peak
                if all(candidate[2] is not None for candidate in candidates):
                    for sign, pick in SIGNS.items():
                        chosen = pick(candidates, key=lambda candidate: candidate[2])
                        if chosen[0] not in (step for step, *_ in picked.values()):
                            picked[f"s{sign}"] = chosen

                for sign, (step, held, sampled, extra) in picked.items():
                    comment = f"step {step}, cell {memory.role(top, holding)} holding"
                    if sampled is not None:
                        comment += (f" {100 * held:+.1f} %, cell {memory.role(top, sampling)} "
                                    f"sampling {100 * sampled:+.1f} % of J")
                    found[top].append((f"{phase}_{sign}", current_name, resonator_circuit(phase, current, vdd),
                                       extra, comment))
                    if sampled is not None:
                        share = sampled if sign.startswith("s") else held
                        print(f"state_{top}_{phase}_{sign}_{current_name}_pct = {100 * share:.1f}")
    return found


#------------------------------------------------------------------------------
# Start-up
#------------------------------------------------------------------------------
# Supply ramp, bias enable and reset release as in the modulator testbench
STARTUP_CORNER    = "ss_cold"
PERIOD            = 100e-9
RAMP              = 0.2e-6
RELEASE           = 0.6e-6
STARTUP_STOP      = 2.6e-6
STARTUP_TOLERANCE = 0.05
# (delay in the clock, high time) of each phase; an early phase falls 2 ns ahead
CLOCKS = {"ph1": (3e-9, 46e-9), "ph1e": (3e-9, 44e-9), "ph2": (53e-9, 46e-9), "ph2e": (53e-9, 44e-9)}


def startup_circuit(current, vdd):
    """The resonator of the stability decks, powered up from zero with its clocks running."""
    def ramp(level):
        return f"PWL(0 0 {RAMP:g} {level:g})"

    clocks = []
    for name, (delay, high) in CLOCKS.items():
        clocks += [f"Vs{name} s{name} 0 PULSE(0 {vdd:g} {RAMP + delay:g} 1n 1n {high:g} {PERIOD:g})",
                   f"Bs{name}b s{name}b 0 v=v(vdd)-v(s{name})",
                   f"R{name} s{name} {name} 100",
                   f"R{name}b s{name}b {name}b 100"]
    clocks = "\n".join(clocks)
    return f"""Vdd    vdd    0 {ramp(vdd)}

* bias enabled once vdd is up, reset released after it
Iib1   ib1    0 PWL(0 0 {RAMP:g} 0 {1.5 * RAMP:g} {current:g})
Iib2   ib2    0 PWL(0 0 {RAMP:g} 0 {1.5 * RAMP:g} {current:g})
Vsrst  srst   0 PWL(0 0 {RAMP:g} {vdd:g} {RELEASE:g} {vdd:g} {RELEASE + 1e-9:g} 0)
Rrst   srst   rst 100
{clocks}

Rinp   inp    vin 10meg
Rinn   inn    vin 10meg
Vin    vin    0 {ramp(1.2)}
XCWip  inp    0 cparasitic c=40f
XCWin  inn    0 cparasitic c=40f
Vop    outp   0 {ramp(1.4)}
Von    outn   0 {ramp(1.4)}

Xdut inp inn outp outn ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib1 ib2 vdd 0 {RESONATOR}
"""


def sample_times(phase):
    """Ends of every sampling phase after reset release, just before its early phase falls."""
    delay, high = CLOCKS[EARLY[phase]]
    starts = np.arange(RAMP, STARTUP_STOP - PERIOD / 2, PERIOD)
    times = starts + delay + 1e-9 + high - 1e-9
    return times[times > RELEASE]


def startup(folder, header, lines, memory, vdd):
    """Start-up transient of both integrators at each current.

    Returns the worst common-mode error of a memory against its rest
    operating point (share of J), the settling time after reset release,
    and the idle current at each current."""
    netlist = os.path.join(folder, "startup.spice")
    with open(netlist, "w") as target:
        target.write("\n".join(lines) + "\n")
    cells = sorted(memory.currents)
    figures = {}
    for current_name, current in CURRENTS.items():
        name = f"startup_{current_name}"
        data = os.path.join(folder, f"{name}.txt")
        if os.path.exists(data):
            os.remove(data)
        probes = [probe for cell in cells for probe in memory.currents[cell]]
        text = f"""* stability: {name}
.include {header}
.include {netlist}
.option num_threads=1
{startup_circuit(current, vdd)}
.control
set num_threads=1
save i(vdd) {' '.join(probes)}
tran 1n {STARTUP_STOP:g} 0 0.5n
set wr_singlescale
wrdata {data} i(vdd) {' '.join(probes)}
.endc
.end
"""
        if not run(folder, name, text) or not os.path.exists(data):
            raise StabilityError(f"{name}: ngspice failed, see {name}.log")
        table = np.loadtxt(data)
        if table.ndim != 2 or table.shape[1] != 2 + len(probes) or table[-1, 0] < STARTUP_STOP * 0.999:
            raise StabilityError(f"{name}: transient incomplete, see {name}.log")
        time = table[:, 0]

        # idle current over the last two clocks
        last = time >= STARTUP_STOP - 2 * PERIOD
        idle = -np.trapezoid(table[last, 1], time[last]) / (time[last][-1] - time[last][0])

        worst, settled, state = 0.0, 0.0, 0.0
        for k, (top, cell) in enumerate(cells):
            phase = next(phase for phase, early in EARLY.items() if early == memory.cells[top][cell]["sw"])
            rest = read_values(os.path.join(folder, f"op_rest_{phase}_{current_name}.cells"))
            plus, minus = memory.currents[top, cell]
            if plus not in rest or minus not in rest:
                raise StabilityError(f"{name}: no rest current of {top} cell {cell}")
            reference = (rest[plus] + rest[minus]) / 2
            times = sample_times(phase)
            plus_now = np.interp(times, time, table[:, 2 + 2 * k])
            minus_now = np.interp(times, time, table[:, 3 + 2 * k])
            error = ((plus_now + minus_now) / 2 - reference) / (10 * current)
            outside = np.nonzero(np.abs(error) > STARTUP_TOLERANCE)[0]
            settle = times[outside[-1]] + PERIOD - RELEASE if outside.size else 0.0
            print(f"# {name} {top} cell {memory.role(top, cell)}: common mode {1e6 * reference:.2f} uA at rest, "
                  f"{100 * error[-1]:+.2f} % of J at the end, held state {50 * (plus_now[-1] - minus_now[-1]) / (10 * current):+.2f} %")
            worst = max(worst, abs(error[-1]))
            settled = max(settled, settle)
            state = max(state, abs(plus_now[-1] - minus_now[-1]) / (2 * 10 * current))
        figures[current_name] = (worst, settled, state, idle)
    return figures


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        lines = [line.rstrip("\n") for line in source]
    # the resonator is a level above the cells, so it comes from the project
    with open(os.path.join("cells", f"{RESONATOR}.spice")) as source:
        lines += [line.rstrip("\n") for line in source]

    memory = Memory(lines)
    plain = os.path.join(folder, "plain.spice")
    with open(plain, "w") as target:
        target.write("\n".join(held(lines)) + "\n")
    found = cases(folder, header, plain, memory, vdd)

    worst = {}
    for loop, kind, top, netlist, circuit, states, node, probe in loops(lines):
        netlist_path = os.path.join(folder, f"{loop}.spice")
        with open(netlist_path, "w") as target:
            target.write("\n".join(netlist) + "\n")

        if kind == "input":
            runs = [(state, current, circuit(state, value, vdd), (), "rest")
                    for state in states for current, value in CURRENTS.items()]
        else:
            runs = [run for run in found[top] if run[0].split("_")[0] in states]
        for case, current, text, extra, comment in runs:
            name = f"{loop}_{case}_{current}"
            group = "rest" if comment == "rest" else "large"
            try:
                low, margin, unity = measure(folder, header, name, netlist_path, text, node, probe, extra)
                gain = abs(low)
                turned = abs(np.angle(low, deg=True)) > 90
            except StabilityError as error:
                gain, margin, unity, turned = None, None, None, False
                print(f"# {name}: {error}")
            where = f"{name} ({comment})"
            if gain is not None:
                low_text = f"loop gain {gain:.3g} at 10 kHz" + (
                    f" and {np.angle(low, deg=True):.0f} deg" if turned else "")
                if margin is None:
                    print(f"# {where}: {low_text}, no unity crossing")
                else:
                    print(f"# {where}: {margin:.1f} deg at {unity / 1e6:.1f} MHz, {low_text}")

            # A loop whose gain stays below 1 has no phase margin to judge. Its lost
            # regulation is judged by the loop-gain figures instead.
            if gain is None:
                margin = FAILED
            if margin is not None:
                print(f"pm_{name}_deg = {margin:.2f}")
                for key in ((kind, group), (kind, "all")):
                    if key not in worst or margin < worst[key][0]:
                        worst[key] = (margin, name, comment)
            if kind in ("booster", "cmfb"):
                if gain is None:
                    gain = FAILED
                print(f"gain_{name} = {gain:.3f}")
                for key in ((f"{kind}_gain", group), (f"{kind}_gain", "all")):
                    if key not in worst or gain < worst[key][0]:
                        worst[key] = (gain, name, comment)

    for kind in ("booster", "cmfb"):
        for group in ("rest", "large"):
            if (kind, group) not in worst:
                print(f"# {kind} loops, {group}: no case has a unity crossing")
                continue
            margin, name, comment = worst[kind, group]
            print(f"# worst {kind} loop, {group}: {name} ({comment})")
            print(f"pm_{kind}_{group}_deg = {margin:.2f}")
        margin, name, comment = worst[kind, "all"]
        print(f"# worst {kind} loop: {name} ({comment})")
        for group in ("rest", "large", "all"):
            gain, name, comment = worst[f"{kind}_gain", group]
            suffix = "" if group == "all" else f"_{group}"
            print(f"# lowest {kind} loop gain, {group}: {name} ({comment})")
            print(f"gain_{kind}{suffix} = {gain:.3f}")
    print(f"pm_booster_deg = {worst['booster', 'all'][0]:.2f}")
    print(f"pm_cmfb_deg = {worst['cmfb', 'all'][0]:.2f}")
    print(f"pm_input_deg = {worst['input', 'all'][0]:.2f}")

    # start-up of the folded pair at the cold corner
    failed = False
    if memory.folded and os.environ.get("SIGNOFF_CORNER") == STARTUP_CORNER:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            figures = startup(folder, header, lines, memory, vdd)
        except StabilityError as error:
            print(f"# start-up: {error}")
            print("startup_ok = 0")
            failed = True
        else:
            for current_name, (error, settle, state, idle) in figures.items():
                print(f"startup_cm_error_{current_name}_pct = {100 * error:.2f}")
                print(f"startup_settle_{current_name}_us = {1e6 * settle:.2f}")
                print(f"startup_state_{current_name}_pct = {100 * state:.2f}")
                print(f"startup_idle_{current_name}_ma = {1e3 * idle:.3f}")
            ok = all(error <= STARTUP_TOLERANCE for error, *_ in figures.values())
            print(f"startup_ok = {int(ok)}")
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"startup_cpu_s = {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    if failed:
        raise StabilityError("start-up transient did not run")


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, OSError, ValueError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
