#!/usr/bin/env python3
#------------------------------------------------------------------------------
# solver_check.py  Tone figure against a tighter solver tolerance
#------------------------------------------------------------------------------
import contextlib
import hashlib
import io
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import modulator  # noqa: E402
from record_benchmark import commit, figures, run_name  # noqa: E402

TITLE = "Whole-modulator solver check"
TOLERANCE_DB = 0.1
TIGHT = {"reltol": "1e-4"}
MAX_STEP = "0.25n"
TIGHT_MINUTES = 300          # about three times the testbench's run


def tight_deck(env, stop):
    """The testbench's deck at reltol 1e-4, with every step bounded to 0.25 ns."""
    text = modulator.deck(env, stop)
    options = re.search(r"^\.options .*$", text, re.M)
    if not options or "reltol=1e-3" not in options.group(0):
        sys.exit("solver_check: the testbench's .options line has no reltol=1e-3 to tighten")
    text = text.replace(options.group(0), options.group(0).replace("reltol=1e-3", f"reltol={TIGHT['reltol']}"))
    tran = re.search(r"^\.tran (\S+) (\S+) 0 (\S+)$", text, re.M)
    if not tran:
        sys.exit("solver_check: the testbench has no .tran line with a maximum step")
    return text.replace(tran.group(0), f".tran {tran.group(1)} {tran.group(2)} 0 {MAX_STEP}")


def fingerprint(deck):
    """The tight run's deck lines and every file it includes; a run with the same is reused."""
    digest = hashlib.sha256()
    for line in deck.splitlines():
        if line.strip() and not line.startswith("*"):
            digest.update(line.encode())
    for path in re.findall(r"^\.include (\S+)$", deck, re.M):
        digest.update(pathlib.Path(path).read_bytes())
    return f"* fingerprint {digest.hexdigest()} commit {commit()}"


def simulate(folder, env, stop):
    deck = tight_deck(env, stop)
    mark = fingerprint(deck)
    done = folder / "tight.log"
    if done.is_file() and done.read_text().split(" commit ")[0] == mark.split(" commit ")[0]:
        print(f"solver_check: reusing the tight run in {folder}, same deck, header and cells")
        return done.read_text()

    (folder / "modulator.sp").write_text(deck)
    os.environ.update(env)
    cpu, iterations, points = modulator.simulate(folder, minutes=TIGHT_MINUTES)

    # the testbench's own measurement, on this run's raw file
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        modulator.measure(folder, env, stop)
    text = printed.getvalue() + f"cpu_s = {cpu:.1f}\ntran_iterations = {iterations}\ntran_points = {points}\n"
    with open(folder / "modulator.log", "a") as log:
        log.write(text)
    return mark + "\n" + text


def main():
    deck_run = pathlib.Path(sys.argv[1]).resolve()
    folder = ROOT / "build" / "solver_check"
    folder.mkdir(parents=True, exist_ok=True)

    # the corner's header, netlist and start-up file from the testbench's own run
    spiceinit = deck_run.parents[2] / "spice"
    env = dict(os.environ, SIGNOFF_HEADER=str(deck_run / "header.spice"),
               SIGNOFF_NETLIST=str(deck_run / "cells.spice"), SIGNOFF_DIR=str(folder),
               SIGNOFF_VDD="3.3", SIGNOFF_VDDD="1.2", SPICE_USERINIT_DIR=str(spiceinit))
    for needed in (deck_run / "header.spice", deck_run / "cells.spice", spiceinit / ".spiceinit",
                   deck_run / "command.log"):
        if not needed.is_file():
            sys.exit(f"solver_check: {needed} is missing; run make modulator first")
    if "* tt" not in (deck_run / "header.spice").read_text().splitlines()[0]:
        sys.exit("solver_check: the testbench run is not at tt")

    # the settings of the run compared against, as its own deck gave them
    base_deck = (deck_run / "modulator.sp").read_text()
    settings = [re.search(pattern, base_deck, re.M) for pattern in (r"^\.options (.*)$", r"^\.tran (.*)$")]
    if not all(settings):
        sys.exit(f"solver_check: no .options or .tran line in {deck_run / 'modulator.sp'}")
    base_options, base_tran = (match.group(1) for match in settings)

    stop = modulator.RELEASE + (modulator.FIT_LAST + 1) * modulator.PERIOD
    (folder / "tight.log").write_text(simulate(folder, env, stop))
    base = figures(deck_run / "command.log")
    tight = figures(folder / "tight.log")
    made_on = (folder / "tight.log").read_text().splitlines()[0].split(" commit ")[-1]
    delta = tight["tone_err_db"] - base["tone_err_db"]
    verdict = "within" if abs(delta) < TOLERANCE_DB else "outside"

    rows = [("Fitted tone less input (dB)", "tone_err_db", "{:.3f}"),
            ("Largest held state over J (%)", "state_peak_pct", "{:.2f}"),
            ("Supply current (mA)", "idd_ma", "{:.3f}"),
            ("Newton iterations", "tran_iterations", "{:.0f}"),
            ("Time points", "tran_points", "{:.0f}"),
            ("ngspice CPU time (s)", "cpu_s", "{:.0f}")]
    table = "\n".join(f"   * - {label}\n     - {fmt.format(base[key])}\n     - {fmt.format(tight[key])}"
                      for label, key, fmt in rows)
    text = f"""{TITLE}
{'=' * len(TITLE)}

Generated by ``scripts/solver_check.py`` (``make solver-check``). Do not edit by hand.

The whole modulator on transistors (si_int2 extracted, the other blocks from schematics) was simulated at tt with the testbench's
solver settings in ``{run_name(deck_run)}`` (``.options {base_options}``, ``.tran {base_tran}``),
and again with reltol {TIGHT['reltol']} and every
time step bounded to {MAX_STEP}s in ``{run_name(folder)}``, on commit ``{made_on}``. The
fitted tone of the two runs differs by {delta:+.3f} dB, {verdict} the {TOLERANCE_DB} dB that the
testbench's settings are allowed to move it.

.. list-table::
   :header-rows: 1

   * - Figure
     - Testbench settings
     - reltol {TIGHT['reltol']}, step {MAX_STEP}s
{table}
"""
    (ROOT / "doc" / "solver_check.rst").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
