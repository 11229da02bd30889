"""conv_dc bench: eight DC levels through the converter on transistors, then through the real-number model with
its parameters from this corner's block simulations."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
import model_run  # noqa: E402
import modelparams  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

# Two near +-90% of full scale, +-(VREF/4 + 3 mV) beside the comparator thresholds, -0.1 mV (ideal 511),
# +0.3 V (ideal 819) and two more inside the range
LEVELS = (-0.45, -0.3301, -0.128, -0.0001, 0.128, 0.2002, 0.3, 0.45)
HALVES = (LEVELS[:4], LEVELS[4:])
LEAD_NS = 1.0                  # CLKF leads the CLKS edges (the order that DR5 guards against)
APPLY_AFTER = 20e-9            # each level follows the previous sampling edge by this much
FRAME = 500e-9
LAST_READ = 470e-9             # DOUT of a conversion is read before its sampling edge + 470 ns
SEED = 1
QUIET = "model_params_quiet.txt"
# The transistors' devices are silent in transient, so the model runs with its noise off. Each level is
# held for 480 ns before its sampling edge, so the tracking delay has no effect on it; it is set to zero
# as well, since the model's bench refuses a delay beyond 5 ns (ss_cold's mid-rail) whatever its input.
NOISE = ("vn_amp_v", "temp_k", "track_t0_s", "track_t1_s", "track_t2_s")
SAVES = ["v(done)"] + [f"v(dout{bit})" for bit in range(10)] + \
        ["v(clks)", "v(clkf)", "v(rst_n)", "v(cmph)", "v(cmpl)", "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"]


def levels_pwl(levels, first=convdeck.FIRST_C0):
    """The levels as a PWL of node vd: the first from the start, each later one from APPLY_AFTER after the
    sampling edge of the level before it."""
    if not levels:
        raise MeasureError("no level to apply")
    points = [f"0 {levels[0]}"]
    for n in range(1, len(levels)):
        change = first + (n - 1) * FRAME + APPLY_AFTER
        points += [f"{change:.6e} {levels[n - 1]}", f"{change + 1e-9:.6e} {levels[n]}"]
    return "pwl(" + " ".join(points) + ")"


def silence(path, quiet):
    """A copy of the parameter file with every parameter in NOISE set to zero."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"no parameter file {path}: {error}") from None
    found = set()
    with open(quiet, "w") as f:
        for line in lines:
            name = line.split()[0] if line.split() else ""
            if name in NOISE:
                found.add(name)
                line = f"{name} 0"
            f.write(line + "\n")
    if found != set(NOISE):
        raise MeasureError(f"{path} has no {' or '.join(sorted(set(NOISE) - found))}")


def agreement(model_codes, transistor_codes):
    """The largest |model code - transistor code| over the levels."""
    if len(model_codes) != len(transistor_codes) or not model_codes:
        raise MeasureError(f"{len(model_codes)} model codes against {len(transistor_codes)} transistor codes")
    for code in list(model_codes) + list(transistor_codes):
        if not isinstance(code, int) or not 0 <= code <= 1023:
            raise MeasureError(f"{code!r} is not a 10-bit code")
    return max(abs(m - t) for m, t in zip(model_codes, transistor_codes))


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")

    # transistors: two runs of four levels, each from the same short reset, one after the other, since
    # signoff already runs a bench on every core
    for half, levels in enumerate(HALVES):
        name = f"conv_dc_{half}"
        stop = convdeck.FIRST_C0 + (len(levels) - 1) * FRAME + LAST_READ
        deck = convdeck.converter_deck(f"conv_dc: levels {', '.join(map(str, levels))} from reset", header,
                                       netlist, levels_pwl(levels), SAVES, os.path.join(folder, name + ".raw"),
                                       f"{stop:.6e}", tf_lead=f"{LEAD_NS}n")
        convdeck.run(deck, name, folder)

    plots, codes = [], []
    for half, levels in enumerate(HALVES):
        plot = gsmeas.read_raw(os.path.join(folder, f"conv_dc_{half}.raw"))[0]
        found = gsmeas.read_codes(plot, vddd)
        if len(found) != len(levels):
            raise MeasureError(f"run {half} gave {len(found)} codes for {len(levels)} levels")
        plots.append(plot)
        codes += [code for _, code in found]
    errors = gsmeas.dc_errors([(None, code) for code in codes], LEVELS)

    for vd, code, error in zip(LEVELS, codes, errors):
        print(f"* level {vd:+.4f} V: code {code}, ideal {gsmeas.ideal_code(vd)}, error {error:+d}")
    print(f"max_err_lsb = {gsmeas.max_abs(errors)}")
    gsmeas.report_output_levels(plots, vddd)

    # the model on the same levels, with this corner's block simulations
    params = modelparams.block_parameters(folder, os.path.abspath(header), os.path.abspath(netlist))
    path = os.path.join(folder, modelparams.PARAMS)
    modelparams.write(params, path)
    quiet = os.path.join(folder, QUIET)
    silence(path, quiet)
    print("* the model runs with its noise and tracking delay off (DC levels, silent devices in transient)")
    try:
        model_codes = model_run.run_levels(LEVELS, params=quiet, seed=SEED, skew_ns=-LEAD_NS)
    except model_run.ModelError as error:
        raise MeasureError(str(error)) from None

    for vd, code, model in zip(LEVELS, codes, model_codes):
        print(f"* level {vd:+.4f} V: transistors {code}, model {model}")
    print(f"agree_lsb = {agreement(model_codes, codes)}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"conv_dc: {error}", file=sys.stderr)
        sys.exit(1)
