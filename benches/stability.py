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
TOP = "si_int2"
CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
BOOSTER_NETS = ("cgp", "cgn")
SENSE_PORTS = ("iop", "ion")

# phases of si_int2: cell A samples in ph2, cell B in ph1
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


def break_loop(block, net):
    """Move the gates that the loop net drives onto net_tian and insert the probe."""
    moved = 0
    edited = []
    for line in block:
        tokens = line.split()
        if is_mos(tokens) and tokens[2] == net and tokens[1] != net:
            tokens[2] = f"{net}_tian"
            line = " ".join(tokens)
            moved += 1
        edited.append(line)
    if moved == 0:
        raise StabilityError(f"loop net {net} drives no gate in {CELL}")

    header = edited[0].split()
    header[1] = PROBE
    edited[0] = " ".join(header)
    probe = [f"Vtian {net}_tian {net} dc 0 ac {{tv}}",
             f"Itian 0 {net}_tian dc 0 ac {{ti}}"]
    return edited[:-1] + probe + edited[-1:]


def probed_netlist(lines, net, instance):
    start, end = subckt_block(lines, CELL)
    cell = hold_resistors(lines[start:end + 1])
    probe = break_loop(cell, net)
    rest = lines[:start] + cell + lines[end + 1:]

    top_start, top_end = subckt_block(rest, TOP)
    found = False
    for i in range(top_start, top_end):
        tokens = rest[i].split()
        if tokens and tokens[0].lower() == instance and tokens[-1] == CELL:
            tokens[-1] = PROBE
            rest[i] = " ".join(tokens)
            found = True
    if not found:
        raise StabilityError(f"no instance {instance} of {CELL} in {TOP}")
    return probe + [""] + rest


def sensed_netlist(lines):
    """Break the common-mode loop at the CMFB sense gates of both cells.

    Both cells sense the same input node, so their CMFB amplifiers form one
    loop. The sense gates move to new ports, and equal probes on both sides
    excite the common mode alone.
    """
    start, end = subckt_block(lines, CELL)
    cell = hold_resistors(lines[start:end + 1])
    probe = []
    moved = 0
    for line in cell:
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

    rest = lines[:start] + cell + lines[end + 1:]
    top_start, top_end = subckt_block(rest, TOP)
    nets = None
    for i in range(top_start, top_end):
        tokens = rest[i].split()
        if tokens and tokens[-1] == CELL:
            sensed = [tokens[1 + ports.index(port)] for port in SENSE_PORTS]
            if nets not in (None, sensed):
                raise StabilityError(f"memory cells of {TOP} sense different nets {nets} and {sensed}")
            nets = sensed
            rest[i] = " ".join(tokens[:-1] + [f"{net}_tian" for net in sensed] + [PROBE])
    if nets is None:
        raise StabilityError(f"no instance of {CELL} in {TOP}")
    injection = []
    for side, net in zip("pn", nets):
        injection += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv}}",
                      f"Itian{side} 0 {net}_tian dc 0 ac {{ti}}"]
    rest = rest[:top_end] + injection + rest[top_end:]
    return probe + [""] + rest, f"xdut.{nets[0]}_tian", "v.xdut.vtianp"


def memory_instances(lines):
    """Cell A samples on ph2e, cell B on ph1e; find them by the net on their sw port."""
    start, end = subckt_block(lines, CELL)
    ports = lines[start].split()[2:]
    switch = ports.index("sw")
    top_start, top_end = subckt_block(lines, TOP)
    found = {}
    for line in lines[top_start + 1:top_end]:
        tokens = line.split()
        if tokens and tokens[-1] == CELL:
            found[tokens[1 + switch]] = tokens[0].lower()
    if set(found) != {"ph1e", "ph2e"}:
        raise StabilityError(f"memory cells of {TOP} switch on {sorted(found)}, not ph1e and ph2e")
    return {"A": found["ph2e"], "B": found["ph1e"]}


#------------------------------------------------------------------------------
# Decks
#------------------------------------------------------------------------------
def deck(header, netlist, state, current, node, source, data):
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    phases = "\n".join(f"V{name:<6} {name:<6} 0 {level * vdd:g}"
                       for name, level in STATES[state].items())
    return f"""* stability: loop at {node}, {state}, ib {current:g}
.include {header}
.include {netlist}
.option num_threads=1
.param tv=1 ti=0

Vdd    vdd    0 {vdd:g}
Iib    ib     0 {current:g}
Vrst   rst    0 0
{phases}

* input behind a high-impedance source, taps into their receivers
Rinp   inp    vin 10meg
Rinn   inn    vin 10meg
Vin    vin    0 1.2
Vfbp   fbp    0 1.2
Vfbn   fbn    0 1.2
Vo1p   o1p    0 1.4
Vo1n   o1n    0 1.4

Xdut inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd 0 {TOP}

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
# Sweep
#------------------------------------------------------------------------------
#------------------------------------------------------------------------------
# Flat netlists (a drawn si_int2, extracted)
#------------------------------------------------------------------------------
# An extracted si_int2 has no si_memcell inside. Its net names survive, and a
# memory cell's ports are nets of si_int2, so the loops are broken on those
# nets, found from the instances of the schematic.
SCHEMATIC = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells")


def schematic_ports():
    """{instance: {cell port: si_int2 net}} of the memory cells of the schematic."""
    def block(path, name):
        lines = [line.split("$")[0].strip() for line in open(os.path.join(SCHEMATIC, path))]
        start, end = subckt_block(lines, name)
        return lines[start:end + 1]
    ports = block("si_memcell.spice", CELL)[0].split()[2:]
    found = {}
    for line in block(f"{TOP}.spice", TOP)[1:-1]:
        tokens = line.split()
        if tokens and tokens[-1] == CELL:
            found[tokens[0].lower()] = dict(zip(ports, tokens[1:-1]))
    return found


def flat_edit(lines, moves, extra):
    """Move the gates named in moves ({net: new net}) inside TOP and add lines."""
    start, end = subckt_block(lines, TOP)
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
        raise StabilityError(f"no gate on {sorted(moves)} in the extracted {TOP}")
    return lines[:start] + block + extra + lines[end:]


def flat_loops(lines):
    cells = schematic_ports()
    hold = [f"Rhold{inst}{side} {nets['g' + side]} {nets['io' + side]} 1g"
            for inst, nets in cells.items() for side in "pn"]
    names = {"ph2e": "A", "ph1e": "B"}
    for net in BOOSTER_NETS:
        for inst, nets in cells.items():
            loop = nets[net]
            probe = [f"Vtian {loop}_tian {loop} dc 0 ac {{tv}}",
                     f"Itian 0 {loop}_tian dc 0 ac {{ti}}"]
            yield (f"{net}_{names[nets['sw']]}", "booster",
                   flat_edit(lines, {loop: f"{loop}_tian"}, hold + probe),
                   f"xdut.{loop}_tian", "v.xdut.vtian")
    sensed = {cells[i][port] for i in cells for port in SENSE_PORTS}
    if len(sensed) != 2:
        raise StabilityError(f"memory cells of {TOP} sense {sorted(sensed)}, not one pair")
    nets = [next(iter(cells.values()))[port] for port in SENSE_PORTS]
    probe = []
    for side, net in zip("pn", nets):
        probe += [f"Vtian{side} {net}_tian {net} dc 0 ac {{tv}}",
                  f"Itian{side} 0 {net}_tian dc 0 ac {{ti}}"]
    yield ("cmfb", "cmfb", flat_edit(lines, {n: f"{n}_tian" for n in nets}, hold + probe),
           f"xdut.{nets[0]}_tian", "v.xdut.vtianp")


def loops(lines):
    """Every loop to probe: its name, kind, edited netlist, probe node and source."""
    if not any(re.match(rf"\.subckt\s+{CELL}\b", line, re.I) for line in lines):
        yield from flat_loops(lines)
        return
    for net in BOOSTER_NETS:
        for cell, instance in memory_instances(lines).items():
            yield (f"{net}_{cell}", "booster", probed_netlist(lines, net, instance),
                   f"xdut.{instance}.{net}_tian", f"v.xdut.{instance}.vtian")
    netlist, node, source = sensed_netlist(lines)
    yield "cmfb", "cmfb", netlist, node, source


def measure(folder, header, name, netlist_path, state, current, node, source):
    data = os.path.join(folder, f"{name}.txt")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as target:
        target.write(deck(header, netlist_path, state, current, node, source, data))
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
    with open(os.environ["SIGNOFF_NETLIST"]) as source:
        lines = [line.rstrip("\n") for line in source]

    worst = {"booster": None, "cmfb": None}
    for loop, kind, netlist, node, probe in loops(lines):
        netlist_path = os.path.join(folder, f"{TOP}_{loop}.spice")
        with open(netlist_path, "w") as target:
            target.write("\n".join(netlist) + "\n")

        for state in STATES:
            for current, value in CURRENTS.items():
                name = f"{loop}_{state}_{current}"
                margin, unity = measure(folder, header, name, netlist_path, state, value, node, probe)
                print(f"# {name}: {margin:.1f} deg at {unity / 1e6:.1f} MHz")
                if worst[kind] is None or margin < worst[kind]:
                    worst[kind] = margin

    print(f"pm_booster_deg = {worst['booster']:.2f}")
    print(f"pm_cmfb_deg = {worst['cmfb']:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (StabilityError, OSError, ValueError, KeyError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
