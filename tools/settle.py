"""settle bench: step-1 and step-2 residue settling of a conversion that follows one of the opposite full scale."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

# Inputs in order; the second and fourth conversions are measured, each after one of the opposite full scale.
LEVELS = (-0.4999, 0.49, 0.4999, -0.49)
MEASURED = (1, 3)
READ_AFTER = 55e-9
SETTLED_AT = 240e-9
# The step clock is slowed once READ_AFTER has passed in steps 1 and 2: the low phase of cycles c3 and c7
# grows by STRETCH, so each of those steps lasts 252.5 ns and settles fully before its boundary.
STRETCH = 190e-9
STRETCHED = (3, 7)
LAG = 1e-9                     # CLKF lags the CLKS edges
SAVES = ["v(clks)", "v(clkf)", "v(rst_n)", "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"]


def step_errors(t, diff, c0, clkf_rises):
    """(step-1 error, step-2 error) in mV: the residue at step start + READ_AFTER against the same run's
    residue at step start + SETTLED_AT. Step 2 starts at the CLKF edge of cycle c4."""
    step2 = gsmeas.cycle_edges(c0, clkf_rises, count=4)[3]
    if step2 < c0 + SETTLED_AT:
        raise MeasureError(f"step 1 at {c0:.4g} s ended before its settled read: the step clock was not slowed")
    return tuple(gsmeas.settle_error((t, diff), (t, diff), start, READ_AFTER, settled_at=start + SETTLED_AT)
                 for start in (c0, step2))


def levels_pwl(levels, starts):
    """The input levels as a PWL: each applied 20 ns after the sampling edge before its own."""
    points = [f"0 {levels[0]}"]
    for level, previous, edge in zip(levels[1:], levels, starts[1:]):
        points += [f"{edge - 480e-9:.6e} {previous}", f"{edge - 479e-9:.6e} {level}"]
    return "pwl(" + " ".join(points) + ")"


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    stretch = {(n, cycle): STRETCH for n in MEASURED for cycle in STRETCHED}
    clocks = convdeck.clock_edges(len(LEVELS), lead=-LAG, stretch=stretch)
    stop = clocks[0][-1] - 20e-9
    deck = convdeck.converter_deck("settle: four conversions, steps 1 and 2 of the second and fourth slowed",
                                   header, netlist, levels_pwl(LEVELS, clocks[0]), SAVES,
                                   os.path.join(folder, "settle.raw"), f"{stop:.6e}", clocks=clocks)
    convdeck.run(deck, "settle", folder)

    plot = gsmeas.read_raw(os.path.join(folder, "settle.raw"))[0]
    t = gsmeas.vector(plot, "time")
    diff = gsmeas.vector(plot, "v(xdut.xcore.outp)") - gsmeas.vector(plot, "v(xdut.xcore.outn)")
    starts = gsmeas.conversion_starts(plot, vddd)
    if len(starts) < len(LEVELS):
        raise MeasureError(f"{len(starts)} sampling edges in the run, {len(LEVELS)} expected")
    rises = gsmeas.crossings(t, gsmeas.vector(plot, "v(clkf)"), vddd / 2, "rise")
    for n in MEASURED:
        first, second = step_errors(t, diff, starts[n], rises)
        print(f"* {LEVELS[n]:+} V after {LEVELS[n - 1]:+} V: step 1 residue "
              f"{gsmeas.at(t, diff, starts[n] + READ_AFTER) * 1e3:.3f} mV at +55 ns, "
              f"{gsmeas.at(t, diff, starts[n] + SETTLED_AT) * 1e3:.3f} mV settled")
        print(f"err_mv = {first:.4f}")
        print(f"err2_mv = {second:.4f}")
    gsmeas.report_output_levels([plot], vddd)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
