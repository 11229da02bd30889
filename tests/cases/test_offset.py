"""Short tests of the conv_offset measurement (tools/offset.py): known answers on a model of the physical
residue, both signs, a factor of 2, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import offset  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

VREF = 0.5
LSB = 1.0 / 1024
VDDD = 1.2


def convert(vin, shift=0.0):
    """The MDAC on raw decisions as the circuit runs it: step 1 straight, set B takes it crossed and step 2's
    DAC select is negated, later steps straight. Every step adds shift to its physical output."""
    phys, raw = vin, []
    for k in range(1, 10):
        high, low = phys > VREF / 4, phys > -VREF / 4
        raw.append((high, low))
        r = offset.raw_decision(high, low)
        phys = (-2 * phys + r * VREF if k == 2 else 2 * phys - r * VREF) + shift
    raw.append((phys > 0, phys > -VREF / 4))
    return raw, phys


@pytest.mark.parametrize("vin", [0.1e-3, -0.1e-3, 0.3, -0.4, 0.126, -0.124])
def test_exact_residue_gives_no_offset(vin):
    raw, residue = convert(vin)
    assert offset.offset_lsb(raw, residue, vin) == pytest.approx(0, abs=1e-9)


def test_known_answers_both_signs_and_scale():
    quiet = [(False, True)] * 10
    # no decision, residue -51.2 mV after step 9 stands for +51.2 mV / 512 = 0.1 mV
    assert offset.input_estimate(quiet, -51.2e-3) == pytest.approx(0.1e-3, abs=1e-12)
    assert offset.offset_lsb(quiet, -102.4e-3, 0.1e-3) == pytest.approx(0.1e-3 / LSB, abs=1e-9)
    assert offset.offset_lsb(quiet, 0.0, 0.1e-3) == pytest.approx(-0.1e-3 / LSB, abs=1e-9)


def test_step_offset_is_divided_by_512():
    # with the reversal a per-step output shift a is seen at the input as a / 512, both signs
    for shift in (10e-3, -10e-3):
        raw, residue = convert(0.1e-3, shift)
        assert offset.offset_lsb(raw, residue, 0.1e-3) == pytest.approx(shift / 512 / LSB, rel=1e-6)


def test_decision_signs():
    d = offset.decisions([(True, True)] * 10)
    assert d == [1, 1] + [-1] * 8
    d = offset.decisions([(False, False)] * 9 + [(False, False)])
    assert d == [-1, -1] + [1] * 8
    one = [(False, True)] * 10
    one[0] = (True, True)
    assert offset.input_estimate(one, 0.0) == pytest.approx(VREF / 2)
    one = [(False, True)] * 10
    one[2] = (True, True)
    assert offset.input_estimate(one, 0.0) == pytest.approx(-VREF / 8)


def test_known_codes():
    raw, _ = convert(0.3)
    assert offset.code_of(offset.decisions(raw)) == 819
    raw, _ = convert(-0.1e-3)
    assert offset.code_of(offset.decisions(raw)) == 511


@pytest.mark.parametrize("residue", [0.9, -0.9, float("nan")])
def test_bad_residue_fails(residue):
    with pytest.raises(MeasureError):
        offset.input_estimate([(False, True)] * 10, residue)


def test_wrong_decision_count_fails():
    with pytest.raises(MeasureError):
        offset.decisions([(False, True)] * 9)


def plot_of(raw, residue, code, drop=None, mid=None):
    """A waveform of one conversion from reset, as the bench saves it."""
    t = np.arange(0, 1.3e-6, 0.05e-9)
    start = 0.75e-6
    clks = np.where((t >= start) & (t < start + 250e-9), VDDD, 0.0)
    rst = np.where(t >= 0.45e-6, VDDD, 0.0)
    latch = np.zeros_like(t)
    high, low = np.zeros_like(t), np.zeros_like(t)
    for i, cycle in enumerate(offset.BOUNDARIES):
        if i == drop:
            continue
        edge = start + cycle * offset.STEP + 0.3e-9
        latch[(t >= edge) & (t < edge + 1.5e-9)] = VDDD
        if i < 10:
            after = t >= edge + 1e-9
            high[after] = VDDD * raw[i][0]
            low[after] = VDDD * raw[i][1]
    if mid is not None:
        high[t >= start + offset.BOUNDARIES[mid] * offset.STEP + 1.3e-9] = VDDD / 2
    done = np.where((t >= start + 27.5 * offset.STEP) & (t < start + 28.5 * offset.STEP), VDDD, 0.0)
    plot = {"time": t, "v(clks)": clks, "v(rst_n)": rst, "v(cmph)": high, "v(cmpl)": low, "v(done)": done,
            offset.LATCH: latch, offset.OUTP: np.full_like(t, 0.6 + residue / 2),
            offset.OUTN: np.full_like(t, 0.6 - residue / 2)}
    for bit in range(10):
        plot[f"v(dout{bit})"] = np.full_like(t, VDDD * ((code >> bit) & 1))
    return plot


def test_read_conversion_known_answer():
    raw, residue = convert(0.3, 2e-3)
    got_raw, got_residue, code = offset.read_conversion(plot_of(raw, residue, 819), VDDD)
    assert got_raw == raw
    assert got_residue == pytest.approx(residue, abs=1e-9)
    assert code == 819


def test_read_conversion_missing_clock_fails():
    raw, residue = convert(0.1e-3)
    with pytest.raises(MeasureError):
        offset.read_conversion(plot_of(raw, residue, 512, drop=5), VDDD)


def test_read_conversion_mid_rail_level_fails():
    raw, residue = convert(0.1e-3)
    with pytest.raises(MeasureError):
        offset.read_conversion(plot_of(raw, residue, 512, mid=4), VDDD)


def test_read_conversion_missing_vector_fails():
    raw, residue = convert(0.1e-3)
    plot = plot_of(raw, residue, 512)
    del plot[offset.LATCH]
    with pytest.raises(MeasureError):
        offset.read_conversion(plot, VDDD)


def test_main_without_signoff_inputs_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(MeasureError):
        offset.main()
