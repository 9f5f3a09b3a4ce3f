#!/usr/bin/env python3
import os
import sys

import numpy as np

# Traces written by the deck, one per code and forced node
TRACES = {
    "011": ("read_011_q.txt", "read_011_qb.txt"),
    "000": ("read_000_q.txt", "read_000_qb.txt"),
}
GRID = 4001


class TraceError(Exception):
    pass


def read_trace(path):
    """Return the q and qb columns of a wrdata file with vector names."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise TraceError(f"{path}: {error}")
    try:
        q = rows[:, names.index("v(xcell.q)")]
        qb = rows[:, names.index("v(xcell.qb)")]
    except (ValueError, IndexError):
        raise TraceError(f"{path}: no v(xcell.q) and v(xcell.qb) columns")
    if len(q) < 20 or not np.all(np.isfinite(q)) or not np.all(np.isfinite(qb)):
        raise TraceError(f"{path}: too few or non-finite samples")
    return q, qb


def ramp(forced):
    """Index range over which the forced node sweeps from its lowest to its highest value."""
    low, high = forced.min(), forced.max()
    span = high - low
    if span <= 0:
        raise TraceError("the forced node does not move")
    start = np.nonzero(forced <= low + 1e-3 * span)[0][-1]
    stop = np.nonzero(forced >= high - 1e-3 * span)[0][0]
    if stop - start < 10:
        raise TraceError("the forced node has no ramp")
    return slice(start, stop + 1)


def lobes(q_forced, qb_forced):
    """Largest squares of the lobes with q low and with q high, in volts.

    Each curve crosses every line q - qb = c once, and the distance in q between
    the two crossings is the side of a square with opposite corners on the curves.
    """
    curves = []
    for q, qb in (q_forced, qb_forced):
        c = q - qb
        order = np.argsort(c, kind="stable")
        curves.append((c[order], q[order]))
    low = max(curves[0][0][0], curves[1][0][0])
    high = min(curves[0][0][-1], curves[1][0][-1])
    if high <= low:
        raise TraceError("the two curves do not overlap")
    c = np.linspace(low, high, GRID)
    side = np.interp(c, *curves[0]) - np.interp(c, *curves[1])
    return side.max(), (-side).max()


def snm(q_trace, qb_trace):
    """Static noise margin, the smaller lobe; at or below zero when a lobe has closed."""
    swept = []
    for (q, qb), forced, recorded in ((q_trace, q_trace[0], q_trace[1]), (qb_trace, qb_trace[1], qb_trace[0])):
        # A trace cut short by a failed step never reaches the supply
        if forced.max() - forced.min() < 0.95 * recorded.max():
            raise TraceError("the forced node does not sweep the supply")
        window = ramp(forced)
        swept.append((q[window], qb[window]))
    return min(lobes(*swept))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        margins = {}
        for code, (q_file, qb_file) in TRACES.items():
            margins[code] = snm(read_trace(os.path.join(folder, q_file)),
                                read_trace(os.path.join(folder, qb_file)))
    except TraceError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1

    print(f"snm_mv = {1e3 * margins['011']:.2f}")
    print(f"full_snm_mv = {1e3 * margins['000']:.2f}")
    print(f"gain_mv = {1e3 * (margins['011'] - margins['000']):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
