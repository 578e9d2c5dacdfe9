#!/usr/bin/env python3
"""Draws the tuning curves and the lock transient of the datasheet from bench outputs.

usage: plot.py tuning VCDL_RUN_LOG OUT.png LABEL
       plot.py lock LOOP_DAT OUT.png LABEL
"""
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def rising(times, values, threshold):
    edges = []
    for index in range(1, len(values)):
        if values[index - 1] < threshold <= values[index]:
            fraction = (threshold - values[index - 1]) / (values[index] - values[index - 1])
            edges.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return edges


def tuning(log, out, label):
    delays = {}
    for band, end, value in re.findall(r"(?m)^delay_b(\d+)_(slow|fast)_ns\s*=\s*(\S+)", open(log).read()):
        delays[(int(band), end)] = float(value)
    if len(delays) != 32:
        sys.exit(f"plot.py: {log} holds {len(delays)} of the 32 band delays")
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for band in range(16):
        axes.plot([0.4, 1.3], [delays[(band, "slow")], delays[(band, "fast")]], marker="o", markersize=2, linewidth=1)
    for period in (3.125, 5.0):
        axes.axhline(period, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("Vctrl (V)")
    axes.set_ylabel("line delay P0 to P8 (ns)")
    axes.set_title(f"Bands 0 (top) to 15, fine ends only\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


def lock(data, out, label):
    lines = open(data).read().split("\n")
    names = lines[0].split()
    rows = [list(map(float, line.split())) for line in lines[1:] if line.strip()]
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    time, high = columns["time"], max(columns["p0b"])
    references = rising(time, columns["p0b"], high / 2)
    phases = rising(time, columns["p8b"], high / 2)
    errors = [(edge, (edge - min(references, key=lambda ref: abs(ref - edge))) * 1e12) for edge in phases]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 4.4), dpi=100, sharex=True)
    top.plot([t * 1e9 for t in time], columns["vctrl"], linewidth=1)
    top.set_ylabel("Vctrl (V)")
    bottom.plot([edge * 1e9 for edge, _ in errors], [error for _, error in errors], marker=".", markersize=2, linewidth=0.8)
    bottom.axhline(40, color="gray", linestyle=":", linewidth=0.8)
    bottom.axhline(-40, color="gray", linestyle=":", linewidth=0.8)
    bottom.set_ylabel("P8 - reference (ps)")
    bottom.set_xlabel("time (ns)")
    top.set_title(f"Lock transient, 250 MHz\n{label}", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 5 or sys.argv[1] not in ("tuning", "lock"):
        sys.exit(__doc__)
    {"tuning": tuning, "lock": lock}[sys.argv[1]](*sys.argv[2:])
