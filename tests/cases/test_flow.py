"""Short tests of the flow bench's report reader (tools/flowreport.py)."""
import json
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "..", "tools"))
import flowreport  # noqa: E402
from flowreport import ReportError  # noqa: E402

# Excerpts of the detailed router's DRC report and of check_antennas' report, as the tools write them
DRC_TWO = (
    "violation type: Short\n"
    "\tsrcs: net:_208_ net:VSS\n"
    "\tbbox = (106.0400, 56.5550) - (106.1800, 56.8450) on Layer Metal2\n"
    "violation type: Metal Spacing\n"
    "\tsrcs: net:_123_ net:_296_\n"
    "\tbbox = (61.8200, 92.7200) - (62.0200, 92.9400) on Layer Metal3\n"
)

NET_VIOLATED = """Net: clkf
  Pin:   clkbuf_0_clkf/A (sg13g2_buf_4)
    Layer: Via1
      Partial area ratio:    0.11
      Required ratio:    1.00 (Gate area) 
      Cumulative area ratio:    0.11
      Required ratio:    0.00 (Cumulative area) 

    Layer: Metal2
      Partial area ratio:   11.82
      Required ratio:    0.00 (Gate area) 
      Cumulative area ratio:   11.82
      Required ratio:    2.00 (Cumulative area) (VIOLATED)
      Partial area ratio:   53.74
      Required ratio:    0.00 (Side area) 
      Cumulative area ratio:   53.74
      Required ratio:    0.00 (Cumulative side area) 

"""

NET_CLEAN = """Net: _123_
  Pin:   _456_/A (sg13g2_nand2_1)
    Layer: Metal2
      Partial area ratio:    1.50
      Required ratio:  200.00 (Gate area) 
      Cumulative area ratio:    1.50
      Required ratio:  400.00 (Cumulative area) 

"""

FINAL = "setup slow 0.5034\nhold slow 0.3897\nsetup fast 1.5155\nhold fast 0.1303\nunplaced 0\nunrouted 0\n"


def final(setup_slow=0.5, hold_slow=0.4, setup_fast=1.5, hold_fast=0.1, unplaced=0, unrouted=0):
    return (f"setup slow {setup_slow}\nhold slow {hold_slow}\nsetup fast {setup_fast}\n"
            f"hold fast {hold_fast}\nunplaced {unplaced}\nunrouted {unrouted}\n")


def make_run(folder, drc=DRC_TWO, router=2, antennas=NET_VIOLATED + NET_CLEAN, final_text=FINAL):
    reports = folder / "reports" / "ihp-sg13g2" / "gs_logic" / "base"
    logs = folder / "logs" / "ihp-sg13g2" / "gs_logic" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": router}))
    (reports / "drt_antennas.log").write_text(antennas)
    (reports / "gs_final.rpt").write_text(final_text)
    return folder


# Routing DRC

def test_drc_counts_violations():
    assert flowreport.route_drc(DRC_TWO) == 2
    assert flowreport.route_drc(DRC_TWO + DRC_TWO + "\n") == 4
    assert flowreport.route_drc("") == 0


@pytest.mark.parametrize("text", [
    DRC_TWO.rsplit("\n", 2)[0] + "\n",                 # a violation cut short
    DRC_TWO.replace("\tsrcs", "\tsources"),            # a line the router does not write
    "[INFO DRT-0199]   Number of violations = 0.\n",   # a log, not the report
])
def test_drc_garbled_fails(text):
    with pytest.raises(ReportError):
        flowreport.route_drc(text)


# Antennas

def test_antenna_counts_violated_nets_only():
    assert flowreport.antenna_nets(NET_VIOLATED) == 1
    assert flowreport.antenna_nets(NET_CLEAN) == 0
    assert flowreport.antenna_nets(NET_VIOLATED + NET_CLEAN + NET_VIOLATED) == 2
    assert flowreport.antenna_nets(NET_CLEAN + NET_VIOLATED) == 1
    assert flowreport.antenna_nets("") == 0


@pytest.mark.parametrize("text", [
    NET_VIOLATED.replace("Partial area ratio:   11.82", "Partial area ratio:   nan"),
    NET_VIOLATED.split("\n", 1)[1],                    # no Net line above the pins
    "[INFO ANT-0002] Found 3 net violations.\n",
])
def test_antenna_garbled_fails(text):
    with pytest.raises(ReportError):
        flowreport.antenna_nets(text)


# Slack, unplaced and unrouted

def test_final_known_answers():
    figures = flowreport.final_figures(FINAL)
    assert figures["setup slow"] == 0.5034
    assert figures["hold fast"] == 0.1303
    assert figures["unplaced"] == 0


def test_worst_slack_in_both_orders(tmp_path):
    slow_worse = flowreport.figures(make_run(tmp_path / "a", final_text=final(0.2, -0.05, 0.9, 0.3)))
    fast_worse = flowreport.figures(make_run(tmp_path / "b", final_text=final(0.9, 0.3, 0.2, -0.05)))
    for result in (slow_worse, fast_worse):
        assert result["setup_slack_ns"] == 0.2
        assert result["hold_slack_ns"] == -0.05
    assert slow_worse["setup_slack_slow_ns"] == 0.2
    assert fast_worse["setup_slack_fast_ns"] == 0.2


@pytest.mark.parametrize("text", [
    FINAL.replace("hold fast 0.1303\n", ""),           # a corner missing
    FINAL + "setup slow 0.4\n",                        # given twice
    FINAL.replace("0.3897", "0.39ns"),
    FINAL.replace("setup fast", "setup typical"),
    FINAL.replace("unrouted 0", "unrouted 1.5"),
    FINAL.replace("1.5155", "1e30"),                   # nothing timed
    FINAL.replace("1.5155", "1000000000000000019884624838656.0000"),
    "",
])
def test_final_garbled_fails(text):
    with pytest.raises(ReportError):
        flowreport.final_figures(text)


# A whole run folder

def test_violations_add_up(tmp_path):
    run = make_run(tmp_path, final_text=final(unplaced=3, unrouted=5))
    result = flowreport.figures(run)
    assert result["drc_violations"] == 2
    assert result["antenna_violations"] == 1
    assert result["violations"] == 2 + 1 + 3 + 5


def test_clean_run(tmp_path):
    result = flowreport.figures(make_run(tmp_path, drc="", router=0, antennas=""))
    assert result["violations"] == 0
    assert result["setup_slack_ns"] == 0.5034
    assert result["hold_slack_ns"] == 0.1303


def test_report_and_router_disagree(tmp_path):
    with pytest.raises(ReportError):
        flowreport.figures(make_run(tmp_path, drc="", router=3))


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "gs_final.rpt"])
def test_missing_report_fails(tmp_path, name, capsys):
    run = make_run(tmp_path)
    os.remove(run / "reports" / "ihp-sg13g2" / "gs_logic" / "base" / name)
    assert flowreport.main(["flowreport.py", str(run)]) == 1
    assert name in capsys.readouterr().err


def test_missing_router_count_fails(tmp_path):
    run = make_run(tmp_path)
    (run / "logs" / "ihp-sg13g2" / "gs_logic" / "base" / "5_2_route.json").write_text('{"other": 1}')
    with pytest.raises(ReportError):
        flowreport.figures(run)


def test_prints_figures(tmp_path, capsys):
    assert flowreport.main(["flowreport.py", str(make_run(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 3" in out
    assert "setup_slack_ns = 0.5034" in out
    assert "hold_slack_ns = 0.1303" in out
