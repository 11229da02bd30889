"""The real-number model's parameters from block simulations at the sign-off corner, written to
$SIGNOFF_DIR/model_params.txt."""
import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = "model_params.txt"
NAMES = ("cs_a", "cf_a", "cs_b", "cf_b", "cp_in", "a0", "tau_s", "slew_vps", "t_dac_s", "vos_v", "cmp_hi_v",
         "cmp_lo_v", "cmp_zero_v", "track_t0_s", "track_t1_s", "track_t2_s", "ron_in", "temp_k", "vn_amp_v", "c_ref",
         "r_ref")

# step benches: the DAC edge is at 2.1 ns (mid edge), the small step settles to 1e-3 of its size
STEP_EDGE = 2.1e-9
SETTLED_TO = 1e-3
# the tracking delay is read at these differential levels, on the rising and the falling ramp
TRACK_LEVELS = (-0.4, -0.2, 0.0, 0.2, 0.4)
RAMP_WINDOWS = ((20e-9, 340e-9), (400e-9, 720e-9))
# An input side settles from its old level to the new one through the switch's resistance along the way,
# so the model's acquisition takes the mean over the input range rather than the mid-rail peak
SWITCH_LEVELS = ("0.35", "0.45", "0.55", "0.6", "0.65", "0.75", "0.85")
# comparator input ramps (benches/model_cmp.sp): the lower comparator, the final-decision one, the upper one
LOWER_WINDOW = (1.0e-6, 2.5e-6)
ZERO_WINDOW = (2.5e-6, 4.0e-6)
UPPER_WINDOW = (4.0e-6, 5.5e-6)
DECISION_READ = 10e-9
DAC_EDGE_WINDOW = (15e-9, 60e-9)

# gs_caps ports and the branches between them
CAP_BRANCHES = {("TP", "BSP"): "cs_p", ("TP", "BFP"): "cf_p", ("TN", "BSN"): "cs_n", ("TN", "BFN"): "cf_n"}


# ----------------------------------------------------------------------------- netlists

def subcircuit(text, name):
    """Body lines of subcircuit `name` (continuations joined), and its port list."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    for i, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            ports = [f.upper() for f in fields[2:] if "=" not in f]
            body = []
            for rest in lines[i + 1:]:
                if rest.lower().startswith(".ends"):
                    return ports, body
                if rest and not rest.startswith("*"):
                    body.append(rest)
            raise MeasureError(f"subcircuit {name} has no .ends")
    raise MeasureError(f"no subcircuit {name} in the netlist")


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise MeasureError(f"{text!r} is not a SPICE number")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    try:
        return float(match.group(1)) * scale[match.group(2)]
    except ValueError:
        raise MeasureError(f"{text!r} is not a SPICE number") from None


def cmim_units(body):
    """(plus, minus, w, l) of every cap_cmim instance in a subcircuit body."""
    units = []
    for line in body:
        fields = line.split()
        if fields[0][0].lower() != "x" or "cap_cmim" not in [f.lower() for f in fields]:
            continue
        cell = [f.lower() for f in fields].index("cap_cmim")
        if cell != 3:
            raise MeasureError(f"cap_cmim instance {fields[0]} does not have two terminals")
        values = dict(f.lower().split("=", 1) for f in fields[cell + 1:] if "=" in f)
        if any(key in values for key in ("m", "mf")):
            raise MeasureError(f"cap_cmim instance {fields[0]} carries a multiplier")
        try:
            units.append((fields[1].upper(), fields[2].upper(), spice_number(values["w"]), spice_number(values["l"])))
        except KeyError:
            raise MeasureError(f"cap_cmim instance {fields[0]} has no w or l") from None
    return units


def capacitor_set(netlist_text):
    """The units of each branch of gs_caps: {branch: [(w, l), ...]}. A unit between any other pair of
    nodes, a branch without a unit or unequal unit counts across the two sides is an error."""
    ports, body = subcircuit(netlist_text, "gs_caps")
    if ports[:6] != ["TP", "TN", "BSP", "BFP", "BSN", "BFN"]:
        raise MeasureError(f"gs_caps ports {ports} are not TP TN BSP BFP BSN BFN VSS")
    branches = {name: [] for name in CAP_BRANCHES.values()}
    for plus, minus, w, l in cmim_units(body):
        key = CAP_BRANCHES.get((plus, minus)) or CAP_BRANCHES.get((minus, plus))
        if key is None:
            raise MeasureError(f"a cap_cmim unit of gs_caps sits between {plus} and {minus}")
        branches[key].append((w, l))
    empty = [name for name, units in branches.items() if not units]
    if empty:
        raise MeasureError(f"gs_caps has no unit in {', '.join(empty)}")
    return branches


def decoupling(top_text):
    """(w, l) of the REFP-VSS, REFN-VSS and REFP-REFN capacitors of the converter's top level."""
    _, body = subcircuit(top_text, "guistep")
    found = {}
    for plus, minus, w, l in cmim_units(body):
        pair = frozenset((plus, minus))
        for key, nodes in (("p", {"REFP", "VSS"}), ("n", {"REFN", "VSS"}), ("d", {"REFP", "REFN"})):
            if pair == nodes:
                found.setdefault(key, []).append((w, l))
    if set(found) != {"p", "n", "d"}:
        raise MeasureError("the top level lacks a REFP, REFN or REFP-REFN decoupling capacitor")
    return found


def reference_resistance(bench_text):
    """The REFP and REFN source resistance (ohm, each) from the converter benches' surroundings."""
    values = {}
    for line in bench_text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].upper() in ("RRP", "RRN"):
            values[fields[0].upper()] = spice_number(fields[3])
    if set(values) != {"RRP", "RRN"}:
        raise MeasureError("the bench surroundings lack RRP or RRN")
    if values["RRP"] != values["RRN"]:
        raise MeasureError(f"REFP and REFN come through {values['RRP']} and {values['RRN']} ohm, not one value")
    return values["RRP"]


def series(a, b):
    return a * b / (a + b)


# ----------------------------------------------------------------------------- waveforms

def settling_tau(t, v, edge, settled_to=SETTLED_TO):
    """The time constant that settles a step within settled_to of its size as late as the waveform does:
    (last time outside the band - edge) / ln(1/settled_to). The final value is the mean of the last 5%."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    if len(t) < 10 or edge <= t[0] or edge >= t[-1]:
        raise MeasureError("the step is not inside the run")
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    final = float(v[tail].mean())
    start = gsmeas.at(t, v, edge)
    size = final - start
    if abs(size) < 1e-6:
        raise MeasureError("the output did not move on the step")
    outside = np.nonzero((np.abs(v - final) > settled_to * abs(size)) & (t >= edge))[0]
    if len(outside) == 0:
        raise MeasureError("the output never left its settling band")
    last = outside[-1]
    if t[last] >= t[-1] - 0.1 * (t[-1] - t[0]):
        raise MeasureError("the output has not settled by the end of the run")
    return (float(t[last + 1]) - edge) / math.log(1 / settled_to)


def slew_rate(t, v, edge):
    """The mean slope between 20% and 80% of a large step's move, V/s."""
    t, v = np.asarray(t, float), np.asarray(v, float)
    tail = t >= t[-1] - 0.05 * (t[-1] - t[0])
    start, final = gsmeas.at(t, v, edge), float(v[tail].mean())
    size = final - start
    if abs(size) < 0.1:
        raise MeasureError(f"a step of {size * 1e3:.1f} mV is too small for a slew rate")
    edge_of = "rise" if size > 0 else "fall"
    after = t >= edge
    low = gsmeas.crossings(t[after], v[after], start + 0.2 * size, edge_of)
    high = gsmeas.crossings(t[after], v[after], start + 0.8 * size, edge_of)
    if len(low) == 0 or len(high) == 0 or high[0] <= low[0]:
        raise MeasureError("the large step has no 20% and 80% crossings in order")
    return 0.6 * abs(size) / (high[0] - low[0])


def tracking_delays(t, source, sampled, levels=TRACK_LEVELS, windows=RAMP_WINDOWS):
    """(level, delay) of the sampled differential input behind the source at each level, on each ramp."""
    t, source, sampled = map(lambda x: np.asarray(x, float), (t, source, sampled))
    out = []
    for begin, end in windows:
        keep = (t >= begin) & (t <= end)
        if keep.sum() < 10:
            raise MeasureError(f"the run has no ramp from {begin:.3g} to {end:.3g} s")
        rising = source[keep][-1] > source[keep][0]
        edge = "rise" if rising else "fall"
        for level in levels:
            a = gsmeas.crossings(t[keep], source[keep], level, edge)
            b = gsmeas.crossings(t[keep], sampled[keep], level, edge)
            if len(a) != 1 or len(b) != 1:
                raise MeasureError(f"no single crossing of {level:+.2f} V on the ramp from {begin:.3g} s")
            out.append((level, float(b[0] - a[0])))
    return out


def fit_tracking(pairs):
    """t0, t1, t2 of delay = t0 + t1 vd + t2 vd^2 by least squares."""
    if len(pairs) < 3 or len({level for level, _ in pairs}) < 3:
        raise MeasureError("the tracking fit needs at least three levels")
    levels, delays = zip(*pairs)
    if min(delays) <= 0:
        raise MeasureError("the sampled input leads its source: no tracking delay")
    t2, t1, t0 = np.polyfit(levels, delays, 2)
    return float(t0), float(t1), float(t2)


def trip_level(t, vin, latch, q, window, vddd):
    """The comparator's trip: the input midway between the last clock edge that decides 0 and the first that
    decides 1, on a rising input ramp. Every earlier decision must be 0 and every later one 1."""
    t = np.asarray(t, float)
    edges = gsmeas.crossings(t, np.asarray(latch, float), vddd / 2, "rise")
    edges = edges[(edges >= window[0]) & (edges + DECISION_READ <= window[1])]
    if len(edges) < 8:
        raise MeasureError(f"{len(edges)} comparator clocks in the ramp window")
    decided = [gsmeas.logic_level(t, q, edge + DECISION_READ, vddd, "comparator output") for edge in edges]
    if True not in decided or False not in decided:
        raise MeasureError("the comparator did not trip inside its ramp")
    first = decided.index(True)
    if first == 0 or not all(decided[first:]) or any(decided[:first]):
        raise MeasureError("the comparator's decisions do not change exactly once along the ramp")
    return 0.5 * (gsmeas.at(t, vin, edges[first - 1]) + gsmeas.at(t, vin, edges[first]))


def dac_delay(t, clock, plate, vddd, window=DAC_EDGE_WINDOW):
    """From the comparator clock's rising edge to the DAC plate at half of its move, s."""
    t, plate = np.asarray(t, float), np.asarray(plate, float)
    edges = gsmeas.crossings(t, np.asarray(clock, float), vddd / 2, "rise")
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) != 1:
        raise MeasureError(f"{len(edges)} DAC clock edges in the window, one expected")
    start, final = gsmeas.at(t, plate, edges[0]), gsmeas.at(t, plate, window[1])
    if abs(final - start) < 0.05:
        raise MeasureError("the DAC plate did not move")
    cross = gsmeas.crossings(t, plate, 0.5 * (start + final), "rise" if final > start else "fall")
    cross = cross[cross > edges[0]]
    if len(cross) == 0:
        raise MeasureError("the DAC plate never reached half of its move")
    return float(cross[0] - edges[0])


# ----------------------------------------------------------------------------- runs

def read_echoes(path):
    """name = value lines that a deck echoed into its log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"no log {path}: {error}") from None
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([a-z0-9_.+-]+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            try:
                values[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                continue
    return values


def need(values, name):
    if name not in values or not math.isfinite(values[name]):
        raise MeasureError(f"the block simulation printed no {name}")
    return values[name]


def deck_text(source, header, netlist):
    """A bench deck with the corner's header and netlist, and its own includes made absolute, since it
    runs in the run folder."""
    lines = open(os.path.join(ROOT, source)).read().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    for line in lines[1:]:
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {os.path.join(ROOT, fields[1])}"
        out.append(line)
    return "\n".join(out) + "\n"


def capacitor_deck(sizes):
    """One cap_cmim of each size, top plate held at 0 V through a current sense, bottom plate driven."""
    lines = ["* model_caps: one cap_cmim of each size in the capacitor sets and the reference decoupling",
             "Vdrv drv 0 dc 0 ac 1"]
    for i, (w, l) in enumerate(sizes):
        lines += [f"XC{i} top{i} drv cap_cmim w={w * 1e6:.6g}u l={l * 1e6:.6g}u", f"Vs{i} top{i} 0 dc 0"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for i in range(len(sizes)):
        lines += [f"let c{i} = abs(imag(i(vs{i})))/(2*PI*1e6)", f'echo "unit_{i} = $&c{i}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def start(deck, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(process, name, folder):
    code = process.wait()
    text = open(os.path.join(folder, name + ".log")).read()
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line
           or "timestep too small" in line.lower() or "unable to open" in line.lower()
           or "no such vector" in line.lower() or "can't find" in line.lower()]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[0] if bad else f'exit {code}'}")


def run_each(decks, folder):
    """Runs (name, text) decks one after the other: signoff already runs a bench on every core."""
    for name, text in decks:
        finish(start(text, name, folder), name, folder)


def inputs():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set")
    return folder, os.path.abspath(header), os.path.abspath(netlist)


def block_parameters(folder, header, netlist):
    """Runs the block simulations and returns every model parameter, in SI units."""
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    temp = gsmeas._env_float("SIGNOFF_TEMP")

    netlist_text = open(netlist).read()
    units = capacitor_set(netlist_text)
    top = decoupling(open(os.path.join(ROOT, "spice/guistep.spice")).read())
    sizes = sorted({size for group in list(units.values()) + list(top.values()) for size in group})

    run_each([("model_amp", deck_text("benches/model_amp.sp", header, netlist)),
              ("model_cmp", deck_text("benches/model_cmp.sp", header, netlist)),
              ("model_dac", deck_text("benches/model_dac.sp", header, netlist)),
              ("model_track", deck_text("benches/model_track.sp", header, netlist)),
              ("model_caps", f"* model_caps\n.include {header}\n" + capacitor_deck(sizes).split("\n", 1)[1])],
              folder)

    p = {}
    unit = dict(zip(sizes, (need(read_echoes(os.path.join(folder, "model_caps.log")), f"unit_{i}")
                            for i in range(len(sizes)))))
    branch = {name: sum(unit[size] for size in group) for name, group in units.items()}
    for name, group in units.items():
        print(f"* gs_caps {name}: {len(group)} units, {branch[name] * 1e15:.2f} fF")
    p["cs_a"] = p["cs_b"] = 0.5 * (branch["cs_p"] + branch["cs_n"])
    p["cf_a"] = p["cf_b"] = 0.5 * (branch["cf_p"] + branch["cf_n"])
    total = {key: sum(unit[size] for size in group) for key, group in top.items()}
    p["c_ref"] = total["d"] + series(total["p"], total["n"])
    p["r_ref"] = reference_resistance(open(os.path.join(ROOT, "benches/conv_bench.inc")).read())

    amp = read_echoes(os.path.join(folder, "model_amp.log"))
    p["a0"] = need(amp, "a0")
    print(f"* open-loop gain at mid-scale {20 * math.log10(p['a0']):.2f} dB")
    p["vos_v"] = need(amp, "vos")
    p["cp_in"] = need(amp, "cp")
    p["vn_amp_v"] = need(amp, "vn_total")
    small = gsmeas.read_raw(os.path.join(folder, "model_step_small.raw"))[0]
    large = gsmeas.read_raw(os.path.join(folder, "model_step_large.raw"))[0]
    for plot, key in ((small, "tau_s"), (large, "slew_vps")):
        t = gsmeas.vector(plot, "time")
        vod = gsmeas.vector(plot, "v(outp)") - gsmeas.vector(plot, "v(outn)")
        p[key] = settling_tau(t, vod, STEP_EDGE) if key == "tau_s" else slew_rate(t, vod, STEP_EDGE)

    cmp = gsmeas.read_raw(os.path.join(folder, "model_cmp.raw"))[0]
    t = gsmeas.vector(cmp, "time")
    vin = gsmeas.vector(cmp, "v(cip)") - gsmeas.vector(cmp, "v(cin)")
    latch = gsmeas.vector(cmp, "v(latch)")
    p["cmp_hi_v"] = trip_level(t, vin, latch, gsmeas.vector(cmp, "v(xcb.cmph_l)"), UPPER_WINDOW, vddd)
    p["cmp_lo_v"] = trip_level(t, vin, latch, gsmeas.vector(cmp, "v(cmpl)"), LOWER_WINDOW, vddd)
    p["cmp_zero_v"] = trip_level(t, vin, latch, gsmeas.vector(cmp, "v(xcb.cmpz)"), ZERO_WINDOW, vddd)
    dac = gsmeas.read_raw(os.path.join(folder, "model_dac.raw"))[0]
    p["t_dac_s"] = dac_delay(gsmeas.vector(dac, "time"), gsmeas.vector(dac, "v(dclk)"),
                             gsmeas.vector(dac, "v(bsp)") - gsmeas.vector(dac, "v(bsn)"), vddd)

    track = gsmeas.read_raw(os.path.join(folder, "model_track.raw"))[0]
    t = gsmeas.vector(track, "time")
    sampled = 0.5 * (gsmeas.vector(track, "v(bsap)") + gsmeas.vector(track, "v(bfap)")
                     - gsmeas.vector(track, "v(bsan)") - gsmeas.vector(track, "v(bfan)"))
    pairs = tracking_delays(t, gsmeas.vector(track, "v(vd)"), sampled)
    print("* tracking delay (ns) at " + " ".join(f"{level:+.1f} V {delay * 1e9:.3f}" for level, delay in pairs))
    p["track_t0_s"], p["track_t1_s"], p["track_t2_s"] = fit_tracking(pairs)
    ron = read_echoes(os.path.join(folder, "model_track.log"))
    resistances = [need(ron, f"ron_at_{level}") for level in SWITCH_LEVELS]
    print("* input switch resistance (ohm) at " + " ".join(f"{level} V {r:.1f}" for level, r in
                                                         zip(SWITCH_LEVELS, resistances)))
    p["ron_in"] = sum(resistances) / len(resistances)
    p["temp_k"] = temp + 273.15
    return p


def check(p):
    """Every parameter present, finite and of the sign a working block gives."""
    missing = [name for name in NAMES if name not in p or not math.isfinite(p[name])]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    positive = [name for name in NAMES
                if name not in ("vos_v", "cmp_lo_v", "cmp_zero_v", "track_t1_s", "track_t2_s", "track_t0_s")]
    bad = [name for name in positive if p[name] <= 0]
    if bad or not p["cmp_lo_v"] < 0 < p["cmp_hi_v"]:
        raise MeasureError(f"parameters of the wrong sign: {', '.join(bad) or 'comparator trip levels'}")
    if not p["cmp_lo_v"] < p["cmp_zero_v"] < p["cmp_hi_v"]:
        raise MeasureError("the final-decision comparator does not trip between the other two")


def write(p, path):
    check(p)
    with open(path, "w") as f:
        for name in NAMES:
            f.write(f"{name} {p[name]:.6e}\n")


def main():
    folder, header, netlist = inputs()
    p = block_parameters(folder, header, netlist)
    write(p, os.path.join(folder, PARAMS))
    for name in NAMES:
        print(f"* {name} {p[name]:.6g}")
    return p


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"modelparams: {error}", file=sys.stderr)
        sys.exit(1)
