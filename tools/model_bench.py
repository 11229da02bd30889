"""model bench: block simulations at the corner, then the real-number model on a long near-Nyquist sine."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_run  # noqa: E402
import modelparams  # noqa: E402
import sndr  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

CONVERSIONS = 4096
CYCLES = 2039              # prime, so coherent; 995.6 kHz at 2 MS/s
AMPLITUDE = 0.49           # differential peak, V
SEED = 1
RATES = (("sndr_db", 500.0, 15.625), ("sndr_fast_db", 400.0, 12.5))


def main():
    folder, _, _ = modelparams.inputs()
    modelparams.main()
    params = os.path.join(folder, modelparams.PARAMS)
    signal_bin = sndr.coherent_bin(CONVERSIONS, CYCLES)
    print("* noise: kT/C from the capacitors and the amplifier's from .noise in the MDAC state, an estimate "
          "(ngspice has no periodic noise analysis)")
    for name, clks_ns, clkf_ns in RATES:
        hz = CYCLES / CONVERSIONS / (clks_ns * 1e-9)
        try:
            codes, _ = model_run.run_sine(hz, AMPLITUDE, CONVERSIONS, params=params, seed=SEED, clks_ns=clks_ns,
                                          clkf_ns=clkf_ns)
        except model_run.ModelError as error:
            raise MeasureError(str(error)) from None
        print(f"* {CONVERSIONS} conversions at {1e3 / clks_ns:.1f} MS/s, step clock {1e3 / clkf_ns:.0f} MHz, "
              f"{hz / 1e3:.1f} kHz at {AMPLITUDE} V peak")
        print(f"{name} = {sndr.sndr_db(codes, signal_bin):.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
