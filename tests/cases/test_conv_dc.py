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


def test_the_eight_levels_split_into_two_runs_of_four():
    assert conv_dc.HALVES[0] + conv_dc.HALVES[1] == conv_dc.LEVELS
    assert len(conv_dc.LEVELS) == 8 and all(len(half) == 4 for half in conv_dc.HALVES)
    assert -0.0001 in conv_dc.LEVELS and 0.3 in conv_dc.LEVELS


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
