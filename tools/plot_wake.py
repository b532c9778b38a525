"""Wake plot for the datasheet: EN, CER, OUT, DONE and the code from EN to the calibrated clock."""
import argparse
import sys

from measure_clock import MeasureError, read_wave, require

NAMES = ("en", "cer", "out", "done", "code4", "code3", "code2", "code1", "code0")


def code_trace(wave, vdd):
    bits = [wave[f"code{bit}"] > vdd / 2 for bit in range(5)]
    return sum(bit.astype(int) << index for index, bit in enumerate(bits))


def plot(wave, output, stop, vdd, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    require(wave, NAMES)
    time = wave["time"]
    if stop > time[-1]:
        raise MeasureError(f"the record ends at {time[-1] * 1e9:.1f} ns, before {stop * 1e9:.1f} ns")
    keep = time <= stop
    nanoseconds = time[keep] * 1e9
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True,
                                          gridspec_kw={"height_ratios": [3, 1]})
    upper.plot(nanoseconds, wave["out"][keep], label="OUT", linewidth=0.4, color="0.6")
    for name, label in (("en", "EN"), ("cer", "CER"), ("done", "DONE")):
        upper.plot(nanoseconds, wave[name][keep], label=label, linewidth=1)
    upper.set_ylabel("V")
    upper.legend(fontsize=8, ncol=4, loc="upper left")
    upper.grid(alpha=0.3)
    upper.set_title(title, fontsize=9)
    lower.step(nanoseconds, code_trace(wave, vdd)[keep], where="post", linewidth=1, color="tab:purple")
    lower.set_ylabel("CODE")
    lower.set_ylim(-1, 32)
    lower.set_xlabel("time, ns")
    lower.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--stop", type=float, default=240e-9)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--title", default="")
    options = parser.parse_args(argv)
    try:
        plot(read_wave(options.wave), options.output, options.stop, options.vdd, options.title)
    except MeasureError as error:
        print(f"plot_wake: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
