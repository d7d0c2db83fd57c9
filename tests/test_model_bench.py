# ------------------------------------------------------------------
# test_model_bench.py   DTC and lock runs of the model bench
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from atiwake import params

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model)

SETUP = {"header": Path("header.spice"), "netlist": Path("cells.spice"), "vdd": 0.7}


def fake_log(codes, delay=lambda code: 150e-12 + 1.4e-12 * code, lines=lambda code: 6e-5, skip=()):
    text = []
    for code in codes:
        if code in skip:
            continue
        text += [f"lines_{code} = {lines(code):.5E}", f"dtc_{code} = {delay(code):.5E}"]
    return "\n".join(text) + "\n"


@pytest.fixture
def runs(monkeypatch):
    logs = {}

    def simulate(setup, name, text, waves="waves.txt"):
        assert waves is None
        return logs[name], None, None
    monkeypatch.setattr(model, "simulate", simulate)
    return logs


# DTC runs

def test_dtc_groups_give_every_code_in_order(runs):
    for group in range(model.DTC_GROUPS):
        runs[f"dtc_{group}"] = fake_log(params.DTC_CODES[group::model.DTC_GROUPS])
    groups = [model.quiet(model.dtc_delays, SETUP, group) for group in range(model.DTC_GROUPS)]

    class Done:
        def __init__(self, value):
            self.value = value

        def result(self):
            return self.value
    table = model.dtc_table(SETUP, [Done(group) for group in groups])
    assert np.array_equal(table[:, 0], np.arange(256))
    assert table[37, 1] == pytest.approx(150e-12 + 1.4e-12 * 37, rel=1e-5)
    assert table[255, 1] == pytest.approx(507e-12, rel=1e-5)


@pytest.mark.parametrize("change", [{"lines": lambda code: 0.265 if code == 225 else 6e-5},
                                    {"delay": lambda code: -1.0 if code == 9 else 1.5e-10},
                                    {"delay": lambda code: 0.9e-9},
                                    {"skip": (13,)}])
def test_dtc_run_with_a_bad_or_missing_code_fails(runs, change):
    runs["dtc_1"] = fake_log(params.DTC_CODES[1::model.DTC_GROUPS], **change)
    with pytest.raises(model.BenchError):
        model.dtc_delays(SETUP, 1)


def test_dtc_deck_starts_and_checks_its_code_lines():
    text = params.dtc_deck(SETUP, [5, 225])
    assert "v(d7)={vdd*(floor(code/128) - 2*floor(code/256))}" in text
    assert "abs(v(d0)[0] - 1*v(vdd)[0]) + abs(v(d1)[0] - 0*v(vdd)[0])" in text
    assert "abs(v(d7)[0] - 1*v(vdd)[0])" in text
    assert text.count("alterparam code=") == 2
    assert f"tran 1p {params.DTC_STOP:.4e} 0 2p" in text


# Lock run

def test_ring_lock_reads_each_window(monkeypatch):
    band, vctrl = 9, 0.3655
    levels = params.lock_levels(vctrl)
    starts, windows = params.ring_schedule(levels, band, model.LOCK_PERIODS, model.LOCK_SETTLE)
    time = np.arange(0, windows[-1][1] + 50e-12, 1e-12)
    steps = np.array([4.5742e9, 4.6061e9, 4.6374e9])
    frequency = steps[np.searchsorted(starts, time, side="right") - 1]
    phase = np.cumsum(frequency) * 1e-12
    data = {"time": time}
    for index, net in enumerate(params.OUTPUTS):
        data[f"v({net})"] = 0.35 + 0.35 * np.sin(2 * np.pi * (phase - index / 4))
    monkeypatch.setattr(model, "simulate", lambda setup, name, text: (None, data, None))
    found_levels, frequencies = model.quiet(model.ring_lock, SETUP, band, vctrl)[0]
    assert found_levels == pytest.approx(levels)
    assert frequencies == pytest.approx(steps, rel=2e-5)
    kv, lock = params.lock_gain(found_levels, frequencies, 4.6e9)
    assert kv == pytest.approx((4.6374e9 - 4.5742e9) / 0.02, rel=1e-3)
    assert lock == pytest.approx(vctrl - 0.0061e9 / kv, abs=1e-5)


# BBPD runs

@pytest.fixture
def bbpd_runs(monkeypatch, tmp_path):
    """BBPD lock runs that stop with the log text given for a name, and the steps that they were run at."""
    stops, taken = {}, []

    def simulate(setup, name, text, waves="waves.txt"):
        step = next(line.split()[-1] for line in text.splitlines() if line.startswith(".tran"))
        taken.append((name, float(step)))
        if name in stops:
            folder = tmp_path / "blocks" / name
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(stops[name])
            raise model.BenchError(f"{name}: ngspice failed")
        return "", {"time": np.zeros(2)}, None
    monkeypatch.setattr(model, "simulate", simulate)
    return dict(SETUP, folder=tmp_path), stops, taken


def test_bbpd_run_takes_its_step_where_the_solver_runs_through(bbpd_runs):
    setup, _, taken = bbpd_runs
    model.quiet(model.bbpd_run, setup, "lock_bbpd_fine", 3, 0.35, [0.0, 1e-12])
    assert taken == [("lock_bbpd_fine", pytest.approx(model.BBPD_STEP))]


def test_bbpd_run_stopped_on_its_time_step_runs_again_at_half_the_step(bbpd_runs):
    setup, stops, taken = bbpd_runs
    stops["lock_bbpd_fine"] = 'doAnalyses: TRAN:  Timestep too small; time = 1.1e-08\nrun simulation(s) aborted\n'
    _, lines = model.quiet(model.bbpd_run, setup, "lock_bbpd_fine", 3, 0.35, [0.0, 1e-12])
    assert taken == [("lock_bbpd_fine", pytest.approx(1e-12)), ("lock_bbpd_fine_half_step", pytest.approx(0.5e-12))]
    assert "run again at 0.5 ps" in lines[0]


@pytest.mark.parametrize("text", ["Error: singular matrix\nrun simulation(s) aborted\n", ""])
def test_bbpd_run_stopped_otherwise_fails(bbpd_runs, text):
    setup, stops, taken = bbpd_runs
    stops["lock_bbpd_coarse"] = text
    with pytest.raises(model.BenchError):
        model.quiet(model.bbpd_run, setup, "lock_bbpd_coarse", 3, 0.35, [0.0, 1e-12])
    assert len(taken) == 1


def test_bbpd_run_that_stops_again_at_half_the_step_fails(bbpd_runs):
    setup, stops, taken = bbpd_runs
    stops["lock_bbpd_fine"] = stops["lock_bbpd_fine_half_step"] = "Timestep too small\n"
    with pytest.raises(model.BenchError):
        model.quiet(model.bbpd_run, setup, "lock_bbpd_fine", 3, 0.35, [0.0, 1e-12])
    assert len(taken) == 2


# Standby hold

DAC_LAYOUT = params.dac_ports(".subckt dac VDD VSS " + " ".join(f"V{bit}" for bit in range(10))
                              + " HOLD PRESET STRONG ZERO EN CLK VCTRL VC1 HIGHER\n.ends dac\n")


def hold_log(ohm, standby, points, skip=()):
    lines = []
    for index, point in enumerate(points):
        if index not in skip:
            lines += [f"hold_v_{index} = {point:.6E}", f"hold_i_{index} = {(point - standby) / ohm:.6E}"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def hold_run(monkeypatch):
    state = {}

    def simulate(setup, name, text, waves="waves.txt"):
        assert name == "dac_standby"
        state["text"] = text
        time = np.linspace(0, state.get("stop", model.LEAK_STOP), 101)
        wander = state.get("wander", 0.0) * np.sin(np.pi * time / time[-1])
        return state["log"], {"time": time, "v(vc1)": state["standby"] + state["drift"] * time + wander}, None
    monkeypatch.setattr(model, "simulate", simulate)
    return state


def test_standby_hold_fits_the_forced_points(hold_run):
    level = 0.35
    points = (level - model.HOLD_STEP, level + model.HOLD_STEP)
    hold_run.update(log=hold_log(26e3, 0.3498, points), standby=0.3498, drift=-0.02)
    found = model.standby_hold(SETUP, DAC_LAYOUT, 512, level)
    assert found["dac_hold_ohm"] == pytest.approx(26e3, rel=1e-5)
    assert found["dac_hold_offset_v"] == pytest.approx(-0.2e-3, rel=1e-6)
    assert found["leak_vc1_v_per_s"] == pytest.approx(-0.02, rel=1e-6)
    text = hold_run["text"]
    assert f"tran 1n {model.LEAK_STOP:.4e} 0 {model.LEAK_STEP:.3e}" in text
    assert "alterparam vforce1=0.349000" in text and "alterparam vforce1=0.351000" in text
    assert f"alterparam rforce1={params.HOLD_FORCE_OHMS}" in text
    assert text.index("alterparam rforce1=1e15") > text.index("alterparam vforce1=0.351000")


@pytest.mark.parametrize("drift, verdict", [(-4e-6, "a resolved drift"), (1e-7, "so no drift is resolved")])
def test_standby_hold_says_whether_its_drift_is_resolved(hold_run, drift, verdict):
    level = 0.35
    points = (level - model.HOLD_STEP, level + model.HOLD_STEP)
    hold_run.update(log=hold_log(26e3, 0.3498, points), standby=0.3498, drift=drift, wander=50e-9)
    found, lines = model.quiet(model.standby_hold, SETUP, DAC_LAYOUT, 512, level)
    assert found["leak_vc1_v_per_s"] == pytest.approx(drift, rel=1e-6)
    assert found["leak_vc1_resolution_v_per_s"] == pytest.approx(50e-9 / model.LEAK_STOP, rel=1e-6)
    assert lines[-1].startswith(f"standby drift: VC1 moved {drift * model.LEAK_STOP * 1e9:+.1f} nV in 100 ms")
    assert lines[-1].endswith(verdict)


def test_standby_hold_cut_short_fails(hold_run):
    points = (0.349, 0.351)
    hold_run.update(log=hold_log(26e3, 0.3498, points), standby=0.3498, drift=0.0, stop=model.LEAK_STOP / 2)
    with pytest.raises(params.ParamsError, match="ends at"):
        model.standby_hold(SETUP, DAC_LAYOUT, 512, 0.35)


def test_standby_hold_with_a_point_missing_fails(hold_run):
    points = (0.349, 0.351)
    hold_run.update(log=hold_log(26e3, 0.3498, points, skip=(1,)), standby=0.3498, drift=0.0)
    with pytest.raises(model.BenchError, match="hold_v_1"):
        model.standby_hold(SETUP, DAC_LAYOUT, 512, 0.35)


# Wake start state

CASES = ROOT / "tests" / "cases"
TT_PARAMS = ROOT / "model" / "params" / "tt_0v70_25c.txt"


class BlockRunsStarted(Exception):
    pass


def no_block_runs(*arguments):
    raise BlockRunsStarted


def test_model_step_alone_reads_the_state_of_its_parameter_files_corner(monkeypatch, tmp_path):
    taken = {}
    monkeypatch.setattr(model, "model_step", lambda setup, path, state: taken.update(state))
    monkeypatch.setattr("sys.argv", ["model.py", "--params", str(TT_PARAMS), "--out", str(tmp_path),
                                     "--wake-state", str(CASES / "wake_tt_0v70_25c.txt")])
    model.main()
    assert taken["corner"] == "tt_0v70_25c"
    assert taken["pump_start_offset_ps"] == pytest.approx(-12.0)


@pytest.mark.parametrize("text", [None, "corner = ss_0v665_125c\n", "corner = tt_0v70_25c\nvctrl_error_mv = x\n"])
def test_model_step_alone_fails_on_a_missing_or_garbled_state(monkeypatch, tmp_path, text):
    path = tmp_path / "wake.txt"
    if text is not None:
        path.write_text(text)
    monkeypatch.setattr(model, "model_step", no_block_runs)
    monkeypatch.setattr("sys.argv", ["model.py", "--params", str(TT_PARAMS), "--out", str(tmp_path),
                                     "--wake-state", str(path)])
    with pytest.raises(model.wakestate.WakeStateError):
        model.main()


def test_bench_exits_non_zero_without_a_state_file(tmp_path):
    import subprocess
    import sys
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py"), "--params", str(TT_PARAMS),
                           "--out", str(tmp_path), "--wake-state", str(tmp_path / "wake_tt_0v70_25c.txt")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "model: wake state" in done.stderr and "No such file" in done.stderr


def test_signoff_run_reads_the_state_before_any_block_run(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "setting", lambda: {"corner": "tt_0v70_25c", "text": "", "factors": {}})
    monkeypatch.setattr(model.wakestate, "state_path", lambda corner: tmp_path / f"wake_{corner}.txt")
    monkeypatch.setattr(model.area, "estimate", no_block_runs)
    monkeypatch.setattr("sys.argv", ["model.py"])
    monkeypatch.delenv("ATIWAKE_MODEL", raising=False)
    with pytest.raises(model.wakestate.WakeStateError, match="wake_tt_0v70_25c.txt"):
        model.main()

    # The parameter step alone needs no state
    monkeypatch.setenv("ATIWAKE_MODEL", "params")
    with pytest.raises(BlockRunsStarted):
        model.main()

    (tmp_path / "wake_tt_0v70_25c.txt").write_text((CASES / "wake_tt_0v70_25c.txt").read_text())
    monkeypatch.delenv("ATIWAKE_MODEL")
    with pytest.raises(BlockRunsStarted):
        model.main()
