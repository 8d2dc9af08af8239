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
