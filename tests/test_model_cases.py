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
    # A lock pair about 0.35 V, as the lock runs leave it
    levels = np.array([0.2, 0.25, 0.3, 0.34, 0.36, 0.4, 0.45, 0.5])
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


def test_bandwidth_rows_need_a_lock_pair_at_every_lock_point(capsys):
    values = loop_values(current=60e-6)
    runs = [bench.modelsim.Outcome(bench.modelsim.Case("cold", n, 1, 1.0),
                                   {"pump_code": 4.0, "band": 9.0, "vctrl_v": 0.35 if n != 19.2 else 0.42})
            for n in bench.LOOP_N]
    bench.bandwidth_rows(values, runs)
    out = capsys.readouterr().out
    assert "bandwidth_mhz = " not in out and "no lock pair" in out


# Kv at every lock point

def lock_outcomes():
    found = []
    for n, band, levels in ((16.25, 9, (0.35, 0.352)), (18.4, 9, (0.36,)), (18.4, 10, (0.30,)), (19.2, 9, (0.42,))):
        found += [bench.modelsim.Outcome(bench.modelsim.Case("cold", n, seed, 1.0),
                                         {"pump_code": 4.0, "band": float(band), "vctrl_v": level,
                                          "kv_ghz_per_v": 2.9})
                  for seed, level in enumerate(levels, 1)]
    found.append(bench.modelsim.Outcome(bench.modelsim.Case("cold", 18.4, 5, 1.0), error="no lock"))
    return found


def test_lock_points_take_the_mean_of_each_band():
    points = bench.lock_points(loop_values(), lock_outcomes())
    assert [(n, band, count) for n, band, _, _, _, count in points] == [(16.25, 9, 2), (18.4, 9, 1), (18.4, 10, 1),
                                                                        (19.2, 9, 1)]
    assert points[0][2:5] == pytest.approx((0.351, 0.35, 0.352))


def test_lock_kv_lines_fail_without_a_pair(capsys):
    values = loop_values(kv=3e9)
    points = bench.lock_points(values, lock_outcomes())
    lines = bench.lock_kv_lines(values, points[:2], lock_outcomes())
    assert lines[0].startswith("Kv at N = 16.25: band 9, VCTRL 0.3510 V over 2 cold starts (0.3500 to 0.3520 V), "
                               "3.000 GHz/V from the lock pair about 0.3500 V, model table 2.900 GHz/V")
    with pytest.raises(bench.params.ParamsError, match="no lock pair"):
        bench.lock_kv_lines(values, points[3:], lock_outcomes())
    with pytest.raises(bench.params.ParamsError, match="band 10"):
        bench.lock_kv_lines(values, points[2:3], lock_outcomes())


def test_model_step_on_its_own_keeps_the_file(tmp_path, capsys):
    path = ROOT / "model" / "params" / "tt_0v70_25c.txt"
    values = bench.params.read_params(path)
    found, kept, points = bench.loop_parameters({"folder": tmp_path, "cpu": 0.0}, path, values, lock_outcomes(),
                                                tmp_path, 1)
    assert found == path and kept is values and len(points) == 4
    assert "lock pairs of every N not measured" in capsys.readouterr().out


# Bandwidth from the model's step

def step_values():
    values = loop_values(current=2.4e-6)
    values["dtc"] = [(code, 150e-12 + 1.2e-12 * code) for code in range(256)]
    return values


def test_dtc_gain_for_a_known_lsb():
    assert bench.dtc_gain_for(step_values(), 18.4) == 9275
    assert bench.dtc_gain_for(step_values(), 16.25) == round(256 * 4e-9 / (16.25 * 4 * 1.2e-12))


def test_step_cases_start_from_the_cold_start_without_jitter():
    values = step_values()
    lock = {"pump_code": 4.0, "pump_low": 1.0, "band": 9.0, "vctrl_v": 0.351, "trim": 60.0}
    cold = [bench.modelsim.Outcome(bench.modelsim.Case("cold", n, 1, scale), dict(lock, band=float(8 + scale)))
            for n in bench.LOOP_N[:2] for scale in (1.0, 0.0)]
    cases, missing = bench.step_cases(values, cold)
    assert [case.n for case in cases] == list(bench.LOOP_N[:2]) and list(missing) == [bench.LOOP_N[2]]
    options = dict(cases[0].options)
    assert (options["band"], options["pump_code"], options["trim"]) == (8, 20, 60)
    assert options["vctrl"] == "0.351000" and options["step_ps"] == bench.STEP_PS
    assert cases[0].jitter == 0.0 and cases[0].scenario == "step"


def step_outcome(values, case, factor):
    options = dict(case.options)
    up = np.asarray(values["cp_up"])
    icp = bench.pump_current(up, options["pump_code"], float(options["vctrl"]))
    loop = bench.loopeq.Loop(icp=icp, kv=3e9, n=case.n, r=10e3, c1=24e-12, c2=1.2e-12, delay=2e-9)
    error = bench.loopeq.step_error(bench.stepfit.scaled(loop, factor), bench.STEP_CYCLES, advance=2e-9)
    return bench.modelsim.Outcome(case, {"step_error_ps": list(bench.STEP_PS * error + 0.4), "cpu_s": 0.2})


def run_steps(monkeypatch, capsys, factors, broken=()):
    values = step_values()
    lock = {"pump_code": 4.0, "band": 9.0, "vctrl_v": 0.35, "trim": 64.0}
    cold = [bench.modelsim.Outcome(bench.modelsim.Case("cold", n, 1, 0.0), dict(lock)) for n in bench.LOOP_N]

    def fake(path, cases, workdir, workers):
        return [bench.modelsim.Outcome(case, error="step: the forced loop did not lock") if case.n in broken
                else step_outcome(values, case, factors[case.n]) for case in cases]

    monkeypatch.setattr(bench.modelsim, "run_cases", fake)
    cpu = bench.bandwidth_step_rows(Path("params.txt"), values, cold, Path("work"), 1)
    return cpu, capsys.readouterr().out


def test_step_rows_print_the_worst_n_in_either_order(monkeypatch, capsys):
    for factors in ({16.25: 1.0, 18.4: 0.9, 19.2: 1.05}, {16.25: 0.9, 18.4: 1.05, 19.2: 1.0}):
        cpu, out = run_steps(monkeypatch, capsys, factors)
        worst = min(factors, key=factors.get)
        assert f"bandwidth step fit worst at N = {worst}:" in out
        error = float(out.split("bandwidth_step_error_pct = ")[1].split()[0])
        assert 5 < error < 15 and cpu == pytest.approx(0.6)


def test_step_rows_catch_a_factor_two_and_a_missing_fit(monkeypatch, capsys):
    _, out = run_steps(monkeypatch, capsys, {16.25: 1.0, 18.4: 2.0, 19.2: 1.0})
    assert float(out.split("bandwidth_step_error_pct = ")[1].split()[0]) > 50
    _, out = run_steps(monkeypatch, capsys, {16.25: 1.0, 18.4: 1.0, 19.2: 1.0}, broken=(19.2,))
    assert "bandwidth_step_error_pct = " not in out and "did not lock" in out
