"""Energy per corner against the tapered inverter, from the sign-off run's values.csv."""
import argparse
import csv
import sys

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class ValuesError(Exception):
    pass


def read_values(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise ValuesError(f"cannot read {path}: {error.strerror}") from None
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ValuesError(f"{path} has no row, where and value columns")
    values = {}
    for number, row in enumerate(rows, 2):
        if None in row or None in row.values():
            raise ValuesError(f"{path}:{number}: not as many fields as the header")
        try:
            values[(row["row"], row["where"])] = float(row["value"])
        except (TypeError, ValueError):
            raise ValuesError(f"{path}:{number}: {row['value']!r} is not a number") from None
    return values


def figures(values):
    missing = [corner for corner in CORNERS if ("energy", corner) not in values]
    if missing or ("inverter", "tt") not in values:
        raise ValuesError("missing energy at " + ", ".join(missing or ["-"])
                          + ("" if ("inverter", "tt") in values else "; no inverter figure at tt"))
    return [values[("energy", corner)] for corner in CORNERS], values[("inverter", "tt")]


def plot(energies, inverter, limit, output, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    axes.bar(CORNERS, energies, color="tab:blue", label="sadrim after calibration")
    axes.axhline(inverter, color="tab:red", linestyle="--", label=f"tapered inverter, tt ({inverter:.2f})")
    axes.axhline(limit, color="tab:green", linestyle=":", label=f"specification ({limit:.2f})")
    for index, energy in enumerate(energies):
        axes.text(index, energy, f"{energy:.2f}", ha="center", va="bottom", fontsize=8)
    axes.set_ylabel("energy per cycle, C_L Vdd^2")
    axes.legend(fontsize=8, loc="lower right")
    axes.set_title(title, fontsize=9)
    axes.grid(alpha=0.3, axis="y")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values")
    parser.add_argument("output")
    parser.add_argument("--limit", type=float, default=0.85)
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    try:
        energies, inverter = figures(read_values(options.values))
    except ValuesError as error:
        print(f"plot_corners: {error}", file=sys.stderr)
        return 1
    plot(energies, inverter, options.limit, options.output, options.title)
    for corner, energy in zip(CORNERS, energies):
        print(f"{corner}: {energy:.3f} C_L Vdd^2, {energy / inverter:.2f} of the inverter")
    return 0


if __name__ == "__main__":
    sys.exit(main())
