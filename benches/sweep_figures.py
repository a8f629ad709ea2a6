#!/usr/bin/env python3
"""Sweep figures for the supply and tempco benches."""

import argparse
import math
import os
import sys


class SweepError(Exception):
    pass


def read_points(lines):
    points = []
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0] != "sweep":
            continue
        if len(words) != 3:
            raise SweepError(f"line {number}: expected 'sweep X GM', got {line.strip()!r}")
        try:
            x, gm = float(words[1]), float(words[2])
        except ValueError:
            raise SweepError(f"line {number}: not a number in {line.strip()!r}") from None
        if not (math.isfinite(x) and math.isfinite(gm)) or gm <= 0:
            raise SweepError(f"line {number}: gm must be finite and positive, got {line.strip()!r}")
        points.append((x, gm))
    return points


def reference_gm(points, x_ref):
    for x, gm in points:
        if abs(x - x_ref) < 1e-9 * max(1.0, abs(x_ref)):
            return gm
    raise SweepError(f"no sweep point at the reference {x_ref:g}")


def check_span(points, low, high):
    if len(points) < 3:
        raise SweepError(f"{len(points)} sweep points, at least 3 needed")
    xs = [x for x, _ in points]
    if min(xs) > low + 1e-9 or max(xs) < high - 1e-9:
        raise SweepError(f"sweep covers {min(xs):g} to {max(xs):g}, not {low:g} to {high:g}")


def gm_shift_pct(points, low=1.08, high=1.32, x_ref=1.2):
    """Peak-to-peak gm over the supply range, as a share of gm at the reference supply."""
    check_span(points, low, high)
    inside = [gm for x, gm in points if low - 1e-9 <= x <= high + 1e-9]
    return 100.0 * (max(inside) - min(inside)) / reference_gm(points, x_ref)


def drift_pct(points, low=-40.0, high=85.0, x_ref=25.0):
    """Largest gm departure from its value at the reference temperature."""
    check_span(points, low, high)
    gm_ref = reference_gm(points, x_ref)
    return max(100.0 * abs(gm / gm_ref - 1.0) for x, gm in points if low - 1e-9 <= x <= high + 1e-9)


FIGURES = {"supply": ("gm_shift_pct", gm_shift_pct), "tempco": ("drift_pct", drift_pct)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(FIGURES))
    parser.add_argument("log", nargs="?", help="ngspice log (default: run.log in $SIGNOFF_DIR)")
    args = parser.parse_args(argv)

    log = args.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(log) as handle:
            points = read_points(handle)
        name, figure = FIGURES[args.bench]
        value = figure(points)
    except (OSError, SweepError) as error:
        print(f"sweep_figures: {error}", file=sys.stderr)
        return 1

    print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
