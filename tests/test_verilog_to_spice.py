import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from verilog_to_spice import NetlistError, convert  # noqa: E402

CASES = ROOT / "tests" / "cases"
KIT_SPICE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


@pytest.fixture(scope="module")
def kit():
    # a missing kit must fail, not skip
    assert KIT_SPICE.is_file(), "no sky130_fd_sc_hd SPICE at %s" % KIT_SPICE
    return KIT_SPICE.read_text()


def own_cells():
    return (CASES / "cells.spice").read_text()


def own_netlist():
    return (CASES / "cells.v").read_text()


def test_kit_cells_in_kit_pin_order(kit):
    text = convert((CASES / "gates.v").read_text(), kit)
    assert text.splitlines() == [
        ".subckt pair CLK A B RST_N Y Q VDIG VSS",
        "X_1_ A B VSS VSS VDIG VDIG Y sky130_fd_sc_hd__nand2_1",
        "Xflop_0_ CLK Y RST_N VSS VSS VDIG VDIG Q sky130_fd_sc_hd__dfrtp_1",
        ".ends pair",
    ]


def test_pin_order_follows_the_library():
    lines = convert(own_netlist(), own_cells()).splitlines()
    assert lines[0] == ".subckt order P R S T VDIG VSS"
    assert lines[1] == "Xu1 w R P VSS VSS VDIG VDIG cell_nand"
    assert lines[2] == "Xu2 VDIG T S w P VSS VDIG VSS u2_Q_N_open cell_flop"


def test_supply_names_are_options():
    lines = convert(own_netlist(), own_cells(), power="VCC", ground="GND").splitlines()
    assert lines[0] == ".subckt order P R S T VCC GND"
    assert lines[1] == "Xu1 w R P GND GND VCC VCC cell_nand"


@pytest.mark.parametrize("old, new, message", [
    ("cell_nand u1", "cell_nor u1", "not in the library"),
    (".B(r), ", "", "pin B of u1 is not connected"),
    (".B(r)", ".B(1'b0)", "tie cell"),
    (".B(r)", ".C(r)", "has no pin C"),
    (".A(p), .B(r)", ".A(p) .B(r)", "expected ')'"),
    ("wire w;", "wire w", "expected ';'"),
    ("wire w;", "wire w; @", "cannot read"),
    ("endmodule", "", "ends early"),
    ("input s;", "", "without a direction"),
    ("wire w;", "wire w;\n  assign p = r;", "joins ports"),
    (".Y(w)", ".Y(T)", "both become node"),
])
def test_bad_netlist_fails(old, new, message):
    netlist = own_netlist()
    assert old in netlist
    with pytest.raises(NetlistError, match=re.escape(message)):
        convert(netlist.replace(old, new, 1), own_cells())


def test_command_fails_and_writes_nothing(tmp_path):
    source = tmp_path / "bad.v"
    source.write_text(own_netlist().replace("cell_nand", "cell_nor"))
    library = tmp_path / "cells.spice"
    library.write_text(own_cells())
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "verilog_to_spice.py"),
                             str(source), str(library), str(output)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "cell_nor" in result.stderr
    assert not output.exists()
