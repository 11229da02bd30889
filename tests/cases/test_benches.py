"""Short tests of the command benches' own timing and reading (tools/convdeck.py, tools/settle.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import convdeck  # noqa: E402
import settle  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

P = 15.625e-9


def test_clock_edges_nominal_frames():
    clks, clkf = convdeck.clock_edges(3, lead=1e-9)
    assert clks == pytest.approx([0.75e-6, 1.25e-6, 1.75e-6, 2.25e-6])
    clkf = np.array(clkf)
    # one CLKF edge 1 ns ahead of every sampling edge, and a 64 MHz grid throughout
    for c in clks[:3]:
        assert np.min(np.abs(clkf - (c - 1e-9))) < 1e-15
    assert np.allclose(np.diff(clkf), P)


def test_clock_edges_stretch_delays_only_later_edges():
    clks, clkf = convdeck.clock_edges(2, lead=-1e-9, stretch={(1, 3): 190e-9})
    assert clks[1] == pytest.approx(1.25e-6) and clks[2] == pytest.approx(1.25e-6 + 32 * P + 190e-9)
    clkf = np.array(clkf)
    gaps = np.diff(clkf)
    assert np.sum(gaps > P * 1.5) == 1
    long = int(np.argmax(gaps))
    assert clkf[long] == pytest.approx(1.25e-6 + 1e-9 + 3 * P) and gaps[long] == pytest.approx(P + 190e-9)
    with pytest.raises(MeasureError):
        convdeck.clock_edges(2, stretch={(2, 3): 1e-9})


def test_settle_step_errors_known_answer():
    """A residue settling with tau = 8 ns in step 1 and 12 ns in step 2 gives exp(-55/tau) of each swing."""
    c0 = 1.25e-6
    clks, clkf = convdeck.clock_edges(2, lead=-1e-9, stretch={(1, 3): 190e-9, (1, 7): 190e-9})
    step2 = [x for x in clkf if x > c0 + P / 2][3]
    t = np.linspace(c0 - 10e-9, step2 + 300e-9, 400001)
    v1, v2 = 0.48, -0.46
    diff = np.where(t < c0, 0.0, v1 * (1 - np.exp(-(t - c0) / 8e-9)))
    diff = np.where(t < step2, diff, v1 + (v2 - v1) * (1 - np.exp(-(t - step2) / 12e-9)))
    first, second = settle.step_errors(t, diff, c0, clkf)
    assert first == pytest.approx(v1 * math.exp(-55 / 8) * 1e3, rel=2e-3)
    assert second == pytest.approx(abs(v2 - v1) * math.exp(-55 / 12) * 1e3, rel=2e-3)
    # without the slowed clock the settled read would fall in step 2: refused
    _, plain = convdeck.clock_edges(2, lead=-1e-9)
    with pytest.raises(MeasureError):
        settle.step_errors(t, diff, c0, plain)


def test_levels_pwl_applies_each_level_after_the_previous_sampling_edge():
    text = settle.levels_pwl((0.1, -0.2), [0.75e-6, 1.25e-6])
    values = [float(x) for x in text[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels == [0.1, 0.1, -0.2] and times[2] == pytest.approx(0.771e-6)


import power  # noqa: E402


def test_power_pwl_of_follows_edges_and_shift():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 6e-9), 1.2, 0.0)
    values = [float(x) for x in power.pwl_of(t, v, 1.2, start=0.5e-9)[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[0] == 0 and levels[-1] == 0 and max(levels) == 1.2
    assert times[levels.index(1.2)] == pytest.approx(2.05e-9, abs=0.1e-9)
    assert times == sorted(times)
    # moved 3 ns earlier with its level taken from 1 ns on: starts low, high from 1 ns, falls at 3 ns
    values = [float(x) for x in power.pwl_of(t, v, 1.2, shift=3e-9, start=1e-9)[4:-1].split()]
    times, levels = values[0::2], values[1::2]
    assert levels[:3] == [0.0, 0.0, 1.2] and times[2] == pytest.approx(1.05e-9, abs=1e-12)
    assert levels[-1] == 0 and times[-1] == pytest.approx(3.05e-9, abs=0.1e-9) and times == sorted(times)


def test_power_shift_keeps_the_clock_phase():
    assert (power.SHIFT / convdeck.PERIOD) == pytest.approx(round(power.SHIFT / convdeck.PERIOD), abs=1e-9)
