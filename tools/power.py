"""power bench: the converter with co-simulated logic, and the synthesised gs_logic on kit-cell transistors."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import gsmeas  # noqa: E402
from gsmeas import MeasureError  # noqa: E402

FRAME = 500e-9
LEVELS = (0.3, -0.1)          # the two conversions' differential inputs, V
START = convdeck.FIRST_C0
STOP = START + 2 * FRAME
# The logic alone starts closer to its first sampling edge: its own reset needs a few cycles only.
LOGIC_C0 = 0.125e-6
SHIFT = START - LOGIC_C0       # a whole number of CLKF periods, so both runs see the same clock phase

LOGIC = """* power: the synthesised gs_logic alone on kit-cell transistors
.include {header}
.include {netlist}
.include {root}/build/logic/gs_logic_syn.spice
.option klu
VDDD vddd_s 0 pwl(0 0 20n {{vddd}})
RDDD vddd_s vddd 1
VCS clks_s 0 pulse(0 {{vddd}} {c0} 0.2n 0.2n 249.8n 500n)
RCS clks_s clks 50
VCF clkf_s 0 pulse(0 {{vddd}} 15.625n 0.2n 0.2n 7.6125n 15.625n)
RCF clkf_s clkf 50
VRS rst_s 0 pwl(0 0 50n 0 50.2n {{vddd}})
RRS rst_s rst_n 50
VH cmph 0 {cmph}
VL cmpl 0 {cmpl}
XL clkf clks rst_n cmph cmpl dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done
+ enf ens n_ampa n_ampb n_sin n_arst n_fin vddd 0 gs_logic_syn
* DOUT and DONE 10 fF each as at the converter's pins; the phase generator's inputs about 5 fF each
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


def pwl_of(t, v, vddd, shift=0.0, start=25e-9):
    """A logic waveform as PWL points with 100 ps edges at its threshold crossings, moved `shift` earlier.
    The run starts low and takes the level that the waveform has at `start` only then, after the supply
    ramp: an input high on an unpowered cell stopped the transient at its first nanoseconds."""
    up = gsmeas.crossings(t, v, vddd / 2, "rise")
    down = gsmeas.crossings(t, v, vddd / 2, "fall")
    level = 0.0 if v[0] < vddd / 2 else vddd
    points = []
    for when, new in sorted([(x, vddd) for x in up] + [(x, 0.0) for x in down]):
        when -= shift
        if when - 50e-12 <= start:
            level = new
            continue
        points += [(when - 50e-12, level), (when + 50e-12, new)]
        level = new
    first = points[0][1] if points else level
    head = [(0.0, 0.0)] + ([(start - 50e-12, 0.0), (start + 50e-12, first)] if first else [])
    return "pwl(" + " ".join(f"{a:.6e} {b:.4g}" for a, b in head + points) + ")"


def supply_mw(plot, source, node, start, stop):
    t = gsmeas.vector(plot, "time")
    current = -gsmeas.vector(plot, f"i({source})")   # into the circuit from the source
    return gsmeas.average_power(t, gsmeas.vector(plot, f"v({node})"), current, start, stop)


def main():
    folder, header, netlist = convdeck.signoff_inputs()
    vddd = gsmeas._env_float("SIGNOFF_VDDD")
    if not os.path.exists(os.path.join(os.getcwd(), "build/logic/gs_logic_syn.spice")):
        raise MeasureError("build/logic/gs_logic_syn.spice is not built (make logic)")

    # the converter, then the logic alone with the converter's own decisions
    saves = ["v(vdda_s)", "i(vdda)", "v(vddd_s)", "i(vddd)", "v(cmph)", "v(cmpl)"]
    vd = f"pwl(0 {LEVELS[0]} {START + 20e-9:.6e} {LEVELS[0]} {START + 21e-9:.6e} {LEVELS[1]})"
    convdeck.run(convdeck.converter_deck("power: the converter with co-simulated logic, two conversions",
                                         header, netlist, vd, saves, os.path.join(folder, "converter.raw"),
                                         f"{STOP + 20e-9:.4e}"), "converter", folder)
    conv = gsmeas.read_raw(os.path.join(folder, "converter.raw"))[0]
    t = gsmeas.vector(conv, "time")
    loads = [f"CD{b} dout{b} 0 10f" for b in range(10)] + ["CDN done 0 10f"]
    loads += [f"CN{n} {n} 0 5f" for n in ("enf", "ens", "n_ampa", "n_ampb", "n_sin", "n_arst", "n_fin")]
    convdeck.run(LOGIC.format(header=header, netlist=netlist, root=os.getcwd(), c0=f"{LOGIC_C0:.6e}",
                              stop=f"{STOP - SHIFT + 20e-9:.4e}", folder=folder, loads="\n".join(loads),
                              cmph=pwl_of(t, gsmeas.vector(conv, "v(cmph)"), vddd, SHIFT),
                              cmpl=pwl_of(t, gsmeas.vector(conv, "v(cmpl)"), vddd, SHIFT)), "logic", folder)
    alone = gsmeas.read_raw(os.path.join(folder, "logic.raw"))[0]
    vdda = supply_mw(conv, "vdda", "vdda_s", START, STOP)
    vddd_conv = supply_mw(conv, "vddd", "vddd_s", START, STOP)
    vddd_logic = supply_mw(alone, "vddd", "vddd_s", START - SHIFT, STOP - SHIFT)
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
