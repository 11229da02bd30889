"""power bench (a command of the sign-off configuration): two conversions of the converter with its
co-simulated logic, and the synthesised gs_logic alone on the kit's standard-cell transistors driven by
the same clocks, reset and comparator decisions; every supply of both, averaged over the two conversion
frames and summed. Prints total_mw, vdda_mw and vddd_mw (the logic's supply is VDDD).

Runs in $SIGNOFF_DIR; includes $SIGNOFF_HEADER (models, corner, parameters) and $SIGNOFF_NETLIST (the
library's cells). Exits non-zero when a simulation fails or a figure can't be measured."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

FRAME = 500e-9
LEVELS = (0.3, -0.1)          # the two conversions' differential inputs, V
START = 0.75e-6               # first sampling edge after reset (benches/conv_bench.inc)
STOP = START + 2 * FRAME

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
VRS rst_s 0 pwl(0 0 0.45u 0 0.4502u {{vddd}})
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
tran 0.1n {stop} 0 1n uic
write {folder}/logic.raw v(vddd_s) i(vddd)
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


def supply_mw(plot, source, node):
    t = gsmeas.vector(plot, "time")
    current = -gsmeas.vector(plot, f"i({source})")   # into the circuit from the source
    return gsmeas.average_power(t, gsmeas.vector(plot, f"v({node})"), current, START, STOP)


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    if not os.path.exists(os.path.join(os.getcwd(), "build/logic/gs_logic_syn.spice")):
        raise MeasureError("build/logic/gs_logic_syn.spice is not built (make logic)")
    stop = f"{STOP + 20e-9:.4e}"
    saves = ["v(vdda_s)", "i(vdda)", "v(vddd_s)", "i(vddd)", "v(cmph)", "v(cmpl)"]
    vd = f"pwl(0 {LEVELS[0]} 0.77u {LEVELS[0]} 0.771u {LEVELS[1]})"
    convdeck.run(convdeck.converter_deck("power: the converter with co-simulated logic, two conversions",
                                         header, netlist, vd, saves, os.path.join(folder, "converter.raw"), stop), "converter", folder)
    conv = gsmeas.read_raw(os.path.join(folder, "converter.raw"))[0]
    t = gsmeas.vector(conv, "time")
    loads = [f"CD{b} dout{b} 0 10f" for b in range(10)] + ["CDN done 0 10f"]
    loads += [f"CN{n} {n} 0 5f" for n in ("enf", "ens", "n_ampa", "n_ampb", "n_sin", "n_arst", "n_fin")]
    convdeck.run(LOGIC.format(header=header, netlist=netlist, root=os.getcwd(), stop=stop, folder=folder, loads="\n".join(loads),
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
