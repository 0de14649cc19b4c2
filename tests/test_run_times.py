#------------------------------------------------------------------------------
# test_run_times.py  Testbench run times from run folders
#------------------------------------------------------------------------------
import os
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from run_times import RunTimeError, bench_runs, table  # noqa: E402

START = 1.8e9


def make_run(spec, bench, folder, minutes):
    """A run folder whose first file is written at START and its last minutes later."""
    path = spec / bench / folder
    path.mkdir(parents=True)
    first, last = path / "header.spice", path / "bench.log"
    first.write_text("* header\n")
    last.write_text("done\n")
    os.utime(first, (START, START))
    os.utime(last, (START + 60 * minutes, START + 60 * minutes))


def test_minutes_and_samples(tmp_path):
    spec = tmp_path / "spec"
    make_run(spec, "integrator", "tt", 3.5)
    make_run(spec, "integrator", "ff_cold_sample_2", 2.0)
    make_run(spec, "resonator", "ss_hot", 7.25)
    runs = bench_runs(spec)
    assert runs["integrator"] == [("ff_cold", 2, pytest.approx(2.0)), ("tt", None, pytest.approx(3.5))]
    assert runs["resonator"] == [("ss_hot", None, pytest.approx(7.25))]


def test_longest_in_both_orders(tmp_path):
    for order in ((1.0, 9.0), (9.0, 1.0)):
        spec = tmp_path / f"spec_{order[0]}"
        make_run(spec, "modulator", "ff_cold", order[0])
        make_run(spec, "modulator", "tt", order[1])
        line = next(line for line in table(spec).splitlines() if line.startswith("modulator"))
        fields = line.split()
        assert fields[1:5] == ["2", "0", "10.0", "9.0"]
        assert fields[5] == ("tt" if order[1] > order[0] else "ff_cold")


def test_missing_and_unfinished_fail(tmp_path):
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path / "spec")
    (tmp_path / "spec").mkdir()
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path / "spec")
    folder = tmp_path / "spec" / "clkgen" / "tt"
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text("* header\n")
    with pytest.raises(RunTimeError):
        bench_runs(tmp_path / "spec")
