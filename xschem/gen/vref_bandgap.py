import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import Sheet  # noqa: E402

sheet = Sheet("vref_bandgap", [
    ("iopin", "VREF"),
    ("iopin", "VSS"),
    ("iopin", "IB_BG"),
    ("opin", "VBG"),
])

sheet.group("core")
sheet.res("R1", "res_high_po", 1.41, 773, "VBG INP VSS", "length sets the zero-tc vbg")
sheet.res("R2", "res_high_po", 1.41, 773, "VBG INN VSS", "matches r1")
sheet.res("R3", "res_high_po", 2.85, 160, "INN EB VSS", "dvbe over r3 gives 3 ua a branch, area for matching")
sheet.pnp("Q1", "VSS VSS INP", "unit diode")
for i in range(2, 10):
    sheet.pnp(f"Q{i}", "VSS VSS EB", "unit of the 8x diode")

sheet.group("amplifier")
sheet.mos("M1", "nfet_01v8_lvt", 21, 8, 3, "MIR INN S1 VSS", "two in series, 336 um2 for offset, vgs raised for headroom")
sheet.mos("M14", "nfet_01v8_lvt", 21, 8, 3, "S1 INN TAIL VSS", "lower half of m1")
sheet.mos("M2", "nfet_01v8_lvt", 21, 8, 3, "OUT1 INP S2 VSS", "matches m1 and m14")
sheet.mos("M15", "nfet_01v8_lvt", 21, 8, 3, "S2 INP TAIL VSS", "lower half of m2")
sheet.mos("M3", "pfet_01v8", 280, 0.5, 40, "MIR MIR S3 VREF", "wide and short, low vsg on 1.5 v")
sheet.mos("M4", "pfet_01v8", 280, 0.5, 40, "OUT1 MIR S4 VREF", "matches m3")
sheet.res("R5", "res_high_po", 1.41, 440, "VREF S3 VSS", "100k degeneration cuts the load offset")
sheet.res("R6", "res_high_po", 1.41, 440, "VREF S4 VSS", "matches r5")
sheet.mos("M5", "nfet_01v8", 5, 2, 1, "TAIL NBIAS VSS VSS", "tail, two units for 2 ua")
sheet.mos("M6", "nfet_01v8", 5, 2, 1, "TAIL NBIAS VSS VSS", "tail unit")
sheet.mos("M7", "pfet_01v8", 196, 0.5, 28, "VBG OUT1 VREF VREF", "output device, its vsg matches the degenerated load")
sheet.mim("C1", 22, 22, "CZ VBG", "miller capacitor, bottom plate on vbg")
sheet.res("R4", "res_high_po", 0.69, 20, "OUT1 CZ VSS", "nulling resistor")

sheet.group("bias")
sheet.mos("M8", "pfet_01v8", 28, 1, 4, "IB_BG IB_BG VREF VREF", "diode for the 1 ua bias sink")
sheet.mos("M9", "pfet_01v8", 28, 1, 4, "NBIAS IB_BG VREF VREF", "copies 1 ua to the nmos diode")
sheet.mos("M10", "nfet_01v8", 5, 2, 1, "NBIAS NBIAS VSS VSS", "tail reference, same unit as m5")

sheet.group("start-up")
sheet.mos("M11", "nfet_01v8", 1, 1, 1, "OUT1 SU VSS VSS", "pulls the output gate low from the zero state")
sheet.mos("M12", "pfet_01v8", 0.42, 20, 1, "SU VBG VREF VREF", "weak, off once vbg is up")
sheet.mos("M13", "nfet_01v8", 1, 1, 1, "SU INP VSS VSS", "releases once the unit diode conducts")

sheet.group("wire load")
sheet.wire("C2", "20f", "VBG VSS")
sheet.wire("C3", "10f", "OUT1 VSS")
sheet.wire("C4", "10f", "INP VSS")
sheet.wire("C5", "10f", "INN VSS")
sheet.wire("C6", "20f", "EB VSS")
sheet.wire("C7", "10f", "MIR VSS")

sheet.write(*sys.argv[1:])
