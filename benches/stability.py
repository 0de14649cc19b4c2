#------------------------------------------------------------------------------
# stability.py  Booster and CMFB phase margins by Tian injection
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


def memory_ports(lines, top):
    """{instance: {cell port: net of top}} of the memory cells of top."""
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


def deck(header, netlist, circuit, title, node, source, data, extra=()):
    """A loop broken at one net, or at both sides of a pair (node and source as lists)."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    settings = "".join(f"{line}\n" for line in extra)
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
# Sweep
#------------------------------------------------------------------------------
def loops(lines):
    """Every loop to probe: name, kind, block, edited netlist, circuit, states, probe node and source."""
    for top, (xi, roles) in INTEGRATORS.items():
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
    return loop_figures(data)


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
            runs = found[top]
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
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, OSError, ValueError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
