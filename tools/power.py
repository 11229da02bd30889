"""power bench (a command of the sign-off configuration): two conversions of the converter with its
co-simulated logic, and the synthesised gs_logic alone on the kit's standard-cell transistors driven by
the same clocks, reset and comparator decisions; every supply of both, averaged over the two conversion
frames and summed. Prints total_mw, vdda_mw and vddd_mw (the logic's supply is VDDD).

Runs in $SIGNOFF_DIR; includes $SIGNOFF_HEADER (models, corner, parameters) and $SIGNOFF_NETLIST (the
library's cells). Exits non-zero when a simulation fails or a figure can't be measured."""
import os
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

FRAME = 500e-9
LEVELS = (0.3, -0.1)          # the two conversions' differential inputs, V
START = 2.25e-6               # first sampling edge after reset (benches/conv_bench.inc)
STOP = START + 2 * FRAME

CONVERTER = """* power: the converter with co-simulated logic, two conversions
.include {header}
.include {netlist}
.include benches/conv_bench.inc
.option klu
acosim [d_cmpl d_cmph d_rst_n d_clks d_clkf] [d_n_fin d_n_arst d_n_sin d_n_ampb d_n_ampa d_ens d_enf d_done
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] gs_logic_cosim
.model gs_logic_cosim d_cosim simulation="ivlng" sim_args=["{root}/build/logic/gs_logic.vvp"] delay=100p
.param tf_lead=0 tf_per=15.625n
VVD vd 0 pwl(0 {l0} 2.27u {l0} 2.271u {l1})
.control
set num_threads=1
set filetype=binary
save v(vdda_s) i(vdda) v(vddd_s) i(vddd) v(cmph) v(cmpl)
tran 0.1n {stop} uic
write converter.raw v(vdda_s) i(vdda) v(vddd_s) i(vddd) v(cmph) v(cmpl)
.endc
.end
"""

LOGIC = """* power: the synthesised gs_logic alone on kit-cell transistors, same clocks, reset and decisions
.include {header}
.include {netlist}
.include {root}/build/logic/gs_logic_syn.spice
.option klu
.param tf_lead=0 tf_per=15.625n
VDDD vddd_s 0 pwl(0 0 50n {{vddd}})
RDDD vddd_s vddd 1
VCS clks_s 0 pulse(0 {{vddd}} 0.25u 0.2n 0.2n 249.8n 500n)
RCS clks_s clks 50
VCF clkf_s 0 pulse(0 {{vddd}} {{tf_per - tf_lead}} 0.2n 0.2n {{tf_per/2 - 0.2n}} {{tf_per}})
RCF clkf_s clkf 50
VRS rst_s 0 pwl(0 0 2.05u 0 2.0502u {{vddd}})
RRS rst_s rst_n 50
* the comparator decisions of the converter run, as recorded there
VH cmph 0 pwl({cmph})
VL cmpl 0 pwl({cmpl})
XL clkf clks rst_n cmph cmpl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done
+ enf ens n_ampa n_ampb n_sin n_arst n_fin vddd 0 gs_logic_syn
* loads: DOUT and DONE 10 fF each (the converter's pins); the phase generator's inputs about 5 fF each
{loads}
.control
set num_threads=1
set filetype=binary
save v(vddd_s) i(vddd)
tran 0.1n {stop} uic
write logic.raw v(vddd_s) i(vddd)
.endc
.end
"""


def pwl_of(t, v, vddd):
    """A logic waveform as PWL points with 100 ps edges, from its threshold crossings."""
    level = 0.0 if v[0] < vddd / 2 else vddd
    points = [(0.0, level)]
    up = gsmeas.crossings(t, v, vddd / 2, "rise")
    down = gsmeas.crossings(t, v, vddd / 2, "fall")
    for when, new in sorted([(x, vddd) for x in up] + [(x, 0.0) for x in down]):
        points += [(when - 50e-12, points[-1][1]), (when + 50e-12, new)]
    return " ".join(f"{a:.6e} {b:.4g}" for a, b in points)


def run(deck, name, folder):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    done = subprocess.run(["ngspice", "-b", path], cwd=os.getcwd(), capture_output=True, text=True)
    with open(os.path.join(folder, name + ".log"), "w") as f:
        f.write(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).splitlines()
           if line.lower().startswith("error") or "simulation(s) aborted" in line or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise MeasureError(f"ngspice failed on {name}.sp: {bad[0] if bad else done.returncode}")


def supply_mw(plot, source, node):
    t = gsmeas.vector(plot, "time")
    current = -gsmeas.vector(plot, f"i({source})")   # into the circuit from the source
    return gsmeas.average_power(t, gsmeas.vector(plot, f"v({node})"), current, START, STOP)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise MeasureError("$SIGNOFF_DIR, $SIGNOFF_HEADER and $SIGNOFF_NETLIST must be set")
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    root = os.getcwd()
    for need in ("build/logic/gs_logic.vvp", "build/logic/gs_logic_syn.spice"):
        if not os.path.exists(os.path.join(root, need)):
            raise MeasureError(f"{need} is not built (make logic)")
    stop = f"{STOP + 20e-9:.4e}"
    run(CONVERTER.format(header=header, netlist=netlist, root=root, l0=LEVELS[0], l1=LEVELS[1], stop=stop),
        "converter", folder)
    conv = gsmeas.read_raw(os.path.join(folder, "converter.raw"))[0]
    t = gsmeas.vector(conv, "time")
    loads = [f"CD{b} dout{b} 0 10f" for b in range(10)] + ["CDN done 0 10f"]
    loads += [f"CN{n} {n} 0 5f" for n in ("enf", "ens", "n_ampa", "n_ampb", "n_sin", "n_arst", "n_fin")]
    run(LOGIC.format(header=header, netlist=netlist, root=root, stop=stop, loads="\n".join(loads),
                     cmph=pwl_of(t, gsmeas.vector(conv, "v(cmph)"), vddd),
                     cmpl=pwl_of(t, gsmeas.vector(conv, "v(cmpl)"), vddd)), "logic", folder)
    logic = gsmeas.read_raw(os.path.join(folder, "logic.raw"))[0]
    vdda = supply_mw(conv, "vdda", "vdda_s")
    vddd_conv = supply_mw(conv, "vddd", "vddd_s")
    vddd_logic = supply_mw(logic, "vddd", "vddd_s")
    print(f"* converter VDDA {vdda:.4f} mW, converter VDDD {vddd_conv:.4f} mW, logic {vddd_logic:.4f} mW")
    print(f"vdda_mw = {vdda:.4f}")
    print(f"vddd_mw = {vddd_conv + vddd_logic:.4f}")
    print(f"total_mw = {vdda + vddd_conv + vddd_logic:.4f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
