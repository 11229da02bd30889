"""Model-range check: every sg13_lv/sg13_hv MOS instance that a bench simulates must keep its finger width
(w/ng) within 0.15..10 um and its length within 0.13..10 um, the range the kit fitted its models for."""
import argparse
import glob
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

FINGER_WIDTH = (0.15e-6, 10e-6)
LENGTH = (0.13e-6, 10e-6)
TOLERANCE = 1e-9               # relative, so that 10u / 1 and 0.13u sit inside their bounds
MOS = re.compile(r"^sg13_(lv|hv)_[np]mos$", re.IGNORECASE)
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
EXTRACTED = "build/signoff/gs_ota/netlists"
# Stand-ins for the corner header and the cell netlist that signoff hands a command bench: the library
# below holds every cell anyway, so the rendered decks only need to name them.
HEADER = "<signoff-header>"
NETLIST = "<signoff-netlist>"


class RangeError(Exception):
    pass


# numbers and expressions

SCALE = (("meg", 1e6), ("mil", 25.4e-6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3), ("u", 1e-6),
         ("n", 1e-9), ("p", 1e-12), ("f", 1e-15), ("a", 1e-18))
NUMBER = re.compile(r"(\d+\.?\d*|\.\d+)(e[+-]?\d+)?([a-z]*)", re.IGNORECASE)
FUNCTIONS = {"max": max, "min": min, "ceil": math.ceil, "floor": math.floor, "abs": abs}


def spice_number(text):
    """A SPICE number with its scale suffix (2u, 1.5meg, 10um, 1e-6); RangeError for anything else."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise RangeError(f"'{text}' is not a number")
    value = float(match.group(1) + (match.group(2) or ""))
    suffix = match.group(3).lower()
    for name, factor in SCALE:
        if suffix.startswith(name):
            return value * factor
    if suffix and not suffix.isalpha():
        raise RangeError(f"'{text}' is not a number")
    return value


def tokens(text):
    out, i = [], 0
    while i < len(text):
        char = text[i]
        if char.isspace():
            i += 1
        elif char.isdigit() or (char == "." and text[i + 1:i + 2].isdigit()):
            match = NUMBER.match(text, i)
            out.append(("num", spice_number(match.group(0))))
            i = match.end()
        elif char.isalpha() or char == "_":
            match = re.compile(r"[A-Za-z_][A-Za-z_0-9]*").match(text, i)
            out.append(("name", match.group(0).lower()))
            i = match.end()
        elif char in "+-*/(),":
            out.append(("op", char))
            i += 1
        else:
            raise RangeError(f"'{char}' in '{text}' is not understood")
    return out


def evaluate(text, scope):
    """Value of a parameter expression: numbers with suffixes, names from scope, + - * /, parentheses and
    max, min, ceil, floor, abs. Anything else raises RangeError."""
    items = tokens(text)
    position = 0

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take(kind, value=None):
        nonlocal position
        item = peek()
        if item[0] != kind or (value is not None and item[1] != value):
            raise RangeError(f"'{text}' cannot be evaluated")
        position += 1
        return item[1]

    def expression():
        value = term()
        while peek() in (("op", "+"), ("op", "-")):
            value = value + term() if take("op") == "+" else value - term()
        return value

    def term():
        value = unary()
        while peek() in (("op", "*"), ("op", "/")):
            if take("op") == "*":
                value *= unary()
            else:
                divisor = unary()
                if divisor == 0:
                    raise RangeError(f"division by zero in '{text}'")
                value /= divisor
        return value

    def unary():
        if peek() in (("op", "-"), ("op", "+")):
            return -unary() if take("op") == "-" else unary()
        return primary()

    def primary():
        kind, value = peek()
        if kind == "num":
            take("num")
            return value
        if kind == "op" and value == "(":
            take("op", "(")
            inner = expression()
            take("op", ")")
            return inner
        if kind == "name":
            take("name")
            if peek() == ("op", "("):
                if value not in FUNCTIONS:
                    raise RangeError(f"unknown function {value}() in '{text}'")
                take("op", "(")
                arguments = [expression()]
                while peek() == ("op", ","):
                    take("op", ",")
                    arguments.append(expression())
                take("op", ")")
                try:
                    return float(FUNCTIONS[value](*arguments))
                except TypeError:
                    raise RangeError(f"{value}() with {len(arguments)} arguments in '{text}'") from None
            if value not in scope:
                raise RangeError(f"unknown parameter {value} in '{text}'")
            return scope[value]
        raise RangeError(f"'{text}' cannot be evaluated")

    if not items:
        raise RangeError("empty expression")
    result = expression()
    if position != len(items):
        raise RangeError(f"'{text}' cannot be evaluated")
    return result


def parameter_value(text, scope):
    text = text.strip()
    if len(text) >= 2 and (text[0], text[-1]) in (("{", "}"), ("'", "'")):
        text = text[1:-1]
    return evaluate(text, scope)


# netlists

def split_fields(line):
    """Whitespace-separated fields, keeping {...}, '...' and (...) whole and joining 'a = b' into 'a=b'."""
    fields, current, depth, quote = [], "", 0, None
    for char in line:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char in "{(":
            depth += 1
            current += char
        elif char in "})":
            depth -= 1
            if depth < 0:
                raise RangeError("unbalanced brackets")
            current += char
        elif char.isspace() and depth == 0:
            if current:
                fields.append(current)
            current = ""
        else:
            current += char
    if depth or quote:
        raise RangeError("unbalanced brackets or quotes")
    if current:
        fields.append(current)
    joined = []
    for field in fields:
        if joined and (field.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += field
        else:
            joined.append(field)
    return joined


def assignments(fields):
    out = {}
    for field in fields:
        name, equals, value = field.partition("=")
        if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z_0-9]*", name) or not value:
            raise RangeError(f"'{field}' is not a parameter assignment")
        out[name.lower()] = value
    return out


def strip_comment(line):
    depth, quote = 0, None
    for i, char in enumerate(line):
        if quote:
            quote = None if char == quote else quote
        elif char in "'\"":
            quote = char
        elif char in "{(":
            depth += 1
        elif char in "})":
            depth -= 1
        elif char in "$;" and depth == 0 and (i == 0 or line[i - 1].isspace()):
            return line[:i]
    return line


def logical_lines(text):
    """(line number, text) with continuations joined and comments dropped."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.lstrip().startswith("*"):
            continue
        line = strip_comment(raw).rstrip()
        if line.startswith("+"):
            if not out:
                raise RangeError(f"line {number}: continuation with no line before it")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        elif line.strip():
            out.append((number, line.strip()))
    return out


class Instance:
    def __init__(self, file, line, name, model, parameters):
        self.file, self.line, self.name, self.model, self.parameters = file, line, name, model, parameters


class Subckt:
    def __init__(self, file, line, name, defaults):
        self.file, self.line, self.name, self.defaults = file, line, name, defaults
        self.params, self.instances = [], []


class Netlist:
    """One file: its top-level parameters and instances, its subcircuits and what it includes."""

    def __init__(self, path, text):
        self.path = path
        self.params, self.instances, self.subckts, self.includes = [], [], {}, []
        inside, control = None, False
        for number, line in logical_lines(text):
            head = line.split()[0].lower()
            if control:
                control = head != ".endc"
                continue
            try:
                inside = self._line(line, head, number, inside)
            except RangeError as error:
                raise RangeError(f"{path}:{number}: {error}") from None
            if head == ".control":
                control = True
            elif head == ".end":
                break
        if inside:
            raise RangeError(f"{path}: .subckt {inside.name} has no .ends")

    def _line(self, line, head, number, inside):
        """Reads one statement; returns the subcircuit that the next line is inside."""
        if head not in (".subckt", ".ends", ".param", ".include") and head[0] not in "xm":
            if not (head[0] == "." or head[0].isalpha()):
                raise RangeError(f"'{line.split()[0]}' starts no element or statement")
            return inside
        fields = split_fields(line)
        if head == ".subckt":
            if inside:
                raise RangeError(f".subckt inside .subckt {inside.name}")
            positional, given = ordered(fields[1:])
            if not positional:
                raise RangeError(".subckt with no name")
            subckt = Subckt(self.path, number, positional[0].lower(), assignments(given))
            if subckt.name in self.subckts:
                raise RangeError(f"subcircuit {positional[0]} defined twice")
            self.subckts[subckt.name] = subckt
            return subckt
        if head == ".ends":
            if not inside:
                raise RangeError(".ends with no .subckt")
            return None
        if head == ".param":
            (inside.params if inside else self.params).append(assignments(fields[1:]))
        elif head == ".include":
            if len(fields) != 2:
                raise RangeError(".include needs exactly one file")
            self.includes.append((number, fields[1].strip("'\"")))
        else:
            positional, given = ordered(fields[1:])
            if len(positional) < (2 if head[0] == "x" else 5):
                raise RangeError(f"{fields[0]} has too few nodes")
            if head[0] == "x" or MOS.match(positional[-1]):
                (inside.instances if inside else self.instances).append(
                    Instance(self.path, number, fields[0], positional[-1].lower(), assignments(given)))
        return inside


def ordered(fields):
    """(positional fields, assignments) of an instance or .subckt line; assignments must come last."""
    fields = [f for f in fields if f.lower() != "params:"]
    first = next((i for i, f in enumerate(fields) if "=" in f), len(fields))
    if any("=" not in f for f in fields[first:]):
        raise RangeError(f"'{' '.join(fields)}': a node or name after the parameters")
    return fields[:first], fields[first:]


def kit_library(pdk_root):
    """The kit's own subcircuit names, and the default w, l, ng of its MOS devices."""
    if not pdk_root:
        raise RangeError("$PDK_ROOT is not set")
    files = sorted(glob.glob(os.path.join(pdk_root, KIT_MODELS, "*.lib")))
    if not files:
        raise RangeError(f"no kit model files in {os.path.join(pdk_root, KIT_MODELS)}")
    names, defaults = set(), {}
    for path in files:
        for _, line in logical_lines(open(path, errors="replace").read()):
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                name = fields[1].lower()
                names.add(name)
                if MOS.match(name) and name not in defaults:
                    values = assignments([f for f in split_fields(line) if "=" in f])
                    defaults[name] = {key: spice_number(values[key]) for key in ("w", "l", "ng")}
    for name in ("sg13_lv_nmos", "sg13_lv_pmos"):
        if name not in defaults:
            raise RangeError(f"the kit's model files define no {name}")
    return names, defaults


class Checker:
    def __init__(self, netlists, kit_names, kit_defaults):
        self.netlists = netlists
        self.kit_names, self.kit_defaults = kit_names, kit_defaults
        self.library = {}
        for netlist in netlists:
            for name, subckt in netlist.subckts.items():
                self.library.setdefault(name, []).append(subckt)
        self.devices, self.offenders = [], []

    def definitions(self, name, home):
        """Every definition a reference can resolve to: the file's own if it has one, else each file's."""
        if home is not None and name in home.subckts:
            return [home.subckts[name]]
        return self.library.get(name, [])

    def scope_with(self, scope, params):
        scope = dict(scope)
        for group in params:
            for name, text in group.items():
                scope[name] = parameter_value(text, scope)
        return scope

    def run(self):
        by_path = {netlist.path: netlist for netlist in self.netlists}
        for netlist in self.netlists:
            try:
                top = self.scope_with({}, netlist.params)
            except RangeError as error:
                raise RangeError(f"{netlist.path}: .param: {error}") from None
            for instance in netlist.instances:
                self.instance(instance, top, top, netlist.path, "", netlist, 0)
            for subckt in netlist.subckts.values():
                try:
                    scope = self.scope_with(top, [subckt.defaults] + subckt.params)
                except RangeError as error:
                    raise RangeError(f"{subckt.file}:{subckt.line}: {subckt.name}: {error}") from None
                for instance in subckt.instances:
                    self.instance(instance, scope, top, netlist.path, subckt.name + "/", by_path[subckt.file], 0)

    def instance(self, instance, scope, base, root, path, home, depth):
        """Checks one instance in scope; base holds the deck's own top-level parameters."""
        where = f"{instance.file}:{instance.line}"
        here = path + instance.name
        try:
            if MOS.match(instance.model):
                self.mos(instance, scope, root, here)
                return
            targets = self.definitions(instance.model, home)
            if not targets:
                if instance.model in self.kit_names:
                    return
                raise RangeError(f"subcircuit {instance.model} is defined nowhere")
            if depth > 40:
                raise RangeError("hierarchy deeper than 40 levels")
            given = {name: parameter_value(text, scope) for name, text in instance.parameters.items()}
        except RangeError as error:
            raise RangeError(f"{root}: {here} ({where}): {error}") from None
        for target in targets:
            unknown = set(given) - set(target.defaults) - {"m"}
            if unknown:
                raise RangeError(f"{root}: {here} ({where}): {target.name} has no parameter "
                                 f"{', '.join(sorted(unknown))}")
            try:
                inner = self.scope_with(base, [target.defaults])
                inner.update(given)
                inner = self.scope_with(inner, target.params)
            except RangeError as error:
                raise RangeError(f"{root}: {here} ({target.file}:{target.line}): {error}") from None
            owner = next(n for n in self.netlists if n.path == target.file)
            for child in target.instances:
                self.instance(child, inner, base, root, here + "/", owner, depth + 1)

    def mos(self, instance, scope, root, path):
        values = dict(self.kit_defaults[instance.model])
        for name in ("w", "l", "ng", "m"):
            if name in instance.parameters:
                values[name] = parameter_value(instance.parameters[name], scope)
        ng = values["ng"]
        if ng < 1 or ng != int(ng):
            raise RangeError(f"ng = {ng:g} is not a whole number of fingers")
        device = {"root": root, "path": path, "file": instance.file, "line": instance.line,
                  "model": instance.model, "w": values["w"], "l": values["l"], "ng": int(ng)}
        device["finger"] = values["w"] / ng
        self.devices.append(device)
        problems = [f"{label} {value * 1e6:.4g} um outside {low * 1e6:g}..{high * 1e6:g} um"
                    for label, value, (low, high) in (("finger width", device["finger"], FINGER_WIDTH),
                                                      ("length", device["l"], LENGTH))
                    if not low * (1 - TOLERANCE) <= value <= high * (1 + TOLERANCE)]
        if problems:
            device["problems"] = problems
            self.offenders.append(device)


def read_netlist(path, text=None):
    if text is None:
        try:
            text = open(os.path.join(ROOT, path)).read()
        except OSError as error:
            raise RangeError(f"cannot read {path}: {error.strerror}") from None
    return Netlist(path, text)


def check(sources, pdk_root=None):
    """Checks (path, text) sources (text None: read the file), with every file they include. Returns the
    Checker with .devices and .offenders; raises RangeError for anything it cannot read or evaluate."""
    kit_names, kit_defaults = kit_library(pdk_root if pdk_root is not None else os.environ.get("PDK_ROOT"))
    netlists, seen, queue = [], set(), list(sources)
    while queue:
        path, text = queue.pop(0)
        if path in seen:
            continue
        seen.add(path)
        netlist = read_netlist(path, text)
        netlists.append(netlist)
        for number, name in netlist.includes:
            if name in (HEADER, NETLIST):
                continue
            name = os.path.expandvars(name)
            full = name if os.path.isabs(name) else os.path.join(ROOT, name)
            if not os.path.isfile(full):
                raise RangeError(f"{path}:{number}: included file {name} does not exist")
            queue.append((os.path.relpath(full, ROOT) if full.startswith(ROOT + os.sep) else full, None))
    checker = Checker(netlists, kit_names, kit_defaults)
    checker.run()
    return checker


def generated_decks():
    """The decks that the command benches write, rendered with stand-in header and netlist paths."""
    import convdeck
    import modelparams
    import power

    decks = [("tools/convdeck.py (converter)",
              convdeck.converter_deck("converter", HEADER, NETLIST, "0", ["v(done)"], "run.raw", "1u")),
             ("tools/power.py (logic)",
              power.LOGIC.format(header=HEADER, netlist=NETLIST, root=ROOT, c0="0", stop="1u", folder=".",
                                 loads="", cmph="0", cmpl="0")),
             ("tools/modelparams.py (model_caps)", modelparams.capacitor_deck([(5e-6, 5e-6)]))]
    for bench in ("model_amp", "model_cmp", "model_dac", "model_track"):
        decks.append((f"tools/modelparams.py ({bench})",
                      modelparams.deck_text(f"benches/{bench}.sp", HEADER, NETLIST)))
    return decks


def project_sources(extracted):
    """Every netlist the benches simulate, as (path, None) to read or (name, text) already rendered."""
    def listed(pattern):
        return sorted(glob.glob(pattern, root_dir=ROOT, recursive=True))

    paths = listed("spice/*.spice") + listed("benches/*.sp") + listed("benches/*.inc")
    paths.append("build/logic/gs_logic_syn.spice")
    for config in ("signoff/guistep.toml", "signoff/gs_ota.toml"):
        with open(os.path.join(ROOT, config), "rb") as f:
            paths += [os.path.expandvars(p) for p in tomllib.load(f).get("spice", {}).get("include", [])]
    with open(os.path.join(ROOT, "signoff/gs_ota.toml"), "rb") as f:
        drawn = tomllib.load(f)["library"]["cells"]
    for cell in drawn:
        path = os.path.join(extracted, cell + ".spice")
        if not os.path.isfile(os.path.join(ROOT, path)):
            raise RangeError(f"no extracted netlist {path} (signoff run signoff/gs_ota.toml writes it)")
    paths += listed(os.path.join(extracted, "**", "*.spice"))
    for path in paths:
        if "$" in path or not os.path.isfile(os.path.join(ROOT, path)):
            raise RangeError(f"no file {path}")
    return [(path, None) for path in dict.fromkeys(paths)] + generated_decks()


def report(checker, out=None):
    out = out or sys.stdout
    for device in checker.offenders:
        print(f"{device['root']}: {device['path']} ({device['file']}:{device['line']}, {device['model']}) "
              f"w={device['w'] * 1e6:.4g}u ng={device['ng']} l={device['l'] * 1e6:.4g}u: "
              f"{'; '.join(device['problems'])}", file=out)
    print(f"modelrange: {len(checker.devices)} MOS instances through the hierarchy, "
          f"{len(checker.offenders)} outside the model's range", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="*", help="netlists to check in place of the project's")
    parser.add_argument("--extracted", default=EXTRACTED,
                        help="folder of the drawn amplifier's netlists, from the project root")
    args = parser.parse_args(argv)
    files = [os.path.abspath(path) for path in args.files]
    try:
        sources = [(path, None) for path in files] if files else project_sources(args.extracted)
        checker = check(sources)
    except RangeError as error:
        print(f"modelrange: {error}", file=sys.stderr)
        return 1
    report(checker)
    return 1 if checker.offenders or not checker.devices else 0


if __name__ == "__main__":
    sys.exit(main())
