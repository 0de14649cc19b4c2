#!/usr/bin/env python3
#------------------------------------------------------------------------------
# resonator.py  Resonator pulse, common-mode and recovery runs
#------------------------------------------------------------------------------
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import resonator_post  # noqa: E402
from bpsd.clocks import alter_lines, clock_pwl, window_pwl  # noqa: E402
from bpsd.runs import RunError, deck, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
T100_STOP = 1600e-9        # 14 held outputs and the common-mode decay
T300_STOP = 1100e-9        # first held output at three times the period


def pulse_runs(levels):
    """(raw name, parameters, stop) for both currents, without and with each pulse."""
    runs = []
    for current, ib in CURRENTS.items():
        quiet = {"ib": ib, "pulse": 0, "cm": 0, "force": 0}
        runs.append((f"res_{current}_t100_base", quiet | {"period": 100e-9}, 400e-9))
        runs.append((f"res_{current}_t300_base", quiet | {"period": 300e-9}, T300_STOP))
        for level in levels:
            suffix = "" if level == "small" else "_large"
            pulse = resonator_post.PULSES[current, level]
            runs.append((f"res_{current}_t100{suffix}", quiet | {"period": 100e-9, "pulse": pulse, "cm": 1},
                         T100_STOP))
            runs.append((f"res_{current}_t300{suffix}", quiet | {"period": 300e-9, "pulse": pulse}, T300_STOP))
    return runs


def sample_runs(vdd):
    """Pulse run and long-phase run of a mismatch sample, for both currents."""
    edges = resonator_post.LONG_EDGES
    clock = resonator_post.LONG_PULSE_CLOCK
    start, end = edges[2 * clock - 1] + 10e-9, edges[2 * clock + 1] + 9e-9
    runs = []
    for current, ib in CURRENTS.items():
        quiet = {"ib": ib, "period": 100e-9, "pulse": 0, "cm": 0, "force": 0}
        pulse = resonator_post.PULSES[current, "small"]
        sources = clock_pwl(edges, vdd) | {"idp": window_pwl(start, end, pulse),
                                           "idn": window_pwl(start, end, -pulse)}
        runs.append((f"res_{current}_t100", quiet | {"pulse": pulse, "cm": 1}, resonator_post.SAMPLE_STOP))
        runs.append((f"res_{current}_long", quiet, resonator_post.LONG_STOP, alter_lines(sources)))
    return runs


# forced common-mode clipping, for a row judged at the corners only
RECOVER = ("res_j100_recover", {"ib": 10e-6, "period": 100e-9, "pulse": 0, "cm": 0, "force": 100e-6}, 1700e-9)

# dump diodes of both integrators, which starve when the tap currents disagree
SAVES = ["i(vmp)", "i(vmn)", "v(xdut.xi1.dump)", "v(xdut.xi2.dump)"]


def main():
    env = os.environ
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    # A mismatch sample is judged on eps_res alone. It skips the recovery run and
    # takes the 1 FS pulse alone, because the pulse of 80 % of J in every sample
    # puts CI past its time limit, and gets its offsets and its long-phase
    # response from one run (CI notes, section 5).
    nominal = not env.get("SIGNOFF_SEED")
    levels = ("small", "large") if nominal else ("small",)
    if nominal:
        runs = pulse_runs(levels) + [RECOVER]
    else:
        runs = sample_runs(float(env["SIGNOFF_VDD"]))
    text = deck(env, "resonator testbench", [ROOT / "cells" / "resonator.spice"],
                ROOT / "benches" / "resonator.sp", runs, SAVES)
    try:
        simulate(folder, "resonator", text, runs)
    except RunError as error:
        sys.exit(f"resonator: {error}")

    if nominal:
        resonator_post.report(folder, recovery=True, levels=levels)
    else:
        resonator_post.report(folder, recovery=False, levels=levels, sample=True)


if __name__ == "__main__":
    main()
