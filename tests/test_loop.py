import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402

WRITTEN = """* Intermediate Transient Solution
* Circuit: * zarin_vref loop gains
* Recorded at simulation time: 0
.ic v(vref) = 1.49716
.ic v(xh.xdut.xrldo.g) = 0.648817
.ic v(m.xh.xbuf_en.x0.msky130_fd_pr__nfet_01v8#body) = 0
"""


def test_node_values_become_nodesets():
    assert loop.nodesets(WRITTEN) == [".nodeset v(vref)=1.49716", ".nodeset v(xh.xdut.xrldo.g)=0.648817"]


def test_garbled_line_is_refused():
    with pytest.raises(ValueError):
        loop.nodesets(WRITTEN.replace(".ic v(vref) = 1.49716", ".ic v(vref) 1.49716"))


def test_empty_file_is_refused():
    with pytest.raises(ValueError):
        loop.nodesets("* Intermediate Transient Solution\n")
