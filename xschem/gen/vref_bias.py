import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import HV_NFET, HV_PFET, Sheet  # noqa: E402

sheet = Sheet("vref_bias", [
    ("iopin", "VRECT"),
    ("iopin", "VSS"),
    ("ipin", "ENR"),
    ("ipin", "ENRB"),
    ("iopin", "IB_BG"),
    ("iopin", "IB_OTA"),
    ("iopin", "IB_FVF"),
])

sheet.group("peaking core")
sheet.mos("MPB", HV_PFET, 10, 4, 1, "PG PG VRECT VRECT", "mirror diode, vsg 1.2 v at ss so the core runs from 1.5 v")
sheet.mos("MPA", HV_PFET, 10, 4, 1, "X PG VRECT VRECT", "1:1 copy into the peaking leg, long for rail rejection")
sheet.res("R1", "res_high_po", 1, 345, "X Y VSS", "i*r1 = n vt ln 8 sets 1 ua, about 110 k")
sheet.mos("MN1", HV_NFET, 16, 2, 2, "Y X VSS VSS", "unit, wide for weak inversion so the loop gain is 1 - ln 8")
sheet.mos("MN2", HV_NFET, 128, 2, 16, "PG Y VSS VSS", "eight units, k = 8")

sheet.group("output mirror")
sheet.mos("MPC", HV_PFET, 10, 4, 1, "YO PG VRECT VRECT", "core copy into the output diode")
sheet.mos("MNO", HV_NFET, 8, 8, 1, "YO YO VSS VSS", "output diode, long for pin independence")
sheet.mos("MO1", HV_NFET, 8, 8, 1, "IB_BG YO VSS VSS", "copy of mno")
sheet.mos("MO2", HV_NFET, 8, 8, 1, "IB_OTA YO VSS VSS", "copy of mno")
sheet.mos("MPF", HV_PFET, 10, 4, 1, "YP PG VRECT VRECT", "own diode leg for the fvf line, so charging cf leaves the others alone")
sheet.mos("MNF", HV_NFET, 8, 8, 1, "YP YP VSS VSS", "fvf line diode, as mno")
sheet.mos("MO3", HV_NFET, 8, 8, 1, "IB_FVF YF VSS VSS", "copy of mnf on the filtered gate")
sheet.res("RF", "res_xhigh_po", 0.35, 200, "YP YF VSS", "fvf line filter, about 1.1 meg, no dc current")
sheet.mim("CF", 30, 30, "YF VSS", "about 2 pf, corner near 70 khz")

sheet.group("disable")
sheet.mos("MPE", HV_PFET, 1, 0.5, 1, "PG ENR VRECT VRECT", "holds the core off")
sheet.mos("MNE1", HV_NFET, 1, 0.5, 1, "Y ENRB VSS VSS", "core gate low while disabled")
sheet.mos("MNE2", HV_NFET, 1, 0.5, 1, "YO ENRB VSS VSS", "output gates low while disabled")
sheet.mos("MNE3", HV_NFET, 1, 0.5, 1, "YF ENRB VSS VSS", "filtered gate low while disabled")
sheet.mos("MNE4", HV_NFET, 1, 0.5, 1, "YP ENRB VSS VSS", "fvf diode low while disabled")

sheet.group("start-up")
sheet.mos("MSE", HV_PFET, 1, 0.5, 1, "SX ENRB VRECT VRECT", "no start-up path while disabled")
sheet.mos("MST", HV_NFET, 0.42, 4, 1, "SX SU Y VSS", "kick into y, about 1 ua at 1.5 v")
sheet.mos("MPD", HV_PFET, 10, 4, 1, "D PG VRECT VRECT", "copy of mpb, outruns mln once the core carries 0.5 ua")
reason = "latch holder, four long in series, under 0.5 ua at 2.5 v"
sheet.mos("MLN1", HV_NFET, 0.42, 20, 1, "D SU DL1 VSS", reason)
sheet.mos("MLN2", HV_NFET, 0.42, 20, 1, "DL1 SU DL2 VSS", reason)
sheet.mos("MLN3", HV_NFET, 0.42, 20, 1, "DL2 SU DL3 VSS", reason)
sheet.mos("MLN4", HV_NFET, 0.42, 20, 1, "DL3 SU VSS VSS", reason)
sheet.mos("MIP", HV_PFET, 1, 0.5, 1, "SU D VRECT VRECT", "minimum inverter, closes the latch")
sheet.mos("MIN", HV_NFET, 1, 0.5, 1, "SU D VSS VSS", "minimum inverter")
sheet.mos("MNR", HV_NFET, 1, 0.5, 1, "D ENRB VSS VSS", "rearms while disabled")
sheet.mim("CD", 30, 30, "D VSS", "about 2 pf, power-up bias and a 2 us kick, past the core's first swing")

sheet.group("wire load")
sheet.wire("C1", "10f", "PG VSS")
sheet.wire("C2", "5f", "Y VSS")
sheet.wire("C3", "20f", "YO VSS")
sheet.wire("C6", "10f", "YP VSS")
sheet.wire("C4", "5f", "D VSS")
sheet.wire("C5", "5f", "SU VSS")

sheet.write(*sys.argv[1:])
