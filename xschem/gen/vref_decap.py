import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import Sheet  # noqa: E402

sheet = Sheet("vref_decap", [
    ("iopin", "VREF"),
    ("iopin", "VSS"),
])

sheet.group("mos capacitor")
for i in range(4):
    sheet.mos(f"MCAP{i + 1}", "nfet_01v8", 50000, 1, 5000, "VSS VREF VSS VSS",
              "mos capacitor, 1 um length keeps the channel resistance low")

sheet.group("mim capacitor")
for i in range(4):
    sheet.mim(f"CMIM{i + 1}", 223, 223, "VREF VSS", "mim above the mos capacitor")

sheet.write(*sys.argv[1:])
