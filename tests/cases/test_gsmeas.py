"""Short tests of Guistep's own measurements (tools/gsmeas.py): known answers, both orders where a worst
is taken, and malformed inputs that must fail."""
import math
import os
import struct
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402


def write_raw(path, names, rows, binary=True):
    head = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    head += [f"\t{i}\t{n}\t{'time' if i == 0 else 'voltage'}" for i, n in enumerate(names)]
    if binary:
        body = b"".join(struct.pack(f"<{len(names)}d", *r) for r in rows)
        path.write_bytes(("\n".join(head) + "\nBinary:\n").encode() + body)
    else:
        lines = []
        for k, r in enumerate(rows):
            lines.append(f"{k}\t{r[0]:.12e}")
            lines += [f"\t{x:.12e}" for x in r[1:]]
        path.write_text("\n".join(head) + "\nValues:\n" + "\n".join(lines) + "\n")


def test_ideal_code_known_answers():
    assert gsmeas.ideal_code(0.3) == 819
    assert gsmeas.ideal_code(-0.1e-3) == 511
    assert gsmeas.ideal_code(0.0) == 512
    assert gsmeas.ideal_code(0.6) == 1023 and gsmeas.ideal_code(-0.6) == 0


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_both_formats(tmp_path, binary):
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(x)"], [(0, 1.0), (1e-9, 2.0), (2e-9, 3.5)], binary)
    plot = gsmeas.read_raw(p)[0]
    assert list(plot["v(x)"]) == [1.0, 2.0, 3.5]


def test_read_raw_garbled_and_missing(tmp_path):
    p = tmp_path / "a.raw"
    write_raw(p, ["time", "v(x)"], [(0, 1.0), (1e-9, 2.0)])
    p.write_bytes(p.read_bytes()[:-5])
    with pytest.raises(MeasureError):
        gsmeas.read_raw(p)
    with pytest.raises(MeasureError):
        gsmeas.read_raw(tmp_path / "none.raw")
    q = tmp_path / "b.raw"
    q.write_text("this is not a rawfile\n")
    with pytest.raises(MeasureError):
        gsmeas.read_raw(q)


def test_crossings_edges():
    t = np.array([0, 1, 2, 3, 4.0])
    v = np.array([0, 1, 0, 1, 0.0])
    assert np.allclose(gsmeas.crossings(t, v, 0.5, "rise"), [0.5, 2.5])
    assert np.allclose(gsmeas.crossings(t, v, 0.5, "fall"), [1.5, 3.5])


def conversion_plot(codes, vddd=1.2, bad_bit=None):
    """DONE pulses at 100, 200, ... ns, 15.6 ns wide, DOUT holding each code from 5 ns before."""
    t = np.arange(0, 100e-9 * (len(codes) + 1) + 50e-9, 0.1e-9)
    plot = {"time": t, "v(done)": np.zeros_like(t)}
    for b in range(10):
        plot[f"v(dout{b})"] = np.zeros_like(t)
    for k, code in enumerate(codes):
        r = 100e-9 * (k + 1)
        plot["v(done)"][(t >= r) & (t < r + 15.6e-9)] = vddd
        hold = (t >= r - 5e-9)
        for b in range(10):
            plot[f"v(dout{b})"][hold] = vddd * ((code >> b) & 1)
    if bad_bit is not None:
        plot[f"v(dout{bad_bit})"][:] = vddd / 2
    return plot


def test_read_codes_and_dc_errors():
    plot = conversion_plot([819, 511, 3])
    codes = gsmeas.read_codes(plot, 1.2)
    assert [c for _, c in codes] == [819, 511, 3]
    assert gsmeas.dc_errors(codes, [0.3, -0.1e-3, -0.49]) == [0, 0, 3 - gsmeas.ideal_code(-0.49)]
    with pytest.raises(MeasureError):
        gsmeas.dc_errors(codes, [0.3, 0.0])


def test_read_codes_rejects_bad_levels_and_no_done():
    with pytest.raises(MeasureError):
        gsmeas.read_codes(conversion_plot([100], bad_bit=3), 1.2)
    plot = conversion_plot([100])
    plot["v(done)"][:] = 0
    with pytest.raises(MeasureError):
        gsmeas.read_codes(plot, 1.2)


def test_max_abs_both_orders():
    assert gsmeas.max_abs([-3, 1]) == 3
    assert gsmeas.max_abs([1, -3]) == 3
    assert gsmeas.max_abs([2, -1]) == 2
    with pytest.raises(MeasureError):
        gsmeas.max_abs([])


@pytest.mark.parametrize("true_delay", [1.0e-9, 2.5e-9, -1.0e-9])
def test_fit_delay_recovers_known_delay(true_delay):
    amp, freq, phase = 0.49, 953.125e3, 0.3
    times = 1e-6 + 0.5e-6 * np.arange(8) + 0.4e-9
    codes = [gsmeas.ideal_code(v) for v in gsmeas.sine(amp, freq, phase, times - true_delay)]
    delay, worst = gsmeas.fit_delay(times, codes, amp, freq, phase)
    assert abs(delay - true_delay) < 0.25e-9      # catches a factor of 2 and a swapped sign
    assert worst <= 1


def test_fit_delay_reports_a_code_error():
    amp, freq, phase = 0.49, 953.125e3, 0.3
    times = 1e-6 + 0.5e-6 * np.arange(8)
    codes = [gsmeas.ideal_code(v) for v in gsmeas.sine(amp, freq, phase, times - 1e-9)]
    codes[5] += 4
    _, worst = gsmeas.fit_delay(times, codes, amp, freq, phase)
    assert worst >= 3
    with pytest.raises(MeasureError):
        gsmeas.fit_delay(times[:2], codes[:2], amp, freq, phase)


def test_settle_error_known_answer_and_order():
    t = np.linspace(0, 300e-9, 3001)
    final = 0.49
    fast = (t, final * (1 - np.exp(-t / 10e-9)) + 0.0)
    slow = (t, np.full_like(t, final))
    err = gsmeas.settle_error(fast, slow, 0.0, 55e-9, settled_at=240e-9)
    assert err == pytest.approx(final * math.exp(-5.5) * 1e3, rel=1e-3)
    # the swapped pair gives the same magnitude; a read time before the normal one is refused
    assert gsmeas.settle_error(slow, fast, 0.0, 55e-9, settled_at=240e-9) == pytest.approx(
        abs(final - final * (1 - math.exp(-24))) * 1e3, abs=1e-6)
    with pytest.raises(MeasureError):
        gsmeas.settle_error(fast, slow, 0.0, 55e-9, settled_at=50e-9)


def test_average_power_known_answer():
    t = np.linspace(0, 1e-6, 1001)
    v = np.full_like(t, 1.2)
    i = np.where(t < 0.5e-6, 1e-3, 3e-3)
    assert gsmeas.average_power(t, v, i, 0, 1e-6) == pytest.approx(2.4, rel=1e-2)
    assert gsmeas.average_power(t, v, i, 0, 0.5e-6) == pytest.approx(1.2, rel=1e-2)
    with pytest.raises(MeasureError):
        gsmeas.average_power(t, v, i, 0.5e-6, 0.2e-6)


def test_first_edge_after_reset_skips_edges_in_reset():
    t = np.linspace(0, 2e-6, 20001)
    clks = np.where(((t - 0.25e-6) % 0.5e-6) < 0.25e-6, 1.2, 0.0)
    clks[t < 0.25e-6] = 0.0
    rst = np.where(t > 1.05e-6, 1.2, 0.0)
    plot = {"time": t, "v(clks)": clks, "v(rst_n)": rst}
    assert gsmeas.first_edge_after_reset(plot, 1.2) == pytest.approx(1.25e-6, abs=2e-10)
    plot["v(rst_n)"] = np.zeros_like(t)
    with pytest.raises(MeasureError):
        gsmeas.first_edge_after_reset(plot, 1.2)



def frame_clocks(c0, lead, stretch=None):
    """CLKF rising edges around one frame at 64 MHz, CLKF leading c0 by `lead`, cycle k stretched by stretch[k]."""
    stretch = stretch or {}
    rises, offset = [c0 - lead - 15.625e-9], 0.0
    for k in range(33):
        rises.append(c0 - lead + k * 15.625e-9 + offset)
        offset += stretch.get(k, 0.0)
    return sorted(rises)


@pytest.mark.parametrize("lead", [1e-9, -1e-9])
def test_step_end_times_both_skews(lead):
    c0 = 1e-6
    ends = gsmeas.step_end_times(c0, frame_clocks(c0, lead), before=0.5e-9)
    cycles = np.array([4, 8, 12, 16, 19, 22, 24, 26, 27])
    assert np.allclose(ends, c0 - lead + cycles * 15.625e-9 - 0.5e-9, atol=1e-15)
    # a stretched cycle c3 moves every later step end by the stretch, and none before it
    late = gsmeas.step_end_times(c0, frame_clocks(c0, lead, {3: 190e-9}))
    assert late[0] - ends[0] == pytest.approx(190e-9) and late[-1] - ends[-1] == pytest.approx(190e-9)
    with pytest.raises(MeasureError):
        gsmeas.step_end_times(c0, frame_clocks(c0, lead)[:20])


def test_output_levels_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    c0 = 0.4e-6
    ends = [0.45e-6, 0.5e-6, 0.7e-6]
    cm = np.where(t < 0.6e-6, 0.61, 0.57)
    diff = np.where(t < c0, 0.004, 0.3 * np.sin(2 * np.pi * 5e6 * (t - c0)))
    outp, outn = cm + diff / 2, cm - diff / 2
    got = gsmeas.output_levels(t, outp, outn, c0, ends)
    assert got["cm"] == pytest.approx([0.01, 0.01, -0.03], abs=1e-9)
    assert got["peak_low"] == pytest.approx(0.57 - 0.15, abs=1e-3)
    assert got["peak_high"] == pytest.approx(0.61 + 0.15, abs=1e-3)
    # at the step ends sin(2 pi 5 MHz (t - c0)) is sin(pi/2) = 1, sin(pi) = 0 and sin(3 pi) = 0, so the
    # sides span 0.61 -+ 0.15 V at the first end and the later ends sit on the common mode
    assert got["high"] == pytest.approx(0.76, abs=1e-4) and got["low"] == pytest.approx(0.46, abs=1e-4)
    assert got["reset"] == pytest.approx(0.004, abs=1e-9)
    # the outputs swapped: the same levels, the reset differential with its sign turned
    swapped = gsmeas.output_levels(t, outn, outp, c0, ends)
    assert swapped["reset"] == pytest.approx(-0.004, abs=1e-9)
    assert swapped["low"] == pytest.approx(0.46, abs=1e-4) and swapped["high"] == pytest.approx(0.76, abs=1e-4)
    with pytest.raises(MeasureError):
        gsmeas.output_levels(t, outp, outn, c0, [0.7e-6, 0.5e-6])
    with pytest.raises(MeasureError):
        gsmeas.output_levels(t, outp, outn, c0, [1.2e-6])


def test_conversion_starts_in_order_after_reset():
    t = np.linspace(0, 2e-6, 20001)
    clks = np.where(((t - 0.25e-6) % 0.5e-6) < 0.25e-6, 1.2, 0.0)
    clks[t < 0.25e-6] = 0.0
    rst = np.where(t > 0.45e-6, 1.2, 0.0)
    starts = gsmeas.conversion_starts({"time": t, "v(clks)": clks, "v(rst_n)": rst}, 1.2)
    assert starts == pytest.approx([0.75e-6, 1.25e-6, 1.75e-6], abs=2e-10)


# comparator decisions and step residues

PERIOD = 15.625e-9
BOUNDS = (0, 4, 8, 12, 16, 19, 22, 24, 26, 27, 28)
AGREE = [0.3, -0.2, 0.0, 0.1, -0.15, 0.2, -0.05, 0.13, -0.3, 0.05]


def decision_plot(signals, upper=None, lower=None, final=None, span=0.125, after_span=None, residues=None,
                  c0=100e-9, lead=1e-9, dt=0.02e-9, vddd=1.2):
    """One conversion sampled at c0 (CLKF leading by `lead`), with a 1.9 ns latch pulse 0.3 ns after each
    boundary. CIP - CIN holds signals[k] from 2 ns before latch k to 0.5 ns after it, then its negative, and
    th3 - th5 holds span there, then after_span. The comparators switch 1 ns after each latch edge (by
    default to the decisions that agree), FSEL is high from just after the c27 latch to the c28 boundary,
    and the residue holds residues[k] through step k + 1."""
    upper = [x > span for x in signals[:9]] if upper is None else upper
    lower = [x > -span for x in signals[:9]] if lower is None else lower
    final = signals[9] > 0 if final is None else final
    after_span = span if after_span is None else after_span
    t = np.arange(0, c0 + 29.5 * PERIOD, dt)
    edges = [c0] + [c0 - lead + k * PERIOD for k in BOUNDS[1:]]
    latches = [e + 0.3e-9 for e in edges]
    plot = {"time": t, "v(rst_n)": np.where(t > 10e-9, vddd, 0.0), "v(clks)": np.where(t > c0, vddd, 0.0)}
    plot["v(clkf)"] = np.where(((t - c0 + lead) % PERIOD) < PERIOD / 2, vddd, 0.0)
    plot["v(xdut.xcore.latch)"] = np.zeros_like(t)
    signal, th = np.zeros_like(t), np.full_like(t, span)
    cmph, cmpl, fsel = np.zeros_like(t), np.zeros_like(t), np.zeros_like(t)
    for k, when in enumerate(latches):
        plot["v(xdut.xcore.latch)"][(t >= when) & (t < when + 1.9e-9)] = vddd
        if k >= len(signals):
            continue
        hold = (t >= when - 2e-9) & (t < when + 0.5e-9)
        signal[hold] = signals[k]
        later = (t >= when + 0.5e-9) & (t < latches[k + 1] - 2e-9)
        signal[later] = -signals[k]
        th[later] = after_span
        out = t >= when + 1e-9
        cmph[out] = vddd * (final if k == 9 else upper[k])
        cmpl[out] = vddd * (k < 9 and lower[k])
    fsel[(t >= latches[9] + 0.6e-9) & (t < edges[10] + 0.6e-9)] = vddd
    plot["v(xdut.xcore.cip)"], plot["v(xdut.xcore.cin)"] = 0.6 + signal / 2, 0.6 - signal / 2
    plot["v(xdut.xcore.xcmp.th3)"], plot["v(xdut.xcore.xcmp.th5)"] = 0.6 + th / 2, 0.6 - th / 2
    plot["v(cmph)"], plot["v(cmpl)"], plot["v(xdut.xcore.fsel)"] = cmph, cmpl, fsel
    diff = np.zeros_like(t)
    for k, value in enumerate(residues or []):
        diff[(t >= edges[k]) & (t < edges[k + 1])] = value
    plot["v(xdut.xcore.outp)"], plot["v(xdut.xcore.outn)"] = 0.6 + diff / 2, 0.6 - diff / 2
    return plot, c0


def test_disagreement_known_answers():
    assert gsmeas.disagreement(0.10, 0.125, True) == pytest.approx(0.025)
    assert gsmeas.disagreement(0.10, 0.125, False) == 0.0
    assert gsmeas.disagreement(-0.10, -0.125, False) == pytest.approx(0.025)
    assert gsmeas.disagreement(-0.10, -0.125, True) == 0.0
    assert gsmeas.disagreement(0.05, 0.0, False) == pytest.approx(0.05)
    for bad in ((float("nan"), 0.1, True), (0.1, float("inf"), False), (0.1, 0.1, 1)):
        with pytest.raises(MeasureError):
            gsmeas.disagreement(*bad)


def test_decisions_that_agree_give_zero():
    plot, c0 = decision_plot(AGREE)
    decisions = gsmeas.conversion_decisions(plot, c0, 1.2)
    assert [(d["decision"], d["comparator"]) for d in decisions[:3]] == [(1, "upper"), (1, "lower"), (2, "upper")]
    assert len(decisions) == 19 and decisions[-1]["comparator"] == "final" and decisions[-1]["cycle"] == 27
    # inputs and thresholds from the latch's rising edge: after it the input turns over and the span halves
    plot, c0 = decision_plot(AGREE, after_span=0.06)
    decisions = gsmeas.conversion_decisions(plot, c0, 1.2)
    assert [d["signal"] for d in decisions if d["comparator"] != "lower"] == pytest.approx(AGREE, abs=1e-9)
    assert {round(d["threshold"], 9) for d in decisions} == {0.125, -0.125, 0.0}
    assert gsmeas.worst_decision(decisions)["disagree"] == 0.0


def test_a_wrong_upper_decision_by_a_known_amount():
    signals = list(AGREE)
    signals[3] = 0.100
    upper = [x > 0.125 for x in signals[:9]]
    upper[3] = True
    plot, c0 = decision_plot(signals, upper=upper, after_span=0.06)
    worst = gsmeas.worst_decision(gsmeas.conversion_decisions(plot, c0, 1.2))
    assert worst["disagree"] == pytest.approx(0.025, abs=1e-6)
    assert (worst["decision"], worst["cycle"], worst["comparator"], worst["above"]) == (4, 12, "upper", True)


def test_a_wrong_lower_decision_by_a_known_amount():
    signals = list(AGREE)
    signals[5] = -0.2
    lower = [x > -0.125 for x in signals[:9]]
    lower[5] = True
    plot, c0 = decision_plot(signals, lower=lower)
    worst = gsmeas.worst_decision(gsmeas.conversion_decisions(plot, c0, 1.2))
    assert worst["disagree"] == pytest.approx(0.075, abs=1e-6)
    assert (worst["decision"], worst["comparator"]) == (6, "lower")


def test_the_final_decision_is_judged_against_zero():
    signals = list(AGREE)
    signals[9] = 0.05
    plot, c0 = decision_plot(signals, final=False)
    worst = gsmeas.worst_decision(gsmeas.conversion_decisions(plot, c0, 1.2))
    assert worst["disagree"] == pytest.approx(0.05, abs=1e-6)
    assert (worst["decision"], worst["comparator"], worst["threshold"]) == (10, "final", 0.0)
    plot, c0 = decision_plot(signals, final=True)
    assert gsmeas.worst_decision(gsmeas.conversion_decisions(plot, c0, 1.2))["disagree"] == 0.0


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_the_worst_of_two_wrong_decisions_in_both_orders(first, second):
    signals = list(AGREE)
    signals[1], signals[6] = 0.125 - first, 0.125 - second
    upper = [x > 0.125 for x in signals[:9]]
    upper[1] = upper[6] = True
    plot, c0 = decision_plot(signals, upper=upper)
    worst = gsmeas.worst_decision(gsmeas.conversion_decisions(plot, c0, 1.2))
    assert worst["disagree"] == pytest.approx(max(first, second), abs=1e-6)
    assert worst["decision"] == (2 if first > second else 7)


def test_worst_decision_both_orders():
    small, large = {"decision": 3, "disagree": 0.01}, {"decision": 10, "disagree": 0.04}
    assert gsmeas.worst_decision([small, large]) is large
    assert gsmeas.worst_decision([large, small]) is large
    assert gsmeas.worst_decision([dict(small, disagree=0.05), large])["decision"] == 3
    assert gsmeas.worst_decision([large, dict(small, disagree=0.05)])["decision"] == 3


@pytest.mark.parametrize("name", list(gsmeas.CMP_SAVES) + ["v(clkf)", "time"])
def test_decisions_refuse_a_missing_vector(name):
    plot, c0 = decision_plot(AGREE)
    del plot[name]
    with pytest.raises(MeasureError):
        gsmeas.conversion_decisions(plot, c0, 1.2)


def test_decisions_refuse_garbled_waveforms():
    plot, c0 = decision_plot(AGREE)
    plot["v(cmpl)"][:] = 0.6                 # no logic level
    with pytest.raises(MeasureError):
        gsmeas.conversion_decisions(plot, c0, 1.2)
    plot, c0 = decision_plot(AGREE)
    t = plot["time"]
    gone = (t > c0 + 8 * PERIOD - 2e-9) & (t < c0 + 8 * PERIOD + 3e-9)
    plot["v(xdut.xcore.latch)"][gone] = 0.0  # no latch at c8
    with pytest.raises(MeasureError):
        gsmeas.conversion_decisions(plot, c0, 1.2)
    plot, c0 = decision_plot(AGREE)
    plot["v(xdut.xcore.fsel)"][:] = 0.0      # CMPH never carries the final decision
    with pytest.raises(MeasureError):
        gsmeas.conversion_decisions(plot, c0, 1.2)
    plot, c0 = decision_plot(AGREE)
    with pytest.raises(MeasureError):
        gsmeas.conversion_decisions(plot, c0 + 200e-9, 1.2)
    with pytest.raises(MeasureError):
        gsmeas.worst_decision([])


def test_step_residues_and_their_peak():
    residues = [0.4, -0.3, 0.2, -0.45, 0.1, 0.0, -0.2, 0.25, -0.1]
    plot, _ = decision_plot(AGREE, residues=residues)
    got = gsmeas.step_residues(plot, 1.2)
    assert len(got) == 1 and got[0] == pytest.approx(residues, abs=1e-9)
    assert gsmeas.residue_peak(got) == (pytest.approx(0.9), 0, 4)
    with pytest.raises(MeasureError):
        gsmeas.step_residues({k: v for k, v in plot.items() if k != "v(xdut.xcore.outp)"}, 1.2)


@pytest.mark.parametrize("runs, expected", [([[0.1] * 9, [0.2] * 8 + [-0.3]], (0.6, 1, 9)),
                                            ([[0.2] * 8 + [-0.3], [0.1] * 9], (0.6, 0, 9)),
                                            ([[0.1, 0.45] + [0.0] * 7, [0.3] * 9], (0.9, 0, 2))])
def test_residue_peak_both_orders(runs, expected):
    peak, n, step = gsmeas.residue_peak(runs)
    assert (peak, n, step) == (pytest.approx(expected[0]), expected[1], expected[2])


def test_residue_peak_refuses_short_or_no_conversions():
    with pytest.raises(MeasureError):
        gsmeas.residue_peak([])
    with pytest.raises(MeasureError):
        gsmeas.residue_peak([[0.1] * 8])
