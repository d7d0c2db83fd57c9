# ------------------------------------------------------------------
# test_logic_bench.py   figures and parameter folder of the logic bench
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_figure_reads_its_own_line():
    text = "checks = 12\nfailures = 3\nunknown_outputs = 0\n"
    assert logic.figure(text, "failures", "bench") == 3
    assert logic.figure(text, "checks", "bench") == 12


def test_figure_refuses_missing_repeated_and_garbled():
    with pytest.raises(logic.BenchError):
        logic.figure("checks = 12\n", "failures", "bench")
    with pytest.raises(logic.BenchError):
        logic.figure("failures = 0\nfailures = 2\n", "failures", "bench")
    with pytest.raises(logic.BenchError):
        logic.figure("failures = x\n", "failures", "bench")


def test_params_folder_order(tmp_path):
    given = tmp_path / "given"
    assert logic.params_folder(given, {"ATIWAKE_LOGIC_PARAMS": "/elsewhere"}) == given
    assert logic.params_folder(None, {"ATIWAKE_LOGIC_PARAMS": str(tmp_path)}) == tmp_path
    assert logic.params_folder(None, {}) == ROOT / "model" / "params"
    assert logic.params_folder(None, {"ATIWAKE_LOGIC_PARAMS": ""}) == ROOT / "model" / "params"


def test_every_run_has_a_group_of_the_bench():
    text = (ROOT / "tests" / "cases" / "logic_bench_tb.sv").read_text()
    for corner, group in logic.RUNS:
        assert (ROOT / "model" / "params" / f"{corner}.txt").is_file()
        assert f'"{group}"' in text, group


# Known misses

def test_known_misses_are_read_by_corner_and_case(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# comment\n\ntt_0v70_25c loss_step_retest no retest after the step\n")
    assert logic.known_misses(path) == {("tt_0v70_25c", "loss_step_retest"): "no retest after the step"}


def test_known_misses_refuse_a_line_without_a_reason(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("tt_0v70_25c loss_step_retest\n")
    with pytest.raises(logic.BenchError):
        logic.known_misses(path)


def test_only_known_misses_of_the_same_corner_are_left_out():
    text = "miss loss_step_retest: no retest\nmiss cold_18_4_lock: LOCK low\nfailures = 2\n"
    known = {("tt_0v70_25c", "loss_step_retest"): "reason"}
    assert logic.failures_of(text, "tt_0v70_25c", known, "bench") == (1, ["loss_step_retest"])
    assert logic.failures_of(text, "ss_0v665_125c", known, "bench") == (2, [])
    assert logic.failures_of("failures = 0\n", "tt_0v70_25c", known, "bench") == (0, [])


def test_failures_must_match_the_miss_lines():
    with pytest.raises(logic.BenchError):
        logic.failures_of("miss a: x\nfailures = 2\n", "tt_0v70_25c", {}, "bench")
    with pytest.raises(logic.BenchError):
        logic.failures_of("miss a: x\n", "tt_0v70_25c", {}, "bench")
