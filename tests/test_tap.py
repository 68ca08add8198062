import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas.tap import logic_crossings, settled_edge, square_wave  # noqa: E402
from meas.wave import MeasureError  # noqa: E402

STEP = 5e-12


def square(frequency, duty, stop=60e-9, edge=40e-12):
    """Logic square wave with linear edges, high for duty of each period."""
    time = np.arange(0, stop, STEP)
    phase = (time * frequency) % 1
    high = np.clip(np.minimum(phase, duty - phase) / (edge * frequency) + 0.5, 0, 1)
    return time, 1.8 * high


@pytest.mark.parametrize("frequency, duty", [(450e6, 0.4), (470e6, 0.6)])
def test_square_wave_figures(frequency, duty):
    time, signal = square(frequency, duty)
    found, percent, swing = square_wave(time, signal, 0.9, 10e-9, 58e-9)
    assert found == pytest.approx(frequency, rel=1e-4)
    assert percent == pytest.approx(100 * duty, abs=0.5)
    assert swing == pytest.approx(1.8)


def test_crossings_count_both_edges():
    time, signal = square(450e6, 0.5, stop=20e-9)
    rising, falling = logic_crossings(time, signal, 0.9, 0, 20e-9)
    assert len(rising) == 9 and len(falling) == 9
    assert all(fall > rise for rise, fall in zip(rising, falling))


def test_settled_edge_after_a_narrow_start():
    time, signal = square(450e6, 0.5, stop=80e-9)
    narrow = square(450e6, 0.2, stop=80e-9)[1]
    signal = np.where(time < 10e-9, narrow, signal)
    rising, falling = logic_crossings(time, signal, 0.9, 1e-9, time[-1])
    edge = settled_edge(rising, falling, 1 / 450e6, 40e-9, time[-1])
    assert edge == pytest.approx(5 / 450e6, abs=STEP)


@pytest.mark.parametrize("frequency, duty", [(450e6 * 1.03, 0.5), (450e6, 0.3)])
def test_settled_edge_refuses_an_unsettled_output(frequency, duty):
    time, signal = square(frequency, duty, stop=80e-9)
    rising, falling = logic_crossings(time, signal, 0.9, 1e-9, time[-1])
    with pytest.raises(MeasureError, match="not settled"):
        settled_edge(rising, falling, 1 / 450e6, 40e-9, time[-1])


def test_settled_edge_refuses_an_output_that_stops():
    time, signal = square(450e6, 0.5, stop=80e-9)
    signal = np.where(time > 60e-9, 0, signal)
    rising, falling = logic_crossings(time, signal, 0.9, 1e-9, time[-1])
    with pytest.raises(MeasureError, match="last rising edge"):
        settled_edge(rising, falling, 1 / 450e6, 40e-9, time[-1])


def test_square_wave_refuses_a_quiet_output():
    time = np.arange(0, 60e-9, STEP)
    with pytest.raises(MeasureError, match="rising edges"):
        square_wave(time, np.zeros(time.size), 0.9, 10e-9, 58e-9)


def test_tap_bench_fails_without_its_records(tmp_path, monkeypatch, capsys):
    from meas import tap
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    with pytest.raises(SystemExit) as stop:
        tap.main()
    assert stop.value.code == 2
    assert capsys.readouterr().out == ""
