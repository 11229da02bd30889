"""SNDR of a coherent record of converter codes."""
import math

import numpy as np

from gsmeas import MeasureError


def coherent_bin(conversions, cycles):
    """The signal bin of `cycles` whole input periods in `conversions` samples; they must be coprime so every
    code of the record lands on a different phase."""
    if conversions < 16 or not 0 < cycles < conversions / 2:
        raise MeasureError(f"{cycles} cycles in {conversions} conversions is no coherent record")
    if math.gcd(conversions, cycles) != 1:
        raise MeasureError(f"{cycles} cycles and {conversions} conversions share a factor")
    return cycles


def sndr_db(codes, signal_bin):
    """Signal power in its one bin against every other bin but DC. No window: the record must be coherent."""
    try:
        x = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds something that is not a code") from None
    if x.ndim != 1 or len(x) < 16:
        raise MeasureError(f"a record of {x.size} codes is too short")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds a code that is not a number")
    if not 0 < signal_bin < len(x) / 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1..{len(x) // 2 - 1}")

    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    signal = power[signal_bin]
    rest = power[1:].sum() - signal
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    if rest <= signal * 1e-15:
        raise MeasureError("no noise or distortion at all: the record cannot be a converter's")
    return float(10 * math.log10(signal / rest))
