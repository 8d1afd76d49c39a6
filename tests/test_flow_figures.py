import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from flow_figures import FigureError, figures  # noqa: E402

SLOW = {"setup": 29.9, "hold": 0.73, "recovery": 29.5, "removal": 4.65, "output_setup": 47.9, "output_hold": 1.67}
FAST = {"setup": 30.0, "hold": 0.22, "recovery": 29.8, "removal": 4.93, "output_setup": 49.3, "output_hold": 0.57}
DRC = """violation type: Short
\tsrcs: net:_04_ inst:_58_
\tbbox = (18.0850, 36.4650) - (18.2050, 36.6350) on Layer li1
violation type: Min Area
\tsrcs: net:gap\\[1\\]
\tbbox = (16.7050, 36.4650) - (16.8750, 36.6350) on Layer li1
"""


def write(work, slow=SLOW, fast=FAST, routed="antenna 1\nunrouted 3\n", drc=DRC):
    for corner, values in (("slow", slow), ("fast", fast)):
        (work / ("sta_%s.txt" % corner)).write_text("".join("%s %s\n" % item for item in values.items()))
    (work / "routed.txt").write_text(routed)
    (work / "drc.rpt").write_text(drc)
    return work


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flow_figures.py"), str(work)],
                          capture_output=True, text=True)


def test_known_answer(tmp_path):
    slacks, counts, worst, violations = figures(write(tmp_path))
    assert slacks["slow"]["removal"] == 4.65
    assert counts == {"drc": 2, "antenna": 1, "unrouted": 3}
    assert worst == 0.22
    assert violations == 6


def test_clean_design_counts_zero(tmp_path):
    assert figures(write(tmp_path, routed="antenna 0\nunrouted 0\n", drc=""))[3] == 0


@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_worst_found_at_either_corner(tmp_path, corner):
    low = dict(SLOW if corner == "slow" else FAST, recovery=-0.31)
    other = FAST if corner == "slow" else SLOW
    slow, fast = (low, other) if corner == "slow" else (other, low)
    assert figures(write(tmp_path, slow=slow, fast=fast))[2] == -0.31


def test_figures_printed(tmp_path):
    result = run(write(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if " = " in line]
    assert lines == ["worst_slack_ns = 0.2200", "violations = 6"]


@pytest.mark.parametrize("change", [
    lambda work: (work / "sta_fast.txt").unlink(),
    lambda work: (work / "drc.rpt").unlink(),
    lambda work: (work / "routed.txt").write_text("antenna 0\n"),
    lambda work: (work / "routed.txt").write_text("antenna 0\nunrouted 0\nunrouted 0\n"),
    lambda work: (work / "routed.txt").write_text("antenna -1\nunrouted 0\n"),
    lambda work: (work / "routed.txt").write_text("antenna 0.5\nunrouted 0\n"),
    lambda work: (work / "sta_slow.txt").write_text("setup 1\n"),
    lambda work: (work / "sta_slow.txt").write_text(
        (work / "sta_slow.txt").read_text().replace("hold 0.73", "hold nan")),
    lambda work: (work / "sta_slow.txt").write_text(
        (work / "sta_slow.txt").read_text().replace("hold 0.73", "hold: 0.73 ns")),
    lambda work: (work / "drc.rpt").write_text(DRC + "Number of violations 2\n"),
])
def test_missing_or_garbled_input_fails(tmp_path, change):
    change(write(tmp_path))
    with pytest.raises(FigureError):
        figures(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
