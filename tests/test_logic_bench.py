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
