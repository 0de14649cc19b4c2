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


def main():
    env = os.environ
    folder = env["SIGNOFF_DIR"]

    # A mismatch sample takes the 1 FS pulse alone, because the pulse of 80 % of J
    # in every sample puts CI past its time limit.
    levels = ("small", "large") if not env.get("SIGNOFF_SEED") else ("small",)
    chosen = runs(levels)
    text = deck(env, "integrator testbench", [], ROOT / "benches" / "integrator.sp", chosen,
                ["i(vmp)", "i(vmn)"])
    try:
        simulate(folder, "integrator", text, chosen)
    except RunError as error:
        sys.exit(f"integrator: {error}")
    integrator_post.report(folder, levels)


if __name__ == "__main__":
    main()
