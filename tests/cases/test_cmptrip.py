"""Known answers of the comparator trip search's reading (tools/cmptrip.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import cmptrip  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

VDD = 1.2
GAP = 62.5e-9
TRIALS = 13
SEARCHES = [("upper", 0.6), ("upper", 0.57), ("upper", 0.63), ("lower", 0.57), ("lower", 0.63)]


def run(trip_of, swap_outputs=False):
    """The deck's searches on ideal comparators that trip at trip_of[(comparator, cm)]: the record lines and
    the waveforms, one boundary every GAP, the input moving 3 ns after a boundary and the latch edge at
    0.3 ns after it."""
    records, steps = ["* comparator common_mode boundary_s level_v decision"], []
    boundary = 1e-6
    for comparator, cm in SEARCHES:
        nominal = cmptrip.NOMINAL[comparator]
        lo, hi = nominal - 0.3, nominal + 0.3
        for n in range(TRIALS):
            level = lo if n == 0 else (hi if n == 1 else 0.5 * (lo + hi))
            decision = level > trip_of[(comparator, cm)]
            if n > 1:
                lo, hi = (lo, level) if decision else (level, hi)
            records.append(f"{comparator} {cm} {boundary:.6g} {level:.6g} {int(decision)}")
            steps.append((comparator, boundary, level, decision))
            boundary += GAP
    t = np.arange(0, boundary + GAP, 0.05e-9)
    latch, vdiff = np.zeros_like(t), np.zeros_like(t)
    outputs = {name: np.zeros_like(t) for pair in cmptrip.OUTPUTS.values() for name in pair}
    for comparator, start, level, decision in steps:
        after = t >= start - GAP + 3e-9
        vdiff[after] = level
        latch[(t >= start + 0.3e-9) & (t < start + 2.2e-9)] = VDD
        q, qb = cmptrip.OUTPUTS[comparator]
        if swap_outputs:
            q, qb = qb, q
        decided = t >= start + 0.5e-9
        outputs[q][decided] = VDD if decision else 0.0
        outputs[qb][decided] = 0.0 if decision else VDD
    plot = {"time": t, "v(latch)": latch, "v(cip)": 0.6 + vdiff / 2, "v(cin)": 0.6 - vdiff / 2,
            "v(vddd)": np.full_like(t, VDD), "v(vdda)": np.full_like(t, VDD), **outputs}
    return "\n".join(records) + "\n", plot


KNOWN = {("upper", 0.6): 0.1323, ("upper", 0.57): 0.1581, ("upper", 0.63): 0.1189,
         ("lower", 0.57): -0.1602, ("lower", 0.63): -0.1212}


def reading(tmp_path, trip_of, **changes):
    text, plot = run(trip_of, **changes)
    path = tmp_path / cmptrip.TRIALS
    path.write_text(text)
    return cmptrip.read_trials(str(path)), plot


def test_known_trips_and_figures(tmp_path):
    trials, plot = reading(tmp_path, KNOWN)
    found = cmptrip.trips(trials, plot)
    for key, level in KNOWN.items():
        assert found[key] == pytest.approx(level, abs=0.15e-3)
    figures = cmptrip.figures(found)
    assert figures["offset_mv"] == pytest.approx(7.3, abs=0.15)
    assert figures["trip_high_cm_low_mv"] == pytest.approx(33.1, abs=0.15)
    assert figures["trip_high_cm_high_mv"] == pytest.approx(-6.1, abs=0.15)
    assert figures["trip_low_cm_low_mv"] == pytest.approx(-35.2, abs=0.15)
    assert figures["trip_low_cm_high_mv"] == pytest.approx(3.8, abs=0.15)


def test_lower_comparator_on_the_upper_threshold_is_found(tmp_path):
    trips = {**KNOWN, ("lower", 0.57): 0.126, ("lower", 0.63): 0.124}
    trials, plot = reading(tmp_path, trips)
    figures = cmptrip.figures(cmptrip.trips(trials, plot))
    assert figures["trip_low_cm_low_mv"] == pytest.approx(251, abs=0.15)
    assert figures["trip_low_cm_high_mv"] == pytest.approx(249, abs=0.15)


def test_swapped_outputs_fail(tmp_path):
    trials, plot = reading(tmp_path, KNOWN, swap_outputs=True)
    with pytest.raises(MeasureError):
        cmptrip.trips(trials, plot)


def test_deck_and_waveform_disagreeing_fail(tmp_path):
    text, plot = run(KNOWN)
    lines = text.splitlines()
    lines[5] = lines[5][:-1] + ("0" if lines[5].endswith("1") else "1")
    path = tmp_path / cmptrip.TRIALS
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        cmptrip.trips(cmptrip.read_trials(str(path)), plot)


def test_undecided_output_or_missing_edge_fail(tmp_path):
    trials, plot = reading(tmp_path, KNOWN)
    plot["v(cmphb)"] = plot["v(xcb.cmph_l)"].copy()
    with pytest.raises(MeasureError):
        cmptrip.trips(trials, plot)
    trials, plot = reading(tmp_path, KNOWN)
    plot["v(xcb.cmph_l)"] = np.full_like(plot["time"], 0.6)
    with pytest.raises(MeasureError):
        cmptrip.trips(trials, plot)
    trials, plot = reading(tmp_path, KNOWN)
    plot["v(latch)"] = np.zeros_like(plot["time"])
    with pytest.raises(MeasureError):
        cmptrip.trips(trials, plot)
    trials, plot = reading(tmp_path, KNOWN)
    del plot["v(cip)"]
    with pytest.raises(MeasureError):
        cmptrip.trips(trials, plot)


def test_trip_is_midway_and_refuses_a_bad_bracket():
    assert cmptrip.trip([(0.10, False), (0.1302, True), (0.1300, False), (0.2, True)]) == pytest.approx(0.1301)
    with pytest.raises(MeasureError):
        cmptrip.trip([(0.10, False), (0.12, False)])
    with pytest.raises(MeasureError):
        cmptrip.trip([(0.10, True), (0.12, True)])
    with pytest.raises(MeasureError):
        cmptrip.trip([(0.10, False), (0.1303, True), (0.1304, False), (0.2, True)])
    with pytest.raises(MeasureError):
        cmptrip.trip([(0.10, False), (0.1300, False), (0.1312, True)])
    assert cmptrip.trip([(0.10, False), (0.1300, False), (0.1308, True)]) == pytest.approx(0.1304)


def test_missing_search_fails():
    found = {("upper", 0.6): 0.13, ("upper", 0.57): 0.15, ("upper", 0.63): 0.12, ("lower", 0.57): -0.15}
    with pytest.raises(MeasureError):
        cmptrip.figures(found)


@pytest.mark.parametrize("text", ["upper 0.6 1e-6 0.1\n", "middle 0.6 1e-6 0.1 1\n", "upper 0.6 x 0.1 1\n",
                                  "upper 0.6 1e-6 0.1 2\n", "* header only\n"])
def test_garbled_record_fails(tmp_path, text):
    path = tmp_path / "trials.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        cmptrip.read_trials(str(path))


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        cmptrip.read_trials(str(tmp_path / "none.txt"))
