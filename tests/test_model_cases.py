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


def starts(scenarios):
    return {(case.n, case.seed, case.jitter) for case in bench.model_cases() if case.scenario in scenarios}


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


def test_spur_runs_five_seeds_and_both_outer_scales():
    spur = starts(("spur",))
    assert {seed for _, seed, scale in spur if scale == 1.0} == set(bench.SEEDS)
    assert {scale for _, _, scale in spur} == set(bench.JITTERS)
    assert {n for n, _, _ in spur} == {bench.SPUR_N}


def test_locked_time_is_one_millisecond_at_both_n():
    held = {}
    for case in bench.model_cases():
        if case.jitter == 1.0:
            held[case.n] = held.get(case.n, 0.0) + dict(case.options).get("hold_us", 0.0)
    assert held[bench.N_LOCK] >= 1000.0
    assert held[bench.SPUR_N] >= 1000.0


def test_cases_have_distinct_names():
    names = [case.name for case in bench.model_cases()]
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


def test_bandwidth_limits_come_from_the_specification():
    assert bench.bandwidth_limits() == (3.0, 7.0)
