#!/usr/bin/env python3
#------------------------------------------------------------------------------
# modulator.py  Whole-modulator tone testbench on transistors
#------------------------------------------------------------------------------
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bpsd import FULL_SCALE_A  # noqa: E402
from bpsd.raw import RawFileError, read_raw, run_counts, trace  # noqa: E402
from bpsd.spectrum import db_ratio, sine_fit  # noqa: E402
from bpsd.waves import held  # noqa: E402

# ------------------------------------------------------------------------------
# Stimulus and record
# ------------------------------------------------------------------------------
PERIOD         = 100e-9
RAMP           = 0.2e-6     # supply ramp
RELEASE        = 0.6e-6     # reset falls, tone starts
SETTLE_CLOCKS  = 64
FIT_CLOCKS     = 256
TONE_HZ        = 2.51e6
LEVEL_DBFS     = -6.0
SOURCE_OHM     = 20e3
SOURCE_FARAD   = 0.5e-12
MIXER_CM       = 0.75       # near the input stage's own input voltage
BIT_INSTANT    = 0.90       # of the period after clk rises: y is valid in ph2
END_OF_PH1     = 0.52       # ph1 ends 55 ns after clk rises, ph1e 2 ns earlier
END_OF_PH2     = 1.02

# memory devices of every integrator, both sides: a telescopic si_memcell holds
# one cell (two instances an integrator), a folded one both cells
INTEGRATORS = {"xi1": "si_int1", "xi2": "si_int2"}
MEMORY = ("xmmp", "xmmn")
MEMORY_FOLDED = ("xmap", "xman", "xmbp", "xmbn")


def subckt_lines(lines, name):
    start = next((i for i, line in enumerate(lines)
                  if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        return None
    end = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    return [line.split("$")[0].split() for line in lines[start + 1:end]]


def state_probes(netlist):
    """{label: [probes]}: drain currents that add up to one memory device.

    A schematic integrator holds its memory cells, whose devices are probed by
    name. A drawn one is flat and renumbered (and a device may be split into
    fingers), so its memory devices are found by their nets: the gate and the
    drain that the schematic gives them, as the extraction names them (node
    ap of XA becomes xa_ap).
    """
    lines = [line for line in pathlib.Path(netlist).read_text().splitlines() if line.strip()]
    source = lines if subckt_lines(lines, "si_memcell") else \
        (ROOT / "cells" / "si_memcell.spice").read_text().splitlines()
    cell = subckt_lines(source, "si_memcell")
    header = next(line for line in source if line.lower().split()[:2] == [".subckt", "si_memcell"])
    ports = header.lower().split()[2:]
    names = MEMORY_FOLDED if any(t and t[0].lower() == "xmap" for t in cell) else MEMORY
    memory = {t[0].lower(): (t[1].lower(), t[2].lower(), t[3].lower())
              for t in cell if t and t[0].lower() in names}
    if not memory:
        raise SystemExit("modulator: no memory device in si_memcell")
    probes = {}
    for integrator, name in INTEGRATORS.items():
        body = subckt_lines(lines, name)
        if body is None:
            raise SystemExit(f"modulator: no .subckt {name} in {netlist}")
        instances = {t[0].lower(): dict(zip(ports, [n.lower() for n in t[1:-1]]))
                     for t in body if t and t[-1].lower() == "si_memcell"}
        for resonator in ("xres1", "xres2"):
            path = f"xcore.{resonator}.{integrator}"
            if instances:
                for inst in instances:
                    for device in memory:
                        probes[f"{path}.{inst}.{device}"] = [
                            f"@n.{path}.{inst}.{device}.nsg13_hv_nmos[ids]"]
                continue
            schematic = (ROOT / "cells" / f"{name}.spice").read_text().splitlines()
            cells = {t[0].lower(): dict(zip(ports, [n.lower() for n in t[1:-1]]))
                     for t in subckt_lines(schematic, name) if t and t[-1].lower() == "si_memcell"}
            for inst, nets in cells.items():
                for device, terminals in memory.items():
                    # the extraction may name drain and source either way round;
                    # the kit's PSP gives ids in the channel's own direction
                    drain, gate, source = (nets.get(n, f"{inst}_{n}") for n in terminals)
                    want = (gate, {drain, source})
                    found = [f"@n.{path}.{t[0].lower()}.nsg13_hv_nmos[ids]" for t in body
                             if len(t) > 5 and t[0][0] in "xX"
                             and (t[2].lower(), {t[1].lower(), t[3].lower()}) == want]
                    if not found:
                        raise SystemExit(f"modulator: no device of {path} on drain and gate {want}")
                    probes[f"{path}.{inst}.{device}"] = found
    return probes


FIT_FIRST = SETTLE_CLOCKS
FIT_LAST = SETTLE_CLOCKS + FIT_CLOCKS


def deck(env, stop):
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env["SIGNOFF_VDDD"])
    amplitude = FULL_SCALE_A * 10 ** (LEVEL_DBFS / 20) / 2
    stdcell = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    saves = " ".join(["v(bs_pin)", "i(vsupply)", "i(vsupplyd)", "v(clk_pin)"]
                     + [p for group in state_probes(env["SIGNOFF_NETLIST"]).values() for p in group])
    return f"""* bpsd_core tone at {LEVEL_DBFS} dBFS, {TONE_HZ / 1e6} MHz
.include {env['SIGNOFF_HEADER']}
.include {env['SIGNOFF_NETLIST']}
.include {stdcell}
.include {ROOT / 'cells' / 'resonator.spice'}
.include {ROOT / 'cells' / 'bpsd_core.spice'}

* supplies ramp up, reference from vdd
vsupply  vdd  0 PWL(0 0 {RAMP} {vdd})
vsupplyd vddd 0 PWL(0 0 {RAMP} {vddd})
rref     vdd  iref_pin 10meg
cref     iref_pin 0 1p

* The reference is enabled once vdd is up. Ramped together with vdd it forces
* current into an unpowered bias block and the transient stops.
iref     vdd  iref_pin PWL(0 0 {RAMP} 0 {1.5 * RAMP} 50u)

* clock and reset through the kit's buffers
vclk  clk_src 0 PULSE(0 {vddd} {RAMP} 0.2n 0.2n {PERIOD / 2 - 0.2e-9} {PERIOD})
vrst  rst_src 0 PWL(0 0 {RAMP} {vddd} {RELEASE} {vddd} {RELEASE + 1e-9} 0)
xbclk clk_pin clk_src vddd 0 sg13g2_buf_4
xbrst rst_pin rst_src vddd 0 sg13g2_buf_1

* mixer: Norton source per side, 20 kOhm || 0.5 pF to its common mode
vmix  mix_cm 0 PWL(0 0 {RAMP} {MIXER_CM})
iinp  mix_cm in_p SIN(0 {amplitude} {TONE_HZ} {RELEASE})
iinn  mix_cm in_n SIN(0 {-amplitude} {TONE_HZ} {RELEASE})
rmixp in_p mix_cm {SOURCE_OHM}
rmixn in_n mix_cm {SOURCE_OHM}
cmixp in_p mix_cm {SOURCE_FARAD}
cmixn in_n mix_cm {SOURCE_FARAD}

xcore in_p in_n iref_pin clk_pin rst_pin bs_pin vddd vdd 0 bpsd_core
xbbs  bs_load bs_pin vddd 0 sg13g2_buf_1

* Trapezoidal integration stops with "timestep too small" in this circuit, and
* gear at reltol 1e-4 needs about three times the CPU time of these settings.
* At the default abstol of 1 pA the reference node, 10 MOhm to vdd, fails to
* converge just after clock edges.
.options method=gear reltol=1e-3 trtol=20 abstol=1e-10 klu acct

* Batch mode streams the raw file while the transient runs, so the main job
* can show its progress, and acct prints the iteration and time-point counts.
* Steps that grow inside a clock-generator transition end the run with
* "timestep too small" (2 ns at ff_cold on the schematic, 1 ns at tt with the
* extracted si_int2), so every step is bounded to 0.5 ns.
.save {saves}
.tran 1n {stop} 0 0.5n
.end
"""


def main():
    env = os.environ
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    stop = RELEASE + (FIT_LAST + 1) * PERIOD
    (folder / "modulator.sp").write_text(deck(env, stop))
    cpu, iterations, points = simulate(folder)
    measure(folder, env, stop)
    print(f"cpu_s = {cpu:.1f}")
    print(f"tran_iterations = {iterations}")
    print(f"tran_points = {points}")


def simulate(folder, minutes=55):
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    try:
        # stays under the bench's own limit of 60 minutes, so a slow corner fails here, named
        result = subprocess.run(["ngspice", "-b", "-r", "modulator.raw", "modulator.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        sys.exit(f"modulator: ngspice ran past {minutes} minutes")
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    log = result.stdout + result.stderr
    (folder / "modulator.log").write_text(log)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"modulator: ngspice failed, see {folder / 'modulator.log'}")

    # Newton iterations and time points repeat exactly, CPU seconds follow the host
    try:
        iterations, points = run_counts(log)
    except RawFileError as error:
        sys.exit(f"modulator: {error}, see {folder / 'modulator.log'}")
    return cpu, iterations, points


def measure(folder, env, stop):
    traces = read_raw(folder / "modulator.raw")
    time = trace(traces, "time")
    if time[-1] < stop * 0.999:
        sys.exit(f"modulator: transient stopped at {time[-1]:.4g} s of {stop:.4g} s")

    # bits, +-1, one a clock
    clock_starts = RELEASE + PERIOD * np.arange(FIT_LAST)
    vddd = float(env["SIGNOFF_VDDD"])
    bits = np.where(held(time, trace(traces, "v(bs_pin)"), clock_starts + BIT_INSTANT * PERIOD)
                    > vddd / 2, 1.0, -1.0)
    np.savetxt(folder / "bits.txt", bits, fmt="%d")

    amplitude, _ = sine_fit(bits[FIT_FIRST:FIT_LAST], TONE_HZ)
    tone_in = 10 ** (LEVEL_DBFS / 20)
    print(f"tone_fit_fs = {amplitude:.5f}")
    print(f"tone_err_db = {db_ratio(amplitude, tone_in):.3f}")

    window = (time >= clock_starts[FIT_FIRST]) & (time <= clock_starts[-1] + PERIOD)
    supply = -(trace(traces, "i(vsupply)") + trace(traces, "i(vsupplyd)"))
    average = np.trapezoid(supply[window], time[window]) / (time[window][-1] - time[window][0])
    print(f"idd_ma = {average * 1e3:.3f}")

    # held state over the cell's own bias, at the end of both phases
    instants = np.concatenate([clock_starts[FIT_FIRST:] + END_OF_PH1 * PERIOD,
                               clock_starts[FIT_FIRST:] + END_OF_PH2 * PERIOD])
    peaks = []
    for group in state_probes(env["SIGNOFF_NETLIST"]).values():
        current = np.abs(held(time, sum(trace(traces, f"i({probe})") for probe in group), instants))
        bias = current.mean()
        peaks.append(np.abs(current - bias).max() / bias)
    print(f"state_peak_pct = {100 * max(peaks):.2f}")


if __name__ == "__main__":
    main()
