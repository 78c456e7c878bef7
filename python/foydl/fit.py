"""Block measurements at one corner and the model's parameter file fitted from them."""

import bisect
import math
import os
import re

from foydl import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")
PARAMS_NAME = "model_params.txt"

# Ring deck: every band at the window's ends, and the outer bands at the centre too, where the
# law fitted to the ends is checked. At slow that law missed the centre by under 0.05 ps at
# bands 7 and 8 and by 0.28 and 0.30 ps at bands 0 and 15, so the outer bands are checked.
BANDS = tuple(range(16))
VCTRL_POINTS = ("0.80", "0.35")
CENTRE_POINT = "0.575"
LAW_CHECK_BANDS = (0, 15)
LAW_RESIDUAL_S = 0.5e-12
# at 40 steps a period the ring's loads stopped transients with a time step too small
RING_STEPS = 100
RING_PERIODS = 3
RETRY_FROM_V = (0.575, 0.45)
RETRY_SETTLE = 4e-9
ITAIL_SWEEP = (0.30, 0.85, 0.05)
RING_PARENTS = ("pfd_in", "dline")
RING_LOADS = os.path.join(ROOT, "benches", "ring_loads.inc")
RING_NODESETS = os.path.join(ROOT, "benches", "ring_nodesets.inc")
MEMORY_NAME = "model_memory"
LAG_NAME = "model_lag"

# Operating point of the ring, memory and lag decks. At the slow corner Newton fails in every run
# from any start, even the exact solution, and gmin stepping then took 6.3 CPU s a run against
# 2.0 s for source stepping alone, and 1.4 s on KLU, whose transients are about 14 % shorter there
# with the same periods to 0.001 ps. A probe of one operating point on Newton alone picks the
# options. KLU stays off where Newton converges, because at fast Newton failed on KLU.
NEWTON_OPTIONS = ""
SOURCE_OPTIONS = "klu noopiter gminsteps=0"
PROBE_NAME = "model_ring_probe"
PROBE_DONE = "ring probe done"

# Pump deck: one run for each (icp, trim, vctrl). Two settling events at zero error come first,
# because the bias line is still recovering from the inputs' rise at the first event, which reads
# about 1.3 fC high at tt. The measured events follow one reference period apart: at -ERROR_S,
# +ERROR_S, -SMALL_ERROR_S and +SMALL_ERROR_S in the balance runs at FIT_ICP and trim 64, at
# -ERROR_S and +ERROR_S in the others. The other icp codes scale from their static currents by the
# gain found at GAIN_V, and CHECK_ICPS are measured both ways.
HOLD_V = 0.575
BALANCE_V = (0.40, 0.55, 0.70)
GAIN_V = 0.55
ERROR_S = 20e-12
SMALL_ERROR_S = 5e-12
ICP_CODES = tuple(range(8))
FIT_ICP = 3
CHECK_ICPS = (1, 7)
NO_TRIM = 64
TRIM_STEPS = 32
PUMP_RUNS = (tuple((FIT_ICP, NO_TRIM, vctrl) for vctrl in BALANCE_V) + ((FIT_ICP, NO_TRIM + TRIM_STEPS, GAIN_V),)
             + tuple((code, NO_TRIM, GAIN_V) for code in CHECK_ICPS))
INPUTS_UP = 2e-9
REF_PERIOD = 5e-9
RING_PERIOD = 312.5e-12
FIRST_EVENT = 4e-9
SETTLING_ERRORS = (0.0, 0.0)
MEASURED_ERRORS = (-ERROR_S, ERROR_S, -SMALL_ERROR_S, SMALL_ERROR_S)
CHECK_ERRORS = (-ERROR_S, ERROR_S)
CML_EDGE = 25e-12
SEL_EARLY, SEL_LATE = 55e-12, 100e-12
# The ring and reference pairs switch behind the load resistance of the stage that drives them in the
# top cell, into the rest of their fan-out: fb behind the delay line's last stage (about 75 ps from
# 20 to 80 % in the whole deck), ref behind the output pair of cmos2cml (30 to 40 ps). Each pair's
# sources lead by the delay of that R-C, and the fit reads the errors from the pairs themselves.
FB_SOURCE = (460.0, 85e-15)
REF_SOURCE = (200.0, 105e-15)
WIRE_F = 20e-15
EDGE_SEARCH = 100e-12
WINDOW = (-0.9e-9, REF_PERIOD - 0.9e-9)
SET_OHMS = 10e6
PUMP_COLUMNS = ("v(vctrl)", "v(up)", "v(dn)", "ref_cml", "fb_cml")
# 20 ps against 10 ps read 1.5 % more current and moved the balance by 0.7 ps (tt), in 58 % of the time.
PUMP_TMAX = 20e-12
# Pump deck set-ups in the order tried: integration method, whether the reference starts on, reltol
RELTOL = 1e-3
TIGHT_RELTOL = 1e-4
PUMP_SETUPS = (("trap", False, RELTOL), ("gear", False, RELTOL), ("trap", True, RELTOL), ("gear", True, RELTOL),
               ("trap", False, TIGHT_RELTOL), ("gear", False, TIGHT_RELTOL))
REFERENCE_START_V = 2.5
AC_HZ = 1e6

# parameter file
MIN_BALANCE_POINTS = 3
SCALARS = ("cap_f", "leak_a", "preset_lo_v", "preset_hi_v", "offset_s", "balance_time_s", "trim_step_s",
           "overlap_s", "sampler_offset_s", "sel_early_s", "sel_late_s", "mux_delay_s", "counter_delay_s", "alpha",
           "lag_s")
DEFAULTS = {"leak_a": 0.0, "balance_time_s": 0.0, "sampler_offset_s": 0.0, "sel_early_s": 55e-12,
            "sel_late_s": 100e-12, "mux_delay_s": 0.0, "counter_delay_s": 0.0, "alpha": 0.0, "lag_s": 0.0}


class FitError(Exception):
    """A block run or a parameter file that cannot give the model what it needs."""


class PumpRunStopped(FitError):
    """A pump deck's transient that ended before its last event."""


# Parameter file

def write_params(path, params, notes=()):
    """Write the parameter file: corner, ring and icp tables, balance charges, then the scalars that are present."""
    lines = [f"# {note}" for note in notes]
    lines.append(f"corner {params['corner']}")
    for band in sorted(params["ring"]):
        for vctrl, period in sorted(params["ring"][band]):
            lines.append(f"ring {band} {vctrl:.4f} {period:.6e}")
    for code in sorted(params["icp"]):
        lines.append(f"icp {code} {params['icp'][code]:.6e}")
    for vctrl, charge in sorted(params["balance_q"]):
        lines.append(f"balance_q {vctrl:.4f} {charge:.6e}")
    for key in SCALARS:
        if key in params:
            lines.append(f"{key} {params[key]:.6e}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def _number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FitError(f"{where}: not a number: {text}") from error
    if math.isnan(value) or math.isinf(value):
        raise FitError(f"{where}: {text}")
    return value


def _code(text, where, top):
    if not re.fullmatch(r"\d+", text) or int(text) > top:
        raise FitError(f"{where}: code {text} is not in 0..{top}")
    return int(text)


def read_params(path):
    """Read and check a parameter file; a missing key without a default, or any bad line, raises."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise FitError(f"cannot read {path}: {error}") from error
    params = {"ring": {}, "icp": {}, "balance_q": []}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        where = f"{path}:{number}"
        key, values = fields[0], fields[1:]
        if key == "corner":
            if len(values) != 1 or "corner" in params:
                raise FitError(f"{where}: corner needs one name, once")
            params["corner"] = values[0]
        elif key == "ring":
            if len(values) != 3:
                raise FitError(f"{where}: ring needs band, vctrl and period")
            band = _code(values[0], where, 15)
            vctrl, period = _number(values[1], where), _number(values[2], where)
            if not period > 0:
                raise FitError(f"{where}: period must be positive")
            points = params["ring"].setdefault(band, [])
            if any(abs(vctrl - known) < 1e-9 for known, _ in points):
                raise FitError(f"{where}: band {band} repeats vctrl {vctrl}")
            points.append((vctrl, period))
        elif key == "icp":
            if len(values) != 2:
                raise FitError(f"{where}: icp needs code and current")
            code = _code(values[0], where, 7)
            if code in params["icp"]:
                raise FitError(f"{where}: icp code {code} repeated")
            params["icp"][code] = _number(values[1], where)
        elif key == "balance_q":
            if len(values) != 2:
                raise FitError(f"{where}: balance_q needs vctrl and charge")
            vctrl, charge = _number(values[0], where), _number(values[1], where)
            if any(abs(vctrl - known) < 1e-9 for known, _ in params["balance_q"]):
                raise FitError(f"{where}: balance_q repeats vctrl {vctrl}")
            params["balance_q"].append((vctrl, charge))
        elif key in SCALARS:
            if len(values) != 1 or key in params:
                raise FitError(f"{where}: {key} needs one value, once")
            params[key] = _number(values[0], where)
        else:
            raise FitError(f"{where}: unknown key {key}")

    missing = [key for key in ("corner",) + SCALARS if key not in params and key not in DEFAULTS]
    missing += [f"ring {band}" for band, points in params["ring"].items() if len(points) < 2]
    if not params["ring"]:
        missing.append("ring")
    missing += [f"icp {code}" for code in ICP_CODES if code not in params["icp"]]
    if len(params["balance_q"]) < MIN_BALANCE_POINTS:
        missing.append(f"balance_q ({len(params['balance_q'])} points, need {MIN_BALANCE_POINTS})")
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    for key, value in DEFAULTS.items():
        params.setdefault(key, value)
    for band in params["ring"]:
        params["ring"][band].sort()
    params["balance_q"].sort()
    return params


def balance_s(params, vctrl, icp, trim):
    """Error of zero net charge that a parameter file gives at vctrl, icp code and trim, as the model takes it."""
    return (-interpolate(params["balance_q"], vctrl) / params["icp"][icp] - params["balance_time_s"]
            + params["trim_step_s"] * (trim - NO_TRIM))


# Ring

def ring_period(time, value, periods=RING_PERIODS, since=0.0):
    """Mean period of a ring from its rising crossings after since, leaving out the first of them."""
    edges = [edge for edge in measure.crossings(time, value, 0.0) if edge >= since][1:]
    if len(edges) < periods + 1:
        raise FitError(f"{len(edges)} ring edges after start-up, need {periods + 1}")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def point_period(folder, band, point, since=0.0):
    time, columns = measure.read_wrdata(os.path.join(folder, f"ring_{band}_{point}.txt"), ["fbd"])
    return ring_period(time, columns["fbd"], since=since)


def check_ring(table):
    """Sort each band's points by vctrl; every period must fall as vctrl rises."""
    for band, rows in table.items():
        rows.sort()
        for (v_low, slow), (v_high, fast) in zip(rows, rows[1:]):
            if not fast < slow:
                raise FitError(f"band {band}: period {fast * 1e12:.1f} ps at {v_high} V is not below "
                               f"{slow * 1e12:.1f} ps at {v_low} V")
    return table


def band_points(band, points=VCTRL_POINTS, checks=()):
    """vctrl points of one band's runs: points, with CENTRE_POINT added in their order on a check band."""
    if band not in checks or on_points(float(CENTRE_POINT), points):
        return tuple(points)
    descending = len(points) < 2 or float(points[0]) > float(points[-1])
    return tuple(sorted(tuple(points) + (CENTRE_POINT,), key=float, reverse=descending))


def read_ring(folder, bands=BANDS, points=VCTRL_POINTS, checks=()):
    """{band: [(vctrl, period)]} from the ring deck's tables."""
    table = {}
    for band in bands:
        for point in band_points(band, points, checks):
            try:
                table.setdefault(band, []).append((float(point), point_period(folder, band, point)))
            except (FitError, measure.MeasureError) as error:
                raise FitError(f"band {band} at {point} V: {error}") from error
    return check_ring(table)


def newton_failed(log):
    """Whether the probe's operating point needed more than Newton from the nodesets."""
    if PROBE_DONE not in log:
        raise FitError(f"the ring probe did not finish, see {PROBE_NAME}.log")
    return bool(re.search(r"transient op started|gmin stepping|source stepping", log, re.I))


def probe_deck(header, netlist, vdd, nodesets=RING_NODESETS):
    """The ring deck's circuit at band 0 and its default vctrl, with one operating point on Newton alone.

    Gmin and source stepping are off, and the transient fallback runs for 1 ps
    only, so that a failed Newton costs little; the probe keeps no result.
    """
    deck = ring_deck(header, netlist, vdd, bands=(0,), points=(CENTRE_POINT,), nodesets=nodesets)
    return deck[:deck.index(".control")] + "\n".join((
        ".control", "optran 1 0 0 1p 1p 0", "op", f'echo "{PROBE_DONE}"', "quit", ".endc", ".end", ""))


_op_options = {}


def op_options(folder, header, netlist, vdd, report=print, nodesets=RING_NODESETS):
    """Operating-point options of the ring and memory decks in folder, from one probe a folder and corner."""
    key = (os.path.abspath(folder), header, netlist, nodesets)
    if key not in _op_options:
        failed = newton_failed(simulate(folder, PROBE_NAME, probe_deck(header, netlist, vdd, nodesets), tolerate=True))
        _op_options[key] = SOURCE_OPTIONS if failed else NEWTON_OPTIONS
        report(f"ring probe: Newton {'failed, so source stepping alone' if failed else 'converged'}")
    return _op_options[key]


def measure_ring(folder, header, netlist, vdd, report=print, bands=BANDS, points=VCTRL_POINTS, estimate=None,
                 name="model_ring", checks=()):
    """Run the ring deck; a point whose run failed is run again on its own, from RETRY_FROM_V.

    The operating point fails now and then in the multiplexer, a few points a run
    at the fast corner. A second run finds its operating point at another vctrl,
    ramps vctrl to the point and lets the ring settle first. estimate, a period at
    least as long as the first point's, sets the first run's step and length.
    """
    options = op_options(folder, header, netlist, vdd, report)
    simulate(folder, name, ring_deck(header, netlist, vdd, bands, points, estimate=estimate, checks=checks,
                                     options=options), tolerate=True)
    table, last = {}, estimate
    for band in bands:
        for point in band_points(band, points, checks):
            try:
                last = point_period(folder, band, point)
                table.setdefault(band, []).append((float(point), last))
                continue
            except (FitError, measure.MeasureError) as error:
                report(f"ring run band {band} at {point} V failed ({error})")
            starts = [start for start in RETRY_FROM_V if abs(start - float(point)) > 0.01]
            for start in starts:
                retry = f"{name}_{band}_{point}_from_{start}"
                deck = ring_deck(header, netlist, vdd, bands=(band,), points=(point,), ramp_from=start, estimate=last,
                                 options=options)
                simulate(folder, retry, deck, tolerate=True)
                try:
                    last = point_period(folder, band, point, since=RETRY_SETTLE)
                    table.setdefault(band, []).append((float(point), last))
                    report(f"ring run band {band} at {point} V from {start} V: passed")
                    break
                except (FitError, measure.MeasureError) as error:
                    report(f"ring run band {band} at {point} V from {start} V failed ({error}), see {retry}.log")
            else:
                raise FitError(f"band {band} at {point} V: no run of the ring gave a period")
    return check_ring(table)


def parents(names):
    return "\n".join(f".include {os.path.join(ROOT, 'cells', name + '.spice')}" for name in names)


def ring_deck(header, netlist, vdd, bands=BANDS, points=VCTRL_POINTS, ramp_from=None, estimate=None, checks=(),
              options=NEWTON_OPTIONS, nodesets=RING_NODESETS):
    """The ring deck. estimate, a period near the first run's, sets that run's step and length, the
    bands in checks run at CENTRE_POINT too, and options are its operating point's."""
    ramp = ramp_from is not None
    if ramp:
        if len(points) != 1:
            raise FitError("a ramped ring run takes one vctrl point")
        offset = ramp_from - float(points[0])
        source = f"Vctrlramp vctrl_src vctrl_base pwl(0 {offset:.4f} 500p 0)"
    else:
        source = "Vctrlramp vctrl_src vctrl_base 0"
    return fill(open(os.path.join(ROOT, "benches", "model_ring.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(RING_PARENTS),
        "RING": RING_LOADS, "NODESETS": nodesets, "OP_OPTIONS": options, "VDD": f"{vdd:g}", "RAMP": source,
        "ESTIMATE": f"{estimate or 180e-12:.4g}", "SPAN": f"{1.2 * estimate if estimate else 330e-12:.4g}",
        "SETTLE": f"{RETRY_SETTLE if ramp else 0:g}",
        "BANDS": " ".join(str(band) for band in bands), "POINTS": point_list(points),
        "CHECKS": "\n".join(f"  if $band = {band}\n    set points = ( {point_list(band_points(band, points, checks))} )\n"
                            "  end" for band in bands if band in checks),
        "STEPS": RING_STEPS, "PERIODS": RING_PERIODS,
    })


def point_list(points):
    """Quoted words for an ngspice list, which would otherwise turn 0.80 into 0.8."""
    return " ".join(f'"{point}"' for point in points)



def itail_deck(header, netlist):
    return fill(open(os.path.join(ROOT, "benches", "model_itail.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "PARENTS": parents(("dline",)), "START": f"{ITAIL_SWEEP[0]:g}", "STOP": f"{ITAIL_SWEEP[1]:g}",
        "STEP": f"{ITAIL_SWEEP[2]:g}"})


def measure_itail(folder, header, netlist):
    """[(vctrl, tail current)] of the V-to-I into the delay line's mirror; the current must rise with vctrl."""
    simulate(folder, "model_itail", itail_deck(header, netlist))
    try:
        vctrl, columns = measure.read_wrdata(os.path.join(folder, "itail.txt"), ["itail_a"])
    except measure.MeasureError as error:
        raise FitError(f"tail current sweep: {error}") from error
    table = list(zip(vctrl, columns["itail_a"]))
    if not all(later[1] > earlier[1] > 0 for earlier, later in zip(table, table[1:])):
        raise FitError("the tail current does not rise with vctrl over the whole sweep")
    return table


def ring_law(points, itail):
    """Fixed delay and charge of a band, period = delay + charge / I_tail(vctrl), by least squares.

    Returns (delay, charge, worst residual) from the band's measured (vctrl, period)
    points; two points give the law exactly, and a residual of zero.
    """
    if len(points) < 2:
        raise FitError(f"{len(points)} ring points cannot give the ring's law, need 2")
    xs = [1.0 / current_at(itail, vctrl) for vctrl, _ in points]
    ys = [period for _, period in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread <= 0:
        raise FitError("the ring points share one tail current")
    charge = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    delay = mean_y - charge * mean_x
    if not charge > 0:
        raise FitError(f"the ring's period does not fall as the tail current rises (charge {charge:.3g} C)")
    worst = max(abs(delay + charge * x - y) for x, y in zip(xs, ys))
    return delay, charge, worst


def current_at(itail, vctrl):
    """Tail current at vctrl, linear between the sweep's points; outside the sweep it fails."""
    if not itail[0][0] - 1e-9 <= vctrl <= itail[-1][0] + 1e-9:
        raise FitError(f"vctrl {vctrl:g} V is outside the tail current sweep")
    for (v_low, i_low), (v_high, i_high) in zip(itail, itail[1:]):
        if vctrl <= v_high + 1e-9:
            return i_low + (vctrl - v_low) * (i_high - i_low) / (v_high - v_low)
    return itail[-1][1]


def law_residual(law, itail, vctrl, period):
    """Period that the law (delay, charge, ...) gives at vctrl less the one measured there."""
    return law[0] + law[1] / current_at(itail, vctrl) - period


def on_points(vctrl, points):
    return any(abs(vctrl - float(point)) < 1e-9 for point in points)


def fitted_rows(table, points):
    """The rows of each band that its law is fitted to, those at points."""
    return {band: [row for row in rows if on_points(row[0], points)] for band, rows in table.items()}


def check_laws(laws, table, itail, points):
    """{band: [(vctrl, residual)]} at the rows of table that are not at points, which the laws left out;
    one beyond LAW_RESIDUAL_S fails."""
    residuals = {}
    for band, rows in table.items():
        for vctrl, period in rows:
            if on_points(vctrl, points):
                continue
            residual = law_residual(laws[band], itail, vctrl, period)
            if abs(residual) > LAW_RESIDUAL_S:
                raise FitError(f"band {band}: the ring's law misses the period at {vctrl:g} V by "
                               f"{residual * 1e12:+.2f} ps, more than {LAW_RESIDUAL_S * 1e12:g} ps")
            residuals.setdefault(band, []).append((vctrl, residual))
    return residuals


def law_points(delay, charge, itail):
    """The band's period at every point of the tail current sweep."""
    return [(vctrl, delay + charge / current) for vctrl, current in itail]

# Pump

def _pwl(name, plus, minus, points):
    body = " ".join(f"{moment:.9e} {level:.6g}" for moment, level in points)
    return f"{name} {plus} {minus} pwl({body})"


def cml_pair(name, crossings, vdd33, swing=0.3, start=0.0, lead=0.0):
    """Two PWL sources of a CML pair, rising from start to low; crossings are (time, rising) at mid-swing.

    Every edge comes lead earlier than its crossing, the delay that the pair's
    own source resistance and load add behind the source.
    """
    high, low = vdd33, vdd33 - swing
    points_p, points_n = [(0.0, start), (INPUTS_UP, low)], [(0.0, start), (INPUTS_UP, high)]
    state = False
    for moment, rising in sorted(crossings):
        if rising == state:
            raise FitError(f"{name}: two {'rising' if rising else 'falling'} edges in a row at {moment:.4g} s")
        start, stop = moment - lead - CML_EDGE / 2, moment - lead + CML_EDGE / 2
        before, after = (low, high) if rising else (high, low)
        points_p += [(start, before), (stop, after)]
        points_n += [(start, after), (stop, before)]
        state = rising
    return [_pwl(f"V{name}_p", f"{name}_src_p", "0", points_p), _pwl(f"V{name}_n", f"{name}_src_n", "0", points_n)]


def source_lead(source):
    """Delay of a pair's R-C source to mid-swing, with the pair's wire."""
    ohms, load = source
    return ohms * (load + WIRE_F) * math.log(2)


def pump_sources(vdd33, swing=0.3, reference_on=False, key=None, sequence=None):
    """Reference, ring and select pairs for the events of run key; the ring's last edge comes error after the reference.

    Every input starts at 0 V unless reference_on, which starts both legs of the
    reference pair at REFERENCE_START_V so that its cell conducts.
    """
    ref, fb, sel = [], [], []
    for moment, error in events(key or PUMP_RUNS[0], sequence):
        ref += [(moment, True), (moment + REF_PERIOD / 2, False)]
        ring = moment + error
        for back in (1, 0):
            fb += [(ring - back * RING_PERIOD, True), (ring - (back - 0.5) * RING_PERIOD, False)]
        sel += [(ring - SEL_EARLY, True), (ring + SEL_LATE, False)]
    pairs = cml_pair("ref", ref, vdd33, swing, start=REFERENCE_START_V if reference_on else 0.0,
                     lead=source_lead(REF_SOURCE))
    pairs += cml_pair("fb", fb, vdd33, swing, lead=source_lead(FB_SOURCE)) + cml_pair("sel", sel, vdd33, swing)
    return "\n".join(pairs)


def code_levels(name, bits, code, vdd):
    return [(f"v{name}{bit}", vdd * (code >> bit & 1)) for bit in range(bits)]


def code_sources():
    lines = []
    for name, bits in (("icp", 3), ("trim", 7)):
        for bit in range(bits):
            lines.append(f"V{name}{bit} {name}{bit}_src 0 0")
            lines.append(f"R{name}{bit} {name}{bit}_src {name}{bit} 1k")
    return "\n".join(lines)


def measured_errors(key):
    return MEASURED_ERRORS if key[:2] == (FIT_ICP, NO_TRIM) else CHECK_ERRORS


def events(key, sequence=None):
    """(moment, error) of every event of run key, the settling ones first, or of the errors in sequence."""
    errors = tuple(sequence) if sequence is not None else SETTLING_ERRORS + measured_errors(key)
    return tuple((FIRST_EVENT + index * REF_PERIOD, error) for index, error in enumerate(errors))


def pump_stop(key, sequence=None):
    return events(key, sequence)[-1][0] + WINDOW[1] + 0.1e-9


def measured_events(key):
    """The events that the fit reads, those after the settling ones."""
    return events(key)[len(SETTLING_ERRORS):]


def run_name(icp, trim, vctrl):
    return f"{icp}_{trim}_{vctrl:.2f}"


def pump_runs(vdd, runs=PUMP_RUNS, sequence=None):
    lines = []
    for icp, trim, vctrl in runs:
        lines.append("destroy all")
        for source, level in code_levels("icp", 3, icp, vdd) + code_levels("trim", 7, trim, vdd):
            lines.append(f"alter {source} dc = {level:g}")
        lines.append(f"alter vset dc = {vctrl:g}")
        lines.append(f"tran {PUMP_TMAX:g} {pump_stop((icp, trim, vctrl), sequence):.6g} 0 {PUMP_TMAX:g}")
        lines.append("let ref_cml = v(ref_p) - v(ref_n)")
        lines.append("let fb_cml = v(fb_p) - v(fb_n)")
        lines.append(f"wrdata pump_{run_name(icp, trim, vctrl)}.txt {' '.join(PUMP_COLUMNS)}")
    return "\n".join(lines)


def pump_deck(header, netlist, vdd, vdd33, method="trap", reference_on=False, runs=PUMP_RUNS, reltol=RELTOL,
              sequence=None):
    return fill(open(os.path.join(ROOT, "benches", "model_pump.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(("pfd_in",)),
        "METHOD": method, "RELTOL": f"{reltol:g}",
        "CML_SOURCES": pump_sources(vdd33, reference_on=reference_on, key=runs[0], sequence=sequence),
        "CODE_SOURCES": code_sources(), "VCTRL": f"{runs[0][2]:g}",
        "REF_OHMS": f"{REF_SOURCE[0]:g}", "REF_LOAD": f"{REF_SOURCE[1]:g}",
        "FB_OHMS": f"{FB_SOURCE[0]:g}", "FB_LOAD": f"{FB_SOURCE[1]:g}", "WIRE": f"{WIRE_F:g}",
        "SET_OHMS": f"{SET_OHMS:g}",
        "RELEASE": f"{INPUTS_UP + 0.5e-9:g}", "RELEASE_END": f"{INPUTS_UP + 0.55e-9:g}",
        "RUNS": pump_runs(vdd, runs, sequence),
    })


def static_runs(vdd):
    """Operating points of the filter deck's pump copy with up, then down, on at each icp code."""
    lines = []
    for code in ICP_CODES:
        for source, level in code_levels("static_icp", 3, code, vdd):
            lines.append(f"alter {source} dc = {level:g}")
        for direction, up, sign in (("up", vdd, ""), ("dn", 0, "-")):
            lines.append(f"alter vstatic_up dc = {up:g}")
            lines.append(f"alter vstatic_dn dc = {vdd - up:g}")
            lines.append("op")
            lines.append(f"let current = {sign}i(vstatic)")
            lines.append(f"echo \"filter icp_{direction} {code} $&current\"")
    return "\n".join(lines)


def filter_deck(header, netlist, vdd):
    return fill(open(os.path.join(ROOT, "benches", "model_filter.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "VCTRL": HOLD_V, "AC_HZ": f"{AC_HZ:g}",
        "STATIC_RUNS": static_runs(vdd)})


def integrate(time, value, start, stop):
    """Trapezoidal integral of value over [start, stop], interpolating at both ends."""
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    total = 0.0
    for index in range(1, len(time)):
        left, right = max(time[index - 1], start), min(time[index], stop)
        if right <= left:
            continue
        span = time[index] - time[index - 1]
        at_left = value[index - 1] + (value[index] - value[index - 1]) * (left - time[index - 1]) / span
        at_right = value[index - 1] + (value[index] - value[index - 1]) * (right - time[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total


def sample(time, value, moment):
    """value at moment, linear between the table's points."""
    if not time[0] <= moment <= time[-1]:
        raise FitError(f"{moment:.4g} s is outside the run")
    index = max(bisect.bisect_left(time, moment), 1)
    share = (moment - time[index - 1]) / (time[index] - time[index - 1])
    return value[index - 1] + share * (value[index] - value[index - 1])


def event_charge(time, vctrl, moment, vset, cap):
    """Charge one detector event leaves on the filter: vctrl's step over the event's reference period
    times the filter's capacitance, with what the set resistor took meanwhile."""
    start, stop = moment + WINDOW[0], moment + WINDOW[1]
    if not time[0] <= start < stop <= time[-1]:
        raise FitError(f"window {start:.4g} to {stop:.4g} s is outside the run")
    step = sample(time, vctrl, stop) - sample(time, vctrl, start)
    drained = integrate(time, [(value - vset) / SET_OHMS for value in vctrl], start, stop)
    return cap * step + drained


def line_fit(errors, charges):
    """Effective current and charge at zero error of the least-squares line through (error, charge)."""
    if len(errors) != len(charges) or len(errors) < 2:
        raise FitError(f"{len(errors)} errors and {len(charges)} charges: need two or more of each, alike")
    mean_error, mean_charge = sum(errors) / len(errors), sum(charges) / len(charges)
    spread = sum((error - mean_error) ** 2 for error in errors)
    if not spread > 0:
        raise FitError("every event has the same error")
    current = sum((error - mean_error) * (charge - mean_charge) for error, charge in zip(errors, charges)) / spread
    if not current > 0:
        shown = ", ".join(f"{charge * 1e15:.3f} fC at {error * 1e12:+.1f} ps" for error, charge in zip(errors, charges))
        raise FitError(f"{shown}: the pump does not push vctrl up for a late ring")
    return current, mean_charge - current * mean_error


def interpolate(points, vctrl):
    """Linear in vctrl between sorted (vctrl, value) points, flat beyond the ends."""
    if vctrl <= points[0][0]:
        return points[0][1]
    for (low, below), (high, above) in zip(points, points[1:]):
        if vctrl <= high:
            return below + (above - below) * (vctrl - low) / (high - low)
    return points[-1][1]


def pulse_overlap(time, up, down, moment, level):
    """Shorter of the up and down pulses of one event, the detector's reset overlap."""
    widths = []
    for wave in (up, down):
        rises = [edge for edge in measure.crossings(time, wave, level) if moment + WINDOW[0] < edge < moment + WINDOW[1]]
        falls = [edge for edge in measure.crossings(time, wave, level, rising=False)
                 if rises and rises[0] < edge < moment + WINDOW[1]]
        if not rises or not falls:
            raise FitError(f"no whole {'up' if wave is up else 'down'} pulse near {moment * 1e9:.2f} ns")
        widths.append(falls[0] - rises[0])
    return min(widths)


def pair_edge(time, wave, moment, name):
    """The one rising zero crossing of a differential pair within EDGE_SEARCH of moment."""
    found = [edge for edge in measure.crossings(time, wave, 0.0) if abs(edge - moment) < EDGE_SEARCH]
    if len(found) != 1:
        raise FitError(f"{len(found)} rising {name} crossings within {EDGE_SEARCH * 1e12:.0f} ps "
                       f"of {moment * 1e9:.4f} ns, need one")
    return found[0]


def rise_time(time, wave, edge, swing=0.3):
    """20 to 80 % time of a differential edge at edge, on the nominal swing of +-swing."""
    low, high = -0.6 * swing, 0.6 * swing
    before = [moment for moment in measure.crossings(time, wave, low) if edge - RING_PERIOD / 2 < moment <= edge]
    after = [moment for moment in measure.crossings(time, wave, high) if edge <= moment < edge + RING_PERIOD / 2]
    if not before or not after:
        raise FitError(f"the edge at {edge * 1e9:.4f} ns does not span 20 to 80 % of {2 * swing:g} V")
    return after[0] - before[-1]


def read_pump_run(folder, icp, trim, vctrl, level):
    """One pump run's table as {time, vctrl, vset, events, errors, ref_edge, fb_edge}, and {error: overlap}.

    errors are the measured events' errors read from the pairs, the ring's zero
    crossing less the reference's, and the edges are mean 20 to 80 % times.
    """
    name = f"pump_{run_name(icp, trim, vctrl)}.txt"
    try:
        time, columns = measure.read_wrdata(os.path.join(folder, name), list(PUMP_COLUMNS))
    except measure.MeasureError as error:
        raise PumpRunStopped(str(error)) from error
    stop = pump_stop((icp, trim, vctrl))
    if time[-1] < stop * (1 - 1e-6):
        raise PumpRunStopped(f"{name} ends at {time[-1] * 1e9:.4f} ns, before {stop * 1e9:.2f} ns")
    overlaps, errors, ref_edges, fb_edges = {}, [], [], []
    measured = measured_events((icp, trim, vctrl))
    for moment, error in measured:
        try:
            overlaps[error] = pulse_overlap(time, columns["v(up)"], columns["v(dn)"], moment, level)
            ref = pair_edge(time, columns["ref_cml"], moment, "reference")
            ring = pair_edge(time, columns["fb_cml"], moment + error, "ring")
            ref_edges.append(rise_time(time, columns["ref_cml"], ref))
            fb_edges.append(rise_time(time, columns["fb_cml"], ring))
        except FitError as problem:
            raise FitError(f"pump run at icp {icp}, trim {trim}, {vctrl:g} V: {problem}") from problem
        errors.append(ring - ref)
    run = {"time": time, "vctrl": columns["v(vctrl)"], "vset": vctrl, "events": measured, "errors": errors,
           "ref_edge": sum(ref_edges) / len(ref_edges), "fb_edge": sum(fb_edges) / len(fb_edges)}
    return run, overlaps


def measure_pump(folder, header, netlist, vdd, vdd33, report=print):
    """Run the pump deck, one run a job, in the first set-up of PUMP_SETUPS where every run goes through.

    At the slow corner the runs stop with a time step too small in the reference
    cell where a select window closes, in both methods and from both reference
    starts, and reltol 1e-4 runs through. At the fast corner no run
    could take its first time step with the reference inputs at 0 V, because the
    tie holds the reference cell's gate open and its whole tail current then
    flows into one base. Starting both reference legs at 2.5 V lets its data pair
    conduct. One set-up serves every run of a corner, and the first is kept
    wherever it runs, because gear reads about 7 % more detector gain at tt.
    """
    for method, reference_on, reltol in PUMP_SETUPS:
        setup = method + (f", reference from {REFERENCE_START_V:g} V" if reference_on else "")
        setup += f", reltol {reltol:g}" if reltol != RELTOL else ""
        suffix = ("" if method == "trap" else f"_{method}") + ("_ref_on" if reference_on else "")
        suffix += "_tight" if reltol != RELTOL else ""
        runs, overlaps = {}, {}
        try:
            for key in PUMP_RUNS:
                stale = os.path.join(folder, f"pump_{run_name(*key)}.txt")
                if os.path.exists(stale):
                    os.remove(stale)
                name = f"model_pump_{run_name(*key)}{suffix}"
                deck = pump_deck(header, netlist, vdd, vdd33, method, reference_on, (key,), reltol)
                simulate(folder, name, deck, tolerate=True)
                runs[key], found = read_pump_run(folder, *key, vdd / 2)
                overlaps.update({key + (error,): overlap for error, overlap in found.items()})
        except PumpRunStopped as error:
            report(f"pump deck ({setup}) failed: {error}; see {name}.log")
            continue
        return runs, overlaps, setup
    raise FitError("the pump deck stopped early in every set-up")


def fit_run(run, cap, drift=0.0):
    """Charges, current and balance of one pump run from its measured events, and vctrl at their start.

    Each event's charge is taken back to the run's mean vctrl by drift, the
    slope of the charge at zero error against vctrl.
    """
    moments = [moment for moment, _ in run["events"]]
    levels = [sample(run["time"], run["vctrl"], moment + WINDOW[0]) for moment in moments]
    vctrl = sum(levels) / len(levels)
    charges = [event_charge(run["time"], run["vctrl"], moment, run["vset"], cap) - drift * (level - vctrl)
               for moment, level in zip(moments, levels)]
    current, zero = line_fit(run["errors"], charges)
    pairs = {}
    for size in (ERROR_S, SMALL_ERROR_S):
        picked = [index for index, (_, error) in enumerate(run["events"]) if abs(error) == size]
        if picked:
            pairs[size] = line_fit([run["errors"][index] for index in picked], [charges[index] for index in picked])[0]
    return {"current": current, "zero_charge": zero, "balance_s": -zero / current, "charges": charges,
            "errors": run["errors"], "pairs": pairs, "vctrl": vctrl}


def drift_slope(points, vctrl):
    """Slope of sorted (vctrl, charge) points at vctrl: the segment's, or the nearest end segment's."""
    for (low, below), (high, above) in zip(points, points[1:]):
        if vctrl <= high or high == points[-1][0]:
            return (above - below) / (high - low)
    raise FitError("fewer than two points")


def fit_pump(runs, static, cap):
    """icp table, balance charges and time, offset and trim step from {(icp, trim, vctrl): run},
    {icp: static current} and the filter's capacitance.

    The balance at icp code c and vctrl v is modelled as -q(v) / I(c) - t: a
    charge that the switches and amplifiers leave at every event, and a time
    by which the detector's ring path lags its reference path. The balance runs
    at FIT_ICP give the balance at each point of BALANCE_V, the check runs at
    CHECK_ICPS give t by least squares, and q follows from both. vctrl drifts
    during a run, so each event's charge is taken back to the run's mean vctrl
    and each figure is placed there, and the trim run's balance is compared with
    FIT_ICP's at its own vctrl. The model keeps one current a code, the one at
    GAIN_V.
    """
    missing = [key for key in PUMP_RUNS if key not in runs]
    if missing:
        raise FitError(f"no pump run at (icp, trim, vctrl) {missing}")
    missing = [code for code in ICP_CODES if code not in static]
    if missing:
        raise FitError(f"no static pump current at icp {missing}")
    # vctrl drifts by the charge at zero error during a run; a first pass gives the charge's slope
    rough = {key: fit_run(runs[key], cap) for key in PUMP_RUNS}
    first = sorted((rough[(FIT_ICP, NO_TRIM, vctrl)]["vctrl"], rough[(FIT_ICP, NO_TRIM, vctrl)]["zero_charge"])
                   for vctrl in BALANCE_V)
    fits = {key: fit_run(runs[key], cap, drift_slope(first, rough[key]["vctrl"])) for key in PUMP_RUNS}
    reference = fits[(FIT_ICP, NO_TRIM, GAIN_V)]
    gain = reference["current"] / static[FIT_ICP]
    icp = {code: gain * static[code] for code in ICP_CODES}
    balances = sorted((fits[(FIT_ICP, NO_TRIM, vctrl)]["vctrl"], fits[(FIT_ICP, NO_TRIM, vctrl)]["balance_s"])
                      for vctrl in BALANCE_V)

    # time share from the check codes
    across, along = 0.0, 0.0
    for code in CHECK_ICPS:
        checked = fits[(code, NO_TRIM, GAIN_V)]
        ratio = icp[FIT_ICP] / icp[code]
        across += (checked["balance_s"] - interpolate(balances, checked["vctrl"]) * ratio) * (ratio - 1)
        along += (ratio - 1) ** 2
    if not along > 0:
        raise FitError("the check codes carry the same current as the fit's code")
    delay = across / along

    charges = [(vctrl, -(balance + delay) * icp[FIT_ICP]) for vctrl, balance in balances]
    checks = {}
    for code in CHECK_ICPS:
        checked = fits[(code, NO_TRIM, GAIN_V)]
        fixed = -interpolate(charges, checked["vctrl"]) / icp[code]
        checks[code] = {"current": checked["current"], "scaled": icp[code], "balance_s": checked["balance_s"],
                        "fixed_charge_s": fixed - delay * icp[FIT_ICP] / icp[code], "model_s": fixed - delay}
    trimmed = fits[(FIT_ICP, NO_TRIM + TRIM_STEPS, GAIN_V)]
    return {"icp": icp, "gain": gain, "balance_q": charges, "balance_time_s": delay,
            "offset_s": -interpolate(charges, HOLD_V) / icp[FIT_ICP] - delay,
            "trim_step_s": (trimmed["balance_s"] - interpolate(balances, trimmed["vctrl"])) / TRIM_STEPS,
            "checks": checks, "fits": fits}


def read_filter_log(log):
    """Figures that the filter deck echoes as 'filter name value'."""
    found = {}
    for name, value in re.findall(r"^filter (\w+) (\S+)\s*$", log, re.M):
        found[name] = _number(value, f"filter deck {name}")
    static = {}
    for direction, code, value in re.findall(r"^filter icp_(up|dn) (\d) (\S+)\s*$", log, re.M):
        static.setdefault(int(code), {})[direction] = _number(value, f"filter deck icp_{direction} {code}")
    missing = [name for name in ("leak_a", "preset_lo_v", "preset_hi_v", "cap_f") if name not in found]
    missing += [f"icp_{direction} {code}" for code in ICP_CODES for direction in ("up", "dn")
                if direction not in static.get(code, {})]
    if missing:
        raise FitError(f"filter deck printed no {', '.join(missing)}")
    for code, currents in static.items():
        if not min(currents.values()) > 0:
            raise FitError(f"static pump current at icp {code} is not positive both ways: {currents}")
    found["static"] = {code: 0.5 * (currents["up"] + currents["dn"]) for code, currents in static.items()}
    if not found["cap_f"] > 0:
        raise FitError(f"capacitance on vctrl is {found['cap_f']:.3g} F")
    return found


# Runs

def fill(text, fields):
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise FitError(f"deck fields not filled: {sorted(set(left))}")
    return text


def spiceinit(folder):
    spice.spiceinit(folder, FitError)


def simulate(folder, name, text, tolerate=False):
    """Run one deck in folder. With tolerate, errors in the log are left to the caller's checks of each result."""
    code, log = spice.run(folder, name, text)
    failed = re.search(r"^\s*error\b|simulation interrupted|timestep too small|simulation\(s\) aborted", log, re.M | re.I)
    if code != 0 or failed and not tolerate:
        raise FitError(f"{name}: ngspice failed, see {name}.log")
    return log


def environment(corner):
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_VDD33")
    missing = [name for name in names if name not in os.environ]
    if missing:
        raise FitError(f"{', '.join(missing)} not set; run the block decks through signoff")
    if os.environ["SIGNOFF_CORNER"] != corner:
        raise FitError(f"asked for corner {corner}, but signoff runs {os.environ['SIGNOFF_CORNER']}")
    return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD33"]))


def measure_and_fit(folder, corner, report=print, bands=BANDS, points=VCTRL_POINTS, checks=LAW_CHECK_BANDS):
    """Run the ring and pump decks at this corner in folder and write the parameter file; returns its path.

    The ring is measured at the bands and vctrl points given, and each band's law
    is fitted to those points. The bands in checks are measured at CENTRE_POINT
    too, where the law must hold within LAW_RESIDUAL_S.
    """
    header, netlist, vdd, vdd33 = environment(corner)
    spiceinit(folder)

    # ring, filter and pump decks
    measured = measure_ring(folder, header, netlist, vdd, report, bands, points, checks=checks)
    itail = measure_itail(folder, header, netlist)
    laws = {band: ring_law(rows, itail) for band, rows in fitted_rows(measured, points).items()}
    residuals = check_laws(laws, measured, itail, points)
    ring = check_ring({band: law_points(delay, charge, itail) for band, (delay, charge, _) in laws.items()})
    memory_band = min(laws, key=lambda band: abs(laws[band][0] + laws[band][1] / current_at(itail, MEMORY_VCTRL)
                                                 - TARGET_PERIOD))
    alpha = measure_memory(folder, header, netlist, vdd, vdd33, memory_band, MEMORY_VCTRL)
    deferred, lag = measure_lag(folder, header, netlist, vdd, memory_band, MEMORY_VCTRL)

    dc = read_filter_log(simulate(folder, "model_filter", filter_deck(header, netlist, vdd)))

    runs, overlaps, setup = measure_pump(folder, header, netlist, vdd, vdd33, report)
    pump = fit_pump(runs, dc["static"], dc["cap_f"])
    overlap = overlaps[(FIT_ICP, NO_TRIM, GAIN_V, ERROR_S)]

    # parameter file
    params = {"corner": corner, "ring": ring, "icp": pump["icp"], "balance_q": pump["balance_q"], "cap_f": dc["cap_f"],
              "leak_a": dc["leak_a"], "preset_lo_v": dc["preset_lo_v"], "preset_hi_v": dc["preset_hi_v"],
              "offset_s": pump["offset_s"], "balance_time_s": pump["balance_time_s"],
              "trim_step_s": pump["trim_step_s"], "overlap_s": overlap, "alpha": alpha,
              "lag_s": lag}
    path = write_params(os.path.join(folder, PARAMS_NAME), params, notes=(
        f"fitted at corner {corner}",
        "ring from the law fitted to benches/model_ring.sp and benches/model_itail.sp,",
        "alpha from benches/model_memory.sp, lag_s from benches/model_lag.sp,",
        "cap_f leak_a preset from benches/model_filter.sp,",
        "icp from the static currents of benches/model_filter.sp and the detector gain of benches/model_pump.sp,",
        f"balance_q balance_time_s offset_s trim_step_s overlap_s from benches/model_pump.sp ({setup})"))
    read_params(path)

    # what was fitted, and from which deck
    report(f"fit from benches/model_ring.sp ({len(bands)} bands at {', '.join(points)} V, schematic) and the "
           f"tail current of benches/model_itail.sp, period = delay + charge / I_tail:")
    for band in bands:
        delay, charge, worst = laws[band]
        checked = "".join(f", residual {residual * 1e12:+.2f} ps at {vctrl:.3f} V (left out of the fit)"
                          for vctrl, residual in residuals.get(band, ()))
        fitted = f", worst residual {worst * 1e12:.2f} ps" if sum(on_points(v, points) for v, _ in measured[band]) > 2 else ""
        report(f"  band {band:2d}: " + "  ".join(f"{v:.3f} V {p * 1e12:7.2f} ps" for v, p in measured[band])
               + f"  law {delay * 1e12:.2f} ps + {charge * 1e15:.2f} fC / I_tail{fitted}{checked}")
    report("  I_tail " + "  ".join(f"{v:.2f} V {i * 1e6:.1f} uA" for v, i in itail))
    report(f"fit from benches/model_memory.sp (band {memory_band} at {MEMORY_VCTRL} V, schematic): alpha {alpha:.4f}")
    report(f"fit from benches/model_lag.sp (band {memory_band}, {MEMORY_VCTRL} V stepped by {LAG_STEP_V * 1e3:g} mV, "
           f"schematic): {deferred:.3f} of the step's phase after the first reference cycle, lag {lag * 1e9:.3f} ns")
    report_pump(pump, dc["static"], runs, setup, overlap, report)
    report(f"fit from benches/model_filter.sp (vctrl held at {HOLD_V} V, schematic):")
    report(f"  cap {dc['cap_f'] * 1e15:.1f} fF, leakage {dc['leak_a'] * 1e12:+.2f} pA, "
           f"preset {dc['preset_lo_v']:.4f} to {dc['preset_hi_v']:.4f} V")
    return path


def report_pump(pump, static, runs, setup, overlap, report=print):
    """The pump fit's figures, run by run."""
    report(f"fit from benches/model_pump.sp ({setup}, vctrl free on the filter and the V-to-I converter) and the "
           f"static currents and capacitance of benches/model_filter.sp (schematic):")
    for code in ICP_CODES:
        report(f"  icp {code}: {static[code] * 1e6:7.2f} uA static, {pump['icp'][code] * 1e6:7.2f} uA effective")
    report(f"  detector gain {pump['gain']:.3f} (effective over static) at icp {FIT_ICP}, {GAIN_V} V")
    for key in PUMP_RUNS:
        fitted = pump["fits"][key]
        events = ", ".join(f"{charge * 1e15:+.3f} fC at {error * 1e12:+.2f} ps"
                           for error, charge in zip(fitted["errors"], fitted["charges"]))
        report(f"  icp {key[0]}, trim {key[1]}, {key[2]:.2f} V: {events}")
        slopes = ", ".join(f"{slope * 1e6:.2f} from +-{size * 1e12:.0f} ps" for size, slope in fitted["pairs"].items())
        report(f"    {fitted['current'] * 1e6:.2f} uA effective ({slopes}), "
               f"{fitted['zero_charge'] * 1e15:+.3f} fC at zero error, balance {fitted['balance_s'] * 1e12:+.2f} ps "
               f"at {fitted['vctrl']:.4f} V; edges {runs[key]['ref_edge'] * 1e12:.1f} ps (ref) and "
               f"{runs[key]['fb_edge'] * 1e12:.1f} ps (fb), 20 to 80 %")
    report(f"  balance at trim {NO_TRIM}: -q(vctrl) / Icp - {pump['balance_time_s'] * 1e12:.2f} ps, q "
           + ", ".join(f"{charge * 1e15:+.3f} fC at {vctrl:.4f} V" for vctrl, charge in pump["balance_q"]))
    for code, check in pump["checks"].items():
        report(f"  icp {code} at {GAIN_V} V: {check['current'] * 1e6:.2f} uA measured against "
               f"{check['scaled'] * 1e6:.2f} scaled; balance {check['balance_s'] * 1e12:+.2f} ps measured, "
               f"{check['model_s'] * 1e12:+.2f} in the model, {check['fixed_charge_s'] * 1e12:+.2f} from a fixed "
               "charge alone")
    report(f"  offset {pump['offset_s'] * 1e12:+.2f} ps (icp {FIT_ICP}, {HOLD_V} V), trim step "
           f"{pump['trim_step_s'] * 1e12:+.3f} ps, overlap {overlap * 1e12:.1f} ps")


# Memory of the delay line

MEMORY_POINTS = 3
MEMORY_SPREAD_S = 5e-12
MEMORY_VCTRL = 0.575
TARGET_PERIOD = 312.5e-12


def memory_points(time, mux, line, select):
    """(low phase, delay) of every rising multiplexer edge taken while select is high.

    The low phase runs from the multiplexer output's last falling crossing, and the
    delay to the first rising crossing of line, the delay line's output in phase with
    the multiplexer output.
    """
    rises = measure.crossings(time, mux, 0.0)
    falls = measure.crossings(time, mux, 0.0, rising=False)
    arrivals = measure.crossings(time, line, 0.0)
    points = []
    for edge in rises:
        if measure.sample(time, select, [edge])[0] <= 0:
            continue
        before = [fall for fall in falls if fall < edge]
        after = [arrival for arrival in arrivals if arrival > edge]
        if not before or not after:
            raise FitError(f"injected edge at {edge * 1e9:.4f} ns has no low phase before it or no line edge after it")
        points.append((edge - before[-1], after[0] - edge))
    return points


def memory_alpha(points):
    """Least-squares slope of delay against low phase; needs MEMORY_POINTS edges spread over MEMORY_SPREAD_S."""
    if len(points) < MEMORY_POINTS:
        raise FitError(f"{len(points)} injected edges, need {MEMORY_POINTS}")
    lows = [low for low, _ in points]
    if max(lows) - min(lows) < MEMORY_SPREAD_S:
        raise FitError(f"low phases spread over {(max(lows) - min(lows)) * 1e12:.2f} ps, need "
                       f"{MEMORY_SPREAD_S * 1e12:.0f} ps")
    mean_low = sum(lows) / len(lows)
    mean_delay = sum(delay for _, delay in points) / len(points)
    spread = sum((low - mean_low) ** 2 for low in lows)
    return sum((low - mean_low) * (delay - mean_delay) for low, delay in points) / spread


# The ring's lag behind vctrl: a step at LAG_STEP_AT, read over one reference
# cycle, with the new period taken once the answer has settled
LAG_STEP_V = 0.02
LAG_STEP_AT = 1.2e-9
LAG_SETTLED = 5.5e-9
LAG_STOP = 8.5e-9
REFERENCE_CYCLE = 5e-9


def measure_lag(folder, header, netlist, vdd, band, vctrl):
    """Deferred share and first-order lag of the ring's period after a vctrl step, from the lag deck run in folder."""
    gates = {f"BAND{bit}": "{vdd}" if band >> bit & 1 else "0" for bit in range(4)}
    deck = fill(open(os.path.join(ROOT, "benches", "model_lag.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(RING_PARENTS),
        "RING": RING_LOADS, "NODESETS": RING_NODESETS, "OP_OPTIONS": op_options(folder, header, netlist, vdd),
        "STEP_V": f"{LAG_STEP_V:g}", "VCTRL": f"{vctrl:.4f}",
        "VCTRL_STEPPED": f"{vctrl + LAG_STEP_V:.4f}", "STEP_AT": f"{LAG_STEP_AT:.6g}",
        "STEP_END": f"{LAG_STEP_AT + 20e-12:.6g}", "TIME_STEP": "3p",
        "STOP": f"{LAG_STEP_AT + LAG_STOP:.6g}", **gates})
    simulate(folder, LAG_NAME, deck)
    try:
        time, columns = measure.read_wrdata(os.path.join(folder, "lag.txt"), ["fbd"])
    except measure.MeasureError as error:
        raise FitError(f"lag deck: {error}") from error
    edges = measure.crossings(time, columns["fbd"], 0.0)
    deferred = lag_deferred(edges, LAG_STEP_AT, REFERENCE_CYCLE, LAG_STEP_AT + LAG_SETTLED)
    return deferred, lag_time(deferred, REFERENCE_CYCLE)


def lag_deferred(edges, step_at, cycle, settled):
    """Share of a vctrl step's effect on the ring's phase that comes after the first cycle of length cycle.

    edges are the ring's rising crossings. The period before the step comes from
    the edges before step_at, the period after it from the edges after settled.
    A ring that changed its period at once would gain cycle / P_new - cycle / P_old
    periods of phase in the cycle after the step, and the share of that it has not
    gained by then is returned.
    """
    before = [edge for edge in edges if edge < step_at]
    after = [edge for edge in edges if edge >= settled]
    if len(before) < 3 or len(after) < 3:
        raise FitError(f"{len(before)} ring edges before the vctrl step and {len(after)} after it settled, "
                       "need 3 of each")
    if not edges[-1] >= step_at + cycle:
        raise FitError("the ring's edges end before the first cycle after the vctrl step")
    period_old = (before[-1] - before[1]) / (len(before) - 2)
    period_new = (after[-1] - after[0]) / (len(after) - 1)
    gain = cycle / period_new - cycle / period_old
    if abs(gain) < 1e-3:
        raise FitError("the vctrl step moved the ring's period by too little to read its lag")

    def phase(moment):
        for index, (first, second) in enumerate(zip(edges, edges[1:])):
            if first <= moment <= second:
                return index + (moment - first) / (second - first)
        raise FitError(f"no ring edges around {moment * 1e9:.3f} ns")

    gained = phase(step_at + cycle) - phase(step_at) - cycle / period_old
    return 1 - gained / gain


def lag_time(deferred, cycle):
    """Time constant of a first-order lag that defers that share of a step past one cycle.

    The deferred share of a first-order lag is (tau / cycle) (1 - exp(-cycle / tau)),
    which rises from 0 to 1 with tau, so tau follows by bisection.
    """
    if not 0 < deferred < 1:
        raise FitError(f"a deferred share of {deferred:.4f} has no first-order lag")
    low, high = 1e-15, 1e3 * cycle
    for _ in range(200):
        middle = math.sqrt(low * high)
        share = middle / cycle * (1 - math.exp(-cycle / middle))
        low, high = (middle, high) if share < deferred else (low, middle)
    return math.sqrt(low * high)


def memory_deck(header, netlist, vdd, vdd33, band, vctrl, options=NEWTON_OPTIONS):
    levels = {f"BAND{bit}": f"{vdd if band >> bit & 1 else 0:g}" for bit in range(4)}
    return fill(open(os.path.join(ROOT, "benches", "model_memory.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(RING_PARENTS),
        "RING": RING_LOADS, "NODESETS": RING_NODESETS, "OP_OPTIONS": options, "VDD33": f"{vdd33:g}",
        "VCTRL": f"{vctrl:.4f}", **levels,
    })


def measure_memory(folder, header, netlist, vdd, vdd33, band, vctrl):
    """alpha of the delay line at one band and vctrl, from the memory deck run in folder."""
    if not 0 <= band <= 15:
        raise FitError(f"band {band} is not in 0..15")
    options = op_options(folder, header, netlist, vdd)
    simulate(folder, MEMORY_NAME, memory_deck(header, netlist, vdd, vdd33, band, vctrl, options))
    alpha, _ = read_memory(os.path.join(folder, "memory.txt"))
    return alpha


def read_memory(path):
    """alpha and the points from a memory table written by wrdata (muxd, lined, seld)."""
    try:
        time, columns = measure.read_wrdata(path, ["muxd", "lined", "seld"])
    except measure.MeasureError as error:
        raise FitError(str(error)) from error
    try:
        points = memory_points(time, columns["muxd"], columns["lined"], columns["seld"])
    except measure.MeasureError as error:
        raise FitError(f"{path}: {error}") from error
    return memory_alpha(points), points
