"""Short tests of amp_ac's loop-gain measurement (tools/loopgain.py)."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import loopgain  # noqa: E402
from loopgain import LoopError  # noqa: E402

# two poles and a delay, as swept by the deck (40 points a decade, 10 Hz to 1 GHz)
DC_GAIN = 3000.0
POLE1 = 20e3
POLE2 = 80e6
DELAY = 1e-9
FREQUENCY = np.logspace(1, 9, 321)


def two_poles(f):
    s = 2j * np.pi * np.asarray(f)
    return DC_GAIN / ((1 + s / (2 * np.pi * POLE1)) * (1 + s / (2 * np.pi * POLE2))) * np.exp(-s * DELAY)


def exact_margin():
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(two_poles(middle)) > 1:
            low = middle
        else:
            high = middle
    crossover = math.sqrt(low * high)
    phase = -math.degrees(math.atan(crossover / POLE1) + math.atan(crossover / POLE2)) - 360 * crossover * DELAY
    return 180 + phase, crossover


def write_table(path, columns, rows):
    lines = [" ".join(columns)] + [" ".join(f"{x:.9e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, gain=(2000.0, 2200.0, 8000.0), differential=two_poles, common_mode=two_poles):
    for name, dc in zip(loopgain.GAIN_RUNS, gain):
        a = dc / (1 + 1j * FREQUENCY / 1e4)
        t = differential(FREQUENCY)
        write_table(folder / name, ["frequency", "a", "a", "t", "t"],
                    [(f, x.real, x.imag, y.real, y.imag) for f, x, y in zip(FREQUENCY, a, t)])
    t = common_mode(FREQUENCY)
    write_table(folder / loopgain.COMMON_MODE_RUN, ["frequency", "t", "t"],
                [(f, y.real, y.imag) for f, y in zip(FREQUENCY, t)])


def test_fold():
    assert loopgain.fold(465.0) == pytest.approx(105.0)
    assert loopgain.fold(-200.0) == pytest.approx(160.0)
    assert loopgain.fold(180.0) == pytest.approx(180.0)
    assert loopgain.fold(-180.0) == pytest.approx(180.0)
    assert loopgain.fold(45.0) == pytest.approx(45.0)


def test_two_poles_and_delay():
    pm, crossover = loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(two_poles(FREQUENCY)))
    want_pm, want_crossover = exact_margin()
    assert 30 < want_pm < 70
    assert pm == pytest.approx(want_pm, abs=0.1)
    assert crossover == pytest.approx(want_crossover, rel=2e-3)


@pytest.mark.parametrize("turns", [1, -1, 2])
def test_phase_shifted_by_turns(turns):
    magnitude, phase = loopgain.magnitude_phase(two_poles(FREQUENCY))
    unwrapped = np.degrees(np.unwrap(np.radians(phase)))
    want = loopgain.margin(FREQUENCY, magnitude, unwrapped)[0]
    assert loopgain.margin(FREQUENCY, magnitude, unwrapped + 360 * turns)[0] == pytest.approx(want, abs=1e-9)
    # a turn added from the crossover on, as an unwrap that slipped there would
    slipped = unwrapped.copy()
    slipped[np.abs(two_poles(FREQUENCY)) < 1] += 360 * turns
    assert loopgain.margin(FREQUENCY, magnitude, slipped)[0] == pytest.approx(want, abs=1e-9)


def test_unstable_loop_reads_negative():
    # phase -200 deg at the crossover: -20 deg, never 340
    magnitude = np.abs(10 / (1 + 1j * FREQUENCY / 1e6))
    pm, _ = loopgain.margin(FREQUENCY, magnitude, np.full(len(FREQUENCY), -200.0))
    assert pm == pytest.approx(-20.0)


def test_rise_through_one_is_passed_over():
    # a loop gain that rises through 1 at low frequency, as the common-mode loop does
    t = two_poles(FREQUENCY) * (1j * FREQUENCY / 100) / (1 + 1j * FREQUENCY / 100)
    pm, crossover = loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(t))
    want_pm, want_crossover = exact_margin()
    assert pm == pytest.approx(want_pm, abs=0.2)
    assert crossover == pytest.approx(want_crossover, rel=5e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_falls(order):
    # |T| falls through 1 twice, with margins of 80 and 30 deg, in either order
    frequency = np.array([1e3, 2e3, 3e3, 4e3, 5e3, 6e3])
    magnitude = np.array([2.0, 0.5, 2.0, 0.5, 0.2, 0.1])
    phases = [-100.0, -150.0]
    phase = np.array([phases[order]] * 2 + [phases[1 - order]] * 4)
    pm, crossover = loopgain.margin(frequency, magnitude, phase)
    assert pm == pytest.approx(30.0)
    assert crossover == pytest.approx(10 ** (math.log10(3e3) + 0.5 * math.log10(4 / 3)))


def test_no_unity_crossing_fails():
    t = 0.5 / (1 + 1j * FREQUENCY / 1e6)
    with pytest.raises(LoopError):
        loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(t))
    t = 1e6 / (1 + 1j * FREQUENCY / 1e12)
    with pytest.raises(LoopError):
        loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(t))
    with pytest.raises(LoopError):
        loopgain.margin(FREQUENCY[:1], [2.0], [0.0])
    with pytest.raises(LoopError):
        loopgain.margin(FREQUENCY[:3], [2.0, float("nan"), 0.5], [0.0, 0.0, 0.0])


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path)
    got = loopgain.figures(tmp_path)
    assert [name for name, _ in got] == ["gain_db", "gain_db", "gain_db", "pm_deg", "ugf_mhz", "cm_pm_deg",
                                          "cm_ugf_mhz"]
    assert got[0][1] == pytest.approx(20 * math.log10(2000), abs=0.01)
    assert got[1][1] == pytest.approx(20 * math.log10(2200), abs=0.01)
    assert got[2][1] == pytest.approx(20 * math.log10(8000), abs=0.01)
    want_pm, want_crossover = exact_margin()
    assert got[3][1] == pytest.approx(want_pm, abs=0.1)
    assert got[4][1] == pytest.approx(want_crossover / 1e6, rel=2e-3)


def test_common_mode_margin_is_its_own(tmp_path):
    # a common-mode loop with a phase 20 deg further behind, in both copies' orders
    def behind(f):
        return two_poles(f) * np.exp(-1j * np.radians(20))
    write_run(tmp_path, common_mode=behind)
    got = dict(loopgain.figures(tmp_path)[3:])
    assert got["cm_pm_deg"] == pytest.approx(got["pm_deg"] - 20, abs=0.2)
    write_run(tmp_path, differential=behind, common_mode=two_poles)
    got = dict(loopgain.figures(tmp_path)[3:])
    assert got["pm_deg"] == pytest.approx(got["cm_pm_deg"] - 20, abs=0.2)


def test_main_prints_figures(tmp_path, capsys):
    write_run(tmp_path)
    loopgain.main(["loopgain.py", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines if " = " in line] == [
        "gain_db", "gain_db", "gain_db", "pm_deg", "ugf_mhz", "cm_pm_deg"]


def test_missing_and_garbled_input(tmp_path):
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    (tmp_path / loopgain.COMMON_MODE_RUN).unlink()
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    path = tmp_path / loopgain.GAIN_RUNS[2]
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:100] + [lines[100][:20]] + lines[101:]) + "\n")
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    path.write_text(path.read_text().replace("1.000000000e+01", "nan", 1))
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    path.write_text("frequency a a\n")
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    path.write_text(path.read_text().replace("frequency a a t t", "frequency a b t t"))
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    write_run(tmp_path)
    (tmp_path / loopgain.COMMON_MODE_RUN).write_text("frequency x x\n1 2 0\n2 0.5 0\n")
    with pytest.raises(LoopError):
        loopgain.figures(tmp_path)
    with pytest.raises(LoopError):
        loopgain.main(["loopgain.py", str(tmp_path / "none")])
