#!/usr/bin/env python3
"""Datasheet curves from the supply and tempco runs of a sign-off run."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
from sweep_figures import SweepError, read_points  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CURVES = {
    "supply": ("gm_supply.png", "Supply (V)", "Replica gm against supply, code held"),
    "tempco": ("gm_temperature.png", "Temperature (C)", "Replica gm against temperature, code held"),
}


def plot(bench, runs, out_dir):
    name, xlabel, title = CURVES[bench]
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    for corner in CORNERS:
        log = os.path.join(runs, bench, corner, "run.log")
        with open(log) as handle:
            points = read_points(handle)
        if not points:
            raise SweepError(f"{log}: no sweep points")
        axes.plot([x for x, _ in points], [gm for _, gm in points], marker="o", label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("gm (uS)")
    axes.set_title(title, fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path = os.path.join(out_dir, name)
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_curves: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sakgm/spec", help="folder of the sign-off run's benches")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        for bench in CURVES:
            plot(bench, args.runs, args.out)
    except (OSError, SweepError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
