#!/usr/bin/env python3
#------------------------------------------------------------------------------
# saturation.py  Saturation margins of si_int2 at held states
#------------------------------------------------------------------------------
"""Usage: saturation.py RUN_DIR OUT_DIR [ib ...]

RUN_DIR is the corner folder of a `signoff sim` integrator or resonator run,
whose header and cells are reused. Its testbench is run again with a pulse of
8 ib a side (+-80 % of J), and vds - vdsat of every MOS of the integrators
under test is read 3 ns before each phase ends, while the states are held.
The resonator testbench puts every tap on its real receiver."""
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from bpsd.raw import read_raw, trace  # noqa: E402

PERIOD = 100e-9
STOP = 900e-9
CONTROLS = re.compile(r"^(ph[12]e?b?|rstb?|sw[ab]b?)$")


def devices(cells, top):
    """(path, model, gate, drain, source) of every MOS below top."""
    blocks = {}
    name = None
    for line in cells.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower() == ".subckt":
            name = tokens[1].lower()
            blocks[name] = {"ports": [t.lower() for t in tokens[2:]], "lines": []}
        elif tokens[0].lower() == ".ends":
            name = None
        elif name:
            blocks[name]["lines"].append([t.lower() for t in tokens if not t.startswith("$")])

    found = []

    def walk(block, path, nets):
        for tokens in blocks[block]["lines"]:
            if not tokens[0].startswith("x"):
                continue
            if len(tokens) > 5 and tokens[5].startswith("sg13_hv_"):
                drain, gate, source = (nets.get(t, t) for t in tokens[1:4])
                found.append((f"{path}.{tokens[0]}", tokens[5], gate, drain, source))
                continue
            cell = next((t for t in reversed(tokens) if t in blocks), None)
            if cell:
                ports = blocks[cell]["ports"]
                inner = dict(zip(ports, (nets.get(t, t) for t in tokens[1:1 + len(ports)])))
                walk(cell, f"{path}.{tokens[0]}", inner)

    walk(top, "xdut", {})
    return found


BENCHES = {"integrator": ("si_int2", "integrator.sp", []),
           "resonator": ("resonator", "resonator.sp", [ROOT / "cells" / "resonator.spice"])}


def judged(device):
    """Signal-path devices: not a switch, dummy, capacitor or diode."""
    _, _, gate, drain, source = device
    return not CONTROLS.match(gate) and drain != source and drain != gate


def run(run_dir, out_dir, ib):
    bench = run_dir.parent.name
    top, circuit_file, includes = BENCHES[bench]
    cells = (run_dir / "cells.spice").read_text()
    found = [d for d in devices(cells + "".join(p.read_text() for p in includes), top) if judged(d)]
    saves = []
    for path, model, *_ in found:
        saves += [f"@n.{path}.n{model}[vds]", f"@n.{path}.n{model}[vdss]"]
    # parameters go into the deck's own .param line, because a reset after
    # alterparam leaves the saved device quantities at zero
    circuit = (ROOT / "benches" / circuit_file).read_text()
    extra = " cm=0 force=0" if bench == "resonator" else ""
    circuit = re.sub(r"^\.param .*$", f".param period={PERIOD:g} ib={ib:g} pulse={8 * ib:g}{extra}", circuit,
                     count=1, flags=re.M)
    name = f"sat_{bench}_{round(ib * 1e7)}"
    deck = "\n".join([f"* saturation at held states, ib {ib:g}",
                      f".include {run_dir / 'header.spice'}",
                      f".include {run_dir / 'cells.spice'}",
                      *[f".include {path}" for path in includes],
                      circuit,
                      ".control", "set num_threads=1", "save " + " ".join(saves),
                      f"tran 1n {STOP:g}", f"write {name}.raw " + " ".join(saves),
                      ".endc", ".end", ""])
    (out_dir / f"{name}.sp").write_text(deck)

    # the kit's device models load from the run's own ngspice start-up file
    (out_dir / ".spiceinit").write_text((run_dir.parents[2] / "spice" / ".spiceinit").read_text())
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=out_dir, capture_output=True, text=True)
    (out_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"saturation: ngspice failed, see {out_dir / (name + '.log')}")

    traces = read_raw(out_dir / f"{name}.raw")
    time = trace(traces, "time")
    # end of every phase from the pulse on, states between -0.8 J and +0.8 J
    instants = np.arange(3, int(STOP / (PERIOD / 2))) * PERIOD / 2 - 3e-9
    rows = []
    for path, model, *_ in found:
        vds = np.abs(trace(traces, f"v(@n.{path}.n{model}[vds])"))
        vdss = np.abs(trace(traces, f"v(@n.{path}.n{model}[vdss])"))
        margin = np.interp(instants, time, vds - vdss)
        rows.append((margin.min(), path, instants[margin.argmin()]))
    rows.sort()
    print(f"ib {ib:g}: least vds - vdsat at the end of each phase")
    for margin, path, instant in rows:
        print(f"  {path:28s} {1e3 * margin:8.1f} mV at {1e9 * instant:6.1f} ns")
    return rows[0][0]


def main():
    if len(sys.argv) < 3:
        sys.exit(__doc__)
    run_dir = pathlib.Path(sys.argv[1]).resolve()
    out_dir = pathlib.Path(sys.argv[2]).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    currents = [float(value) for value in sys.argv[3:]] or [10e-6, 12.5e-6]
    least = min(run(run_dir, out_dir, ib) for ib in currents)
    print(f"sat_margin_mv = {1e3 * least:.1f}")


if __name__ == "__main__":
    main()
