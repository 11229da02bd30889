"""Short tests of the conv_dc command's own parts (tools/conv_dc.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import conv_dc  # noqa: E402
from gsmeas import MeasureError  # noqa: E402


def test_agreement_known_answers_both_orders():
    assert conv_dc.agreement([819, 511, 50], [819, 511, 50]) == 0
    assert conv_dc.agreement([819, 512, 50], [819, 511, 52]) == 2
    assert conv_dc.agreement([819, 511, 52], [819, 512, 50]) == 2
    assert conv_dc.agreement([1, 0], [0, 1]) == 1


@pytest.mark.parametrize("model, transistors", [([], []), ([1, 2], [1]), ([1, None], [1, 2]), ([1, 1024], [1, 2]),
                                                ([1, -1], [1, 2]), (["1", 2], [1, 2]), ([1.5, 2], [1, 2])])
def test_agreement_refuses_missing_or_garbled_codes(model, transistors):
    with pytest.raises(MeasureError):
        conv_dc.agreement(model, transistors)


def pwl_points(text):
    values = [float(x) for x in text[len("pwl("):-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_levels_change_20_ns_after_each_sampling_edge():
    t, v = pwl_points(conv_dc.levels_pwl((-0.45, 0.3, 0.128), first=0.75e-6))
    assert v[0] == -0.45 and v[-1] == 0.128
    # each conversion sees its own level at its sampling edge, 0.75 us + n 0.5 us
    for n, level in enumerate((-0.45, 0.3, 0.128)):
        assert np.interp(0.75e-6 + n * 0.5e-6, t, v) == pytest.approx(level)
    # and the change comes 20 ns after the edge before it, not before that edge
    assert np.interp(0.75e-6 + 19e-9, t, v) == pytest.approx(-0.45)
    assert np.interp(0.75e-6 + 22e-9, t, v) == pytest.approx(0.3)


def test_levels_pwl_refuses_no_level():
    with pytest.raises(MeasureError):
        conv_dc.levels_pwl(())


def test_the_nine_levels_split_into_runs_of_four_and_five():
    assert conv_dc.HALVES[0] + conv_dc.HALVES[1] == conv_dc.LEVELS
    assert len(conv_dc.LEVELS) == 9 and [len(half) for half in conv_dc.HALVES] == [4, 5]
    assert -0.0001 in conv_dc.LEVELS and 0.3 in conv_dc.LEVELS


def ideal_residues(vin, vref=0.5):
    """V(1) to V(10) of the ideal recurrence; the comparators see +V(k) up to k = 2 and -V(k) after, and
    each decision's margin to the nearer threshold."""
    v, margins = [vin], []
    for k in range(1, 10):
        seen = v[-1] if k <= 2 else -v[-1]
        raw = 1 if seen > vref / 4 else -1 if seen < -vref / 4 else 0
        margins.append(abs(abs(seen) - vref / 4))
        v.append(2 * v[-1] - (raw if k <= 2 else -raw) * vref)
    return v, margins


def test_one_level_makes_the_largest_last_steps():
    moves = {vd: (abs(v[8] - v[7]), abs(v[9] - v[8]), min(m))
             for vd in conv_dc.LEVELS for v, m in [ideal_residues(vd)]}
    last = max(moves, key=lambda vd: moves[vd][1])
    assert last == 0.1666015625
    step8, step9, margin = moves[last]
    assert step8 == pytest.approx(0.325, abs=1e-6) and step9 == pytest.approx(0.35, abs=1e-6)
    assert margin == pytest.approx(0.025, abs=1e-6)
    # every other level stays below 0.30 V in step 9
    assert max(m[1] for vd, m in moves.items() if vd != last) <= 0.30 + 1e-9


def test_ideal_residues_known_path():
    v, _ = ideal_residues(0.3)
    assert v[:4] == pytest.approx([0.3, 0.1, 0.2, -0.1])      # D1 = +1, D2 = 0, D3 = +1 (below on -V(3))


def test_silence_sets_only_the_noise_to_zero(tmp_path):
    full, quiet = tmp_path / "p.txt", tmp_path / "q.txt"
    full.write_text("a0 7766\ntemp_k 300.15\nvn_amp_v 3.7e-4\ntau_s 4.6e-9\ntrack_t0_s 5e-9\ntrack_t1_s 1e-12\n"
                    "track_t2_s -3e-9\n")
    conv_dc.silence(str(full), str(quiet))
    assert quiet.read_text().split("\n")[:7] == ["a0 7766", "temp_k 0", "vn_amp_v 0", "tau_s 4.6e-9", "track_t0_s 0",
                                                  "track_t1_s 0", "track_t2_s 0"]
    full.write_text("a0 7766\ntemp_k 300.15\n")
    with pytest.raises(MeasureError):
        conv_dc.silence(str(full), str(quiet))
    with pytest.raises(MeasureError):
        conv_dc.silence(str(tmp_path / "none.txt"), str(quiet))


@pytest.mark.parametrize("wrong", [(0.025, 0.010), (0.010, 0.025)])
def test_judge_decisions_worst_over_both_runs(monkeypatch, capsys, wrong):
    from test_gsmeas import AGREE, decision_plot
    plots = []
    for amount in wrong:
        signals = list(AGREE)
        signals[3] = 0.125 - amount
        upper = [x > 0.125 for x in signals[:9]]
        upper[3] = True
        plots.append(decision_plot(signals, upper=upper, residues=[0.1] * 8 + [amount * 10])[0])
    monkeypatch.setattr(conv_dc, "HALVES", ((0.1,), (0.2,)))
    monkeypatch.setattr(conv_dc, "LEVELS", (0.1, 0.2))
    conv_dc.judge_decisions(plots, 1.2)
    out = capsys.readouterr().out
    assert "cmp_disagree_mv = 25.00" in out
    worst_level = 0.1 if wrong[0] > wrong[1] else 0.2
    assert f"* worst decision of all: level {worst_level:+.4f} V, D4 at c12, upper comparator" in out
    assert "resid_peak = 0.5000" in out and f"level {worst_level:+.4f} V, end of step 9" in out


def test_judge_decisions_refuses_a_missing_conversion(monkeypatch):
    from test_gsmeas import AGREE, decision_plot
    monkeypatch.setattr(conv_dc, "HALVES", ((0.1, 0.2), (0.3,)))
    with pytest.raises(MeasureError):
        conv_dc.judge_decisions([decision_plot(AGREE)[0], decision_plot(AGREE)[0]], 1.2)
