"""settle bench (a command of the sign-off configuration): first-step residue of the first conversion
after reset, at +0.49 V and at -0.49 V differential input.

Each input runs twice with the same sampling edge (the first CLKS edge after reset, 0.75 us): once with
the 64 MHz step clock, once with the step clock slowed to 16 MHz so that step 1 lasts 250 ns and settles
fully. The error is the first run's residue V(OUTP) - V(OUTN) at the step start + 55 ns against the
second run's at the step start + 240 ns. CLKF lags the CLKS edges by 1 ns. The four runs are separate
ngspice processes. Prints err_mv for each input."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

SAVES = ["v(clks)", "v(rst_n)", "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"]
READ_AFTER = 55e-9
SETTLED_AT = 240e-9


def wave(folder, name, vddd):
    plot = gsmeas.read_raw(os.path.join(folder, name + ".raw"))[0]
    t = gsmeas.vector(plot, "time")
    diff = gsmeas.vector(plot, "v(xdut.xcore.outp)") - gsmeas.vector(plot, "v(xdut.xcore.outn)")
    return (t, diff), gsmeas.first_edge_after_reset(plot, vddd)


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    runs = {}
    for sign, vd in (("p", 0.49), ("n", -0.49)):
        for speed, per in (("fast", "15.625n"), ("slow", "62.5n")):
            name = f"settle_{sign}_{speed}"
            deck = convdeck.converter_deck(f"settle: {vd:+} V, step clock period {per}", header, netlist, vd,
                                           SAVES, os.path.join(folder, name + ".raw"), "1.05u", tf_lead="-1n", tf_per=per)
            runs[name] = convdeck.start(deck, name, folder)
    for name, process in runs.items():
        convdeck.finish(process, name, folder)
    for sign, label in (("p", "+0.49"), ("n", "-0.49")):
        fast, start = wave(folder, f"settle_{sign}_fast", vddd)
        slow, start_slow = wave(folder, f"settle_{sign}_slow", vddd)
        if abs(start - start_slow) > 1e-12:
            raise MeasureError("the two runs have different sampling edges")
        err = gsmeas.settle_error(fast, slow, start, READ_AFTER, settled_at=start + SETTLED_AT)
        print(f"* input {label} V: residue at +55 ns {gsmeas.at(*fast, start + READ_AFTER) * 1e3:.3f} mV, "
              f"settled {gsmeas.at(*slow, start + SETTLED_AT) * 1e3:.3f} mV")
        print(f"err_mv = {err:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"settle: {error}", file=sys.stderr)
        sys.exit(1)
