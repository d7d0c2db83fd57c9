# ------------------------------------------------------------------
# test_model_cases.py   case set and loop rows of the model bench
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

STATE = {"corner": "tt_0v70_25c", "vctrl_before_v": 0.364, "vc1_before_v": 0.3641, "vctrl_error_mv": 2.0,
         "vc1_error_mv": -0.5, "first_offset_ps": 37.5, "pump_start_offset_ps": 50.0, "vco_period_ps": 217.4,
         "path": "wake_tt_0v70_25c.txt"}


def starts(scenarios):
    return {(case.n, case.seed, case.jitter) for case in bench.model_cases(STATE) if case.scenario in scenarios}


# Case set

def test_cold_starts_cover_every_n_seed_and_scale():
    cold = starts(("cold", "relock", "locked", "spur"))
    for n in bench.LOOP_N:
        assert {seed for m, seed, scale in cold if m == n and scale == 1.0} == set(bench.SEEDS)
        assert {scale for m, _, scale in cold if m == n} == set(bench.JITTERS)


def test_relock_covers_every_axis():
    relock = starts(("relock",))
    assert {n for n, _, _ in relock} == set(bench.LOOP_N)
    assert {seed for _, seed, _ in relock} == set(bench.SEEDS)
    assert {scale for _, _, scale in relock} == set(bench.JITTERS)
    assert {seed for n, seed, scale in relock if n == bench.N_LOCK and scale == 1.0} == set(bench.SEEDS)


def test_wake_state_cases_repeat_the_relock_cases_from_the_state():
    assert starts(("wake_state",)) == starts(("relock",))
    for case in bench.model_cases(STATE):
        if case.scenario == "wake_state":
            assert dict(case.options) == {"vctrl_error_mv": 2.0, "vc1_error_mv": -0.5, "start_offset_ps": 50.0}


def test_spur_runs_five_seeds_and_both_outer_scales_at_every_fraction():
    spur = starts(("spur",))
    fractions = {bench.SPUR_N, *bench.SPUR_FRACTIONS}
    assert {n for n, _, _ in spur} == fractions
    for n in fractions:
        assert {seed for m, seed, scale in spur if m == n and scale == 1.0} == set(bench.SEEDS)
        assert {(seed, scale) for m, seed, scale in spur if m == n and scale != 1.0} == {(1, 0.0), (1, 2.0)}


def test_spur_fractions_span_the_modulus():
    moduli = {bench.modelsim.ratio(n)[2] for n in (bench.SPUR_N, *bench.SPUR_FRACTIONS)}
    assert min(moduli) == 2 and max(moduli) == 255
    assert {(18, 1, 64), (18, 1, 128)} <= {bench.modelsim.ratio(n) for n in bench.SPUR_FRACTIONS + (bench.SPUR_N,)}


def test_locked_time_at_both_n():
    held = {}
    for case in bench.model_cases(STATE):
        if case.jitter == 1.0:
            held[case.n] = held.get(case.n, 0.0) + dict(case.options).get("hold_us", 0.0)
    assert held[bench.N_LOCK] >= 300.0
    assert held[bench.SPUR_N] >= 1000.0


def test_cases_have_distinct_names():
    names = [case.name for case in bench.model_cases(STATE)]
    assert len(names) == len(set(names))


# Rows

def test_pump_code_of_the_low_range():
    assert bench.pump_code_of({"pump_code": 3.0}) == 3
    assert bench.pump_code_of({"pump_code": 3.0, "pump_low": 1.0}) == 19


def loop_values(kv=3e9, current=20e-6):
    levels = np.linspace(0.2, 0.5, 7)
    ring = [(9, level, 4.6e9 + kv * (level - 0.35)) for level in levels]
    table = [(code, level, current * (code + 1)) for code in range(16) for level in levels]
    return {"ring": ring, "cp_up": table, "cp_dn": table, "lpf_r_ohm": 10e3, "lpf_c1_f": 24e-12,
            "lpf_c2_f": 1.2e-12}


def test_loop_rows_follow_n_and_the_pump_code():
    values = loop_values()
    low_n = bench.loop_rows(values, 2, 9, 0.35, n=16.25)
    high_n = bench.loop_rows(values, 2, 9, 0.35, n=19.2)
    assert low_n["bandwidth_mhz"] > high_n["bandwidth_mhz"]
    assert low_n["kv_lock_ghz_per_v"] == pytest.approx(3.0, rel=1e-6)
    assert low_n["icp_lock_ua"] == pytest.approx(60.0)
    assert "bandwidth_code_minus_mhz" in low_n and "bandwidth_code_plus_mhz" in low_n
    assert bench.loop_rows(values, 4, 9, 0.35)["bandwidth_mhz"] > bench.loop_rows(values, 2, 9, 0.35)["bandwidth_mhz"]
    with pytest.raises(bench.BenchError):
        bench.loop_rows(values, 16, 9, 0.35)


def test_bandwidth_band_is_5_mhz_plus_minus_40_percent():
    low, high = bench.BANDWIDTH * (1 - bench.BANDWIDTH_SPREAD), bench.BANDWIDTH * (1 + bench.BANDWIDTH_SPREAD)
    assert (low, high) == pytest.approx((3.0, 7.0))


def test_error_text_prints_no_figure():
    assert bench.plain("cold: N = 21.5 is outside 16 to 19.99") == "cold: N is 21.5 is outside 16 to 19.99"


# Row figures from cases

def spur_case(seed, level, slip=0.1, lock_at_end=1.0, error=""):
    figures = {} if level is None else {
        "spur_dbc": level, "spur_floor_dbc": level - 15.0, "slip_cycles": slip, "lock_at_end": lock_at_end,
        "period_cycles": 64.0, "spur_lines": [(1, level, level - 15.0)], "cpu_s": 1.0}
    return bench.modelsim.Outcome(bench.modelsim.Case("spur", bench.SPUR_N, seed, 1.0), figures, error=error)


def printed(capsys, name):
    found = [line.split(" = ")[1] for line in capsys.readouterr().out.splitlines() if line.startswith(f"{name} = ")]
    return [float(value) for value in found]


def test_spur_row_is_the_largest_line_in_either_order(capsys):
    bench.spur_rows([spur_case(1, -45.0), spur_case(2, -38.0)])
    assert printed(capsys, "spur_dbc") == [-38.0]
    bench.spur_rows([spur_case(2, -38.0), spur_case(1, -45.0)])
    assert printed(capsys, "spur_dbc") == [-38.0]


def test_spur_row_fails_on_a_slip_a_lost_lock_or_a_case_without_lock(capsys):
    bench.spur_rows([spur_case(1, -45.0), spur_case(2, -50.0, slip=12.0)])
    assert printed(capsys, "spur_dbc") == []
    bench.spur_rows([spur_case(1, -45.0), spur_case(2, -50.0, lock_at_end=0.0)])
    assert printed(capsys, "spur_dbc") == []
    bench.spur_rows([spur_case(1, -45.0), spur_case(2, None, error="spur: no lock within 60.0 us")])
    assert printed(capsys, "spur_dbc") == []


def fraction_case(n, seed, level, slip=0.1, lock_at_end=1.0, error=""):
    outcome = spur_case(seed, level, slip, lock_at_end, error)
    return bench.modelsim.Outcome(bench.modelsim.Case("spur", n, seed, 1.0), outcome.figures, error=error)


def test_spur_fractions_row_is_the_worst_fraction_in_either_order(capsys):
    cases = [fraction_case(bench.SPUR_N, 1, -45.0), fraction_case(18 + bench.Fraction(1, 128), 5, -38.0),
             fraction_case(18 + bench.Fraction(1, 128), 1, -52.0)]
    for ordered in (cases, cases[::-1]):
        bench.spur_fraction_rows(ordered)
        text = capsys.readouterr().out
        assert [float(line.split(" = ")[1]) for line in text.splitlines()
                if line.startswith("spur_fractions_dbc = ")] == [-38.0]
        assert "spur at N = 18 + 1/64: worst -45.00 dBc of 1 cases" in text
        assert "spur at N = 18 + 1/128: worst -38.00 dBc of 2 cases" in text


def test_spur_fractions_row_fails_on_a_slip_a_lost_lock_or_a_case_without_lock(capsys):
    good = fraction_case(bench.SPUR_N, 1, -45.0)
    for bad in (fraction_case(18 + bench.Fraction(1, 2), 2, -60.0, slip=12.0),
                fraction_case(18 + bench.Fraction(1, 2), 2, -60.0, lock_at_end=0.0),
                fraction_case(18 + bench.Fraction(1, 2), 2, None, error="spur: no lock within 60.0 us")):
        bench.spur_fraction_rows([good, bad])
        assert printed(capsys, "spur_fractions_dbc") == []


def relock_case(seed, relock_us, phase_ps, error="", scenario="relock", placed=(50.0, 49.2)):
    figures = {} if relock_us is None else {"relock_us": relock_us, "relock_phase_ps": phase_ps}
    if scenario == "wake_state" and relock_us is not None:
        figures.update({"start_vctrl_error_mv": 2.0, "start_vc1_error_mv": -0.5, "start_offset_ps": 50.0,
                        "case_start_offset_ps": list(placed), "case_own_offset_ps": [-20.0, 88.0],
                        "case_own_vctrl_error_mv": [0.01, 0.64], "case_own_vc1_error_mv": [0.42, 0.58]})
    options = bench.start_options(STATE) if scenario == "wake_state" else ()
    return bench.modelsim.Outcome(bench.modelsim.Case(scenario, bench.N_LOCK, seed, 1.0, options), figures,
                                  error=error)


def wake_case(seed, relock_us, phase_ps, **changes):
    return relock_case(seed, relock_us, phase_ps, scenario="wake_state", **changes)


def test_relock_rows_take_each_worst_in_either_order(capsys):
    own = [relock_case(1, 0.9, -11.2), relock_case(2, 0.95, 6.0)]
    wake = [wake_case(1, 0.8, 3.0), wake_case(2, 0.85, -4.0)]
    for first, second in ((own, wake), (own[::-1], wake[::-1])):
        bench.relock_rows(first, second, STATE)
        out = capsys.readouterr().out
        assert "relock_us = 0.9500" in out
        assert "relock_phase_ps = 11.2000" in out
        assert "relock_phase_signed_ps = -11.2000" in out
        assert "relock_own_us = 0.9500" in out
        assert "relock_wake_state_us = 0.8500" in out
        assert "relock_phase_own_ps = 11.2000" in out
        assert "relock_phase_wake_state_ps = 4.0000" in out
        assert "relock_cases = 4" in out


def test_relock_rows_take_the_worst_from_either_set(capsys):
    own = [relock_case(1, 0.7, 2.0), relock_case(2, 0.75, -3.0)]
    wake = [wake_case(1, 1.1, 9.5), wake_case(2, 0.9, -12.5)]
    for first, second in ((own, wake), (own[::-1], wake[::-1])):
        bench.relock_rows(first, second, STATE)
        assert printed(capsys, "relock_us") == [1.1]
    bench.relock_rows(own, wake, STATE)
    assert printed(capsys, "relock_phase_ps") == [12.5]
    bench.relock_rows(own, wake, STATE)
    assert printed(capsys, "relock_phase_signed_ps") == [-12.5]


def test_relock_rows_fail_on_a_case_that_did_not_relock(capsys):
    wake = [wake_case(1, 0.8, 3.0)]
    bench.relock_rows([relock_case(1, 0.9, -3.0), relock_case(2, None, None, error="relock: no relock after 10 us")],
                      wake, STATE)
    out = capsys.readouterr().out
    assert "relock_us =" not in out and "relock_phase_ps =" not in out and "relock_own_us =" not in out
    assert "relock_wake_state_us = 0.8000" in out
    bench.relock_rows([relock_case(1, 0.9, -3.0)], wake + [wake_case(2, None, None, error="wake_state: no relock")],
                      STATE)
    out = capsys.readouterr().out
    assert "relock_us =" not in out and "relock_wake_state_us =" not in out
    assert "relock_own_us = 0.9000" in out


def test_relock_rows_fail_without_wake_state_cases(capsys):
    bench.relock_rows([relock_case(1, 0.9, -3.0)], [], STATE)
    out = capsys.readouterr().out
    assert "relock_us =" not in out and "relock_phase_ps =" not in out
    assert "relock_wake_state_us and relock_phase_wake_state_ps not printed: no cases" in out


def test_relock_rows_fail_on_a_wake_that_did_not_start_from_the_state(capsys):
    own = [relock_case(1, 0.9, -3.0)]
    for placed in ((50.0, -50.0), (50.0, 50.0 + 4000.0), (50.0 + bench.START_WITHIN_PS + 0.5,)):
        bench.relock_rows(own, [wake_case(1, 0.8, 3.0), wake_case(2, 0.7, 1.0, placed=placed)], STATE)
        out = capsys.readouterr().out
        assert "relock_us =" not in out and "relock_wake_state_us =" not in out
        assert "did not start from the wake state" in out
    bench.relock_rows(own, [wake_case(1, 0.8, 3.0, placed=(50.0 - bench.START_WITHIN_PS + 0.5,))], STATE)
    assert printed(capsys, "relock_us") == [0.9]


def test_start_miss_names_a_state_the_model_read_wrongly():
    outcome = wake_case(1, 0.8, 3.0)
    assert bench.start_miss(outcome, STATE) == ""
    outcome.figures["start_vc1_error_mv"] = 0.5
    assert "start_vc1_error_mv" in bench.start_miss(outcome, STATE)
    outcome = wake_case(1, 0.8, 3.0)
    outcome.figures["start_offset_ps"] = -50.0
    assert "start_offset_ps" in bench.start_miss(outcome, STATE)


def test_lock_events_sum_over_runs(capsys):
    runs = [bench.modelsim.Outcome(bench.modelsim.Case("spur", bench.SPUR_N, seed, 1.0),
                                   {"retests": count, "losses": lost, "locked_span_us": 200.0})
            for seed, count, lost in ((1, 150.0, 0.0), (2, 160.0, 2.0))]
    bench.lock_event_rows(runs, "_spur")
    out = capsys.readouterr().out
    assert "retests_per_ms_spur = 775.000" in out
    assert "losses_per_ms_spur = 5.000" in out
    bench.lock_event_rows(runs + [bench.modelsim.Outcome(runs[0].case, {}, error="spur: no lock")], "_spur")
    assert "retests_per_ms_spur =" not in capsys.readouterr().out


def test_bandwidth_rows_print_the_worst_n_and_fail_without_one(capsys):
    values = loop_values(current=60e-6)
    lock = {"pump_code": 4.0, "band": 9.0, "vctrl_v": 0.35}
    runs = [bench.modelsim.Outcome(bench.modelsim.Case("cold", n, 1, 1.0), dict(lock)) for n in bench.LOOP_N]
    expected = [bench.loop_rows(values, 4, 9, 0.35, n)["bandwidth_mhz"] for n in bench.LOOP_N]
    bench.bandwidth_rows(values, runs)
    assert printed(capsys, "bandwidth_mhz") == [pytest.approx(bench.modelsim.worst_bandwidth(expected, 3.0, 7.0),
                                                              abs=1e-4)]
    bench.bandwidth_rows(values, runs[:2])
    assert printed(capsys, "bandwidth_mhz") == []
