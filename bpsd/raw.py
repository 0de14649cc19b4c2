#------------------------------------------------------------------------------
# raw.py  ngspice raw-file and log readers with strict checks
#------------------------------------------------------------------------------
import os
import re

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


def read_raw(path):
    """Return every trace of an ngspice raw file as a float array, keyed by lower-case name."""
    if not os.path.isfile(path):
        raise RawFileError(f"{path}: no such raw file")
    if os.path.getsize(path) == 0:
        raise RawFileError(f"{path}: empty raw file")

    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        names = raw.get_trace_names()
        traces = {name.lower(): np.real(np.asarray(raw.get_trace(name).get_wave(), dtype=complex))
                  for name in names}
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: unreadable raw file ({error})") from error

    # spicelib can return short traces from a cut ASCII file without complaint
    lengths = {len(values) for values in traces.values()}
    if len(lengths) != 1 or 0 in lengths:
        raise RawFileError(f"{path}: traces of unequal or zero length {sorted(lengths)}")
    for name, values in traces.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: trace {name} holds NaN or infinite values")
    if "time" in traces:
        traces["time"] = np.abs(traces["time"])
        if np.any(np.diff(traces["time"]) < 0):
            raise RawFileError(f"{path}: time runs backwards")
    return traces


def trace(traces, name):
    """One trace by name, failing loudly when the deck did not save it."""
    key = name.lower()
    if key not in traces:
        raise RawFileError(f"trace {name} missing (have: {', '.join(sorted(traces))})")
    return traces[key]


def run_counts(log):
    """Newton iterations and time points of a transient, from ngspice's rusage lines."""
    counts = dict(re.findall(r"^Transient (iterations|timepoints) = (\d+)\s*$", log, re.M))
    if set(counts) != {"iterations", "timepoints"}:
        raise RawFileError("ngspice log holds no transient iteration and time-point counts")
    return int(counts["iterations"]), int(counts["timepoints"])


def last_time(path):
    """Time of the last whole point of a binary raw file that ngspice is still writing."""
    try:
        with open(path, "rb") as stream:
            head = b""
            while not head.endswith(b"Binary:\n"):
                line = stream.readline()
                if not line:
                    raise RawFileError(f"{path}: no binary section")
                head += line
            offset = stream.tell()
            size = os.fstat(stream.fileno()).st_size
            text = head.decode("ascii", errors="replace")
            variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", text, re.M)
            first = re.search(r"^Variables:\s*\n\s*0\s+(\S+)", text, re.M)
            if not variables or not first or first.group(1) != "time" or "Flags: real" not in text:
                raise RawFileError(f"{path}: not a real transient raw file")
            width = 8 * int(variables.group(1))
            points = (size - offset) // width
            if points == 0:
                return 0.0
            stream.seek(offset + (points - 1) * width)
            return abs(float(np.frombuffer(stream.read(8), dtype="<f8")[0]))
    except OSError as error:
        raise RawFileError(f"{path}: {error}") from error
