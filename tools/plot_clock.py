"""Clock waveform plot for the datasheet: slicer clocks, OUT, LX and C_ER over a few cycles."""
import argparse
import sys

import numpy as np

from measure_clock import MeasureError, read_wave, require

NAMES = ("ck0", "ck15", "out", "lx", "cer", "ivdd")


def window(time, start, cycles, period):
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the record")
    return (time >= start) & (time <= stop)


def plot(wave, output, start, cycles, period, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    require(wave, NAMES)
    time = wave["time"]
    keep = window(time, start, cycles, period)
    nanoseconds = time[keep] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    for name, label in (("ck0", "clock, first slicer"), ("ck15", "clock, last slicer"),
                        ("lx", "LX"), ("cer", "CER")):
        upper.plot(nanoseconds, wave[name][keep], label=label, linewidth=1)
    upper.set_ylabel("V")
    upper.legend(fontsize=8, ncol=4, loc="upper right")
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.plot(nanoseconds, wave["ivdd"][keep] * 1e3, linewidth=1, color="tab:red")
    lower.set_ylabel("I(VDD), mA")
    lower.set_xlabel("time, ns")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=20e-9)
    parser.add_argument("--cycles", type=int, default=3)
    parser.add_argument("--period", type=float, default=2e-9)
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    try:
        plot(read_wave(options.wave), options.output, options.start, options.cycles, options.period,
             options.title)
    except MeasureError as error:
        print(f"plot_clock: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
