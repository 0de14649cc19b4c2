#------------------------------------------------------------------------------
# stability.py  Booster and CMFB phase margins by Tian injection
#------------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys

import numpy as np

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


def hold_resistors(block):
    # A held gate has no DC path. 1 GOhm across each memory switch gives it the
    # sampled operating point and is open at every frequency of interest.
    ports = block[0].split()
    if "gp" not in ports or "iop" not in ports:
        raise StabilityError(f"{CELL} has no gp/iop ports to hold")
    return block[:-1] + ["Rholdp gp iop 1g", "Rholdn gn ion 1g"] + block[-1:]


def held(lines):
    """Every memory cell of the netlist with its hold resistors."""
    start, end = subckt_block(lines, CELL)
    return lines[:start] + hold_resistors(lines[start:end + 1]) + lines[end + 1:]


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
    loop. The sense gates move to new ports, and equal probes on both sides
    excite the common mode alone.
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
        injection += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv}}",
                      f"Itian{side} 0 {net}_tian dc 0 ac {{ti}}"]
    lines = lines[:top_end] + injection + lines[top_end:]
    return probe + [""] + lines, nets[0]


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


def resonator_circuit(state, current, vdd):
    """Both integrators in their resonator, with the loads of bpsd_core."""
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
* output: the next block's input through the output switches in ph1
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


def deck(header, netlist, circuit, title, node, source, data):
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    return f"""* stability: {title}
.include {header}
.include {netlist}
.option num_threads=1
.param tv=1 ti=0

Vdd    vdd    0 {vdd:g}
{circuit}
.control
set num_threads=1
ac dec 40 1e4 1e10
let vx1 = v({node})
let iv1 = i({source})
alterparam tv=0
alterparam ti=1
reset
ac dec 40 1e4 1e10
let vx2 = v({node})
let iv2 = i({source})
let loop = -1/(1-1/(2*(ac1.iv1*vx2-ac1.vx1*iv2)+ac1.vx1+iv2))
wrdata {data} loop
.endc
.end
"""


def phase_margin(path):
    """Phase margin in degrees at the first unity crossing of the loop gain."""
    table = np.loadtxt(path)
    if table.ndim != 2 or table.shape[1] < 3:
        raise StabilityError(f"{path}: no loop-gain table")
    frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
    magnitude = np.abs(gain)
    if not np.all(np.isfinite(gain)):
        raise StabilityError(f"{path}: loop gain is not finite")
    if magnitude[0] <= 1:
        raise StabilityError(f"{path}: loop gain {magnitude[0]:.3g} below 1 at {frequency[0]:.3g} Hz")
    if abs(np.angle(gain[0], deg=True)) > 90:
        raise StabilityError(f"{path}: loop is positive feedback at {frequency[0]:.3g} Hz")

    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise StabilityError(f"{path}: no unity-gain crossing up to {frequency[-1]:.3g} Hz")
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate on log magnitude between the two points around the crossing
    share = math.log(magnitude[k - 1]) / (math.log(magnitude[k - 1]) - math.log(magnitude[k]))
    crossing = phase[k - 1] + share * (phase[k] - phase[k - 1])
    return 180.0 + math.degrees(crossing), frequency[k - 1] * (frequency[k] / frequency[k - 1]) ** share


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
    hold = [f"Rhold{instance}{side} {nets['g' + side]} {nets['io' + side]} 1g"
            for instance, nets in cells.items() for side in "pn"]
    for instance, nets in sorted(cells.items()):
        for net in BOOSTER_NETS:
            loop = nets[net]
            probe = [f"Vtian {loop}_tian {loop} dc 0 ac {{tv}}",
                     f"Itian 0 {loop}_tian dc 0 ac {{ti}}"]
            yield (f"{top}_{roles[nets['sw']]}_{net}", "booster",
                   flat_edit(lines, top, {loop: f"{loop}_tian"}, hold + probe),
                   resonator_circuit, STATES, f"xdut.{xi}.{loop}_tian", f"v.xdut.{xi}.vtian")
    sensed = {cells[instance][port] for instance in cells for port in SENSE_PORTS}
    if len(sensed) != 2:
        raise StabilityError(f"memory cells of {top} sense {sorted(sensed)}, not one pair")
    nets = [next(iter(cells.values()))[port] for port in SENSE_PORTS]
    probe = []
    for side, net in zip("pn", nets):
        probe += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv}}",
                  f"Itian{side} 0 {net}_tian dc 0 ac {{ti}}"]
    yield (f"{top}_cmfb", "cmfb", flat_edit(lines, top, {n: f"{n}_tian" for n in nets}, hold + probe),
           resonator_circuit, STATES, f"xdut.{xi}.{nets[0]}_tian", f"v.xdut.{xi}.vtianp")


#------------------------------------------------------------------------------
# Sweep
#------------------------------------------------------------------------------
def loops(lines):
    """Every loop to probe: name, kind, edited netlist, circuit, states, probe node and source."""
    for top, (xi, roles) in INTEGRATORS.items():
        if is_flat(lines, top):
            yield from flat_loops(lines, top, xi, roles)
            continue
        for role, instance in sorted(memory_instances(lines, top, roles).items()):
            for net in BOOSTER_NETS:
                yield (f"{top}_{role}_{net}", "booster", booster_netlist(lines, top, instance, net),
                       resonator_circuit, STATES, f"xdut.{xi}.{instance}.{net}_tian",
                       f"v.xdut.{xi}.{instance}.vtian")
        netlist, net = cmfb_netlist(lines, top)
        yield (f"{top}_cmfb", "cmfb", netlist, resonator_circuit, STATES,
               f"xdut.{xi}.{net}_tian", f"v.xdut.{xi}.vtianp")
    for net in INPUT_NETS:
        yield (f"{INPUT}_{net}", "input", input_netlist(lines, net), input_circuit, ("dc",),
               f"xdut.{net}_tian", "v.xdut.vtian")


def measure(folder, header, name, netlist_path, circuit, node, source):
    data = os.path.join(folder, f"{name}.txt")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as target:
        target.write(deck(header, netlist_path, circuit, name, node, source, data))
    if os.path.exists(data):
        os.remove(data)

    run = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0 or not os.path.exists(data):
        raise StabilityError(f"{name}: ngspice failed, see {name}.log")
    return phase_margin(data)


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        lines = [line.rstrip("\n") for line in source]
    # the resonator is a level above the cells, so it comes from the project
    with open(os.path.join("cells", f"{RESONATOR}.spice")) as source:
        lines += [line.rstrip("\n") for line in source]

    worst = {"booster": None, "cmfb": None, "input": None}
    where = {}
    for loop, kind, netlist, circuit, states, node, probe in loops(lines):
        netlist_path = os.path.join(folder, f"{loop}.spice")
        with open(netlist_path, "w") as target:
            target.write("\n".join(netlist) + "\n")

        for state in states:
            for current, value in CURRENTS.items():
                name = f"{loop}_{state}_{current}"
                margin, unity = measure(folder, header, name, netlist_path,
                                        circuit(state, value, vdd), node, probe)
                print(f"# {name}: {margin:.1f} deg at {unity / 1e6:.1f} MHz")
                print(f"pm_{name}_deg = {margin:.2f}")
                if worst[kind] is None or margin < worst[kind]:
                    worst[kind] = margin
                    where[kind] = name

    for kind in worst:
        print(f"# worst {kind} loop: {where[kind]}")
    print(f"pm_booster_deg = {worst['booster']:.2f}")
    print(f"pm_cmfb_deg = {worst['cmfb']:.2f}")
    print(f"pm_input_deg = {worst['input']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, OSError, ValueError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
