"""Figures of a gs_logic run through the stock OpenROAD flow, read from its reports."""
import json
import os
import re
import sys

CORNERS = ("slow", "fast")
DESIGN = os.path.join("ihp-sg13g2", "gs_logic", "base")


class ReportError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_drc(text):
    """Violations in the detailed router's DRC report: three lines each, an empty report when clean."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) % 3:
        raise ReportError(f"DRC report: {len(lines)} lines, not three a violation")
    patterns = (r"violation type: \S.*", r"\tsrcs: .*", r"\tbbox = \(.*\) - \(.*\) on Layer \S+")
    for number, line in enumerate(lines):
        if not re.fullmatch(patterns[number % 3], line):
            raise ReportError(f"DRC report, line {number + 1} not understood: {line!r}")
    return len(lines) // 3


def antenna_nets(text):
    """Nets that break an antenna rule in check_antennas' report (one 'Net:' block each)."""
    known = re.compile(r"Net: \S+|  Pin: .+|    Layer: \S+|"
                       r"      (Partial|Cumulative)( side)? area ratio: +[0-9.]+|"
                       r"      Required ratio: +[0-9.]+ \([A-Za-z ]+\)( \(VIOLATED\))?|")
    nets = []
    for number, line in enumerate(text.splitlines()):
        line = line.rstrip()
        if not known.fullmatch(line):
            raise ReportError(f"antenna report, line {number + 1} not understood: {line!r}")
        if line.startswith("Net: "):
            nets.append(False)
        elif line and not nets:
            raise ReportError(f"antenna report, line {number + 1}: outside any net")
        elif line.endswith("(VIOLATED)"):
            nets[-1] = True
    return sum(nets)


def router_drc_count(text):
    """The detailed router's own count of what it left, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"route metrics: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or count < 0:
        raise ReportError("route metrics: no detailedroute__route__drc_errors count")
    return count


def final_figures(text):
    """Slack of each corner (ns), unplaced cells and unrouted nets, from flow/final.tcl's report."""
    wanted = {f"{check} {corner}" for check in ("setup", "hold") for corner in CORNERS}
    wanted |= {"unplaced", "unrouted"}
    figures = {}
    for number, line in enumerate(text.splitlines()):
        match = re.fullmatch(r"((?:setup|hold) \w+|unplaced|unrouted) (-?\d+(?:\.\d+)?)", line.strip())
        if not match or match.group(1) not in wanted:
            raise ReportError(f"final report, line {number + 1} not understood: {line!r}")
        if match.group(1) in figures:
            raise ReportError(f"final report: {match.group(1)} given twice")
        figures[match.group(1)] = float(match.group(2))
    missing = sorted(wanted - set(figures))
    if missing:
        raise ReportError(f"final report: no {', '.join(missing)}")
    # OpenSTA gives 1e30 where nothing is timed.
    for name in sorted(wanted - {"unplaced", "unrouted"}):
        if abs(figures[name]) > 1e3:
            raise ReportError(f"final report: {name} slack {figures[name]:g} ns, so no path was timed")
    for count in ("unplaced", "unrouted"):
        if not figures[count].is_integer() or figures[count] < 0:
            raise ReportError(f"final report: {count} is not a count")
    return figures


def figures(run):
    reports = os.path.join(run, "reports", DESIGN)
    logs = os.path.join(run, "logs", DESIGN)

    drc = route_drc(read(os.path.join(reports, "5_route_drc.rpt")))
    router = router_drc_count(read(os.path.join(logs, "5_2_route.json")))
    if drc != router:
        raise ReportError(f"the DRC report lists {drc} violations, the router counted {router}")
    antenna = antenna_nets(read(os.path.join(reports, "drt_antennas.log")))
    final = final_figures(read(os.path.join(reports, "gs_final.rpt")))

    out = {
        "drc_violations": drc,
        "antenna_violations": antenna,
        "unplaced": int(final["unplaced"]),
        "unrouted": int(final["unrouted"]),
    }
    out["violations"] = sum(out.values())
    for check in ("setup", "hold"):
        for corner in CORNERS:
            out[f"{check}_slack_{corner}_ns"] = final[f"{check} {corner}"]
        out[f"{check}_slack_ns"] = min(final[f"{check} {corner}"] for corner in CORNERS)
    return out


def main(argv):
    if len(argv) != 2:
        print("usage: flowreport.py RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except ReportError as error:
        print(f"flowreport: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
