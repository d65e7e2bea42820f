import os
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

from makvic import post
from makvic.measure import MeasureError, line_fit

LIMITS = "signoff/makvic.limits.toml"


def corner_entry(corner):
    with open(LIMITS, "rb") as handle:
        corners = {entry["name"]: entry for entry in tomllib.load(handle)["corner"]}
    if corner not in corners:
        raise MeasureError(f"no corner {corner} in {LIMITS}")
    return corners[corner]


def netlist(runs, corner):
    path = os.path.join(runs, "linearity", corner, "cells.spice")
    if not os.path.exists(path):
        raise MeasureError(f"no {path}")
    with open(path) as handle:
        extracted = [line.split()[1].rstrip(",") for line in handle if line.startswith("* ") and "extracted by" in line]
    return "extracted " + ", ".join(extracted) if extracted else "schematic"


def transfer(runs, corner, output):
    folder = os.path.join(runs, "linearity", corner)
    entry = corner_entry(corner)
    os.environ["SIGNOFF_VDD"] = str(entry["vdd"])
    os.environ["SIGNOFF_PROCESS"] = entry["process"]
    result = post.frequencies(folder, "linearity")
    inputs = numpy.array(sorted(result))
    values = numpy.array([result[value][0] for value in inputs]) / 1e6
    slope, intercept = line_fit(inputs, values)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(4.5, 4.5), sharex=True, height_ratios=[2, 1])
    top.plot(inputs, values, "o", label=f"{netlist(runs, corner)}, {corner}")
    top.plot(inputs, slope * inputs + intercept, "-", linewidth=0.8, label=f"fit {slope:.3f} MHz/V")
    top.set_ylabel("f (MHz)")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.plot(inputs, 100 * (values - slope * inputs - intercept) / (slope * inputs.max() + intercept), "o-")
    bottom.set_ylabel("error (% FS)")
    bottom.set_xlabel("V_d (V), mid-code")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"bench linearity, {corner}, {os.environ.get('PLOT_RUN', runs)}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m makvic.plots RUNS CORNER...", file=sys.stderr)
        return 2
    os.makedirs("doc/plots", exist_ok=True)
    try:
        for corner in arguments[1:]:
            transfer(arguments[0], corner, f"doc/plots/transfer_{corner}.png")
    except MeasureError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
