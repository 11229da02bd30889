"""Guistep's own measurements: codes from the converter's outputs, code error against the ideal transfer,
the fitted tracking delay of the near-Nyquist sine, the first-step settling error, the output levels, the
comparator decisions against their thresholds and the power sum.

Every function refuses a missing or malformed input with MeasureError rather than returning a number.
The command line (`python3 tools/gsmeas.py KIND`) reads what a bench deck wrote in $SIGNOFF_DIR and prints
`name = number` lines, which the sign-off reads as figures.
"""
import math
import os
import struct
import sys

import numpy as np

VREF = 0.5          # differential reference, V (REFP - REFN)
NBITS = 10
# DONE rises at the falling CLKF edge in c27 (27.5 cycles of 15.625 ns after the sampling edge, 429.7 ns);
# a conversion's sampling edge is the one CLKS edge in this window before its DONE
DONE_AFTER = (420e-9, 440e-9)


class MeasureError(Exception):
    """An input that cannot give a figure."""


# ----------------------------------------------------------------------------- ngspice raw files

def read_raw(path):
    """Read an ngspice rawfile (binary or ascii, real, one or more plots). Returns a list of dicts
    {vector name (lower case): numpy array}."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"no rawfile {path}: {error}") from None
    plots, pos = [], 0
    while pos < len(data):
        header, names, npoints, nvars, kind = {}, [], None, None, None
        while True:
            end = data.find(b"\n", pos)
            if end < 0:
                raise MeasureError(f"{path}: rawfile header cut short")
            line = data[pos:end].decode("latin-1").rstrip("\r")
            pos = end + 1
            if ":" not in line:
                raise MeasureError(f"{path}: unreadable rawfile header line {line!r}")
            key, _, value = line.partition(":")
            key = key.strip().lower()
            if key == "flags" and "complex" in value:
                raise MeasureError(f"{path}: complex data is not a transient")
            if key == "no. variables":
                nvars = int(value)
            elif key == "no. points":
                npoints = int(value)
            elif key == "variables":
                if nvars is None:
                    raise MeasureError(f"{path}: variables before their count")
                for _ in range(nvars):
                    end = data.find(b"\n", pos)
                    fields = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    if len(fields) < 3:
                        raise MeasureError(f"{path}: bad variable line {fields}")
                    names.append(fields[1].lower())
            elif key in ("binary", "values"):
                kind = key
                break
        if not names or npoints is None:
            raise MeasureError(f"{path}: a plot without variables or points")
        if kind == "binary":
            size = 8 * nvars * npoints
            if pos + size > len(data):
                raise MeasureError(f"{path}: binary data cut short")
            array = np.frombuffer(data, dtype="<f8", count=nvars * npoints, offset=pos).reshape(npoints, nvars)
            pos += size
            if pos < len(data) and data[pos:pos + 1] == b"\n":
                pos += 1
        else:
            rows = []
            for _ in range(npoints):
                row = []
                while len(row) < nvars:
                    end = data.find(b"\n", pos)
                    if end < 0:
                        raise MeasureError(f"{path}: ascii data cut short")
                    fields = data[pos:end].decode("latin-1").split()
                    pos = end + 1
                    if not fields:
                        continue
                    row.append(float(fields[-1]))
                rows.append(row)
            array = np.array(rows)
        if not np.all(np.isfinite(array)):
            raise MeasureError(f"{path}: data that is not a number")
        plots.append({name: array[:, i].copy() for i, name in enumerate(names)})
    if not plots:
        raise MeasureError(f"{path}: no plot")
    return plots


def vector(plot, name):
    try:
        return plot[name.lower()]
    except KeyError:
        raise MeasureError(f"vector {name} is not in the rawfile (it has {', '.join(sorted(plot))})") from None


def crossings(t, v, level, edge):
    """Times where v crosses level, linearly interpolated; edge 'rise' or 'fall'."""
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if (edge == "rise") != bool(above[i + 1]):
            continue
        frac = (level - v[i]) / (v[i + 1] - v[i])
        out.append(t[i] + frac * (t[i + 1] - t[i]))
    return np.array(out)


def at(t, v, when):
    if when < t[0] or when > t[-1]:
        raise MeasureError(f"time {when:.4g} s is outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    return float(np.interp(when, t, v))


# ----------------------------------------------------------------------------- codes

def ideal_code(vd):
    """The ideal 10-bit code of a differential input: floor(512 (1 + Vd/VREF)), in 0..1023."""
    return int(min(max(math.floor(512 * (1 + vd / VREF)), 0), 1023))


def logic_level(t, v, when, vddd, name):
    """The logic level of v at `when`; a level between 20% and 80% of VDDD is an error."""
    x = at(t, v, when)
    if 0.2 * vddd < x < 0.8 * vddd:
        raise MeasureError(f"{name} at {x:.3f} V at {when:.4g} s is no logic level")
    return x > vddd / 2


def read_codes(plot, vddd):
    """(time, code) of each conversion: DOUT read 2 ns before DONE falls (DONE is one cycle wide and
    DOUT is valid for the whole of it). A bit between 20% and 80% of VDDD is an error."""
    t = vector(plot, "time")
    done = vector(plot, "v(done)")
    falls = crossings(t, done, vddd / 2, "fall")
    rises = crossings(t, done, vddd / 2, "rise")
    if len(rises) == 0:
        raise MeasureError("DONE never rose: no conversion finished")
    out = []
    for r in rises:
        later = falls[falls > r]
        if len(later) == 0:
            continue  # the last DONE still high at the end of the run: DOUT not read
        when = later[0] - 2e-9
        code = 0
        for bit in range(NBITS):
            code |= logic_level(t, vector(plot, f"v(dout{bit})"), when, vddd, f"DOUT{bit}") << bit
        out.append((float(r), code))
    return out


def dc_errors(codes, levels):
    """Code minus ideal code for each DC level, paired in order."""
    if len(codes) != len(levels):
        raise MeasureError(f"{len(codes)} conversions for {len(levels)} levels")
    return [code - ideal_code(vd) for (_, code), vd in zip(codes, levels)]


def max_abs(errors):
    if not errors:
        raise MeasureError("no error to take the worst of")
    return max(abs(e) for e in errors)


# ----------------------------------------------------------------------------- near-Nyquist sine

def sine(amplitude, freq, phase, t):
    return amplitude * np.sin(2 * np.pi * freq * np.asarray(t) + phase)


def fit_delay(times, codes, amplitude, freq, phase, span=(-5e-9, 10e-9), step=1e-12):
    """The one tracking delay d that best explains the codes: least squares of the continuous error
    code + 0.5 - 512 (1 + v(t - d)/VREF) over all conversions. Returns (d, max |code - ideal code|)."""
    times, codes = np.asarray(times, float), np.asarray(codes, float)
    if len(times) < 3 or len(times) != len(codes):
        raise MeasureError("the delay fit needs at least three conversions with their times")
    grid = np.arange(span[0], span[1] + step / 2, step)
    v = sine(amplitude, freq, phase, times[None, :] - grid[:, None])
    cost = np.sum((codes[None, :] + 0.5 - 512 * (1 + v / VREF)) ** 2, axis=1)
    best = int(np.argmin(cost))
    if best in (0, len(grid) - 1):
        raise MeasureError("the fitted delay lies at the edge of its search span")
    delay = grid[best]
    ideal = [ideal_code(x) for x in sine(amplitude, freq, phase, times - delay)]
    return float(delay), int(max(abs(c - i) for c, i in zip(codes.astype(int), ideal)))


# ----------------------------------------------------------------------------- settling

def settle_error(fast, slow, step_start, after=55e-9, settled_at=None):
    """|residue of the normal run at step_start + after - the slowed run's settled residue|, in mV.
    fast and slow are (t, vdiff) arrays; settled_at is the slowed run's read time."""
    t1, v1 = fast
    t2, v2 = slow
    if settled_at is None:
        raise MeasureError("the slowed run needs its read time")
    if settled_at <= step_start + after:
        raise MeasureError("the slowed run must be read later than the normal one")
    return abs(at(t1, v1, step_start + after) - at(t2, v2, settled_at)) * 1e3


# ----------------------------------------------------------------------------- frame timing and output levels

# CLKF cycles after c0 at whose rising edge steps 1 to 9 end (step 9 ends where the final cycle c27 starts)
STEP_ENDS = (4, 8, 12, 16, 19, 22, 24, 26, 27)
CLKF_PERIOD = 15.625e-9


def conversion_starts(plot, vddd):
    """Sampling edges (CLKS rising) after RST_N rises: one a conversion, in order."""
    t = vector(plot, "time")
    release = crossings(t, vector(plot, "v(rst_n)"), vddd / 2, "rise")
    if len(release) == 0:
        raise MeasureError("RST_N never rose")
    edges = crossings(t, vector(plot, "v(clks)"), vddd / 2, "rise")
    edges = edges[edges > release[0]]
    if len(edges) == 0:
        raise MeasureError("no CLKS edge after reset")
    return [float(x) for x in edges]


def cycle_edges(c0, clkf_rises, count=27):
    """The CLKF rising edges that start cycles 1..count after the sampling edge c0. CLKF's own edge of
    cycle 0 lies within a few ns of c0 (either side), so cycle 1 is the first rise after c0 + half a period."""
    later = np.asarray(clkf_rises)
    later = later[later > c0 + CLKF_PERIOD / 2]
    if len(later) < count:
        raise MeasureError(f"only {len(later)} CLKF edges after the sampling edge at {c0:.4g} s, {count} needed")
    return [float(x) for x in later[:count]]


def step_end_times(c0, clkf_rises, before=0.5e-9):
    """Read times of the nine step residues: `before` ahead of each step-ending boundary."""
    edges = cycle_edges(c0, clkf_rises)
    return [edges[k - 1] - before for k in STEP_ENDS]


def output_levels(t, outp, outn, c0, ends, vcm=0.6, reset_read=2e-9):
    """Output figures of one conversion: common mode minus vcm at each step end (V), the lowest and highest
    single-ended output at the step ends and at any time from c0 to the end of step 9, the differential
    output (residue) at each step end and the differential output in reset just before c0."""
    t, outp, outn = map(np.asarray, (t, outp, outn))
    if not ends or c0 - reset_read < t[0] or ends[-1] > t[-1] or list(ends) != sorted(ends) or ends[0] <= c0:
        raise MeasureError("the conversion's step ends are not inside the run, in order, after its sampling edge")
    cm = [at(t, (outp + outn) / 2, e) - vcm for e in ends]
    sides = [at(t, v, e) for v in (outp, outn) for e in ends]
    window = (t >= c0) & (t <= ends[-1])
    return {"cm": cm, "low": min(sides), "high": max(sides), "residue": [at(t, outp - outn, e) for e in ends],
            "peak_low": float(min(outp[window].min(), outn[window].min())),
            "peak_high": float(max(outp[window].max(), outn[window].max())),
            "reset": at(t, outp - outn, c0 - reset_read)}


def whole_conversions(plot, vddd):
    """(c0, step end times) of every conversion of a run whose step 9 ends inside it, in order."""
    t = vector(plot, "time")
    rises = crossings(t, vector(plot, "v(clkf)"), vddd / 2, "rise")
    found = []
    for c0 in conversion_starts(plot, vddd):
        try:
            ends = step_end_times(c0, rises)
        except MeasureError:
            continue  # the run ends inside this frame
        if ends[-1] <= t[-1]:
            found.append((c0, ends))
    return found


def output_figures(plots, vddd, vcm=0.6):
    """Prints the output common mode at each step end of every whole conversion in the runs, and returns the
    worst of each output figure over all of them: out_cm_mv (|CM - VCM| at step ends), out_low_v and
    out_high_v (either side at the step ends), peak_low_v and peak_high_v (either side at any time) and
    reset_mv (differential output in reset)."""
    found = []
    for plot in plots:
        t = vector(plot, "time")
        outp, outn = vector(plot, "v(xdut.xcore.outp)"), vector(plot, "v(xdut.xcore.outn)")
        for c0, ends in whole_conversions(plot, vddd):
            one = output_levels(t, outp, outn, c0, ends, vcm)
            print(f"* conversion at {c0 * 1e9:.1f} ns: CM - VCM at step ends (mV) "
                  + " ".join(f"{x * 1e3:+.1f}" for x in one["cm"])
                  + f"; outputs {one['low']:.3f} to {one['high']:.3f} V at step ends, {one['peak_low']:.3f} to "
                  f"{one['peak_high']:.3f} V at any time; differential in reset {one['reset'] * 1e3:+.2f} mV")
            found.append(one)
    if not found:
        raise MeasureError("no whole conversion in the run to read the output levels from")
    return {"out_cm_mv": max(abs(x) for one in found for x in one["cm"]) * 1e3,
            "out_low_v": min(one["low"] for one in found),
            "out_high_v": max(one["high"] for one in found),
            "peak_low_v": min(one["peak_low"] for one in found),
            "peak_high_v": max(one["peak_high"] for one in found),
            "reset_mv": max(abs(one["reset"]) for one in found) * 1e3}


def report_output_levels(plots, vddd, vcm=0.6):
    """Prints the output figures of output_figures as the benches' figure lines."""
    for name, value in output_figures(plots, vddd, vcm).items():
        print(f"{name} = {value:.2f}" if name.endswith("_mv") else f"{name} = {value:.4f}")


def step_residues(plot, vddd):
    """The residue V(OUTP) - V(OUTN) at the nine step ends of each whole conversion of a run, a list a
    conversion."""
    t = vector(plot, "time")
    outp, outn = vector(plot, "v(xdut.xcore.outp)"), vector(plot, "v(xdut.xcore.outn)")
    found = [output_levels(t, outp, outn, c0, ends)["residue"] for c0, ends in whole_conversions(plot, vddd)]
    if not found:
        raise MeasureError("no whole conversion in the run to read the step residues from")
    return found


def residue_peak(residues):
    """The largest |residue| over the step ends of the conversions, as a fraction of VREF, with the
    conversion's index and the step (1 to 9) where it is."""
    if not residues or any(len(one) != len(STEP_ENDS) for one in residues):
        raise MeasureError(f"residue peak needs {len(STEP_ENDS)} step ends of every conversion")
    peak = max((abs(v), n, step) for n, one in enumerate(residues) for step, v in enumerate(one, start=1))
    return peak[0] / VREF, peak[1], peak[2]


# ----------------------------------------------------------------------------- comparator decisions

# The comparators latch at every boundary: D1 at c0 on the input, Dk at the end of step k - 1, and the
# final decision D10 at c27, which the final-decision comparator takes against zero and hands to CMPH
# while FSEL is high.
DECISION_CYCLES = (0,) + STEP_ENDS
LATCH_WITHIN = 3e-9     # latch rise after its boundary edge, at most
READ_AFTER = 6e-9       # the logic reads the comparators at the falling CLKF edge, about 7.5 ns after the latch
CMP_SAVES = ("v(xdut.xcore.cip)", "v(xdut.xcore.cin)", "v(xdut.xcore.xcmp.th3)", "v(xdut.xcore.xcmp.th5)",
             "v(xdut.xcore.latch)", "v(xdut.xcore.fsel)", "v(cmph)", "v(cmpl)")


def disagreement(signal, threshold, above):
    """How far a decision lies on the wrong side of its threshold (V): threshold - signal for "above" taken
    below the threshold, signal - threshold for "below" taken above it, zero for a decision that agrees."""
    if not all(map(math.isfinite, (signal, threshold))) or not isinstance(above, bool):
        raise MeasureError(f"no decision to judge: {signal!r} against {threshold!r}, above {above!r}")
    return max(threshold - signal, 0.0) if above else max(signal - threshold, 0.0)


def latch_edges(c0, clkf_rises, latch_rises):
    """The latch's rising edge at each of the ten boundaries of the conversion sampled at c0: c0 itself (the
    CLKS edge) and the CLKF edges that start c4 to c27."""
    latch_rises = np.asarray(latch_rises)
    cycles = cycle_edges(c0, clkf_rises)
    out = []
    for cycle in DECISION_CYCLES:
        edge = c0 if cycle == 0 else cycles[cycle - 1]
        found = latch_rises[(latch_rises >= edge) & (latch_rises <= edge + LATCH_WITHIN)]
        if len(found) != 1:
            raise MeasureError(f"{len(found)} latch edges within {LATCH_WITHIN * 1e9:.0f} ns after boundary "
                               f"c{cycle} at {edge:.6g} s, one expected")
        out.append(float(found[0]))
    return out


def conversion_decisions(plot, c0, vddd):
    """Every decision of the conversion sampled at c0, each a dict: decision (1 to 10), cycle, comparator
    (upper, lower or final), time of the latch edge, signal CIP - CIN and threshold there (V), above (the
    comparator's output READ_AFTER later) and disagree (V)."""
    t = vector(plot, "time")
    signal = vector(plot, "v(xdut.xcore.cip)") - vector(plot, "v(xdut.xcore.cin)")
    span = vector(plot, "v(xdut.xcore.xcmp.th3)") - vector(plot, "v(xdut.xcore.xcmp.th5)")
    fsel, cmph, cmpl = (vector(plot, name) for name in ("v(xdut.xcore.fsel)", "v(cmph)", "v(cmpl)"))
    latch = crossings(t, vector(plot, "v(xdut.xcore.latch)"), vddd / 2, "rise")
    edges = latch_edges(c0, crossings(t, vector(plot, "v(clkf)"), vddd / 2, "rise"), latch)
    out = []
    for k, (cycle, when) in enumerate(zip(DECISION_CYCLES, edges), start=1):
        read = when + READ_AFTER
        later = latch[latch > when + LATCH_WITHIN]
        if len(later) and later[0] <= read:
            raise MeasureError(f"the latch rises again at {later[0]:.6g} s, before D{k} is read")
        final = k == len(DECISION_CYCLES)
        if logic_level(t, fsel, read, vddd, "FSEL") != final:
            raise MeasureError(f"FSEL is {'low' if final else 'high'} when D{k} is read at {read:.6g} s")
        x, th = at(t, signal, when), at(t, span, when)
        pairs = [("final", 0.0, cmph)] if final else [("upper", th, cmph), ("lower", -th, cmpl)]
        for name, threshold, output in pairs:
            above = bool(logic_level(t, output, read, vddd, "CMPH" if output is cmph else "CMPL"))
            out.append({"decision": k, "cycle": cycle, "comparator": name, "time": when, "signal": x,
                        "threshold": threshold, "above": above, "disagree": disagreement(x, threshold, above)})
    return out


def worst_decision(decisions):
    """The decision furthest on the wrong side of its threshold (the first of equals)."""
    if not decisions:
        raise MeasureError("no decision to take the worst of")
    return max(decisions, key=lambda one: one["disagree"])


def describe(one):
    """A decision in words, for the comment lines."""
    return (f"D{one['decision']} at c{one['cycle']}, {one['comparator']} comparator: CIP - CIN "
            f"{one['signal'] * 1e3:+.1f} mV against {one['threshold'] * 1e3:+.1f} mV, "
            f"{'above' if one['above'] else 'below'}")


# ----------------------------------------------------------------------------- power

def average_power(t, v, i, start, stop):
    """Mean of v*i over [start, stop] (i into the circuit from the source, in A), in mW."""
    t, v, i = map(np.asarray, (t, v, i))
    if stop <= start or start < t[0] or stop > t[-1]:
        raise MeasureError("the power window is empty or outside the run")
    keep = (t >= start) & (t <= stop)
    tt = np.concatenate(([start], t[keep], [stop]))
    p = np.interp(tt, t, v * i)
    return float(np.trapezoid(p, tt) / (stop - start) * 1e3)


# ----------------------------------------------------------------------------- command line

def _env_float(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError):
        raise MeasureError(f"${name} is not set to a number") from None


def _folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("$SIGNOFF_DIR is not a folder")
    return folder


def _levels(path):
    try:
        text = open(path).read().split()
        return [float(x) for x in text]
    except (OSError, ValueError) as error:
        raise MeasureError(f"levels file {path}: {error}") from None


def main_sine(folder, vddd):
    plot = read_raw(os.path.join(folder, "conv_sine.raw"))[0]
    amplitude, freq, phase = _levels(os.path.join(folder, "sine.txt"))
    t = vector(plot, "time")
    clks = crossings(t, vector(plot, "v(clks)"), vddd / 2, "rise")
    opens = crossings(t, vector(plot, "v(xdut.xcore.tcma)"), vddd / 2, "fall")
    codes = read_codes(plot, vddd)
    times, values, apertures = [], [], []
    for done, code in codes:
        edge = clks[(clks < done - DONE_AFTER[0]) & (clks > done - DONE_AFTER[1])]
        if len(edge) != 1:
            raise MeasureError(f"no single CLKS edge {DONE_AFTER[0] * 1e9:.0f} to {DONE_AFTER[1] * 1e9:.0f} ns "
                               f"before DONE at {done:.4g} s")
        top = opens[(opens > edge[0]) & (opens < edge[0] + 5e-9)]
        if len(top) == 0:
            raise MeasureError(f"the top plate did not open within 5 ns of the CLKS edge at {edge[0]:.4g} s")
        times.append(top[0])
        values.append(code)
        apertures.append(top[0] - edge[0])
    delay, worst = fit_delay(times, values, amplitude, freq, phase)
    for tt, code in zip(times, values):
        print(f"* sampled at {tt * 1e9:.3f} ns: code {code}, ideal {ideal_code(float(sine(amplitude, freq, phase, tt - delay)))}")
    print(f"max_err_lsb = {worst}")
    print(f"aperture_ns = {max(apertures) * 1e9:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    report_output_levels([plot], vddd)


def first_edge_after_reset(plot, vddd):
    """The first CLKS rising edge after RST_N rises: the first conversion's sampling instant."""
    return conversion_starts(plot, vddd)[0]


def main(argv):
    if len(argv) != 2 or argv[1] != "sine":
        raise MeasureError("usage: gsmeas.py sine")
    main_sine(_folder(), _env_float("SIGNOFF_VDDD"))


if __name__ == "__main__":
    try:
        main(sys.argv)
    except MeasureError as error:
        print(f"gsmeas: {error}", file=sys.stderr)
        sys.exit(1)
