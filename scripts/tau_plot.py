#!/usr/bin/env python3
# scripts/tau_plot.py INPUT.tsv OUTPUT.png: master latch resolution time against data offset
import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIELDS = 7


def fail(message):
    sys.exit(f"tau_plot: {message}")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        fail(f"{where}: {text!r} is not a number")
    return value


def read(path):
    points = {}
    fits = {}
    try:
        with open(path, encoding="utf-8") as source:
            lines = source.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        fail(f"cannot read {path}: {error}")

    for line_number, line in enumerate(lines, 1):
        where = f"{path}:{line_number}"
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split("\t")
        kind = fields[0]
        if kind not in ("point", "fit"):
            fail(f"{where}: row of unknown kind {kind!r}")
        if len(fields) != FIELDS:
            fail(f"{where}: {kind} row has {len(fields)} fields, not {FIELDS}")
        cell = fields[1]

        # one offset of one cell
        if kind == "point":
            offset, early, late, mean = (number(text, where) for text in fields[2:6])
            if offset <= 0:
                fail(f"{where}: offset {fields[2]} ps is not positive")
            if fields[6] not in ("0", "1"):
                fail(f"{where}: IN_FIT is {fields[6]!r}, not 0 or 1")
            points.setdefault(cell, []).append((offset, early, late, mean, fields[6] == "1"))
            continue

        # fitted line of one cell
        tau, t0, high, low = (number(text, where) for text in fields[2:6])
        if low <= 0 or high <= low:
            fail(f"{where}: fit window {fields[4]} to {fields[5]} ps is not a positive range")
        if cell in fits:
            fail(f"{where}: second fit row for {cell}")
        fits[cell] = (tau, t0, high, low, fields[6])

    if not points and not fits:
        fail(f"{path}: no point or fit rows")
    for cell in points:
        if cell not in fits:
            fail(f"{path}: {cell} has points but no fit row")
    for cell in fits:
        if cell not in points:
            fail(f"{path}: {cell} has a fit row but no points")
    corners = sorted({fit[4] for fit in fits.values()})
    if len(corners) != 1:
        fail(f"{path}: fit rows disagree on the corner ({', '.join(corners)})")
    return points, fits, corners[0]


def fitted(fit, start, stop):
    tau, t0 = fit[0], fit[1]
    offsets = [start * (stop / start) ** (i / 50) for i in range(51)]
    return offsets, [t0 - tau * math.log(offset) for offset in offsets]


def plot(points, fits, corner, source, output):
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    offsets = [point[0] for cell in points for point in points[cell]]
    left, right = min(offsets), max(offsets)

    for index, cell in enumerate(points):
        colour = f"C{index}"
        rows = points[cell]
        tau, _, high, low, _ = fits[cell]

        # early and late sides
        for column in (1, 2):
            axes.plot([row[0] for row in rows], [row[column] for row in rows], ".",
                      color=colour, markersize=3, alpha=0.35)

        # mean points by fit
        inside = [row for row in rows if row[4]]
        outside = [row for row in rows if not row[4]]
        axes.plot([row[0] for row in inside], [row[3] for row in inside], "o",
                  color=colour, markersize=5)
        axes.plot([row[0] for row in outside], [row[3] for row in outside], "o",
                  color=colour, markersize=5, markerfacecolor="none")

        # fitted line
        axes.plot(*fitted(fits[cell], low, high), "-", color=colour,
                  label=f"{cell}: tau {tau:.1f} ps")
        if left < low:
            axes.plot(*fitted(fits[cell], left, low), "--", color=colour, linewidth=1)
        if high < right:
            axes.plot(*fitted(fits[cell], high, right), "--", color=colour, linewidth=1)

    # marker key
    axes.plot([], [], "o", color="grey", markersize=5, label="mean, in fit")
    axes.plot([], [], "o", color="grey", markersize=5, markerfacecolor="none", label="mean, outside fit")
    axes.plot([], [], ".", color="grey", markersize=3, alpha=0.5, label="early and late sides")

    axes.set_xscale("log")
    axes.set_xlabel("data offset from the balance point (ps)")
    axes.set_ylabel("resolution time after the clock edge (ps)")
    axes.set_title(f"Master latch resolution at {corner}")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="upper right", fontsize="small")
    figure.tight_layout()

    # No Software entry, so that the bytes do not carry the version of matplotlib.
    metadata = {"Software": None, "Description": f"written by scripts/tau_plot.py from {source}"}
    try:
        figure.savefig(output, format="png", metadata=metadata)
    except OSError as error:
        fail(f"cannot write {output}: {error}")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 scripts/tau_plot.py INPUT.tsv OUTPUT.png")
    source, output = sys.argv[1:]
    points, fits, corner = read(source)
    plot(points, fits, corner, source, output)


if __name__ == "__main__":
    main()
