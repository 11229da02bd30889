"""conv_offset bench (a command of the sign-off configuration): the converter's input-referred offset from
one conversion near mid-scale, first after reset, for the mismatch sample that the sign-off sets up.

The offset comes from the decisions and the residue left by step 9, not from the code, so it resolves far
below one LSB: Vin = sum_{k<=9} Dk VREF 2^-k + V10 2^-9 with V(k+1) = 2 V(k) - Dk VREF. Prints offset_lsb."""
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

VREF = gsmeas.VREF
LSB = 2 * VREF / 1024
LEVEL = 0.1e-3
STEP = gsmeas.CLKF_PERIOD
# cycles whose boundaries latch the comparators: D1..D9, D10, then the sampling state
BOUNDARIES = (0, 4, 8, 12, 16, 19, 22, 24, 26, 27, 28)
OUTP, OUTN, LATCH = "v(xdut.xcore.outp)", "v(xdut.xcore.outn)", "v(xdut.xcore.latch)"
SAVES = ["v(clks)", "v(rst_n)", "v(cmph)", "v(cmpl)", "v(done)", LATCH, OUTP, OUTN] + \
        [f"v(dout{bit})" for bit in range(10)]


def residue_sign(k):
    """Sign of V(k) in the physical residue that decision k is taken on: set B takes step 1's output
    crossed, so the residue is +V(k) up to k = 2 and -V(k) from k = 3 on."""
    if not 1 <= k <= 10:
        raise MeasureError(f"no residue V({k}) in a conversion")
    return 1 if k <= 2 else -1


def raw_decision(high, low):
    """+1 when the upper comparator fires, -1 when the lower one does not, else 0."""
    return 1 if high else (-1 if not low else 0)


def decisions(raw):
    """The plan's D1..D10 from ten (upper, lower) comparator levels; D10 is the upper comparator at zero."""
    if len(raw) != 10:
        raise MeasureError(f"{len(raw)} comparator decisions, not 10")
    out = [residue_sign(k) * raw_decision(*raw[k - 1]) for k in range(1, 10)]
    out.append(residue_sign(10) * (1 if raw[9][0] else -1))
    return out


def code_of(d):
    """N = sum Dk 2^(10-k) (k <= 9) + D10 + 1024, code = floor(N/2)."""
    n = sum(dk << (10 - k) for k, dk in enumerate(d[:9], start=1)) + d[9] + 1024
    return n // 2


def input_estimate(raw, residue):
    """The input that the decisions and the physical residue at the end of step 9 stand for, V."""
    if not math.isfinite(residue) or abs(residue) > 1.5 * VREF:
        raise MeasureError(f"residue after step 9 of {residue:.4g} V is no residue of a working converter")
    d = decisions(raw)
    v10 = residue_sign(10) * residue
    return sum(dk * VREF / 2 ** k for k, dk in enumerate(d[:9], start=1)) + v10 / 2 ** 9


def offset_lsb(raw, residue, vd):
    return (input_estimate(raw, residue) - vd) / LSB


def read_conversion(plot, vddd):
    """The first conversion after reset: ten (upper, lower) comparator levels, each read just before the
    next comparator clock, the residue at the comparator clock of c27 (D10's), and the code on DOUT."""
    t = gsmeas.vector(plot, "time")
    start = gsmeas.first_edge_after_reset(plot, vddd)
    latches = gsmeas.crossings(t, gsmeas.vector(plot, LATCH), vddd / 2, "rise")
    latches = latches[latches > start - 0.1e-9][:len(BOUNDARIES)]
    if len(latches) != len(BOUNDARIES):
        raise MeasureError(f"{len(latches)} comparator clocks after the sampling edge, not {len(BOUNDARIES)}")
    for edge, cycle in zip(latches, BOUNDARIES):
        if not 0 < edge - (start + cycle * STEP) < 2e-9:
            raise MeasureError(f"comparator clock at {edge:.4g} s is not at the boundary of c{cycle}")
    high, low = gsmeas.vector(plot, "v(cmph)"), gsmeas.vector(plot, "v(cmpl)")
    raw = [(gsmeas.logic_level(t, high, after - 0.2e-9, vddd, "CMPH"), gsmeas.logic_level(t, low, after - 0.2e-9, vddd, "CMPL"))
           for after in latches[1:]]
    residue = gsmeas.at(t, gsmeas.vector(plot, OUTP) - gsmeas.vector(plot, OUTN), latches[9])
    codes = gsmeas.read_codes(plot, vddd)
    if not codes:
        raise MeasureError("no code read on DOUT")
    return raw, residue, codes[0][1]


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    seed = os.environ.get("SIGNOFF_SEED", "none")
    raw_file = os.path.join(folder, "offset.raw")
    # chgtol 1e-16: one mismatch sample stopped with 'timestep too small' 30 ns into the supply ramp
    # at the default 1e-14
    deck = convdeck.converter_deck(f"conv_offset: {LEVEL * 1e3:+.3f} mV, mismatch seed {seed}", header, netlist,
                                   LEVEL, SAVES, raw_file, "1.21u", chgtol="1e-16")
    convdeck.run(deck, "offset", folder)
    raw, residue, code = read_conversion(gsmeas.read_raw(raw_file)[0], vddd)
    d = decisions(raw)
    if code_of(d) != code:
        raise MeasureError(f"DOUT {code} is not the code {code_of(d)} of the decisions read {d}")
    vin = input_estimate(raw, residue)
    print(f"* input {LEVEL * 1e3:+.4f} mV: decisions {' '.join(f'{x:+d}' for x in d)}, code {code}, "
          f"residue after step 9 {residue * 1e3:+.3f} mV, input estimate {vin * 1e3:+.4f} mV")
    print(f"offset_lsb = {offset_lsb(raw, residue, LEVEL):.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
