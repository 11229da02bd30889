"""Short tests of the ramp histogram (tools/histogram.py)."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import histogram  # noqa: E402
from gsmeas import MeasureError  # noqa: E402


def quantize(levels, edges):
    """Codes of levels against the 1023 upper code edges given in volts."""
    return np.searchsorted(edges, levels, side="right")


IDEAL_EDGES = (np.arange(1, 1024) - 512) * (1.0 / 1024)


def test_ideal_ramp_is_flat():
    codes = quantize(histogram.ramp_levels(16 * 1024), IDEAL_EDGES)
    dnl, inl = histogram.dnl_inl(codes)
    assert len(dnl) == 1022
    assert np.max(np.abs(dnl)) < 0.07
    assert np.max(np.abs(inl)) < 0.07


def test_ramp_matches_the_ideal_codes_of_the_bench():
    levels = histogram.ramp_levels(4096)
    codes = quantize(levels, IDEAL_EDGES)
    ideal = np.clip(np.floor(512 * (1 + np.array(levels) / 0.5)), 0, 1023)
    assert np.array_equal(codes, ideal)


@pytest.mark.parametrize("wide, narrow", [(500, 501), (501, 500)])
def test_one_wide_code_and_one_missing_in_both_orders(wide, narrow):
    # code `wide` takes the whole LSB of `narrow`: DNL +1 and -1, INL steps by one LSB between them
    edges = IDEAL_EDGES.copy()
    if wide < narrow:
        edges[wide] = edges[narrow]         # upper edge of `wide` moves up one LSB
    else:
        edges[narrow] = edges[narrow - 1]   # upper edge of `narrow` falls onto its lower edge
    codes = quantize(histogram.ramp_levels(64 * 1024), edges)
    dnl, inl = histogram.dnl_inl(codes)
    assert dnl[wide - 1] == pytest.approx(1.0, abs=0.05)
    assert dnl[narrow - 1] == pytest.approx(-1.0, abs=1e-9)
    value, code = histogram.worst(dnl)
    assert code in (wide, narrow) and abs(value) == pytest.approx(1.0, abs=0.05)
    assert inl[min(wide, narrow) - 1] == pytest.approx(1.0 if wide < narrow else -1.0, abs=0.05)
    assert abs(inl[max(wide, narrow) - 1]) < 0.05


def test_gain_error_bows_nothing_but_scales_every_code():
    # a converter 1% short of full scale: every inner code 1% wider, and the ramp's overdrive grows
    edges = IDEAL_EDGES * 1.01
    dnl, inl = histogram.dnl_inl(quantize(histogram.ramp_levels(32 * 1024, over_lsb=12), edges))
    assert np.max(np.abs(dnl)) < 0.1
    assert np.max(np.abs(inl)) < 0.1


def test_worst_keeps_the_sign_in_both_orders():
    assert histogram.worst([0.2, -0.5, 0.4]) == (-0.5, 2)
    assert histogram.worst([0.5, -0.2, -0.4]) == (0.5, 1)


def test_bad_records_fail():
    codes = quantize(histogram.ramp_levels(16 * 1024), IDEAL_EDGES)
    with pytest.raises(MeasureError):
        histogram.dnl_inl([])
    with pytest.raises(MeasureError):
        histogram.dnl_inl(list(codes[:-1]) + [1024])
    with pytest.raises(MeasureError):
        histogram.dnl_inl(list(codes[:-1]) + ["x"])
    with pytest.raises(MeasureError):
        histogram.dnl_inl(list(codes[:-1]) + [3.5])
    with pytest.raises(MeasureError):
        histogram.dnl_inl(codes[codes < 1023])          # the top end never reached
    with pytest.raises(MeasureError):
        histogram.dnl_inl(quantize(histogram.ramp_levels(2048), IDEAL_EDGES))   # 2 hits a code
    with pytest.raises(MeasureError):
        histogram.ramp_levels(1000)
