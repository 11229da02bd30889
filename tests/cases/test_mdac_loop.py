"""Short tests of mdac_loop: the opened converter netlist and the two-injection loop gain (tools/mdac_loop.py)."""
import os
import subprocess
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import loopgain  # noqa: E402
import mdac_loop  # noqa: E402
from gsmeas import MeasureError  # noqa: E402
from loopgain import LoopError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
FREQUENCY = np.logspace(3, 10, 281)


def project_circuits():
    texts = [open(os.path.join(ROOT, path)).read() for path in (mdac_loop.CORE, mdac_loop.TOP)]
    return texts, mdac_loop.stepped_circuits(*texts)


# ----------------------------------------------------------------------------- the opened netlist

def test_phase_generator_removed_and_its_nets_made_ports():
    (core, _), (text, ports, switches) = project_circuits()
    assert " gs_phase" not in text and "xph " not in text
    core_ports, core_body = mdac_loop.subcircuit(text, "gs_core_step")
    _, original = mdac_loop.subcircuit(core, "gs_core")
    # every other instance of gs_core is kept, the amplifier's alone with new input pins
    assert len(core_body) == len(original) - 1
    amplifier = [line for line in core_body if line.startswith("xota ")][0].split()
    assert amplifier[3:5] == ["amp_inp", "amp_inn"]
    assert {"ampa", "ampab", "obx", "cmck", "latch", "fsel"} <= set(switches)
    assert set(switches) <= set(core_ports) and set(switches) <= set(ports)
    for pin in ("inp", "inn", "amp_inp", "amp_inn"):
        assert pin in ports
    # the clock and logic pins drove gs_phase alone, so they are gone
    assert "clks" not in ports and "enf" not in ports
    top_ports, top_body = mdac_loop.subcircuit(text, "guistep_step")
    assert top_ports == ports
    assert sum(line.startswith("xdr") or line.startswith("xdv") for line in top_body) == 5


def test_garbled_netlists_refused():
    (core, top), _ = project_circuits()
    with pytest.raises(MeasureError):
        mdac_loop.stepped_circuits(core.replace("XPH ", "XPHASE "), top)
    with pytest.raises(MeasureError):
        mdac_loop.stepped_circuits(core.replace(" gs_phase", " gs_clock"), top)
    with pytest.raises(MeasureError):
        mdac_loop.stepped_circuits(core.replace("XOTA VDDA VSS inp inn", "XOTA VDDA VSS inn inp"), top)
    with pytest.raises(MeasureError):
        mdac_loop.stepped_circuits(core.replace(".ends gs_core", ""), top)
    with pytest.raises(MeasureError):
        mdac_loop.stepped_circuits(core, top.replace("gs_core", "gs_other"))


def test_step_levels():
    _, (_, _, switches) = project_circuits()
    step1 = mdac_loop.levels(switches, mdac_loop.STEPS["step1"])
    assert step1["ampa"] == 1 and step1["ampab"] == 0
    assert step1["ampb"] == 0 and step1["ampbb"] == 1
    assert step1["obx"] == 1 and step1["obs"] == 0 and step1["fb"] == 0
    assert step1["latch"] == 0 and step1["rstg"] == 0 and step1["rstgb"] == 1
    step2 = mdac_loop.levels(switches, mdac_loop.STEPS["step2"])
    assert step2["ampb"] == 1 and step2["dneg"] == 1 and step2["tcma"] == 1 and step2["obx"] == 0
    with pytest.raises(MeasureError):
        mdac_loop.levels(switches, ("ampa", "ampc"))


# ----------------------------------------------------------------------------- the loop gain

def bilateral(h, za, zb):
    """Tv and Ti of a loop broken between an amplifier input of impedance za and a network that returns
    -h times the amplifier's input behind zb; the true loop gain is h za / (za + zb)."""
    r = za / zb
    return h + 1 / r, (1 + h) * r


def test_two_injection_known_answer():
    s = 2j * np.pi * FREQUENCY
    h = 5000 / ((1 + s / (2 * np.pi * 2e4)) * (1 + s / (2 * np.pi * 3e8)))
    za = 1 / (1 / 20e3 + s * 1e-12)
    zb = 5e3 + 1 / (s * 2e-12)
    tv, ti = bilateral(h, za, zb)
    exact = h * za / (za + zb)
    assert np.allclose(mdac_loop.two_injection(tv, ti), exact, rtol=1e-9)
    # each injection alone, or Ti with its sign swapped, is off by far more than the figure's resolution
    want = loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(exact))[0]
    for wrong in (tv, mdac_loop.two_injection(tv, -ti)):
        assert abs(loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(wrong))[0] - want) > 2


def write_case(folder, case, va, vb, iz, frequency=FREQUENCY):
    loopgain_rows = [" ".join(f"{x:.12e}" for x in (f, a.real, a.imag, b.real, b.imag))
                     for f, a, b in zip(frequency, va, vb)]
    (folder / f"{case}_v.txt").write_text("\n".join(["frequency va va vb vb"] + loopgain_rows) + "\n")
    rows = [" ".join(f"{x:.12e}" for x in (f, i.real, i.imag)) for f, i in zip(frequency, iz)]
    (folder / f"{case}_i.txt").write_text("\n".join(["frequency iz iz"] + rows) + "\n")


def case_tables(folder, case, pole2):
    """Tables of a loop with a second pole at pole2 and a finite amplifier input, as the deck writes them."""
    s = 2j * np.pi * FREQUENCY
    h = 3000 / ((1 + s / (2 * np.pi * 2e4)) * (1 + s / (2 * np.pi * pole2)))
    za = 1 / (1 / 50e3 + s * 0.5e-12)
    zb = 2e3 + 1 / (s * 1e-12)
    tv, ti = bilateral(h, za, zb)
    va = np.ones_like(tv)
    write_case(folder, case, va, -tv * va, ti / (1 + ti))
    return loopgain.margin(FREQUENCY, *loopgain.magnitude_phase(h * za / (za + zb)))


@pytest.mark.parametrize("order", [1, -1])
def test_figures_every_case_in_order(tmp_path, order):
    poles = np.linspace(60e6, 300e6, len(mdac_loop.cases()))[::order]
    want = [case_tables(tmp_path, case, pole) for case, pole in zip(mdac_loop.cases(), poles)]
    got = mdac_loop.figures(tmp_path)
    assert [case for case, _, _ in got] == mdac_loop.cases()
    for (_, pm, crossover), (want_pm, want_crossover) in zip(got, want):
        assert pm == pytest.approx(want_pm, abs=1e-3)
        assert crossover == pytest.approx(want_crossover, rel=1e-4)
    # the worst and best cases differ, so a case read twice or dropped would show
    assert max(pm for _, pm, _ in got) - min(pm for _, pm, _ in got) > 10


def test_missing_or_garbled_tables_refused(tmp_path):
    case = mdac_loop.cases()[0]
    case_tables(tmp_path, case, 1e8)
    (tmp_path / f"{case}_i.txt").unlink()
    with pytest.raises(LoopError):
        mdac_loop.case_margin(tmp_path, case)
    write_case(tmp_path, case, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY)), np.zeros(len(FREQUENCY)),
               frequency=FREQUENCY)
    (tmp_path / f"{case}_i.txt").write_text((tmp_path / f"{case}_i.txt").read_text().replace("iz iz", "ix ix"))
    with pytest.raises(LoopError):
        mdac_loop.case_margin(tmp_path, case)
    write_case(tmp_path, case, np.ones(len(FREQUENCY)), np.ones(len(FREQUENCY)), np.zeros(len(FREQUENCY)))
    text = (tmp_path / f"{case}_i.txt").read_text().splitlines()
    (tmp_path / f"{case}_i.txt").write_text("\n".join(text[:-5]) + "\n")
    with pytest.raises(LoopError):
        mdac_loop.case_margin(tmp_path, case)
    with pytest.raises(LoopError):
        mdac_loop.figures(tmp_path / "nothing")


# ----------------------------------------------------------------------------- the deck's own injection

KNOWN_LOOP = """* known loop: mdac_loop's probe on a differential loop whose gain a replica gives
{probe}
* amplifier side: 20 kohm and 1 pF in, 5 mS into 200 kohm and 0.5 pF out, inverting
RAP amp_inp 0 20k
CAP amp_inp 0 1p
GP op 0 amp_inp 0 5m
ROP op 0 200k
COP op 0 0.5p
RAN amp_inn 0 20k
CAN amp_inn 0 1p
GN on 0 amp_inn 0 5m
RON on 0 200k
CON on 0 0.5p
* network: 5 kohm from each output to its summing node, 0.3 pF there
RFP op inp 5k
CBP inp 0 0.3p
RFN on inn 5k
CBN inn 0 0.3p
* replica of one half, broken with the amplifier's input impedance on the return side
VD a2 0 dc 0 ac 1
RA2 a2 0 20k
G2 o2 0 a2 0 5m
RO2 o2 0 200k
CO2 o2 0 0.5p
RF2 o2 b2 5k
CB2 b2 0 0.3p
RA3 b2 0 20k
CA3 b2 0 1p
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e10
let tt = -v(b2)/v(a2)
wrdata {folder}/replica.txt tt
{inject}
.endc
.end
"""


def test_deck_injection_on_a_known_loop(tmp_path):
    deck = tmp_path / "known.sp"
    deck.write_text(KNOWN_LOOP.format(probe=mdac_loop.PROBE, folder=tmp_path,
                                      inject=mdac_loop.inject(f"{tmp_path}/known", start="1e3", stop="1e10")))
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    frequency, tv, ti = mdac_loop.injections(tmp_path / "known_v.txt", tmp_path / "known_i.txt")
    _, replica = loopgain.read_table(tmp_path / "replica.txt")
    exact = replica["tt"]
    assert np.allclose(mdac_loop.two_injection(tv, ti), exact, rtol=1e-4)
    want = loopgain.margin(frequency, *loopgain.magnitude_phase(exact))[0]
    assert 20 < want < 40
    assert mdac_loop.case_margin(tmp_path, "known")[0] == pytest.approx(want, abs=1e-3)
    assert abs(loopgain.margin(frequency, *loopgain.magnitude_phase(tv))[0] - want) > 50
