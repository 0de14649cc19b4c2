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
from bpsd.runs import RunError, deck, simulate  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
T100_STOP = 1600e-9        # 14 held outputs and the common-mode decay
T300_STOP = 1100e-9        # first held output at three times the period
BASE_STOP = 400e-9

# A mismatch sample stops each run at the ph1 fall just after its last held
# output, which leaves every held value as it was.
SAMPLE_STOPS = (1550e-9, 1050e-9, 350e-9)


def pulse_runs(levels, stops=(T100_STOP, T300_STOP, BASE_STOP)):
    """(raw name, parameters, stop) for both currents, without and with each pulse."""
    t100_stop, t300_stop, base_stop = stops
    runs = []
    for current, ib in CURRENTS.items():
        quiet = {"ib": ib, "pulse": 0, "cm": 0, "force": 0}
        runs.append((f"res_{current}_t100_base", quiet | {"period": 100e-9}, base_stop))
        runs.append((f"res_{current}_t300_base", quiet | {"period": 300e-9}, t300_stop))
        for level in levels:
            suffix = "" if level == "small" else "_large"
            pulse = resonator_post.PULSES[current, level]
            runs.append((f"res_{current}_t100{suffix}", quiet | {"period": 100e-9, "pulse": pulse, "cm": 1},
                         t100_stop))
            runs.append((f"res_{current}_t300{suffix}", quiet | {"period": 300e-9, "pulse": pulse}, t300_stop))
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
    # puts CI past its time limit. It keeps its own runs without the pulse, because
    # taking the offset ahead of a later pulse moved eps_res by up to 0.02 % in a
    # sample (CI notes, section 5).
    nominal = not env.get("SIGNOFF_SEED")
    levels = ("small", "large") if nominal else ("small",)
    if nominal:
        runs = pulse_runs(levels) + [RECOVER]
    else:
        runs = pulse_runs(levels, SAMPLE_STOPS)
    text = deck(env, "resonator testbench", [ROOT / "cells" / "resonator.spice"],
                ROOT / "benches" / "resonator.sp", runs, SAVES)
    try:
        simulate(folder, "resonator", text, runs)
    except RunError as error:
        sys.exit(f"resonator: {error}")

    resonator_post.report(folder, recovery=nominal, levels=levels)


if __name__ == "__main__":
    main()
