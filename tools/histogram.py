"""DNL and INL from the code histogram of a slow ramp, and `make model-hist` on the real-number model."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gsmeas import MeasureError  # noqa: E402

BITS = 10
VREF = 0.5


def ramp_levels(conversions, over_lsb=4.0, bits=BITS, vref=VREF):
    """Equally spaced differential levels across the full scale and over_lsb beyond either end."""
    if conversions < 2 ** bits:
        raise MeasureError(f"{conversions} levels cannot reach every one of {2 ** bits} codes")
    lsb = 2 * vref / 2 ** bits
    low, high = -vref - over_lsb * lsb, vref + over_lsb * lsb
    return list(low + (np.arange(conversions) + 0.5) * (high - low) / conversions)


def dnl_inl(codes, bits=BITS, least_hits=4):
    """DNL and INL in LSB of codes 1 .. 2^bits - 2 from a ramp that overdrives both ends.

    The end codes take the overdrive and are left out. The average count of the inner codes is one
    LSB, so the INL (the running sum of the DNL) ends at zero: an end-point fit.
    """
    try:
        x = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds something that is not a code") from None
    top = 2 ** bits - 1
    if x.ndim != 1 or x.size == 0:
        raise MeasureError("no codes")
    if not np.all(np.isfinite(x)) or np.any(x != np.round(x)) or x.min() < 0 or x.max() > top:
        raise MeasureError(f"the record holds a code outside the integers 0..{top}")
    hits = np.bincount(x.astype(int), minlength=top + 1)
    if hits[0] == 0 or hits[top] == 0:
        raise MeasureError("the ramp does not reach both end codes")
    inner = hits[1:top].astype(float)
    average = inner.mean()
    if average < least_hits:
        raise MeasureError(f"{average:.1f} hits a code on average, fewer than {least_hits}")
    dnl = inner / average - 1.0
    inl = np.cumsum(dnl)
    return dnl, inl


def worst(values):
    """(value, code) of the largest magnitude, codes counted from 1 as dnl_inl returns them."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    index = int(np.argmax(np.abs(values)))
    return float(values[index]), index + 1


def main(argv=None):
    import model_run

    parser = argparse.ArgumentParser(description="Histogram DNL and INL of a slow ramp through the model")
    parser.add_argument("--params", help="model parameter file (name value lines)")
    parser.add_argument("--hits", type=int, default=64, help="conversions a code on average")
    parser.add_argument("--seed", type=int)
    parser.add_argument("--out", default=os.path.join("build", "model", "histogram.txt"))
    args = parser.parse_args(argv)

    levels = ramp_levels(args.hits * 2 ** BITS)
    try:
        codes = model_run.run_levels(levels, args.params, args.seed)
        dnl, inl = dnl_inl(codes)
    except (MeasureError, model_run.ModelError) as error:
        print(f"model-hist: {error}", file=sys.stderr)
        return 1

    os.makedirs(os.path.dirname(args.out) or ".", exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write("# code dnl_lsb inl_lsb\n")
        for code, (d, i) in enumerate(zip(dnl, inl), start=1):
            handle.write(f"{code} {d:.4f} {i:.4f}\n")
    missing = int(np.sum(dnl <= -1.0))
    d, dc = worst(dnl)
    i, ic = worst(inl)
    print(f"parameters: {args.params or 'typical values of the model'}; {len(levels)} ramp levels")
    print(f"largest DNL {d:+.3f} LSB at code {dc}, largest INL {i:+.3f} LSB at code {ic}, missing codes {missing}")
    print(f"per code: {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
