import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import outbuf_gate  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.pulses import edge_times, mean_period, pulse_widths  # noqa: E402

VDD = 1.2
STEP = 1e-12


def wave(points, stop):
    """A piecewise linear waveform through (time, volts) POINTS, sampled every picosecond."""
    t = np.arange(0.0, stop, STEP)
    times, volts = zip(*points)
    return t, np.interp(t, times, volts)


def clock(highs, period=1e-9, rise=20e-12, fall=20e-12, first=1e-9, peak=VDD):
    """Pulses of the given widths at vdd/2, one a period from FIRST."""
    points = [(0.0, 0.0)]
    for index, width in enumerate(highs):
        start = first + index * period
        points += [(start - rise / 2, 0.0), (start + rise / 2, peak),
                   (start + width - fall / 2, peak), (start + width + fall / 2, 0.0)]
    stop = first + len(highs) * period + 1e-9
    points.append((stop, 0.0))
    return wave(points, stop)


def test_high_and_low_widths_of_a_clock():
    t, v = clock([0.45e-9] * 5)
    highs = pulse_widths(t, v, VDD, 0.0, t[-1], 1)
    lows = pulse_widths(t, v, VDD, 0.0, t[-1], -1)
    assert highs == pytest.approx([0.45e-9] * 5, abs=2e-12)
    # the stretches before the first and after the last pulse are cut by the window
    assert lows == pytest.approx([0.55e-9] * 4, abs=2e-12)


@pytest.mark.parametrize("widths", [[0.5e-9, 0.3e-9, 0.5e-9], [0.3e-9, 0.5e-9, 0.5e-9], [0.5e-9, 0.5e-9, 0.3e-9]])
def test_shortest_pulse_found_in_any_order(widths):
    t, v = clock(widths)
    assert pulse_widths(t, v, VDD, 0.0, t[-1], 1).min() == pytest.approx(0.3e-9, abs=2e-12)
    assert pulse_widths(t, v, VDD, 0.0, t[-1], -1).min() == pytest.approx(0.5e-9, abs=2e-12)


@pytest.mark.parametrize("peak", [0.3 * VDD, 0.7 * VDD])
def test_runt_counts_as_zero(peak):
    t, v = clock([0.5e-9])
    runt_t, runt_v = clock([0.5e-9], peak=peak, first=2e-9)
    v = v + np.interp(t, runt_t, runt_v)
    widths = pulse_widths(t, v, VDD, 0.0, t[-1], 1)
    assert widths.size == 2
    assert widths[0] == pytest.approx(0.5e-9, abs=2e-12)
    assert widths[1] == 0.0


def test_low_runt_counts_as_zero():
    t, v = wave([(0, VDD), (1e-9, VDD), (1.05e-9, 0.6 * VDD), (1.1e-9, VDD), (3e-9, VDD)], 3e-9)
    assert list(pulse_widths(t, v, VDD, 0.0, t[-1], -1)) == [0.0]
    assert pulse_widths(t, v, VDD, 0.0, t[-1], 1).size == 0


def test_window_leaves_out_cut_pulses():
    t, v = clock([0.4e-9] * 4)
    # the window opens inside the first pulse and closes inside the last
    widths = pulse_widths(t, v, VDD, 1.2e-9, 4.2e-9, 1)
    assert widths == pytest.approx([0.4e-9] * 2, abs=2e-12)


def test_edge_times_tell_rise_from_fall():
    t, v = clock([0.5e-9] * 3, rise=100e-12, fall=50e-12)
    assert edge_times(t, v, VDD, 0.0, t[-1], 1) == pytest.approx([80e-12] * 3, abs=2e-12)
    assert edge_times(t, v, VDD, 0.0, t[-1], -1) == pytest.approx([40e-12] * 3, abs=2e-12)


def test_mean_period():
    t, v = clock([0.5e-9] * 6, period=1.25e-9)
    assert mean_period(t, v, VDD, 0.0, t[-1]) == pytest.approx(1.25e-9, rel=1e-4)


@pytest.mark.parametrize("call, message", [
    (lambda t, v: pulse_widths(t, v, 0.0, 0.0, t[-1], 1), "vdd"),
    (lambda t, v: pulse_widths(t, v, VDD, 0.0, t[-1], 0), "polarity"),
    (lambda t, v: pulse_widths(t, v, VDD, 2e-9, 1e-9, 1), "empty"),
    (lambda t, v: pulse_widths(t, v[:-1], VDD, 0.0, t[-1], 1), "shape"),
    (lambda t, v: pulse_widths(t, np.where(t > 1e-9, np.nan, v), VDD, 0.0, t[-1], 1), "NaN"),
    (lambda t, v: edge_times(t, 0 * v, VDD, 0.0, t[-1], 1), "no whole rising edge"),
    (lambda t, v: edge_times(t, v, VDD, 0.0, t[-1], 2), "direction"),
    (lambda t, v: mean_period(t, 0 * v, VDD, 0.0, t[-1]), "0 rising edges"),
])
def test_bad_input_fails(call, message):
    t, v = clock([0.5e-9] * 3)
    with pytest.raises(MeasureError, match=message):
        call(t, v)


def gated_run(open_periods=4, sweeps=16, skip=None):
    """The bench's columns for a 1 GHz clock gated open for OPEN_PERIODS in every 8."""
    period = 1e-9
    count = sweeps * 8 + 4
    t, vco = clock([0.5e-9] * count, period=period)
    highs = []
    for index in range(count):
        opened = 1 <= index and (index - 1) % 8 < open_periods
        highs.append(0.48e-9 if opened else 0.0)
    if skip is not None:
        highs[skip] = 0.2e-9
    out = np.zeros_like(t)
    for index, width in enumerate(highs):
        if width:
            one_t, one_v = clock([width], first=1e-9 + index * period)
            out += np.interp(t, one_t, one_v, right=0.0)
    return {"time": t, "v(vco_out)": vco, "v(clk_out)": out,
            "i(Vopen)": np.full_like(t, -40e-6), "i(Vshut)": np.full_like(t, -20e-6)}


def test_bench_figures_from_a_known_run():
    found = outbuf_gate.measure(gated_run(), VDD)
    assert found["period"] == pytest.approx(1e-9, rel=1e-4)
    assert found["highs"].min() == pytest.approx(0.48e-9, abs=2e-12)
    assert found["lows"].min() == pytest.approx(0.52e-9, abs=2e-12)
    assert found["duty"] == pytest.approx(0.48, abs=0.003)
    assert found["input_duty"] == pytest.approx(0.5, abs=0.003)
    assert found["gate_open_uw"] == pytest.approx(48.0, rel=1e-3)
    assert found["gate_shut_uw"] == pytest.approx(24.0, rel=1e-3)


def test_bench_finds_a_short_pulse():
    found = outbuf_gate.measure(gated_run(skip=42), VDD)
    assert found["highs"].min() == pytest.approx(0.2e-9, abs=2e-12)


def test_bench_fails_a_gate_that_never_shuts():
    with pytest.raises(MeasureError, match="high pulses|does not close"):
        outbuf_gate.measure(gated_run(open_periods=8), VDD)


def test_bench_fails_a_missing_column():
    data = gated_run()
    del data["v(clk_out)"]
    with pytest.raises(MeasureError, match="no column v\\(clk_out\\)"):
        outbuf_gate.measure(data, VDD)


def test_bench_prints_one_figure(tmp_path, monkeypatch, capsys):
    data = gated_run()
    names = list(data)
    table = np.column_stack([data[name] for name in names])
    np.savetxt(tmp_path / outbuf_gate.DATA, table, header=" ".join(names), comments="")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    outbuf_gate.main()
    lines = capsys.readouterr().out.splitlines()
    figures = [line for line in lines if "=" in line]
    assert len(figures) == 1 and figures[0].startswith("pulse_min_frac = 0.48")


def test_bench_fails_without_its_data(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    with pytest.raises(MeasureError, match="no such file"):
        outbuf_gate.main()
