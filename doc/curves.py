import glob
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ("tt", "ss", "ff")


def table(path):
    rows = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if fields:
                rows.append([float(field) for field in fields])
    if not rows:
        sys.exit(f"no data in {path}")
    return list(zip(*rows))


def one(pattern):
    found = sorted(glob.glob(pattern))
    if len(found) != 1:
        sys.exit(f"expected one file for {pattern}, found {len(found)}")
    return found[0]


def figure():
    fig, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, out, name):
    fig.tight_layout()
    fig.savefig(os.path.join(out, name))
    plt.close(fig)


def rejection(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        freq, db = table(one(f"{runs}/{corner}/spec/rejection/*/rejection.txt"))
        axis.semilogx(freq, db, label=corner)
    axis.axvline(13.56e6, color="grey", linestyle=":")
    axis.axhline(40, color="grey", linestyle="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("rail to VREF rejection (dB)")
    axis.legend()
    save(fig, out, "curve_rejection.png")


def temperature(runs, out):
    fig, axis = figure()
    for corner in CORNERS:
        celsius, vref = table(one(f"{runs}/{corner}/spec/temperature/*/temperature.txt"))
        axis.plot(celsius, vref, marker=".", label=corner)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("VREF (V)")
    axis.legend()
    save(fig, out, "curve_temperature.png")


def loadstep(runs, out):
    # wrdata repeats the time column before each vector
    time, vref, _, _ = table(one(f"{runs}/ss-wave/spec/loadstep/*/loadstep.txt"))
    fig, axis = figure()
    start = vref[0]
    axis.plot([t * 1e6 for t in time], [(v - start) * 1e3 for v in vref])
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VREF change (mV)")
    save(fig, out, "curve_loadstep.png")


def startup(runs, out):
    columns = table(one(f"{runs}/ss-wave/spec/startup/*/startup.txt"))
    time = [t * 1e6 for t in columns[0]]
    fig, axis = figure()
    for index, label in zip((1, 3, 5, 7), ("VRECT", "VREF", "VBG", "VFILT")):
        axis.plot(time, columns[index], label=label)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.legend()
    save(fig, out, "curve_startup.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: curves.py RUNS OUT")
    runs, out = sys.argv[1], sys.argv[2]
    rejection(runs, out)
    temperature(runs, out)
    loadstep(runs, out)
    startup(runs, out)


if __name__ == "__main__":
    main()
