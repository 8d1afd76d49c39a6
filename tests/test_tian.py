import cmath
import math
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tian  # noqa: E402

CASES = ROOT / "tests" / "cases"


def ring_margin(gain):
    """Phase margin of three equal real poles with a DC loop gain of gain**3."""
    return 180 - 3 * math.degrees(math.atan(math.sqrt(gain ** 2 - 1)))


def run_ring(tmp_path, gm, invert_last=False):
    text = (CASES / "ring3.cir").read_text()
    text = text.replace(".param gm=1.5m", ".param gm=%g" % gm)
    if invert_last:
        text = text.replace("g3 n1 0 n3 0", "g3 0 n1 n3 0")
    deck, moved = tian.split_net(text, None, "n1", "ring")
    deck += tian.parameter_line(["ring"]) + "\n.control\nop\n"
    deck += "\n".join(tian.control_lines([("ring", "", "n1")], 1e3, 1e9, 50))
    deck += "\n.endc\n.end\n"
    (tmp_path / "ring.cir").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "ring.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return tian.loop_gain_from_files(tmp_path / "tian_v_ring.txt", tmp_path / "tian_i_ring.txt")


@pytest.fixture(autouse=True)
def require_ngspice():
    # a missing simulator must fail, not skip
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_ring_margin_matches_theory(tmp_path):
    freqs, gains = run_ring(tmp_path, 1.5e-3)
    assert gains[0].real == pytest.approx(1.5 ** 3, rel=0.01)
    assert tian.phase_margin(freqs, gains) == pytest.approx(ring_margin(1.5), abs=0.5)


def test_ring_twice_the_gain(tmp_path):
    freqs, gains = run_ring(tmp_path, 3e-3)
    assert tian.phase_margin(freqs, gains) == pytest.approx(ring_margin(3.0), abs=0.5)
    assert ring_margin(3.0) < 0


def test_ring_crossover(tmp_path):
    freqs, gains = run_ring(tmp_path, 1.5e-3)
    expected = math.sqrt(1.5 ** 2 - 1) / (2 * math.pi * 1e3 * 1e-9)
    assert tian.crossover(freqs, gains) == pytest.approx(expected, rel=0.02)


def test_positive_feedback_latches(tmp_path):
    freqs, gains = run_ring(tmp_path, 1.5e-3, invert_last=True)
    assert gains[0].real < -1
    assert tian.phase_margin(freqs, gains) == -180.0


def polar(points):
    return [magnitude * cmath.exp(1j * math.radians(phase)) for magnitude, phase in points]


def test_worst_of_several_crossings_either_order():
    freqs = [1, 10, 100, 1000, 10000, 100000]
    # three crossings; the phase is flat across the first and the last
    late_worst = polar([(10, -10), (10, -100), (0.5, -100), (0.5, -140), (2, -140), (0.1, -140)])
    early_worst = polar([(10, -10), (10, -140), (0.5, -140), (0.5, -100), (2, -100), (0.1, -100)])
    assert tian.phase_margin(freqs, late_worst) == pytest.approx(40)
    assert tian.phase_margin(freqs, early_worst) == pytest.approx(40)
    assert len(tian._crossings(late_worst)) == 3
    assert tian.crossover(freqs, late_worst) > tian.crossover(freqs, early_worst) * 0.99


def test_no_crossing_gives_none():
    freqs = [1, 10, 100]
    assert tian.phase_margin(freqs, [0.5, 0.4, 0.1]) is None
    assert tian.crossover(freqs, [0.5, 0.4, 0.1]) is None


def test_split_moves_gates_and_resistor_ends_only():
    text = (CASES / "mos_split.cir").read_text()
    split, moved = tian.split_net(text, "stage", "g", "fvf")
    assert sorted(moved) == ["xmp", "xms", "xrf"]
    lines = split.lower().splitlines()
    assert any(l.startswith("xmd g g vdd") for l in lines)
    assert any(l.startswith("xmp out g__tian vdd") for l in lines)
    assert any(l.startswith("xrf g__tian mid vss") for l in lines)
    assert any(l.startswith("cc g vss") for l in lines)
    assert "vtian_fvf g__tian g dc 0 ac {tian_v_fvf}" in lines
    # the other subcircuit keeps its own net g
    assert any(l.startswith("xm1 a g b b") for l in lines)


def test_split_refuses_unknown_net_and_cell():
    text = (CASES / "mos_split.cir").read_text()
    with pytest.raises(tian.NetlistError):
        tian.split_net(text, "stage", "nosuchnet")
    with pytest.raises(tian.NetlistError):
        tian.split_net(text, "nosuchcell", "g")
    with pytest.raises(tian.NetlistError):
        tian.split_net(text, "stage", "vdd")


def test_garbled_and_missing_results(tmp_path):
    good_v = tmp_path / "v.txt"
    good_i = tmp_path / "i.txt"
    good_v.write_text(" frequency a a b b\n 1 1 0 1 0\n 10 1 0 1 0\n")
    good_i.write_text(" frequency c c\n 1 -0.5 0\n 10 -0.5 0\n")
    tian.loop_gain_from_files(good_v, good_i)

    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency a a b b\n 1 1 0 1\n 10 1 0 1 0\n")
    with pytest.raises(ValueError):
        tian.loop_gain_from_files(garbled, good_i)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(ValueError):
        tian.loop_gain_from_files(good_v, empty)
    with pytest.raises(OSError):
        tian.loop_gain_from_files(tmp_path / "absent.txt", good_i)
    with pytest.raises(ValueError):
        tian.phase_margin([1, 10], [complex("nan"), 1])


def test_loop_bench_fails_without_its_inputs(tmp_path):
    env = {"PATH": "/usr/bin:/bin:/usr/local/bin", "SIGNOFF_DIR": str(tmp_path)}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    env.update({"SIGNOFF_HEADER": str(tmp_path / "h.spice"), "SIGNOFF_NETLIST": str(tmp_path / "absent.spice")})
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_split_reads_quoted_parameters():
    text = (CASES / "mos_split.cir").read_text()
    split, moved = tian.split_net(text, "quoted", "g", "q")
    assert moved == ["xmq"]
    assert "xmq out g__tian vdd vdd sky130_fd_pr__pfet_g5v0d10v5" in split
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in split


def test_split_port_moves_the_outside_loads_too():
    text = (CASES / "port_split.cir").read_text()
    cells, top = tian.split_port(text, "amp", "out", text, "top", "xamp", "bg")
    cells = cells.lower()
    assert ".subckt amp vdd vss out out__tian" in cells
    assert "xrcore out__tian tap vss" in cells
    assert "cmiller out bias 1p" in cells
    assert "vtian_bg" not in cells.split(".subckt top")[0]
    top = top.lower().split(".subckt top")[1]
    assert "xamp vdd vss out out__tian amp" in top
    assert "xfilter out__tian filtered vss lowpass" in top
    assert "vtian_bg out__tian out dc 0 ac {tian_v_bg}" in top
    with pytest.raises(tian.NetlistError):
        tian.split_port(text, "amp", "out", text, "top", "xnone", "bg")
