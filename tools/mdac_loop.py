"""mdac_loop bench: the amplifier's differential loop gain on the converter's own step-1 and step-2 networks.

gs_core and guistep are taken from their own files with the phase generator removed, so every switch, capacitor
and comparator stays as the converter has it, and its switch nets are held at the DC levels of an amplifying
step. The loop is broken at the amplifier's input pins, and the loop gain is combined from a voltage and a
current injection there: T = (Tv Ti - 1) / (Tv + Ti + 2).
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import convdeck  # noqa: E402
import loopgain  # noqa: E402
from gsmeas import MeasureError  # noqa: E402
from loopgain import LoopError  # noqa: E402

CORE, TOP = "spice/gs_core.spice", "spice/guistep.spice"
PHASE_INSTANCE = "xph"
AMPLIFIER_INSTANCE = "xota"
AMPLIFIER_SIDE = ("amp_inp", "amp_inn")
NETWORK_SIDE = ("inp", "inn")

# Switch nets that are on in each amplifying step; every other output of gs_phase is off.
STEPS = {
    "step1": ("ampa", "fo", "obx", "tcmb", "cout"),
    "step2": ("ampb", "fb", "fo", "tcma", "dneg", "cout"),
}
OUTPUTS = (0.0, 0.5, -0.5)
# Capacitive feedback factor of the summing-node servos, Cf / (Cs + Cf + input): the DC path sets the
# operating point where the capacitors would, and its 10 Mohm leaves it below 20 kHz.
SERVO_BETA = 0.45


def logical_lines(text):
    """The SPICE text as lines with every '+' continuation joined to its line, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line with no line before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(text, name):
    """(ports, body lines) of subcircuit `name` in a SPICE text."""
    ports, body, inside = None, [], False
    for line in logical_lines(text):
        fields = line.lower().split()
        if fields[0] == ".subckt" and len(fields) > 1 and fields[1] == name:
            if ports is not None:
                raise MeasureError(f"subcircuit {name} is defined twice")
            ports, inside = fields[2:], True
        elif inside and fields[0] == ".ends":
            inside = False
        elif inside:
            body.append(line.lower())
    if ports is None:
        raise MeasureError(f"no subcircuit {name}")
    if inside:
        raise MeasureError(f"subcircuit {name} has no .ends")
    return ports, body


def take_instance(body, name):
    """(nodes, cell, rest of the body) for the one instance `name` of a body."""
    found = [line for line in body if line.split()[0] == name]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} instances named {name}, not one")
    fields = found[0].split()
    if any("=" in field for field in fields):
        raise MeasureError(f"instance {name} has parameters")
    return fields[1:-1], fields[-1], [line for line in body if line.split()[0] != name]


def used_nodes(body):
    nodes = set()
    for line in body:
        nodes.update(field for field in line.split()[1:] if "=" not in field)
    return nodes


def stepped_circuits(core_text, top_text):
    """gs_core and guistep without the phase generator, as subcircuits gs_core_step and guistep_step.

    Returns (SPICE text, ports of guistep_step, switch nets). The switch nets that gs_phase drove become
    ports, and the amplifier's input pins leave the summing nodes: gs_ota sees AMPLIFIER_SIDE while the
    network keeps NETWORK_SIDE, both ports, for the injection between them."""
    ports, body = subcircuit(core_text, "gs_core")
    phase_nodes, phase_cell, body = take_instance(body, PHASE_INSTANCE)
    if phase_cell != "gs_phase":
        raise MeasureError(f"{PHASE_INSTANCE} is a {phase_cell}, not gs_phase")
    switches = [node for node in phase_nodes if node not in ports]
    amplifier, amplifier_cell, body = take_instance(body, AMPLIFIER_INSTANCE)
    if amplifier_cell != "gs_ota" or tuple(amplifier[2:4]) != NETWORK_SIDE:
        raise MeasureError(f"{AMPLIFIER_INSTANCE} is not gs_ota on {' '.join(NETWORK_SIDE)}")
    amplifier[2:4] = AMPLIFIER_SIDE
    body.append(" ".join([AMPLIFIER_INSTANCE] + amplifier + [amplifier_cell]))
    nodes = used_nodes(body)
    for net in NETWORK_SIDE:
        if net not in nodes:
            raise MeasureError(f"gs_core has no summing node {net}")
    added = switches + list(NETWORK_SIDE) + list(AMPLIFIER_SIDE)
    core_ports = [port for port in ports if port in nodes] + added

    top_ports, top_body = subcircuit(top_text, "guistep")
    core_nodes, core_cell, top_body = take_instance(top_body, "xcore")
    if core_cell != "gs_core" or len(core_nodes) != len(ports):
        raise MeasureError("guistep's xcore is not a gs_core with its ports")
    mapping = dict(zip(ports, core_nodes))
    top_body.append(" ".join(["xcore"] + [mapping.get(port, port) for port in core_ports] + ["gs_core_step"]))
    top_nodes = used_nodes(top_body)
    step_ports = [port for port in top_ports if port in top_nodes] + added

    text = "\n".join([f".subckt gs_core_step {' '.join(core_ports)}", *body, ".ends gs_core_step",
                      f".subckt guistep_step {' '.join(step_ports)}", *top_body, ".ends guistep_step", ""])
    return text, step_ports, switches


def complement(net, switches):
    """The PMOS-gate net of a switch net, or None where gs_phase gives it none."""
    return net + "b" if net + "b" in switches else None


def levels(switches, on):
    """{switch net: 1 or 0} for a step whose on-nets are `on`; complements follow their net."""
    unknown = [net for net in on if net not in switches]
    if unknown:
        raise MeasureError(f"no switch net {' '.join(unknown)} in gs_phase's outputs")
    result = {}
    for net in switches:
        if net in result:
            continue
        result[net] = 1 if net in on else 0
        partner = complement(net, switches)
        if partner:
            result[partner] = 1 - result[net]
    return result


# The break: Vz in series between the amplifier side and the network side for Tv, Iz into the amplifier
# side for Ti, both differential.
PROBE = """* Injection at the amplifier's input pins: Vz in series for Tv, Iz into the amplifier side for Ti.
VZP amp_inp inp dc 0 ac 0
VZN amp_inn inn dc 0 ac 0
IZP 0 amp_inp dc 0 ac 0
IZN 0 amp_inn dc 0 ac 0"""

INJECT = """  alter vzp acmag = 0.5
  alter vzn acmag = -0.5
  alter izp acmag = 0
  alter izn acmag = 0
  ac dec 40 {start} {stop}
  let va = v(amp_inp) - v(amp_inn)
  let vb = v(inp) - v(inn)
  wrdata {table}_v.txt va vb
  alter vzp acmag = 0
  alter vzn acmag = 0
  alter izp acmag = 1
  alter izn acmag = -1
  ac dec 40 {start} {stop}
  let iz = 0.5*(i(vzp) - i(vzn))
  wrdata {table}_i.txt iz"""


def inject(table, start="1e3", stop="2e9"):
    """The .control lines of one case's two injections, writing TABLE_v.txt and TABLE_i.txt."""
    return INJECT.format(table=table, start=start, stop=stop)


DECK = """* mdac_loop: {step}, the amplifier's loop broken at its inputs on the converter's own network
.include {header}
.include {netlist}
.include spice/gs_ota.spice
.include {circuits}
.param vodt=0
* Bench sources: supplies 1 ohm, REFP/REFN 50 ohm, VCM 1 kohm, VIN 500 ohm a side at 0.6 V.
VDDA vdda_s 0 {{vdd}}
RDDA vdda_s vdda 1
VDDD vddd_s 0 {{vddd}}
RDDD vddd_s vddd 1
VRP refp_s 0 0.85
RRP refp_s refp 50
VRN refn_s 0 0.35
RRN refn_s refn 50
VCM vcm_s 0 0.6
RCM vcm_s vcm 1k
VVP vinp_s 0 0.6
RVP vinp_s vinp 500
VVN vinn_s 0 0.6
RVN vinn_s vinn 500
* Switch nets at the step's levels, each through 50 ohm.
{drives}
XDUT {ports} guistep_step
{probe}
* Operating point. The summing nodes have no DC path but leakage: each is held through 10 Mohm at VCMI
* plus the capacitive divider's share of the output's distance from its target. The CMFB control nodes
* are held through 10 Mohm at their switched-capacitor steady state. The comparators' SR latches are
* pulled into the states of D = 0 (upper below, lower above), which selects VCM for the DAC.
BSP sp 0 V = v(xdut.xcore.vcmi) + {beta}*(v(xdut.xcore.outp) - v(xdut.xcore.outn) - vodt)/2
BSN sn 0 V = v(xdut.xcore.vcmi) - {beta}*(v(xdut.xcore.outp) - v(xdut.xcore.outn) - vodt)/2
RSP sp inp 10Meg
RSN sn inn 10Meg
BC2 c2 0 V = v(xdut.xcore.xota.bp) + 0.5*(v(xdut.xcore.outp) + v(xdut.xcore.outn)) - v(vcm)
RC2 c2 xdut.xcore.xota.vcm2 10Meg
BC1 c1 0 V = v(xdut.xcore.xota.xcore.vbn) + 0.5*(v(xdut.xcore.xota.xcore.o1p) + v(xdut.xcore.xota.xcore.o1n)) - v(xdut.xcore.xota.xcore.vo1r)
RC1 c1 xdut.xcore.xota.vcm1 10Meg
RLH vdda xdut.xcore.xcmp.xcmph.qbi 100Meg
RLL xdut.xcore.xcmp.xcmpl.qbi 0 100Meg
RLZ vdda xdut.xcore.xcmp.xcmpz.qbi 100Meg
.nodeset v(xdut.xcore.outp)={{0.6+vodt/2}} v(xdut.xcore.outn)={{0.6-vodt/2}} v(inp)=0.5 v(inn)=0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* For each output level: the operating point, then Tv (Vz = +-1/2) and Ti (Iz = +-1) from it. Where Newton
* fails, ngspice falls back on a transient operating point that can land far off, so a case writes its
* tables only with the output within 5 mV of its target, the input common mode within 10 mV of VCMI and
* the output common mode within 50 mV of VCM.
foreach vt {outputs}
  alterparam vodt = $vt
  reset
  op
  let vod = v(xdut.xcore.outp) - v(xdut.xcore.outn)
  let vocm = 0.5*(v(xdut.xcore.outp) + v(xdut.xcore.outn))
  let vicm = 0.5*(v(inp) + v(inn)) - v(xdut.xcore.vcmi)
  echo "op {step} vod $vt: vod $&vod vocm $&vocm vicm-vcmi $&vicm"
  if abs(vod - $vt) < 5e-3 & abs(vicm) < 1e-2 & abs(vocm - v(vcm)) < 0.05
{inject}
  else
    echo "mdac_loop: the operating point at vod = $vt V is off its targets, so no tables"
  end
end
.endc
.end
"""


def deck(step, folder, header, netlist, circuits, ports, switches):
    values = levels(switches, STEPS[step])
    drives = []
    for net in switches:
        drives.append(f"V_{net} {net}_s 0 {{vddd*{values[net]}}}")
        drives.append(f"R_{net} {net}_s {net} 50")
    return DECK.format(step=step, folder=folder, header=header, netlist=netlist, circuits=circuits, drives="\n".join(drives),
                       ports=" ".join("0" if port == "vss" else port for port in ports), probe=PROBE,
                       inject=inject(f"{folder}/{step}_vod{{$vt}}"), beta=SERVO_BETA, outputs=" ".join(f"{v:g}" for v in OUTPUTS))


# ----------------------------------------------------------------------------- loop gain

def two_injection(tv, ti):
    """The loop gain from the voltage injection's Tv and the current injection's Ti (Tian's formula)."""
    tv, ti = np.asarray(tv, dtype=complex), np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2
    if np.any(np.abs(denominator) == 0):
        raise LoopError("Tv + Ti + 2 is zero")
    return (tv * ti - 1) / denominator


def injections(voltage_table, current_table):
    """(frequency, Tv, Ti) from the two tables of one case: va, vb (the amplifier and network sides of the
    series source, differential) and iz, half the difference of the two series sources' currents with the
    current injected at +-1 A into the amplifier side."""
    frequency, voltages = loopgain.read_table(voltage_table)
    current_frequency, currents = loopgain.read_table(current_table)
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency, rtol=1e-9):
        raise LoopError(f"{voltage_table} and {current_table} are on different frequencies")
    for name, vectors in (("va", voltages), ("vb", voltages), ("iz", currents)):
        if name not in vectors:
            raise LoopError(f"no vector {name}")
    if np.any(np.abs(voltages["va"]) == 0) or np.any(np.abs(1 - currents["iz"]) == 0):
        raise LoopError("an injection that drove nothing")
    tv = -voltages["vb"] / voltages["va"]
    iz = currents["iz"]
    return frequency, tv, iz / (1 - iz)


def case_margin(folder, case):
    frequency, tv, ti = injections(os.path.join(folder, case + "_v.txt"), os.path.join(folder, case + "_i.txt"))
    return loopgain.margin(frequency, *loopgain.magnitude_phase(two_injection(tv, ti)))


def cases():
    return [f"{step}_vod{v:g}" for step in STEPS for v in OUTPUTS]


def figures(folder):
    """(case, phase margin in deg, crossover in Hz) of every case whose tables are in folder."""
    return [(case, *case_margin(folder, case)) for case in cases()]


def main():
    folder, header, netlist = convdeck.signoff_inputs(logic=False)
    core_text, top_text = (open(path).read() for path in (CORE, TOP))
    circuits, ports, switches = stepped_circuits(core_text, top_text)
    circuits_path = os.path.join(folder, "mdac_loop_circuits.spice")
    with open(circuits_path, "w") as f:
        f.write("* gs_core and guistep without gs_phase, written by tools/mdac_loop.py\n" + circuits)
    runs = [(step, convdeck.start(deck(step, folder, header, netlist, circuits_path, ports, switches), step, folder))
            for step in STEPS]
    for step, process in runs:
        convdeck.finish(process, step, folder)
    results = figures(folder)
    for case, pm, crossover in results:
        print(f"* {case}: phase margin {pm:.2f} deg, crossover {crossover / 1e6:.2f} MHz")
    for _, pm, _ in results:
        print(f"pm_deg = {pm:.4f}")
    print(f"ugf_mhz = {max(crossover for _, _, crossover in results) / 1e6:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, LoopError) as error:
        print(f"mdac_loop: {error}", file=sys.stderr)
        sys.exit(1)
