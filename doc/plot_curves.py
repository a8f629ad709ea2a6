#!/usr/bin/env python3
"""sakgm datasheet curves"""

import argparse
import math
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import Patch

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LIMITS = os.path.join(ROOT, "signoff", "sakgm.limits.toml")
sys.path.insert(0, os.path.join(ROOT, "benches"))
from sweep_figures import SweepError, read_points  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
SIZE = (4.5, 3.2)
DPI = 100
RAMP_RUN = "ramp_1e-06"
TRANSISTOR_CODES = (0, 32, 63)
SWEEPS = {
    "gm_supply": ("supply", "Supply (V)", "Replica gm against supply, code held"),
    "gm_temperature": ("tempco", "Temperature (C)", "Replica gm against temperature, code held"),
}
PLOTS = ("gm_supply", "gm_temperature", "gm_code", "core_startup", "ugf_corners", "gm_mismatch", "recal_iout0")
RECAL_CORNER = "tt"


class PlotError(Exception):
    pass


def need_file(path):
    if not os.path.isfile(path):
        raise PlotError(f"missing input: {path}")


def number(word, path, line_number):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{path}:{line_number}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{path}:{line_number}: not a finite number: {word!r}")
    return value


def read_figure(path, name):
    """Return the one 'name = number' line of a log, as ngspice's echo and meas print it."""
    need_file(path)
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = []
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            match = pattern.match(line)
            if match:
                found.append(number(match.group(1), path, line_number))
    if not found:
        raise PlotError(f"{path}: no '{name} = ...' line")
    if len(found) > 1:
        raise PlotError(f"{path}: '{name}' is printed {len(found)} times")
    return found[0]


def read_columns(path, widths):
    """Return the rows of a wrdata file, every row as wide as the first and that width in widths."""
    need_file(path)
    rows = []
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) not in widths:
                raise PlotError(f"{path}:{line_number}: {len(words)} columns, expected "
                                + " or ".join(str(width) for width in widths))
            if rows and len(words) != len(rows[0]):
                raise PlotError(f"{path}:{line_number}: {len(words)} columns after rows of {len(rows[0])}")
            rows.append([number(word, path, line_number) for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} data rows, at least 2 needed")
    return rows


def read_code_table(path):
    """Return gm (uS) at every trim code from the model's model_gm_code.txt."""
    need_file(path)
    gm = {}
    with open(path, errors="replace") as handle:
        for line_number, line in enumerate(handle, 1):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            if len(words) != 3:
                raise PlotError(f"{path}:{line_number}: expected 'code gm_us resistance_ohm', got {line.strip()!r}")
            code, gm_us, resistance = (number(word, path, line_number) for word in words)
            if code != int(code) or not 0 <= code <= 63:
                raise PlotError(f"{path}:{line_number}: code {words[0]} is not a 6-bit code")
            if gm_us <= 0 or resistance <= 0:
                raise PlotError(f"{path}:{line_number}: gm and resistance must be positive, got {line.strip()!r}")
            if int(code) in gm:
                raise PlotError(f"{path}:{line_number}: code {int(code)} listed twice")
            gm[int(code)] = gm_us
    absent = [code for code in range(64) if code not in gm]
    if absent:
        raise PlotError(f"{path}: {len(absent)} of the 64 codes missing, first {absent[0]}")
    return [gm[code] for code in range(64)]


def read_transistor_points(path):
    """Return {code: gm in uS} at codes 0, 32 and 63 from the block runs' g_codeN (gm*R) and r_codeN."""
    points = {}
    for code in TRANSISTOR_CODES:
        product = read_figure(path, f"g_code{code}")
        resistance = read_figure(path, f"r_code{code}")
        if product <= 0 or resistance <= 0:
            raise PlotError(f"{path}: g_code{code} and r_code{code} must be positive")
        points[code] = 1e6 * product / resistance
    return points


def read_startup(path):
    """Return time, v(vdd), v(vr) and v(core_ok) from wrdata's pairs (time, value) of the three vectors."""
    rows = read_columns(path, (6,))
    for line_number, row in enumerate(rows, 1):
        if not (row[0] == row[2] == row[4]):
            raise PlotError(f"{path}: row {line_number} holds three different times")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: time runs backwards")
    return times, [row[1] for row in rows], [row[3] for row in rows], [row[5] for row in rows]


def read_gain(path):
    """Return frequency, gain magnitude and the layout met: two columns, or three for a complex vector."""
    rows = read_columns(path, (2, 3))
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise PlotError(f"{path}: frequencies must be positive and rising")
    if len(rows[0]) == 2:
        return frequencies, [abs(row[1]) for row in rows], "magnitude"
    return frequencies, [math.hypot(row[1], row[2]) for row in rows], "real and imaginary"


def unity_crossing(frequencies, gains):
    """Return the first frequency where the gain falls through 1, interpolated in log-log."""
    for index in range(1, len(gains)):
        if gains[index - 1] >= 1.0 > gains[index]:
            low, high = math.log(gains[index - 1]), math.log(gains[index])
            share = low / (low - high)
            start, stop = math.log(frequencies[index - 1]), math.log(frequencies[index])
            return math.exp(start + share * (stop - start))
    raise PlotError(f"the gain never falls through 1 between {frequencies[0]:g} and {frequencies[-1]:g} Hz")


def read_deviations(folder, samples):
    """Return gm_dev_pct of tt_sample_1 to tt_sample_N, every one of them required."""
    return [read_figure(os.path.join(folder, f"tt_sample_{index}", "command.log"), "gm_dev_pct")
            for index in range(1, samples + 1)]


def read_recal_trace(path):
    """Return times, iout0 and the spans in which bias_hold and done are high, from cal's recal_trace.txt.

    The file holds pairs of columns (time, value) for iout0, bias_hold, done and recal. Each level is
    read against half of the largest value in its column, and the run must hold exactly one span of
    bias_hold high after recal first rises, and done must rise once after that span begins.
    """
    rows = read_columns(path, (8,))
    times = [row[0] for row in rows]
    for column in (2, 4, 6):
        if any(row[column] != row[0] for row in rows):
            raise PlotError(f"{path}: the columns do not share one time axis")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise PlotError(f"{path}: time does not rise")
    current = [row[1] for row in rows]

    def levels(column):
        top = max(row[column] for row in rows)
        if top <= 0:
            raise PlotError(f"{path}: column {column + 1} never rises")
        return [row[column] > top / 2 for row in rows]

    hold, done, recal = levels(3), levels(5), levels(7)
    request = next(index for index, high in enumerate(recal) if high)
    rises = [index for index in range(max(request, 1), len(rows)) if hold[index] and not hold[index - 1]]
    falls = [index for index in range(max(request, 1), len(rows)) if not hold[index] and hold[index - 1]]
    if len(rises) != 1 or len(falls) != 1 or falls[0] < rises[0]:
        raise PlotError(f"{path}: expected one span of bias_hold after the request, "
                        f"found {len(rises)} rises and {len(falls)} falls")
    done_rises = [index for index in range(rises[0], len(rows)) if done[index] and not done[index - 1]]
    if len(done_rises) != 1:
        raise PlotError(f"{path}: expected done to rise once after bias_hold, found {len(done_rises)} rises")
    return times, current, times[request], (times[rises[0]], times[falls[0]]), times[done_rises[0]]


def read_limits(path, row):
    """Return the min and max of one [[spec]] row of the limits file."""
    need_file(path)
    with open(path, "rb") as handle:
        try:
            rows = [spec for spec in tomllib.load(handle).get("spec", []) if spec.get("name") == row]
        except tomllib.TOMLDecodeError as error:
            raise PlotError(f"{path}: {error}") from None
    if len(rows) != 1 or not all(isinstance(rows[0].get(key), (int, float)) for key in ("min", "max")):
        raise PlotError(f"{path}: no single spec row '{row}' with a min and a max")
    return float(rows[0]["min"]), float(rows[0]["max"])


def new_axes():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.grid(True, alpha=0.3)
    return figure, axes


def save(figure, axes, out_dir, name, title):
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    path = os.path.join(out_dir, f"{name}.png")
    figure.savefig(path)
    plt.close(figure)
    print(f"plot_curves: wrote {path}", flush=True)


def plot_sweep(name, folders, out_dir):
    bench, xlabel, title = SWEEPS[name]
    curves = {}
    for corner in CORNERS:
        log = os.path.join(folders(bench), bench, corner, "run.log")
        need_file(log)
        with open(log) as handle:
            points = read_points(handle)
        if not points:
            raise SweepError(f"{log}: no sweep points")
        curves[corner] = points

    figure, axes = new_axes()
    for corner, points in curves.items():
        axes.plot([x for x, _ in points], [gm for _, gm in points], marker="o", color=COLOURS[corner], label=corner)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("gm (uS)")
    axes.legend(fontsize=8)
    save(figure, axes, out_dir, name, title)


def plot_code(folders, out_dir):
    runs = {}
    for corner in CORNERS:
        folder = os.path.join(folders("model"), "model", corner)
        code = read_figure(os.path.join(folder, "command.log"), "code_model")
        if code != int(code) or not 0 <= code <= 63:
            raise PlotError(f"{folder}/command.log: code_model = {code:g} is not a 6-bit code")
        runs[corner] = (read_code_table(os.path.join(folder, "model_gm_code.txt")),
                        read_transistor_points(os.path.join(folder, "corner_chip.log")), int(code))

    figure, axes = new_axes()
    for corner, (model, transistors, code) in runs.items():
        colour = COLOURS[corner]
        axes.plot(range(64), model, color=colour, linewidth=1.2, label=corner)
        axes.plot(list(transistors), list(transistors.values()), linestyle="none", marker="o",
                  markersize=5, markerfacecolor="none", markeredgecolor=colour)
        axes.plot([code], [model[code]], linestyle="none", marker="D", markersize=5, color=colour)
        print(f"plot_curves: {corner} calibrated at code {code}, model {model[code]:.2f} uS", flush=True)

    keys = [Line2D([], [], color="grey", linewidth=1.2, label="model"),
            Line2D([], [], color="grey", linestyle="none", marker="o", markerfacecolor="none", label="transistors"),
            Line2D([], [], color="grey", linestyle="none", marker="D", label="calibrated code")]
    corners = [Line2D([], [], color=COLOURS[corner], linewidth=1.2, label=corner) for corner in runs]
    axes.set_xlim(-1, 64)
    axes.set_xlabel("Trim code")
    axes.set_ylabel("gm (uS)")
    axes.legend(handles=corners + keys, fontsize=7, ncol=2)
    save(figure, axes, out_dir, "gm_code", "gm against code, model and transistor points")


def plot_startup(folders, out_dir):
    waves = {}
    for corner in CORNERS:
        path = os.path.join(folders("startup"), "startup", f"{corner}_{RAMP_RUN}", "startup_wave.txt")
        times, vdd, vr, _ = read_startup(path)
        if vdd[-1] <= 0 or vr[-1] <= 0:
            raise PlotError(f"{path}: v(vdd) and v(vr) must end above 0 V to be normalised")
        waves[corner] = (times, vdd, vr)

    figure, axes = new_axes()
    axes.axhspan(0.95, 1.05, color="grey", alpha=0.2, linewidth=0)
    for corner, (times, vdd, vr) in waves.items():
        microseconds = [1e6 * time for time in times]
        axes.plot(microseconds, [value / vr[-1] for value in vr], color=COLOURS[corner], linewidth=1.2)
        axes.plot(microseconds, [value / vdd[-1] for value in vdd], color=COLOURS[corner], linewidth=0.9,
                  linestyle="--")

    keys = [Line2D([], [], color=COLOURS[corner], label=corner) for corner in waves]
    keys += [Line2D([], [], color="grey", label="v(vr), branch current"),
             Line2D([], [], color="grey", linestyle="--", label="v(vdd)"),
             Patch(color="grey", alpha=0.2, linewidth=0, label="final value ±5%")]
    axes.set_xlim(left=0)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Normalised to final value")
    axes.legend(handles=keys, fontsize=7, loc="lower right")
    save(figure, axes, out_dir, "core_startup", "Core start-up on a 1 us supply ramp")


def plot_ugf(folders, out_dir):
    curves = {}
    for corner in CORNERS:
        folder = os.path.join(folders("ugf"), "ugf", corner)
        path = os.path.join(folder, "ugf_gain.txt")
        frequencies, gains, layout = read_gain(path)
        crossing = unity_crossing(frequencies, gains)
        ugf_mhz = read_figure(os.path.join(folder, "run.log"), "ugf_mhz")
        print(f"plot_curves: {path} holds {layout}, unity gain at {1e-6 * crossing:.3f} MHz, "
              f"run.log ugf_mhz = {ugf_mhz:.3f}", flush=True)

        # Refuse a gain file from another run, since only run.log's figure is judged
        if abs(1e-6 * crossing / ugf_mhz - 1) > 0.05:
            raise PlotError(f"{path} crosses unity at {1e-6 * crossing:.3f} MHz, but run.log has "
                            f"ugf_mhz = {ugf_mhz:.3f}")
        curves[corner] = (frequencies, gains, crossing, ugf_mhz)

    figure, axes = new_axes()
    for corner, (frequencies, gains, crossing, ugf_mhz) in curves.items():
        axes.loglog(frequencies, gains, color=COLOURS[corner], linewidth=1.2,
                    label=f"{corner}, ugf {ugf_mhz:.2f} MHz")
        axes.plot([crossing], [1.0], marker="o", markersize=5, color=COLOURS[corner])
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle=":")
    axes.plot([], [], linestyle="none", marker="o", markersize=5, color="grey", label="unity-gain crossing")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Differential gain (V/V)")
    axes.legend(fontsize=7, loc="lower left")
    save(figure, axes, out_dir, "ugf_corners", "Replica differential gain at the calibrated code")


def plot_mismatch(folders, out_dir, samples):
    low, high = read_limits(LIMITS, "model_mc")
    deviations = read_deviations(os.path.join(folders("model_mc"), "model_mc"), samples)
    mean = sum(deviations) / len(deviations)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in deviations) / (len(deviations) - 1))
    print(f"plot_curves: {len(deviations)} samples, gm_dev_pct from {min(deviations):.3f} to "
          f"{max(deviations):.3f}, mean {mean:.3f}, sigma {sigma:.3f}", flush=True)

    figure, axes = new_axes()
    numbers = range(1, len(deviations) + 1)
    axes.plot(numbers, deviations, linestyle="none", marker="o", markersize=5, color="tab:blue",
              label=f"samples, mean {mean:.2f}%, sigma {sigma:.2f}%")
    for limit in (low, high):
        axes.axhline(limit, color="tab:red", linewidth=1.0, linestyle="--")
    axes.plot([], [], color="tab:red", linewidth=1.0, linestyle="--", label=f"limits, {low:+g}% and {high:+g}%")
    reach = max(abs(low), abs(high), *(abs(value) for value in deviations)) * 1.6
    axes.set_ylim(-reach, reach)
    axes.set_xlim(0, len(deviations) + 1)
    axes.set_xticks(range(0, len(deviations) + 1, 5))
    axes.set_xlabel("Mismatch sample")
    axes.set_ylabel("Calibrated gm deviation (%)")
    axes.legend(fontsize=7, loc="upper center", ncol=2)
    save(figure, axes, out_dir, "gm_mismatch", f"Calibrated gm over {len(deviations)} mismatch samples, model at tt")


def plot_recal(folders, out_dir):
    path = os.path.join(folders("cal"), "cal", RECAL_CORNER, "recal_trace.txt")
    times, current, request, held, done = read_recal_trace(path)
    start = request - 0.5e-6
    shown = [(time, value) for time, value in zip(times, current) if time >= start]
    reference = [value for time, value in zip(times, current) if request - 20e-9 <= time < request]
    if not reference:
        raise PlotError(f"{path}: no samples in the clock cycle before the request")
    before = sum(reference) / len(reference)

    figure, axes = new_axes()
    axes.axvspan(1e6 * (held[0] - request), 1e6 * (held[1] - request), color="grey", alpha=0.2, linewidth=0)
    axes.axhspan(0.995 * 1e6 * before, 1.005 * 1e6 * before, color="tab:blue", alpha=0.15, linewidth=0)
    axes.plot([1e6 * (time - request) for time, _ in shown], [1e6 * value for _, value in shown],
              color=COLOURS[RECAL_CORNER], linewidth=0.8)
    axes.axvline(1e6 * (done - request), color="black", linewidth=0.8, linestyle="--")
    keys = [Line2D([], [], color=COLOURS[RECAL_CORNER], label="iout0"),
            Patch(color="grey", alpha=0.2, linewidth=0, label="outputs held"),
            Patch(color="tab:blue", alpha=0.15, linewidth=0, label="value before recal ±0.5%"),
            Line2D([], [], color="black", linestyle="--", label="done rises")]
    axes.set_xlabel("Time after the recal request (us)")
    axes.set_ylabel("iout0 (uA)")
    axes.legend(handles=keys, fontsize=7, loc="center right")
    save(figure, axes, out_dir, "recal_iout0", "iout0 through a recalibration after a 5% clock step, tt")


def parse_folders(runs, pairs):
    """Return a function giving the folder that holds a bench's runs, --bench overriding --runs."""
    own = {}
    for pair in pairs:
        bench, separator, folder = pair.partition("=")
        if not separator or not bench or not folder:
            raise PlotError(f"--bench takes BENCH=FOLDER, got {pair!r}")
        own[bench] = folder
    return lambda bench: own.get(bench, runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/signoff/sakgm/spec", help="folder of the sign-off run's benches")
    parser.add_argument("--bench", action="append", default=[], metavar="BENCH=FOLDER",
                        help="read BENCH's runs from FOLDER/BENCH rather than from --runs (repeatable)")
    parser.add_argument("--only", action="append", choices=PLOTS, help="draw this plot alone (repeatable)")
    parser.add_argument("--samples", type=int, default=20, help="mismatch samples of model_mc")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        folders = parse_folders(args.runs, args.bench)
        if not os.path.isdir(args.out):
            raise PlotError(f"missing output folder: {args.out}")
        if args.samples < 2:
            raise PlotError("--samples must be at least 2")
        for name in args.only or PLOTS:
            if name in SWEEPS:
                plot_sweep(name, folders, args.out)
            elif name == "gm_code":
                plot_code(folders, args.out)
            elif name == "core_startup":
                plot_startup(folders, args.out)
            elif name == "ugf_corners":
                plot_ugf(folders, args.out)
            elif name == "recal_iout0":
                plot_recal(folders, args.out)
            else:
                plot_mismatch(folders, args.out, args.samples)
    except (OSError, SweepError, PlotError) as error:
        print(f"plot_curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
