#------------------------------------------------------------------------------
# resonator_post.py  eps_res, pulse signs and common-mode decay
#------------------------------------------------------------------------------
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from bpsd.eps import resonator_fit, settling_error
from bpsd.raw import RawFileError, read_raw, trace
from bpsd.waves import held

FAILED = 1000.0
# pulse a side, 1 FS and 80 % of J
PULSES = {("j100", "small"): 25e-6, ("j100", "large"): 80e-6,
          ("j125", "small"): 25e-6, ("j125", "large"): 100e-6}
FIRST_CLOCK = 2
CLOCKS = 14
CM_CLOCK = 4
CM_WAIT = 10
FORCE_END = 4
RECOVER_WAIT = 12
RECOVER_LIMIT = 2e-6


def output_held(path, period, first, count):
    traces = read_raw(path)
    time = trace(traces, "time")
    plus, minus = trace(traces, "i(vmp)"), trace(traces, "i(vmn)")

    # the output is valid in ph1, read 3 ns before it falls
    instants = np.arange(first, first + count) * period + period / 2 - 3e-9
    if instants[-1] > time[-1]:
        raise RawFileError(f"{path}: ends at {time[-1]:.3g} s, before {instants[-1]:.3g} s")
    return held(time, plus - minus, instants), held(time, (plus + minus) / 2, instants)


def signs_ok(values, pulse):
    """Differential output against 0, +1, 0, -1, 0, +1 times the pulse, within 10 %."""
    expected = 2 * pulse * np.array([0, 1, 0, -1, 0, 1])
    return bool(np.all(np.abs(values[:6] - expected) <= 0.2 * pulse))


def raw_path(folder, current, period, kind):
    suffix = "" if kind == "small" else f"_{kind}"
    return os.path.join(folder, f"res_{current}_t{round(period * 1e9)}{suffix}.raw")


def first_output(folder, current, level, period):
    """First output after the pulse, less the offset response of a run without it."""
    pulse, _ = output_held(raw_path(folder, current, period, level), period, FIRST_CLOCK + 1, 1)
    base, _ = output_held(raw_path(folder, current, period, "base"), period, FIRST_CLOCK + 1, 1)
    return pulse[0] - base[0]


def figures(folder, current, level):
    short, common = output_held(raw_path(folder, current, 100e-9, level), 100e-9, FIRST_CLOCK, CLOCKS)

    # a resonator passes settling error four times into its first output
    eps_s = settling_error(first_output(folder, current, level, 100e-9),
                           first_output(folder, current, level, 300e-9)) / 4
    # tap and bias mismatch leave a constant input, whose ringing would bias the fit
    eps_res, eps_mem = resonator_fit(short, eps_s, skip=1, offset=True)

    # the held common mode alternates from clock to clock, so the baseline is
    # taken two clocks before the first response, at the same parity
    response = CM_CLOCK + 1 - FIRST_CLOCK
    baseline = common[response - 2]
    first = common[response] - baseline
    later = common[response + CM_WAIT] - baseline
    if abs(first) < 1e-6:
        raise ValueError(f"{current}: no common-mode response ({first:.3g} A)")
    return eps_res, eps_mem, eps_s, signs_ok(short, PULSES[current, level]), abs(later / first)


def recovered(folder):
    """1 when the common mode is back within RECOVER_LIMIT of its quiet level
    RECOVER_WAIT clocks after the forcing current stops."""
    path = os.path.join(folder, "res_j100_recover.raw")
    _, quiet = output_held(path, 100e-9, 0, 2)
    _, forced = output_held(path, 100e-9, FORCE_END + 1, RECOVER_WAIT)
    if np.max(np.abs(forced[:2] - quiet)) < 5e-6:
        raise ValueError("recovery run: the forcing current did not move the common mode")

    # compare at the same parity as the quiet pair, clocks 0 and 1
    last = forced[-2:]
    if (FORCE_END + 1 + RECOVER_WAIT - 2) % 2:
        last = last[::-1]
    return bool(np.all(np.abs(last - quiet) <= RECOVER_LIMIT))


def worse(a, b):
    return a if abs(a) >= abs(b) else b


def dump_minimum(folder, levels):
    """Lowest voltage of either integrator's dump diode over the pulse runs."""
    lowest = np.inf
    for current, level in PULSES:
        if level not in levels:
            continue
        for period in (100e-9, 300e-9):
            traces = read_raw(raw_path(folder, current, period, level))
            for integrator in ("xi1", "xi2"):
                lowest = min(lowest, trace(traces, f"v(xdut.{integrator}.dump)").min())
    return lowest


def report(folder, recovery=True, levels=("small", "large")):
    eps_res = eps_mem = None
    signs, decay = True, 0.0
    for current, level in PULSES:
        if level not in levels:
            continue
        name = current if level == "small" else f"{current}_large"
        try:
            res, mem, eps_s, ok, cm = figures(folder, current, level)
        except (RawFileError, ValueError) as error:
            print(f"resonator_post: {name}: {error}", file=sys.stderr)
            res = mem = eps_s = FAILED / 100
            ok, cm = False, FAILED
        print(f"eps_res_pct_{name} = {100 * res:.4f}")
        print(f"eps_mem_res_pct_{name} = {100 * mem:.4f}")
        print(f"eps_s_res_pct_{name} = {100 * eps_s:.4f}")
        print(f"cm_decay_{name} = {cm:.4f}")
        eps_res = res if eps_res is None else worse(eps_res, res)
        eps_mem = mem if eps_mem is None else worse(eps_mem, mem)
        signs, decay = signs and ok, max(decay, cm)

    print(f"eps_res_pct = {100 * eps_res:.4f}")
    print(f"eps_mem_res_pct = {100 * eps_mem:.4f}")
    print(f"pulse_signs_ok = {int(signs)}")
    print(f"cm_decay = {decay:.4f}")
    try:
        print(f"dump_v_min = {dump_minimum(folder, levels):.4f}")
    except RawFileError as error:
        print(f"resonator_post: {error}", file=sys.stderr)
        print(f"dump_v_min = {-FAILED:.4f}")
    if not recovery:
        return

    try:
        recover = recovered(folder)
    except (RawFileError, ValueError) as error:
        print(f"resonator_post: {error}", file=sys.stderr)
        recover = False
    print(f"cm_recover_ok = {int(recover)}")


def main():
    report(os.environ.get("SIGNOFF_DIR", "."))


if __name__ == "__main__":
    main()
