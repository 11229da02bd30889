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


def harmonic_bin(conversions, signal_bin, order):
    """The bin where harmonic `order` lands once folded into 0..conversions/2."""
    folded = (order * signal_bin) % conversions
    return min(folded, conversions - folded)


def distortion_dbc(codes, signal_bin):
    """HD2, HD3 and THD (harmonics 2 to 9) in dB below the signal. A harmonic that folds onto DC or onto the
    signal's own bin cannot be read from the record."""
    try:
        x = np.asarray(codes, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError("the record holds something that is not a code") from None
    if x.ndim != 1 or len(x) < 16 or not np.all(np.isfinite(x)):
        raise MeasureError("the record is too short or holds a code that is not a number")
    if not 0 < signal_bin < len(x) / 2:
        raise MeasureError(f"signal bin {signal_bin} is outside 1..{len(x) // 2 - 1}")
    power = np.abs(np.fft.rfft(x - x.mean())) ** 2
    bins = {order: harmonic_bin(len(x), signal_bin, order) for order in range(2, 10)}
    if any(b in (0, signal_bin) for b in bins.values()):
        raise MeasureError(f"a harmonic of bin {signal_bin} folds onto DC or onto the signal")
    signal = power[signal_bin]
    if signal <= 0:
        raise MeasureError("no signal in its bin")
    hd = {order: power[b] / signal for order, b in bins.items()}
    with np.errstate(divide="ignore"):
        return (10 * np.log10(hd[2]), 10 * np.log10(hd[3]), 10 * np.log10(sum(hd.values()))), bins
