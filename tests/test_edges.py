# ------------------------------------------------------------------
# test_edges.py   edge timing against signals of known answer
# ------------------------------------------------------------------

import numpy as np
import pytest

from atiwake import edges


def square(frequency, delay, stop=10e-9, step=1e-12):
    time = np.arange(0.0, stop, step)
    value = 0.35 + 0.35 * np.sign(np.sin(2 * np.pi * frequency * (time - delay)))
    return time, value


def test_frequency_known():
    time, value = square(4.6e9, 0.0)
    assert edges.frequency(time, value, 0.35) == pytest.approx(4.6e9, rel=1e-3)


def test_rise_and_fall_differ():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert edges.crossings(time, value, 0.5, "rise") == pytest.approx([0.5])
    assert edges.crossings(time, value, 0.5, "fall") == pytest.approx([2.5])


def test_phase_lag_sign_and_size():
    period = 1 / 4.8e9
    time, first = square(4.8e9, 0.0)
    _, second = square(4.8e9, period / 4)
    rise_first = edges.crossings(time, first, 0.35)
    rise_second = edges.crossings(time, second, 0.35)
    assert edges.phase_lag_deg(rise_first, rise_second, period) == pytest.approx(90, abs=1)
    assert edges.phase_lag_deg(rise_second, rise_first, period) == pytest.approx(270, abs=1)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(a)\n0 0.1\n1e-12 oops\n")
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(edges.WaveformError):
        edges.read_wrdata(tmp_path / "absent.txt")


def test_reads_columns(tmp_path):
    path = tmp_path / "good.txt"
    path.write_text(" time v(a) v(b)\n0 0.1 0.2\n1e-12 0.3 0.4\n")
    data = edges.read_wrdata(path)
    assert data["v(b)"] == pytest.approx([0.2, 0.4])
