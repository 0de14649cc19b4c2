#!/usr/bin/env python3
#------------------------------------------------------------------------------
# resonator.py  Resonator pulse, common-mode and recovery runs
#------------------------------------------------------------------------------
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import resonator_post  # noqa: E402

# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
CURRENTS = {"j100": 10e-6, "j125": 12.5e-6}
T100_STOP = 1600e-9        # 14 held outputs and the common-mode decay
T300_STOP = 1100e-9        # first held output at three times the period


def pulse_runs():
    """name, ib, period, pulse a side, common-mode pulse, forcing current, stop"""
    runs = []
    for current, ib in CURRENTS.items():
        runs.append((f"res_{current}_t100_base", ib, 100e-9, 0, 0, 0, 400e-9))
        runs.append((f"res_{current}_t300_base", ib, 300e-9, 0, 0, 0, T300_STOP))
        for level in ("small", "large"):
            suffix = "" if level == "small" else "_large"
            pulse = resonator_post.PULSES[current, level]
            runs.append((f"res_{current}_t100{suffix}", ib, 100e-9, pulse, 1, 0, T100_STOP))
            runs.append((f"res_{current}_t300{suffix}", ib, 300e-9, pulse, 0, 0, T300_STOP))
    return runs


# forced common-mode clipping, for a row judged at the corners only
RECOVER = ("res_j100_recover", 10e-6, 100e-9, 0, 0, 100e-6, 1700e-9)

# dump diodes of both integrators, which starve when the tap currents disagree
DUMPS = ["v(xdut.xi1.dump)", "v(xdut.xi2.dump)"]


def deck(env, runs):
    lines = [f"* resonator testbench at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             f".include {ROOT / 'cells' / 'resonator.spice'}",
             (ROOT / "benches" / "resonator.sp").read_text(),
             ".control", "set num_threads=1", "save i(vmp) i(vmn) " + " ".join(DUMPS)]
    for name, ib, period, pulse, cm, force, stop in runs:
        lines += ["",
                  f"alterparam ib = {ib:g}", f"alterparam period = {period:g}",
                  f"alterparam pulse = {pulse:g}", f"alterparam cm = {cm:g}",
                  f"alterparam force = {force:g}",
                  "reset", f"tran 1n {stop:g}", f"write {name}.raw i(vmp) i(vmn) " + " ".join(DUMPS)]
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    env = os.environ
    folder = pathlib.Path(env["SIGNOFF_DIR"])

    # A mismatch sample is judged on eps_res alone, so it skips the recovery run.
    nominal = not env.get("SIGNOFF_SEED")
    runs = pulse_runs() + ([RECOVER] if nominal else [])
    (folder / "resonator.sp").write_text(deck(env, runs))
    result = subprocess.run(["ngspice", "-b", "resonator.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "resonator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        sys.exit(f"resonator: ngspice failed, see {folder / 'resonator.log'}")
    missing = [name for name, *_ in runs if not (folder / f"{name}.raw").is_file()]
    if missing:
        sys.exit(f"resonator: no raw file from {', '.join(missing)}, see {folder / 'resonator.log'}")

    resonator_post.report(folder, recovery=nominal)


if __name__ == "__main__":
    main()
