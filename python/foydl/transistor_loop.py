"""Runs of the whole transistor deck (benches/loop.sp) for the loop benches."""

import collections
import math
import os
import re
import resource
import sys

from foydl import fit, measure, model_run, netlist, spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
RATIO = 16
NSEL = 2
REF_PERIOD = 5e-9
RING_PERIOD = REF_PERIOD / RATIO
RAMP = 2e-9
EDGE = 100e-12
TIME_STEP = 2.0e-12
PARENTS = ["counter", "select_ff", "sample_ff", "pfd_in", "dline", "foydl"]
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
START_PCT = 2.0
BANDS = 16
CENTRE = "0.575"
LOOP_POINTS = ("0.35", "0.4625", "0.575", "0.6875", "0.80")
LOCK_CYCLES = 40
REF_FIRST = 0.5e-9
LOGIC_DELAY = 0.6e-9
KICK_LENGTH = 1e-9

SIGNALS = {
    "ref": ("xdut.ref_p", "xdut.ref_n"), "fb": ("xdut.fb_p", "xdut.fb_n"),
    "ring": ("xdut.ring_p", "xdut.ring_n"), "sel": ("xdut.sel_p", "xdut.sel_n"),
    "out": ("clk_out_p", "clk_out_n"),
}

Setup = collections.namedtuple("Setup", "header cells folder corner vdd vdd33")


class BenchError(Exception):
    pass


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD33")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this bench through signoff")
    header, cells, folder, corner, vdd, vdd33 = (os.environ[name] for name in names)
    return Setup(header, cells, folder, corner, float(vdd), float(vdd33))


def cpu_seconds():
    """CPU time of this process and every child it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def spiceinit(folder):
    spice.spiceinit(folder, BenchError)


def simulate(folder, name, text):
    code, log = spice.run(folder, name, text)
    if code != 0 or not run_finished(log):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return log


def run_finished(log):
    """No error, no aborted step, and every interruption is one of the run's own pauses."""
    if re.search(r"^\s*error\b|timestep too small|simulation\(s\) aborted", log, re.M | re.I):
        return False
    interrupted = len(re.findall(r"simulation interrupted", log))
    return interrupted == len(re.findall(r"^doAnalyses: pause requested", log, re.M))


# Hierarchy and device ratings

def parent_file(name):
    return os.path.join(ROOT, "cells", f"{name}.spice")


def hierarchy(cells):
    """Subcircuits of the deck and its top-level instances under test."""
    texts = [open(cells).read(), open(STDCELLS).read()] + [open(parent_file(name)).read() for name in PARENTS]
    subcircuits = {}
    # our cells come last, so they win over a kit cell of the same name
    for text in reversed(texts):
        found, _ = netlist.parse(text)
        subcircuits.update(found)
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    top = [line for line in netlist.logical_lines(deck) if line.lower().startswith(("xdut", "xload", "xlbias"))]
    _, instances = netlist.parse("\n".join(top))
    return subcircuits, instances


def rating_nodes(cells):
    """Collector and emitter of every HBT, and every thin-oxide gate node, as ngspice names them."""
    subcircuits, instances = hierarchy(cells)
    hbts = [(path, nodes[0], nodes[2]) for path, nodes in netlist.devices(subcircuits, instances)]
    if not hbts:
        raise BenchError("no HBT found under the deck's top")
    gates = set().union(*thin_gates(subcircuits, instances).values())
    if not gates:
        raise BenchError("no thin-oxide device found under the deck's top")
    return hbts, sorted(gates)


def gate_blocks(cells):
    """{top-level block instance: its thin-oxide gate nodes}; a net into two blocks is in both."""
    blocks = thin_gates(*hierarchy(cells))
    if not blocks:
        raise BenchError("no thin-oxide device found under the deck's top")
    return blocks


def thin_gates(subcircuits, instances):
    blocks = collections.defaultdict(set)
    for kind in THIN_OXIDE:
        for path, nodes in netlist.devices(subcircuits, instances, cell=kind):
            if nodes[1] != "0":
                blocks[block_of(path)].add(nodes[1])
    return {block: sorted(nodes) for block, nodes in blocks.items()}


def block_of(path):
    """The instance under xdut, or else under the deck's top, that holds a device."""
    parts = path.split(".")
    depth = 2 if parts[0] == "xdut" and len(parts) > 2 else 1
    return ".".join(parts[:depth])


def rating_lines(hbts, gates):
    lines = []
    for path, collector, emitter in hbts:
        emitter_term = "0" if emitter == "0" else f"v({emitter})"
        lines.append(f"let rating = vecmax(v({collector}) - {emitter_term})")
        lines.append(f"echo vce {path} $&rating")
    for node in gates:
        lines.append(f"let rating = vecmax(v({node}))")
        lines.append(f"echo gate {node} $&rating")
    return "\n".join(lines)


def read_ratings(log, hbts, gates):
    """(largest Vce, its HBT), (largest thin-oxide gate voltage, its node) and {gate node: its largest voltage}."""
    vce = [(rating_value(value), path) for path, value in re.findall(r"^vce (\S+) (\S+)$", log, re.M)]
    gate = [(rating_value(value), node) for node, value in re.findall(r"^gate (\S+) (\S+)$", log, re.M)]
    if len(vce) != len(hbts) or len(gate) != len(gates):
        raise BenchError(f"{len(vce)} Vce values for {len(hbts)} HBTs, {len(gate)} gate values for {len(gates)} gates")
    values = {node: value for value, node in gate}
    if set(values) != set(gates):
        raise BenchError("the log's gate values do not name every thin-oxide gate node once")
    return max(vce), max(gate), values


def rating_value(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise BenchError(f"rating value {text} is not a number")
    return value


def block_ratings(values, blocks):
    """{block: (largest thin-oxide gate voltage, its node)} from every node's largest voltage."""
    worst = {}
    for block, nodes in blocks.items():
        missing = [node for node in nodes if node not in values]
        if missing or not nodes:
            raise BenchError(f"{block}: no gate value for {', '.join(missing) or 'any node'}")
        worst[block] = max((values[node], node) for node in nodes)
    return worst


def rating_saves(hbts, gates):
    nodes = {node for _, c, e in hbts for node in (c, e)} | set(gates)
    nodes.discard("0")
    return " ".join(f"v({node})" for node in sorted(nodes))


# Self-heating

# Every HBT warms through its own thermal network after power-up, with a time
# constant of about 11 ns for the smallest, far longer than the run can wait.
# The bench measures each size's network, takes each HBT's mean power over one
# reference cycle once the supplies are up, and kicks its thermal node to the
# temperature that power holds.
THERMAL_POWER = 1e-3
THERMAL_RISE_AT = 3e-9


def thermal_sizes(cells):
    """[(path, Nx)] of every HBT under the deck's top; Nx is the kit's 1 where an instance leaves it out."""
    subcircuits, instances = hierarchy(cells)
    found = []
    for path, parameters in netlist.device_parameters(subcircuits, instances).items():
        text = parameters.get("nx", "1")
        try:
            found.append((path, int(text)))
        except ValueError as error:
            raise BenchError(f"{path}: Nx={text} is not a whole number") from error
    if not found:
        raise BenchError("no HBT found under the deck's top")
    return found


def thermal_networks(setup, sizes):
    """{Nx: (Rth, tau)} of every size among the HBTs, each measured unbiased with a fixed power."""
    kinds = sorted({size for _, size in sizes})
    devices, at_op, at_rise = [], [], []
    for size in kinds:
        devices += [f"Xq{size} 0 0 0 0 npn13G2 Nx={size}", f"Ip{size} 0 xq{size}.t dc {THERMAL_POWER:g}"]
        at_op += [f"let settled_{size} = v(xq{size}.t)", f"echo \"thermal settled_{size} $&settled_{size}\""]
        at_rise += [f"meas tran early_{size} find v(xq{size}.t) at={THERMAL_RISE_AT:.6g}",
                    f"echo \"thermal early_{size} $&early_{size}\""]
    text = open(os.path.join(ROOT, "benches", "loop_thermal.sp")).read()
    fields = {"HEADER": setup.header, "DEVICES": "\n".join(devices), "AT_OP": "\n".join(at_op),
              "RISE_AT": f"{THERMAL_RISE_AT:.6g}", "AT_RISE": "\n".join(at_rise)}
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    names = [f"{kind}_{size}" for size in kinds for kind in ("settled", "early")]
    found = read_echoes(simulate(setup.folder, "loop_thermal", text), "thermal", names, "the thermal deck")
    return {size: measure.thermal_network(found[f"settled_{size}"], found[f"early_{size}"], THERMAL_RISE_AT,
                                          THERMAL_POWER) for size in kinds}


def thermal_sources(sizes):
    return "\n".join(f"Ith{index} 0 {path}.t dc 0" for index, (path, _) in enumerate(sizes))


def thermal_saves(sizes):
    return " ".join(f"v({path}.t)" for path, _ in sizes)


def moment_text(moment):
    """A time for a nutmeg line: a number, or a vector of the run's own given as '$&name'."""
    return moment if isinstance(moment, str) else f"{moment:.6g}"


def thermal_kick_lines(sizes, networks, start, stop, length, tag="thermal_deficit"):
    """nutmeg lines that kick every thermal node from stop to the temperature of its mean power from start."""
    lines = []
    for index, (path, size) in enumerate(sizes):
        rth, tau = networks[size]
        node = f"v({path}.t)"
        lines += [f"meas tran tha{index} find {node} at={start:.6g}",
                  f"meas tran thb{index} find {node} at={stop:.6g}",
                  f"meas tran thm{index} avg {node} from={start:.6g} to={stop:.6g}",
                  f"let thd{index} = {tau / (stop - start):.9g} * (thb{index} - tha{index}) + thm{index} - thb{index}",
                  f"let thk{index} = thd{index} * {measure.thermal_kick(1.0, rth, tau, length):.9g}",
                  f"alter ith{index} dc = $&thk{index}",
                  f"echo \"{tag} {path} $&thd{index}\""]
    return lines


def thermal_drift_lines(sizes, start, stop, tag="thermal_drift"):
    """nutmeg lines that print each thermal node's change from start to stop."""
    lines = []
    for index, (path, _) in enumerate(sizes):
        node = f"v({path}.t)"
        lines += [f"meas tran thc{index} find {node} at={moment_text(start)}",
                  f"meas tran the{index} find {node} at={moment_text(stop)}",
                  f"let thr{index} = the{index} - thc{index}",
                  f"echo \"{tag} {path} $&thr{index}\""]
    return lines


def read_thermal(log, tag, sizes):
    """(largest magnitude, its HBT) of one tagged figure printed for every HBT."""
    found = {}
    for path, value in re.findall(rf"^{tag} (\S+) (\S+)\s*$", log, re.M):
        try:
            found[path] = float(value)
        except ValueError as error:
            raise BenchError(f"{tag} of {path} is not a number: {value}") from error
        if not math.isfinite(found[path]):
            raise BenchError(f"{tag} of {path} is {value}")
    missing = [path for path, _ in sizes if path not in found]
    if missing:
        raise BenchError(f"the run printed no {tag} for {len(missing)} HBTs, {missing[0]} the first")
    path = max(found, key=lambda name: abs(found[name]))
    return found[path], path


# Sources

def levels(initial, changes=()):
    """A 1.2 V control with 100 ps edges: initial level (0 or 1), then (time, level) changes."""
    volts = {0: "0", 1: "{vdd}"}
    if not changes:
        return f"dc {volts[initial]}"
    points, level = [f"0 {volts[initial]}"], initial
    for moment, new in changes:
        points.append(f"{moment:.10g} {volts[level]} {moment + EDGE:.10g} {volts[new]}")
        level = new
    return f"pwl({' '.join(points)})"


def reference(first, stop, step_from=None, step=0.0):
    """200 MHz source rising at first + k REF_PERIOD, delayed by step from edge step_from on."""
    points, moment, index = ["0 0"], first, 0
    while moment < stop:
        shift = step if step_from is not None and index >= step_from else 0.0
        rise = first + index * REF_PERIOD + shift
        fall = rise + REF_PERIOD / 2
        points.append(f"{rise:.10g} 0 {rise + EDGE:.10g} {{vdd}} {fall:.10g} {{vdd}} {fall + EDGE:.10g} 0")
        index += 1
        moment = first + index * REF_PERIOD
    return f"pwl({' '.join(points)})"


def preset_sources(code):
    """Preset code bits holding one code."""
    return "\n".join(f"Vp{bit} p{bit} 0 dc {'{vdd}' if code >> bit & 1 else '0'}" for bit in range(6))


def capture_sequence(capture_at, running=None):
    """inj_en, capture, load and pump_en for a capture on the reference edge whose source starts at capture_at.

    The controls move 0.6 ns after a reference edge, where clk50 puts the
    logic's. capture is high across one falling reference edge and falls after
    the rising edge before the captured one, and load falls with it, so the ring
    waits at the multiplexer and restarts on the captured edge. The detector
    stays in reset until half a cycle after that edge, because the captured edge
    has no ring edge to meet it and would leave up set for a whole cycle.
    """
    start, end = capture_at - 2 * REF_PERIOD + LOGIC_DELAY, capture_at - REF_PERIOD + LOGIC_DELAY
    return {
        "INJECT": f"Vinj inj_src 0 {levels(0, [(start, 1)])}",
        "CAPTURE_PWL": levels(0, [(start, 1), (end, 0)]),
        "LOAD_PWL": levels(1, ([(running[0], 0), (running[1], 1)] if running else []) + [(end, 0)]),
        "PUMP": f"Vpmp pmp_src 0 {levels(0, [(pump_start(capture_at), 1)])}",
    }


def pump_start(capture_at):
    """The pump and the preset DAC let go half a reference cycle after the first edge that follows the capture.

    The ring's first cycle after it has waited at the multiplexer ends about 30 ps
    late (tt), so the detector skips that edge, as the logic's later pump_en does.
    """
    return capture_at + 1.5 * REF_PERIOD


def first_capture(earliest):
    """Index and start time of the first reference source edge at or after earliest."""
    index = math.ceil((earliest - REF_FIRST) / REF_PERIOD)
    return index, REF_FIRST + index * REF_PERIOD


# Deck

def deck(fields):
    text = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck fields not filled: {sorted(set(left))}")
    return text


def columns(names, extra=()):
    return " ".join([f"v({node})" for name in names for node in SIGNALS[name]] + list(extra))


def base_fields(setup, codes, vctrl_ic, stop, waves, names, extra, klu=True, ramp=RAMP):
    """Fields every run shares: codes, the filter's start voltage, time step and outputs."""
    saved = columns(names, extra)
    return {
        "HEADER": setup.header, "NETLIST": setup.cells, "STDCELLS": STDCELLS,
        "PARENTS": "\n".join(f".include {parent_file(name)}" for name in PARENTS),
        "RAMP": f"{ramp:.6g}", "RAMP_NS": f"{ramp * 1e9:g}",
        "BAND": codes["band"], "ICP": codes["icp"], "TRIM": codes["trim"], "NSEL": NSEL,
        "PRESET_SOURCES": preset_sources(codes.get("preset", 0)),
        "IC": f"v(xdut.vctrl)={vctrl_ic:.5f} v(xdut.xflt.xc.1)={vctrl_ic:.5f} v(xdut.ring_p)=0.2",
        "KICK": "dc 0", "KICK_MATCH": "dc 0", "KICK_DUMP": "dc 0", "THERMAL": "", "START_SOURCES": "",
        "SOLVER": "klu" if klu else "",
        "TRAN": f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g} uic",
        "WAVES": waves, "COLUMNS": saved, "SAVES": saved, "RATINGS": "",
    }


def read(folder, waves, names, extra=()):
    wanted = [f"v({node})" for name in names for node in SIGNALS[name]] + list(extra)
    return measure.read_wrdata(os.path.join(folder, waves), wanted)


def differential(table, name):
    p, n = SIGNALS[name]
    return measure.difference(table[f"v({p})"], table[f"v({n})"])


def rising(time, table, name, since=0.0):
    return [edge for edge in measure.crossings(time, differential(table, name), 0.0) if edge >= since]


# The pump's replica loop wakes in about 58 ns after a cold power-up (tt), far
# longer than the run, so the bench charges its slow nodes to their operating
# point after the supplies are up, as it does vctrl before capture.
SLOW_NODES = {"match": 1.01e-12, "dump": 1.01e-12}
SLOW_POINTS = (0.35, 0.50, 0.65, 0.80)


def slow_node_op(setup, codes, vctrl):
    """The pump's match and dump at vctrl with the run's codes and the pump off, from the pump alone."""
    bits = lambda code, count: " ".join("high" if code >> bit & 1 else "low" for bit in range(count))
    text = open(os.path.join(ROOT, "benches", "loop_op.sp")).read()
    fields = {"HEADER": setup.header, "NETLIST": setup.cells, "STDCELLS": STDCELLS, "VCTRL": f"{vctrl:.5f}",
              "ICP_BITS": bits(codes["icp"], 3), "TRIM_BITS": bits(codes["trim"], 7)}
    for name, value in fields.items():
        text = text.replace(f"@{name}@", value)
    return read_echoes(simulate(setup.folder, f"loop_op_{vctrl:.3f}", text), "op", SLOW_NODES, "loop_op")


def slow_node_table(setup, codes):
    """{node: [(vctrl, operating point)]} over SLOW_POINTS."""
    table = {name: [] for name in SLOW_NODES}
    for vctrl in SLOW_POINTS:
        found = slow_node_op(setup, codes, vctrl)
        for name in SLOW_NODES:
            table[name].append((vctrl, found[name]))
    return table


def interpolate(points, x):
    """Straight-line interpolation of sorted (x, y) points, extrapolated at both ends."""
    pairs = list(zip(points, points[1:]))
    (x0, y0), (x1, y1) = next((pair for pair in pairs if x <= pair[1][0]), pairs[-1])
    return y0 + (x - x0) * (y1 - y0) / (x1 - x0)


def charge_lines(moment, targets):
    """nutmeg lines that charge each slow node toward its target over KICK_LENGTH from moment.

    A target is a number, or a vector of the run's own named in a string.
    """
    lines = []
    for name, target in targets.items():
        level = target if isinstance(target, str) else f"{target:.6f}"
        lines += [f"meas tran {name}_before find v(xdut.xcp.{name}) at={moment - 0.01e-9:.6g}",
                  f"let {name}_current = ({level} - {name}_before) * {SLOW_NODES[name]:.4g} / {KICK_LENGTH:.6g}",
                  f"alter ikick_{name} dc = $&{name}_current"]
    return lines

# Model

def model_vctrl(ring, band, period):
    """vctrl at which the fitted ring of a band runs at period, linear between its points and beyond them."""
    points = sorted(ring.get(band, []))
    if len(points) < 2:
        raise BenchError(f"the model parameters hold {len(points)} ring points for band {band}")
    pairs = list(zip(points, points[1:]))
    for (v_low, p_low), (v_high, p_high) in pairs:
        if min(p_low, p_high) <= period <= max(p_low, p_high):
            break
    else:
        nearer_first = abs(period - points[0][1]) < abs(period - points[-1][1])
        (v_low, p_low), (v_high, p_high) = pairs[0] if nearer_first else pairs[-1]
    return v_low + (period - p_low) * (v_high - v_low) / (p_high - p_low)


def model_period(ring, band, vctrl):
    """Period of the fitted ring of a band at vctrl, linear between its points and beyond them."""
    points = sorted(ring.get(band, []))
    if len(points) < 2:
        raise BenchError(f"the model parameters hold {len(points)} ring points for band {band}")
    pairs = list(zip(points, points[1:]))
    (v_low, p_low), (v_high, p_high) = next(
        (pair for pair in pairs if pair[0][0] <= vctrl <= pair[1][0]), pairs[0] if vctrl < points[0][0] else pairs[-1])
    return p_low + (vctrl - v_low) * (p_high - p_low) / (v_high - v_low)


def lock_vctrl(ring, band, target, measured):
    """vctrl at which the whole deck runs at target, from its (period, vctrl) points and the fitted ring's shape.

    The whole deck and the fitted ring differ by a nearly constant factor, so the
    fitted curve scaled by the measured factor gives the lock point, with the
    fit's curvature instead of a straight line through two points far from it.
    """
    ratios = [period / model_period(ring, band, vctrl) for period, vctrl in measured]
    ratio = sum(ratios) / len(ratios)
    return model_vctrl(ring, band, target / ratio), ratio


def show(run, figures, notes=()):
    """Figures of one run after a comment naming it; notes are printed as text, not as figures."""
    print(f"# from the {run}")
    for name, text in notes:
        print(f"{name}: {text}")
    for name, value in figures:
        print(f"{name} = {value}")


# Open-loop points steered inside one transistor run

def piecewise(out, x, points):
    """nutmeg lines that set out to the straight-line interpolation of points (x, y) at x, extrapolated at both ends."""
    points = sorted(points)
    if len(points) < 2:
        raise BenchError(f"{len(points)} points cannot be interpolated")
    lines = []
    for index, ((x0, y0), (x1, y1)) in enumerate(zip(points, points[1:])):
        line = f"let {out} = {y0:.9g} + ({x} - {x0:.9g}) * ({(y1 - y0) / (x1 - x0):.9g})"
        lines += [line] if index == 0 else [f"if {x} > {x0:.9g}", "  " + line, "end"]
    return lines


def segment_lines(name, start):
    """Period and mean vctrl of the free-running ring over RATIO periods from the first fb edge after start."""
    return [
        "let fbd = v(xdut.fb_p) - v(xdut.fb_n)",
        f"meas tran {name}_first when fbd=0 rise=1 td={start:.6g}",
        f"meas tran {name}_last when fbd=0 rise={RATIO + 1} td={start:.6g}",
        f"let {name}_period = ({name}_last - {name}_first) / {RATIO}",
        f"meas tran {name}_vctrl avg v(xdut.vctrl) from=$&{name}_first to=$&{name}_last",
    ]


def steer_lock_lines(name, ring, target):
    """The lock vctrl from one point, as lock_vctrl computes it: the fitted curve scaled by the point's ratio."""
    return (piecewise(f"{name}_fitted", f"{name}_vctrl", ring)
            + [f"let {name}_wanted = {target:.9g} * {name}_fitted / {name}_period"]
            + piecewise(f"{name}_lock", f"{name}_wanted", [(period, vctrl) for vctrl, period in ring]))


def pause(moment):
    return ["delete all", f"stop when time > {moment:.6g}", "resume"]


STEERED = ("a_period", "a_vctrl", "a_lock", "v_release", "kick_current", "match_lock", "v_fine", "fine_current")


def steered_tran(stop, ring, target, params, times, slow, thermal):
    """The transient of the captured run with its free-running point and the step to lock.

    The preset DAC holds the model's code through power-up while the ring runs
    free, and the pump's slow nodes are charged to their operating point there.
    The HBTs' thermal nodes are then kicked to the temperature of their own
    power. The ring's period over one segment, with the fitted curve scaled to it,
    gives the lock vctrl. The DAC then lets go, and once its release has
    settled a bench charge moves vctrl there and the pump's slow nodes to their
    operating point at the lock vctrl. A second, smaller charge just before the
    pump starts takes out what vctrl has drifted since.
    """
    held = {name: interpolate(points, times["held"]) for name, points in slow.items()}
    lines = [f"stop when time > {times['charge']:.6g}",
             f"tran {TIME_STEP:.6g} {stop:.6g} 0 {TIME_STEP:.6g} uic"]
    lines += charge_lines(times["charge"], held)
    lines += pause(times["charge"] + KICK_LENGTH)
    lines += [f"alter ikick_{name} dc = 0" for name in slow]
    sizes, networks = thermal
    lines += pause(times["thermal_to"])
    lines += thermal_kick_lines(sizes, networks, times["thermal_from"], times["thermal_to"], THERMAL_KICK)
    lines += pause(times["thermal_to"] + THERMAL_KICK)
    lines += [f"alter ith{index} dc = 0" for index in range(len(sizes))]
    lines += pause(times["a_end"])
    lines += thermal_drift_lines(sizes, times["a_start"], times["a_end"])
    lines += segment_lines("a", times["a_start"]) + steer_lock_lines("a", ring, target)
    for name, points in slow.items():
        lines += piecewise(f"{name}_lock", "a_lock", points)
    lines += pause(times["kick_on"])
    lines += [f"meas tran v_release find v(xdut.vctrl) at={times['kick_on'] - 0.05e-9:.6g}",
              f"let a_aim = a_lock + {times.get('offset', 0.0):.6f}",
              f"let kick_current = (a_aim - v_release) * {params['cap_f']:.9g} / {KICK_LENGTH:.6g}",
              "alter ikick dc = $&kick_current"]
    lines += charge_lines(times["kick_on"], {name: f"{name}_lock" for name in slow})
    lines += pause(times["kick_on"] + KICK_LENGTH)
    lines += ["alter ikick dc = 0"] + [f"alter ikick_{name} dc = 0" for name in slow]
    lines += pause(times["fine"])
    lines += [f"meas tran v_fine find v(xdut.vctrl) at={times['fine'] - 0.05e-9:.6g}",
              f"let fine_current = (a_aim - v_fine) * {params['cap_f']:.9g} / {KICK_LENGTH:.6g}",
              "alter ikick dc = $&fine_current"]
    lines += pause(times["fine"] + KICK_LENGTH)
    lines += ["alter ikick dc = 0", "delete all", "resume"]
    lines += [f"echo \"steer {name} $&{name}\"" for name in STEERED]
    return "\n".join(lines)


# The captured run

# The ring's period settles about 8 ns after power-up at tt and 11 ns at slow,
# while the V-to-I and the swing replica wake, so the free-running period is
# taken from 12 ns. The HBTs' mean power is taken over the reference cycle
# before it, with the counter already running, and their thermal nodes are
# kicked just before the segment.
CHARGE_AT = RAMP + 0.3e-9
SEGMENT_START = 12e-9
THERMAL_KICK = 0.2e-9
THERMAL_TO = SEGMENT_START - THERMAL_KICK - 0.2e-9
THERMAL_FROM = THERMAL_TO - REF_PERIOD
COUNTER_FROM = THERMAL_FROM - 0.2e-9
SEGMENT = REF_PERIOD + RING_PERIOD + 0.1e-9
RELEASE_SETTLE = 1e-9
# the last compared edge reaches the detector 0.36 ns after its source edge
RUN_TAIL = 0.7e-9
FINE_BEFORE = 2.2e-9
CAPTURED = ["ref", "fb", "ring", "sel", "out"]
CAPTURED_EXTRA = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)", "v(skipped)", "v(xdut.xcp.match)"]


def captured_run(setup, codes, params, lock, hbts, gates, after, step_from=None, step=0.0, offset=0.0,
                 name="cycles"):
    """One run of the whole deck: a free-running point that sets vctrl, then after captured reference cycles.

    The counter runs while the ring is free, as it does in lock, and load holds
    it cleared again until capture. vctrl is moved to offset from the lock
    value that the free-running point gives. The reference is stepped by step
    from its edge step_from after the captured one on.
    """
    target = target_period(params, lock)
    code = preset_code(params, lock["vctrl"])
    times = {"charge": CHARGE_AT, "thermal_from": THERMAL_FROM, "thermal_to": THERMAL_TO,
             "a_start": SEGMENT_START, "a_end": SEGMENT_START + SEGMENT, "offset": offset}
    times["release"] = times["a_end"] + 0.1e-9
    times["kick_on"] = times["release"] + RELEASE_SETTLE
    capture_edge, capture_at = first_capture(times["a_end"] + 2 * REF_PERIOD - LOGIC_DELAY + 0.2e-9)
    stop = capture_at + after * REF_PERIOD + RUN_TAIL
    times["held"] = params["preset_lo_v"] + code / 63 * (params["preset_hi_v"] - params["preset_lo_v"])
    times["fine"] = pump_start(capture_at) - FINE_BEFORE
    slow = slow_node_table(setup, codes)
    sizes = thermal_sizes(setup.cells)
    networks = thermal_networks(setup, sizes)

    fields = base_fields(setup, dict(codes, preset=code), times["held"], stop, f"{name}.txt", CAPTURED,
                         CAPTURED_EXTRA)
    stepped = None if step_from is None else capture_edge + step_from
    fields.update({
        "REFERENCE": f"Vref ref_src 0 {reference(REF_FIRST, stop, stepped, step)}",
        "PRESET_PWL": levels(1, [(times["release"], 0)]),
        **capture_sequence(capture_at, running=(COUNTER_FROM, times["a_end"] + 0.1e-9)),
        "TRAN": steered_tran(stop, params["ring"][codes["band"]], target, params, times, slow, (sizes, networks)),
        "RATINGS": rating_lines(hbts, gates),
        "THERMAL": thermal_sources(sizes),
    })
    fields["SAVES"] += " " + rating_saves(hbts, gates) + " " + thermal_saves(sizes)
    log = simulate(setup.folder, name, deck(fields))
    steer = read_steer(log)
    check_steer(steer, params, codes["band"], target)

    time, table = read(setup.folder, f"{name}.txt", CAPTURED, CAPTURED_EXTRA)
    if time[-1] < stop - 1e-12:
        raise BenchError(f"{name}: the table ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    ref = rising(time, table, "ref", capture_at - 0.5e-9)
    if len(ref) < after + 1:
        raise BenchError(f"{name}: {len(ref)} reference edges from capture, {after + 1} wanted")
    free = [edge for edge in rising(time, table, "fb") if times["a_start"] <= edge <= times["a_end"]]
    return {"time": time, "table": table, "ref": ref, "steer": steer, "code": code, "target": target,
            "pump_on": pump_start(capture_at), "free_periods": measure.periods(free),
            "ratings": read_ratings(log, hbts, gates), "networks": networks,
            "thermal_deficit": read_thermal(log, "thermal_deficit", sizes),
            "thermal_drift": read_thermal(log, "thermal_drift", sizes)}


def steer_lines(run, params, band):
    """Figures of the free-running point of a captured run."""
    steer = run["steer"]
    free = run["free_periods"]
    half = len(free) // 2
    drift = (sum(free[half:]) / (len(free) - half) - sum(free[:half]) / half) * 1e12 if half else float("nan")
    shown = [("vctrl_lock_v", f"{steer['a_lock']:.5f}"),
             ("deck_over_fit", f"{steer['a_period'] / model_period(params['ring'], band, steer['a_vctrl']):.5f}")]
    notes = [("preset_code_held", run["code"]),
             ("ring_period_ps", f"{steer['a_period'] * 1e12:.3f} at {steer['a_vctrl']:.5f} V"),
             ("free_period_drift_ps", f"{drift:.3f} from the first half of the segment to the second"),
             ("thermal_networks", ", ".join(f"Nx {size} {rth / 1e3:.2f} K/mW {tau * 1e9:.2f} ns"
                                            for size, (rth, tau) in sorted(run["networks"].items()))),
             ("thermal_kick_k", "{:.3f} at {}, the largest".format(*run["thermal_deficit"])),
             ("thermal_drift_k", "{:.4f} at {} over the segment, the largest".format(*run["thermal_drift"])),
             ("kick_ua", f"{steer['kick_current'] * 1e6:.3f} from {steer['v_release']:.5f} V, then "
                         f"{steer['fine_current'] * 1e6:.3f} from {steer['v_fine']:.5f} V")]
    return shown, notes


def read_steer(log):
    """What the steered run measured and chose, from its echo lines; every value must be there, once."""
    return read_echoes(log, "steer", STEERED, "the steered run")


def read_echoes(log, tag, names, run):
    """{name: value} from a run's 'tag name value' lines; each of names once, as a number."""
    found = {}
    for name, value in re.findall(rf"^{tag} (\w+) (\S+)\s*$", log, re.M):
        if name in found:
            raise BenchError(f"{run}: {tag} value {name} printed twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise BenchError(f"{run}: {tag} value {name} is not a number: {value}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{run} printed no {', '.join(missing)}")
    return found


def check_steer(steer, params, band, target):
    """The run's own lock vctrl against ours from the same point; a difference is a bench error."""
    ours, _ = lock_vctrl(params["ring"], band, target, [(steer["a_period"], steer["a_vctrl"])])
    if abs(ours - steer["a_lock"]) > 0.1e-3:
        raise BenchError(f"the run put the lock at {steer['a_lock']:.5f} V, the bench at {ours:.5f} V")


def preset_code(params, vctrl):
    """Preset DAC code nearest vctrl, from the DAC's fitted end points."""
    low, high = params["preset_lo_v"], params["preset_hi_v"]
    return min(63, max(0, round((vctrl - low) / (high - low) * 63)))


def choose_band(setup, target, report=print):
    """The band whose ring runs nearest target at the window's centre, by a binary search on the ring deck.

    Periods rise with the band code, so the search finds the first band slower
    than target and keeps it or the band below, whichever is nearer.
    """
    periods = {}

    def period(band):
        if band not in periods:
            table = fit.measure_ring(setup.folder, setup.header, setup.cells, setup.vdd, report, bands=(band,),
                                     points=(CENTRE,), estimate=2 * target, name=f"band_{band}")
            periods[band] = table[band][0][1]
            report(f"band search: band {band} at {CENTRE} V runs at {periods[band] * 1e12:.2f} ps")
        return periods[band]

    low, high = 0, BANDS - 1
    while low < high:
        middle = (low + high) // 2
        if period(middle) < target:
            low = middle + 1
        else:
            high = middle
    near = [band for band in (low - 1, low) if band >= 0]
    return min(near, key=lambda band: abs(period(band) - target))


def settle(setup):
    """The bench's own fit of the band it locks in, and the model's settling run, with its codes printed.

    Returns the codes the model's calibration found, the fitted parameters, their
    file and the model's lock point (vctrl and the injected edge's own error).
    """
    fit.spiceinit(setup.folder)
    band = choose_band(setup, RING_PERIOD)
    params_path = fit.measure_and_fit(setup.folder, setup.corner, bands=(band,), points=LOOP_POINTS)
    params = fit.read_params(params_path)
    settled = model_run.cold_start(params_path, RATIO, START_PCT, band=band)
    if settled["cal_fail"] or not settled["locked"]:
        raise BenchError(f"the model's calibration at band {band} ended with locked {settled['locked']}, "
                         f"cal_fail {settled['cal_fail']}, so there are no codes to run the transistors at")
    codes = {name: int(settled[name]) for name in ("band", "icp", "trim", "preset")}
    lock = model_lock(params_path, codes, settled["vctrl_v"])
    show(f"settling run on the model fitted at {setup.corner} to band {band}, started {START_PCT:g} % off", [
        ("settling_locked", int(settled["locked"])), ("band", codes["band"]), ("icp_code", codes["icp"]),
        ("trim_code", codes["trim"]), ("preset_code", codes["preset"]),
        ("model_lock_vctrl_v", f"{lock['vctrl']:.5f}"), ("model_lock_error_ps", f"{lock['error'] * 1e12:.3f}")])
    return codes, params, params_path, lock


def model_lock(params_path, codes, vctrl):
    """vctrl and the injected edge's own error where the model settles at the codes, after LOCK_CYCLES."""
    run = model_run.step_run(params_path, RATIO, codes["band"], codes["icp"], codes["trim"], vctrl, 0.0, LOCK_CYCLES)
    last = run["errors"][-4:]
    if max(last) - min(last) > 0.05:
        raise BenchError(f"the model still moves after {LOCK_CYCLES} cycles: errors {last} ps")
    return {"vctrl": run["vctrl_end_v"], "error": sum(last) / len(last) * 1e-12}


def target_period(params, lock):
    """Free-running ring period that puts the injected edge at the model's own error.

    An injected edge leaves the line alpha times its error later than a free
    edge, so the free period must carry (1 + alpha) times the error.
    """
    return (REF_PERIOD + (1 + params.get("alpha", 0.0)) * lock["error"]) / RATIO


def judge_cycles(setup, time, table, measured):
    """Lock figures, select window margins, power and the load's tail over the reference edges measured."""
    fb = rising(time, table, "fb")
    sel = differential(table, "sel")
    sel_rises, sel_falls = measure.crossings(time, sel, 0.0), measure.crossings(time, sel, 0.0, rising=False)
    inject = measure.gated(rising(time, table, "ring"), sel_rises, sel_falls)
    out = differential(table, "out")
    vctrl = measure.sample(time, table["v(xdut.vctrl)"], [edge + REF_PERIOD / 2 for edge in measured[:-1]])
    figures = measure.loop_figures(measured, inject, measure.crossings(time, out, 0.0),
                                   measure.crossings(time, out, 0.0, rising=False), fb, vctrl, RATIO)
    margins = measure.window_margins(measured[:-1], fb, sel_rises, sel_falls, measured[0])
    power = measure.mean_power(time, [table["i(vdd)"], table["i(vdd33)"]], [setup.vdd, setup.vdd33],
                               measured[0], measured[-1])
    tail = [value for moment, value in zip(time, table["v(xload.tail)"]) if measured[0] <= moment <= measured[-1]]
    return {"figures": figures, "fb": fb, "vctrl": sum(vctrl) / len(vctrl), "margins": margins,
            "power": power, "tail": min(tail)}


def lock_lines(judged):
    """The lock figures and notes that every closed transistor run prints."""
    figures = judged["figures"]
    shown = [
        ("locked", figures["locked"]),
        ("spe_ps", f"{abs(figures['spe_ps']):.3f}"),
        ("spe_signed_ps", f"{figures['spe_ps']:.3f}"),
        ("dj_pp_ps", f"{figures['dj_pp_ps']:.3f}"),
        ("vctrl_v", f"{judged['vctrl']:.4f}"),
        ("power_mw", f"{judged['power'] * 1e3:.2f}"),
        ("sel_rise_margin_ps", f"{judged['margins'][0] * 1e12:.2f}"),
        ("sel_fall_margin_ps", f"{judged['margins'][1] * 1e12:.2f}"),
        ("injected_high_ps", f"{figures['injected_high_ps']:.2f}"),
        ("load_tail_v", f"{judged['tail']:.4f}")]
    notes = [
        ("counts", " ".join(str(count) for count in figures["counts"])),
        ("errors_ps", " ".join(f"{error:.2f}" for error in figures["errors_ps"])),
        ("own_errors_ps", " ".join(f"{error:.2f}" for error in figures["own_errors_ps"])),
        ("lock_checks", " ".join(f"{name} {passed}" for name, passed in figures["checks"].items()))]
    return shown, notes


def show_ratings(runs, names, ramp=RAMP, blocks=None):
    """Largest Vce and thin-gate voltage over the transistor runs named, and with blocks each block's own."""
    vce, device = max(ratings[0] for ratings in runs)
    gate, node = max(ratings[1] for ratings in runs)
    notes = [("worst_hbt", device), ("worst_thin_gate", node)]
    if blocks is not None:
        worst = [block_ratings(ratings[2], blocks) for ratings in runs]
        per_block = {block: max(run[block] for run in worst) for block in blocks}
        for block, (value, where) in sorted(per_block.items(), key=lambda item: (-item[1][0], item[0])):
            notes.append((f"thin_gate_{block}", f"{value:.4f} V at {where}"))
    show(f"{names}, whole runs with {ramp * 1e9:g} ns supply ramps", [
        ("vce_max_v", f"{vce:.4f}"), ("thin_gate_max_v", f"{gate:.4f}")], notes)


ERRORS = (BenchError, fit.FitError, model_run.ModelError, measure.MeasureError, netlist.NetlistError,
          OSError, KeyError, ValueError)


def run_bench(main, name):
    """Run a bench's main; a failure of any of its steps prints why and exits non-zero."""
    try:
        main()
    except ERRORS as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        sys.exit(1)
