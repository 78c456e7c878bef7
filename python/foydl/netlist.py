"""Flattening of our SPICE hierarchy, enough to name kit devices' terminals as ngspice does."""

# kit devices that are subcircuits of the kit's model files, so never defined in ours
KIT_DEVICES = frozenset({
    "npn13g2", "npn13g2l", "npn13g2v", "pnpmpa",
    "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim",
})

GROUND = ("0", "gnd")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Join continuation lines and drop comments and blank lines."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0]
        for marker in (" $ ", "\t$ ", " $\t"):
            line = line.split(marker)[0]
        line = line.rstrip()
        if line.endswith(" $"):
            line = line[:-2].rstrip()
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

    A subcircuit maps to (ports, instances); an instance is (name, nodes, cell,
    parameters), with the parameters as {lower-case name: text}. Only X
    instances are kept, since the kit's devices are subcircuits too.
    """
    subcircuits, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            if len(words) < 2:
                raise NetlistError(".subckt without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = (words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif head.startswith("x"):
            plain = [word.lower() for word in words if "=" not in word and word.lower() != "params:"]
            if len(plain) < 2:
                raise NetlistError(f"instance without a cell: {line}")
            parameters = dict(word.lower().split("=", 1) for word in words if "=" in word)
            instance = (plain[0], plain[1:-1], plain[-1], parameters)
            (current[2] if current is not None else top).append(instance)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return subcircuits, top


def devices(subcircuits, top, cell="npn13g2", leaves=KIT_DEVICES):
    """Every instance of cell below the top, as (path, [flat node of each port])."""
    return [(path, flat) for path, flat, _ in placed(subcircuits, top, cell, leaves)]


def device_parameters(subcircuits, top, cell="npn13g2", leaves=KIT_DEVICES):
    """{path: {parameter: text}} of every instance of cell below the top."""
    return {path: parameters for path, _, parameters in placed(subcircuits, top, cell, leaves)}


def placed(subcircuits, top, cell, leaves):
    """(path, flat nodes, parameters) of every instance of cell below the top.

    An instance of a cell that is neither defined nor a kit device raises, so a
    misspelt or missing cell cannot hide its devices.
    """
    found = []
    cell = cell.lower()

    def walk(instances, prefix, mapping):
        for name, nodes, kind, parameters in instances:
            flat = ["0" if node in GROUND else mapping.get(node, prefix + node) for node in nodes]
            path = prefix + name
            if kind == cell:
                found.append((path, flat, parameters))
            elif kind in subcircuits:
                ports, inner = subcircuits[kind]
                if len(ports) != len(flat):
                    raise NetlistError(f"{path}: {len(flat)} nodes for {len(ports)} ports of {kind}")
                walk(inner, path + ".", dict(zip(ports, flat)))
            elif kind not in leaves:
                raise NetlistError(f"{path}: no subcircuit {kind}")

    walk(top, "", {})
    return found
