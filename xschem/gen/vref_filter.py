import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import Sheet  # noqa: E402

sheet = Sheet("vref_filter", [
    ("ipin", "VBG"),
    ("opin", "VFILT"),
    ("iopin", "VSS"),
])

sheet.group("rc low-pass")
sheet.res("R1", "res_high_po", 0.69, 668, "VBG VFILT VSS", "high_po, because xhigh_po simulates without thermal noise")
sheet.mim("C1", 30, 30, "VFILT VSS", "with r1 about 2.3 us, 3 us at high r and c")
for i in range(2, 5):
    sheet.mim(f"C{i}", 30, 30, "VFILT VSS", "one of four")

sheet.write(*sys.argv[1:])
