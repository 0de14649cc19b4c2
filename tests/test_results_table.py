#------------------------------------------------------------------------------
# test_results_table.py  README results table on a small signoff run
#------------------------------------------------------------------------------
import json
import pathlib
import subprocess
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "scripts"))

from results_table import ResultsError, table  # noqa: E402

CONFIG = """
[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "Open-loop gain"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -2
max = 2
unit = "mV"
about = "Input offset"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Open-loop gain | at least 50 | 48.5 | dB | ss_hot | 48.5 | 61.0 | missed on the schematic |
| Input offset | at least -2, at most 2 | 0.8 | mV | tt | 0.8 | 0.8 | met on the schematic |
"""


@pytest.fixture
def run(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "amp.toml").write_text(CONFIG)
    (tmp_path / "signoff" / "pending").write_text("amp:spec:gain   short at ss_hot\n")
    folder = tmp_path / "build" / "signoff" / "amp"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\ngain,tt,61.0,dB,schematic\ngain,ss_hot,48.5,dB,schematic\n"
        "offset,tt,0.8,mV,schematic\n")
    items = [{"name": "gain", "status": "fail", "text": f"48.5 dB at ss_hot; see {tmp_path}/build"},
             {"name": "offset", "status": "pass", "text": "0.8 mV at tt"}]
    (folder / "report.json").write_text(json.dumps({"checks": {"spec": {"items": items}}}))
    subprocess.run(["git", "init", "-q", str(tmp_path)], check=True)
    subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=ci", "-c", "user.email=ci@localhost",
                    "commit", "-q", "--allow-empty", "-m", "start"], check=True)
    return folder


def test_rows_figures_and_misses(run):
    lines, notes, commit = table(run)
    assert lines[2] == "| Open-loop gain | >= 50 dB | 61.0 dB | 48.5 dB, ss_hot | missed on the schematic, pending |"
    assert lines[3] == "| Input offset | +-2 mV | 0.8 mV | 0.8 mV, tt | met on the schematic |"
    assert notes == ["- `gain`: 48.5 dB at ss_hot"]
    assert len(commit) == 7


def test_garbled_or_missing_table_fails(run):
    (run / "spec" / "table.md").write_text(TABLE.replace("| 0.8 | mV | tt |", "| 0.8 | mV |"))
    with pytest.raises(ResultsError):
        table(run)
    (run / "spec" / "table.md").write_text(TABLE.replace("Input offset", "Offset"))
    with pytest.raises(ResultsError):
        table(run)
    (run / "spec" / "table.md").unlink()
    with pytest.raises(OSError):
        table(run)
