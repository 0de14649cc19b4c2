#!/usr/bin/env python3
#------------------------------------------------------------------------------
# integrator.py  Pulse runs of si_int2 for eps_mem
#------------------------------------------------------------------------------
import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import integrator_post  # noqa: E402
from bpsd.clocks import alter_lines, clock_pwl, clock_start, window_pwl  # noqa: E402
from bpsd.runs import RunError, deck, simulate  # noqa: E402

CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
SMALL_PULSE = 25e-6          # a side, 1 FS
LARGE_IB    = 8              # ib a side, 80 % of J
T100_STOP = 1400e-9
T300_STOP = 800e-9


def runs(levels):
    """(raw name, parameters, stop) for both currents, without and with each pulse."""
    found = []
    for current, ib in CURRENTS.items():
        found.append((f"int_{current}_t100_base", {"ib": ib, "period": 100e-9, "pulse": 0}, 300e-9))
        found.append((f"int_{current}_t300_base", {"ib": ib, "period": 300e-9, "pulse": 0}, T300_STOP))
        for level in levels:
            suffix = "" if level == "small" else f"_{level}"
            pulse = SMALL_PULSE if level == "small" else LARGE_IB * ib
            found.append((f"int_{current}_t100{suffix}", {"ib": ib, "period": 100e-9, "pulse": pulse}, T100_STOP))
            found.append((f"int_{current}_t300{suffix}", {"ib": ib, "period": 300e-9, "pulse": pulse}, T300_STOP))
    return found


def sample_runs(vdd):
    """Pulse run and long-phase run of a mismatch sample, for both currents."""
    edges = integrator_post.LONG_EDGES
    clock = integrator_post.LONG_PULSE_CLOCK
    start, end = clock_start(edges, clock) + 10e-9, clock_start(edges, clock + 1) + 9e-9
    sources = clock_pwl(edges, vdd) | {"iinp": window_pwl(start, end, SMALL_PULSE),
                                       "iinn": window_pwl(start, end, -SMALL_PULSE)}
    found = []
    for current, ib in CURRENTS.items():
        found.append((f"int_{current}_t100", {"ib": ib, "period": 100e-9, "pulse": SMALL_PULSE},
                      integrator_post.SAMPLE_STOP))
        found.append((f"int_{current}_long", {"ib": ib, "period": 100e-9, "pulse": 0},
                      integrator_post.LONG_STOP, alter_lines(sources)))
    return found


def main():
    env = os.environ
    folder = env["SIGNOFF_DIR"]

    # A mismatch sample takes the 1 FS pulse alone, because the pulse of 80 % of J
    # in every sample puts CI past its time limit, and gets its offsets and its
    # long-phase response from one run (CI notes, section 5).
    sample = bool(env.get("SIGNOFF_SEED"))
    levels = ("small",) if sample else ("small", "large")
    chosen = sample_runs(float(env["SIGNOFF_VDD"])) if sample else runs(levels)
    text = deck(env, "integrator testbench", [], ROOT / "benches" / "integrator.sp", chosen,
                ["i(vmp)", "i(vmn)"])
    try:
        simulate(folder, "integrator", text, chosen)
    except RunError as error:
        sys.exit(f"integrator: {error}")
    if sample:
        integrator_post.report_sample(folder)
    else:
        integrator_post.report(folder, levels)


if __name__ == "__main__":
    main()
