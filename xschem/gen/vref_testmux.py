import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import HV_NFET, HV_PFET, Sheet  # noqa: E402

sheet = Sheet("vref_testmux", [
    ("iopin", "VRECT"),
    ("iopin", "VSS"),
    ("ipin", "SELR_VBG"),
    ("ipin", "SELR_VREF"),
    ("iopin", "VBG"),
    ("iopin", "VREF"),
    ("iopin", "TPAD"),
])


def inverter(name, a, y):
    sheet.mos(f"MP{name}", HV_PFET, 0.84, 0.5, 1, f"{y} {a} VRECT VRECT", "minimum inverter")
    sheet.mos(f"MN{name}", HV_NFET, 0.42, 0.5, 1, f"{y} {a} VSS VSS", "minimum inverter")


def nand(name, a, b, y):
    sheet.mos(f"MP{name}A", HV_PFET, 0.84, 0.5, 1, f"{y} {a} VRECT VRECT", "minimum nand")
    sheet.mos(f"MP{name}B", HV_PFET, 0.84, 0.5, 1, f"{y} {b} VRECT VRECT", "minimum nand")
    sheet.mos(f"MN{name}A", HV_NFET, 0.84, 0.5, 1, f"{y} {a} N{name} VSS", "minimum nand, doubled for the stack")
    sheet.mos(f"MN{name}B", HV_NFET, 0.84, 0.5, 1, f"N{name} {b} VSS VSS", "minimum nand, doubled for the stack")


def switch(name, a, b, middle, on, off):
    sheet.mos(f"MN{name}1", HV_NFET, 2, 0.5, 1, f"{a} {on} {middle} VSS", "series n half, weak at 1.24 v")
    sheet.mos(f"MP{name}1", HV_PFET, 20, 0.5, 1, f"{a} {off} {middle} {a}",
              "series p half, well on its outer side so no body effect at ss 1.9 v")
    sheet.mos(f"MS{name}", HV_NFET, 4, 0.5, 1, f"{middle} {off} VSS VSS",
              "midpoint shunt while open, low enough to soak a pad step")
    sheet.mos(f"MN{name}2", HV_NFET, 2, 0.5, 1, f"{middle} {on} {b} VSS", "series n half")
    sheet.mos(f"MP{name}2", HV_PFET, 20, 0.5, 1, f"{middle} {off} {b} {b}",
              "series p half, well on the pad, reverse biased while the midpoint is grounded")


sheet.group("interlock")
inverter("VGI", "SELR_VBG", "SGB")
inverter("VRI", "SELR_VREF", "SRB")
nand("G", "SELR_VBG", "SRB", "ONBG")
nand("R", "SELR_VREF", "SGB", "ONBR")
inverter("G", "ONBG", "ONG")
inverter("R", "ONBR", "ONR")

sheet.group("bandgap path")
sheet.res("RS", "res_high_po", 1, 750, "VBG VBGR VSS", "about 240 k, keeps the pad charge off vbg, pad pole near 13 khz")
switch("G", "VBGR", "TPAD", "MG", "ONG", "ONBG")

sheet.group("reference path")
switch("R", "VREF", "TPAD", "MR", "ONR", "ONBR")

sheet.group("wire load")
sheet.wire("C1", "20f", "TPAD VSS")
sheet.wire("C2", "10f", "VBGR VSS")

sheet.write(*sys.argv[1:])
