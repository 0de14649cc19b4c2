#!/usr/bin/env python3
#------------------------------------------------------------------------------
# progress.py  Progress of the whole-modulator transient
#------------------------------------------------------------------------------
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from bpsd.raw import RawFileError, last_time  # noqa: E402
from modulator import FIT_LAST, PERIOD, RELEASE  # noqa: E402

POLL_S       = 20
REPORT_EVERY = 6            # polls between lines, two minutes
POLLS        = 360          # two hours, past the bench's own limit


def main():
    raw = pathlib.Path(sys.argv[1])
    stop = RELEASE + (FIT_LAST + 1) * PERIOD
    start = time.monotonic()
    for poll in range(POLLS):
        time.sleep(POLL_S)
        if poll % REPORT_EVERY != REPORT_EVERY - 1 or not raw.is_file():
            continue
        try:
            simulated = last_time(raw)
        except RawFileError:
            continue
        minutes = (time.monotonic() - start) / 60
        print(f"== {simulated * 1e6:5.1f} of {stop * 1e6:.1f} us simulated after {minutes:.0f} min",
              flush=True)


if __name__ == "__main__":
    main()
