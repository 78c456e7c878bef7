"""Waveform measurements for the foydl benches: edges, periods, loop figures, bands and power."""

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

def loop_figures(ref_edges, inject_edges, out_edges, out_falls, ratio, cycles=8, hold_ps=2.0):
    """Lock, static phase error and deterministic jitter over the last reference cycles.

    ref_edges are rising reference edges, inject_edges the rising ring edges at the
    multiplexer output that the reference replaced, out_edges and out_falls the
    output's rising and falling edges. The injected output cycle ends at the first
    output edge after each injected edge. The static phase error of one reference
    cycle is the injected cycle's length minus the mean of the other ratio - 1.
    """
    if cycles < 1 or ratio < 2:
        raise MeasureError("cycles and ratio must be positive")
    if len(ref_edges) < cycles + 1:
        raise MeasureError(f"{len(ref_edges)} reference edges, need {cycles + 1}")
    window = ref_edges[-cycles - 1:]
    counts, errors, highs, out_periods = [], [], [], []
    for start, stop in zip(window, window[1:]):
        counts.append(len([edge for edge in out_edges if start <= edge < stop]))
        injected = [edge for edge in inject_edges if start <= edge < stop]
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
    out_periods = periods([edge for edge in out_edges if window[0] <= edge <= window[-1]])
    valid = [error for error in errors if not math.isnan(error)]
    mean_error = sum(valid) / len(valid) if valid else math.nan
    locked = (
        all(count == ratio for count in counts)
        and len(valid) == cycles
        and all(abs(error - mean_error) <= hold_ps * 1e-12 for error in valid)
    )
    if not out_periods:
        raise MeasureError("no output periods in the measured window")
    return {
        "locked": 1 if locked else 0,
        "spe_ps": mean_error * 1e12 if valid else math.nan,
        "dj_pp_ps": (max(out_periods) - min(out_periods)) * 1e12,
        "counts": counts,
        "errors_ps": [error * 1e12 for error in errors],
        "injected_high_ps": min(highs) * 1e12 if highs else math.nan,
    }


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

def read_bands(path):
    """Rows of bands.csv as {band: {vctrl: freq_ghz}}; every band needs both window ends."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    bands = {}
    for number, row in enumerate(rows, start=2):
        try:
            band, vctrl, freq = int(row["band"]), float(row["vctrl_v"]), float(row["freq_ghz"])
        except (KeyError, TypeError, ValueError) as error:
            raise MeasureError(f"{path}:{number}: bad row {row}") from error
        if not freq > 0 or math.isinf(freq):
            raise MeasureError(f"{path}:{number}: no frequency for band {band}")
        bands.setdefault(band, {})[vctrl] = freq
    if not bands:
        raise MeasureError(f"{path}: no rows")
    for band, ends in bands.items():
        if len(ends) != 2:
            raise MeasureError(f"{path}: band {band} has {len(ends)} window ends, need 2")
    return bands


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
