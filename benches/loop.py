#!/usr/bin/env python3
"""Closed-loop bench of the whole transistor deck at 3.2 GHz.

Two open-loop runs at two preset codes give the ring's period against vctrl,
and so the code that starts vctrl 15 mV above its lock value. A third run from
the same start finds the ring edge that the first injection will replace, and
the closed run places the reference 25 ps after it. The figures come from the
last eight reference cycles of the closed run.
"""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "python"))
from foydl import measure, netlist  # noqa: E402

RATIO = 16
REF_PERIOD = 5e-9
RING_PERIOD = REF_PERIOD / RATIO
# Preset codes at each corner until the logic chooses them: the band that holds
# 3.2 GHz inside its vctrl window (dline bench), icp for a loop gain near 0.25,
# and the trim that cancels the untrimmed offset (2.8 ps a code; at tt the loop
# with transistor detector and counter settled at +26 ps with code 7, so code 0
# is used; at slow the detector bench's offset exceeds the trim's range).
PRESETS = {"tt": {"band": 4, "icp": 3, "trim": 0},
           "slow": {"band": 0, "icp": 3, "trim": 63},
           "fast": {"band": 8, "icp": 3, "trim": 7}}
if "FOYDL_BEHAVIOURAL" in os.environ:
    PRESETS = {corner: dict(codes, band=3) for corner, codes in PRESETS.items()}
PRESET_LOW, PRESET_HIGH = 16, 48
START_OFFSET_V = 0.015
REF_LATE = 25e-12
T_SETTLED = 12.0e-9
T_RELEASE, T_INJECT = 13.0e-9, 13.5e-9
SETTLE_CYCLES, MEASURE_CYCLES = 20, 8
PARENTS = ["counter", "select_ff", "sample_ff", "pfd_in", "foydl"]
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                        "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
# bring-up only: parents named here come from their behavioural views
BEHAVIOURAL = os.environ.get("FOYDL_BEHAVIOURAL", "").split()


def parent_file(name):
    folder = ("model", "spice") if name in BEHAVIOURAL else ("cells",)
    return os.path.join(ROOT, *folder, f"{name}.spice")


class BenchError(Exception):
    pass


def environment():
    try:
        header, cells, folder = (os.environ[name] for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as error:
        raise BenchError(f"{error.args[0]} is not set; run this bench through signoff") from error
    for name in ("SIGNOFF_VDD", "SIGNOFF_VDD33", "SIGNOFF_CORNER"):
        if name not in os.environ:
            raise BenchError(f"{name} is not set")
    if os.environ["SIGNOFF_CORNER"] not in PRESETS:
        raise BenchError(f"no preset codes for corner {os.environ['SIGNOFF_CORNER']}")
    vdd33 = float(os.environ["SIGNOFF_VDD33"])
    return header, cells, folder, vdd33


def hbt_nodes(cells):
    """Collector and emitter nodes of every HBT under the dut, as ngspice names them."""
    texts = [open(cells).read()] + [open(parent_file(name)).read() for name in PARENTS]
    subcircuits, _ = netlist.parse("\n".join(texts))
    deck = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    top = [line for line in netlist.logical_lines(deck) if line.lower().startswith(("xdut", "xload"))]
    _, instances = netlist.parse("\n".join(top))
    found = netlist.devices(subcircuits, instances)
    if not found and not BEHAVIOURAL:
        raise BenchError("no HBT found under the dut")
    return [(path, nodes[0], nodes[2]) for path, nodes in found]


def vce_lines(devices, since):
    """Largest Vce of each HBT after the power-up ramp has settled.

    The cold start ramps both supplies in under a nanosecond, which no board
    does, so its transient Vce is left out and the window is printed.
    """
    lines = [f"let settled = time ge {since:.6g}"]
    for path, collector, emitter in devices:
        emitter_term = "0" if emitter == "0" else f"v({emitter})"
        lines.append(f"let vce = vecmax((v({collector}) - {emitter_term}) * settled)")
        lines.append(f"echo vce {path} $&vce")
    return "\n".join(lines)


def deck(fields):
    text = open(os.path.join(ROOT, "benches", "loop.sp")).read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise BenchError(f"deck fields not filled: {sorted(set(left))}")
    return text


def spiceinit(folder):
    """ngspice set-up for our runs: one thread and the kit's compiled device models."""
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    names = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
    for name in names:
        if not os.path.exists(os.path.join(models, name)):
            raise BenchError(f"kit model {name} not found in {models}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {os.path.join(models, name)}" for name in names]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(error|Error)\b|simulation interrupted|timestep too small", log, re.M):
        raise BenchError(f"{name}: ngspice failed, see {name}.log")
    return log


def step(moment, rising=True):
    """A 1.2 V control edge with 100 ps transition, or a level held for the whole run."""
    if moment is None:
        return "dc 0" if rising else "dc {vdd}"
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"pwl(0 {low} {moment:.6g} {low} {moment + 100e-12:.6g} {high})"


def counter_clear():
    """Bench pulls that clear the counter during power-up, since it has no reset."""
    if "counter" in BEHAVIOURAL:
        return "* behavioural counter: no clear"
    lines = ["* The counter has neither reset nor self-correction, so the bench clears it",
             "* during power-up: every latch's p output is pulled low for 3 ns."]
    for stage in range(1, 9):
        for latch in ("m", "q"):
            lines.append(f"I{latch}{stage} xdut.xcnt.{latch}{stage}_p 0 pwl(0 0 3n 0 3.05n 0.6m 6n 0.6m 6.05n 0)")
    return "\n".join(lines)


def preset_volts(code):
    """Nominal preset DAC output, used only to start the filter capacitor near it."""
    return 0.35 + 0.45 * code / 63


def preset_sources(first, second=None, switch=None):
    """Preset code bits, holding one code or switching from one to another."""
    lines = []
    for bit in range(6):
        low = "{vdd}" if first >> bit & 1 else "0"
        if second is None:
            lines.append(f"Vp{bit} p{bit} 0 dc {low}")
        else:
            high = "{vdd}" if second >> bit & 1 else "0"
            lines.append(f"Vp{bit} p{bit} 0 pwl(0 {low} {switch:.6g} {low} {switch + 100e-12:.6g} {high})")
    return "\n".join(lines)


def common(header, cells, vdd33, preset):
    codes = PRESETS[os.environ["SIGNOFF_CORNER"]]
    return {
        "HEADER": header, "NETLIST": cells, "STDCELLS": STDCELLS,
        "PARENTS": "\n".join(f".include {parent_file(name)}" for name in PARENTS),
        "BAND": codes["band"], "ICP": codes["icp"], "TRIM": codes["trim"], "NSEL": 2,
        "PRESET_SOURCES": preset_sources(preset),
        "IC": (f"v(xdut.ring_p)=0.2 v(xdut.vctrl)={preset_volts(preset):.4f} "
               f"v(xdut.xflt.xc.1)={preset_volts(preset):.4f}"),
        "VCE": "", "COUNTER_CLEAR": counter_clear(),
    }


SIGNALS = {
    "ref": ("xdut.ref_p", "xdut.ref_n"), "fb": ("xdut.fb_p", "xdut.fb_n"),
    "ring": ("xdut.ring_p", "xdut.ring_n"), "sel": ("xdut.sel_p", "xdut.sel_n"),
    "out": ("clk_out_p", "clk_out_n"),
}


def columns(names, extra=()):
    vectors = [f"v({node})" for name in names for node in SIGNALS[name]] + list(extra)
    return " ".join(vectors)


def differential(columns_read, name):
    p, n = SIGNALS[name]
    return measure.difference(columns_read[f"v({p})"], columns_read[f"v({n})"])


def read(folder, waves, names, extra=()):
    wanted = [f"v({node})" for name in names for node in SIGNALS[name]] + list(extra)
    time, table = measure.read_wrdata(os.path.join(folder, waves), wanted)
    return time, table


def ring_period(time, table, start, stop, name):
    rises = [edge for edge in measure.crossings(time, differential(table, "fb"), 0.0) if start < edge < stop]
    if len(rises) < 4:
        raise BenchError(f"{name}: the ring does not run ({len(rises)} edges from {start * 1e9:.1f} ns)")
    vctrl = [value for moment, value in zip(time, table["v(xdut.vctrl)"]) if start < moment < stop]
    return (rises[-1] - rises[0]) / (len(rises) - 1), sum(vctrl) / len(vctrl)


def open_loop(header, cells, folder, vdd33):
    """Ring period and vctrl at two preset codes, injection off, and the reference path's delay."""
    switch = T_SETTLED + 4e-9
    stop = switch + 8e-9
    fields = common(header, cells, vdd33, PRESET_LOW)
    saved = columns(["fb", "ref"], ["v(xdut.vctrl)", "v(ref_src)"])
    fields.update({"REF_SPEC": f"pulse(0 {{vdd}} {T_SETTLED + 1e-9:.4g} 100p 100p 2.4n 5n)",
                   "PRESET_SOURCES": preset_sources(PRESET_LOW, PRESET_HIGH, switch),
                   "PRESET_PWL": "dc {vdd}", "INJECT_PWL": step(None), "PUMP_PWL": step(None),
                   "TSTEP": "3p", "TSTOP": f"{stop:.4g}", "TMAX": "3p",
                   "WAVES": "open.txt", "COLUMNS": saved, "SAVES": saved})
    simulate(folder, "open", deck(fields))
    time, table = read(folder, "open.txt", ["fb", "ref"], ["v(xdut.vctrl)", "v(ref_src)"])
    low = ring_period(time, table, T_SETTLED, switch, "open")
    high = ring_period(time, table, switch + 4e-9, stop, "open")
    # the source's mid-swing point is 50 ps after its delay
    source = [edge for edge in measure.crossings(time, table["v(ref_src)"], 0.5 * float(os.environ["SIGNOFF_VDD"]))
              if edge > T_SETTLED]
    if not source:
        raise BenchError(f"open: no reference edge after {T_SETTLED * 1e9:.0f} ns")
    arrival = measure.crossings(time, differential(table, "ref"), 0.0)
    return low, high, measure.first_after(arrival, source[0]) - source[0]


def first_injection(header, cells, folder, vdd33, preset):
    """Time of the first ring edge at the multiplexer's B input that sel selects."""
    fields = common(header, cells, vdd33, preset)
    stop = T_INJECT + 7e-9
    fields.update({"REF_SPEC": "dc 0",
                   "PRESET_PWL": step(T_RELEASE, rising=False), "INJECT_PWL": step(T_INJECT),
                   "PUMP_PWL": step(None),
                   "TSTEP": "2p", "TSTOP": f"{stop:.4g}", "TMAX": "2p",
                   "WAVES": "start.txt", "COLUMNS": columns(["fb", "sel"]), "SAVES": columns(["fb", "sel"])})
    simulate(folder, "start", deck(fields))
    time, table = read(folder, "start.txt", ["fb", "sel"])
    sel_rises = [edge for edge in measure.crossings(time, differential(table, "sel"), 0.0) if edge > T_INJECT]
    if not sel_rises:
        raise BenchError("start: sel never rises after injection is enabled")
    return measure.first_after(measure.crossings(time, differential(table, "fb"), 0.0), sel_rises[0])


def main():
    header, cells, folder, vdd33 = environment()
    spiceinit(folder)

    # lock value of vctrl from two open-loop runs
    (period_low, vctrl_low), (period_high, vctrl_high), ref_delay = open_loop(header, cells, folder, vdd33)
    print(f"open loop: period {period_low * 1e12:.2f} ps at vctrl {vctrl_low:.4f} V, "
          f"{period_high * 1e12:.2f} ps at {vctrl_high:.4f} V")
    kt = (period_high - period_low) / (vctrl_high - vctrl_low)
    if not kt < 0:
        raise BenchError(f"the ring does not speed up with vctrl (Kt {kt * 1e12:.1f} ps/V)")
    vctrl_lock = vctrl_low + (RING_PERIOD - period_low) / kt
    volts_per_code = (vctrl_high - vctrl_low) / (PRESET_HIGH - PRESET_LOW)
    preset = round(PRESET_LOW + (vctrl_lock + START_OFFSET_V - vctrl_low) / volts_per_code)
    if not 0 <= preset <= 63:
        raise BenchError(f"lock vctrl {vctrl_lock:.3f} V is outside the preset range")
    start_offset = vctrl_low + (preset - PRESET_LOW) * volts_per_code - vctrl_lock
    print(f"kt_ps_per_v = {kt * 1e12:.2f}")
    print(f"vctrl_lock_v = {vctrl_lock:.4f}")
    print(f"start_offset_mv = {start_offset * 1e3:.2f}")
    print(f"preset_code = {preset}")

    # reference placed 25 ps after the first selected ring edge
    first = first_injection(header, cells, folder, vdd33, preset)
    arrival = first + REF_LATE
    source_delay = arrival - ref_delay - 50e-12
    while source_delay - REF_PERIOD > T_SETTLED:
        source_delay -= REF_PERIOD
    if source_delay < T_SETTLED:
        raise BenchError(f"first injection at {first * 1e9:.3f} ns is too early to place the reference")
    pump_on = max(first - 0.5 * REF_PERIOD, T_RELEASE + 0.1e-9)
    print(f"first_injection_ns = {first * 1e9:.4f}")

    # closed loop
    stop = first + (SETTLE_CYCLES + MEASURE_CYCLES + 0.5) * REF_PERIOD
    devices = hbt_nodes(cells)
    hbt = sorted({node for _, c, e in devices for node in (c, e) if node != "0"})
    signals = ["ref", "fb", "ring", "sel", "out"]
    extra = ["v(xdut.vctrl)", "i(vdd)", "i(vdd33)", "v(xload.tail)"]
    fields = common(header, cells, vdd33, preset)
    fields.update({"REF_SPEC": f"pulse(0 {{vdd}} {source_delay:.6g} 100p 100p 2.4n 5n)",
                   "PRESET_PWL": step(T_RELEASE, rising=False), "INJECT_PWL": step(T_INJECT),
                   "PUMP_PWL": step(pump_on),
                   "TSTEP": "1.5p", "TSTOP": f"{stop:.6g}", "TMAX": "1.5p",
                   "WAVES": "loop.txt", "COLUMNS": columns(signals, extra),
                   "SAVES": columns(signals, extra) + " " + " ".join(f"v({node})" for node in hbt),
                   "VCE": vce_lines(devices, T_SETTLED)})
    log = simulate(folder, "loop", deck(fields))

    time, table = read(folder, "loop.txt", signals, extra)
    ref = measure.crossings(time, differential(table, "ref"), 0.0)
    fb = measure.crossings(time, differential(table, "fb"), 0.0)
    sel = differential(table, "sel")
    sel_rises, sel_falls = measure.crossings(time, sel, 0.0), measure.crossings(time, sel, 0.0, rising=False)
    ring = differential(table, "ring")
    ring_rises = measure.crossings(time, ring, 0.0)
    inject = [edge for edge in ring_rises if any(up < edge < down for up, down in zip(sel_rises, sel_falls))]
    out = differential(table, "out")
    figures = measure.loop_figures(ref, inject, measure.crossings(time, out, 0.0),
                                   measure.crossings(time, out, 0.0, rising=False), RATIO, MEASURE_CYCLES)
    start = ref[-MEASURE_CYCLES - 1]
    rise_margin, fall_margin = measure.window_margins(ref, fb, sel_rises, sel_falls, start)
    power = measure.mean_power(time, [table["i(vdd)"], table["i(vdd33)"]],
                               [float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD33"])],
                               start, ref[-1])
    vce = [(float(value), path) for path, value in re.findall(r"^vce (\S+) (\S+)$", log, re.M)]
    if len(vce) != len(devices):
        raise BenchError(f"{len(vce)} Vce values for {len(devices)} HBTs")
    worst_vce, worst_device = max(vce) if vce else (float("nan"), "none (behavioural views)")
    tail = [value for moment, value in zip(time, table["v(xload.tail)"]) if moment >= start]

    print(f"errors_ps: {' '.join(f'{error:.2f}' for error in figures['errors_ps'])}")
    print(f"counts: {' '.join(str(count) for count in figures['counts'])}")
    print(f"worst Vce at {worst_device}, after {T_SETTLED * 1e9:.0f} ns")
    print(f"locked = {figures['locked']}")
    print(f"spe_ps = {abs(figures['spe_ps']):.3f}")
    print(f"spe_signed_ps = {figures['spe_ps']:.3f}")
    print(f"dj_pp_ps = {figures['dj_pp_ps']:.3f}")
    print(f"power_mw = {power * 1e3:.2f}")
    if vce:
        print(f"vce_max_v = {worst_vce:.4f}")
    print(f"sel_rise_margin_ps = {rise_margin * 1e12:.2f}")
    print(f"sel_fall_margin_ps = {fall_margin * 1e12:.2f}")
    print(f"injected_high_ps = {figures['injected_high_ps']:.2f}")
    print(f"load_tail_v = {min(tail):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, netlist.NetlistError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
