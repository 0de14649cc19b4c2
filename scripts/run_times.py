#!/usr/bin/env python3
#------------------------------------------------------------------------------
# run_times.py  Testbench run times of a signoff run
#------------------------------------------------------------------------------
import argparse
import pathlib
import re
import sys

SAMPLE = re.compile(r"^(?P<corner>.+?)(?:_sample_(?P<sample>\d+))?$")


class RunTimeError(Exception):
    pass


#------------------------------------------------------------------------------
# Runs
#------------------------------------------------------------------------------
def run_minutes(folder):
    """Time from the first file that signoff writes into a run folder to the last one the run writes."""
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise RunTimeError(f"{folder}: fewer than two files, so the run left no end time")
    return (max(stamps) - min(stamps)) / 60.0


def bench_runs(spec):
    """{bench: [(corner, sample or None, minutes)]} from the spec folder of a run."""
    if not spec.is_dir():
        raise RunTimeError(f"{spec}: no spec folder")
    benches = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        runs = []
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            match = SAMPLE.match(folder.name)
            sample = int(match["sample"]) if match["sample"] else None
            runs.append((match["corner"], sample, run_minutes(folder)))
        if not runs:
            raise RunTimeError(f"{bench}: no run folder")
        benches[bench.name] = runs
    if not benches:
        raise RunTimeError(f"{spec}: no testbench folder")
    return benches


#------------------------------------------------------------------------------
# Table
#------------------------------------------------------------------------------
def table(spec):
    benches = bench_runs(spec)
    lines = [f"{'testbench':<14}{'runs':>6}{'samples':>9}{'total min':>11}{'longest min':>13}  longest run",
             "-" * 70]
    total = 0.0
    for name, runs in benches.items():
        longest = max(runs, key=lambda run: run[2])
        minutes = sum(run[2] for run in runs)
        samples = sum(1 for run in runs if run[1] is not None)
        where = longest[0] + (f" sample {longest[1]}" if longest[1] is not None else "")
        lines.append(f"{name:<14}{len(runs):>6}{samples:>9}{minutes:>11.1f}{longest[2]:>13.1f}  {where}")
        total += minutes
    lines += ["-" * 70, f"{'all':<14}{sum(len(r) for r in benches.values()):>6}{'':>9}{total:>11.1f}"]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Run time of each testbench run, one thread each")
    parser.add_argument("run", type=pathlib.Path, help="output folder of a signoff run (build/signoff/NAME)")
    args = parser.parse_args()
    try:
        print(f"Testbench run times in {args.run} (minutes of one thread a run, from the run folders' files)")
        print(table(args.run / "spec"))
    except (RunTimeError, OSError) as error:
        sys.exit(f"run_times: {error}")


if __name__ == "__main__":
    main()
