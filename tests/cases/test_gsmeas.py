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
