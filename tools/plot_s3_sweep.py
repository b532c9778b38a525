#!/usr/bin/env python3
"""S3 line, top-up and their sum against the S3 NMOS width, from tools/s3_sweep.py."""
import argparse
import csv
import math
import sys

COLUMNS = ("width_um", "s3_cv2", "topup_cv2")


class PlotError(Exception):
    pass


def read_sweep(path):
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table:
        raise PlotError(f"{path} is empty")
    header = table[0]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise PlotError(f"{path} lacks column {', '.join(missing)}")
    index = [header.index(name) for name in COLUMNS]
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, the header names {len(header)}")
        try:
            values = [float(fields[k]) for k in index]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a row of numbers") from None
        if not all(math.isfinite(v) for v in values):
            raise PlotError(f"{path}:{number}: NaN or infinite value")
        rows.append(tuple(values))
    if len(rows) < 2:
        raise PlotError(f"{path} holds fewer than two widths")
    return sorted(rows)


def plot(rows, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    widths = [row[0] for row in rows]
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(widths, [row[1] for row in rows], "o-", label="s3")
    axes.plot(widths, [row[2] for row in rows], "s-", label="top-up")
    axes.plot(widths, [row[1] + row[2] for row in rows], "^-", label="sum")
    axes.set_xlabel("S3 NMOS width, um")
    axes.set_ylabel("energy per cycle, C_L Vdd^2")
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.suptitle("energy bench, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sweep", help="sweep.csv")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        rows = read_sweep(options.sweep)
    except (PlotError, OSError) as error:
        print(f"plot_s3_sweep: {error}", file=sys.stderr)
        return 1
    for width, s3, topup in rows:
        print(f"w {width:g} um: s3 {s3:.3f}, top-up {topup:.3f}, sum {s3 + topup:.3f}")
    best = min(rows, key=lambda row: row[1] + row[2])
    print(f"least sum at {best[0]:g} um")
    plot(rows, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
