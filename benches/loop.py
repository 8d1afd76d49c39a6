#!/usr/bin/env python3
"""Phase margins of the bandgap, RLDO outer and FVF loops of zarin_vref."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import tian  # noqa: E402

# figure, subcircuit, net, path of the probe in the bench, and the instance
# and parent subcircuit across whose boundary the net is split
#
# VBG is split across the bandgap's boundary because the bandgap runs from
# VREF: with only the core cut, VBG -> VFILT -> VREF -> output stage -> VBG
# stays closed, is positive at low frequency and leaves right-half-plane
# poles in the return ratio. VSET and G are split across the RLDO core's
# boundary so that the limiter and floor in the schematic leaf stay on the
# load side, and so that the drawn core can be its extraction.
LOOPS = [
    ("bg", "vref_bandgap", "VBG", "xh.xdut", "xbandgap", "vref_analog"),
    ("rldo", "vref_rldo_core", "VSET", "xh.xdut.xrldo", "xcore", "vref_rldo"),
    ("fvf", "vref_rldo_core", "G", "xh.xdut.xrldo", "xcore", "vref_rldo"),
]

NODE_VALUE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)$", re.IGNORECASE)

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

FIXTURE = """vsrc src 0 {vdd}
vdig vdig 0 {vdig}
vdrv vdig_drv 0 {vdig}
ven en_in 0 {vdig}
vselbg selbg_in 0 %(selbg)s
vselref selref_in 0 0
xh src vrect vdig vdig_drv en_in selbg_in selref_in tpad vref zarin_harness
ineighbour vrect 0 20m
badc vref 0 i = %(iload)s * max(min(v(vref) / 1.4, 1), 0)
"""


def environment(name, default=None):
    value = os.environ.get(name, default)
    if value is None:
        raise SystemExit("loop: %s is not set" % name)
    return value


def build_deck(header, netlist_text, tmode, iload, control):
    cells = netlist_text
    top = (ROOT / "spice" / "vref_analog.spice").read_text()
    top += (ROOT / "spice" / "vref_rldo.spice").read_text()
    for tag, subckt, net, _, instance, parent in LOOPS:
        cells, top = tian.split_port(cells, subckt, net, top, parent, instance, tag)
    parts = [
        "* zarin_vref loop gains",
        ".include %s" % header,
        cells,
        top,
        (ROOT / "benches" / "harness.spice").read_text(),
        (ROOT / "benches" / "started.spice").read_text(),
        FIXTURE % {"selbg": "{vdig}" if tmode == 1 else "0", "iload": iload},
        tian.parameter_line([tag for tag, *_ in LOOPS]),
    ]
    parts += control
    return "\n".join(parts + [""])


def nodesets(text):
    """.nodeset lines from the .ic lines that ngspice's wrnodev writes.

    Device-internal nodes (with #) are left out. A file with no node or
    with a line that is neither a comment nor a node value is refused.
    """
    lines = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        match = NODE_VALUE.match(line)
        if not match:
            raise ValueError("unreadable node value %r" % line)
        if "#" not in match.group(1):
            lines.append(".nodeset v(%s)=%s" % (match.group(1), match.group(2)))
    if not lines:
        raise ValueError("no node values")
    return lines


def ngspice(workdir, name, deck):
    (workdir / (name + ".cir")).write_text(deck)
    run = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=workdir, capture_output=True, text=True)
    (workdir / (name + ".log")).write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit("loop: ngspice failed, see %s.log" % name)
    values = {}
    for line in run.stdout.splitlines():
        for key in ("vref_op_v", "vbg_op_v"):
            if line.startswith(key + " = "):
                values[key] = float(line.split("=")[1])
    if len(values) != 2:
        raise SystemExit("loop: no operating point in %s.log" % name)
    return values["vref_op_v"], values["vbg_op_v"]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    text = environment("SIGNOFF_TMODE", "0")
    iload = environment("SIGNOFF_ILOAD", "0")
    try:
        tmode = float(text)
    except ValueError:
        tmode = None
    if tmode not in (0, 1):
        raise SystemExit("loop: tmode must be 0 or 1, not %r" % text)
    tmode = int(tmode)

    (workdir / ".spiceinit").write_text(SPICEINIT)
    for stale in list(workdir.glob("tian_*.txt")) + [workdir / "nodes.txt"]:
        if stale.exists():
            stale.unlink()

    # every ac sweep after a reset searches for the operating point again,
    # which at ss and ff ends in the transient fallback each time, so the
    # point is found once and handed to the sweeps as node-sets
    netlist_text = netlist.read_text()
    found, vbg = ngspice(workdir, "operating_point", build_deck(header, netlist_text, tmode, iload, [
        ".control", "optran 1 0 1 100n 150u 0", "op", "let vref_op = v(vref)", "let vbg_op = v(xh.xdut.vbg)",
        'echo "vref_op_v = $&vref_op"', 'echo "vbg_op_v = $&vbg_op"', "wrnodev nodes.txt", ".endc", ".end"]))
    try:
        starts = nodesets((workdir / "nodes.txt").read_text())
    except (OSError, ValueError) as error:
        raise SystemExit("loop: node values of the operating point: %s" % error)

    control = starts + [".control", "optran 1 0 1 100n 150u 0", "op", "let vref_op = v(vref)",
                        "let vbg_op = v(xh.xdut.vbg)", 'echo "vref_op_v = $&vref_op"', 'echo "vbg_op_v = $&vbg_op"']
    control += tian.control_lines([(tag, path, net.lower()) for tag, _, net, path, *_ in LOOPS], 0.1, 1e9, 50)
    vref, vbg = ngspice(workdir, "loop", build_deck(header, netlist_text, tmode, iload, control + [".endc", ".end"]))
    shift = abs(vref - found) * 1000
    print("vref_op_v = %.6g" % vref)
    print("vbg_op_v = %.6g" % vbg)
    print("op_shift_mv = %.3g" % shift)

    # the sweeps must start from the point that was found, within 0.1 mV,
    # with the bandgap in its working state and not the low one near 0.4 V
    regulating = abs(vref / 1.5 - 1) < 0.03 and shift < 0.1 and 1.17 < vbg < 1.31

    for tag, *_ in LOOPS:
        freqs, gains = tian.loop_gain_from_files(workdir / ("tian_v_%s.txt" % tag),
                                                 workdir / ("tian_i_%s.txt" % tag))
        margin = tian.phase_margin(freqs, gains)
        crossover = tian.crossover(freqs, gains)
        print("%s_dc_gain_db = %.4g" % (tag, tian.gain_db(gains[0])))
        if crossover is not None:
            print("%s_crossover_hz = %.4g" % (tag, crossover))
        if margin is None or not regulating:
            print("%s_pm_deg = nan" % tag)
        else:
            print("%s_pm_deg = %.4g" % (tag, margin))


if __name__ == "__main__":
    main()
