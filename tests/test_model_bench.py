"""Tests of the model bench's log and header handling"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import model_bench  # noqa: E402


def test_reads_figures_and_skips_other_lines():
    text = "progress: code 32\nheld_sense = 0.095746\nped_r = -8.2e-04\nt_strobe = 3.9e-07 at= 1\n"
    figures = model_bench.read_figures(text)
    assert figures == {"held_sense": 0.095746, "ped_r": -8.2e-04}


def test_garbled_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("vos = 1.2.3\n")


def test_nan_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_figures("gm_transistors_us = nan\n")


def test_missing_figure_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.need({"vos": 1e-5}, ["vos", "eta"], "comparator")


def test_nominal_header_swaps_every_mismatch_library():
    header = (".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n"
              ".lib /kit/cornerRES.lib res_typ_mismatch\n"
              ".lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    nominal = model_bench.nominal_header(header)
    assert "mismatch" not in nominal
    assert ".lib /kit/cornerMOSlv.lib mos_tt\n" in nominal
    assert ".lib /kit/cornerRES.lib res_typ\n" in nominal
    assert ".lib /kit/cornerDIO.lib dio_tt\n" in nominal


def test_nominal_header_without_mismatch_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.nominal_header(".lib /kit/cornerMOSlv.lib mos_tt\n")


def test_table_holds_every_model_entry_once():
    source = (Path(__file__).resolve().parent.parent / "model" / "sakgm_model.sv").read_text()
    assert len(model_bench.TABLE) == len(set(model_bench.TABLE)) == 67
    for name in model_bench.TABLE:
        assert f'"{name}":' in source


def test_project_includes_are_written_in():
    lines = model_bench.written_in(["* deck", ".include benches/cal_ramp.inc", ".include /kit/models.lib"])
    assert ".include /kit/models.lib" in lines
    assert not any(line.startswith(".include benches/") for line in lines)
    assert any(line.startswith("vsupply ") for line in lines)


def test_missing_include_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.written_in([".include benches/no_such_file.inc"])


def test_kit_cells_added_only_when_absent():
    netlist = ".subckt sg13g2_buf_1 X A VDD VSS\n.ends\n"
    lines = ["xgate g c e vdd 0 sg13g2_lgcp_1", "xbuffer y a vdd 0 sg13g2_buf_1", "XM1 d g s b sg13_lv_nmos w=1u l=1u"]
    cells = model_bench.kit_cells(lines, netlist)
    assert len(cells) == 1 and cells[0].startswith(".subckt sg13g2_lgcp_1")


def test_unknown_kit_cell_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.kit_cells(["xgate a b vdd 0 sg13g2_nokit_1"], "")


def test_predicted_split_follows_the_clock():
    table = {"r_base": 6500.0, "i_code0": 19e-6, "i_code32": 10.4e-6, "i_code63": 6.9e-6,
             "k_code0": 0.938, "k_code32": 0.945, "k_code63": 0.95, "cref": 2e-12,
             "fclk_base": 50e6, "fclk_fast": 52.5e6}
    table.update({f"r_bit{k}": 90.0 * 2 ** k for k in range(6)})
    for code in (16, 32, 48):
        table.update({f"eta_code{code}": 0.96, f"eta_fast_code{code}": 0.97,
                      f"ped_r_code{code}": -1e-3, f"ped_r_fast_code{code}": -1.4e-3})
    base = model_bench.predicted_split(table, 32, 50e6)
    fast = model_bench.predicted_split(table, 32, 52.5e6)
    halfway = model_bench.predicted_split(table, 32, 51.25e6)
    resistance = 6500.0 + 90.0 * 32
    sense = 0.96 * 0.945 * 10.4e-6 / (50e6 * 2e-12)
    assert base == pytest.approx(1e3 * (10.4e-6 * resistance - 1e-3 - sense))
    assert fast != pytest.approx(base)
    assert halfway > min(base, fast) and halfway < max(base, fast)
