"""Trim string figures of raw runs"""

import pathlib
import re
import sys
import tomllib

CODES = (0, 31, 32, 63)


def read_run(log):
    text = log.read_text()
    figures = {name: float(value) for name, value in re.findall(r"^(carry_lsb|lsb_ohm) = (\S+)", text, re.M)}
    ohms = {int(code): float(value) for code, value in re.findall(r"^progress: code (\d+) R (\S+) Ohm", text, re.M)}
    missing = [name for name in ("carry_lsb", "lsb_ohm") if name not in figures]
    missing += [f"R at code {code}" for code in CODES if code not in ohms]
    if missing:
        raise ValueError(f"{log}: no {', '.join(missing)}")
    return figures, ohms


def carry_limits(config):
    with open(config, "rb") as stream:
        rows = [row for row in tomllib.load(stream).get("spec", []) if row.get("name") == "trim_carry"]
    if not rows:
        sys.exit(f"no trim_carry row in {config}")
    return rows[0]["min"], rows[0]["max"]


def main(config, folder, corners):
    low, high = carry_limits(config)
    rows = []
    for corner in corners:
        log = pathlib.Path(folder) / "spec" / "raw" / corner / "run.log"
        if not log.is_file():
            sys.exit(f"no run log {log}")
        print(f"reading {log}")
        figures, ohms = read_run(log)
        rows.append([corner, f"{figures['carry_lsb']:.3f}", f"{figures['lsb_ohm']:.2f}"]
                    + [f"{ohms[code]:.1f}" for code in CODES])

    # Print the table
    header = ["corner", "carry (LSB)", "LSB (Ohm)"] + [f"R{code} (Ohm)" for code in CODES]
    widths = [max(len(row[index]) for row in rows + [header]) for index in range(len(header))]
    for row in [header] + rows:
        print("  ".join(cell.rjust(width) for cell, width in zip(row, widths)))

    # Hold the carry to the trim_carry row
    outside = [row[0] for row in rows if not low <= float(row[1]) <= high]
    if outside:
        sys.exit(f"carry outside {low} to {high} LSB at {', '.join(outside)}")
    print(f"carry within {low} to {high} LSB at {', '.join(corners)}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], sys.argv[3].split(","))
