"""Block measurements at one corner and the model's parameter file fitted from them."""

import math
import os
import re

from foydl import measure, spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")
PARAMS_NAME = "model_params.txt"

# ring deck
BANDS = tuple(range(16))
VCTRL_POINTS = ("0.80", "0.575", "0.35")
# at 40 steps a period the ring's loads stopped transients with a time step too small
RING_STEPS = 100
RING_PERIODS = 3
RETRY_FROM_V = (0.575, 0.45)
RETRY_SETTLE = 4e-9
RING_PARENTS = ("pfd_in",)
RING_LOADS = os.path.join(ROOT, "benches", "ring_loads.inc")
RING_NODESETS = os.path.join(ROOT, "benches", "ring_nodesets.inc")
MEMORY_NAME = "model_memory"

# Pump deck: one run for each (icp, trim). Two settling events at zero error come first, then the
# measured events at -ERROR_S and +ERROR_S, one reference period apart. The bias line is still
# recovering from the inputs' rise at the first event, which reads about 1.3 fC high at tt.
# The other icp codes scale from their static currents by the gain found at FIT_ICP, and
# CHECK_ICP is measured both ways.
HOLD_V = 0.575
ERROR_S = 20e-12
ICP_CODES = tuple(range(8))
FIT_ICP = 3
CHECK_ICP = 7
NO_TRIM = 64
TRIM_STEPS = 32
PUMP_RUNS = ((FIT_ICP, NO_TRIM), (FIT_ICP, NO_TRIM + TRIM_STEPS), (CHECK_ICP, NO_TRIM))
INPUTS_UP = 2e-9
REF_PERIOD = 5e-9
RING_PERIOD = 312.5e-12
FIRST_EVENT = 4e-9
SETTLING_ERRORS = (0.0, 0.0)
MEASURED_ERRORS = (-ERROR_S, ERROR_S)
EVENTS = tuple((FIRST_EVENT + index * REF_PERIOD, error)
               for index, error in enumerate(SETTLING_ERRORS + MEASURED_ERRORS))
CML_EDGE = 25e-12
SEL_EARLY, SEL_LATE = 55e-12, 100e-12
BASELINE = (-1.8e-9, -0.9e-9)
WINDOW = (-0.9e-9, 2.4e-9)
PUMP_TMAX = 10e-12
# Pump deck set-ups in the order tried: integration method, whether the reference starts on, reltol
RELTOL = 1e-3
TIGHT_RELTOL = 1e-4
PUMP_SETUPS = (("trap", False, RELTOL), ("gear", False, RELTOL), ("trap", True, RELTOL), ("gear", True, RELTOL),
               ("trap", False, TIGHT_RELTOL), ("gear", False, TIGHT_RELTOL))
REFERENCE_START_V = 2.5
AC_HZ = 1e6

# parameter file
SCALARS = ("cap_f", "leak_a", "preset_lo_v", "preset_hi_v", "offset_s", "trim_step_s", "overlap_s",
           "sampler_offset_s", "sel_early_s", "sel_late_s", "mux_delay_s", "counter_delay_s", "alpha")
DEFAULTS = {"leak_a": 0.0, "sampler_offset_s": 0.0, "sel_early_s": 55e-12, "sel_late_s": 100e-12,
            "mux_delay_s": 0.0, "counter_delay_s": 0.0, "alpha": 0.0}


class FitError(Exception):
    """A block run or a parameter file that cannot give the model what it needs."""


class PumpRunStopped(FitError):
    """A pump deck's transient that ended before its last event."""


# Parameter file

def write_params(path, params, notes=()):
    """Write the parameter file: corner, ring table, icp table, then the scalars that are present."""
    lines = [f"# {note}" for note in notes]
    lines.append(f"corner {params['corner']}")
    for band in sorted(params["ring"]):
        for vctrl, period in sorted(params["ring"][band]):
            lines.append(f"ring {band} {vctrl:.4f} {period:.6e}")
    for code in sorted(params["icp"]):
        lines.append(f"icp {code} {params['icp'][code]:.6e}")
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
    params = {"ring": {}, "icp": {}}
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
        elif key in SCALARS:
            if len(values) != 1 or key in params:
                raise FitError(f"{where}: {key} needs one value, once")
            params[key] = _number(values[0], where)
        else:
            raise FitError(f"{where}: unknown key {key}")

    missing = [key for key in ("corner",) + SCALARS if key not in params and key not in DEFAULTS]
    missing += [f"ring {band}" for band in BANDS if len(params["ring"].get(band, [])) < 2]
    missing += [f"icp {code}" for code in ICP_CODES if code not in params["icp"]]
    if missing:
        raise FitError(f"{path}: missing {', '.join(missing)}")
    for key, value in DEFAULTS.items():
        params.setdefault(key, value)
    for band in params["ring"]:
        params["ring"][band].sort()
    return params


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


def read_ring(folder, bands=BANDS, points=VCTRL_POINTS):
    """{band: [(vctrl, period)]} from the ring deck's tables."""
    table = {}
    for band in bands:
        for point in points:
            try:
                table.setdefault(band, []).append((float(point), point_period(folder, band, point)))
            except (FitError, measure.MeasureError) as error:
                raise FitError(f"band {band} at {point} V: {error}") from error
    return check_ring(table)


def measure_ring(folder, header, netlist, vdd, report=print):
    """Run the ring deck; a point whose run failed is run again on its own, from RETRY_FROM_V.

    The operating point fails now and then in the multiplexer, a few points a run
    at the fast corner. A second run finds its operating point at another vctrl,
    ramps vctrl to the point and lets the ring settle first.
    """
    simulate(folder, "model_ring", ring_deck(header, netlist, vdd), tolerate=True)
    table, last = {}, None
    for band in BANDS:
        for point in VCTRL_POINTS:
            try:
                last = point_period(folder, band, point)
                table.setdefault(band, []).append((float(point), last))
                continue
            except (FitError, measure.MeasureError) as error:
                report(f"ring run band {band} at {point} V failed ({error})")
            starts = [start for start in RETRY_FROM_V if abs(start - float(point)) > 0.01]
            for start in starts:
                name = f"model_ring_{band}_{point}_from_{start}"
                deck = ring_deck(header, netlist, vdd, bands=(band,), points=(point,), ramp_from=start, estimate=last)
                simulate(folder, name, deck, tolerate=True)
                try:
                    last = point_period(folder, band, point, since=RETRY_SETTLE)
                    table.setdefault(band, []).append((float(point), last))
                    report(f"ring run band {band} at {point} V from {start} V: passed")
                    break
                except (FitError, measure.MeasureError) as error:
                    report(f"ring run band {band} at {point} V from {start} V failed ({error}), see {name}.log")
            else:
                raise FitError(f"band {band} at {point} V: no run of the ring gave a period")
    return check_ring(table)


def parents(names):
    return "\n".join(f".include {os.path.join(ROOT, 'cells', name + '.spice')}" for name in names)


def ring_deck(header, netlist, vdd, bands=BANDS, points=VCTRL_POINTS, ramp_from=None, estimate=None):
    """The ring deck. estimate, a period near the first run's, sets that run's step and length."""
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
        "RING": RING_LOADS, "NODESETS": RING_NODESETS, "VDD": f"{vdd:g}", "RAMP": source,
        "ESTIMATE": f"{estimate or 180e-12:.4g}", "SPAN": f"{1.2 * estimate if estimate else 330e-12:.4g}",
        "SETTLE": f"{RETRY_SETTLE if ramp else 0:g}",
        "BANDS": " ".join(str(band) for band in bands),
        "VCTRLS": " ".join(points), "STEPS": RING_STEPS, "PERIODS": RING_PERIODS,
    })


# Pump

def _pwl(name, plus, minus, points):
    body = " ".join(f"{moment:.6e} {level:.6g}" for moment, level in points)
    return f"{name} {plus} {minus} pwl({body})"


def cml_pair(name, crossings, vdd33, swing=0.3, start=0.0):
    """Two PWL sources of a CML pair, rising from start to low; crossings are (time, rising) at mid-swing."""
    high, low = vdd33, vdd33 - swing
    points_p, points_n = [(0.0, start), (INPUTS_UP, low)], [(0.0, start), (INPUTS_UP, high)]
    state = False
    for moment, rising in sorted(crossings):
        if rising == state:
            raise FitError(f"{name}: two {'rising' if rising else 'falling'} edges in a row at {moment:.4g} s")
        start, stop = moment - CML_EDGE / 2, moment + CML_EDGE / 2
        before, after = (low, high) if rising else (high, low)
        points_p += [(start, before), (stop, after)]
        points_n += [(start, after), (stop, before)]
        state = rising
    return [_pwl(f"V{name}_p", f"{name}_src_p", "0", points_p), _pwl(f"V{name}_n", f"{name}_src_n", "0", points_n)]


def pump_sources(vdd33, swing=0.3, reference_on=False):
    """Reference, ring and select pairs for EVENTS: the ring's last edge comes error after the reference.

    Every input starts at 0 V unless reference_on, which starts both legs of the
    reference pair at REFERENCE_START_V so that its cell conducts.
    """
    ref, fb, sel = [], [], []
    for moment, error in EVENTS:
        ref += [(moment, True), (moment + REF_PERIOD / 2, False)]
        ring = moment + error
        for back in (1, 0):
            fb += [(ring - back * RING_PERIOD, True), (ring - (back - 0.5) * RING_PERIOD, False)]
        sel += [(ring - SEL_EARLY, True), (ring + SEL_LATE, False)]
    pairs = cml_pair("ref", ref, vdd33, swing, start=REFERENCE_START_V if reference_on else 0.0)
    pairs += cml_pair("fb", fb, vdd33, swing) + cml_pair("sel", sel, vdd33, swing)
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


def pump_stop():
    return EVENTS[-1][0] + WINDOW[1] + 0.1e-9


def measured_events():
    """The events that the fit reads, the last len(MEASURED_ERRORS) of EVENTS."""
    return EVENTS[-len(MEASURED_ERRORS):]


def pump_runs(vdd, runs=PUMP_RUNS):
    lines = []
    for icp, trim in runs:
        lines.append("destroy all")
        for source, level in code_levels("icp", 3, icp, vdd) + code_levels("trim", 7, trim, vdd):
            lines.append(f"alter {source} dc = {level:g}")
        lines.append(f"tran {PUMP_TMAX:g} {pump_stop():.6g} 0 {PUMP_TMAX:g}")
        lines.append(f"wrdata pump_{icp}_{trim}.txt i(vhold) v(up) v(dn)")
    return "\n".join(lines)


def pump_deck(header, netlist, vdd, vdd33, method="trap", reference_on=False, runs=PUMP_RUNS, reltol=RELTOL):
    return fill(open(os.path.join(ROOT, "benches", "model_pump.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(("pfd_in",)),
        "METHOD": method, "RELTOL": f"{reltol:g}", "CML_SOURCES": pump_sources(vdd33, reference_on=reference_on),
        "CODE_SOURCES": code_sources(), "VCTRL": HOLD_V,
        "RELEASE": f"{INPUTS_UP + 0.5e-9:g}", "RELEASE_END": f"{INPUTS_UP + 0.55e-9:g}",
        "RUNS": pump_runs(vdd, runs),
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


def event_charge(time, current, moment):
    """Charge one detector event delivers to vctrl, less the steady current before it."""
    base_start, base_stop = moment + BASELINE[0], moment + BASELINE[1]
    steady = integrate(time, current, base_start, base_stop) / (base_stop - base_start)
    start, stop = moment + WINDOW[0], moment + WINDOW[1]
    return integrate(time, current, start, stop) - steady * (stop - start)


def balance(charge_minus, charge_plus, error=ERROR_S):
    """Effective current and the error of zero net charge from events at -error and +error."""
    current = (charge_plus - charge_minus) / (2 * error)
    if not current > 0:
        raise FitError(f"charge {charge_minus * 1e15:.3f} fC at -{error * 1e12:.0f} ps and "
                       f"{charge_plus * 1e15:.3f} fC at +{error * 1e12:.0f} ps: the pump does not "
                       "push vctrl up for a late ring")
    return current, -(charge_plus + charge_minus) / (2 * current)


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


def read_pump_run(folder, icp, trim, level):
    """(time, current) and {error: overlap} from one pump run's table."""
    name = f"pump_{icp}_{trim}.txt"
    try:
        time, columns = measure.read_wrdata(os.path.join(folder, name), ["i(vhold)", "v(up)", "v(dn)"])
    except measure.MeasureError as error:
        raise PumpRunStopped(str(error)) from error
    if time[-1] < pump_stop() * (1 - 1e-6):
        raise PumpRunStopped(f"{name} ends at {time[-1] * 1e9:.4f} ns, before {pump_stop() * 1e9:.2f} ns")
    overlaps = {}
    for moment, error in measured_events():
        try:
            overlaps[error] = pulse_overlap(time, columns["v(up)"], columns["v(dn)"], moment, level)
        except FitError as problem:
            raise FitError(f"pump run at icp {icp}, trim {trim}: {problem}") from problem
    return (time, columns["i(vhold)"]), overlaps


def measure_pump(folder, header, netlist, vdd, vdd33, report=print):
    """Run the pump deck, one code pair a job, in the first set-up of PUMP_SETUPS where every run goes through.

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
            for icp, trim in PUMP_RUNS:
                stale = os.path.join(folder, f"pump_{icp}_{trim}.txt")
                if os.path.exists(stale):
                    os.remove(stale)
                name = f"model_pump_{icp}_{trim}{suffix}"
                deck = pump_deck(header, netlist, vdd, vdd33, method, reference_on, ((icp, trim),), reltol)
                simulate(folder, name, deck, tolerate=True)
                runs[(icp, trim)], found = read_pump_run(folder, icp, trim, vdd / 2)
                overlaps.update({(icp, trim, error): overlap for error, overlap in found.items()})
        except PumpRunStopped as error:
            report(f"pump deck ({setup}) failed: {error}; see {name}.log")
            continue
        return runs, overlaps, setup
    raise FitError("the pump deck stopped early in every set-up")


def fit_pump(runs, static):
    """icp table, offset and trim step from {(icp, trim): (time, current)} and {icp: static current}."""
    results = {}
    for key in PUMP_RUNS:
        if key not in runs:
            raise FitError(f"no pump run at icp {key[0]}, trim {key[1]}")
        time, current = runs[key]
        charges = [event_charge(time, current, moment) for moment, _ in measured_events()]
        results[key] = balance(*charges) + (charges,)
    missing = [code for code in ICP_CODES if code not in static]
    if missing:
        raise FitError(f"no static pump current at icp {missing}")
    gain = results[(FIT_ICP, NO_TRIM)][0] / static[FIT_ICP]
    offset = results[(FIT_ICP, NO_TRIM)][1]
    return {"icp": {code: gain * static[code] for code in ICP_CODES}, "gain": gain, "offset_s": offset,
            "trim_step_s": (results[(FIT_ICP, NO_TRIM + TRIM_STEPS)][1] - offset) / TRIM_STEPS,
            "check": results[(CHECK_ICP, NO_TRIM)][:2],
            "charges": {key: result[2] for key, result in results.items()}}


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


def measure_and_fit(folder, corner, report=print):
    """Run the ring and pump decks at this corner in folder and write the parameter file; returns its path."""
    header, netlist, vdd, vdd33 = environment(corner)
    spiceinit(folder)

    # ring, filter and pump decks
    ring = measure_ring(folder, header, netlist, vdd, report)

    dc = read_filter_log(simulate(folder, "model_filter", filter_deck(header, netlist, vdd)))

    runs, overlaps, setup = measure_pump(folder, header, netlist, vdd, vdd33, report)
    pump = fit_pump(runs, dc["static"])
    overlap = overlaps[(FIT_ICP, NO_TRIM, ERROR_S)]

    # parameter file
    params = {"corner": corner, "ring": ring, "icp": pump["icp"], "cap_f": dc["cap_f"], "leak_a": dc["leak_a"],
              "preset_lo_v": dc["preset_lo_v"], "preset_hi_v": dc["preset_hi_v"], "offset_s": pump["offset_s"],
              "trim_step_s": pump["trim_step_s"], "overlap_s": overlap}
    path = write_params(os.path.join(folder, PARAMS_NAME), params, notes=(
        f"fitted at corner {corner}",
        "ring from benches/model_ring.sp, cap_f leak_a preset from benches/model_filter.sp,",
        "icp from the static currents of benches/model_filter.sp and the detector gain of benches/model_pump.sp,",
        f"offset_s trim_step_s overlap_s from benches/model_pump.sp ({setup})"))
    read_params(path)

    # what was fitted, and from which deck
    report(f"fit from benches/model_ring.sp ({len(BANDS)} bands at {', '.join(VCTRL_POINTS)} V, schematic):")
    for band in BANDS:
        report(f"  band {band:2d}: " + "  ".join(f"{v:.3f} V {p * 1e12:7.2f} ps" for v, p in ring[band]))
    report(f"fit from benches/model_pump.sp ({setup}) and the static currents of "
           f"benches/model_filter.sp (vctrl held at {HOLD_V} V, schematic):")
    for code in ICP_CODES:
        report(f"  icp {code}: {dc['static'][code] * 1e6:7.2f} uA static, {pump['icp'][code] * 1e6:7.2f} uA effective")
    check_current, check_offset = pump["check"]
    report(f"  detector gain {pump['gain']:.3f} at icp {FIT_ICP}; icp {CHECK_ICP} measured {check_current * 1e6:.2f} uA "
           f"effective, balance {check_offset * 1e12:+.2f} ps")
    minus, plus = pump["charges"][(FIT_ICP, NO_TRIM)]
    report(f"  charge {minus * 1e15:.3f} fC at -{ERROR_S * 1e12:.0f} ps and {plus * 1e15:.3f} fC at "
           f"+{ERROR_S * 1e12:.0f} ps (icp {FIT_ICP}, trim {NO_TRIM}), after {len(SETTLING_ERRORS)} settling events")
    report(f"  offset {pump['offset_s'] * 1e12:+.2f} ps (icp {FIT_ICP}), trim step {pump['trim_step_s'] * 1e12:+.3f} ps, "
           f"overlap {overlap * 1e12:.1f} ps")
    report(f"fit from benches/model_filter.sp (vctrl held at {HOLD_V} V, schematic):")
    report(f"  cap {dc['cap_f'] * 1e15:.1f} fF, leakage {dc['leak_a'] * 1e12:+.2f} pA, "
           f"preset {dc['preset_lo_v']:.4f} to {dc['preset_hi_v']:.4f} V")
    return path


# Memory of the delay line

MEMORY_POINTS = 3
MEMORY_SPREAD_S = 5e-12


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


def memory_deck(header, netlist, vdd, vdd33, band, vctrl):
    levels = {f"BAND{bit}": f"{vdd if band >> bit & 1 else 0:g}" for bit in range(4)}
    return fill(open(os.path.join(ROOT, "benches", "model_memory.sp")).read(), {
        "HEADER": header, "NETLIST": netlist, "STDCELLS": STDCELLS, "PARENTS": parents(RING_PARENTS),
        "RING": RING_LOADS, "NODESETS": RING_NODESETS, "VDD33": f"{vdd33:g}", "VCTRL": f"{vctrl:.4f}", **levels,
    })


def measure_memory(folder, header, netlist, vdd, vdd33, band, vctrl):
    """alpha of the delay line at one band and vctrl, from the memory deck run in folder."""
    if not 0 <= band <= 15:
        raise FitError(f"band {band} is not in 0..15")
    simulate(folder, MEMORY_NAME, memory_deck(header, netlist, vdd, vdd33, band, vctrl))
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
