#!/usr/bin/env python3
"""Convert yosys's gate-level Verilog of gs_logic into a SPICE subcircuit of
IHP SG13G2 standard cells.

usage: vlog2spice.py GATES.v STDCELL.spice OUT.spice [SUBCKT_NAME]

The netlist must be flat, with named pin connections, one bit a net (yosys
write_verilog -noattr -noexpr after splitnets -ports). Each cell instance
becomes `X<name> <nets in the kit subcircuit's pin order> <cell>`, the
supply pins VDD and VSS going to the subcircuit's VDD and VSS. `assign`
aliases are merged (a buffer cell is inserted only where two ports would be
shorted); constant connections get a kit tie cell each (sg13g2_tielo/tiehi).
Ports of the written subcircuit:
  clkf clks rst_n cmph cmpl dout0 .. dout9 done enf ens
  n_ampa n_ampb n_sin n_arst n_fin VDD VSS
Standard library only.
"""
import re
import sys

PORTS = (["clkf", "clks", "rst_n", "cmph", "cmpl"]
         + ["dout%d" % i for i in range(10)]
         + ["done", "enf", "ens", "n_ampa", "n_ampb", "n_sin", "n_arst", "n_fin"])
SUPPLY = {"VDD": "VDD", "VSS": "VSS"}


def read_cell_pins(path):
    """Pin order of every .subckt in the kit's cell netlist."""
    pins = {}
    lines = []
    with open(path) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            pins[tok[1]] = [t for t in tok[2:] if "=" not in t]
    return pins


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", " ", text)


def net_name(ident):
    """Verilog identifier (maybe escaped, maybe a bit select) -> SPICE node."""
    ident = ident.strip()
    if ident.startswith("\\"):
        ident = ident[1:]
    m = re.fullmatch(r"([A-Za-z_][\w$]*)\s*\[\s*(\d+)\s*\]", ident)
    if m:
        base, bit = m.group(1), m.group(2)
        return base + bit if base == "dout" else "%s_%s" % (base, bit)
    ident = re.sub(r"[^\w]", "_", ident)
    if ident.startswith("_"):
        ident = "n" + ident
    return ident


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    vpath, cpath, opath = sys.argv[1:4]
    subckt = sys.argv[4] if len(sys.argv) > 4 else "gs_logic_syn"
    cell_pins = read_cell_pins(cpath)
    text = strip_comments(open(vpath).read())

    mods = re.findall(r"\bmodule\b(.*?)\bendmodule\b", text, flags=re.S)
    if len(mods) != 1:
        sys.exit("expected one flat module, found %d" % len(mods))
    body = mods[0]
    # statements end with ';' (escaped names end with a space, never ';')
    stmts = [s.strip() for s in body.split(";") if s.strip()]
    header = stmts[0]

    ports = set()
    for s in stmts[1:]:
        m = re.match(r"(input|output|inout)\b(.*)$", s, flags=re.S)
        if m:
            for name in m.group(2).split(","):
                ports.add(net_name(name))
    if set(PORTS) != ports:
        sys.exit("port mismatch: missing %s, extra %s"
                 % (sorted(set(PORTS) - ports), sorted(ports - set(PORTS))))

    # union-find of assign aliases
    parent = {}

    def find(a):
        while parent.get(a, a) != a:
            a = parent[a]
        return a

    instances = []
    buffers = []
    ties = []
    const_net = {}

    def const(value):
        if value not in const_net:
            name = "tie%s" % value
            cell = "sg13g2_tiehi" if value == "1" else "sg13g2_tielo"
            ties.append((name, cell))
            const_net[value] = "tie_" + ("hi" if value == "1" else "lo")
        return const_net[value]

    def conn(expr):
        expr = expr.strip()
        m = re.fullmatch(r"\d*'[bh]([01])", expr)
        if m:
            return const(m.group(1))
        if expr == "":
            return None
        return net_name(expr)

    for s in stmts[1:]:
        if re.match(r"(input|output|inout|wire|reg)\b", s):
            continue
        m = re.match(r"assign\s+(.+?)\s*=\s*(.+)$", s, flags=re.S)
        if m:
            lhs, rhs = conn(m.group(1)), conn(m.group(2))
            a, b = find(lhs), find(rhs)
            if a == b:
                continue
            if a in ports and b in ports:
                buffers.append((b, a))            # drive port lhs from rhs
            elif a in ports:
                parent[b] = a
            else:
                parent[a] = b
            continue
        m = re.match(r"(\S+)\s+(\\\S+\s|\S+)\s*\((.*)\)$", s, flags=re.S)
        if not m:
            sys.exit("cannot read statement: %r" % s[:80])
        cell, inst, pinlist = m.group(1), m.group(2).strip(), m.group(3)
        if cell not in cell_pins:
            sys.exit("cell %s not in %s" % (cell, cpath))
        pins = {}
        for pm in re.finditer(r"\.(\w+)\s*\(\s*((?:\\\S+\s)|[^()]*?)\s*\)", pinlist):
            pins[pm.group(1)] = conn(pm.group(2))
        instances.append((inst, cell, pins))

    out = []
    out.append("* gs_logic synthesised to IHP SG13G2 standard cells (kit spice netlist).")
    out.append("* Generated by scripts/vlog2spice.py from %s; do not edit." % vpath.split("/")[-1])
    out.append(".subckt %s %s VDD VSS" % (subckt, " ".join(PORTS)))
    used = set()

    def iname(inst):
        n = "X" + net_name(inst)
        while n in used:
            n += "_"
        used.add(n)
        return n

    for inst, cell, pins in instances:
        nodes = []
        for p in cell_pins[cell]:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in pins and pins[p] is not None:
                nodes.append(find(pins[p]))
            else:
                # an unconnected output pin gets its own node
                nodes.append("nc_%s_%s" % (net_name(inst), p))
        out.append("%s %s %s" % (iname(inst), " ".join(nodes), cell))
    for name, cell in ties:
        tnode = const_net["1" if cell.endswith("tiehi") else "0"]
        out.append("%s %s VDD VSS %s" % (iname(name), find(tnode), cell))
    for i, (src, dst) in enumerate(buffers):
        out.append("%s %s %s VDD VSS sg13g2_buf_1" % (iname("alias%d" % i), dst, find(src)))
    out.append(".ends %s" % subckt)
    with open(opath, "w") as f:
        f.write("\n".join(out) + "\n")
    print("%s: %d cells, %d tie cells, %d alias buffers"
          % (opath, len(instances), len(ties), len(buffers)))


if __name__ == "__main__":
    main()
