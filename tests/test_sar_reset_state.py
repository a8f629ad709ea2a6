"""Tests of the SAR reset test's list of state flops."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sakgm_sar.sv"
BENCH = ROOT / "tb" / "sakgm_sar_tb.sv"


def modules(text):
    return dict(re.findall(r"^module (\w+)(.*?)^endmodule", text, re.S | re.M))


def rtl_flops():
    bodies = modules(RTL.read_text())
    instances = re.findall(r"^\s*(sakgm_\w+)\s+(\w+)\s*\(", bodies["sakgm_sar"], re.M)
    assert instances, "no instances found in sakgm_sar"
    flops = set()
    for module, instance in instances:
        for name in re.findall(r"(\w+)\s*<=", bodies[module]):
            flops.add(f"bench.sar.{instance}.{name}")
    return flops


def bench_flops():
    listed = re.findall(r"^\s*action (bench\.sar\.[\w.]+) value", BENCH.read_text(), re.M)
    assert listed, f"no state list found in {BENCH}"
    return listed


def test_every_register_is_forced():
    missing = rtl_flops() - set(bench_flops())
    assert not missing, f"registers of the RTL missing from SAKGM_SAR_STATE: {sorted(missing)}"


def test_every_forced_name_is_a_register():
    extra = set(bench_flops()) - rtl_flops()
    assert not extra, f"names in SAKGM_SAR_STATE that the RTL does not register: {sorted(extra)}"


def test_no_flop_listed_twice():
    listed = bench_flops()
    assert len(listed) == len(set(listed))
