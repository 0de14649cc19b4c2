#------------------------------------------------------------------------------
# runs.py  Testbench decks of several transient runs
#------------------------------------------------------------------------------
import pathlib
import subprocess


class RunError(Exception):
    pass


def deck(env, title, includes, circuit, runs, saves):
    """A deck of the corner's header, netlist and circuit, then one transient a run.

    Each run is (raw-file name, {parameter: value}, stop time), and may add a list of
    control lines that go between the reset and the transient."""
    lines = [f"* {title} at {env['SIGNOFF_CORNER']}",
             f".include {env['SIGNOFF_HEADER']}",
             f".include {env['SIGNOFF_NETLIST']}",
             *[f".include {path}" for path in includes],
             pathlib.Path(circuit).read_text(),
             ".control", "set num_threads=1", "save " + " ".join(saves)]
    for name, parameters, stop, *alters in runs:
        lines.append("")
        lines += [f"alterparam {key} = {value:g}" for key, value in parameters.items()]
        lines += ["reset", *(alters[0] if alters else []), f"tran 1n {stop:g}",
                  f"write {name}.raw " + " ".join(saves), "rusage trantime traniter tranpoints"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(folder, name, text, runs):
    """Run the deck in folder, failing on an ngspice error or a missing raw file."""
    folder = pathlib.Path(folder)
    (folder / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stderr.lower():
        raise RunError(f"ngspice failed, see {folder / (name + '.log')}")
    missing = [run for run, *_ in runs if not (folder / f"{run}.raw").is_file()]
    if missing:
        raise RunError(f"no raw file from {', '.join(missing)}, see {folder / (name + '.log')}")
