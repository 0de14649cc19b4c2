#------------------------------------------------------------------------------
# test_raw.py  Raw-file reader on a real, a cut and a garbled file
#------------------------------------------------------------------------------
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from bpsd.raw import RawFileError, last_time, read_raw, run_counts, trace
from bpsd.waves import crossings, held

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def raw_file(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(CASES / "rc_step.sp", folder)
    result = subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True,
                            capture_output=True, text=True, timeout=60)
    (folder / "rc_step.log").write_text(result.stdout + result.stderr)
    path = folder / "rc_step.raw"
    assert path.is_file(), "ngspice wrote no raw file"
    return path


def test_reads_time_and_time_constant(raw_file):
    traces = read_raw(raw_file)
    time, output = trace(traces, "time"), trace(traces, "v(b)")
    # one time constant of 10 kOhm and 100 fF after the 1 ns step starts, plus half its edge
    at_tau = held(time, output, [1.25e-9 + 1e-9])[0]
    assert at_tau == pytest.approx(1 - np.exp(-1), abs=0.02)
    assert crossings(time, output, 0.5)[0] == pytest.approx(1.25e-9 + np.log(2) * 1e-9, abs=0.05e-9)


def test_truncated_file_fails(raw_file, tmp_path):
    cut = tmp_path / "cut.raw"
    data = raw_file.read_bytes()
    cut.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_garbled_header_fails(raw_file, tmp_path):
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(raw_file.read_bytes().replace(b"No. Points", b"No. Pints"))
    with pytest.raises(RawFileError):
        read_raw(garbled)


def test_missing_file_and_trace_fail(raw_file, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "empty.raw")
    with pytest.raises(RawFileError):
        trace(read_raw(raw_file), "v(nothing)")


def test_sample_outside_waveform_fails(raw_file):
    traces = read_raw(raw_file)
    with pytest.raises(ValueError):
        held(traces["time"], traces["v(b)"], [1.0])


def test_run_counts_from_log(raw_file):
    iterations, points = run_counts((raw_file.parent / "rc_step.log").read_text())
    rows = trace(read_raw(raw_file), "time").size
    # every accepted point is a raw row, and a point takes one to ten Newton iterations
    assert rows <= points < 2 * rows
    assert points < iterations < 10 * points


def test_run_counts_missing_or_garbled_fail():
    with pytest.raises(RawFileError):
        run_counts("Transient iterations for the last time point = 0\n")
    with pytest.raises(RawFileError):
        run_counts("Transient iterations = 1128\nTransient timepoints = many\n")


def test_last_time_of_whole_and_growing_file(raw_file, tmp_path):
    time = trace(read_raw(raw_file), "time")
    assert last_time(raw_file) == pytest.approx(40e-9, rel=1e-12)

    # a file cut inside a point, as while ngspice writes it, gives the point before
    data = raw_file.read_bytes()
    offset = data.index(b"Binary:\n") + len(b"Binary:\n")
    width = 8 * 4
    cut = tmp_path / "growing.raw"
    cut.write_bytes(data[:offset + 10 * width + width // 2])
    assert last_time(cut) == time[9]
    cut.write_bytes(data[:offset])
    assert last_time(cut) == 0.0


def test_last_time_missing_or_garbled_fails(raw_file, tmp_path):
    with pytest.raises(RawFileError):
        last_time(tmp_path / "absent.raw")
    data = raw_file.read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"Flags: real", b"Flags: complex"))
    with pytest.raises(RawFileError):
        last_time(garbled)
    garbled.write_bytes(data[:data.index(b"Binary:")])
    with pytest.raises(RawFileError):
        last_time(garbled)
