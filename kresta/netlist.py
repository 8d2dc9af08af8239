import re
from dataclasses import dataclass

KIT_DEVICES = {"npn13g2", "npn13g2l", "npn13g2v", "rppd", "rsil", "rhigh", "cap_cmim",
               "cap_rfcmim", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
NPN = {"npn13g2", "npn13g2l", "npn13g2v"}


@dataclass
class Transistor:
    name: str
    collector: str
    base: str
    emitter: str


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Subcircuit definitions as name -> (ports, instance lines)."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif key == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and key[0] == "x":
            current[2].append(words)
    if current is not None:
        raise ValueError(f"subcircuit {current[0]} is not closed")
    return subckts


def instance_parts(words):
    nodes = [w for w in words[1:] if "=" not in w]
    return nodes[:-1], nodes[-1].lower()


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.I)


def spice_number(text):
    """A SPICE value such as 1.5f, 2e-15 or 0.3fF in base units; None where it is no plain number."""
    match = NUMBER.match(text)
    if not match:
        return None
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def capacitor_parts(words):
    """Nodes and value of a plain two-node capacitor line (C name a b value), else None."""
    if len(words) != 4 or words[0][0].lower() != "c":
        return None
    value = spice_number(words[3])
    if value is None:
        return None
    return [words[1], words[2]], value


def transistors(text, top_instances):
    """Every npn13G2 under the given top-level instance lines, with flattened net names.

    Names follow ngspice's hierarchy (xlane.xadc0.xcmp1.net); port nets map to the
    parent's nets so that a collector on a port is named where it is driven.
    """
    subckts = parse(text)
    found = []

    def walk(prefix, netmap, lines):
        for words in lines:
            nodes, model = instance_parts(words)
            inst = words[0].lower()
            mapped = [netmap(n.lower()) for n in nodes]
            if model in NPN:
                found.append(Transistor(prefix + inst, mapped[0], mapped[1], mapped[2]))
            elif model in KIT_DEVICES:
                continue
            elif model in subckts:
                ports, body = subckts[model]
                if len(ports) != len(mapped):
                    raise ValueError(f"{prefix}{inst}: {model} has {len(ports)} ports, "
                                     f"given {len(mapped)}")
                inner = dict(zip(ports, mapped))
                path = prefix + inst + "."
                walk(path, lambda n, inner=inner, path=path:
                     inner.get(n, n if n in ("0", "gnd") else path + n), body)
            else:
                raise ValueError(f"{prefix}{inst}: unknown subcircuit {model}")

    walk("", lambda n: n, [line.split() for line in logical_lines(top_instances)])
    return found


# PARALLEL DUPLICATES
MISMATCH_LIBRARY = re.compile(r"(?im)^\s*\.(lib\s+\S+\s+\S*(_mm|_mismatch|_stat)\s*$|param\s.*mc_(mm|pr)_switch\s*=\s*1)")


def loads_mismatch(header_text):
    return bool(MISMATCH_LIBRARY.search(header_text))


def merge_parallel(text, header_text):
    """The cells' text with exact parallel duplicates of leaf kit instances joined by m.

    Two instances are duplicates when they sit in the same subcircuit on the same nodes with the
    same kit model and the same parameters other than m. The joined instance keeps the first
    one's name and carries the sum of their m. Plain capacitors on the same two nodes become one
    of their summed value, and one whose two ends are the same node is dropped. Returns the text
    and the number of instances removed.
    """
    if loads_mismatch(header_text):
        raise ValueError("the header loads a mismatch library, where every unit draws its own area")
    lines = logical_lines(text)
    groups = {}
    order = []
    removed_capacitors = []
    inside = False
    for index, line in enumerate(lines):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            inside = True
            scope = index
        elif key == ".ends":
            inside = False
        capacitor = capacitor_parts(words) if inside else None
        if capacitor:
            ends = tuple(sorted(node.lower() for node in capacitor[0]))
            if ends[0] == ends[1]:
                removed_capacitors.append(index)
                continue
            signature = (scope, ends, "capacitor")
            if signature not in groups:
                groups[signature] = (index, [])
                order.append(("group", signature))
            groups[signature][1].append(capacitor[1])
            continue
        if not inside or key[0] != "x":
            order.append(("line", index))
            continue
        nodes, model = instance_parts(words)
        if model not in KIT_DEVICES:
            order.append(("line", index))
            continue
        params = [w for w in words[1:] if "=" in w]
        multiplier = [w.split("=", 1)[1] for w in params if w.split("=", 1)[0].lower() == "m"]
        rest = tuple(sorted(w.lower() for w in params if w.split("=", 1)[0].lower() != "m"))
        signature = (scope, tuple(n.lower() for n in nodes), model, rest)
        if signature not in groups:
            groups[signature] = (index, [])
            order.append(("group", signature))
        groups[signature][1].append(multiplier[0] if multiplier else "1")

    merged, removed = [], len(removed_capacitors)
    for kind, item in order:
        if kind == "line":
            merged.append(lines[item])
            continue
        first, multipliers = groups[item]
        if len(multipliers) == 1:
            merged.append(lines[first])
            continue
        removed += len(multipliers) - 1
        if item[-1] == "capacitor":
            words = lines[first].split()
            merged.append(f"{words[0]} {words[1]} {words[2]} {sum(multipliers):.12g}")
            continue
        words = [w for w in lines[first].split() if w.split("=", 1)[0].lower() != "m"]
        merged.append(" ".join(words) + " m=" + total(multipliers))
    return "\n".join(merged) + "\n", removed


def join_parallel_branches(text, header_text):
    """The cells' text with identical parallel branches of leaf kit instances joined into one.

    Two internal nets of a subcircuit are joined where the instances on each are kit devices
    that differ only in that net (for example tail units, each an npn13G2 on its own emitter
    resistor between the same collector, base and supply). Without mismatch, and where the
    circuit has one solution, the branches carry the same currents, so joining their nets leaves
    exact duplicates for merge_parallel. A plain capacitor counts as part of a branch, so
    branches that each carry a capacitor of the same value to the same node (as an extracted
    netlist gives them) join too, while a capacitor of another value or between two branches
    keeps them apart. A net named on any other line (a source, a resistor or other plain element,
    a call of a project subcircuit or an expression) is never joined. Returns the text and the
    number of nets joined.
    """
    if loads_mismatch(header_text):
        raise ValueError("the header loads a mismatch library, where every unit draws its own area")
    lines = logical_lines(text)
    joined = 0
    scope = None
    bodies = []
    for index, line in enumerate(lines):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            scope = (index, {w.lower() for w in words[2:] if "=" not in w})
            members = []
        elif key == ".ends" and scope is not None:
            bodies.append((scope[1], members))
            scope = None
        elif scope is not None:
            members.append(index)
    for ports, members in bodies:
        while True:
            users, blocked = {}, set()
            for index in members:
                words = lines[index].split()
                if words[0][0].lower() == "x":
                    nodes, model = instance_parts(words)
                    kit = model in KIT_DEVICES
                elif capacitor_parts(words):
                    nodes, kit = capacitor_parts(words)[0], True
                else:
                    probed = [name.strip() for group in re.findall(r"v\(([^)]*)\)", lines[index], re.I)
                              for name in group.split(",")]
                    nodes, kit = words[1:] + probed, False
                for node in {n.lower() for n in nodes}:
                    users.setdefault(node, []).append(index)
                    if not kit:
                        blocked.add(node)
            groups = {}
            for node, where in users.items():
                if node in ports or node in blocked or node in ("0", "gnd"):
                    continue
                shape = []
                for index in where:
                    words = lines[index].split()
                    capacitor = capacitor_parts(words)
                    if capacitor:
                        ends = tuple(sorted("@" if n.lower() == node else n.lower() for n in capacitor[0]))
                        shape.append(("capacitor", ends, (capacitor[1],)))
                        continue
                    nodes, model = instance_parts(words)
                    params = tuple(sorted(w.lower() for w in words[1:] if "=" in w))
                    shape.append((model, tuple("@" if n.lower() == node else n.lower() for n in nodes), params))
                groups.setdefault(tuple(sorted(shape)), []).append((node, set(where)))
            renamed = False
            for shape, nets in groups.items():
                if len(nets) < 2 or any("@" in nodes and list(nodes).count("@") > 1 for _, nodes, _ in shape):
                    continue
                keep, taken = nets[0][0], set(nets[0][1])
                for node, where in nets[1:]:
                    if where & taken:
                        continue
                    taken |= where
                    for index in where:
                        words = lines[index].split()
                        lines[index] = " ".join(w if w.lower() != node else keep for w in words)
                    joined += 1
                    renamed = True
            if not renamed:
                break
    return "\n".join(lines) + "\n", joined


def total(multipliers):
    try:
        return f"{sum(float(m) for m in multipliers):g}"
    except ValueError:
        return "{" + "+".join(f"({m.strip('{}')})" for m in multipliers) + "}"


def excerpt(text, subckt, names):
    """Instance lines of one subcircuit, picked by name in the order given."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            subckts[current] = {}
        elif key == ".ends":
            current = None
        elif current is not None and key[0] in "xcrl":
            subckts[current][key] = line
    if subckt.lower() not in subckts:
        raise ValueError(f"no subcircuit {subckt}")
    body = subckts[subckt.lower()]
    missing = [name for name in names if name.lower() not in body]
    if missing:
        raise ValueError(f"{subckt} has no {', '.join(missing)}")
    return [body[name.lower()] for name in names]
