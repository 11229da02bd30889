"""Comparator trips of cmp_offset, from the deck's trial record and its waveforms."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

NOMINAL = {"upper": 0.125, "lower": -0.125}
NOMINAL_CM = 0.6
CM_ENDS = (0.57, 0.63)
OUTPUTS = {"upper": ("v(xcb.cmph_l)", "v(cmphb)"), "lower": ("v(cmpl)", "v(cmplb)")}
TRIALS = "cmp_trials.txt"
RAW = "cmp_offset.raw"

# the latch edge's midpoint lies within this window after the boundary time the deck records
EDGE_WINDOW = (0.0, 1.0e-9)
# input read this long before the edge's midpoint, ahead of any kickback; decision read this long after
INPUT_LEAD = 0.1e-9
DECISION_READ = 2.5e-9
# Widest bracket that still gives a trip. The deck's last step is 0.29 mV, but at ss_cold the inputs lag a
# small step by a fifth of it after 31 ns, so the levels the comparator saw can spread the bracket wider.
MAX_BRACKET = 1.0e-3


def read_trials(path):
    """[(comparator, common mode, boundary time, level asked, decision)] from the deck's record."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no trial record {path}: {error}") from None
    trials = []
    for number, line in enumerate(lines, start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        if len(fields) != 5 or fields[0] not in NOMINAL or fields[4] not in ("0", "1"):
            raise MeasureError(f"{path} line {number} is not a trial: {line!r}")
        try:
            cm, boundary, level = (float(x) for x in fields[1:4])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not a trial: {line!r}") from None
        trials.append((fields[0], cm, boundary, level, fields[4] == "1"))
    if not trials:
        raise MeasureError(f"{path} holds no trial")
    return trials


def trial_reading(t, latch, vdiff, q, qb, boundary, vddd, vdda):
    """(input level, decision) of the trial whose boundary is at `boundary`: the input INPUT_LEAD before the
    latch edge's midpoint, and Q, which QB must complement, DECISION_READ after it."""
    edges = gsmeas.crossings(t, latch, vddd / 2, "rise")
    edges = edges[(edges >= boundary + EDGE_WINDOW[0]) & (edges <= boundary + EDGE_WINDOW[1])]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} latch edges after the boundary at {boundary:.6g} s, one expected")
    level = gsmeas.at(t, vdiff, edges[0] - INPUT_LEAD)
    read = edges[0] + DECISION_READ
    decision = gsmeas.logic_level(t, q, read, vdda, "Q")
    if gsmeas.logic_level(t, qb, read, vdda, "QB") == decision:
        raise MeasureError(f"Q and QB agree at {read:.6g} s")
    return level, decision


def trip(readings, max_bracket=MAX_BRACKET):
    """The trip of one search: midway between the highest level that decided 0 and the lowest that decided 1.
    Every 0 must lie below every 1, and the two within max_bracket."""
    zeros = [level for level, decision in readings if not decision]
    ones = [level for level, decision in readings if decision]
    if not zeros or not ones:
        raise MeasureError("the search's bracket does not hold the trip: its decisions are all alike")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise MeasureError(f"a 0 at {below * 1e3:.3f} mV lies above a 1 at {above * 1e3:.3f} mV")
    if above - below > max_bracket:
        raise MeasureError(f"the search ended {(above - below) * 1e3:.3f} mV wide")
    return 0.5 * (below + above)


def trips(trials, plot):
    """{(comparator, common mode): trip in V} of every search the deck recorded. The deck's own decision
    must agree with the waveform's, and the level is the one the comparator saw, not the one asked for."""
    t = gsmeas.vector(plot, "time")
    latch = gsmeas.vector(plot, "v(latch)")
    vdiff = gsmeas.vector(plot, "v(cip)") - gsmeas.vector(plot, "v(cin)")
    vddd = float(np.median(gsmeas.vector(plot, "v(vddd)")))
    vdda = float(np.median(gsmeas.vector(plot, "v(vdda)")))
    searches = {}
    for comparator, cm, boundary, _, asked in trials:
        q, qb = (gsmeas.vector(plot, name) for name in OUTPUTS[comparator])
        level, decision = trial_reading(t, latch, vdiff, q, qb, boundary, vddd, vdda)
        if decision != asked:
            raise MeasureError(f"the deck read {int(asked)} at {boundary:.6g} s, the waveform {int(decision)}")
        searches.setdefault((comparator, round(cm, 4)), []).append((level, decision))
    return {key: trip(readings) for key, readings in searches.items()}


def figures(found):
    """offset_mv and each comparator's trip distance at both ends of the common-mode window, in mV. The
    two ends stay separate figures: with mismatch either end can be the worse one, and a worst-of-two
    figure would be bimodal over the samples."""
    def distance(comparator, cm):
        key = (comparator, cm)
        if key not in found:
            raise MeasureError(f"no search of the {comparator} comparator at {cm} V common mode")
        return (found[key] - NOMINAL[comparator]) * 1e3

    low, high = CM_ENDS
    return {"offset_mv": distance("upper", NOMINAL_CM),
            "trip_high_cm_low_mv": distance("upper", low), "trip_high_cm_high_mv": distance("upper", high),
            "trip_low_cm_low_mv": distance("lower", low), "trip_low_cm_high_mv": distance("lower", high)}


def main(folder):
    trials = read_trials(os.path.join(folder, TRIALS))
    plot = gsmeas.read_raw(os.path.join(folder, RAW))[0]
    found = trips(trials, plot)
    for (comparator, cm), level in sorted(found.items()):
        print(f"info: {comparator} comparator at {cm:.3f} V common mode trips at {level * 1e3:+.3f} mV "
              f"({(level - NOMINAL[comparator]) * 1e3:+.3f} mV from nominal)")
    for name, value in figures(found).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main(gsmeas._folder())
    except MeasureError as error:
        print(f"cmptrip: {error}", file=sys.stderr)
        sys.exit(1)
