"""Waveform measurements for the foydl benches: edges, periods, loop figures, bands and power."""

import bisect
import csv
import math


class MeasureError(Exception):
    """A waveform or table that cannot give the figure asked for."""


# ngspice wrdata tables

def read_wrdata(path, names):
    """Read a table written by wrdata with wr_singlescale and wr_vecnames set.

    Returns (time, {name: column}) for the requested names. A missing file,
    a missing column, a short row or a field that is not a number raises.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError as error:
                raise MeasureError(f"{path}:{number}: not a number: {field}") from error
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: {field}")
            columns[name].append(value)
    time = columns[header[0]]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time does not increase")
    wanted = {}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise MeasureError(f"{path}: no column {name}")
        wanted[name] = columns[key]
    return time, wanted


# Edges and periods

def crossings(time, value, level, rising=True):
    """Times at which value crosses level, rising or falling, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or are too short")
    found = []
    for index in range(1, len(time)):
        before, after = value[index - 1] - level, value[index] - level
        if rising and before < 0 <= after or not rising and before > 0 >= after:
            fraction = before / (before - after)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def difference(first, second):
    """Point-by-point first - second, for differential signals."""
    if len(first) != len(second):
        raise MeasureError("differential halves differ in length")
    return [a - b for a, b in zip(first, second)]


def periods(edges):
    return [later - earlier for earlier, later in zip(edges, edges[1:])]


def first_after(edges, moment):
    for edge in edges:
        if edge > moment:
            return edge
    raise MeasureError(f"no edge after {moment:.4g} s")


def last_before(edges, moment):
    earlier = [edge for edge in edges if edge < moment]
    if not earlier:
        raise MeasureError(f"no edge before {moment:.4g} s")
    return earlier[-1]


# Closed loop

# lock rules, the same for every loop run
HOLD_PS = 2.0
HALVES_PS = 0.5
VCTRL_LOW_V, VCTRL_HIGH_V = 0.40, 0.75
VCTRL_STEP_MV = 0.5
OWN_EDGE_PS = 20.0


def sample(time, value, moments):
    """value at each moment, by linear interpolation."""
    if len(time) != len(value) or len(time) < 2:
        raise MeasureError("time and value differ in length or are too short")
    found = []
    for moment in moments:
        if not time[0] <= moment <= time[-1]:
            raise MeasureError(f"{moment:.4g} s is outside the waveform")
        index = min(max(bisect.bisect_left(time, moment), 1), len(time) - 1)
        fraction = (moment - time[index - 1]) / (time[index] - time[index - 1])
        found.append(value[index - 1] + fraction * (value[index] - value[index - 1]))
    return found


def own_edge_errors(ref_edges, fb_edges, span):
    """e = t_ring - t_ref for each reference edge, from the ring edge at the multiplexer's B input nearest to it.

    A reference edge with no ring edge within span gives nan.
    """
    errors = []
    for ref in ref_edges:
        nearest = min(fb_edges, key=lambda edge: abs(edge - ref), default=None)
        errors.append(nearest - ref if nearest is not None and abs(nearest - ref) <= span else math.nan)
    return errors


def loop_figures(ref_edges, inject_edges, out_edges, out_falls, fb_edges, vctrl, ratio):
    """Lock, static phase error and deterministic jitter over the reference cycles between ref_edges.

    ref_edges are the rising reference edges at the multiplexer that bound the
    measured cycles, inject_edges the rising multiplexer output edges that sel
    let through, out_edges and out_falls the output's rising and falling edges,
    fb_edges the ring's own rising edges at the multiplexer's B input, and vctrl
    one sample in each cycle. The static phase error of a cycle is the injected
    output cycle's length minus the mean of the other ratio - 1, so it is
    positive when the ring's own edge comes early.
    """
    cycles = len(ref_edges) - 1
    if cycles < 2 or ratio < 2:
        raise MeasureError(f"{cycles} reference cycles and ratio {ratio}: need at least 2 and 2")
    if len(vctrl) != cycles:
        raise MeasureError(f"{len(vctrl)} vctrl samples for {cycles} cycles")
    period = (ref_edges[-1] - ref_edges[0]) / cycles / ratio
    counts, injections, errors, highs = [], [], [], []
    for start, stop in zip(ref_edges, ref_edges[1:]):
        counts.append(len([edge for edge in out_edges if start <= edge < stop]))
        injected = [edge for edge in inject_edges if start <= edge < stop]
        injections.append(len(injected))
        if len(injected) != 1:
            errors.append(math.nan)
            continue
        end = first_after(out_edges, injected[0])
        index = out_edges.index(end)
        if index < ratio:
            errors.append(math.nan)
            continue
        lengths = periods(out_edges[index - ratio:index + 1])
        errors.append(lengths[-1] - sum(lengths[:-1]) / (ratio - 1))
        highs.append(first_after(out_falls, end) - end)
    own = own_edge_errors(ref_edges[:-1], fb_edges, period / 2)
    out_periods = periods([edge for edge in out_edges if ref_edges[0] <= edge <= ref_edges[-1]])
    if not out_periods:
        raise MeasureError("no output periods in the measured cycles")

    valid = [error for error in errors if not math.isnan(error)]
    mean_error = sum(valid) / len(valid) if valid else math.nan
    half = cycles // 2
    complete = len(valid) == cycles
    checks = {
        "counts": all(count == ratio for count in counts),
        "injections": all(count == 1 for count in injections),
        "steady": complete and all(abs(error - mean_error) <= HOLD_PS * 1e-12 for error in errors),
        "halves": complete and abs(sum(errors[:half]) - sum(errors[-half:])) / half <= HALVES_PS * 1e-12,
        "vctrl_window": all(VCTRL_LOW_V <= value <= VCTRL_HIGH_V for value in vctrl),
        "vctrl_still": all(abs(later - earlier) < VCTRL_STEP_MV * 1e-3 for earlier, later in zip(vctrl, vctrl[1:])),
        "own_edge": all(abs(error) <= OWN_EDGE_PS * 1e-12 for error in own),
    }
    return {
        "locked": 1 if all(checks.values()) else 0,
        "checks": {name: 1 if passed else 0 for name, passed in checks.items()},
        "spe_ps": mean_error * 1e12,
        "dj_pp_ps": (max(out_periods) - min(out_periods)) * 1e12,
        "counts": counts,
        "injections": injections,
        "errors_ps": [error * 1e12 for error in errors],
        "own_errors_ps": [error * 1e12 for error in own],
        "injected_high_ps": min(highs) * 1e12 if highs else math.nan,
    }


def gated(edges, rises, falls):
    """Edges that fall inside a high window of a gate with the given rising and falling edges."""
    windows = []
    for up in rises:
        down = next((fall for fall in falls if fall > up), math.inf)
        windows.append((up, down))
    return [edge for edge in edges if any(up < edge < down for up, down in windows)]


def step_difference(transistor, model, step):
    """Largest |transistor - model| over the compared cycles, as a percentage of the step."""
    if not transistor or len(transistor) != len(model):
        raise MeasureError(f"{len(transistor)} transistor cycles against {len(model)} model cycles")
    if step == 0:
        raise MeasureError("a step of zero")
    differences = [abs(a - b) for a, b in zip(transistor, model)]
    if any(math.isnan(value) for value in differences):
        raise MeasureError("a compared cycle has no error")
    return 100.0 * max(differences) / abs(step)



def step_gain(deviations):
    """Loop gain K and delay-line memory alpha from the errors after a reference step.

    deviations are the injected edges' errors less their value before the step,
    the first of them the step itself. The pump moves the ring's own edge by K
    times each error, and an injected edge leaves the line alpha times the
    previous error's departure later, so

        d[1] = -(K + alpha) d[0]
        d[k + 1] = (1 - K - alpha) d[k] + alpha d[k - 1]

    K and alpha follow by least squares over every cycle after the step.
    """
    if len(deviations) < 3:
        raise MeasureError(f"{len(deviations)} errors after the step, need at least 3")
    if any(math.isnan(value) or math.isinf(value) for value in deviations):
        raise MeasureError("an error after the step is not a number")
    if deviations[0] == 0:
        raise MeasureError("the first error after the step is zero")
    rows = [(-deviations[0], -deviations[0], deviations[1])]
    for k in range(1, len(deviations) - 1):
        previous, now, after = deviations[k - 1], deviations[k], deviations[k + 1]
        rows.append((-now, previous - now, after - now))
    aa = sum(a * a for a, _, _ in rows)
    ab = sum(a * b for a, b, _ in rows)
    bb = sum(b * b for _, b, _ in rows)
    ay = sum(a * y for a, _, y in rows)
    by = sum(b * y for _, b, y in rows)
    determinant = aa * bb - ab * ab
    if abs(determinant) <= 1e-12 * max(aa * bb, 1e-300):
        raise MeasureError("the errors after the step cannot separate gain and memory")
    return (ay * bb - by * ab) / determinant, (aa * by - ab * ay) / determinant


def sequence_gain(errors, step_index, step):
    """Loop gain K, memory alpha and balance from a run of own-edge errors with a reference step.

    errors are the ring's own edge less the reference edge, one a cycle, the
    reference moved later by step from errors[step_index] on. The loop of
    step_gain, about a balance c, gives

        e[k + 1] = (1 - K - alpha) e[k] + alpha e[k - 1] + K c - step (at k + 1 = step_index)
                                                            + step (at k = step_index)

    so a start that has not settled adds information, not error. The three
    coefficients follow by least squares over every cycle from the third on.
    """
    count = len(errors)
    if any(math.isnan(value) or math.isinf(value) for value in errors):
        raise MeasureError("an error of the sequence is not a number")
    if not 2 <= step_index <= count - 2 or count < 6:
        raise MeasureError(f"{count} errors with the step at {step_index}: need two before it, "
                           "two after it and six in all")
    if step == 0:
        raise MeasureError("a step of zero")
    rows = []
    for k in range(1, count - 1):
        driven = step * ((k == step_index) - (k + 1 == step_index))
        rows.append(((errors[k], errors[k - 1], 1.0), errors[k + 1] - driven))
    solution = least_squares(rows)
    if solution is None:
        raise MeasureError("the errors cannot separate gain, memory and balance")
    a, b, g = solution
    gain = 1 - a - b
    if abs(gain) < 1e-9:
        raise MeasureError("the errors show no gain")
    return gain, b, g / gain


def least_squares(rows):
    """Solution of the normal equations of [(x, y)], or None when they are singular."""
    size = len(rows[0][0])
    matrix = [[sum(x[i] * x[j] for x, _ in rows) for j in range(size)] + [sum(x[i] * y for x, y in rows)]
              for i in range(size)]
    scale = max(abs(value) for row in matrix for value in row[:size]) or 1.0
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) <= 1e-12 * scale:
            return None
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(size):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [value - factor * lead for value, lead in zip(matrix[row], matrix[column])]
    return [matrix[row][size] / matrix[row][row] for row in range(size)]


def step_deviations(errors, step_index, gain, memory, balance):
    """Errors from the step on, less what the loop of sequence_gain would have done with no step."""
    if not 2 <= step_index < len(errors):
        raise MeasureError(f"the step at {step_index} has no two errors before it in {len(errors)}")
    a, b = 1 - gain - memory, memory
    history = list(errors[:step_index])
    for _ in range(step_index, len(errors)):
        history.append(a * history[-1] + b * history[-2] + gain * balance)
    return [measured - unstepped for measured, unstepped in zip(errors[step_index:], history[step_index:])]


def bandwidth_from_gain(gain, reference_hz, memory=0.0):
    """Closed-loop bandwidth of the loop of step_gain, from the slower of its two modes.

    Without memory the error shrinks by 1 - gain each reference cycle; with it the
    slower mode is the larger root of z^2 - (1 - gain - memory) z - memory. A
    negative memory (a ring that lags its control by more than the line's memory)
    can make the roots a complex pair, whose size is sqrt(-memory).
    """
    if not 0 < gain < 1 or not -1 < memory < 1:
        raise MeasureError(f"gain {gain:.4f} and memory {memory:.4f} a cycle are outside 0 to 1 and -1 to 1")
    middle = 1 - gain - memory
    root = middle * middle + 4 * memory
    slow = (middle + math.sqrt(root)) / 2 if root >= 0 else math.sqrt(-memory)
    if not 0 < slow < 1:
        raise MeasureError(f"the slower mode {slow:.4f} a cycle does not decay")
    return -math.log(slow) * reference_hz / (2 * math.pi)


def cycle_excursions(time, value, edges):
    """Peak-to-peak of value inside each interval between consecutive edges."""
    if len(edges) < 2:
        raise MeasureError(f"{len(edges)} edges bound no cycle")
    if not (time[0] <= edges[0] and edges[-1] <= time[-1]):
        raise MeasureError("the cycles lie outside the waveform")
    found = []
    for start, stop in zip(edges, edges[1:]):
        inside = [level for moment, level in zip(time, value) if start <= moment < stop]
        inside += sample(time, value, [start, stop])
        found.append(max(inside) - min(inside))
    return found


def slope_between(time, value, edges, start, stop):
    """Least-squares slope of value from start to stop after each edge, one for each edge."""
    if not 0 <= start < stop:
        raise MeasureError(f"window {start:.3g} to {stop:.3g} s after the edge")
    slopes = []
    for edge in edges:
        window = [(moment, level) for moment, level in zip(time, value) if edge + start <= moment <= edge + stop]
        if len(window) < 3 or edge + stop > time[-1]:
            raise MeasureError(f"fewer than three samples {start * 1e9:.2f} to {stop * 1e9:.2f} ns after "
                               f"the edge at {edge * 1e9:.3f} ns")
        mean_t = sum(moment for moment, _ in window) / len(window)
        mean_v = sum(level for _, level in window) / len(window)
        spread = sum((moment - mean_t) ** 2 for moment, _ in window)
        slopes.append(sum((moment - mean_t) * (level - mean_v) for moment, level in window) / spread)
    return slopes

def thermal_network(settled, early, at, power):
    """(Rth, tau) of a thermal node from its rise under a constant power.

    settled is the rise at the operating point, early the rise a time at after
    the power was applied to a cold node.
    """
    if not power > 0:
        raise MeasureError(f"power {power:g} W heats nothing")
    if not 0 < early < settled:
        raise MeasureError(f"a rise of {early:g} K at {at * 1e9:g} ns against {settled:g} K settled is no "
                           "first-order warm-up")
    return settled / power, -at / math.log(1 - early / settled)


def thermal_deficit(first, last, mean, window, tau):
    """How far a thermal node lies below the temperature that its power holds, at the window's end.

    The node's mean power over the window follows from its own rise, the
    charge into its capacitance, and the mean temperature, the loss through its
    resistance; the temperature that power holds is tau times the rise's rate
    plus the mean.
    """
    if not window > 0 or not tau > 0:
        raise MeasureError(f"window {window:g} s and time constant {tau:g} s must be positive")
    return tau * (last - first) / window + mean - last


def thermal_kick(deficit, rth, tau, length):
    """Extra power into a thermal node over length that brings it to the temperature its own power holds."""
    if not rth > 0 or not tau > 0 or not length > 0:
        raise MeasureError(f"Rth {rth:g}, tau {tau:g} s and a kick of {length:g} s must be positive")
    decay = math.exp(-length / tau)
    return deficit * decay / (rth * (1 - decay))


def window_margins(ref_edges, fb_edges, sel_rises, sel_falls, since):
    """Worst select window margins after a time, in seconds.

    rise margin: the earlier of the reference and ring edges minus sel rising.
    fall margin: sel falling minus the later of the two.
    """
    rise, fall = [], []
    for ref in [edge for edge in ref_edges if edge >= since]:
        fb = min(fb_edges, key=lambda edge: abs(edge - ref))
        up = last_before(sel_rises, min(ref, fb))
        down = first_after(sel_falls, max(ref, fb))
        rise.append(min(ref, fb) - up)
        fall.append(down - max(ref, fb))
    if not rise:
        raise MeasureError("no reference edge in the window")
    return min(rise), min(fall)


# Power

def mean_power(time, currents, volts, start, stop):
    """Mean power drawn from supplies over [start, stop].

    currents are the currents into each supply source's positive node, as ngspice
    reports them, so a source that delivers power shows a negative current.
    """
    if stop <= start:
        raise MeasureError("empty power window")
    total = 0.0
    for current, volt in zip(currents, volts):
        energy = 0.0
        for index in range(1, len(time)):
            left, right = max(time[index - 1], start), min(time[index], stop)
            if right <= left:
                continue
            energy += -volt * 0.5 * (current[index - 1] + current[index]) * (right - left)
        total += energy
    return total / (stop - start)


# Delay-line bands

def read_band_runs(path):
    """Rows of bands.csv as runs, each {band, vctrl_v, freq_ghz, swing_v, working}, in the table's order.

    Every band needs both window ends, once each. A working run needs a
    frequency. A run that is not working is short of swing at fb, and its
    frequency is nan where the ring gave no edges.
    """
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    runs = []
    ends = {}
    for number, row in enumerate(rows, start=2):
        try:
            run = {"band": int(row["band"]), "vctrl_v": float(row["vctrl_v"]), "freq_ghz": float(row["freq_ghz"]),
                   "swing_v": float(row["swing_v"]), "working": int(row["working"])}
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}:{number}: bad row {row}") from error
        if run["working"] not in (0, 1):
            raise MeasureError(f"{path}:{number}: working is {run['working']}, need 0 or 1")
        if not run["swing_v"] >= 0 or math.isinf(run["swing_v"]):
            raise MeasureError(f"{path}:{number}: no swing for band {run['band']}")
        freq = run["freq_ghz"]
        if math.isinf(freq) or freq <= 0 or run["working"] and math.isnan(freq):
            raise MeasureError(f"{path}:{number}: no frequency for band {run['band']}")
        if run["vctrl_v"] in ends.setdefault(run["band"], set()):
            raise MeasureError(f"{path}:{number}: band {run['band']} at {run['vctrl_v']} V twice")
        ends[run["band"]].add(run["vctrl_v"])
        runs.append(run)
    if not runs:
        raise MeasureError(f"{path}: no rows")
    for band, found in ends.items():
        if len(found) != 2:
            raise MeasureError(f"{path}: band {band} has {len(found)} window ends, need 2")
    return runs


def short_runs(runs):
    """The runs that are not working, so the band rows cannot be taken from the table."""
    return [run for run in runs if not run["working"]]


def band_table(runs):
    """{band: {vctrl: freq_ghz}} for band_figures; every run must be working."""
    short = short_runs(runs)
    if short:
        named = ", ".join(f"band {run['band']} at {run['vctrl_v']:.2f} V" for run in short)
        raise MeasureError(f"{named} short of swing, so no band figures")
    bands = {}
    for run in runs:
        bands.setdefault(run["band"], {})[run["vctrl_v"]] = run["freq_ghz"]
    return bands


def read_bands(path):
    """Rows of bands.csv as {band: {vctrl: freq_ghz}}; every band needs both window ends, each working."""
    return band_table(read_band_runs(path))


def band_figures(bands, target_ghz):
    """Coverage, least adjacent overlap and the gain of the band used for the target.

    Bands are ordered by their centre frequency, so the code order does not matter.
    The overlap of two neighbours is the shared span as a percentage of the
    higher band's lowest frequency. Kt is the period's change over the window
    at the band whose span holds the target nearest its centre.
    """
    spans = []
    for band, ends in bands.items():
        (v_low, f_a), (v_high, f_b) = sorted(ends.items())
        spans.append((min(f_a, f_b), max(f_a, f_b), band, v_low, v_high, f_a, f_b))
    spans.sort(key=lambda span: span[0] + span[1])
    overlaps = []
    for lower, upper in zip(spans, spans[1:]):
        overlaps.append(100.0 * (lower[1] - upper[0]) / upper[0])
    holding = [span for span in spans if span[0] <= target_ghz <= span[1]]
    figures = {
        "band_low_ghz": min(span[0] for span in spans),
        "band_high_ghz": max(span[1] for span in spans),
        "band_overlap_pct": min(overlaps) if overlaps else math.nan,
    }
    if holding:
        best = min(holding, key=lambda span: abs(target_ghz - 0.5 * (span[0] + span[1])))
        _, _, band, v_low, v_high, f_low_v, f_high_v = best
        kt = (1e3 / f_high_v - 1e3 / f_low_v) / (v_high - v_low)
        figures.update({"lock_band": band, "kt_ps_per_v": kt,
                        "lock_vctrl_v": v_low + (v_high - v_low) * (target_ghz - f_low_v) / (f_high_v - f_low_v)})
    else:
        figures.update({"lock_band": -1, "kt_ps_per_v": math.nan, "lock_vctrl_v": math.nan})
    return figures
