# ------------------------------------------------------------------
# test_modelsim.py   tests of the model's output parsing and spur
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake.modelsim import ModelError, check_figures, compile_model, parse_figures, ratio, run, spur_dbc

COLD_OUTPUT = """\
corner = tt_0v70_25c
jitter_note = ring 0.050 ps and REF 0.200 ps rms, estimates from the noise budget
cold_start_us = 14.2500
band = 9
pump_code = 4
dac_code = 498
kv_ghz_per_v = 1.3100
model_done = 1
"""


# Output lines

def test_parse_reads_numbers_text_and_repeats():
    figures = parse_figures(COLD_OUTPUT + "step_error_ps = 40.5\nstep_error_ps = -3.25\n")
    assert figures["cold_start_us"] == 14.25
    assert figures["band"] == 9.0
    assert figures["corner"] == "tt_0v70_25c"
    assert figures["step_error_ps"] == [40.5, -3.25]


def test_complete_cold_output_passes():
    figures = check_figures(parse_figures(COLD_OUTPUT), "cold")
    assert figures["kv_ghz_per_v"] == pytest.approx(1.31)


def test_missing_figure_fails():
    with pytest.raises(ModelError, match="no cold_start_us"):
        check_figures(parse_figures(COLD_OUTPUT.replace("cold_start_us = 14.2500\n", "")), "cold")


def test_garbled_figure_fails():
    with pytest.raises(ModelError, match="not a number"):
        check_figures(parse_figures(COLD_OUTPUT.replace("14.2500", "14.2x")), "cold")


def test_unfinished_run_fails():
    with pytest.raises(ModelError, match="did not finish"):
        check_figures(parse_figures(COLD_OUTPUT.replace("model_done = 1\n", "")), "cold")


def test_model_error_line_fails():
    with pytest.raises(ModelError, match="no lock"):
        check_figures(parse_figures("model_error = no lock within 60.0 us\nmodel_done = 1\n"), "cold")


def test_empty_output_fails():
    with pytest.raises(ModelError):
        check_figures(parse_figures(""), "relock")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        run(tmp_path / "absent.txt", "cold", tmp_path)


def test_unknown_scenario_fails(tmp_path):
    with pytest.raises(ModelError, match="unknown scenario"):
        run(tmp_path / "absent.txt", "warm", tmp_path)


# Ratio

def test_ratio_of_fractional_n():
    assert ratio(18.4) == (18, 2, 5)
    assert ratio(18 + 1 / 64) == (18, 1, 64)
    assert ratio(19) == (19, 0, 5)
    with pytest.raises(ModelError):
        ratio(21.5)


# Spur

def sine_phase(amplitude_rad, line, period=64, periods=16, slope=18.015625):
    index = np.arange(period * periods)
    return slope * index + amplitude_rad / (2 * np.pi) * np.sin(2 * np.pi * line * index / period)


def test_spur_of_a_known_line():
    # 20 log10(0.02 / 2) = -40 dBc, a factor of 2 is 6 dB
    assert spur_dbc(sine_phase(0.02, 1), 64) == pytest.approx(-40.0, abs=0.05)
    assert spur_dbc(sine_phase(0.04, 3), 64) == pytest.approx(-33.98, abs=0.05)


def test_spur_picks_the_largest_line_in_either_order():
    small, large = sine_phase(0.01, 1), sine_phase(0.03, 5)
    both = small + large - sine_phase(0.0, 0)
    assert spur_dbc(both, 64) == pytest.approx(20 * np.log10(0.015), abs=0.05)
    small, large = sine_phase(0.03, 1), sine_phase(0.01, 5)
    both = small + large - sine_phase(0.0, 0)
    assert spur_dbc(both, 64) == pytest.approx(20 * np.log10(0.015), abs=0.05)


def test_spur_ignores_the_frequency_offset():
    assert spur_dbc(sine_phase(0.02, 2, slope=18.02), 64) == pytest.approx(-40.0, abs=0.05)


def test_spur_needs_whole_periods():
    with pytest.raises(ModelError):
        spur_dbc(sine_phase(0.02, 1)[:100], 64)
    with pytest.raises(ModelError):
        spur_dbc([0.0, float("nan")] * 100, 64)


# Build

def test_model_compiles_with_the_rtl(tmp_path):
    program = compile_model(tmp_path)
    assert program.is_file()


def test_garbled_parameter_file_fails_in_the_model(tmp_path):
    params = tmp_path / "broken.txt"
    params.write_text("# written by hand\ncorner tt_0v70_25c\nvdd 0.7\nring 0 0.2 four\n")
    with pytest.raises(ModelError):
        run(params, "cold", tmp_path / "work")
