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
