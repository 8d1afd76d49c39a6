#!/usr/bin/env python3
"""Real-number model of zarin_vref, fitted to block simulations at the corner."""

import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import vectfit  # noqa: E402
import waveform  # noqa: E402

# design values: the block decks hold VREF at 1.5 V where the RLDO is left
# out, and load it with the ADC's full 1.5 mA where it is not
VREF_DESIGN = 1.5
ADC_LOAD = 1.5e-3
RIPPLE_FREQUENCY = 13.56e6

# model time step, and the small ADC load step that checks the fit in time
STEP = 1e-9
LOAD_STEP = 10e-6
STEP_TIME = 2e-6
STEP_STOP = 12e-6

# largest drift of VREF before the step, as a fraction of the step's excursion
SETTLED = 0.02

# long record: 10 ms after 100 us of settling, 10-bit conversions at 100 kS/s
RECORD = 10e-3
RECORD_SETTLE = 100e-6
CONVERSION_RATE = 100e3
BITS = 10

# fit targets: worst misfit in dB, and the most pole pairs tried
FIT_TARGET_DB = 0.5
OUTPUT_PAIRS = 6
BANDGAP_PAIRS = 4
PIN_BAND = (10e3, 1e6)
BANDGAP_BAND = 5e6

DECKS = ROOT / "benches" / "model"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

MODEL_SOURCES = ["vref_poles.sv", "vref_bias.sv", "vref_bandgap.sv", "vref_filter.sv",
                 "vref_rldo.sv", "vref_decap.sv", "zarin_vref.sv"]

# what each block deck must print and write
PRINTED = {
    "bias": ["start_delay", "ib_bg", "ib_ota", "bias_rail"],
    "bandgap": ["rail_op", "vbg_op", "supply_current"],
    "filter": [],
    "rldo": ["vref_op", "vrect_op", "rldo_rail", "bias_rail", "op_drift"],
    "decap": [],
    "step": ["vref_start"],
}
WRITTEN = {
    "bias": [],
    "bandgap": ["bandgap_temp.txt", "bandgap_supply.txt", "bandgap_rail.txt", "bandgap_rout.txt"],
    "filter": ["filter.txt"],
    "rldo": ["rldo_rail.txt", "rldo_output.txt", "rldo_reference.txt"],
    "decap": ["decap.txt"],
    "step": ["rldo_step.txt"],
}


class BenchError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None or value == "":
        raise BenchError("%s is not set" % name)
    return value


def number(name):
    text = environment(name)
    try:
        value = float(text)
    except ValueError:
        raise BenchError("%s is not a number: %r" % (name, text)) from None
    if not math.isfinite(value):
        raise BenchError("%s is not finite" % name)
    return value


def fill(text, header, netlist):
    """A block deck with the corner's header, the cells and the project's root put in."""
    lines = text.splitlines()
    if not lines or not lines[0].strip() or lines[0].lstrip().startswith("."):
        raise BenchError("a block deck must start with its title line")
    for placeholder in ("$SIGNOFF_HEADER", "$SIGNOFF_NETLIST"):
        if ".include %s" % placeholder not in lines:
            raise BenchError("a block deck must include %s" % placeholder)
    text = text.replace("$SIGNOFF_HEADER", header).replace("$SIGNOFF_NETLIST", netlist)
    text = text.replace("$ROOT", str(ROOT))
    left = re.search(r"\$SIGNOFF_\w+", text)
    if left:
        raise BenchError("a block deck uses %s, which the bench does not set" % left.group(0))
    return text


def printed(log, names, source):
    """Values that a deck printed as NAME = VALUE, each exactly once and finite."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if match and match.group(1) in names:
            name = match.group(1)
            if name in found:
                raise BenchError("%s printed %s twice" % (source, name))
            try:
                found[name] = float(match.group(2))
            except ValueError:
                raise BenchError("%s printed %s as %r" % (source, name, match.group(2))) from None
    for name in names:
        if name not in found:
            raise BenchError("%s printed no %s" % (source, name))
        if not math.isfinite(found[name]):
            raise BenchError("%s printed %s as %s" % (source, name, found[name]))
    return found


class Simulator:
    """ngspice runs in the bench's folder, each refused on any error in its log."""

    FAILURES = re.compile(r"^\s*(error\b|.*\berror:|.*timestep too small|.*simulation\(s\) aborted)", re.IGNORECASE)

    def __init__(self, workdir, header, netlist):
        self.workdir = workdir
        self.header = header
        self.netlist = netlist
        self.seconds = 0.0
        self.inputs = {}
        (workdir / ".spiceinit").write_text(SPICEINIT)
        self.set_inputs()

    def set_inputs(self, **values):
        """Parameters for the decks that follow, kept in inputs.spice beside them."""
        self.inputs.update(values)
        lines = [".param %s=%s" % (name, value) for name, value in self.inputs.items()]
        (self.workdir / "inputs.spice").write_text("\n".join(lines) + "\n")

    def block(self, name):
        """One deck of benches/model, filled, run, and its printed values and files checked."""
        deck = fill((DECKS / (name + ".sp")).read_text(), self.header, self.netlist)
        log = self.run(name, deck, WRITTEN[name])
        return printed(log, PRINTED[name], name)

    def run(self, name, deck, outputs=()):
        for output in outputs:
            stale = self.workdir / output
            if stale.exists():
                stale.unlink()
        (self.workdir / (name + ".cir")).write_text(deck)
        started = time.monotonic()
        run = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=self.workdir, capture_output=True, text=True)
        self.seconds += time.monotonic() - started
        log = run.stdout + run.stderr
        (self.workdir / (name + ".log")).write_text(log)
        if run.returncode != 0:
            raise BenchError("ngspice failed on %s, see %s.log" % (name, name))
        for line in log.splitlines():
            if self.FAILURES.match(line):
                raise BenchError("ngspice reported a failure in %s: %s" % (name, line.strip()))
        for output in outputs:
            if not (self.workdir / output).is_file():
                raise BenchError("%s wrote no %s" % (name, output))
        return log


# block simulations

def simulate_bias(sim):
    values = sim.block("bias")
    if not (0 < values["start_delay"] < 13e-6) or values["ib_ota"] <= 0 or values["ib_bg"] <= 0:
        raise BenchError("the bias cell did not start: delay %.3g s, currents %.3g and %.3g A"
                         % (values["start_delay"], values["ib_bg"], values["ib_ota"]))
    return values


def simulate_bandgap(sim):
    values = sim.block("bandgap")
    if not 1.0 < values["vbg_op"] < 1.4:
        raise BenchError("the bandgap's operating point is off: VBG is %.4g V" % values["vbg_op"])
    temps, (vbg,) = waveform.read_wrdata(sim.workdir / "bandgap_temp.txt", 1)
    if len(temps) != 18 or np.any(vbg < 1.0) or np.any(vbg > 1.4):
        raise BenchError("the bandgap left its operating range over temperature (%.4g to %.4g V)"
                         % (vbg.min(), vbg.max()))
    freqs, (supply,) = waveform.read_wrdata(sim.workdir / "bandgap_supply.txt", 1, True)
    freqs_rail, (vbg_rail, rail) = waveform.read_wrdata(sim.workdir / "bandgap_rail.txt", 2, True)
    freqs_out, (rout,) = waveform.read_wrdata(sim.workdir / "bandgap_rout.txt", 1, True)
    if not (np.array_equal(freqs, freqs_rail) and np.array_equal(freqs, freqs_out)):
        raise BenchError("the bandgap's AC runs differ in frequency")
    values.update(temps=temps, vbg=vbg, freqs=freqs, supply=supply, rail=vbg_rail / rail, rout=rout)
    return values


def simulate_filter(sim):
    sim.block("filter")
    freqs, (vfilt, current) = waveform.read_wrdata(sim.workdir / "filter.txt", 2, True)
    return {"freqs": freqs, "transfer": vfilt, "admittance": -current}


def simulate_rldo(sim):
    values = sim.block("rldo")
    if abs(values["vref_op"] / VREF_DESIGN - 1) > 0.03:
        raise BenchError("the RLDO does not regulate: VREF is %.4f V" % values["vref_op"])
    if values["op_drift"] > 1e-4:
        raise BenchError("VREF moves by %.3g mV after the operating point" % (values["op_drift"] * 1e3))

    # three excitations give each output's response to rail, VREF and VFILT
    runs = [waveform.read_wrdata(sim.workdir / name, 4, True) for name in WRITTEN["rldo"]]
    freqs = runs[0][0]
    if not all(np.array_equal(freqs, run[0]) for run in runs):
        raise BenchError("the RLDO's AC runs differ in frequency")
    drives = np.zeros((len(freqs), 3, 3), dtype=complex)
    out = np.zeros((len(freqs), 3), dtype=complex)
    pin = np.zeros((len(freqs), 3), dtype=complex)
    for index, (_, (vrect, vref, i_out, i_pin)) in enumerate(runs):
        drives[:, index, 0] = vrect
        drives[:, index, 1] = vref
        drives[:, index, 2] = 1.0 if index == 2 else 0.0
        out[:, index] = i_out
        pin[:, index] = i_pin
    values["freqs"] = freqs
    values["output"] = np.linalg.solve(drives, out[:, :, None])[:, :, 0].T
    values["pin"] = np.linalg.solve(drives, pin[:, :, None])[:, :, 0].T
    return values


def simulate_decap(sim):
    sim.block("decap")
    freqs, (current,) = waveform.read_wrdata(sim.workdir / "decap.txt", 1, True)
    return {"freqs": freqs, "admittance": -current}


def simulate_step(sim):
    values = sim.block("step")
    if abs(values["vref_start"] / VREF_DESIGN - 1) > 0.03:
        raise BenchError("the load step starts with VREF at %.4f V" % values["vref_start"])
    times, (vref,) = waveform.read_wrdata(sim.workdir / "rldo_step.txt", 1)
    check_settled(times, vref)
    return {"times": times, "vref": vref}


def check_settled(times, vref):
    """Refuse a step record whose VREF still moves before the step, as from a loose operating point."""
    before = times < STEP_TIME
    if not np.any(before) or np.all(before):
        raise BenchError("the load-step record does not cover its step")
    drift = np.ptp(vref[before])
    excursion = np.max(np.abs(vref[~before] - vref[before][-1]))
    if drift > SETTLED * excursion:
        raise BenchError("VREF moves by %.3g uV before the load step, over %g of its %.3g uV excursion"
                         % (drift * 1e6, SETTLED, excursion * 1e6))


def simulate_chain(sim):
    """The psr bench's own deck, run here at the corner with the full ADC load."""
    text = (ROOT / "benches" / "psr.sp").read_text().replace("$ROOT", str(ROOT))
    title, body = text.split("\n", 1)
    body = re.sub(r"^\.end\s*\Z", "", body.rstrip() + "\n", flags=re.MULTILINE)
    deck = "\n".join(["* %s, whole chain" % title.strip(), ".include %s" % sim.header, ".include %s" % sim.netlist,
                      ".param iload=%g" % ADC_LOAD, body, ".end", ""])
    return printed(sim.run("chain", deck), ["rej_13m56_db", "vref_op_v"], "the whole chain")


# fits

def fit_bandgap(data, temp):
    # the curve passes through the operating point at the corner temperature,
    # so the model starts where the RLDO's block runs were made
    offset = data["temps"] - temp
    basis = np.column_stack([offset, offset ** 2])
    slope, curvature = np.linalg.lstsq(basis, data["vbg"] - data["vbg_op"], rcond=None)[0]
    residual = data["vbg"] - data["vbg_op"] - basis @ [slope, curvature]

    # above the band the filter takes the bandgap's output 37 dB down or more
    band = data["freqs"] <= BANDGAP_BAND
    freqs = data["freqs"][band]
    responses = [data["supply"][band], data["rail"][band]]
    rejection = vectfit.fit_to_target(freqs, responses, FIT_TARGET_DB, BANDGAP_PAIRS)
    return {
        "t0": temp,
        "curve": (data["vbg_op"], slope, curvature),
        "fit_vbg_uv": float(np.max(np.abs(residual)) * 1e6),
        "rejection": rejection,
        "fit_bandgap_db": max(rejection.misfit_db(freqs, responses)),
        "rout": float(data["rout"][0].real),
        "supply_current": data["supply_current"],
    }


def fit_series_rc(freqs, admittance):
    """Series R and C of an admittance, by least squares on the impedance."""
    impedance = 1 / admittance
    omega = 2 * np.pi * freqs
    weight = 1 / np.abs(impedance)
    matrix = np.column_stack([np.ones_like(omega), -1j / omega]) * weight[:, None]
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([(impedance * weight).real, (impedance * weight).imag])
    resistance, elastance = np.linalg.lstsq(stacked, target, rcond=None)[0]
    if elastance <= 0:
        raise BenchError("the fitted capacitance is not positive")
    capacitance = 1 / elastance
    model = 1 / (resistance + 1 / (1j * omega * capacitance))
    misfit = np.max(20 * np.log10(1 + np.abs(model - admittance) / np.abs(admittance)))
    return resistance, capacitance, float(misfit)


def fit_filter(data):
    """Time constant from the transfer, capacitance from the input admittance well below the corner.

    The resistor's own capacitance to VSS makes the input impedance fall
    short of R + 1/sC near and above the corner, so R is taken as tau / C.
    """
    freqs = data["freqs"]
    omega = 2 * np.pi * freqs
    transfer = data["transfer"]

    # judged where the output is within 40 dB of the input, beyond which the
    # resistor's distributed capacitance and the solver's floor take over
    band = np.abs(transfer) > 0.01
    # 1 / H - 1 = j omega tau, fitted by least squares
    excess = 1 / transfer[band] - 1
    tau = np.sum((excess * np.conj(1j * omega[band])).real) / np.sum(omega[band] ** 2)
    low = freqs <= 1e3
    capacitance = np.mean(data["admittance"][low].imag / omega[low])
    if tau <= 0 or capacitance <= 0:
        raise BenchError("the filter's time constant or capacitance is not positive")
    model = 1 / (1 + 1j * omega * tau)
    misfit = np.max(20 * np.log10(1 + np.abs(model[band] - transfer[band]) / np.abs(transfer[band])))
    return {"r": tau / capacitance, "c": capacitance, "fit_filter_db": float(misfit)}


def fit_decap(data):
    resistance, capacitance, misfit = fit_series_rc(data["freqs"], data["admittance"])
    return {"r": resistance, "c": capacitance, "fit_decap_db": misfit}


def fit_rldo(data):
    freqs = data["freqs"]
    output = vectfit.fit_to_target(freqs, data["output"], FIT_TARGET_DB, OUTPUT_PAIRS, slopes=[True, True, False])
    rail_db, output_db, reference_db = output.misfit_db(freqs, data["output"])

    # the reference input's currents as capacitances, fitted where VFILT
    # still reaches VREF through the outer loop
    band = (freqs >= PIN_BAND[0]) & (freqs <= PIN_BAND[1])
    s = 2j * np.pi * freqs[band]
    pin = []
    misfit = 0.0
    for response in data["pin"]:
        capacitance = np.sum((response[band] * np.conj(s)).real) / np.sum(np.abs(s) ** 2)
        error = np.abs(s * capacitance - response[band]) / np.abs(response[band])
        misfit = max(misfit, float(np.max(20 * np.log10(1 + error))))
        pin.append(capacitance)
    return {
        "output": output,
        "pin": pin,
        "fit_rail_db": rail_db,
        "fit_zout_db": output_db,
        "fit_reference_db": reference_db,
        "fit_pin_db": misfit,
    }


# fit package for the model

class Package:
    def __init__(self):
        self.scalars = []
        self.poles = []
        self.residues = [[], [], []]

    def scalar(self, name, value, kind="real"):
        if not math.isfinite(value):
            raise BenchError("model parameter %s is not finite" % name)
        self.scalars.append((kind, name, value))

    def bank(self, prefix, fit, inputs):
        """Poles of one fit, reals first and then pairs, with residues per input."""
        reals = fit.real_poles
        pairs = fit.pole_pairs
        self.scalar(prefix + "_REAL_FIRST", len(self.poles), "int")
        self.scalar(prefix + "_REALS", len(reals), "int")
        self.scalar(prefix + "_PAIR_FIRST", len(self.poles) + len(reals), "int")
        self.scalar(prefix + "_PAIRS", len(pairs), "int")
        for index in reals + pairs:
            self.poles.append(fit.poles[index])
            for slot in range(3):
                self.residues[slot].append(fit.residues[slot, index] if slot < len(inputs) else 0j)
        for slot, name in enumerate(inputs):
            self.scalar("%s_DIRECT_%s" % (prefix, name), fit.direct[slot])
            self.scalar("%s_SLOPE_%s" % (prefix, name), fit.slope[slot])

    def text(self):
        lines = ["`timescale 1ns / 1fs", "", "package vref_fit;"]
        for kind, name, value in self.scalars:
            if kind == "int":
                lines.append("  localparam int %s = %d;" % (name, value))
            else:
                lines.append("  localparam real %s = %.12e;" % (name, value))
        count = max(len(self.poles), 1)
        lines.append("  localparam int POLES = %d;" % count)

        def array(name, values):
            values = list(values) or [0.0]
            lines.append("  real %s[POLES] = '{%s};" % (name, ", ".join("%.12e" % v for v in values)))

        array("pole_re", (p.real for p in self.poles))
        array("pole_im", (p.imag for p in self.poles))
        for slot in range(3):
            array("residue%d_re" % slot, (r.real for r in self.residues[slot]))
            array("residue%d_im" % slot, (r.imag for r in self.residues[slot]))
        lines.append("endpackage")
        return "\n".join(lines) + "\n"


def write_package(path, corner, bias, bandgap, bandgap_data, filter_fit, rldo, rldo_data, decap):
    package = Package()
    package.scalar("TEMP", corner["temp"])
    package.scalar("VDD", corner["vdd"])

    package.scalar("BIAS_START_DELAY", bias["start_delay"])
    package.scalar("BIAS_IB_BG", bias["ib_bg"])
    package.scalar("BIAS_IB_OTA", bias["ib_ota"])
    package.scalar("BIAS_RAIL_CURRENT", rldo_data["bias_rail"])

    package.scalar("BANDGAP_T0", bandgap["t0"])
    package.scalar("BANDGAP_VBG0", bandgap["curve"][0])
    package.scalar("BANDGAP_TC1", bandgap["curve"][1])
    package.scalar("BANDGAP_TC2", bandgap["curve"][2])
    package.scalar("BANDGAP_SUPPLY_OP", VREF_DESIGN)
    package.scalar("BANDGAP_RAIL_OP", bandgap_data["rail_op"])
    package.scalar("BANDGAP_ROUT", bandgap["rout"])
    package.scalar("BANDGAP_SUPPLY_CURRENT", bandgap["supply_current"])
    package.bank("BANDGAP", bandgap["rejection"], ["SUPPLY", "RAIL"])

    package.scalar("FILTER_R", filter_fit["r"])
    package.scalar("FILTER_C", filter_fit["c"])

    package.scalar("RLDO_VRECT_OP", rldo_data["vrect_op"])
    package.scalar("RLDO_VREF_OP", rldo_data["vref_op"])
    package.scalar("RLDO_VFILT_OP", rldo_data["vfilt_op"])
    package.scalar("RLDO_IOUT_OP", ADC_LOAD + bandgap["supply_current"])
    package.scalar("RLDO_IRAIL_OP", rldo_data["rldo_rail"])
    package.bank("RLDO_OUT", rldo["output"], ["RAIL", "VREF", "VFILT"])
    for name, capacitance in zip(["RAIL", "VREF", "VFILT"], rldo["pin"]):
        package.scalar("RLDO_PIN_" + name, capacitance)

    package.scalar("DECAP_C", decap["c"])
    package.scalar("DECAP_R", decap["r"])
    path.write_text(package.text())


# model runs

class Icarus:
    def __init__(self, workdir):
        self.workdir = workdir
        self.seconds = 0.0

    def run(self, top, parameters, outputs, timeout):
        sources = [str(self.workdir / "vref_fit.sv")]
        sources += [str(ROOT / "model" / name) for name in MODEL_SOURCES]
        sources.append(str(ROOT / "benches" / "model_tb.sv"))
        image = self.workdir / (top + ".vvp")
        command = ["iverilog", "-g2012", "-s", top, "-o", str(image)]
        command += ["-P%s.%s=%s" % (top, name, value) for name, value in parameters.items()]
        for output in outputs:
            stale = self.workdir / output
            if stale.exists():
                stale.unlink()
        started = time.monotonic()
        build = subprocess.run(command + sources, cwd=self.workdir, capture_output=True, text=True)
        (self.workdir / (top + ".build.log")).write_text(build.stdout + build.stderr)
        if build.returncode != 0 or not image.is_file():
            raise BenchError("iverilog failed on %s, see %s.build.log" % (top, top))
        try:
            run = subprocess.run(["vvp", "-n", str(image)], cwd=self.workdir, capture_output=True, text=True,
                                 timeout=timeout)
        except subprocess.TimeoutExpired:
            raise BenchError("vvp ran %s for longer than %d s" % (top, timeout)) from None
        self.seconds += time.monotonic() - started
        log = run.stdout + run.stderr
        (self.workdir / (top + ".log")).write_text(log)
        if run.returncode != 0 or re.search(r"\b(error|fatal)\b", log, re.IGNORECASE):
            raise BenchError("vvp failed on %s, see %s.log" % (top, top))
        for output in outputs:
            if not (self.workdir / output).is_file():
                raise BenchError("%s wrote no %s" % (top, output))


def main():
    started = time.monotonic()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    workdir = pathlib.Path(environment("SIGNOFF_DIR"))
    corner = {"vdd": number("SIGNOFF_VDD"), "temp": number("SIGNOFF_TEMP")}
    sim = Simulator(workdir, header, netlist)

    bias = simulate_bias(sim)
    bandgap_data = simulate_bandgap(sim)
    sim.set_inputs(vbg_op="%.6f" % bandgap_data["vbg_op"], ibandgap="%g" % bandgap_data["supply_current"],
                   iload="%g" % ADC_LOAD)
    filter_data = simulate_filter(sim)
    rldo_data = simulate_rldo(sim)
    rldo_data["vfilt_op"] = bandgap_data["vbg_op"]
    sim.set_inputs(vref_op="%.6f" % rldo_data["vref_op"], step_time="%g" % STEP_TIME, load_step="%g" % LOAD_STEP,
                   step_stop="%g" % STEP_STOP)
    decap_data = simulate_decap(sim)
    step_data = simulate_step(sim)
    chain = simulate_chain(sim)

    bandgap = fit_bandgap(bandgap_data, corner["temp"])
    filter_fit = fit_filter(filter_data)
    decap = fit_decap(decap_data)
    rldo = fit_rldo(rldo_data)
    write_package(workdir / "vref_fit.sv", corner, bias, bandgap, bandgap_data, filter_fit, rldo, rldo_data, decap)

    icarus = Icarus(workdir)
    icarus.run("model_step_tb", {"STEP": STEP, "LOAD_STEP": LOAD_STEP, "STEP_TIME": STEP_TIME,
                                 "DURATION": STEP_STOP}, ["model_step.txt"], 300)
    icarus.run("model_psr_tb", {"STEP": STEP}, ["model_psr.txt"], 300)
    icarus.run("model_record_tb", {"STEP": STEP, "SETTLE": RECORD_SETTLE, "RECORD": RECORD},
               ["model_record.txt"], 1200)

    model_step = waveform.read_columns(workdir / "model_step.txt", 2)
    step_misfit = waveform.step_misfit(model_step[:, 0] * 1e-9, model_step[:, 1], step_data["times"],
                                       step_data["vref"], STEP_TIME, STEP_STOP)

    psr = waveform.read_columns(workdir / "model_psr.txt", 3)
    model_rejection = waveform.rejection_db(psr[:, 0] * 1e-9, psr[:, 1], psr[:, 2], RIPPLE_FREQUENCY)

    times, decisions, mean = waveform.read_decisions(workdir / "model_record.txt")
    expected = round(RECORD * CONVERSION_RATE) * BITS
    if abs(len(decisions) - expected) > BITS:
        raise BenchError("the record holds %d bit decisions, not about %d" % (len(decisions), expected))
    index, deviation = waveform.worst_deviation(decisions, mean)
    error_lsb = waveform.error_lsb(decisions, mean)

    figures = [
        ("fit_vbg_uv", bandgap["fit_vbg_uv"]),
        ("fit_bandgap_db", bandgap["fit_bandgap_db"]),
        ("fit_filter_db", filter_fit["fit_filter_db"]),
        ("fit_decap_db", decap["fit_decap_db"]),
        ("fit_rail_db", rldo["fit_rail_db"]),
        ("fit_zout_db", rldo["fit_zout_db"]),
        ("fit_reference_db", rldo["fit_reference_db"]),
        ("fit_pin_db", rldo["fit_pin_db"]),
        ("fit_step_pct", step_misfit * 100),
        ("rldo_poles", rldo["output"].order),
        ("bias_start_us", bias["start_delay"] * 1e6),
        ("model_rej_13m56_db", model_rejection),
        ("chain_rej_13m56_db", chain["rej_13m56_db"]),
        ("psr_error_db", abs(model_rejection - chain["rej_13m56_db"])),
        ("ref_error_mv", abs(deviation) * 1e3),
        ("ref_error_at_ms", (times[index] * 1e-9 - RECORD_SETTLE) * 1e3),
        ("ref_error_lsb", error_lsb),
        ("ngspice_s", sim.seconds),
        ("icarus_s", icarus.seconds),
        ("bench_s", time.monotonic() - started),
    ]
    for name, value in figures:
        if not math.isfinite(value):
            raise BenchError("%s was not computed" % name)
        print("%s = %.6g" % (name, value))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, vectfit.FitError, waveform.RecordError) as failure:
        sys.exit("model: %s" % failure)
