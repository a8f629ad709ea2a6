"""Tests of the trim table."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import trim_table  # noqa: E402

LOG = """progress: vr 0.0972909 V, pbias 0.725645 V, nbias 0.388391 V
progress: code 32 R 9507.2 Ohm
progress: code 31 R 9408.4 Ohm
progress: code 0 R 6587.4 Ohm
progress: code 63 R 12320.4 Ohm
gm_us = 99.905
lsb_ohm = 91.0
carry_lsb = {carry}
"""


def write_run(folder, corner, carry):
    log = folder / "spec" / "raw" / corner / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text(LOG.format(carry=carry))
    return log


def test_reads_figures_and_codes(tmp_path):
    figures, ohms = trim_table.read_run(write_run(tmp_path, "tt", 1.086))
    assert figures == {"carry_lsb": 1.086, "lsb_ohm": 91.0}
    assert ohms == {32: 9507.2, 31: 9408.4, 0: 6587.4, 63: 12320.4}


def test_missing_code_is_an_error(tmp_path):
    log = write_run(tmp_path, "tt", 1.0)
    log.write_text(log.read_text().replace("progress: code 0 R 6587.4 Ohm\n", ""))
    with pytest.raises(ValueError, match="R at code 0"):
        trim_table.read_run(log)


def test_limits_come_from_the_row():
    assert trim_table.carry_limits(ROOT / "signoff" / "sakgm.toml") == (0.5, 1.5)


def test_carry_outside_the_row_fails(tmp_path, capsys):
    write_run(tmp_path, "tt", 1.1)
    write_run(tmp_path, "ff_hot", 1.6)
    with pytest.raises(SystemExit, match="ff_hot"):
        trim_table.main(ROOT / "signoff" / "sakgm.toml", tmp_path, ["tt", "ff_hot"])
    assert "1.600" in capsys.readouterr().out


def test_missing_run_fails(tmp_path):
    write_run(tmp_path, "tt", 1.0)
    with pytest.raises(SystemExit, match="no run log"):
        trim_table.main(ROOT / "signoff" / "sakgm.toml", tmp_path, ["tt", "ss_cold"])
