"""Compiles the real-number model (model/) with gs_logic in Icarus and converts DC levels or a sine.

    run_levels(levels, params=None, seed=None, **clocks) -> list of codes, one a level
    run_sine(sine_hz, amplitude, count, params=None, seed=None, **clocks) -> (codes, input at each sampling edge)

clocks: clks_ns (500), clkf_ns (15.625), skew_ns (-1, CLKF ahead of CLKS). params names a parameter
file (`name value` lines). Any failure of the build or the run raises ModelError.

Command line: python3 tools/model_run.py levels FILE [--params P] [--seed N], or
python3 tools/model_run.py sine HZ AMPLITUDE COUNT [--params P] [--seed N]; prints `INDEX CODE VD` lines.
python3 tools/model_run.py sweep [--params P] prints SNDR against input frequency (`make model-sweep`).
"""
import argparse
import os
import subprocess
import sys
import tempfile

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = ["rtl/gs_logic.sv", "model/gs_analog.sv", "model/guistep_model.sv", "model/gs_model_tb.sv"]


class ModelError(Exception):
    pass


def compile_model(build_dir=None):
    """Builds the model's bench once per source change; returns the vvp image."""
    build_dir = build_dir or os.path.join(ROOT, "build", "model")
    os.makedirs(build_dir, exist_ok=True)
    image = os.path.join(build_dir, "gs_model_tb.vvp")
    sources = [os.path.join(ROOT, s) for s in SOURCES]
    if os.path.exists(image) and all(os.path.getmtime(s) <= os.path.getmtime(image) for s in sources):
        return image
    # built under a private name first, so runs in parallel never load a half-written image
    partial = "%s.%d" % (image, os.getpid())
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", partial, "-s", "gs_model_tb"] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("model build failed:\n" + result.stdout + result.stderr)
    os.replace(partial, image)
    return image


def _run(plusargs, count, params, seed, clks_ns, clkf_ns, skew_ns, timeout):
    image = compile_model()
    args = ["vvp", "-n", image] + plusargs
    args += ["+clks_ns=%r" % float(clks_ns), "+clkf_ns=%r" % float(clkf_ns), "+skew_ns=%r" % float(skew_ns)]
    if params is not None:
        if not os.path.isfile(params):
            raise ModelError("no parameter file %s" % params)
        args.append("+gs_params=%s" % os.path.abspath(params))
    if seed is not None:
        args.append("+gs_seed=%d" % int(seed))
    result = subprocess.run(args, capture_output=True, text=True, timeout=timeout)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise ModelError("model run failed (exit %d):\n%s%s" % (result.returncode, result.stdout, result.stderr))
    return parse_codes(result.stdout, count)


def parse_codes(text, count):
    """`code INDEX DOUT VD` lines to (codes, levels); every index 0..count-1 exactly once."""
    codes = [None] * count
    levels = [None] * count
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != "code":
            continue
        if len(fields) != 4:
            raise ModelError("garbled code line: %r" % line)
        try:
            index, code, level = int(fields[1]), int(fields[2]), float(fields[3])
        except ValueError:
            raise ModelError("garbled code line: %r" % line) from None
        if not 0 <= index < count or codes[index] is not None or not 0 <= code <= 1023:
            raise ModelError("unexpected code line: %r" % line)
        codes[index], levels[index] = code, level
    missing = [i for i, c in enumerate(codes) if c is None]
    if missing:
        raise ModelError("%d of %d conversions gave no code" % (len(missing), count))
    return codes, levels


def run_levels(levels, params=None, seed=None, clks_ns=500.0, clkf_ns=15.625, skew_ns=-1.0, timeout=3600):
    levels = [float(v) for v in levels]
    if not levels:
        raise ModelError("no level to convert")
    with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
        handle.write("".join("%.12g\n" % v for v in levels))
        path = handle.name
    try:
        codes, _ = _run(["+levels=%s" % path], len(levels), params, seed, clks_ns, clkf_ns, skew_ns, timeout)
    finally:
        os.unlink(path)
    return codes


def run_sine(sine_hz, amplitude, count, params=None, seed=None, clks_ns=500.0, clkf_ns=15.625, skew_ns=-1.0,
             timeout=3600):
    if count <= 0 or sine_hz <= 0:
        raise ModelError("a sine needs a positive frequency and count")
    plusargs = ["+sine_hz=%r" % float(sine_hz), "+amplitude=%r" % float(amplitude), "+count=%d" % count]
    return _run(plusargs, count, params, seed, clks_ns, clkf_ns, skew_ns, timeout)


def sweep(params=None, seed=None, conversions=4096, cycles=(7, 101, 401, 1001, 1601, 2047), amplitude=0.49,
          clks_ns=500.0, clkf_ns=15.625, out=None):
    """SNDR of coherent sines at each count of input periods in the record; returns [(hz, sndr_db)]."""
    import sndr

    rows = []
    for count in cycles:
        signal_bin = sndr.coherent_bin(conversions, count)
        hz = count / conversions / (clks_ns * 1e-9)
        codes, _ = run_sine(hz, amplitude, conversions, params, seed, clks_ns, clkf_ns)
        rows.append((hz, sndr.sndr_db(codes, signal_bin)))
        print("%10.1f Hz  %6.2f dB" % rows[-1], flush=True)
    if out:
        os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
        with open(out, "w") as handle:
            handle.write("# parameters: %s; %d conversions, %.3g V amplitude, CLKS %.4g ns, CLKF %.4g ns\n"
                         % (params or "typical values of the model", conversions, amplitude, clks_ns, clkf_ns))
            handle.write("# input_hz sndr_db\n")
            handle.writelines("%.1f %.3f\n" % row for row in rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the real-number model in Icarus")
    sub = parser.add_subparsers(dest="mode", required=True)
    lv = sub.add_parser("levels")
    lv.add_argument("file")
    sn = sub.add_parser("sine")
    sn.add_argument("hz", type=float)
    sn.add_argument("amplitude", type=float)
    sn.add_argument("count", type=int)
    sw = sub.add_parser("sweep")
    sw.add_argument("--conversions", type=int, default=4096)
    sw.add_argument("--clks-ns", type=float, default=500.0)
    sw.add_argument("--clkf-ns", type=float, default=15.625)
    sw.add_argument("--out", default=os.path.join("build", "model", "sweep.txt"))
    for p in (lv, sn, sw):
        p.add_argument("--params")
        p.add_argument("--seed", type=int)
    args = parser.parse_args(argv)
    try:
        if args.mode == "sweep":
            from gsmeas import MeasureError
            try:
                sweep(args.params, args.seed, args.conversions, clks_ns=args.clks_ns, clkf_ns=args.clkf_ns,
                      out=args.out)
            except MeasureError as error:
                raise ModelError(str(error)) from None
            return 0
        if args.mode == "levels":
            with open(args.file) as handle:
                levels = [float(x) for x in handle.read().split()]
            codes = run_levels(levels, args.params, args.seed)
        else:
            codes, levels = run_sine(args.hz, args.amplitude, args.count, args.params, args.seed)
    except (ModelError, OSError, ValueError) as error:
        print("model_run: %s" % error, file=sys.stderr)
        return 1
    for i, (code, level) in enumerate(zip(codes, levels)):
        print("%d %d %.9f" % (i, code, level))
    return 0


if __name__ == "__main__":
    sys.exit(main())
