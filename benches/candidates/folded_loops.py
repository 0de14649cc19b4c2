#!/usr/bin/env python3
#------------------------------------------------------------------------------
# folded_loops.py  Memory and CMFB loops of the folded si_int2
#------------------------------------------------------------------------------
"""Usage: folded_loops.py RUN_DIR OUT_DIR

RUN_DIR is the corner folder of a `signoff sim` run on the folded cell, whose
header and cells are reused. si_int2 stands alone with its phases frozen, its
input fed by a DC current of 0 or +-0.8 J a side, and each loop is broken by
Tian injection: the memory loop of the cell that samples (at its gate, p
side) and the CMFB loop (at the CMFB node). Until the stability testbench
knows the folded cell, this is the loop check of the candidate."""
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bpsd import loopgain  # noqa: E402

CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
STATES = {"rest": 0.0, "p80": 0.8, "m80": -0.8}
# (frozen phase, cell that samples, its gate net, the other cell's gate net)
PHASES = {"ph2": ("A", "gap", "gbp"), "ph1": ("B", "gbp", "gap")}
LEVELS = {"ph1": {"ph1": 1, "ph1b": 0, "ph1e": 1, "ph1eb": 0, "ph2": 0, "ph2b": 1, "ph2e": 0, "ph2eb": 1},
          "ph2": {"ph1": 0, "ph1b": 1, "ph1e": 0, "ph1eb": 1, "ph2": 1, "ph2b": 0, "ph2e": 1, "ph2eb": 0}}


def broken(cells, block, net):
    """cells with every gate on net inside block moved to net_t, and net_t a new port."""
    lines = cells.splitlines()
    start = next(i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{block}\b", line, re.I))
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    moved = 0
    for i in range(start + 1, end):
        tokens = lines[i].split()
        if len(tokens) > 5 and tokens[5].startswith("sg13_") and tokens[2] == net and tokens[1] != net:
            tokens[2] = f"{net}_t"
            lines[i] = " ".join(tokens)
            moved += 1
    if not moved:
        sys.exit(f"folded_loops: no gate on {net} in {block}")
    return "\n".join(lines)


def circuit(phase, ib, share, vdd):
    held = PHASES[phase][2]
    levels = "\n".join(f"V{name} {name} 0 {level * vdd:g}" for name, level in LEVELS[phase].items())
    return f"""Vdd vdd 0 {vdd:g}
Iib ib 0 {ib:g}
Vrst rst 0 0
{levels}
Iinp 0 inp dc {share * 10 * ib:g}
Iinn 0 inn dc {-share * 10 * ib:g}
Rinp inp vin 10meg
Rinn inn vin 10meg
Vin vin 0 2
Vfp fbp 0 2
Vfn fbn 0 2
Vop o1p 0 2
Von o1n 0 2
* the held gate takes its operating point from the folding node through an
* inductor, which is open at every frequency of the sweep
Lhp x1.{held} x1.xm.fp 1e6
Lhn x1.{held[:-1]}n x1.xm.fn 1e6
X1 inp inn fbp fbn o1p o1n ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb rst ib vdd 0 si_int2_t
"""


def run(run_dir, out_dir, phase, current, state, loop):
    ib = CURRENTS[current]
    share = STATES[state]
    header = (run_dir / "header.spice").read_text()
    vdd = float(re.search(r"\.param vdd=(\S+)", header).group(1))
    cells = (run_dir / "cells.spice").read_text()
    # the loop nets' gates move to net_t, which the pair takes as new ports; a
    # memory loop is broken on both sides and driven in differential mode,
    # because the CMFB would close a one-sided break through its sense
    if loop == "memory":
        nets = [PHASES[phase][1], PHASES[phase][1][:-1] + "n"]
        inner = nets
    else:
        nets, inner = ["cmfb"], ["xm.cmfb"]
    text = cells
    for net in nets:
        text = broken(text, "si_memcell", net)
        if loop == "memory":
            text = broken(text, "si_int2", net)
    ports = " ".join(f"{net}_t" for net in nets)
    text = re.sub(r"(\.subckt si_memcell .*)", rf"\1 {ports}", text, count=1)
    text = re.sub(r"^(XM\s+.*?)(\s+si_memcell)", rf"\1 {ports}\2", text, count=1, flags=re.M | re.I)
    probe = ""
    for k, (net, node) in enumerate(zip(nets, inner)):
        turn = 180 * k
        probe += (f"Vtian{k} {net}_t {node} dc 0 ac {{tv}} {turn}\n"
                  f"Itian{k} 0 {net}_t dc 0 ac {{ti}} {turn}\n")
    text = text.replace(".subckt si_int2 ", ".subckt si_int2_t ", 1)
    start = text.index(".subckt si_int2_t")
    end = text.index(".ends", start)
    text = text[:end] + probe + text[end:]
    if loop == "memory":
        vx = f"(v(x1.{nets[0]}_t)-v(x1.{nets[1]}_t))/2"
        iv = "(i(v.x1.vtian0)-i(v.x1.vtian1))/2"
    else:
        vx, iv = "v(x1.cmfb_t)", "i(v.x1.vtian0)"
    sources = [f"v.x1.vtian{k}" for k in range(len(nets))]
    on_v = "\n".join(f"alter @{s}[acmag]=1" for s in sources)
    off_v = "\n".join(f"alter @{s}[acmag]=0" for s in sources)
    on_i = "\n".join(f"alter @i.x1.itian{k}[acmag]=1" for k in range(len(nets)))
    name = f"{loop}_{phase}_{current}_{state}"
    data = f"{name}.txt"
    control = f"""{on_v}
ac dec 40 1e4 1e10
let vx = {vx}
let iv = {iv}
{off_v}
{on_i}
ac dec 40 1e4 1e10
let vx = {vx}
let iv = {iv}
let loop = -1/(1-1/(2*(ac1.iv*ac2.vx-ac1.vx*ac2.iv)+ac1.vx+ac2.iv))
wrdata {data} loop
"""
    deck = "\n".join([f"* folded loop {name}", ".param tv=0 ti=0",
                      f".include {run_dir / 'header.spice'}", text,
                      circuit(phase, ib, share, vdd),
                      ".control", "set num_threads=1", control, ".endc", ".end", ""])
    (out_dir / f"{name}.sp").write_text(deck)
    (out_dir / ".spiceinit").write_text((run_dir.parents[2] / "spice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out_dir, capture_output=True, text=True)
    (out_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    table = np.loadtxt(out_dir / data)
    frequency, gain = table[:, 0], table[:, 1] + 1j * table[:, 2]
    return loopgain.loop_figures(frequency, gain)


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    run_dir = pathlib.Path(sys.argv[1]).resolve()
    out_dir = pathlib.Path(sys.argv[2]).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    for loop in ("memory", "cmfb"):
        for phase in PHASES:
            for current in CURRENTS:
                for state in STATES:
                    try:
                        figures = run(run_dir, out_dir, phase, current, state, loop)
                    except Exception as error:  # every failure is printed as a failed loop
                        print(f"{loop:6s} {phase} {current} {state:4s}: failed ({error})")
                        continue
                    gain, margin, unity = figures
                    # an unwrapped phase can start a turn away from the first point
                    margin = "none" if margin is None else f"{(margin + 180) % 360 - 180:.1f} deg at {unity / 1e6:.1f} MHz"
                    print(f"{loop:6s} {phase} {current} {state:4s}: gain at 10 kHz {abs(gain):.3g}, margin {margin}")


if __name__ == "__main__":
    main()
