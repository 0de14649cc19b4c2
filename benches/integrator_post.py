#------------------------------------------------------------------------------
# integrator_post.py  eps_mem figures from the integrator testbench
#------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from bpsd.eps import pole_error, settling_error
from bpsd.raw import RawFileError, read_raw, trace
from bpsd.waves import held

FAILED = 1000.0
CLOCKS = 14


def tap_held(path, period, count):
    traces = read_raw(path)
    time = trace(traces, "time")
    tap = trace(traces, "i(vmp)") - trace(traces, "i(vmn)")

    # taps of si_int2 are valid in ph1, read 3 ns before it falls
    instants = np.arange(2, 2 + count) * period + period / 2 - 3e-9
    if instants[-1] > time[-1]:
        raise RawFileError(f"{path}: ends at {time[-1]:.3g} s, before {instants[-1]:.3g} s")
    return held(time, tap, instants)


def raw_path(folder, current, period, kind):
    suffix = "" if kind == "small" else f"_{kind}"
    return os.path.join(folder, f"int_{current}_t{round(period * 1e9)}{suffix}.raw")


def first_held(folder, current, level, period):
    """First held tap value, less the offset of the run without the pulse."""
    pulse = tap_held(raw_path(folder, current, period, level), period, 1)
    base = tap_held(raw_path(folder, current, period, "base"), period, 1)
    return pulse[0] - base[0]


def errors(folder, current, level):
    short = tap_held(raw_path(folder, current, 100e-9, level), 100e-9, CLOCKS - 2)
    eps_gq = pole_error(short, skip=2)
    eps_s = settling_error(first_held(folder, current, level, 100e-9),
                           first_held(folder, current, level, 300e-9))
    return eps_gq, eps_s, eps_gq + eps_s


def report(folder, levels=("small", "large")):
    """eps_mem at both currents for each pulse level run, and the worst of them."""
    worst = None
    for current in ("j100", "j125"):
        for level in levels:
            name = current if level == "small" else f"{current}_{level}"
            try:
                eps_gq, eps_s, eps_mem = errors(folder, current, level)
            except (RawFileError, ValueError) as error:
                print(f"integrator_post: {name}: {error}", file=sys.stderr)
                eps_gq = eps_s = eps_mem = FAILED / 100
            print(f"eps_gq_pct_{name} = {100 * eps_gq:.4f}")
            print(f"eps_s_pct_{name} = {100 * eps_s:.4f}")
            print(f"eps_mem_pct_{name} = {100 * eps_mem:.4f}")
            if worst is None or abs(eps_mem) > abs(worst):
                worst = eps_mem
    print(f"eps_mem_pct = {100 * worst:.4f}")


def main():
    report(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    main()
