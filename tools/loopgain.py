"""Open-loop gain, phase margin and crossover of the amplifier from the loop gains that amp_ac writes.

amp_ac writes one table a run (ngspice wrdata, one frequency column, real and imaginary parts of each
vector): amp_ac_vod0.5.txt, amp_ac_vod-0.5.txt and amp_ac_vod0.txt with the open-loop gain `a` and the
differential loop gain `t`, and amp_ac_cm.txt with the common-mode loop gain `t`. Every margin is folded
into -180..+180 deg, because a phase that ngspice unwraps by a turn would otherwise read as a margin
above 360 deg. Any input that cannot give a figure raises LoopError.
"""
import math
import os
import sys

import numpy as np

GAIN_RUNS = ["amp_ac_vod0.5.txt", "amp_ac_vod-0.5.txt", "amp_ac_vod0.txt"]
COMMON_MODE_RUN = "amp_ac_cm.txt"


class LoopError(Exception):
    """An input that cannot give a figure."""


def read_table(path):
    """Read a wrdata table with vector names. Returns (frequency, {name: complex array})."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise LoopError(f"no table {path}: {error}") from None
    if len(lines) < 3:
        raise LoopError(f"{path}: fewer than two rows")
    names = lines[0].split()
    if len(names) < 3 or names[0] != "frequency" or len(names) % 2 != 1:
        raise LoopError(f"{path}: unexpected header {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise LoopError(f"{path}: unreadable line {number}") from None
        if len(row) != len(names):
            raise LoopError(f"{path}: line {number} has {len(row)} columns, not {len(names)}")
        rows.append(row)
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: a value that is not finite")
    frequency = data[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path}: frequencies not positive and rising")
    vectors = {}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise LoopError(f"{path}: {names[column]} is not a complex vector")
        vectors[names[column]] = data[:, column] + 1j * data[:, column + 1]
    return frequency, vectors


def fold(degrees):
    """An angle in degrees folded into (-180, 180]."""
    folded = math.fmod(degrees, 360.0)
    if folded > 180.0:
        folded -= 360.0
    elif folded <= -180.0:
        folded += 360.0
    return folded


def margin(frequency, magnitude, phase):
    """Phase margin (deg, folded) and crossover (Hz) of a loop gain.

    The margin is the worst over every fall of |T| through 1, and the crossover is the highest such
    fall. A rise through 1 is passed over: the loop gains here start below 1 at the lowest frequencies,
    where leakage takes the summing nodes' and the CMFB's DC path away. phase is in degrees and may be
    unwrapped by any number of turns, at any point.
    """
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    phase = np.asarray(phase, dtype=float)
    if not (len(frequency) == len(magnitude) == len(phase)) or len(frequency) < 2:
        raise LoopError("frequency, magnitude and phase differ in length or hold one point")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(magnitude)) and np.all(np.isfinite(phase))):
        raise LoopError("a frequency, magnitude or phase that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("frequencies not positive and rising")
    if np.any(magnitude <= 0):
        raise LoopError("a loop gain of zero")
    falls = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falls) == 0:
        raise LoopError("the loop gain never falls through 1")

    margins, crossovers = [], []
    for k in falls:
        # log-log interpolation of the crossover, then the phase step along the short way
        level = np.log10(magnitude[k:k + 2])
        x = level[0] / (level[0] - level[1])
        log_f = np.log10(frequency[k:k + 2])
        crossovers.append(10 ** (log_f[0] + x * (log_f[1] - log_f[0])))
        step = fold(phase[k + 1] - phase[k])
        margins.append(fold(180.0 + phase[k] + x * step))
    return min(margins), max(crossovers)


def magnitude_phase(t):
    """Magnitude and phase (deg, each point in -180..180) of a complex loop gain."""
    return np.abs(t), np.degrees(np.angle(t))


def gain_db(a):
    """Open-loop gain at the lowest frequency, dB."""
    if abs(a[0]) <= 0:
        raise LoopError("an open-loop gain of zero")
    return 20 * math.log10(abs(a[0]))


def loop_margin(folder, name):
    """Phase margin (deg) and crossover (Hz) of the loop gain `t` in one table."""
    frequency, vectors = read_table(os.path.join(folder, name))
    if "t" not in vectors:
        raise LoopError(f"{name}: no vector t")
    return margin(frequency, *magnitude_phase(vectors["t"]))


def figures(folder):
    """Every figure of amp_ac from the tables in folder, as (name, value) in print order."""
    result = []
    for name in GAIN_RUNS:
        _, vectors = read_table(os.path.join(folder, name))
        if "a" not in vectors:
            raise LoopError(f"{name}: no vector a")
        result.append(("gain_db", gain_db(vectors["a"])))
    pm, crossover = loop_margin(folder, GAIN_RUNS[-1])
    result += [("pm_deg", pm), ("ugf_mhz", crossover / 1e6)]
    pm, crossover = loop_margin(folder, COMMON_MODE_RUN)
    result += [("cm_pm_deg", pm), ("cm_ugf_mhz", crossover / 1e6)]
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", "")
    if not os.path.isdir(folder):
        raise LoopError(f"no run folder {folder!r}")
    for name, value in figures(folder):
        if name == "cm_ugf_mhz":
            print(f"info: common-mode loop crossover {value:.4g} MHz")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except LoopError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        sys.exit(1)
