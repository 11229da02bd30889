"""Plots of a converter run for the datasheet (doc/*.png): the residue V(OUTP) - V(OUTN) of one conversion
with the step boundaries, from a conv_dc run folder. conv_dc converts its levels in two runs
(conv_dc_0.raw, conv_dc_1.raw); LEVEL picks the run and the conversion in it.

    python3 tools/plot_conv.py FOLDER LEVEL OUT.png TITLE [VDDD]
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import conv_dc  # noqa: E402
import gsmeas  # noqa: E402

STEPS_NS = [0, 62.5, 125, 187.5, 250, 296.875, 343.75, 375, 406.25, 421.875, 437.5]


def conversion(level):
    """The run of conv_dc that converts `level` and the conversion's index in it."""
    for half, levels in enumerate(conv_dc.HALVES):
        for index, value in enumerate(levels):
            if abs(value - level) < 1e-9:
                return f"conv_dc_{half}.raw", index
    raise gsmeas.MeasureError(f"conv_dc converts no level {level} V")


def main(folder, level, out, title, vddd="1.2"):
    vddd = float(vddd)
    name, index = conversion(float(level))
    plot = gsmeas.read_raw(os.path.join(folder, name))[0]
    t = gsmeas.vector(plot, "time")
    starts = gsmeas.conversion_starts(plot, vddd)
    if len(starts) <= index:
        raise gsmeas.MeasureError(f"{name} holds {len(starts)} conversions, no conversion {index}")
    start = starts[index]
    keep = (t > start - 20e-9) & (t < start + 480e-9)
    res = gsmeas.vector(plot, "v(xdut.xcore.outp)") - gsmeas.vector(plot, "v(xdut.xcore.outn)")
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot((t[keep] - start) * 1e9, res[keep] * 1e3, lw=1)
    for b in STEPS_NS:
        ax.axvline(b, color="0.8", lw=0.6)
    for bound in (125, -125):
        ax.axhline(bound, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("time from the sampling edge (ns)")
    ax.set_ylabel("residue (mV)")
    ax.set_title(title, fontsize=9)
    ax.text(0.99, 0.02, f"transistors, conversion {index} of {os.path.join(folder, name)}", transform=ax.transAxes,
            ha="right", va="bottom", fontsize=6, color="0.35")
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) not in (5, 6):
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        sys.exit(2)
    try:
        main(*sys.argv[1:6])
    except (gsmeas.MeasureError, OSError) as error:
        print(f"plot_conv: {error}", file=sys.stderr)
        sys.exit(1)
