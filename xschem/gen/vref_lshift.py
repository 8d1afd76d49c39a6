import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import HV_NFET, HV_PFET, Sheet  # noqa: E402

sheet = Sheet("vref_lshift", [
    ("iopin", "VRECT"),
    ("iopin", "VDIG"),
    ("iopin", "VSS"),
    ("ipin", "IN"),
    ("opin", "OUT"),
    ("opin", "OUTB"),
])

sheet.group("complement on vdig")
sheet.mos("MPI", "pfet_01v8", 0.84, 0.15, 1, "INB IN VDIG VDIG", "minimum inverter on vdig")
sheet.mos("MNI", "nfet_01v8", 0.42, 0.15, 1, "INB IN VSS VSS", "minimum inverter on vdig")

sheet.group("cross-coupled pair")
sheet.mos("MNA", HV_NFET, 2, 0.5, 1, "AK IN VSS VSS", "wins over mpa with 1.0 v on the gate")
sheet.mos("MNK", HV_NFET, 2, 0.5, 1, "A OK AK VSS", "opens the set side while the por is active")
sheet.mos("MNB", HV_NFET, 2, 0.5, 1, "B INB VSS VSS", "as mna")
sheet.mos("MPA", HV_PFET, 0.42, 2, 1, "A B VRECT VRECT", "weak, ratio about 40 to mna")
sheet.mos("MPB", HV_PFET, 0.42, 2, 1, "B A VRECT VRECT", "weak, as mpa")
sheet.mos("MNR", HV_NFET, 1, 0.5, 1, "B RST VSS VSS", "por clears the latch, out low")

sheet.group("outputs")
sheet.mos("MPO", HV_PFET, 1, 0.5, 1, "OUT A VRECT VRECT", "output inverter, drives a few gates")
sheet.mos("MNO", HV_NFET, 0.5, 0.5, 1, "OUT A VSS VSS", "output inverter")
sheet.mos("MPOB", HV_PFET, 1, 0.5, 1, "OUTB B VRECT VRECT", "output inverter")
sheet.mos("MNOB", HV_NFET, 0.5, 0.5, 1, "OUTB B VSS VSS", "output inverter")

sheet.group("vdig detector")
reason = "weak pull-up, 4 long in series, under 0.1 ua"
sheet.mos("MW1", HV_PFET, 0.42, 20, 1, "W1 VSS VRECT VRECT", reason)
sheet.mos("MW2", HV_PFET, 0.42, 20, 1, "W2 VSS W1 VRECT", reason)
sheet.mos("MW3", HV_PFET, 0.42, 20, 1, "W3 VSS W2 VRECT", reason)
sheet.mos("MW4", HV_PFET, 0.42, 20, 1, "P VSS W3 VRECT", reason)
sheet.mos("MD", HV_NFET, 0.42, 20, 1, "P VDIG VSS VSS", "trips near 1.0 v where it outruns the pull-up")
sheet.mim("CP", 5, 5, "VRECT P", "p follows a fast rail ramp, so the por holds from the start")
sheet.mos("MP1", HV_PFET, 0.42, 0.5, 1, "OK P VRECT VRECT", "minimum inverter")
sheet.mos("MN1", HV_NFET, 0.42, 0.5, 1, "OK P VSS VSS", "minimum inverter")
sheet.mos("MP2", HV_PFET, 0.42, 0.5, 1, "RST OK VRECT VRECT", "minimum inverter")
sheet.mos("MN2", HV_NFET, 0.42, 0.5, 1, "RST OK VSS VSS", "minimum inverter")

sheet.group("wire load")
sheet.wire("C1", "5f", "A VSS")
sheet.wire("C2", "5f", "B VSS")

sheet.write(*sys.argv[1:])
