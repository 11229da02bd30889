"""Whole-converter decks for the command benches (power, settle), one ngspice process a run: the
co-simulated Icarus image cannot be reused after a `reset`."""
import os
import subprocess

from gsmeas import CLKF_PERIOD, MeasureError

CONVERTER = """* {title}
.include {header}
.include {netlist}
.include benches/conv_bench.inc
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/logic/gs_logic.vvp"] delay=100p
.param tf_lead={tf_lead} tf_per={tf_per}
VCS clks_s 0 {clks}
VCF clkf_s 0 {clkf}
VVD vd 0 {vd}
.control
set num_threads=1
set filetype=binary
save {saves}
option reltol={reltol}{chgtol}
set xtrtol={xtrtol}
tran {step} {stop} uic
write {raw} {saves}
.endc
.end
"""

PERIOD = CLKF_PERIOD
FRAME_CYCLES = 32
FIRST_C0 = 0.75e-6          # first sampling edge after reset (benches/conv_bench.inc)
EDGE = 0.2e-9
CLKS_HIGH = 250e-9


def clock_edges(conversions, lead=0.0, stretch=None, first=FIRST_C0, period=PERIOD):
    """Rising edges (CLKS, CLKF) for a run of `conversions` frames from the first sampling edge `first`.
    CLKF leads each CLKS edge by `lead` (negative: lags). stretch maps (conversion, cycle) to extra time
    added to that cycle's low phase, which delays every later edge of both clocks."""
    stretch = stretch or {}
    for (n, cycle), extra in stretch.items():
        if not (0 <= n < conversions and 0 <= cycle < FRAME_CYCLES and extra >= 0):
            raise MeasureError(f"stretch of cycle {cycle} in conversion {n} by {extra} s is not in the run")
    clkf = [first - lead - k * period for k in range(int((first - lead) / period), 0, -1)]
    clks = []
    start = first
    for n in range(conversions):
        clks.append(start)
        offset = 0.0
        for cycle in range(FRAME_CYCLES):
            clkf.append(start - lead + cycle * period + offset)
            offset += stretch.get((n, cycle), 0.0)
        start += FRAME_CYCLES * period + offset
    clks.append(start)
    clkf += [start - lead + k * period for k in range(FRAME_CYCLES)]
    return clks, [t for t in clkf if t > 0]


def pwl(rises, high, level="{vddd}"):
    """A PWL clock of 200 ps edges that rises at each time in `rises` and stays high for `high`."""
    points = ["0 0"]
    for t in rises:
        points += [f"{t:.6e} 0", f"{t + EDGE:.6e} {level}", f"{t + high:.6e} {level}", f"{t + high + EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def signoff_inputs(logic=True):
    """The run folder, header and netlist that the sign-off gives a command bench; logic: the bench
    co-simulates gs_logic, which must be built."""
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set")
    if logic and not os.path.exists(os.path.join(os.getcwd(), "build/logic/gs_logic.vvp")):
        raise MeasureError("build/logic/gs_logic.vvp is not built (make logic)")
    return folder, header, netlist


def converter_deck(title, header, netlist, vd, saves, raw, stop, tf_lead="0", tf_per="15.625n", step="0.5n",
                   clocks=None, reltol="1e-3", chgtol=None, xtrtol=7):
    """The converter in its bench surroundings. clocks, if given, is a (CLKS, CLKF) pair of rising-edge
    lists from clock_edges; otherwise both are the bench's periodic pulses. xtrtol scales the truncation
    error that a time step may leave (ngspice's default 7; smaller takes shorter steps)."""
    if clocks is None:
        clks = "pulse(0 {vddd} 0.25u 0.2n 0.2n 249.8n 500n)"
        clkf = "pulse(0 {vddd} {tf_per - tf_lead} 0.2n 0.2n {tf_per/2 - 0.2n} {tf_per})"
    else:
        clks, clkf = pwl(clocks[0], CLKS_HIGH), pwl(clocks[1], PERIOD / 2)
    return CONVERTER.format(title=title, header=header, netlist=netlist, root=os.getcwd(), vd=vd, clks=clks,
                            clkf=clkf, saves=" ".join(saves), raw=raw, stop=stop, step=step, reltol=reltol,
                            chgtol=f" chgtol={chgtol}" if chgtol else "", xtrtol=xtrtol,
                            tf_lead=tf_lead, tf_per=tf_per)


def start(deck, name, folder):
    """Write NAME.sp in folder and start ngspice on it; returns the process."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = open(os.path.join(folder, name + ".log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=os.getcwd(), stdout=log, stderr=subprocess.STDOUT)


def finish(process, name, folder):
    """Wait for a run and fail on any sign of a failed simulation."""
    code = process.wait()
    text = open(os.path.join(folder, name + ".log")).read()
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line
           or "timestep too small" in line.lower() or "can not be reused" in line or "mismatched xspice" in line.lower()
           or "unable to open" in line.lower()]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[0] if bad else f'exit {code}'}")


def run(deck, name, folder):
    finish(start(deck, name, folder), name, folder)
