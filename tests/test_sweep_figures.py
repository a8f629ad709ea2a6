"""Tests of the sweep figures."""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sweep_figures  # noqa: E402

CASES = ROOT / "tests" / "cases"


def test_supply_shift_known_answer():
    points = [(1.08, 98.0), (1.2, 100.0), (1.32, 101.0)]
    assert sweep_figures.gm_shift_pct(points) == pytest.approx(3.0)


def test_supply_shift_catches_double_swing():
    points = [(1.08, 96.0), (1.2, 100.0), (1.32, 102.0)]
    assert sweep_figures.gm_shift_pct(points) == pytest.approx(6.0)


def test_supply_shift_same_for_either_order():
    rising = [(1.08, 97.0), (1.2, 100.0), (1.32, 102.5)]
    falling = [(1.08, 102.5), (1.2, 100.0), (1.32, 97.0)]
    assert sweep_figures.gm_shift_pct(rising) == pytest.approx(5.5)
    assert sweep_figures.gm_shift_pct(falling) == pytest.approx(5.5)
    assert sweep_figures.gm_shift_pct(list(reversed(rising))) == pytest.approx(5.5)


def test_supply_shift_uses_the_reference_point():
    points = [(1.08, 50.0), (1.2, 50.5), (1.32, 51.0)]
    assert sweep_figures.gm_shift_pct(points) == pytest.approx(100 * 1.0 / 50.5)


def test_drift_picks_the_larger_side_in_both_orders():
    cold_larger = [(-40.0, 105.0), (25.0, 100.0), (85.0, 97.0)]
    hot_larger = [(-40.0, 97.0), (25.0, 100.0), (85.0, 105.0)]
    assert sweep_figures.drift_pct(cold_larger) == pytest.approx(5.0)
    assert sweep_figures.drift_pct(hot_larger) == pytest.approx(5.0)


def test_drift_sign_does_not_matter():
    assert sweep_figures.drift_pct([(-40.0, 94.0), (25.0, 100.0), (85.0, 98.0)]) == pytest.approx(6.0)


def test_log_reading_known_answer():
    with open(CASES / "supply_sweep.log") as handle:
        points = sweep_figures.read_points(handle)
    assert len(points) == 5
    assert sweep_figures.gm_shift_pct(points) == pytest.approx(3.0)


def test_main_prints_the_figure(capsys):
    assert sweep_figures.main(["supply", str(CASES / "supply_sweep.log")]) == 0
    assert capsys.readouterr().out.strip() == "gm_shift_pct = 3.0000"


def test_garbled_log_fails(capsys):
    assert sweep_figures.main(["supply", str(CASES / "supply_garbled.log")]) == 1
    assert "gm must be finite" in capsys.readouterr().err


def test_missing_log_fails(tmp_path):
    assert sweep_figures.main(["supply", str(tmp_path / "absent.log")]) == 1


def test_empty_log_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("no sweep here\n")
    assert sweep_figures.main(["tempco", str(log)]) == 1


def test_short_span_fails():
    with pytest.raises(sweep_figures.SweepError):
        sweep_figures.gm_shift_pct([(1.2, 100.0), (1.26, 101.0), (1.32, 102.0)])


def test_missing_reference_fails():
    with pytest.raises(sweep_figures.SweepError):
        sweep_figures.drift_pct([(-40.0, 100.0), (20.0, 100.0), (85.0, 100.0)])


def test_wrong_field_count_fails():
    with pytest.raises(sweep_figures.SweepError):
        sweep_figures.read_points(["sweep 1.2"])
