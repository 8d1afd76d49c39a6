#!/usr/bin/env python3
import argparse
import math
import pathlib
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "recovery", "removal", "output_setup", "output_hold")
COUNTS = ("antenna", "unrouted")
DRC_DETAIL = re.compile(r"^\s+(srcs|bbox|comment)\b")


class FigureError(Exception):
    pass


def read_pairs(path, keys, number):
    if not path.is_file():
        raise FigureError("%s is missing" % path)
    values = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) != 2 or words[0] not in keys:
            raise FigureError("%s: cannot read %r" % (path, line))
        if words[0] in values:
            raise FigureError("%s: %s repeats" % (path, words[0]))
        try:
            values[words[0]] = number(words[1])
        except ValueError:
            raise FigureError("%s: %s is not a number" % (path, words[1]))
        if not math.isfinite(values[words[0]]) or (number is int and values[words[0]] < 0):
            raise FigureError("%s: %s is %s" % (path, words[0], words[1]))
    missing = [key for key in keys if key not in values]
    if missing:
        raise FigureError("%s: no %s" % (path, ", ".join(missing)))
    return values


def count_drc(path):
    if not path.is_file():
        raise FigureError("%s is missing" % path)
    count = 0
    for line in path.read_text().splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise FigureError("%s: cannot read %r" % (path, line))
    return count


def figures(work):
    slacks = {corner: read_pairs(work / ("sta_%s.txt" % corner), CHECKS, float) for corner in CORNERS}
    counts = read_pairs(work / "routed.txt", COUNTS, int)
    counts = {"drc": count_drc(work / "drc.rpt"), **counts}
    worst = min(min(values.values()) for values in slacks.values())
    return slacks, counts, worst, sum(counts.values())


def main():
    parser = argparse.ArgumentParser(description="Worst slack and violation count of the controller's flow.")
    parser.add_argument("work", type=pathlib.Path, help="folder with the timing and routing results")
    args = parser.parse_args()
    try:
        slacks, counts, worst, violations = figures(args.work)
    except FigureError as error:
        sys.exit("flow_figures: %s" % error)

    print("slack (ns)" + "".join("%14s" % check for check in CHECKS))
    for corner in CORNERS:
        print("%-10s" % corner + "".join("%14.4f" % slacks[corner][check] for check in CHECKS))
    print("routing: %s" % ", ".join("%s %d" % item for item in counts.items()))
    print("worst_slack_ns = %.4f" % worst)
    print("violations = %d" % violations)


if __name__ == "__main__":
    main()
