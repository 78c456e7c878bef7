"""The drawn delay-line stage against its schematic: stage delay, ring frequency and wiring capacitance."""

import math
import os
import re

from foydl import fit, measure, netlist

STAGE = "dline_stage"
PORT_NETS = ("out_p", "out_n", "in_p", "in_n", "itail", "vgate", "band0", "band1", "band2", "band3")

# The ring's leaf cells other than the stage, always schematic. The parents (pfd_in, dline) come
# after them, as in the ring deck of the fit.
RING_LEAVES = ("bias", "mux", "vtoi", "fanout", "cml_buf", "cml_ef", "cml_tie", "cml2cmos", "driver",
               "serializer_load")

# (name, band, vctrl): the fastest band at the top of the control range, the slowest at the bottom
POINTS = (("high", 0, "0.80"), ("low", 15, "0.35"))

# Run length as in the band bench: the ring grows from its kick within 0.3 ns, and three periods
# are measured after 1.5 more. A run whose period falls outside ESTIMATE_SPAN times its estimate
# is run again with the period it gave, so that every run keeps 85 to 120 steps a period and
# stays long enough for its cycles.
STEPS = 100
CYCLES = 3
KICK_S = 0.3e-9
SETTLE_PERIODS = 1.5
MARGIN = 1.25
ESTIMATE_SPAN = (0.85, 1.2)
TRIES = 3
FIRST_ESTIMATE_S = 250e-12
# band 15 at 0.35 V against band 0 at 0.80 V in the band bench: 2.8 at tt and slow, 2.7 at fast
LOW_OVER_HIGH = 2.8

# The top cell wires the delay line's tap2_p to its net tap2_n, so the deck reads stage 2's output
# as v(tap2_n) - v(tap2_p).
COLUMNS = ("fbd", "n1d", "tap2d")

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


class StageError(Exception):
    """A run, table or netlist that cannot give a figure of the stage bench."""


# Ring period and stage delay

def settled_window(time, ring, cycles=CYCLES):
    """Mean period of the last cycles rising periods of ring, and the window (start, stop) they span.

    The window must start after the kick has grown and SETTLE_PERIODS more
    periods, and at least one rising edge must come before it.
    """
    edges = measure.crossings(time, ring, 0.0)
    if len(edges) < cycles + 2:
        raise StageError(f"{len(edges)} rising ring edges, need {cycles + 2}")
    start, stop = edges[-1 - cycles], edges[-1]
    period = (stop - start) / cycles
    if start < KICK_S + SETTLE_PERIODS * period:
        raise StageError(f"the last {cycles} periods start at {start * 1e9:.3f} ns, before the ring has settled "
                         f"({(KICK_S + SETTLE_PERIODS * period) * 1e9:.3f} ns)")
    return period, (start, stop)


def stage_delay(time, before, after, start, stop):
    """Delay from each differential crossing of before in [start, stop] to the next one of after in the same direction.

    Returns {"rise": mean, "fall": mean, "mean": mean of the two}. A stage that
    does not invert is assumed, so an output crossing must come before the next
    input crossing of the other direction.
    """
    delays = {}
    for name, rising in (("rise", True), ("fall", False)):
        inputs = measure.crossings(time, before, 0.0, rising=rising)
        against = measure.crossings(time, before, 0.0, rising=not rising)
        outputs = measure.crossings(time, after, 0.0, rising=rising)
        found = []
        for edge in (edge for edge in inputs if start <= edge <= stop):
            output = next((moment for moment in outputs if moment > edge), None)
            turn = next((moment for moment in against if moment > edge), math.inf)
            if output is None or output >= turn:
                raise StageError(f"no {name} of the output after the input's {name} at {edge * 1e9:.4f} ns "
                                 "before the input turns")
            found.append(output - edge)
        if len(found) < 2:
            raise StageError(f"{len(found)} input {name}s between {start * 1e9:.4f} and {stop * 1e9:.4f} ns, need 2")
        delays[name] = sum(found) / len(found)
    delays["mean"] = (delays["rise"] + delays["fall"]) / 2
    return delays


def read_point(path, cycles=CYCLES):
    """(period, delays) of one ring run's table of fbd, n1d and tap2d."""
    try:
        time, columns = measure.read_wrdata(path, list(COLUMNS))
        period, (start, stop) = settled_window(time, columns["fbd"], cycles)
        return period, stage_delay(time, columns["n1d"], columns["tap2d"], start, stop)
    except measure.MeasureError as error:
        raise StageError(f"{path}: {error}") from error
    except StageError as error:
        raise StageError(f"{os.path.basename(path)}: {error}") from error


# Factors

def factor(extracted, schematic):
    """extracted over schematic; both must be positive and finite."""
    for name, value in (("extracted", extracted), ("schematic", schematic)):
        if not isinstance(value, (int, float)) or math.isnan(value) or math.isinf(value) or not value > 0:
            raise StageError(f"{name} value {value} is not a positive number")
    return extracted / schematic


def factors(extracted, schematic):
    """{point: extracted / schematic} over the points of both tables, which must be the same."""
    if not schematic or set(extracted) != set(schematic):
        raise StageError(f"points differ: extracted {sorted(extracted)}, schematic {sorted(schematic)}")
    return {point: factor(extracted[point], schematic[point]) for point in schematic}


def worst(ratios, largest):
    """(point, factor) of the largest factor, or of the smallest."""
    if not ratios:
        raise StageError("no factors to choose from")
    pick = max if largest else min
    point = pick(ratios, key=ratios.get)
    return point, ratios[point]


# Wiring capacitance of the extracted netlist

def spice_number(text):
    """A SPICE value such as 4.4641e-16, 0.45f or 12.5fF, in base units; anything else raises."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not found:
        raise StageError(f"not a SPICE number: {text}")
    value = float(found.group(1)) * SUFFIXES.get(found.group(2) or "", 1.0)
    if math.isnan(value) or math.isinf(value):
        raise StageError(f"not a SPICE number: {text}")
    return value


def wiring_capacitance(path, cell=STAGE, nets=PORT_NETS):
    """{net: fF} of the capacitors of cell's subcircuit on each of nets, coupling capacitors included.

    Every net must be a port of the subcircuit and carry at least one capacitor,
    so that a schematic, or a netlist whose nets were renamed, cannot read as
    a cell with no wiring.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StageError(f"cannot read {path}: {error}") from error
    try:
        lines = netlist.logical_lines(text)
    except netlist.NetlistError as error:
        raise StageError(f"{path}: {error}") from error
    ports, capacitors, inside, closed = None, [], False, False
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports = [word.lower() for word in words[2:] if "=" not in word]
            inside = True
        elif head == ".ends" and inside:
            inside, closed = False, True
        elif inside and head.startswith("c"):
            if len(words) < 4:
                raise StageError(f"{path}: capacitor without two nets and a value: {line}")
            value = spice_number(words[3].split("=")[-1])
            if value < 0:
                raise StageError(f"{path}: negative capacitor: {line}")
            capacitors.append((words[1].lower(), words[2].lower(), value))
    if ports is None or not closed:
        raise StageError(f"{path}: no whole subcircuit {cell}")
    wiring = {}
    for net in nets:
        if net not in ports:
            raise StageError(f"{path}: {net} is not a port of {cell}")
        touching = [value for first, second, value in capacitors if net in (first, second) and first != second]
        if not touching:
            raise StageError(f"{path}: no wiring capacitance on {net}, so this is no extraction of {cell}")
        wiring[net] = sum(touching) * 1e15
    return wiring


# Ring deck

def cells_file(folder, stage_netlist):
    """A file in folder that includes the ring's schematic leaves and the stage from stage_netlist."""
    if not os.path.isfile(stage_netlist):
        raise StageError(f"no stage netlist at {stage_netlist}")
    names = [os.path.join(fit.ROOT, "cells", f"{name}.spice") for name in RING_LEAVES]
    path = os.path.join(folder, "ring_cells.spice")
    with open(path, "w") as handle:
        handle.write("* ring cells: schematic leaves and the stage under test\n")
        handle.write("".join(f".include {name}\n" for name in names + [os.path.abspath(stage_netlist)]))
    return path


SUPPLY_EXPRESSION = re.compile(r"\{([^}]*)\}")
SUPPLY_OFFSET = re.compile(r"(vdd33|vdd)-(\d+(?:\.\d*)?)")


def plain_nodesets(source, destination, vdd, vdd33):
    """Copy the ring's nodesets with each {vdd33-x} or {vdd-x} worked out; any other expression raises.

    ngspice stops with a syntax error on a nodeset whose node does not exist and
    whose value is an expression, and the extracted stage has lost the inner
    nodes of the schematic's devices. A plain number on a missing node is only
    a warning.
    """
    supplies = {"vdd": vdd, "vdd33": vdd33}

    def value(found):
        offset = SUPPLY_OFFSET.fullmatch(found.group(1).replace(" ", ""))
        if not offset:
            raise StageError(f"{source}: nodeset value {found.group(0)} is not a supply less a number")
        return f"{supplies[offset.group(1)] - float(offset.group(2)):.6g}"

    try:
        with open(source) as handle:
            text = handle.read()
    except OSError as error:
        raise StageError(f"cannot read {source}: {error}") from error
    if ".nodeset" not in text:
        raise StageError(f"{source}: no nodesets")
    with open(destination, "w") as handle:
        handle.write(SUPPLY_EXPRESSION.sub(value, text))
    return destination


def gate_levels(band, vdd):
    return [f"{vdd if band >> bit & 1 else 0:g}" for bit in range(4)]


def point_runs(vdd, points=POINTS):
    """Control lines for every point: up to TRIES runs, each sized from the period estimate."""
    lines = []
    for index, (name, band, vctrl) in enumerate(points):
        lines.append(f"* band {band} at {vctrl} V")
        if index:
            lines.append(f"let next = $estimate * {LOW_OVER_HIGH if band > points[index - 1][1] else 1:g}")
            lines.append('set estimate = "$&next"')
        lines.append("set done = 0")
        lines.append(f"repeat {TRIES}")
        lines.append("  if $done = 0")
        lines.append("    destroy all")
        lines += [f"    alter vband{bit} = {level}" for bit, level in enumerate(gate_levels(band, vdd))]
        lines.append(f"    alter vctrlsrc = {vctrl}")
        lines.append("    let period = $estimate")
        lines.append(f"    let step = period / {STEPS}")
        lines.append(f"    let settle = {KICK_S:g} + {SETTLE_PERIODS * MARGIN:g} * period")
        lines.append(f"    let stop = settle + {(CYCLES + 1.2) * MARGIN:g} * period")
        lines.append('    set settle = "$&settle"')
        lines.append("    tran $&step $&stop 0 $&step")
        lines.append("    let fbd = v(fb_p) - v(fb_n)")
        lines.append("    let n1d = v(xdl.n1p) - v(xdl.n1n)")
        lines.append("    let tap2d = v(tap2_n) - v(tap2_p)")
        lines.append("    let ta = -1")
        lines.append("    let tb = -1")
        lines.append("    meas tran ta when fbd=0 td=$settle rise=1")
        lines.append(f"    meas tran tb when fbd=0 td=$settle rise={CYCLES + 1}")
        lines.append("    if ta > 0 and tb > ta")
        lines.append(f"      let measured = (tb - ta) / {CYCLES}")
        lines.append(f"      if measured > {ESTIMATE_SPAN[0]:g} * period and measured < {ESTIMATE_SPAN[1]:g} * period")
        lines.append("        set done = 1")
        lines.append(f"        wrdata stage_{name}.txt {' '.join(COLUMNS)}")
        lines.append("      end")
        lines.append('      set estimate = "$&measured"')
        lines.append("    else")
        lines.append("      let longer = period * 2")
        lines.append('      set estimate = "$&longer"')
        lines.append("    end")
        lines.append(f'    echo "stage run {name}: estimate $&period s, done $done"')
        lines.append("  end")
        lines.append("end")
    return "\n".join(lines)


def ring_deck(header, cells, vdd, options, nodesets, estimate=FIRST_ESTIMATE_S, points=POINTS):
    return fit.fill(open(os.path.join(fit.ROOT, "benches", "stage.sp")).read(), {
        "HEADER": header, "CELLS": cells, "STDCELLS": fit.STDCELLS, "PARENTS": fit.parents(fit.RING_PARENTS),
        "RING": fit.RING_LOADS, "NODESETS": nodesets, "OP_OPTIONS": options,
        "ESTIMATE": f"{estimate:.9g}", "RUNS": point_runs(vdd, points)})


ACCEPTED = re.compile(r"^stage run (\w+): estimate (\S+) s, done 1\s*$", re.M)


def accepted_estimates(log, points=POINTS):
    """{point: period estimate} of the run that each point's table came from, from the deck's log."""
    found = {}
    for name, text in ACCEPTED.findall(log):
        if name in found:
            raise StageError(f"point {name} was accepted twice")
        try:
            found[name] = float(text)
        except ValueError as error:
            raise StageError(f"point {name}: estimate {text} is not a number") from error
    missing = [name for name, _, _ in points if name not in found]
    if missing:
        raise StageError(f"no settled run of {', '.join(missing)} in the log")
    return found


def measure_stage(folder, header, stage_netlist, vdd, vdd33, estimate=FIRST_ESTIMATE_S, report=print):
    """{point: (period, delays)} of the ring with the stage from stage_netlist, run in folder, and
    {point: the estimate of its settled run}."""
    os.makedirs(folder, exist_ok=True)
    fit.spiceinit(folder)
    cells = cells_file(folder, stage_netlist)
    nodesets = plain_nodesets(fit.RING_NODESETS, os.path.join(folder, "ring_nodesets.inc"), vdd, vdd33)
    options = fit.op_options(folder, header, cells, vdd, report, nodesets)
    for name, _, _ in POINTS:
        stale = os.path.join(folder, f"stage_{name}.txt")
        if os.path.exists(stale):
            os.remove(stale)
    try:
        log = fit.simulate(folder, "stage_ring", ring_deck(header, cells, vdd, options, nodesets, estimate), tolerate=True)
    except fit.FitError as error:
        raise StageError(str(error)) from error
    results = {}
    for name, band, vctrl in POINTS:
        path = os.path.join(folder, f"stage_{name}.txt")
        if not os.path.exists(path):
            raise StageError(f"band {band} at {vctrl} V gave no settled ring in {TRIES} runs, see "
                             f"{os.path.join(folder, 'stage_ring.log')}")
        results[name] = read_point(path)
    return results, accepted_estimates(log)
