"""Datasheet plots of the real-number model (doc/model_spectrum.png, doc/model_sndr_fin.png) from the parameter
files of two model bench runs.

    python3 tools/plot_model.py WORST_PARAMS TT_PARAMS [--worst-corner ss_cold] [--out-dir doc]
"""
import argparse
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_bench  # noqa: E402
import model_run  # noqa: E402
import sndr  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

ROOT = model_run.ROOT
FULL_SCALE_CODES = 512.0       # peak of a full-scale sine in codes
SNDR_ROW_DB = 56.0
SIZE_IN = (6, 3.5)
DPI = 100


def shown(path):
    path = os.path.abspath(path)
    return os.path.relpath(path, ROOT) if path.startswith(ROOT + os.sep) else path


def spectrum_dbfs(codes):
    """Power of each bin but DC of a coherent record, against a full-scale sine's bin."""
    x = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    full = (FULL_SCALE_CODES * len(x) / 2) ** 2
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power / full)


def source_note(ax, text):
    ax.text(0.99, 0.02, text, transform=ax.transAxes, ha="right", va="bottom", fontsize=6, color="0.35",
            bbox=dict(fc="white", ec="none", alpha=0.8))


def plot_spectrum(params, corner, out):
    _, clks_ns, clkf_ns = model_bench.RATES[0]
    conversions, cycles = model_bench.CONVERSIONS, model_bench.CYCLES
    signal_bin = sndr.coherent_bin(conversions, cycles)
    hz = cycles / conversions / (clks_ns * 1e-9)
    codes, _ = model_run.run_sine(hz, model_bench.AMPLITUDE, conversions, params=params, seed=model_bench.SEED,
                                  clks_ns=clks_ns, clkf_ns=clkf_ns)
    sndr_value = sndr.sndr_db(codes, signal_bin)
    (hd2, hd3, thd), bins = sndr.distortion_dbc(codes, signal_bin)
    dbfs = spectrum_dbfs(codes)
    rate_hz = 1e9 / clks_ns
    freq_khz = np.arange(len(dbfs)) * rate_hz / conversions / 1e3

    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    ax.plot(freq_khz[1:], dbfs[1:], lw=0.5, color="tab:blue")
    for order in (2, 3):
        ax.plot(freq_khz[bins[order]], dbfs[bins[order]], "v", ms=4, color="tab:red")
        ax.annotate(f"HD{order}", (freq_khz[bins[order]], dbfs[bins[order]]), textcoords="offset points",
                    xytext=(0, 6), ha="center", fontsize=7, color="tab:red")
    ax.set_xlim(0, rate_hz / 2e3)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (kHz)")
    ax.set_ylabel("power (dBFS)")
    ax.set_title(f"Model output spectrum at {corner}, {hz / 1e3:.1f} kHz at {model_bench.AMPLITUDE} V peak, "
                 f"{rate_hz / 1e6:.0f} MS/s", fontsize=9)
    ax.text(0.02, 0.97, f"SNDR {sndr_value:.2f} dB\nTHD {thd:.1f} dBc\nHD2 {hd2:.1f} dBc\nHD3 {hd3:.1f} dBc",
            transform=ax.transAxes, ha="left", va="top", fontsize=7,
            bbox=dict(boxstyle="round", fc="white", ec="0.7"))
    source_note(ax, f"real-number model, {conversions} conversions, seed {model_bench.SEED}\n"
                    f"parameters of model bench run at {corner}: {shown(params)}")
    ax.grid(lw=0.3, color="0.85")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    print(f"{corner}: {conversions} conversions, {hz:.1f} Hz, SNDR {sndr_value:.3f} dB, THD {thd:.2f} dBc, "
          f"HD2 {hd2:.2f} dBc, HD3 {hd3:.2f} dBc")


def plot_sweep(runs, out):
    fig, ax = plt.subplots(figsize=SIZE_IN, dpi=DPI)
    for (corner, params), style in zip(runs, ("o-", "s-")):
        print(f"{corner}: SNDR against input frequency")
        rows = model_run.sweep(params, seed=model_bench.SEED)
        hz, db = zip(*rows)
        ax.semilogx(np.array(hz) / 1e3, db, style, ms=3, lw=1, label=corner)
    ax.axhline(SNDR_ROW_DB, color="tab:red", ls="--", lw=0.8, label=f"{SNDR_ROW_DB:.0f} dB")
    low = min(min(line.get_ydata()) for line in ax.get_lines()[:-1])
    ax.set_ylim(low - 8, max(62, SNDR_ROW_DB + 4))
    ax.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    ax.set_xlabel("input frequency (kHz)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title("Model SNDR against input frequency, 2 MS/s, 0.49 V peak", fontsize=9)
    ax.legend(fontsize=7, loc="lower left")
    notes = "\n".join(f"{corner}: {shown(params)}" for corner, params in runs)
    source_note(ax, f"real-number model, parameters of model bench runs\n{notes}")
    ax.grid(lw=0.3, color="0.85", which="both")
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots of the real-number model")
    parser.add_argument("worst")
    parser.add_argument("tt")
    parser.add_argument("--worst-corner", default="ss_cold")
    parser.add_argument("--out-dir", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args(argv)
    try:
        for path in (args.worst, args.tt):
            if not os.path.isfile(path):
                raise MeasureError(f"no parameter file {path}")
        plot_spectrum(args.worst, args.worst_corner, os.path.join(args.out_dir, "model_spectrum.png"))
        plot_sweep((("tt", args.tt), (args.worst_corner, args.worst)),
                   os.path.join(args.out_dir, "model_sndr_fin.png"))
    except (MeasureError, model_run.ModelError) as error:
        print(f"plot_model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
