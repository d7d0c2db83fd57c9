# ------------------------------------------------------------------
# test_model_wake_state.py   relock of the model from a given start state
# ------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from atiwake.modelsim import compile_model, run

ROOT = Path(__file__).resolve().parent.parent
PARAMS = ROOT / "model" / "params" / "tt_0v70_25c.txt"

# N = 18.4, seed 1, no jitter, so that the placement is exact and the runs repeat
STATES = {
    "zero":      {"vctrl_error_mv": 0.0, "vc1_error_mv": 0.0, "start_offset_ps": 20.0},
    "vc1_5mv":   {"vctrl_error_mv": 0.0, "vc1_error_mv": 5.0, "start_offset_ps": 20.0},
    "vctrl_5mv": {"vctrl_error_mv": 5.0, "vc1_error_mv": 0.0, "start_offset_ps": -20.0},
}

# One lock test is 32 DIV cycles, 0.128 us
LOCK_TEST_US = 0.128


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("wake_state")
    program = compile_model(folder / "build")
    jobs = {"own": ("relock", {})}
    jobs.update({name: ("wake_state", state) for name, state in STATES.items()})
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run, PARAMS, scenario, folder / name, seed=1, program=program, jitter=0.0,
                                     **options) for name, (scenario, options) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_state_is_read_and_placed_on_the_right_edge(runs):
    for name, state in STATES.items():
        figures = runs[name]
        assert figures["start_vctrl_error_mv"] == pytest.approx(state["vctrl_error_mv"])
        assert figures["start_vc1_error_mv"] == pytest.approx(state["vc1_error_mv"])
        assert figures["case_start_offset_ps"] == pytest.approx([state["start_offset_ps"]] * 2, abs=0.5)
        assert figures["case_vctrl_before_v"] == pytest.approx([figures["vctrl_v"]] * 2, abs=2e-3)
        assert figures["case_vc1_before_v"] == pytest.approx([figures["vctrl_v"]] * 2, abs=2e-3)


def test_zero_error_relocks_no_slower_than_the_own_wake(runs):
    # The own wake of the same seed, standby and restart phase starts with the
    # model's own offset and errors; without them the wake can't be slower,
    # up to the one REF cycle in which LOCK is read
    own = runs["own"]["case_relock_us"][:2]
    zero = runs["zero"]["case_relock_us"]
    for mine, given in zip(own, zero):
        assert given <= mine + 0.004


def test_vc1_error_relocks_slower(runs):
    # 5 mV on C1 needs a mean pump current of 5 mV / R = 0.5 uA, about 160 ps
    # of pulse a cycle at 12.6 uA, which decays with R C1 = 240 ns and is
    # under the 8 ps window only ln(160 / 8) R C1 = 0.72 us after the pump
    # starts. The zero state locks 0.58 us after the wake.
    for given, zero in zip(runs["vc1_5mv"]["case_relock_us"], runs["zero"]["case_relock_us"]):
        assert given >= zero + 0.2


def test_vctrl_error_alone_shares_onto_c1(runs):
    # 5 mV on C2 leaves 5 mV C2 / (C1 + C2) = 0.24 mV on both nodes after
    # about 11 ns, which costs at most the first lock test
    for given, zero, slow in zip(runs["vctrl_5mv"]["case_relock_us"], runs["zero"]["case_relock_us"],
                                 runs["vc1_5mv"]["case_relock_us"]):
        assert given <= zero + LOCK_TEST_US
        assert given <= slow - 0.2
