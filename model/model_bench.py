#!/usr/bin/env python3
"""sakgm model benches"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FCLK = 50e6

TABLE = [
    "vdd0", "temp0", "r_base", "r_bit0", "r_bit1", "r_bit2", "r_bit3", "r_bit4", "r_bit5",
    "g_code0", "g_code32", "g_code63", "i_code0", "i_code32", "i_code63",
    "k_code0", "k_code32", "k_code63", "cref", "vos", "share",
    "eta_code16", "eta_code32", "eta_code48", "ped_r_code16", "ped_r_code32", "ped_r_code48",
    "vdd_core_ok", "startup_ns",
    "vdd_low", "vdd_mid", "vdd_high", "temp_low", "temp_mid", "temp_high",
] + [f"{q}_{axis}_{end}" for q in "rgik" for axis in ("vdd", "temp") for end in ("low", "mid", "high")]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    return {name: os.environ[name] for name in names}


def read_figures(text):
    """Return the 'name = number' lines of a log as a dict, failing on a repeated name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise BenchError(f"unreadable figure: {line.strip()}") from error
        if number != number:
            raise BenchError(f"figure is not a number: {line.strip()}")
        figures[name] = number
    return figures


def nominal_header(header_text):
    """Return the header with every mismatch library swapped for its nominal section."""
    lines = []
    swapped = 0
    for line in header_text.splitlines():
        if line.lower().startswith(".lib") and line.endswith("_mismatch"):
            line = line[: -len("_mismatch")]
            swapped += 1
        lines.append(line)
    if swapped == 0:
        raise BenchError("the header holds no mismatch library to swap")
    return "\n".join(lines) + "\n"


class Runner:
    def __init__(self, env, header, tag):
        self.env = env
        self.folder = Path(env["SIGNOFF_DIR"])
        self.header = header
        self.tag = tag

    def deck(self, name, params, tag=""):
        """Write a block deck with the corner's header, the netlist and the run's parameters."""
        body = (DECKS / f"{name}.sp").read_text().splitlines()
        lines = [body[0], f".include {self.header}", f".include {self.env['SIGNOFF_NETLIST']}"]
        lines.append(".csparam supply_start={vdd}")
        lines.append(f".csparam corner_temp={float(self.env['SIGNOFF_TEMP'])}")
        for key, value in params.items():
            lines.append(f".param {key}={value}")
            lines.append(f".csparam {key}={{{key}}}")
        lines += body[1:]
        path = self.folder / f"{self.tag}_{name}{'_' + tag if tag else ''}.sp"
        path.write_text("\n".join(lines) + "\n")
        return path

    def spice(self, name, params=None, tag=""):
        path = self.deck(name, params or {"fclk": FCLK}, tag)
        log = path.with_suffix(".log")
        notes = path.with_suffix(".err")
        print(f"progress: {self.tag} {name}", flush=True)

        # Keep ngspice's messages apart, because they can land inside a printed line
        with open(log, "w") as out, open(notes, "w") as err:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=self.folder, stdout=out,
                                    stderr=err, timeout=1800)
        text = log.read_text(errors="replace")
        messages = notes.read_text(errors="replace")
        for line in text.splitlines():
            if line.startswith("progress:"):
                print(f"  {line}", flush=True)
        if result.returncode != 0:
            raise BenchError(f"ngspice exited {result.returncode} on {path.name}; see {log} and {notes}")
        for marker in ("error:", "Error:", "fatal", "simulation(s) aborted", "no such vector"):
            if marker in text or marker in messages:
                raise BenchError(f"{path.name}: '{marker}' in {log} or {notes}")
        return read_figures(text)


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no " + ", ".join(missing))


def held_sense(runner, cycles, code):
    """Run the switched-capacitor block on the core at a code and return its held levels.

    The strobe falls in the given cycle from the operating point, as the search strobes once a bit.
    """
    held = runner.spice("sense_hold", {"fclk": FCLK, "strobe_cycle": cycles, "code": code},
                        tag=f"code{code}")
    need(held, ["held_sense", "ped_r"], "sense_hold")
    return held


def block_runs(runner, held, startup, full):
    """Run the blocks at the corner and return the model's parameter table and the deck's figures.

    held maps codes 16, 32 and 48 to their held levels; where it holds code 32 alone, eta and the
    vr pedestal are taken flat over code. The full pass adds the points over supply and
    temperature, the start-up sense's lowest supply and the static trim search on the transistors.
    """
    levels = {code: held.get(code, held[32]) for code in (16, 32, 48)}
    params = {"fclk": FCLK, "vsense_level": held[32]["held_sense"], "full_pass": 1 if full else 0,
              "flat_eta": 0 if len(held) == 3 else 1}
    for code, figures in levels.items():
        params[f"held_code{code}"] = figures["held_sense"]
        params[f"ped_r_code{code}"] = figures["ped_r"]
    blocks = runner.spice("blocks_dc", params)
    need(blocks, ["i_code32", "eta_code16", "eta_code32", "eta_code48"], "blocks_dc")
    comparator = runner.spice("comparator", {"fclk": FCLK, "vsense_level": held[32]["held_sense"],
                                             "branch_current": blocks["i_code32"]})
    need(comparator, ["vos"], "comparator")

    table = {"vdd0": float(runner.env["SIGNOFF_VDD"]), "temp0": float(runner.env["SIGNOFF_TEMP"]),
             "vdd_low": 1.08, "vdd_mid": 1.2, "vdd_high": 1.32,
             "temp_low": -40.0, "temp_mid": 25.0, "temp_high": 85.0,
             "vos": comparator["vos"], "startup_ns": startup}
    for code, figures in levels.items():
        table[f"ped_r_code{code}"] = figures["ped_r"]
    table.update({name: blocks[name] for name in TABLE if name in blocks and name not in table})
    print(f"progress: {runner.tag} eta {table['eta_code16']:.4f} {table['eta_code32']:.4f} "
          f"{table['eta_code48']:.4f} at codes 16, 32, 48, offset {1e3 * table['vos']:.3f} mV", flush=True)
    return table, blocks


def write_table(table, path):
    with open(path, "w") as out:
        out.write("# sakgm model parameters, written by model/model_bench.py from this run's block runs\n")
        for name in TABLE:
            out.write(f"{name} {table[name]:.9g}\n")


def compile_model(folder):
    binary = folder / "model_run.vvp"
    sources = [ROOT / "model" / "sakgm_model_run.sv", ROOT / "model" / "sakgm_model.sv",
               ROOT / "rtl" / "sakgm_sar.sv"]
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary),
                             "-s", "sakgm_model_run"] + [str(source) for source in sources],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)
    return binary


def calibrate(binary, table_path):
    result = subprocess.run(["vvp", "-N", str(binary), f"+model_params={table_path}"],
                            capture_output=True, text=True, timeout=300)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"the model's calibration failed:\n{text}")
    figures = read_figures(text)
    need(figures, ["code", "gm_us", "supply_pct", "tempco_pct", "recal_code", "recal_gm_step_pct"],
         "the model's calibration")
    figures["log"] = text
    return figures


def start_up(runner):
    figures = runner.spice("startup_time")
    need(figures, ["startup_ns"], "startup_time")
    return figures["startup_ns"]


def bench_gm(env):
    folder = Path(env["SIGNOFF_DIR"])
    runner = Runner(env, env["SIGNOFF_HEADER"], "corner")
    startup = start_up(runner)
    held = {code: held_sense(runner, 20, code) for code in (16, 32, 48)}
    table, blocks = block_runs(runner, held, startup, full=True)
    need(table, TABLE, "the block runs")
    need(blocks, ["code_transistors", "gm_transistors_us"], "blocks_dc")
    table_path = folder / "model_params.txt"
    write_table(table, table_path)

    model = calibrate(compile_model(folder), table_path)
    error = 100.0 * (model["gm_us"] / blocks["gm_transistors_us"] - 1.0)
    sweep = [line for line in model["log"].splitlines() if line.startswith("code_sweep ")]
    if len(sweep) != 64:
        raise BenchError(f"the model listed gm at {len(sweep)} codes, not 64")
    (folder / "model_gm_code.txt").write_text("# code gm_us resistance_ohm, from the model at this corner\n"
                                               + "\n".join(line.split(" ", 1)[1] for line in sweep) + "\n")

    print(f"code_model = {model['code']:.0f}")
    print(f"code_transistors = {blocks['code_transistors']:.0f}")
    print(f"gm_model_us = {model['gm_us']:.4f}")
    print(f"gm_transistors_us = {blocks['gm_transistors_us']:.4f}")
    print(f"gm_cref_pct = {100.0 * (1e-6 * model['gm_us'] / (FCLK * table['cref']) - 1.0):.3f}")
    print(f"eta = {table['eta_code32']:.5f}")
    print(f"vos_mv = {1e3 * table['vos']:.4f}")
    print(f"supply_pct = {model['supply_pct']:.3f}")
    print(f"tempco_pct = {model['tempco_pct']:.3f}")
    print(f"gm_error_pct = {error:.3f}")
    print(f"code_recal_model = {model['recal_code']:.0f}")
    print(f"gm_recal_step_pct = {model['recal_gm_step_pct']:.3f}")


def bench_mc(env):
    folder = Path(env["SIGNOFF_DIR"])
    if not os.environ.get("SIGNOFF_SEED"):
        raise BenchError("model_mc runs on mismatch samples, and SIGNOFF_SEED is not set")
    nominal_path = folder / "header_nominal.spice"
    nominal_path.write_text(nominal_header(Path(env["SIGNOFF_HEADER"]).read_text()))
    sampled = Runner(env, env["SIGNOFF_HEADER"], "sample")
    nominal = Runner(env, str(nominal_path), "nominal")

    # Take the start-up time from the sample for both tables, since it only times core_ok
    # The held levels come at code 32 alone and 10 cycles from the operating point, where the
    # corner bench takes codes 16, 32 and 48 and waits 20 cycles, because the search ends near
    # code 32 at tt and both passes settle alike.
    startup = start_up(sampled)
    sample_table, _ = block_runs(sampled, {32: held_sense(sampled, 10, 32)}, startup, full=False)
    nominal_table, _ = block_runs(nominal, {32: held_sense(nominal, 10, 32)}, startup, full=False)

    # The ratios over supply and temperature cancel at the corner's own supply and temperature,
    # where this bench runs, so both tables take them flat. The supply never dips here either, so
    # core_ok's lowest supply, which this pass does not search, only has to lie under the corner's.
    for table in (sample_table, nominal_table):
        for name in TABLE:
            if name.startswith(("r_vdd", "g_vdd", "i_vdd", "k_vdd", "r_temp", "g_temp", "i_temp", "k_temp")):
                table[name] = 1.0
        table["vdd_core_ok"] = 0.9 * table["vdd0"]
        need(table, TABLE, "the block runs")

    binary = compile_model(folder)
    results = {}
    for tag, table in (("sample", sample_table), ("nominal", nominal_table)):
        path = folder / f"model_params_{tag}.txt"
        write_table(table, path)
        results[tag] = calibrate(binary, path)
        print(f"progress: {tag} code {results[tag]['code']:.0f}, gm {results[tag]['gm_us']:.3f} uS", flush=True)

    deviation = 100.0 * (results["sample"]["gm_us"] / results["nominal"]["gm_us"] - 1.0)
    print(f"code_sample = {results['sample']['code']:.0f}")
    print(f"code_nominal = {results['nominal']['code']:.0f}")
    print(f"gm_sample_us = {results['sample']['gm_us']:.4f}")
    print(f"gm_nominal_us = {results['nominal']['gm_us']:.4f}")
    print(f"vos_mv = {1e3 * sample_table['vos']:.4f}")
    print(f"copy_ratio_dev_pct = {100.0 * (sample_table['k_code32'] / nominal_table['k_code32'] - 1.0):.4f}")
    print(f"gm_r_dev_pct = {100.0 * (sample_table['g_code32'] / nominal_table['g_code32'] - 1.0):.4f}")
    print(f"gm_dev_pct = {deviation:.3f}")


def main():
    parser = argparse.ArgumentParser(description="sakgm model benches")
    parser.add_argument("bench", choices=["gm", "mc"])
    args = parser.parse_args()
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
        osdi = [pdk / name for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
        missing = [str(path) for path in osdi if not path.exists()]
        if missing:
            raise BenchError("missing kit files: " + ", ".join(missing))
        (folder / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
            + "".join(f"osdi {path}\n" for path in osdi)
            + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
        if args.bench == "gm":
            bench_gm(env)
        else:
            bench_mc(env)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"error: {error}", flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
