"""Short tests of the model's parameter extraction (tools/modelparams.py) on waveforms and netlists with known
answers."""
import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import modelparams  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

EDGE = 2.1e-9


def step(tau, size, stop=200e-9, dt=10e-12):
    t = np.arange(0, stop, dt)
    v = np.where(t < EDGE, 0.0, size * (1 - np.exp(-(t - EDGE) / tau)))
    return t, v


@pytest.mark.parametrize("tau, size", [(3e-9, 0.02), (6e-9, -0.02)])
def test_settling_tau_of_an_exponential(tau, size):
    t, v = step(tau, size)
    assert modelparams.settling_tau(t, v, EDGE) == pytest.approx(tau, rel=0.01)


def test_settling_tau_refuses_a_flat_or_unsettled_output():
    t = np.arange(0, 200e-9, 10e-12)
    with pytest.raises(MeasureError):
        modelparams.settling_tau(t, np.zeros_like(t), EDGE)
    t, v = step(60e-9, 0.02)
    with pytest.raises(MeasureError):
        modelparams.settling_tau(t, v, EDGE)


@pytest.mark.parametrize("rate, size", [(100e6, 0.5), (200e6, -0.5)])
def test_slew_rate_of_a_ramp(rate, size):
    t = np.arange(0, 100e-9, 10e-12)
    ramp = np.clip((t - EDGE) * rate, 0, abs(size)) * np.sign(size)
    assert modelparams.slew_rate(t, ramp, EDGE) == pytest.approx(rate, rel=0.01)


def test_slew_rate_refuses_a_small_step():
    t = np.arange(0, 100e-9, 10e-12)
    with pytest.raises(MeasureError):
        modelparams.slew_rate(t, np.clip((t - EDGE) * 1e8, 0, 0.02), EDGE)


def test_tracking_delay_and_fit():
    t = np.arange(0, 720e-9, 0.1e-9)
    source = np.interp(t, [0, 20e-9, 340e-9, 400e-9, 720e-9], [-0.5, -0.5, 0.5, 0.5, -0.5])
    # a delay of 1 ns + 0.5 ns vd^2: the sampled input is the source read that much earlier
    delay = lambda v: 1e-9 + 0.5e-9 * v ** 2  # noqa: E731
    sampled = np.interp(t - delay(source), t, source)
    pairs = modelparams.tracking_delays(t, source, sampled)
    assert len(pairs) == 10
    for level, d in pairs:
        assert d == pytest.approx(delay(level), abs=5e-12)
    t0, t1, t2 = modelparams.fit_tracking(pairs)
    assert t0 == pytest.approx(1e-9, abs=5e-12) and t2 == pytest.approx(0.5e-9, abs=0.05e-9) and abs(t1) < 5e-12


def test_tracking_fit_refuses_a_lead_or_too_few_levels():
    with pytest.raises(MeasureError):
        modelparams.fit_tracking([(0.0, 1e-9), (0.2, 1e-9)])
    with pytest.raises(MeasureError):
        modelparams.fit_tracking([(-0.2, 1e-9), (0.0, -0.1e-9), (0.2, 1e-9)])


def comparator_run(trip, vddd=1.2, period=15.625e-9):
    """A rising ramp from trip - 20 mV to trip + 20 mV over 1 us, clocked every period; Q holds the decision
    from 1 ns after each clock edge."""
    t = np.arange(0, 1.0e-6, 0.05e-9)
    vin = trip - 0.02 + 0.04 * t / 1.0e-6
    phase = np.mod(t - 1e-9, period)
    latch = np.where(phase < 2.5e-9, vddd, 0.0)
    edges = np.arange(1e-9, 1.0e-6, period)
    q = np.zeros_like(t)
    for edge in edges:
        decided = np.interp(edge, t, vin) > trip
        q[t >= edge + 1e-9] = vddd if decided else 0.0
    return t, vin, latch, q


@pytest.mark.parametrize("trip", [0.125, -0.13])
def test_trip_level_of_a_known_comparator(trip):
    t, vin, latch, q = comparator_run(trip)
    assert modelparams.trip_level(t, vin, latch, q, (0.0, 1.0e-6), 1.2) == pytest.approx(trip, abs=0.5e-3)


def test_trip_level_refuses_a_comparator_that_never_trips():
    t, vin, latch, q = comparator_run(0.125)
    with pytest.raises(MeasureError):
        modelparams.trip_level(t, vin, latch, np.zeros_like(q), (0.0, 1.0e-6), 1.2)


CAPS = """* a set
.subckt gs_caps TP TN BSP BFP BSN BFN VSS
XSP1 TP BSP cap_cmim w=9.06u l=9.06u
XSP2 TP BSP cap_cmim w=9.06u l=9.06u
XFP1 TP BFP cap_cmim w=9.06u l=9.06u
XFP2 TP BFP cap_cmim w=9.06u
+ l=9.06u
XSN1 TN BSN cap_cmim w=9.06u l=9.06u
XSN2 TN BSN cap_cmim w=9.06u l=9.06u
XFN1 TN BFN cap_cmim w=9.06u l=9.06u
XPT TP VSS cparasitic c=4f
.ends gs_caps
"""


def test_capacitor_set_counts_units_per_branch():
    branches = modelparams.capacitor_set(CAPS)
    assert {name: len(units) for name, units in branches.items()} == {"cs_p": 2, "cf_p": 2, "cs_n": 2, "cf_n": 1}
    assert branches["cf_p"][1] == pytest.approx((9.06e-6, 9.06e-6))


@pytest.mark.parametrize("broken", [CAPS.replace("XFN1 TN BFN", "XFN1 TN BSP"), CAPS.replace("XFN1 TN BFN", "* XFN1"),
                                    CAPS.replace("gs_caps TP", "gs_caps_old TP"), CAPS.replace(".ends gs_caps", ""),
                                    CAPS.replace("XSP1 TP BSP cap_cmim w=9.06u", "XSP1 TP BSP cap_cmim w=9.06u m=2"),
                                    CAPS.replace("XSP1 TP BSP cap_cmim w=9.06u l=9.06u", "XSP1 TP BSP cap_cmim w=9.06u")])
def test_capacitor_set_refuses_a_broken_netlist(broken):
    with pytest.raises(MeasureError):
        modelparams.capacitor_set(broken)


def test_reference_resistance_and_decoupling():
    bench = "RRP refp_s refp 50\nRRN refn_s refn 50\n"
    assert modelparams.reference_resistance(bench) == 50
    with pytest.raises(MeasureError):
        modelparams.reference_resistance("RRP refp_s refp 50\n")
    with pytest.raises(MeasureError):
        modelparams.reference_resistance("RRP refp_s refp 50\nRRN refn_s refn 100\n")
    top = (".subckt guistep VDDA VSS REFP REFN\nXDRP REFP VSS cap_cmim w=50u l=50u\n"
           "XDRN REFN VSS cap_cmim w=50u l=40u\nXDRD REFP REFN cap_cmim w=50u l=50u\n.ends guistep\n")
    found = modelparams.decoupling(top)
    assert found["n"] == [pytest.approx((50e-6, 40e-6))] and len(found["d"]) == 1
    with pytest.raises(MeasureError):
        modelparams.decoupling(top.replace("XDRD REFP REFN", "XDRD REFP VSS"))


def test_echoed_values_and_missing_ones(tmp_path):
    log = tmp_path / "deck.log"
    log.write_text("vos_at_-0.5 = 6.2E-05\na0_at_0 = 8320.5\nvn_total = \nnoise = nan\n")
    values = modelparams.read_echoes(str(log))
    assert values["vos_at_-0.5"] == pytest.approx(6.2e-5) and values["a0_at_0"] == pytest.approx(8320.5)
    for name in ("vn_total", "noise", "cp_at_0"):
        with pytest.raises(MeasureError):
            modelparams.need(values, name)
    with pytest.raises(MeasureError):
        modelparams.read_echoes(str(tmp_path / "none.log"))


def test_parameter_file_refuses_a_missing_or_wrong_value(tmp_path):
    good = {name: 1.0 for name in modelparams.NAMES}
    good.update(cmp_lo_v=-0.125, cmp_hi_v=0.125, cmp_zero_v=-2e-3, vos_v=-1e-4)
    modelparams.write(good, str(tmp_path / "p.txt"))
    lines = (tmp_path / "p.txt").read_text().splitlines()
    assert [line.split()[0] for line in lines] == list(modelparams.NAMES)
    for broken in ({k: v for k, v in good.items() if k != "a0"}, dict(good, tau_s=math.nan), dict(good, cs_a=-1e-12),
                   dict(good, cmp_lo_v=0.2), dict(good, cmp_zero_v=0.13), dict(good, cmp_zero_v=-0.13)):
        with pytest.raises(MeasureError):
            modelparams.write(broken, str(tmp_path / "q.txt"))


def frame_run(trip, start_level, slope, stop=1.5e-6, vddd=1.2):
    """A rising ramp clocked with a frame's boundary pattern (cycles 0 4 8 12 16 19 22 24 26 27 of
    15.625 ns, every 500 ns); Q holds each decision from 1 ns after its edge."""
    t = np.arange(0, stop, 0.05e-9)
    vin = start_level + slope * t
    edges = np.array([f * 500e-9 + c * 15.625e-9 + 10e-9 for f in range(int(stop / 500e-9) + 1)
                      for c in (0, 4, 8, 12, 16, 19, 22, 24, 26, 27)])
    edges = edges[edges < stop - 20e-9]
    latch = np.zeros_like(t)
    q = np.zeros_like(t)
    for edge in edges:
        latch[(t >= edge) & (t < edge + 1.9e-9)] = vddd
        q[t >= edge + 1e-9] = vddd if np.interp(edge, t, vin) > trip else 0.0
    return t, vin, latch, q


@pytest.mark.parametrize("trip", [-0.0021, 0.0123])
def test_trip_level_on_the_frame_pattern(trip):
    # 60 mV in 1.5 us: the widest gap between boundaries (78 ns) moves the input 3.1 mV
    t, vin, latch, q = frame_run(trip, -0.03, 0.06 / 1.5e-6)
    assert modelparams.trip_level(t, vin, latch, q, (0.0, 1.5e-6), 1.2) == pytest.approx(trip, abs=1.6e-3)


def test_ramp_windows_hold_each_nominal_trip():
    """Each window of the comparator deck's input ramp rises through its comparator's nominal trip."""
    text = open(os.path.join(modelparams.ROOT, "benches", "model_cmp.sp")).read()
    line = next(x for x in text.splitlines() if x.lower().startswith("vvd "))
    values = [modelparams.spice_number(x) for x in line[line.index("(") + 1:line.rindex(")")].split()]
    times, levels = values[0::2], values[1::2]
    for window, nominal in ((modelparams.LOWER_WINDOW, -0.125), (modelparams.ZERO_WINDOW, 0.0),
                            (modelparams.UPPER_WINDOW, 0.125)):
        first, last = np.interp([window[0] + 1e-9, window[1] - 1e-9], times, levels)
        assert first + 0.015 < nominal < last - 0.015
