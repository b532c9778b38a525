"""Energy against delay code, from the handset runs of a code sweep (make sweep)."""
import argparse
import re
import sys
from pathlib import Path

FIGURES = ("energy_cv2", "rise_ps", "fall_ps", "top_frac", "bottom_frac", "slicer_errors")
FOLDER = re.compile(r"_code_(\d+)(?:\.0)?$")
LINE = re.compile(r"^(\w+) = (\S+)$")


class SweepError(Exception):
    pass


def read_run(folder):
    log = folder / "post.log"
    if not log.is_file():
        raise SweepError(f"{folder} has no post.log")
    values = {}
    for line in log.read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SweepError(f"{log}: not a number in '{line.strip()}'") from None
    missing = [name for name in FIGURES if name not in values]
    if missing:
        raise SweepError(f"{log} lacks {', '.join(missing)}")
    return values


def read_sweep(bench_folder):
    rows = []
    for folder in sorted(Path(bench_folder).iterdir()):
        match = FOLDER.search(folder.name)
        if folder.is_dir() and match:
            rows.append((int(match.group(1)), read_run(folder)))
    if len(rows) < 2:
        raise SweepError(f"{bench_folder} holds fewer than two runs of the sweep")
    return sorted(rows, key=lambda row: row[0])


def plot(rows, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = [code for code, _ in rows]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    upper.plot(codes, [values["energy_cv2"] for _, values in rows], "o-")
    upper.set_ylabel("energy, C_L Vdd^2")
    upper.grid(alpha=0.3)
    lower.plot(codes, [values["rise_ps"] for _, values in rows], "o-", label="rise")
    lower.plot(codes, [values["fall_ps"] for _, values in rows], "s-", label="fall")
    lower.axhline(250, color="gray", linestyle="--", linewidth=1)
    lower.set_ylabel("20-80 % edge, ps")
    lower.set_xlabel("delay code")
    lower.legend(fontsize=8)
    lower.grid(alpha=0.3)
    figure.suptitle("handset bench, tt, schematic", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench_folder", help="the sweep's spec/handset folder")
    parser.add_argument("output")
    options = parser.parse_args(argv)
    try:
        rows = read_sweep(options.bench_folder)
    except (SweepError, OSError) as error:
        print(f"plot_sweep: {error}", file=sys.stderr)
        return 1
    for code, values in rows:
        print(f"code {code:2d}: " + ", ".join(f"{name} {values[name]:.4g}" for name in FIGURES))
    best = min(rows, key=lambda row: row[1]["energy_cv2"])
    print(f"lowest energy at code {best[0]}")
    plot(rows, options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
