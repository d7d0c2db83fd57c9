# ------------------------------------------------------------------
# test_modelsim.py   tests of the model's output parsing and spur
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from atiwake.modelsim import (NO_LOCK, assertion_lines, sources_digest, Case, ModelError, Outcome, check_figures, compile_model, event_rate,
                              parse_figures, ratio, run, run_cases, slip_cycles, spur_dbc, spur_lines, spur_over_fractions,
                              worst, worst_bandwidth)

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

PERIOD, PERIODS = 64, 512


def sine_phase(amplitude_rad, line, periods=PERIODS, slope=18.015625, noise_rad=0.0, seed=3):
    index = np.arange(PERIOD * periods)
    noise = np.random.default_rng(seed).normal(0.0, noise_rad, index.size)
    return slope * index + (amplitude_rad * np.sin(2 * np.pi * line * index / PERIOD) + noise) / (2 * np.pi)


def test_spur_of_a_known_line():
    # 20 log10(0.02 / 2) = -40 dBc
    level, _, harmonic = spur_dbc(sine_phase(0.02, 1), PERIOD)
    assert level == pytest.approx(-40.0, abs=0.5)
    assert harmonic == 1


def test_spur_shows_a_factor_of_two():
    single, _, _ = spur_dbc(sine_phase(0.02, 3), PERIOD)
    double, _, _ = spur_dbc(sine_phase(0.04, 3), PERIOD)
    assert double - single == pytest.approx(6.02, abs=0.5)


def test_spur_in_noise_and_its_floor():
    # White noise of 0.01 rad over 32768 samples reads 20 log10(0.01 / sqrt(32768)) = -85.2 dBc a line
    level, floor, _ = spur_dbc(sine_phase(5e-3, 5, noise_rad=0.01), PERIOD)
    assert level == pytest.approx(20 * np.log10(5e-3 / 2), abs=0.5)
    assert floor == pytest.approx(-85.15, abs=1.0)
    lines = spur_lines(sine_phase(0.0, 5, noise_rad=0.02), PERIOD)
    floors = [floor for _, _, floor in lines[:-1]]
    assert np.mean(floors) == pytest.approx(-79.13, abs=0.5)
    assert max(level for _, level, _ in lines) < -70


def test_spur_picks_the_largest_line_in_either_order():
    base = sine_phase(0.0, 0)
    both = sine_phase(0.01, 1) + sine_phase(0.03, 5) - base
    assert spur_dbc(both, PERIOD)[:3:2] == (pytest.approx(20 * np.log10(0.015), abs=0.5), 5)
    both = sine_phase(0.03, 1) + sine_phase(0.01, 5) - base
    assert spur_dbc(both, PERIOD)[:3:2] == (pytest.approx(20 * np.log10(0.015), abs=0.5), 1)


def test_spur_ignores_the_frequency_offset():
    assert spur_dbc(sine_phase(0.02, 2, slope=18.02), PERIOD)[0] == pytest.approx(-40.0, abs=0.5)


def test_spur_needs_512_whole_periods_of_finite_numbers():
    with pytest.raises(ModelError, match="512 whole periods"):
        spur_dbc(sine_phase(0.02, 1, periods=511), PERIOD)
    broken = sine_phase(0.02, 1)
    broken[100] = np.nan
    with pytest.raises(ModelError, match="finite"):
        spur_dbc(broken, PERIOD)
    with pytest.raises(ModelError, match="not numeric"):
        spur_dbc(["0.1", "x"] * 20000, PERIOD)
    with pytest.raises(ModelError):
        spur_dbc(sine_phase(0.02, 1), 1)


def test_slip_shows_as_a_phase_excursion():
    clean = sine_phase(0.02, 1)
    assert slip_cycles(clean, 18.015625) < 0.01
    slipped = clean.copy()
    slipped[20000:] += 1.0
    assert slip_cycles(slipped, 18.015625) == pytest.approx(1.0, abs=0.01)
    assert slip_cycles(clean, 18.03125) > 100
    with pytest.raises(ModelError):
        slip_cycles([0.0, float("inf")], 18.0)


# Cases and rows

def outcome(value, name="relock_us", scenario="relock", seed=1, error=""):
    figures = {} if value is None else {name: value}
    return Outcome(Case(scenario, 18.4, seed, 1.0), figures, error=error)


def test_worst_in_either_order():
    small, large = outcome(0.4, seed=1), outcome(0.9, seed=2)
    assert worst([small, large], "relock_us") is large
    assert worst([large, small], "relock_us") is large
    negative = outcome(-11.0, "relock_phase_ps", seed=3)
    assert worst([outcome(6.0, "relock_phase_ps"), negative], "relock_phase_ps") is negative
    assert worst([negative, outcome(-20.0, "relock_phase_ps")], "relock_phase_ps", key=lambda v: v) is negative


def test_worst_fails_on_a_case_without_its_figure():
    assert worst([outcome(0.4), outcome(None, error="relock: no relock after 10 us")], "relock_us") is None
    assert worst([], "relock_us") is None
    # A run that failed later keeps what it printed before
    kept = outcome(12.9, "cold_start_us", error="relock: no relock after 10 us")
    assert worst([kept, outcome(13.1, "cold_start_us")], "cold_start_us").figures["cold_start_us"] == 13.1


def test_worst_bandwidth_in_either_order():
    assert worst_bandwidth([2.5, 5.0, 6.9], 3.0, 7.0) == 2.5
    assert worst_bandwidth([6.9, 5.0, 2.5], 3.0, 7.0) == 2.5
    assert worst_bandwidth([3.2, 6.9], 3.0, 7.0) == 6.9
    assert worst_bandwidth([6.9, 3.2], 3.0, 7.0) == 6.9
    assert worst_bandwidth([5.0, 7.5], 3.0, 7.0) == 7.5
    with pytest.raises(ModelError):
        worst_bandwidth([5.0, float("nan")], 3.0, 7.0)
    with pytest.raises(ModelError):
        worst_bandwidth([], 3.0, 7.0)


def test_event_rate():
    assert event_rate({"retests": 78.0, "locked_span_us": 100.0}, "retests") == pytest.approx(780.0)
    assert event_rate({"retests": 78.0, "locked_span_us": 200.0}, "retests") == pytest.approx(390.0)
    with pytest.raises(ModelError):
        event_rate({"retests": 3.0, "locked_span_us": 0.0}, "retests")
    with pytest.raises(ModelError):
        event_rate({"locked_span_us": 100.0}, "retests")


def test_case_names_and_lock_failures():
    assert Case("cold", 18.4, 2, 0.0).name != Case("cold", 18.4, 2, 2.0).name
    assert NO_LOCK.search("cold: no lock within 60.0 us (state 5)")
    assert NO_LOCK.search("relock: no relock after 1000 us of standby")
    assert not NO_LOCK.search("cold: the model exited with 1")
    with pytest.raises(ModelError, match="share a name"):
        run_cases("absent.txt", [Case("cold", 18.4, 1, 1.0)] * 2, "unused")
    with pytest.raises(ModelError, match="no model cases"):
        run_cases("absent.txt", [], "unused")


# Build

def test_model_check_failures_are_found():
    text = ("cold_start_us = 13.2\n[503082047] %Error: ring.sv:130: Assertion failed in ring: VCTRL 0.8000 V\n"
            "-Info: ring.sv:130: Verilog $stop, ignored due to +verilator+error+limit\n%Warning: a note\n"
            "%Fatal: bbpd.sv:31: bbpd: threshold\nERROR: lpf: VCTRL\nmodel_done = 1\n")
    assert assertion_lines(text) == ["[503082047] %Error: ring.sv:130: Assertion failed in ring: VCTRL 0.8000 V",
                                     "%Fatal: bbpd.sv:31: bbpd: threshold", "ERROR: lpf: VCTRL"]
    assert assertion_lines("cold_start_us = 13.2\n  %Error in the middle\nmodel_done = 1\n") == []


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return compile_model(tmp_path_factory.mktemp("model_build"))


def test_model_compiles_with_the_rtl(program):
    assert program.is_file()


def test_a_build_of_the_same_sources_is_reused(program, tmp_path):
    assert compile_model(tmp_path / "other") == program
    assert not (tmp_path / "other").exists()


def test_sources_digest_follows_every_byte_and_name(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    digest = sources_digest([first, second])
    assert sources_digest([first, second]) == digest
    assert sources_digest([second, first]) != digest
    second.write_text("module b; endmodule \n")
    assert sources_digest([first, second]) != digest
    with pytest.raises(OSError):
        sources_digest([tmp_path / "absent.sv"])


def test_jitter_scale_reaches_the_model(tmp_path, monkeypatch, program):
    params = Path(__file__).resolve().parent.parent / "model" / "params" / "tt_0v70_25c.txt"
    monkeypatch.chdir(tmp_path)
    figures = run(params, "cold", "relative", seed=2, program=program, jitter=2)
    assert figures["jitter_scale"] == 2.0
    assert figures["cpu_s"] > 0
    assert figures["cold_start_us"] > 0


def test_garbled_parameter_file_fails_in_the_model(tmp_path, program):
    params = tmp_path / "broken.txt"
    params.write_text("# written by hand\ncorner tt_0v70_25c\nvdd 0.7\nring 0 0.2 four\n")
    with pytest.raises(ModelError):
        run(params, "cold", tmp_path / "work", program=program)


# Spur over fractions

def fraction_outcome(n, seed, phase=None, level=None, slip=0.1, lock_at_end=1.0, error=""):
    figures = {"slip_cycles": slip, "lock_at_end": lock_at_end}
    if phase is not None:
        figures["spur_dbc"] = spur_dbc(phase, PERIOD)[0]
    if level is not None:
        figures["spur_dbc"] = level
    return Outcome(Case("spur", n, seed, 1.0), figures, error=error)


def test_spur_over_fractions_of_known_lines_in_either_order():
    # 0.02 rad reads -40 dBc and 0.04 rad -34 dBc
    small = fraction_outcome(18 + 1 / 64, 1, sine_phase(0.02, 1))
    large = fraction_outcome(18 + 254 / 255, 2, sine_phase(0.04, 2))
    other = fraction_outcome(18 + 254 / 255, 3, sine_phase(0.02, 3))
    for outcomes in ([small, large, other], [other, large, small]):
        found, overall = spur_over_fractions(outcomes)
        assert [(nint, k, m, count) for nint, k, m, _, count in found] == [(18, 1, 64, 1), (18, 254, 255, 2)]
        assert found[0][3] is small and found[1][3] is large
        assert overall is large
        assert overall.figures["spur_dbc"] == pytest.approx(-34.0, abs=0.5)


def test_spur_over_fractions_fails_on_a_slip_a_lost_lock_or_a_missing_figure():
    good = fraction_outcome(18 + 1 / 128, 1, level=-50.0)
    bad = [fraction_outcome(18 + 1 / 2, 1, level=-60.0, slip=0.8),
           fraction_outcome(18 + 1 / 2, 1, level=-60.0, lock_at_end=0.0),
           fraction_outcome(18 + 1 / 2, 1, error="spur: no lock within 60.0 us"),
           fraction_outcome(18 + 1 / 2, 1, level="-60.0"),
           fraction_outcome(18 + 1 / 2, 1, level=float("nan"))]
    for outcome in bad:
        for outcomes in ([good, outcome], [outcome, good]):
            with pytest.raises(ModelError):
                spur_over_fractions(outcomes)
    with pytest.raises(ModelError):
        spur_over_fractions([])
