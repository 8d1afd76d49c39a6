import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from sheet import HV_NFET, HV_PFET, Sheet  # noqa: E402

sheet = Sheet("vref_rldo", [
    ("iopin", "VRECT"),
    ("iopin", "VSS"),
    ("ipin", "ENR"),
    ("ipin", "ENRB"),
    ("ipin", "VFILT"),
    ("ipin", "IB_OTA"),
    ("ipin", "IB_FVF"),
    ("iopin", "VREF"),
])

sheet.group("fvf bias line, filtered to the rail")
sheet.mos("MB0", HV_PFET, 4, 4, 1, "IB_FVF IB_FVF VRECT VRECT", "bias diode, 1 uA")
sheet.res("RBP", "res_xhigh_po", 0.35, 175, "IB_FVF BP VSS", "1 Mohm, filter corner near 800 kHz")
sheet.mim("CBP", 10, 10, "BP VRECT", "0.2 pF to the rail so the pmos gates follow it")
sheet.mos("MBEN", HV_PFET, 1, 0.5, 1, "BP ENR VRECT VRECT", "holds the pmos bias off while disabled")
sheet.mos("MB1", HV_PFET, 16, 4, 2, "NBD BP VRECT VRECT", "4 uA into the sink diode")
sheet.mos("MB2", HV_NFET, 8, 2, 1, "NBD NBD VSS VSS", "sink reference diode")
sheet.res("RBN", "res_xhigh_po", 0.35, 175, "NBD BN VSS", "1 Mohm, filter corner near 80 kHz")
sheet.mim("CBN", 32, 32, "BN VSS", "2 pF to vss so the sink gate follows ground")
sheet.mos("MBNEN", HV_NFET, 1, 0.5, 1, "BN ENRB VSS VSS", "sink gate low while disabled")

sheet.group("cascode bias of the fold")
sheet.mos("MB3", HV_PFET, 4, 4, 1, "VCASD BP VRECT VRECT", "1 uA cascode bias leg")
sheet.mos("MB4", HV_NFET, 0.5, 6, 1, "VCASD VCASD VSS VSS", "narrow diode, fold node near 0.5 v")
sheet.res("RCAS", "res_xhigh_po", 0.35, 17.5, "VCASD VCAS VSS", "100 kohm, filter corner near 800 kHz")
sheet.mim("CCAS", 32, 32, "VCAS VSS", "2 pF to vss so the cascode gate follows ground")

sheet.group("vset floor")
sheet.mos("MFL0", HV_PFET, 8, 4, 2, "GFL BP VRECT VRECT", "floor leg current")
sheet.mos("MFL1", HV_NFET, 4, 2, 1, "GFL GFL Z VSS", "replica of the clamp gate-source drop")
sheet.res("RZ", "res_high_po", 0.35, 215, "Z VSS VSS", "sets the vset floor, dc current so high_po")
sheet.mos("MFL2", HV_NFET, 8, 2, 1, "VRECT GFL VSET VSS", "clamp, off once vset is above the floor")
sheet.mos("MFD", HV_NFET, 1, 10, 1, "GFL VFILT VSS VSS", "weak, releases the floor once vfilt nears 1.1 v")
sheet.mos("MFLEN", HV_NFET, 1, 0.5, 1, "GFL ENRB VSS VSS", "floor off while disabled")

sheet.group("ota bias")
sheet.mos("MO0", HV_PFET, 4, 4, 1, "IB_OTA IB_OTA VRECT VRECT", "bias diode, 1 uA")
sheet.mos("MO1", HV_PFET, 4, 4, 1, "NOD IB_OTA VRECT VRECT", "1 uA copy")
sheet.mos("MO2", HV_NFET, 4, 4, 1, "NOD NOD VSS VSS", "tail reference diode")
sheet.mos("MT", HV_NFET, 24, 4, 2, "TAIL NOD VSS VSS", "6 uA tail")

sheet.group("symmetrical ota")
sheet.mos("M1", HV_NFET, 100, 2, 10, "O1 VFB TAIL VSS", "200 um2 for offset")
sheet.mos("M2", HV_NFET, 100, 2, 10, "O2 VFILT TAIL VSS", "200 um2 for offset")
sheet.mos("M3", HV_PFET, 80, 10, 8, "O1 O1 VRECT VRECT", "4x the output mirror to cut gm")
sheet.mos("M4", HV_PFET, 80, 10, 8, "O2 O2 VRECT VRECT", "4x the output mirror to cut gm")
sheet.mos("M5", HV_PFET, 20, 10, 2, "O3 O1 VRECT VRECT", "200 um2 for offset")
sheet.mos("M6", HV_PFET, 20, 10, 2, "VSET O2 VRECT VRECT", "200 um2 for offset")
sheet.mos("M7", HV_NFET, 20, 10, 2, "O3 O3 VSS VSS", "200 um2 for offset")
sheet.mos("M8", HV_NFET, 20, 10, 2, "VSET O3 VSS VSS", "200 um2 for offset")
sheet.mim("CC", 111.8, 111.8, "VSET VSS", "25 pF, dominant pole of the outer loop")
sheet.mos("MSETEN", HV_NFET, 2, 0.5, 1, "VSET ENRB VSS VSS", "vset to vss while disabled")

# the ota winds vset up whenever the fvf cannot regulate (bias lines still
# settling after enable, no headroom), so vset is kept within one mc drop of vref
sheet.group("vset limit")
sheet.mos("MLR", HV_PFET, 4, 0.5, 1, "LX VSET VREF VREF", "replica of mc at 1/100, well on vref")
sheet.mos("MLD", HV_NFET, 2, 2, 1, "LX LX VSS VSS", "replica current diode")
sheet.mos("MLM", HV_NFET, 16, 2, 2, "LY LX VSS VSS", "8x mirror, acts once the replica falls below 30 nA")
sheet.mos("MLP", HV_PFET, 1, 4, 1, "LY IB_OTA VRECT VRECT", "0.25 uA reference, live with the ota")
sheet.mos("MLY", HV_NFET, 1, 2, 1, "LY LY VSS VSS", "takes what the replica leaves of the reference")
sheet.mos("MLC", HV_NFET, 16, 2, 2, "VSET LY VSS VSS", "16x, outpulls the ota on vset")
sheet.mos("MLG", HV_NFET, 100, 2, 10, "G LY VSS VSS", "100x, pulls the pass gate down until the fvf takes over")
sheet.mos("MLEN", HV_NFET, 1, 0.5, 1, "LY ENRB VSS VSS", "limit off while disabled")

sheet.group("folded flipped voltage follower")
sheet.mos("MC", HV_PFET, 400, 0.5, 40, "FC VSET VREF VREF", "control device, own well on vref")
sheet.mos("MSK0", HV_NFET, 80, 2, 8, "F BN VSS VSS", "fixed fold sink, 10x the diode")
sheet.mos("MF", HV_NFET, 100, 0.5, 10, "G VCAS F VSS", "common-gate fold device, wide for low vgs")
sheet.mos("MSW", HV_NFET, 40, 0.5, 4, "FC ENR F VSS", "cuts the fold while disabled")
sheet.mos("MD", HV_PFET, 200, 1.5, 10, "G G VRECT VRECT", "diode load, short for a fast pass gate, 1:12 against mp")
sheet.mos("MP", HV_PFET, 4800, 3, 240, "VREF G VRECT VRECT", "pass device, length set by gds at 0.35 v")
sheet.mos("MS", HV_PFET, 194, 1.5, 10, "SA G VRECT VRECT", "sense copy for the adaptive sink")
sheet.mos("MSK1", HV_NFET, 200, 2, 20, "SA SA VSS VSS", "adaptive sink diode")
sheet.res("RSA", "res_xhigh_po", 0.35, 35, "SA SAF VSS", "adaptive gate filter, no dc current")
sheet.mim("CSA", 70.7, 70.7, "SAF VSS", "10 pF, adaptive bias only below the fvf crossover")
sheet.mos("MSK2", HV_NFET, 200, 2, 20, "F SAF VSS VSS", "adaptive sink, 1:1")
sheet.mos("MSK3", HV_NFET, 16, 2, 2, "SA BN VSS VSS", "offset, no adaptive sink at light load")
sheet.mos("MGEN", HV_PFET, 4, 0.5, 1, "G ENR VRECT VRECT", "pass gate to the rail while disabled")
sheet.mos("MPD", HV_NFET, 2, 2, 1, "VREF ENRB VSS VSS", "weak vref discharge while disabled")
sheet.mim("CB", 25, 25, "VRECT G", "1.25 pF bootstrap, pass gate follows the rail")

sheet.group("feedback divider from equal units")
top, bottom = 7, 33
nets = ["VREF"] + [f"D{i}" for i in range(1, top)] + ["VFB"] + [f"D{i}" for i in range(top + 1, top + bottom)] + ["VSS"]
for i in range(top + bottom):
    sheet.res(f"RD{i + 1}", "res_high_po", 1, 22, f"{nets[i]} {nets[i + 1]} VSS",
              "divider unit, 7 over 33 sets vref = 1.212 x vfilt")

sheet.group("wire load")
sheet.wire("CW1", "20f", "G VSS")
sheet.wire("CW2", "10f", "VSET VSS")
sheet.wire("CW3", "10f", "F VSS")
sheet.wire("CW4", "10f", "VFB VSS")

sheet.write(*sys.argv[1:])
