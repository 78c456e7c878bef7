"""Flattening of our SPICE hierarchy, enough to name every HBT's terminals as ngspice does."""


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation before any line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse(text):
    """Return (subcircuits, top-level instances) of a deck or cell file.

    A subcircuit maps to (ports, instances); an instance is (name, nodes, cell).
    Only X instances are kept, since the HBTs are the kit's npn13G2 subcircuit.
    """
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word]
            if len(plain) < 2:
                raise NetlistError(f"instance without a cell: {line}")
            instance = (plain[0], plain[1:-1], plain[-1])
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top, cell="npn13g2", ground=("0", "gnd")):
    """Every instance of cell below the top, as (path, {port: flat node})."""
    found = []

    def walk(instances, prefix, mapping):
        for name, nodes, kind in instances:
            flat = [mapping.get(node, node if node in ground or not prefix else prefix + node) for node in nodes]
            path = prefix + name
            if kind == cell:
                found.append((path, flat))
            elif kind in subcircuits:
                ports, inner = subcircuits[kind]
                if len(ports) != len(flat):
                    raise NetlistError(f"{path}: {len(flat)} nodes for {len(ports)} ports of {kind}")
                walk(inner, path + ".", dict(zip(ports, flat)))

    walk(top, "", {})
    return found
