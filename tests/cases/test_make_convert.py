"""The README's main job in a fresh clone: `make -n convert` must build the logic and every layout that
the converter's configuration simulates before it starts conv_dc."""
import os
import subprocess
import tomllib

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CONFIG = "signoff/guistep.toml"
LOGIC = ["build/logic/gs_logic.vvp", "scripts/synth_logic.sh"]


def layouts(config_text):
    cells = tomllib.loads(config_text).get("cell", [])
    return [cell["layout"] for cell in cells if "layout" in cell]


def plan_problems(plan, needed):
    """What the plan of `make -n convert` lacks: each needed file or script has to show up on a line
    ahead of the conv_dc simulation."""
    lines = plan.splitlines()
    runs = [k for k, line in enumerate(lines) if " sim " in line and "conv_dc" in line]
    if not runs:
        return ["no conv_dc simulation in the plan"]
    problems = []
    for item in needed:
        where = [k for k, line in enumerate(lines) if item in line]
        if not where:
            problems.append(f"{item} is not built")
        elif where[0] > runs[0]:
            problems.append(f"{item} is built after conv_dc starts")
    return problems


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    assert result.returncode == 0, f"{' '.join(command)}: {result.stderr}"
    return result.stdout


def test_convert_plan_in_a_fresh_clone(tmp_path):
    head = run(["git", "rev-parse", "HEAD"], ROOT).strip()
    clone = tmp_path / "clone"
    run(["git", "clone", "-q", "--no-checkout", ROOT, str(clone)], tmp_path)
    run(["git", "checkout", "-q", head], clone)
    assert not (clone / "build").exists()
    needed = layouts((clone / CONFIG).read_text())
    assert len(needed) >= 2
    plan = run(["make", "-n", "convert"], clone)
    assert plan_problems(plan, LOGIC + needed) == []


GOOD = """mkdir -p build/logic
iverilog -g2012 -Wall -o build/logic/gs_logic.vvp -s gs_logic_cosim rtl/gs_logic.sv rtl/gs_logic_cosim.sv
bash scripts/synth_logic.sh
magic -dnull -noconsole -rcfile x.magicrc layout/gs_ota_core.tcl </dev/null > build/layout/gs_ota_core.log 2>&1
python3 layout/blocks.py build/layout/gs_ota_core.gds
python3 layout/blocks.py build/layout/gs_ota_cmfb.gds
signoff sim signoff/guistep.toml conv_dc --corner tt
"""
NEEDED = LOGIC + ["build/layout/gs_ota_core.gds", "build/layout/gs_ota_cmfb.gds"]


def test_plan_check_passes_a_full_plan():
    assert plan_problems(GOOD, NEEDED) == []


@pytest.mark.parametrize("dropped", ["gs_ota_cmfb.gds", "synth_logic", "gs_logic.vvp"])
def test_plan_check_catches_a_missing_step(dropped):
    plan = "\n".join(line for line in GOOD.splitlines() if dropped not in line)
    assert len(plan_problems(plan, NEEDED)) == 1


def test_plan_check_catches_late_layout_and_no_simulation():
    lines = GOOD.splitlines()
    late = "\n".join(lines[:3] + [lines[-1]] + lines[3:-1])
    assert len(plan_problems(late, NEEDED)) == 2
    assert plan_problems("\n".join(lines[:-1]), NEEDED) == ["no conv_dc simulation in the plan"]


def test_layouts_of_the_configuration():
    text = '[library]\ncells = ["a"]\n[[cell]]\nname = "a"\nlayout = "build/layout/a.gds"\n[[cell]]\nname = "b"\n'
    assert layouts(text) == ["build/layout/a.gds"]
