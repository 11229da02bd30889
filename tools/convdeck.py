"""Whole-converter decks for the command benches (power, settle): the converter with its co-simulated
logic in the bench surroundings of benches/conv_bench.inc, written and run by a script because each run
needs its own ngspice process (the co-simulated Icarus image cannot be reused after a `reset`)."""
import os
import subprocess

from gsmeas import MeasureError

CONVERTER = """* {title}
.include {header}
.include {netlist}
.include benches/conv_bench.inc
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/logic/gs_logic.vvp"] delay=100p
.param tf_lead={tf_lead} tf_per={tf_per}
VVD vd 0 {vd}
.control
set num_threads=1
set filetype=binary
save {saves}
option reltol=1e-3
set xtrtol=7
tran {step} {stop} uic
write {raw} {saves}
.endc
.end
"""


def signoff_inputs():
    """The run folder, header and netlist that the sign-off gives a command bench."""
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set")
    if not os.path.exists(os.path.join(os.getcwd(), "build/logic/gs_logic.vvp")):
        raise MeasureError("build/logic/gs_logic.vvp is not built (make logic)")
    return folder, header, netlist


def converter_deck(title, header, netlist, vd, saves, raw, stop, tf_lead="0", tf_per="15.625n", step="0.5n"):
    return CONVERTER.format(title=title, header=header, netlist=netlist, root=os.getcwd(), vd=vd,
                            saves=" ".join(saves), raw=raw, stop=stop, tf_lead=tf_lead, tf_per=tf_per, step=step)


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
           or "timestep too small" in line.lower() or "can not be reused" in line or "mismatched xspice" in line.lower()]
    if code != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[0] if bad else f'exit {code}'}")


def run(deck, name, folder):
    finish(start(deck, name, folder), name, folder)
