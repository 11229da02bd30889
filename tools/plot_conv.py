"""Plots of a converter run for the datasheet (doc/*.png): the residue V(OUTP) - V(OUTN) of one conversion
with the step boundaries, from the rawfile that the conv_dc bench writes (build/signoff/.../conv_dc.raw).

    python3 tools/plot_conv.py RAWFILE CONVERSION OUT.png TITLE [VDDD]
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import gsmeas  # noqa: E402

STEPS_NS = [0, 62.5, 125, 187.5, 250, 296.875, 343.75, 375, 406.25, 421.875, 437.5]


def main(raw, index, out, title, vddd="1.2"):
    vddd = float(vddd)
    plot = gsmeas.read_raw(raw)[0]
    t = gsmeas.vector(plot, "time")
    start = gsmeas.conversion_starts(plot, vddd)[int(index)]
    keep = (t > start - 20e-9) & (t < start + 480e-9)
    res = gsmeas.vector(plot, "v(xdut.xcore.outp)") - gsmeas.vector(plot, "v(xdut.xcore.outn)")
    fig, ax = plt.subplots(figsize=(7, 3.2), dpi=100)
    ax.plot((t[keep] - start) * 1e9, res[keep] * 1e3, lw=1)
    for b in STEPS_NS:
        ax.axvline(b, color="0.8", lw=0.6)
    for level in (125, -125):
        ax.axhline(level, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("time from the sampling edge (ns)")
    ax.set_ylabel("residue (mV)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main(*sys.argv[1:6])
