#!/usr/bin/env python3
"""Wire capacitance on the slice's bitlines and data lines, from the netlist that `signoff extract` writes."""
import re
import sys
from collections import defaultdict

UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}
NETS = ("bl", "blb", "dl", "dlb")


def farads(text):
    match = re.fullmatch(r"([0-9.eE+-]+)([a-zA-Z]?)", text)
    return float(match[1]) * UNITS.get(match[2].lower(), 1.0)


def wire_caps(path):
    total = defaultdict(float)
    lines = open(path).read().replace("\n+", " ").split("\n")
    for line in lines:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        for net in words[1:3]:
            total[net.lower()] += farads(words[3])
    return total


if __name__ == "__main__":
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/column_slice.spice"
    caps = wire_caps(path)
    for net in NETS:
        print(f"{net} = {caps[net] * 1e15:.2f} fF")
