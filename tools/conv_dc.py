"""conv_dc bench: nine DC levels through the converter on transistors, then through the real-number model with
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
# +0.3 V (ideal 819) and two more inside the range.
# 0.1666015625 V makes the largest last steps. Just under VREF/3 the residue swings between about +-VREF/3
# in every step and leaves that cycle only near the end (V8 = -0.175 V, V9 = +0.15 V, V10 = -0.2 V in the
# ideal recurrence), so step 8 moves 0.325 V and step 9 0.35 V. A step-9 move of 3 VREF/4 needs V9 right
# at a threshold, so we keep V9 25 mV beyond it and every earlier residue at least 37.5 mV from one. The
# level is given to the last digit because 256 times its distance from VREF/3 sets V9.
LEVELS = (-0.45, -0.3301, -0.128, -0.0001, 0.128, 0.1666015625, 0.2002, 0.3, 0.45)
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
        ["v(clks)", "v(clkf)", "v(rst_n)", "v(xdut.xcore.outp)", "v(xdut.xcore.outn)"] + list(gsmeas.CMP_SAVES)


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


def judge_decisions(plots, vddd):
    """Prints every conversion's worst decision against its threshold and its closest call, then
    cmp_disagree_mv over every decision and resid_peak over every step end of the runs."""
    worst, residues = [], []
    for plot, levels in zip(plots, HALVES):
        conversions = gsmeas.whole_conversions(plot, vddd)
        if len(conversions) != len(levels):
            raise MeasureError(f"{len(conversions)} whole conversions in a run of {len(levels)} levels")
        for vd, (c0, _) in zip(levels, conversions):
            decisions = gsmeas.conversion_decisions(plot, c0, vddd)
            one = gsmeas.worst_decision(decisions)
            closest = min(decisions, key=lambda d: abs(d["signal"] - d["threshold"]))
            spans = [d["threshold"] for d in decisions if d["comparator"] == "upper"]
            verdict = (f"worst {gsmeas.describe(one)}, off by {one['disagree'] * 1e3:.1f} mV" if one["disagree"]
                       else "every decision on the side of its threshold")
            print(f"* level {vd:+.4f} V: {verdict}; closest {gsmeas.describe(closest)}; th3 - th5 at the latch "
                  f"edges {min(spans) * 1e3:.1f} to {max(spans) * 1e3:.1f} mV")
            worst.append((vd, one))
        residues += gsmeas.step_residues(plot, vddd)
    vd, one = max(worst, key=lambda item: item[1]["disagree"])
    print(f"* worst decision of all: level {vd:+.4f} V, {gsmeas.describe(one)}")
    print(f"cmp_disagree_mv = {one['disagree'] * 1e3:.2f}")
    peak, n, step = gsmeas.residue_peak(residues)
    print(f"* largest step-end residue: level {LEVELS[n]:+.4f} V, end of step {step}")
    print(f"resid_peak = {peak:.4f}")


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")

    # xtrtol 3: at 7 the first run stopped with 'timestep too small' at ss_hot, 0.5 ns after DONE rose in
    # its last conversion, at the same instant with itl4, gmin, Gear or no KLU (and 10 ns later with the
    # logic's output delay at 90 ps); xtrtol 1 also runs it through but takes twice as long
    # transistors: two runs of four and five levels, each from the same short reset, one after the other,
    # since signoff already runs a bench on every core
    for half, levels in enumerate(HALVES):
        name = f"conv_dc_{half}"
        stop = convdeck.FIRST_C0 + (len(levels) - 1) * FRAME + LAST_READ
        deck = convdeck.converter_deck(f"conv_dc: levels {', '.join(map(str, levels))} from reset", header,
                                       netlist, levels_pwl(levels), SAVES, os.path.join(folder, name + ".raw"),
                                       f"{stop:.6e}", tf_lead=f"{LEAD_NS}n", xtrtol=3)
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
    judge_decisions(plots, vddd)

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
