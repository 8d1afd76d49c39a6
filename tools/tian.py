"""Loop gain by Tian's double injection, on any SPICE netlist.

A named net inside a subcircuit is split between the devices that drive it
and the gates and resistor ends that it feeds. A zero-volt source and a
zero-ampere source are placed at the split, and two AC runs give the return
ratio with the loading of both sides kept.
"""

import cmath
import math
import re

PROBE_SUFFIX = "__tian"

# kit devices: gate is the second node of a MOS subcircuit, resistors have P M B
MOS_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_", re.IGNORECASE)
RES_MODEL = re.compile(r"^sky130_fd_pr__res_", re.IGNORECASE)


class NetlistError(Exception):
    pass


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


TOKEN = re.compile(r"""\S+?=(?:'[^']*'|\{[^}]*\}|"[^"]*"|\S+)|\S+""")


def _split_nodes(line):
    """Name, nodes and the rest of an instance line, for the kinds that can carry a gate."""
    fields = TOKEN.findall(line)
    name = fields[0]
    kind = name[0].lower()
    if kind == "m":
        return name, fields[1:5], fields[5:], "mos"
    if kind in "eg":
        return name, fields[1:5], fields[5:], "controlled"
    if kind == "r":
        return name, fields[1:3], fields[3:], "resistor"
    if kind == "x":
        body = [f for f in fields[1:] if "=" not in f]
        params = [f for f in fields[1:] if "=" in f]
        if not body:
            raise NetlistError("instance %s has no model" % name)
        model = body[-1]
        nodes = body[:-1]
        if MOS_MODEL.match(model) and len(nodes) == 4:
            return name, nodes, [model] + params, "mos"
        if RES_MODEL.match(model) and len(nodes) == 3:
            return name, nodes, [model] + params, "kitres"
        return name, nodes, [model] + params, "other"
    return name, fields[1:], [], "other"


def _moving_positions(nodes, kind, net):
    """Indices of the nodes that move to the load side of the probe."""
    key = net.lower()
    low = [n.lower() for n in nodes]
    if kind == "mos":
        # a device with its drain or source on the net drives it, gate included
        if low[1] == key and key not in (low[0], low[2]):
            return [1]
    elif kind == "controlled":
        # controlling pair of an E or G source reads the net like a gate
        moving = [i for i in (2, 3) if low[i] == key]
        if moving and key not in low[0:2]:
            return moving
    elif kind in ("resistor", "kitres"):
        ends = low[0:2]
        if ends.count(key) == 1:
            return [ends.index(key)]
    return []


def _probe_lines(net, tag):
    return [
        "Vtian_%s %s %s dc 0 ac {tian_v_%s}" % (tag, net + PROBE_SUFFIX, net, tag),
        "Itian_%s 0 %s dc 0 ac {tian_i_%s}" % (tag, net, tag),
    ]


def _walk(text, subckt):
    """Each logical line with its place: "header" or "end" of SUBCKT, "element"
    inside it, or None elsewhere. With SUBCKT None every element line counts."""
    inside = subckt is None
    for line in _logical_lines(text):
        stripped = line.strip()
        low = stripped.lower()
        if subckt is not None and low.startswith(".subckt"):
            inside = stripped.split()[1].lower() == subckt.lower()
            yield line, ("header" if inside else None)
        elif subckt is not None and low.startswith(".ends"):
            yield line, ("end" if inside else None)
            inside = False
        elif inside and stripped and stripped[0] not in "*.":
            yield line, "element"
        else:
            yield line, None


def split_net(text, subckt, net, tag="loop", probe=True, export=False):
    """Return the netlist with NET of SUBCKT split, and the names of what moved.

    The probe is Vtian_TAG and Itian_TAG, driven by the parameters
    tian_v_TAG and tian_i_TAG, which the deck must define (zero at rest).
    With probe false no probe is placed, and with export the load side
    becomes a new last port of the subcircuit, for split_port.
    """
    out = []
    found_subckt = subckt is None
    net_seen = False
    moved = []
    for line, place in _walk(text, subckt):
        if place == "header":
            found_subckt = True
            stripped = line.strip()
            if net.lower() in [n.lower() for n in stripped.split()[2:]]:
                net_seen = True
            if export:
                line = _add_port(stripped, net + PROBE_SUFFIX)
        elif place == "end" and probe:
            out.extend(_probe_lines(net, tag))
        elif place == "element":
            name, nodes, rest, kind = _split_nodes(line.strip())
            if any(n.lower() == net.lower() for n in nodes):
                net_seen = True
            positions = _moving_positions(nodes, kind, net)
            if positions:
                nodes = list(nodes)
                for i in positions:
                    nodes[i] = net + PROBE_SUFFIX
                moved.append(name)
                line = " ".join([name] + nodes + rest)
        out.append(line)
    if not found_subckt:
        raise NetlistError("no subcircuit %s in the netlist" % subckt)
    if not net_seen:
        raise NetlistError("net %s not found in %s" % (net, subckt or "the netlist"))
    if not moved:
        raise NetlistError("net %s feeds no gate or resistor to split" % net)
    if subckt is None and probe:
        out.extend(_probe_lines(net, tag))
    return "\n".join(out) + "\n", moved


def _add_port(subckt_line, port):
    fields = TOKEN.findall(subckt_line)
    keep = [f for f in fields if "=" not in f and f.lower() != "params:"]
    params = fields[len(keep):]
    return " ".join(keep + [port] + params)


def split_port(cells_text, child, port, parent_text, parent, instance, tag="loop"):
    """Split a port net on both sides of the subcircuit boundary.

    Inside CHILD the port is split as split_net does, and its load side leaves
    through a new port. In PARENT the probe sits between INSTANCE's original
    port and the new one, and every other element on that net moves to the
    load side. This puts a loop that closes outside the child through the
    probe as well. Returns both texts.
    """
    cells_text, _ = split_net(cells_text, child, port, tag, probe=False, export=True)
    load = port + PROBE_SUFFIX
    out = []
    found = False
    found_instance = False
    moved = []
    for line, place in _walk(parent_text, parent):
        if place == "header":
            found = True
        elif place == "end":
            out.extend(_probe_lines(port, tag))
        elif place == "element":
            name, nodes, rest, kind = _split_nodes(line.strip())
            if name.lower() == instance.lower():
                if kind != "other" or not rest:
                    raise NetlistError("%s is not an instance of a subcircuit" % instance)
                line = " ".join([name] + list(nodes) + [load] + rest)
                found_instance = True
            elif any(n.lower() == port.lower() for n in nodes):
                nodes = [load if n.lower() == port.lower() else n for n in nodes]
                moved.append(name)
                line = " ".join([name] + nodes + rest)
        out.append(line)
    if not found:
        raise NetlistError("no subcircuit %s in the netlist" % parent)
    if not found_instance:
        raise NetlistError("no instance %s in %s" % (instance, parent))
    if not moved:
        raise NetlistError("net %s of %s feeds nothing outside %s" % (port, parent, instance))
    return cells_text, "\n".join(out) + "\n"


def return_ratio(voltage_run, current_run):
    """Tian's return ratio from the two injections.

    voltage_run: (v_driver, v_load) with 1 V in series, no current.
    current_run: (i_load, i_total) with 1 A injected at the driver node,
    i_load being the current that enters the load side through the probe.
    """
    v_driver, v_load = voltage_run
    i_load, i_total = current_run
    if v_load == 0 or i_load == 0:
        raise ValueError("probe sees no signal")
    tv = -v_driver / v_load
    ti = (i_total - i_load) / i_load
    denominator = tv + ti + 2
    if denominator == 0:
        raise ValueError("degenerate injection")
    return (tv * ti - 1) / denominator


def _crossings(gains):
    """Unity-gain crossings as (index after the crossing, share of the step in log gain)."""
    found = []
    for k in range(1, len(gains)):
        a, b = abs(gains[k - 1]), abs(gains[k])
        if (a - 1) * (b - 1) <= 0 and a != b and a > 0 and b > 0:
            la, lb = math.log(a), math.log(b)
            found.append((k, la / (la - lb)))
    return found


def phase_margin(freqs, gains):
    """Worst phase margin over every unity-gain crossing, in degrees.

    Returns None when the gain never reaches one. A loop whose low-frequency
    return ratio is negative and above one latches, and gets -180.
    """
    if len(freqs) != len(gains) or len(freqs) < 2:
        raise ValueError("need matching frequency and gain arrays")
    if any(not (math.isfinite(g.real) and math.isfinite(g.imag)) for g in gains):
        raise ValueError("gain has a non-finite point")
    if abs(gains[0]) > 1 and gains[0].real < 0:
        return -180.0

    phases = []
    previous = None
    for g in gains:
        p = math.degrees(cmath.phase(g))
        if previous is not None:
            while p - previous > 180:
                p -= 360
            while p - previous < -180:
                p += 360
        phases.append(p)
        previous = p

    margins = [180.0 + phases[k - 1] + share * (phases[k] - phases[k - 1])
               for k, share in _crossings(gains)]
    if not margins:
        return None
    return min(margins)


def probe_names(path, net, tag="loop"):
    """ngspice vector names of a probe inside instance PATH (dot separated, may be empty)."""
    prefix = (path + ".") if path else ""
    source = ("v." + path + ".vtian_" + tag) if path else ("vtian_" + tag)
    return {
        "driver": "v(%s%s)" % (prefix, net),
        "load": "v(%s%s%s)" % (prefix, net, PROBE_SUFFIX),
        "branch": "%s#branch" % source,
    }


def parameter_line(tags):
    """The .param line that keeps every probe at rest."""
    return ".param " + " ".join("tian_v_%s=0 tian_i_%s=0" % (t, t) for t in tags)


def control_lines(probes, fstart=1.0, fstop=1e10, points=20):
    """Control lines that run both injections of each probe in turn.

    probes: (tag, path, net) for each split net. Each injection writes
    tian_v_TAG.txt or tian_i_TAG.txt in the working folder.
    """
    sweep = "ac dec %d %g %g" % (points, fstart, fstop)
    lines = ["set wr_singlescale", "set wr_vecnames"]
    previous = None
    for tag, path, net in probes:
        names = probe_names(path, net, tag)
        if previous is not None:
            lines.append("alterparam tian_i_%s=0" % previous)
        lines += ["alterparam tian_v_%s=1" % tag, "reset", sweep,
                  "wrdata tian_v_%s.txt %s %s" % (tag, names["driver"], names["load"]),
                  "alterparam tian_v_%s=0" % tag, "alterparam tian_i_%s=1" % tag, "reset", sweep,
                  "wrdata tian_i_%s.txt %s" % (tag, names["branch"])]
        previous = tag
    return lines


def _complex_table(path, count):
    rows = []
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) != 1 + 2 * count:
            raise ValueError("%s: unexpected header %r" % (path, header))
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 1 + 2 * count:
                raise ValueError("%s: garbled row %r" % (path, line.strip()))
            values = [float(f) for f in fields]
            rows.append([values[0]] + [complex(values[1 + 2 * k], values[2 + 2 * k]) for k in range(count)])
    if len(rows) < 2:
        raise ValueError("%s: no AC points" % path)
    return rows


def loop_gain_from_files(voltage_file, current_file):
    """Frequencies and return ratio from the files that control_block writes."""
    voltage = _complex_table(voltage_file, 2)
    current = _complex_table(current_file, 1)
    if len(voltage) != len(current):
        raise ValueError("the two injections have different sweeps")
    freqs, gains = [], []
    for vrow, irow in zip(voltage, current):
        if abs(vrow[0] - irow[0]) > 1e-6 * vrow[0]:
            raise ValueError("the two injections have different sweeps")
        i_load = -irow[1]
        freqs.append(vrow[0])
        gains.append(return_ratio((vrow[1], vrow[2]), (i_load, 1.0)))
    return freqs, gains


def crossover(freqs, gains):
    """Frequency of the last unity-gain crossing, or None."""
    crossings = _crossings(gains)
    if not crossings:
        return None
    k, share = crossings[-1]
    low, high = math.log(freqs[k - 1]), math.log(freqs[k])
    return math.exp(low + share * (high - low))


def gain_db(value):
    return 20 * math.log10(abs(value)) if value != 0 else float("-inf")
