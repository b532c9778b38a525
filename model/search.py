import argparse
import sys
from pathlib import Path

from . import energy, parameters
from .calibration import decision_offset, noise_estimate_mv
from .energy import ModelError


def curve_text(values, offset, source):
    energy.require(offset, ["offset_mean_mv", "offset_sigma_mv"])
    energy.require(values, ["temp", "input_noise_density_nv", "hold_capacitance_ff"])
    difference = 1e3 * energy.search_difference(values)
    lines = [f"# B - A of the model's free resonance against the code, from {source}",
             "# the noise sigma is an estimate from .noise at the integration-phase operating point"]
    lines += [f"code {code} {difference[code]:.4f}" for code in range(energy.CODES)]
    lines.append("# the offset as it acts on B - A in the search, the comparator's own with its sign reversed")
    lines += [f"offset_mean_mV {decision_offset(offset['offset_mean_mv']):.4f}",
              f"offset_sigma_mV {offset['offset_sigma_mv']:.4f}",
              f"noise_sigma_mV {noise_estimate_mv(values):.4f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search curve of the model for the logic's self-checking bench.")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--curve", required=True, type=Path)
    parser.add_argument("--parameters", type=Path, default=None,
                        help="parameters.txt of a model bench run; at tt the committed ones by default")
    parser.add_argument("--offset", type=Path, default=parameters.OFFSET_FILE)
    options = parser.parse_args(argv)
    if options.parameters is None:
        if options.corner != "tt":
            parser.error(f"only tt has committed parameters; give --parameters for {options.corner}")
        options.parameters = parameters.TYPICAL_FILE
    try:
        values = parameters.read(options.parameters)
        written = parameters.corner_of(options.parameters)
        if written != options.corner:
            raise ModelError(f"{options.parameters} was written at {written}, not {options.corner}")
        text = curve_text(values, parameters.read(options.offset), options.parameters)
        options.curve.write_text(text)
    except (ModelError, OSError) as error:
        print(f"search: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
