#------------------------------------------------------------------------------
# integrator_post.py  eps_mem figures from the integrator testbench
#------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from bpsd.clocks import ph1_end, phase_edges
from bpsd.eps import pole_error, ramp_ahead, settling_error
from bpsd.raw import RawFileError, read_raw, trace
from bpsd.waves import held

FAILED = 1000.0
CLOCKS = 14

#------------------------------------------------------------------------------
# Mismatch samples
#------------------------------------------------------------------------------
# The long-phase pulse follows clocks 2 and 3 of offset ramp, and only the
# phases that carry it to the held tap last 150 ns.
SAMPLE_HELD      = 8
LONG_PULSE_CLOCK = 3
LONG_EDGES  = phase_edges(100e-9, 2 * LONG_PULSE_CLOCK + 4,
                          (2 * LONG_PULSE_CLOCK + 1, 2 * LONG_PULSE_CLOCK + 2), 150e-9)
SAMPLE_STOP = (SAMPLE_HELD + 1) * 100e-9 + 50e-9
LONG_STOP   = ph1_end(LONG_EDGES, LONG_PULSE_CLOCK + 1)


def tap_at(path, instants):
    traces = read_raw(path)
    time = trace(traces, "time")
    tap = trace(traces, "i(vmp)") - trace(traces, "i(vmn)")
    if instants[-1] > time[-1]:
        raise RawFileError(f"{path}: ends at {time[-1]:.3g} s, before {instants[-1]:.3g} s")
    return held(time, tap, instants)


def tap_held(path, period, count):
    # taps of si_int2 are valid in ph1, read 3 ns before it falls
    return tap_at(path, np.arange(2, 2 + count) * period + period / 2 - 3e-9)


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


def sample_errors(folder, current):
    """eps_gq, eps_s and eps_mem of a mismatch sample at the 1 FS pulse."""
    short = tap_held(os.path.join(folder, f"int_{current}_t100.raw"), 100e-9, SAMPLE_HELD)
    eps_gq = pole_error(short, skip=2)

    clocks = np.arange(2, LONG_PULSE_CLOCK + 2)
    long = tap_at(os.path.join(folder, f"int_{current}_long.raw"), ph1_end(LONG_EDGES, clocks) - 3e-9)
    offsets, response = long[:-1], long[-1]

    # Both runs are alike up to clock 3, so the long run's clock 2 is the offset
    # under the first held value of the pulse run.
    eps_s = settling_error(short[0] - offsets[0], response - ramp_ahead(offsets))
    return eps_gq, eps_s, eps_gq + eps_s


def print_worst(cases):
    """Each case's eps figures as name = value, then the worst eps_mem of them.

    cases is a list of (name, function returning eps_gq, eps_s, eps_mem)."""
    worst = None
    for name, measure in cases:
        try:
            eps_gq, eps_s, eps_mem = measure()
        except (RawFileError, ValueError) as error:
            print(f"integrator_post: {name}: {error}", file=sys.stderr)
            eps_gq = eps_s = eps_mem = FAILED / 100
        print(f"eps_gq_pct_{name} = {100 * eps_gq:.4f}")
        print(f"eps_s_pct_{name} = {100 * eps_s:.4f}")
        print(f"eps_mem_pct_{name} = {100 * eps_mem:.4f}")
        if worst is None or abs(eps_mem) > abs(worst):
            worst = eps_mem
    print(f"eps_mem_pct = {100 * worst:.4f}")


def report_sample(folder):
    """eps_mem of a mismatch sample at both currents, and the worse of them."""
    print_worst([(current, lambda current=current: sample_errors(folder, current))
                 for current in ("j100", "j125")])


def report(folder, levels=("small", "large")):
    """eps_mem at both currents for each pulse level run, and the worst of them."""
    print_worst([(current if level == "small" else f"{current}_{level}",
                  lambda current=current, level=level: errors(folder, current, level))
                 for current in ("j100", "j125") for level in levels])


def main():
    report(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    main()
