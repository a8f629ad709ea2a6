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
FCLK_FAST = 1.05 * FCLK

TABLE = [
    "vdd0", "temp0", "r_base", "r_bit0", "r_bit1", "r_bit2", "r_bit3", "r_bit4", "r_bit5",
    "g_code0", "g_code32", "g_code63", "i_code0", "i_code32", "i_code63",
    "k_code0", "k_code32", "k_code63", "cref", "vos", "share",
    "eta_code16", "eta_code32", "eta_code48", "ped_r_code16", "ped_r_code32", "ped_r_code48",
    "fclk_base", "fclk_fast", "eta_fast_code16", "eta_fast_code32", "eta_fast_code48",
    "ped_r_fast_code16", "ped_r_fast_code32", "ped_r_fast_code48",
    "vdd_core_ok", "startup_ns",
    "vdd_low", "vdd_mid", "vdd_high", "temp_low", "temp_mid", "temp_high",
] + [f"{q}_{axis}_{end}" for q in "rgik" for axis in ("vdd", "temp") for end in ("low", "mid", "high")]

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.M | re.I)


class BenchError(Exception):
    pass


def written_in(lines):
    """Return the lines with each .include of a project file replaced by the file's text."""
    result = []
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not words[1].startswith("/"):
            source = ROOT / words[1]
            if not source.is_file():
                raise BenchError(f"no file {source} for an include")
            result += written_in(source.read_text().splitlines())
        else:
            result.append(line.replace("$ROOT", str(ROOT)))
    return result


def kit_cells(lines, netlist):
    """Return the kit's subcircuits that the deck's instances call and the netlist lacks."""
    defined = set(SUBCKT.findall(netlist)) | set(SUBCKT.findall("\n".join(lines)))
    called = set()
    for line in lines:
        words = line.split()
        if words and words[0][0] in "xX" and "=" not in words[-1]:
            called.add(words[-1])
    missing = sorted(name for name in called if name.startswith("sg13g2_") and name not in defined)
    if not missing:
        return []
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    text = library.read_text()
    cells = {}
    for match in re.finditer(r"^\.subckt\s+(\S+).*?^\.ends", text, re.M | re.S | re.I):
        cells[match.group(1)] = match.group(0)
    absent = [name for name in missing if name not in cells]
    if absent:
        raise BenchError("the kit's cell library has no " + ", ".join(absent))
    return [cells[name] for name in missing]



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
        """Write a deck with the corner's header, the netlist and the run's parameters.

        The deck's own includes of project files are written in, and the kit's cells that the
        netlist lacks are added from the kit's library.
        """
        body = (DECKS / f"{name}.sp").read_text().splitlines()
        lines = [body[0], f".include {self.header}", f".include {self.env['SIGNOFF_NETLIST']}"]
        lines.append(".csparam supply_start={vdd}")
        lines.append(f".csparam corner_temp={float(self.env['SIGNOFF_TEMP'])}")
        for key, value in params.items():
            lines.append(f".param {key}={value}")
            lines.append(f".csparam {key}={{{key}}}")
        lines += written_in(body[1:])
        netlist = Path(self.env["SIGNOFF_NETLIST"]).read_text()
        lines[3:3] = kit_cells(lines, netlist)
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
        for marker in ("error:", "Error:", "fatal", "simulation(s) aborted", "no such vector", "failed!", "failed to load"):
            if marker in text or marker in messages:
                raise BenchError(f"{path.name}: '{marker}' in {log} or {notes}")
        self.text = text
        return read_figures(text)


def need(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{where} printed no " + ", ".join(missing))


def chip_runs(runner, full, strobe_cycle, gm_codes=(-1, -1), startup=None):
    """Run the blocks of one chip at the corner in one session and return the model's table.

    The full pass takes the held levels at codes 16, 32 and 48 and adds the points over supply and
    temperature and the start-up sense's lowest supply. Otherwise the held level comes at code 32
    alone, and eta and the vr pedestal are taken flat over code. gm_codes names the codes of the
    whole circuit's two searches, at which the replica's gm is read on the transistors. A given
    start-up time is taken in place of the start-up run.
    """
    params = {"fclk": FCLK, "fclk_fast": FCLK_FAST, "full_pass": 1 if full else 0,
              "flat_eta": 0 if full else 1, "strobe_cycle": strobe_cycle,
              "gm_code_power": gm_codes[0], "gm_code_recal": gm_codes[1],
              "start_up": 1 if startup is None else 0}
    blocks = runner.spice("chip", params)
    if startup is not None:
        blocks["startup_ns"] = startup
    need(blocks, ["startup_ns", "held_sense", "vos", "draws_checked", "cref", "share", "i_code32",
                  "eta_code16", "eta_code32", "eta_code48", "ped_r_code32"], "chip")
    analyses = (5 if full else 4) - (0 if startup is None else 1)
    if blocks["draws_checked"] != analyses:
        raise BenchError(f"chip checked the mismatch draws {blocks['draws_checked']:.0f} times, not {analyses}")
    if not full:
        blocks["ped_r_code16"] = blocks["ped_r_code48"] = blocks["ped_r_code32"]
        for code in (16, 32, 48):
            blocks[f"eta_fast_code{code}"] = blocks[f"eta_code{code}"]
            blocks[f"ped_r_fast_code{code}"] = blocks[f"ped_r_code{code}"]
    blocks["fclk_base"] = FCLK
    blocks["fclk_fast"] = FCLK_FAST

    table = {"vdd0": float(runner.env["SIGNOFF_VDD"]), "temp0": float(runner.env["SIGNOFF_TEMP"]),
             "vdd_low": 1.08, "vdd_mid": 1.2, "vdd_high": 1.32,
             "temp_low": -40.0, "temp_mid": 25.0, "temp_high": 85.0}
    table.update({name: blocks[name] for name in TABLE if name in blocks and name not in table})
    print(f"progress: {runner.tag} eta {table['eta_code16']:.4f} {table['eta_code32']:.4f} "
          f"{table['eta_code48']:.4f} at codes 16, 32, 48, offset {1e3 * table['vos']:.3f} mV, "
          f"mismatch draws checked {blocks['draws_checked']:.0f} times", flush=True)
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


def whole_circuit(runner):
    """Run the whole circuit's power-up search and its recalibration after the clock step."""
    figures = runner.spice("calibration", {"fclk": FCLK})
    need(figures, ["code_circuit", "code_recal_circuit"], "calibration")
    strobes = [line.split(" ", 1)[1] for line in runner.text.splitlines() if line.startswith("strobe ")]
    if len(strobes) != 12:
        raise BenchError(f"calibration printed {len(strobes)} strobes, not 12")
    return figures, strobes


def predicted_split(table, code, fclk):
    """Return the model's held vr less held sense in mV at a code, from its table."""
    def quadratic(x, xs, ys):
        total = 0.0
        for i, (xi, yi) in enumerate(zip(xs, ys)):
            term = yi
            for j, xj in enumerate(xs):
                if j != i:
                    term *= (x - xj) / (xi - xj)
            total += term
        return total
    bits = [(code >> k) & 1 for k in range(6)]
    resistance = table["r_base"] + sum(bit * table[f"r_bit{k}"] for k, bit in enumerate(bits))
    branch = quadratic(code, (0, 32, 63), (table["i_code0"], table["i_code32"], table["i_code63"]))
    ratio = quadratic(code, (0, 32, 63), (table["k_code0"], table["k_code32"], table["k_code63"]))
    along = (fclk - table["fclk_base"]) / (table["fclk_fast"] - table["fclk_base"])
    held = {}
    for name in ("eta", "ped_r"):
        base = quadratic(code, (16, 32, 48), [table[f"{name}_code{c}"] for c in (16, 32, 48)])
        fast = quadratic(code, (16, 32, 48), [table[f"{name}_fast_code{c}"] for c in (16, 32, 48)])
        held[name] = base + along * (fast - base)
    eta, pedestal = held["eta"], held["ped_r"]
    sense = eta * ratio * branch / (fclk * table["cref"])
    return 1e3 * (branch * resistance + pedestal - sense)


def bench_gm(env):
    folder = Path(env["SIGNOFF_DIR"])
    runner = Runner(env, env["SIGNOFF_HEADER"], "corner")
    circuit, strobes = whole_circuit(runner)
    code_power = int(circuit["code_circuit"])
    code_recal = int(circuit["code_recal_circuit"])
    table, blocks = chip_runs(runner, full=True, strobe_cycle=20, gm_codes=(code_power, code_recal))
    need(table, TABLE, "the block runs")
    need(blocks, ["gm_circuit_us", "gm_recal_circuit_us"], "chip")
    table_path = folder / "model_params.txt"
    write_table(table, table_path)

    # Set the whole circuit's held comparator inputs beside the model's at the same trial codes
    rows = ["# strobe time_us code held_split_circuit_mv held_split_model_mv cmp"]
    for number, line in enumerate(strobes, start=1):
        fields = line.replace(",", "").split()
        time_us, trial, split, decision = float(fields[2]), int(fields[5]), float(fields[17]), int(fields[20])
        fclk = FCLK if number <= 6 else 1.05 * FCLK
        model_split = predicted_split(table, trial, fclk)
        rows.append(f"{number} {time_us:.4f} {trial} {split:.4f} {model_split:.4f} {decision}")
        print(f"progress: strobe {number}, code {trial}, vr - sense {split:.3f} mV on the circuit, "
              f"{model_split:.3f} mV in the model, cmp {decision}", flush=True)
    (folder / "model_strobes.txt").write_text("\n".join(rows) + "\n")

    model = calibrate(compile_model(folder), table_path)
    need(model, ["recal_gm_us"], "the model's calibration")
    error = 100.0 * (model["gm_us"] / blocks["gm_circuit_us"] - 1.0)
    recal_error = 100.0 * (model["recal_gm_us"] / blocks["gm_recal_circuit_us"] - 1.0)
    sweep = [line for line in model["log"].splitlines() if line.startswith("code_sweep ")]
    if len(sweep) != 64:
        raise BenchError(f"the model listed gm at {len(sweep)} codes, not 64")
    (folder / "model_gm_code.txt").write_text("# code gm_us resistance_ohm, from the model at this corner\n"
                                               + "\n".join(line.split(" ", 1)[1] for line in sweep) + "\n")

    print(f"code_model = {model['code']:.0f}")
    print(f"code_circuit = {code_power}")
    print(f"gm_model_us = {model['gm_us']:.4f}")
    print(f"gm_circuit_us = {blocks['gm_circuit_us']:.4f}")
    print(f"code_recal_model = {model['recal_code']:.0f}")
    print(f"code_recal_circuit = {code_recal}")
    print(f"gm_recal_model_us = {model['recal_gm_us']:.4f}")
    print(f"gm_recal_circuit_us = {blocks['gm_recal_circuit_us']:.4f}")
    print(f"gm_cref_pct = {100.0 * (1e-6 * model['gm_us'] / (FCLK * table['cref']) - 1.0):.3f}")
    print(f"eta = {table['eta_code32']:.5f}")
    print(f"vos_mv = {1e3 * table['vos']:.4f}")
    print(f"supply_pct = {model['supply_pct']:.3f}")
    print(f"tempco_pct = {model['tempco_pct']:.3f}")
    print(f"gm_recal_step_pct = {model['recal_gm_step_pct']:.3f}")
    print(f"gm_recal_error_pct = {recal_error:.3f}")
    print(f"gm_error_pct = {error:.3f}")


def bench_mc(env):
    folder = Path(env["SIGNOFF_DIR"])
    if not os.environ.get("SIGNOFF_SEED"):
        raise BenchError("model_mc runs on mismatch samples, and SIGNOFF_SEED is not set")
    nominal_path = folder / "header_nominal.spice"
    nominal_path.write_text(nominal_header(Path(env["SIGNOFF_HEADER"]).read_text()))
    sampled = Runner(env, env["SIGNOFF_HEADER"], "sample")
    nominal = Runner(env, str(nominal_path), "nominal")

    # Take the start-up time from the sample for both tables, since it only times core_ok
    # Take the held level at code 32 alone and 10 cycles from the operating point, where the corner
    # bench takes codes 16, 32 and 48 and waits 20 cycles, because the search ends near code 32 at
    # tt and both passes settle alike.
    sample_table, _ = chip_runs(sampled, full=False, strobe_cycle=10)
    nominal_table, _ = chip_runs(nominal, full=False, strobe_cycle=10, startup=sample_table["startup_ns"])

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
