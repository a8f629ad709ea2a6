"""Tests of the datasheet curves' readers"""

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plot_curves  # noqa: E402

CASES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss_cold", "ff_hot")


def columns(*values):
    return "".join(f"{value: .10e} " for value in values) + "\n"


def code_table(gm_of_code=lambda code: 80.0 + 0.5 * code, skip=None):
    lines = ["# code gm_us resistance_ohm, from the model at this corner"]
    lines += [f"{code} {gm_of_code(code):.4f} {6500 + 90 * code:.2f}" for code in range(64) if code != skip]
    return "\n".join(lines) + "\n"


BLOCKS_LOG = """progress: code0 at code 0, 1.2 V, 25 C
r_code63_measured = 12232.6
r_code0 = 6500.82
g_code0 = 0.915795
r_code32 = 9419.44
g_code32 = 0.945607
r_code63 = 12232.6
g_code63 = 0.967761
"""


def spec_tree(root, ugf_mhz=3.1623, samples=3):
    """Write the four benches' files at every corner, as a sign-off run leaves them."""
    for corner in CORNERS:
        model = root / "model" / corner
        model.mkdir(parents=True)
        (model / "model_gm_code.txt").write_text(code_table())
        (model / "corner_chip.log").write_text(BLOCKS_LOG)
        (model / "command.log").write_text("progress: corner comparator\ncode_model = 29\ngm_model_us = 103.15\n")

        startup = root / "startup" / f"{corner}_ramp_1e-06"
        startup.mkdir(parents=True)
        (startup / "startup_wave.txt").write_text((CASES / "startup_wave.txt").read_text())

        ugf = root / "ugf" / corner
        ugf.mkdir(parents=True)
        (ugf / "ugf_gain.txt").write_text((CASES / "ugf_gain_magnitude.txt").read_text())
        (ugf / "run.log").write_text(f"gain_dc             =  3.0e+00\nugf_mhz = {ugf_mhz}\ngain = 3\n")

        cal = root / "cal" / corner
        cal.mkdir(parents=True)
        (cal / "recal_trace.txt").write_text(recal_trace())

    for index in range(1, samples + 1):
        sample = root / "model_mc" / f"tt_sample_{index}"
        sample.mkdir(parents=True)
        (sample / "command.log").write_text(f"code_sample = 30\ngm_dev_pct = {index - 2.5:.3f}\n")


def recal_trace(hold_spans=((1.0e-6, 3.0e-6),), done_rise=3.5e-6, request=0.5e-6, steps=1000):
    """Write cal's recalibration trace: iout0 10 uA before the request, 10.2 uA once held."""
    lines = []
    for step in range(steps):
        time = step * 5e-9
        held = any(start <= time < end for start, end in hold_spans)
        current = 10.2e-6 if time >= hold_spans[0][0] else 10e-6
        hold = 1.2 if held else 0.0
        done = 0.0 if request <= time < done_rise else 1.2
        recal = 1.2 if request <= time < request + 2e-7 else 0.0
        lines.append(columns(time, current, time, hold, time, done, time, recal))
    return "".join(lines)


NEW_PLOTS = ["gm_code", "core_startup", "ugf_corners", "gm_mismatch", "recal_iout0"]


def only(names):
    return [word for name in names for word in ("--only", name)]


# Figures in logs

def test_figure_known_answer(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("progress: ac\ngain_dc             =  3.053253e+00\nugf_mhz = 13.8547\n")
    assert plot_curves.read_figure(str(log), "ugf_mhz") == pytest.approx(13.8547)
    assert plot_curves.read_figure(str(log), "gain_dc") == pytest.approx(3.053253)


def test_figure_name_must_match_whole(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("r_code63_measured = 12232.6\n")
    with pytest.raises(plot_curves.PlotError, match="no 'r_code63"):
        plot_curves.read_figure(str(log), "r_code63")


def test_garbled_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gm_dev_pct = 1.2.3\n")
    with pytest.raises(plot_curves.PlotError, match="not a number"):
        plot_curves.read_figure(str(log), "gm_dev_pct")


def test_nan_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("gm_dev_pct = nan\n")
    with pytest.raises(plot_curves.PlotError, match="finite"):
        plot_curves.read_figure(str(log), "gm_dev_pct")


def test_repeated_figure_fails(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("code_model = 29\ncode_model = 30\n")
    with pytest.raises(plot_curves.PlotError, match="2 times"):
        plot_curves.read_figure(str(log), "code_model")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="missing input"):
        plot_curves.read_figure(str(tmp_path / "run.log"), "ugf_mhz")


# Model table and transistor points

def test_code_table_known_answer(tmp_path):
    table = tmp_path / "model_gm_code.txt"
    table.write_text(code_table())
    gm = plot_curves.read_code_table(str(table))
    assert len(gm) == 64
    assert gm[0] == pytest.approx(80.0)
    assert gm[31] == pytest.approx(95.5)
    assert gm[63] == pytest.approx(111.5)


def test_code_table_missing_code_fails(tmp_path):
    table = tmp_path / "model_gm_code.txt"
    table.write_text(code_table(skip=40))
    with pytest.raises(plot_curves.PlotError, match="first 40"):
        plot_curves.read_code_table(str(table))


def test_code_table_garbled_line_fails(tmp_path):
    table = tmp_path / "model_gm_code.txt"
    table.write_text(code_table() + "64 100.0\n")
    with pytest.raises(plot_curves.PlotError, match="expected 'code gm_us resistance_ohm'"):
        plot_curves.read_code_table(str(table))


def test_code_table_code_out_of_range_fails(tmp_path):
    table = tmp_path / "model_gm_code.txt"
    table.write_text(code_table() + "64 100.0 12300.0\n")
    with pytest.raises(plot_curves.PlotError, match="6-bit"):
        plot_curves.read_code_table(str(table))


def test_transistor_points_known_answer(tmp_path):
    log = tmp_path / "corner_chip.log"
    log.write_text(BLOCKS_LOG)
    points = plot_curves.read_transistor_points(str(log))
    assert sorted(points) == [0, 32, 63]
    assert points[32] == pytest.approx(1e6 * 0.945607 / 9419.44)
    assert points[0] == pytest.approx(1e6 * 0.915795 / 6500.82)


def test_transistor_point_missing_fails(tmp_path):
    log = tmp_path / "corner_chip.log"
    log.write_text(BLOCKS_LOG.replace("g_code63 = 0.967761\n", ""))
    with pytest.raises(plot_curves.PlotError, match="g_code63"):
        plot_curves.read_transistor_points(str(log))


# Start-up waves

def test_startup_known_answer():
    times, vdd, vr, core_ok = plot_curves.read_startup(str(CASES / "startup_wave.txt"))
    assert times == pytest.approx([0.0, 0.5e-6, 1.0e-6, 2.0e-6])
    assert vdd[-1] == pytest.approx(1.2)
    assert vr == pytest.approx([0.0, 0.02, 0.09, 0.1])
    assert core_ok[-1] == pytest.approx(1.2)


def test_startup_single_scale_fails(tmp_path):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text(columns(0.0, 0.0, 0.0, 0.0) + columns(1e-6, 1.2, 0.1, 1.2))
    with pytest.raises(plot_curves.PlotError, match="4 columns, expected 6"):
        plot_curves.read_startup(str(wave))


def test_startup_times_out_of_step_fail(tmp_path):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text(columns(0.0, 0.0, 0.0, 0.0, 0.0, 0.0) + columns(1e-6, 1.2, 2e-6, 0.1, 1e-6, 1.2))
    with pytest.raises(plot_curves.PlotError, match="three different times"):
        plot_curves.read_startup(str(wave))


def test_startup_truncated_row_fails(tmp_path):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text((CASES / "startup_wave.txt").read_text() + " 3.0e-06  1.2e+00  3.0e-06\n")
    with pytest.raises(plot_curves.PlotError, match="3 columns"):
        plot_curves.read_startup(str(wave))


def test_startup_empty_fails(tmp_path):
    wave = tmp_path / "startup_wave.txt"
    wave.write_text("")
    with pytest.raises(plot_curves.PlotError, match="0 data rows"):
        plot_curves.read_startup(str(wave))


# Gain over frequency

def test_gain_magnitude_known_answer():
    frequencies, gains, layout = plot_curves.read_gain(str(CASES / "ugf_gain_magnitude.txt"))
    assert layout == "magnitude"
    assert frequencies[0] == pytest.approx(1e4)
    assert gains == pytest.approx([3.0, 3.0, 2.0, 0.5, 0.05])
    assert plot_curves.unity_crossing(frequencies, gains) == pytest.approx(10 ** 6.5)


def test_gain_complex_known_answer():
    frequencies, gains, layout = plot_curves.read_gain(str(CASES / "ugf_gain_complex.txt"))
    assert layout == "real and imaginary"
    assert gains == pytest.approx([3.0, 3.0, 2.0, 0.5, 0.05])
    assert plot_curves.unity_crossing(frequencies, gains) == pytest.approx(10 ** 6.5)


def test_gain_without_crossing_fails():
    with pytest.raises(plot_curves.PlotError, match="never falls through 1"):
        plot_curves.unity_crossing([1e4, 1e5, 1e6], [3.0, 2.0, 1.5])


def test_gain_garbled_fails(tmp_path):
    gain = tmp_path / "ugf_gain.txt"
    gain.write_text(columns(1e4, 3.0) + " 1.0e+05  ******\n")
    with pytest.raises(plot_curves.PlotError, match="not a number"):
        plot_curves.read_gain(str(gain))


def test_gain_falling_frequency_fails(tmp_path):
    gain = tmp_path / "ugf_gain.txt"
    gain.write_text(columns(1e5, 3.0) + columns(1e4, 2.0))
    with pytest.raises(plot_curves.PlotError, match="rising"):
        plot_curves.read_gain(str(gain))


# Mismatch samples

def test_deviations_known_answer(tmp_path):
    spec_tree(tmp_path)
    deviations = plot_curves.read_deviations(str(tmp_path / "model_mc"), 3)
    assert deviations == pytest.approx([-1.5, -0.5, 0.5])


def test_recal_trace_known_answer(tmp_path):
    path = tmp_path / "recal_trace.txt"
    path.write_text(recal_trace())
    times, current, request, held, done = plot_curves.read_recal_trace(str(path))
    assert len(times) == 1000 and current[0] == pytest.approx(10e-6)
    assert request == pytest.approx(0.5e-6)
    assert held == (pytest.approx(1.0e-6), pytest.approx(3.0e-6))
    assert done == pytest.approx(3.5e-6)


def test_recal_trace_two_holds_fail(tmp_path):
    path = tmp_path / "recal_trace.txt"
    path.write_text(recal_trace(hold_spans=((1.0e-6, 1.5e-6), (2.0e-6, 3.0e-6))))
    with pytest.raises(plot_curves.PlotError, match="2 rises and 2 falls"):
        plot_curves.read_recal_trace(str(path))


def test_recal_trace_done_before_hold_fails(tmp_path):
    path = tmp_path / "recal_trace.txt"
    path.write_text(recal_trace(done_rise=0.8e-6))
    with pytest.raises(plot_curves.PlotError, match="done to rise once"):
        plot_curves.read_recal_trace(str(path))


def test_recal_trace_garbled_fails(tmp_path):
    path = tmp_path / "recal_trace.txt"
    path.write_text(recal_trace().replace("1.2000000000e+00", "1.2x", 1))
    with pytest.raises(plot_curves.PlotError, match="not a number"):
        plot_curves.read_recal_trace(str(path))


def test_recal_trace_missing_fails(tmp_path):
    with pytest.raises(plot_curves.PlotError, match="missing input"):
        plot_curves.read_recal_trace(str(tmp_path / "recal_trace.txt"))


def test_limits_known_answer():
    assert plot_curves.read_limits(plot_curves.LIMITS, "model_mc") == (-7.0, 7.0)


def test_limits_without_the_row_fail(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "model_mc"\nmax = 7\n')
    with pytest.raises(plot_curves.PlotError, match="no single spec row"):
        plot_curves.read_limits(str(limits), "model_mc")


def test_missing_sample_fails(tmp_path):
    spec_tree(tmp_path)
    (tmp_path / "model_mc" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(plot_curves.PlotError, match="tt_sample_2"):
        plot_curves.read_deviations(str(tmp_path / "model_mc"), 3)


# Whole script

def test_draws_the_new_plots(tmp_path, capsys):
    spec_tree(tmp_path / "spec")
    out = tmp_path / "out"
    out.mkdir()
    assert plot_curves.main(["--runs", str(tmp_path / "spec"), "--out", str(out), "--samples", "3"]
                            + only(NEW_PLOTS)) == 0
    printed = capsys.readouterr().out
    for name in NEW_PLOTS:
        assert (out / f"{name}.png").stat().st_size > 0
        assert f"wrote {out / name}.png" in printed


def test_bench_folder_overrides_runs(tmp_path):
    spec_tree(tmp_path / "elsewhere")
    (tmp_path / "spec").mkdir()
    assert plot_curves.main(["--runs", str(tmp_path / "spec"), "--bench", f"ugf={tmp_path / 'elsewhere'}",
                             "--out", str(tmp_path), "--only", "ugf_corners"]) == 0
    assert (tmp_path / "ugf_corners.png").exists()


def test_missing_wave_stops_the_script(tmp_path, capsys):
    spec_tree(tmp_path)
    (tmp_path / "startup" / "ss_cold_ramp_1e-06" / "startup_wave.txt").unlink()
    assert plot_curves.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--samples", "3"]
                            + only(NEW_PLOTS)) == 1
    error = capsys.readouterr().err
    assert "missing input" in error and "ss_cold_ramp_1e-06" in error


def test_stale_gain_file_stops_the_script(tmp_path, capsys):
    spec_tree(tmp_path, ugf_mhz=13.85)
    assert plot_curves.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--only", "ugf_corners"]) == 1
    assert "crosses unity at 3.162 MHz" in capsys.readouterr().err


def test_missing_sweep_stops_the_script(tmp_path, capsys):
    assert plot_curves.main(["--runs", str(tmp_path), "--out", str(tmp_path), "--only", "gm_supply"]) == 1
    assert "missing input" in capsys.readouterr().err


def test_malformed_bench_option_fails(tmp_path, capsys):
    assert plot_curves.main(["--bench", "ugf", "--out", str(tmp_path), "--only", "ugf_corners"]) == 1
    assert "BENCH=FOLDER" in capsys.readouterr().err


def test_sweep_plot_still_drawn(tmp_path):
    for bench in ("supply", "tempco"):
        for corner in CORNERS:
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            (folder / "run.log").write_text((CASES / "supply_sweep.log").read_text())
    assert plot_curves.main(["--runs", str(tmp_path), "--out", str(tmp_path),
                             "--only", "gm_supply", "--only", "gm_temperature"]) == 0
    assert (tmp_path / "gm_supply.png").exists() and (tmp_path / "gm_temperature.png").exists()
