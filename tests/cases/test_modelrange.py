"""Short tests of the model-range check (tools/modelrange.py)."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import modelrange  # noqa: E402
from modelrange import RangeError  # noqa: E402

# a gs_sw-like cell: finger counts from the widths, values from two levels up
SWITCH = """* switch
.subckt sw A B EN ENB VDD VSS wn=2u wp=4u l=0.13u
XMN A EN B VSS sg13_lv_nmos w={wn} l={l} ng={max(1, ceil(wn/10u - 1e-6))}
XMP A ENB B VDD sg13_lv_pmos w={wp} l={l} ng={max(1, ceil(wp/10u - 1e-6))}
.ends sw
.subckt pair A B EN ENB VDD VSS wp=4u
XS1 A B EN ENB VDD VSS sw wn={wp/2} wp=wp
.ends pair
"""


def run(text, name="deck.sp"):
    return modelrange.check([(name, text)])


def one(line):
    return run(f"* one device\n{line}\n.end\n")


def test_numbers_and_expressions():
    assert modelrange.spice_number("2u") == pytest.approx(2e-6)
    assert modelrange.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert modelrange.spice_number("10um") == pytest.approx(10e-6)
    assert modelrange.spice_number("3m") == pytest.approx(3e-3)
    assert modelrange.spice_number("640.00n") == pytest.approx(640e-9)
    assert modelrange.evaluate("2 + 3*4 - 6/2", {}) == pytest.approx(11)
    assert modelrange.evaluate("-(2 - 5)", {}) == pytest.approx(3)
    assert modelrange.evaluate("max(1, ceil(x/10u - 1e-6))", {"x": 16e-6}) == 2
    assert modelrange.evaluate("min(floor(2.7), 5)", {}) == 2
    for bad in ("2 +", "max(1,", "sqrt(4)", "2 ** 3", "y", "1/0", "2u3"):
        with pytest.raises(RangeError):
            modelrange.evaluate(bad, {"x": 1})


def test_in_range_passes():
    checker = one("XM1 d g s b sg13_lv_nmos w=2u l=0.13u ng=1")
    assert len(checker.devices) == 1 and not checker.offenders


@pytest.mark.parametrize("line", [
    "XM1 d g s b sg13_lv_nmos w=10u l=10u",
    "XM1 d g s b sg13_lv_pmos w=80u l=0.5u ng=8",
    "XM1 d g s b sg13_lv_nmos w=0.15u l=0.13u",
    "XM1 d g s b sg13_lv_nmos w=0.3u l=1u ng=2",
    "XM1 d g s b sg13_hv_pmos w=5u l=2u",
])
def test_bounds_inclusive(line):
    assert not one(line).offenders


@pytest.mark.parametrize("line, finger, length", [
    ("XM1 d g s b sg13_lv_nmos w=12u l=0.13u", 12e-6, 0.13e-6),
    ("XM1 d g s b sg13_lv_pmos w=80u l=0.13u ng=4", 20e-6, 0.13e-6),
    ("XM1 d g s b sg13_lv_pmos w=0.3u l=20u", 0.3e-6, 20e-6),
    ("XM1 d g s b sg13_lv_nmos w=2u l=10.5u", 2e-6, 10.5e-6),
    ("XM1 d g s b sg13_lv_nmos w=0.14u l=0.13u", 0.14e-6, 0.13e-6),
    ("XM1 d g s b sg13_lv_nmos w=0.3u l=0.13u ng=4", 0.075e-6, 0.13e-6),
    ("XM1 d g s b sg13_lv_nmos w=1u l=0.12u", 1e-6, 0.12e-6),
    ("XM1 d g s b sg13_hv_nmos w=11u l=1u", 11e-6, 1e-6),
    ("MN1 d g s b sg13_lv_nmos w=12u l=0.13u", 12e-6, 0.13e-6),
])
def test_out_of_range_fails(line, finger, length, capsys):
    checker = one(line)
    assert len(checker.offenders) == 1
    device = checker.offenders[0]
    assert device["finger"] == pytest.approx(finger) and device["l"] == pytest.approx(length)
    modelrange.report(checker)
    out = capsys.readouterr().out
    assert "deck.sp: XM1" in out or "deck.sp: MN1" in out


def test_parameters_through_two_levels():
    checker = run(SWITCH + "XP1 a b en enb vdd 0 pair wp=16u\n.end\n")
    top = {d["path"]: d for d in checker.devices if d["root"] == "deck.sp"}
    assert top["XP1/XS1/XMP"]["ng"] == 2 and top["XP1/XS1/XMP"]["finger"] == pytest.approx(8e-6)
    assert top["XP1/XS1/XMN"]["ng"] == 1 and top["XP1/XS1/XMN"]["finger"] == pytest.approx(8e-6)
    assert not checker.offenders


@pytest.mark.parametrize("wp, fingers", [("10u", 1), ("20u", 2), ("21u", 3), ("80u", 8)])
def test_finger_count_from_width(wp, fingers):
    checker = run(SWITCH + f"XP1 a b en enb vdd 0 pair wp={wp}\n.end\n")
    device = next(d for d in checker.devices if d["path"] == "XP1/XS1/XMP")
    assert device["ng"] == fingers and not checker.offenders


def test_fixed_fingers_through_hierarchy_fail():
    text = SWITCH.replace("ng={max(1, ceil(wp/10u - 1e-6))}", "ng=1")
    checker = run(text + "XP1 a b en enb vdd 0 pair wp=16u\n.end\n")
    assert [d["path"] for d in checker.offenders if d["root"] == "deck.sp"] == ["XP1/XS1/XMP"]


def test_defaults_of_a_cell_alone_are_checked():
    checker = run(".subckt big A B w=30u\nXM1 A B 0 0 sg13_lv_nmos w=w l=0.5u\n.ends big\n")
    assert [d["path"] for d in checker.offenders] == ["big/XM1"]


@pytest.mark.parametrize("text", [
    "XM1 d g s b sg13_lv_nmos w=2u l=\n",
    "XM1 d g s b sg13_lv_nmos w={max(2u,} l=1u\n",
    "XM1 d g s b sg13_lv_nmos w={sqrt(4u)} l=1u\n",
    "XM1 d g s b sg13_lv_nmos w=wx l=1u\n",
    "XM1 d g s b sg13_lv_nmos w=2u l=1u ng=1.5\n",
    "XM1 d g w=2u s b sg13_lv_nmos l=1u\n",
    "@@ d g s b\n",
    "X1 a b nocell\n",
    ".subckt open A B\nXM1 A B 0 0 sg13_lv_nmos w=1u l=1u\n",
    ".include nofile.spice\n",
])
def test_garbled_fails(text):
    with pytest.raises(RangeError):
        run("* garbled\n" + text + ".end\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RangeError):
        modelrange.check([(str(tmp_path / "missing.spice"), None)])
    assert modelrange.main([str(tmp_path / "missing.spice")]) == 1


def test_missing_extracted_netlists_fail(tmp_path):
    with pytest.raises(RangeError, match="extracted"):
        modelrange.project_sources(str(tmp_path))


def test_command_line(tmp_path):
    good, bad = tmp_path / "good.sp", tmp_path / "bad.sp"
    good.write_text("* good\nXM1 d g s b sg13_lv_nmos w=4u l=1u ng=1\n.end\n")
    bad.write_text("* bad\nXM1 d g s b sg13_lv_nmos w=16u l=1u ng=1\n.end\n")
    assert modelrange.main([str(good)]) == 0
    assert modelrange.main([str(good), str(bad)]) == 1


def test_continuation_comments_and_control():
    text = ("* deck\nXM1 d g s b sg13_lv_nmos\n+ w=12u l=1u $ a note\n.control\nlet x = 'it''s'\n.endc\n.end\n")
    assert len(run(text).offenders) == 1
