"""The whole transistor deck started in lock: the ring placed under the reference with no capture."""

import math
import os

from foydl import fit, measure
from foydl import transistor_loop as tl
from foydl.transistor_loop import BenchError, EDGE, KICK_LENGTH, RATIO, REF_FIRST, REF_PERIOD, RING_PERIOD

# The ring runs free at the held preset code while its period is read, as in
# the captured run. The bench then holds vctrl at the lock value through a
# 100 ohm source of its own, because the pump's dump buffer couples its own
# settling into a floating vctrl (14 mV over 16 ns at tt with the pump off).
HOLD_OHMS = 100.0
HOLD_AFTER = 0.05e-9
RELEASE_AFTER = 0.1e-9
# The second thermal kick comes after vctrl has moved to the lock value. The
# reference is delayed late in a low phase that ends at least 7.8 ns after the
# hold, so that the ring's period is read over a whole reference cycle after it
# has followed the hold (about 2.3 ns at tt and slow).
THERMAL2_FROM = 0.9e-9
THERMAL2_TO = 2.9e-9
DECIDE_AFTER = 7.8e-9
STRETCH_BEFORE = 0.2e-9
DECIDE_BEFORE = 0.05e-9
# The first injected edge comes two reference cycles after the stretched low
# phase, inj_en rises 2.2 ns before it and pump_en 2 ns after it.
CYCLES_BEFORE_INJECTION = 2
INJECT_BEFORE = 2.2e-9
PUMP_AFTER = 2.0e-9
# The ring's period before injection is read over one reference cycle, because
# the reference's edges modulate it by a few tenths of a ps inside each cycle.
PERIOD_EDGES = RATIO
PERIOD_END = 0.35e-9
FINE_AT = 0.6e-9
# the ring's own edge may sit this far from the reference at the first injection
OWN_SPAN = 150e-12
START = ("a_period", "a_vctrl", "a_lock", "a_fitted", "match_lock", "dump_lock", "w_master", "w_hold", "w_open",
         "w_edge", "w_period", "w_ref", "early_mv", "shift", "d_ref", "delay_ns", "f_period", "hold_na", "aim_ps",
         "fine_mv", "placed_ps", "slope_ps_mv")


def stretch_moment(earliest):
    """(moment the stretch starts, start of the unstretched rising edge that it delays): STRETCH_BEFORE before
    the first rising reference edge at or after earliest, inside the low phase before it."""
    rise = REF_FIRST + math.ceil((earliest - REF_FIRST) / REF_PERIOD) * REF_PERIOD
    return rise - STRETCH_BEFORE, rise


def reference_source(stretch_at, step_after=None, step=0.0):
    """B-source of the 200 MHz reference, one low phase stretched by v(delay) ns from stretch_at.

    The wave before stretch_at is the plain reference. After it the source stays
    low for v(delay) ns and then runs the same wave that much later, so only the
    low phase that holds stretch_at grows. From step_after on (in the unshifted
    wave's time, inside a low phase) every edge comes step later as well.
    """
    shifted = "time - v(delay) * 1e-9"
    stepped = f"({shifted} > {step_after:.10g} ? {step:.6g} : 0)" if step_after is not None else "0"
    return "\n".join([
        f".func ref_ramp(x) {{min(1, max(0, x / {EDGE:.6g}))}}",
        f".func ref_phase(t) {{t - {REF_FIRST:.6g} - {REF_PERIOD:.6g} * floor((t - {REF_FIRST:.6g}) / {REF_PERIOD:.6g})}}",
        f".func ref_wave(t) {{vdd * (ref_ramp(ref_phase(t)) - ref_ramp(ref_phase(t) - {REF_PERIOD / 2:.6g}))}}",
        f"Bref ref_src 0 v = time < {stretch_at:.10g} ? ref_wave(time) : "
        f"(time < {stretch_at:.10g} + v(delay) * 1e-9 ? 0 : ref_wave({shifted} - {stepped}))",
    ])


def control_source(name, node, at):
    """B-source of a control that rises at at plus v(delay) ns with a 100 ps edge."""
    return f"B{name} {node} 0 v = vdd * min(1, max(0, (time - {at:.10g} - v(delay) * 1e-9) / {EDGE:.6g}))"


def start_sources(hold_from, release_at):
    """The delay and hold sources: vctrl held from hold_from until release_at plus v(delay) ns."""
    gate = (f"min(1, max(0, (time - {hold_from:.10g}) / {EDGE:.6g})) * "
            f"(1 - min(1, max(0, (time - {release_at:.10g} - v(delay) * 1e-9) / {EDGE:.6g})))")
    return "\n".join([
        "Vdelay delay 0 dc 0",
        "Vhold hold 0 dc 0",
        f"Bhold 0 xdut.vctrl i = {gate} * (v(hold) - v(xdut.vctrl)) / {HOLD_OHMS:g}",
    ])


def timing(times):
    """The start's fixed moments for a delay of 0 to one reference cycle, from the hold's start.

    Returns the moments (source times with no delay) of the decision, the
    stretch, the first injected edge, inj_en and pump_en.
    """
    stretch_at, after = stretch_moment(times["hold"] + DECIDE_AFTER)
    first = after + CYCLES_BEFORE_INJECTION * REF_PERIOD
    return {"decide": stretch_at - DECIDE_BEFORE, "stretch": stretch_at, "first": first,
            "inject": first - INJECT_BEFORE, "pump": first + PUMP_AFTER}


def window_lines(decide):
    """nutmeg lines that find the ring edge that the select flop would open its window on, last before decide.

    The master takes tc while tapb is high and holds it from tapb's fall, and the
    window opens on the next rising tapb. Its ring edge is the next rising fb.
    """
    return [
        "let mqd = v(xdut.xsel.mq_p) - v(xdut.xsel.mq_n)",
        "let tapd = v(xdut.tapb_p) - v(xdut.tapb_n)",
        "let fbd = v(xdut.fb_p) - v(xdut.fb_n)",
        "let refd = v(xdut.ref_p) - v(xdut.ref_n)",
        f"meas tran w_master when mqd=0 rise=last from={decide - REF_PERIOD - 0.9e-9:.6g} to={decide - 0.9e-9:.6g}",
        "meas tran w_hold when tapd=0 fall=1 td=$&w_master",
        "meas tran w_open when tapd=0 rise=1 td=$&w_hold",
        "meas tran w_edge when fbd=0 rise=1 td=$&w_open",
    ]


def placement_lines(decide, source_edge, first, target, lag, slope, aim):
    """nutmeg lines, run at decide, that correct vctrl once more and set v(delay) so that the first injected
    reference edge lands on the ring's own edge plus aim.

    The ring's period is read over the 16 periods that end at decide, so the
    reference's modulation of it cancels, and the window edge is carried to the
    last of them by whole periods. The hold then moves by the period's error over
    the slope, and the ring follows with the fitted lag, which delays its later
    edges by the period's error times the time at the old period over the
    period. d_ref is the reference path's delay from its source edge at
    source_edge to the multiplexer.
    """
    return [
        f"let p_from = {decide - 0.05e-9 - (RATIO + 1) * target:.10g}",
        "meas tran p_first when fbd=0 rise=1 td=$&p_from",
        f"meas tran p_last when fbd=0 rise={RATIO + 1} td=$&p_from",
        f"let w_period = (p_last - p_first) / {RATIO}",
        "let w_ref = p_last - floor((p_last - w_edge) / w_period + 0.5) * w_period",
        f"let slope = {slope:.9g} * a_period / a_fitted",
        "let slope_ps_mv = slope * 1e9",
        f"let early = ({target:.9g} - w_period) / slope",
        "let early_mv = early * 1e3",
        "let held_early = a_lock + early",
        "alter vhold dc = $&held_early",
        f"let shift = (w_period - {target:.9g}) / {target:.9g} * ({decide:.10g} - w_ref + {lag:.6g})",
        f"meas tran ref_mux when refd=0 rise=1 td={source_edge:.6g}",
        f"let d_ref = ref_mux - {source_edge:.10g}",
        f"let cycles = ceil(({first:.10g} + d_ref + {aim:.6g} - w_ref - shift) / ({RATIO} * {target:.9g}))",
        f"let placed = w_ref + shift + cycles * {RATIO} * {target:.9g} - {aim:.6g} - d_ref",
        f"let delay_ns = (placed - {first:.10g}) * 1e9",
        "alter vdelay dc = $&delay_ns",
    ]


def fine_lines(first, target, aim):
    """nutmeg lines, run just after the first injected edge, that read the ring's period before it and correct vctrl.

    The hold's mean current over the period read is printed. It is the dump
    buffer's settling with the pump off, of the other sign than the current
    between events in lock at tt, so the aim leaves it out.
    """
    start = "$&period_from"
    return [
        "let fbd = v(xdut.fb_p) - v(xdut.fb_n)",
        "let refd = v(xdut.ref_p) - v(xdut.ref_n)",
        f"let first_at = {first:.10g} + delay_ns * 1e-9",
        f"let period_from = first_at - {PERIOD_END + PERIOD_EDGES * RING_PERIOD + 0.5 * RING_PERIOD:.6g}",
        f"meas tran f_first when fbd=0 rise=1 td={start}",
        f"meas tran f_last when fbd=0 rise={PERIOD_EDGES + 1} td={start}",
        f"let f_period = (f_last - f_first) / {PERIOD_EDGES}",
        f"let hold_current = (v(hold) - v(xdut.vctrl)) / {HOLD_OHMS:g}",
        "meas tran hold_mean avg hold_current from=$&f_first to=$&f_last",
        "let hold_na = hold_mean * 1e9",
        f"let aim_ps = {aim * 1e12:.6g}",
        f"let fine = ({target:.9g} - f_period) / slope",
        "let fine_mv = fine * 1e3",
        "let held = held_early + fine",
        "alter vhold dc = $&held",
        "meas tran own_ref when refd=0 rise=1 td=$&first_at",
        f"let own_from = own_ref - {OWN_SPAN:.6g}",
        "meas tran own_fb when fbd=0 rise=1 td=$&own_from",
        f"let placed_ps = (own_fb - own_ref) * 1e12 - aim_ps",
    ]


def pause_at(moment):
    return ["delete all", f"stop when time > {tl.moment_text(moment)}", "resume"]


def locked_tran(stop, ring, target, params, times, slow, thermal, aim, slope):
    """The transient of the run started in lock; times holds the fixed moments, aim the aimed own error."""
    start = timing(times)
    held = {name: tl.interpolate(points, times["held"]) for name, points in slow.items()}
    sizes, networks = thermal
    read = times["hold"] - 0.04e-9
    lines = [f"stop when time > {times['charge']:.6g}",
             f"tran {tl.TIME_STEP:.6g} {stop:.6g} 0 {tl.TIME_STEP:.6g} uic"]
    lines += tl.charge_lines(times["charge"], held)
    lines += pause_at(times["charge"] + KICK_LENGTH)
    lines += [f"alter ikick_{name} dc = 0" for name in slow]
    lines += pause_at(times["thermal_to"])
    lines += tl.thermal_kick_lines(sizes, networks, times["thermal_from"], times["thermal_to"], tl.THERMAL_KICK)
    lines += pause_at(times["thermal_to"] + tl.THERMAL_KICK)
    lines += [f"alter ith{index} dc = 0" for index in range(len(sizes))]

    # the free-running period and the lock vctrl, which the hold then keeps
    lines += pause_at(read)
    lines += tl.thermal_drift_lines(sizes, times["a_start"], times["a_end"])
    lines += tl.segment_lines("a", times["a_start"]) + tl.steer_lock_lines("a", ring, target)
    for name, points in slow.items():
        lines += tl.piecewise(f"{name}_lock", "a_lock", points)
    lines += ["alter vhold dc = $&a_lock"]
    lines += tl.charge_lines(read, {name: f"{name}_lock" for name in slow})
    lines += pause_at(read + KICK_LENGTH)
    lines += [f"alter ikick_{name} dc = 0" for name in slow]

    # the second thermal kick, at the power of the lock vctrl
    kick_from, kick_to = times["hold"] + THERMAL2_FROM, times["hold"] + THERMAL2_TO
    lines += pause_at(kick_to)
    lines += tl.thermal_kick_lines(sizes, networks, kick_from, kick_to, tl.THERMAL_KICK, tag="thermal_deficit_2")
    lines += pause_at(kick_to + tl.THERMAL_KICK)
    lines += [f"alter ith{index} dc = 0" for index in range(len(sizes))]

    # the ring's window and the reference's one delay
    lines += pause_at(start["decide"])
    lines += window_lines(start["decide"])
    lines += placement_lines(start["decide"], times["source_edge"], start["first"], target, params["lag_s"], slope, aim)

    # the fine correction of vctrl before the pump starts
    lines += ["let fine_moment = " + f"{start['first'] + FINE_AT:.10g} + delay_ns * 1e-9"]
    lines += pause_at("$&fine_moment")
    lines += fine_lines(start["first"], target, aim)
    lines += [f"let end_at = {times['end']:.10g} + delay_ns * 1e-9"]
    lines += pause_at("$&end_at")
    lines += [f"echo \"start {name} $&{name}\"" for name in START]
    lines += ["let drift_from = " + f"{times['drift_from']:.10g} + delay_ns * 1e-9",
              "let drift_to = " + f"{times['drift_to']:.10g} + delay_ns * 1e-9"]
    lines += tl.thermal_drift_lines(sizes, "$&drift_from", "$&drift_to", tag="thermal_drift_measured")
    return "\n".join(lines)


def check_delay(found, first, target, aim):
    """The run's reference delay against ours from the values it printed; a difference is a bench error."""
    reach = first + found["d_ref"] + aim - found["w_ref"] - found["shift"]
    placed = found["w_ref"] + found["shift"] + math.ceil(reach / (RATIO * target)) * RATIO * target - aim - found["d_ref"]
    ours = (placed - first) * 1e9
    if not 0 <= ours < RATIO * target * 1e9 or abs(ours - found["delay_ns"]) > 1e-3:
        raise BenchError(f"the run delayed the reference by {found['delay_ns']:.4f} ns, the bench by {ours:.4f} ns")


# The run

CAPTURED_EXTRA = tl.CAPTURED_EXTRA + ["v(xdut.up)", "v(xdut.dn)", "v(xdut.xsel.mq_p)", "v(xdut.xsel.mq_n)",
                                      "v(xdut.tapb_p)", "v(xdut.tapb_n)", "v(hold)", "v(xdut.xcp.dump)"]


# The aimed balance comes from a pump deck run at the run's codes and the
# model's lock vctrl, with four events at +4 ps and then four at -4 ps. After an
# event the dump buffer recovers over several ns and pulls vctrl with it, so an
# event's charge depends on the error of the one before. The last two events of
# each block carry the charge that a steady error leaves, with what flows into
# vctrl between events.
AIM_ERROR = 4e-12
AIM_SEQUENCE = (AIM_ERROR,) * 4 + (-AIM_ERROR,) * 4
AIM_READ = (2, 3, 6, 7)


def steady_balance(time, columns, sequence, reads, vset, cap):
    """Balance (the error of zero charge), current and charges of the events reads of a pump run of sequence."""
    found = fit.events(None, sequence)
    errors, charges = [], []
    for index in reads:
        moment, error = found[index]
        reference = fit.pair_edge(time, columns["ref_cml"], moment, "reference")
        ring = fit.pair_edge(time, columns["fb_cml"], moment + error, "ring")
        errors.append(ring - reference)
        charges.append(fit.event_charge(time, columns["v(vctrl)"], moment, vset, cap))
    current, zero = fit.line_fit(errors, charges)
    return {"balance": -zero / current, "current": current, "errors": errors, "charges": charges}


def aimed_balance(setup, codes, vctrl, cap):
    """The own error at which the pump deck balances at the run's codes and vctrl, for a steady error."""
    key = (codes["icp"], codes["trim"], round(vctrl, 4))
    header, netlist, vdd, vdd33 = fit.environment(setup.corner)
    for method, reference_on, reltol in fit.PUMP_SETUPS:
        name = f"aim_pump_{fit.run_name(*key)}_{method}{'_ref_on' if reference_on else ''}"
        deck = fit.pump_deck(header, netlist, vdd, vdd33, method, reference_on, (key,), reltol, AIM_SEQUENCE)
        fit.simulate(setup.folder, name, deck, tolerate=True)
        try:
            time, columns = measure.read_wrdata(os.path.join(setup.folder, f"pump_{fit.run_name(*key)}.txt"),
                                                list(fit.PUMP_COLUMNS))
        except measure.MeasureError:
            continue
        if time[-1] < fit.pump_stop(key, AIM_SEQUENCE) * (1 - 1e-6):
            continue
        found = steady_balance(time, columns, AIM_SEQUENCE, AIM_READ, key[2], cap)
        found["vctrl"] = sum(fit.sample(time, columns["v(vctrl)"], moment) for moment, _ in
                             fit.events(key, AIM_SEQUENCE)) / len(AIM_SEQUENCE)
        return found
    raise BenchError(f"the pump deck at {key} stopped early in every set-up")


def started_run(setup, codes, params, lock, aim, hbts, gates, after, measured, step_after=None, step=0.0,
                name="cycles"):
    """One run of the whole deck started in lock, with after reference cycles from the first injected edge.

    measured is (first, last) of the measured cycles' reference edges, counted
    from the first injected one, over which each thermal node's drift is printed.
    """
    target = tl.target_period(params, {"error": aim})
    code = tl.preset_code(params, lock["vctrl"])
    times = {"charge": tl.CHARGE_AT, "thermal_from": tl.THERMAL_FROM, "thermal_to": tl.THERMAL_TO,
             "a_start": tl.SEGMENT_START, "a_end": tl.SEGMENT_START + tl.SEGMENT}
    times["hold"] = times["a_end"] + HOLD_AFTER
    start = timing(times)
    times["source_edge"] = start["stretch"] + STRETCH_BEFORE - REF_PERIOD
    first = start["first"]
    times["end"] = first + after * REF_PERIOD + tl.RUN_TAIL
    stop = times["end"] + REF_PERIOD
    times["held"] = params["preset_lo_v"] + code / 63 * (params["preset_hi_v"] - params["preset_lo_v"])
    times["drift_from"], times["drift_to"] = (first + edge * REF_PERIOD for edge in measured)
    slow = tl.slow_node_table(setup, codes)
    sizes = tl.thermal_sizes(setup.cells)
    networks = tl.thermal_networks(setup, sizes)
    slope = (tl.model_period(params["ring"], codes["band"], lock["vctrl"] + 5e-3)
             - tl.model_period(params["ring"], codes["band"], lock["vctrl"] - 5e-3)) / 10e-3

    fields = tl.base_fields(setup, dict(codes, preset=code), times["held"], stop, f"{name}.txt", tl.CAPTURED,
                            CAPTURED_EXTRA)
    step_moment = None if step_after is None else first + step_after * REF_PERIOD - 1e-9
    release = times["a_end"] + RELEASE_AFTER
    fields.update({
        "REFERENCE": reference_source(start["stretch"], step_moment, step),
        "PRESET_PWL": tl.levels(1, [(release, 0)]),
        "LOAD_PWL": tl.levels(1, [(tl.COUNTER_FROM, 0)]),
        "CAPTURE_PWL": "dc 0",
        "INJECT": control_source("inj", "inj_src", start["inject"]),
        "PUMP": control_source("pmp", "pmp_src", start["pump"]),
        "START_SOURCES": start_sources(times["hold"], start["pump"]),
        "TRAN": locked_tran(stop, params["ring"][codes["band"]], target, params, times, slow, (sizes, networks),
                            aim, slope),
        "RATINGS": tl.rating_lines(hbts, gates),
        "THERMAL": tl.thermal_sources(sizes),
    })
    fields["SAVES"] += " " + tl.rating_saves(hbts, gates) + " " + tl.thermal_saves(sizes)
    log = tl.simulate(setup.folder, name, tl.deck(fields))
    found = tl.read_echoes(log, "start", START, "the run started in lock")
    tl.check_steer(found, params, codes["band"], target)
    check_delay(found, start["first"], target, aim)

    time, table = tl.read(setup.folder, f"{name}.txt", tl.CAPTURED, CAPTURED_EXTRA)
    first_source = first + found["delay_ns"] * 1e-9
    end = times["end"] + found["delay_ns"] * 1e-9
    if time[-1] < end - 1e-12:
        raise BenchError(f"{name}: the table ends at {time[-1] * 1e9:.3f} ns, before {end * 1e9:.3f} ns")
    ref = tl.rising(time, table, "ref", first_source - 0.2e-9)
    if len(ref) < after + 1:
        raise BenchError(f"{name}: {len(ref)} reference edges from the first injection, {after + 1} wanted")
    free = [edge for edge in tl.rising(time, table, "fb") if times["a_start"] <= edge <= times["a_end"]]
    return {"time": time, "table": table, "ref": ref, "start": found, "code": code, "target": target,
            "first_source": first_source, "inject_on": start["inject"] + found["delay_ns"] * 1e-9,
            "pump_on": start["pump"] + found["delay_ns"] * 1e-9, "free_periods": measure.periods(free),
            "ratings": tl.read_ratings(log, hbts, gates), "networks": networks,
            "thermal_deficit": tl.read_thermal(log, "thermal_deficit", sizes),
            "thermal_deficit_2": tl.read_thermal(log, "thermal_deficit_2", sizes),
            "thermal_drift": tl.read_thermal(log, "thermal_drift", sizes),
            "thermal_drift_measured": tl.read_thermal(log, "thermal_drift_measured", sizes)}


def first_injection(time, table, inject_on, pump_on, second, vdd):
    """What makes the first injection a normal one: every select pulse from inj_en to the second reference edge
    (its start and width), and the largest of up and dn from pump_en to just before the second edge."""
    sel = tl.differential(table, "sel")
    rises = [edge for edge in measure.crossings(time, sel, 0.0) if inject_on <= edge <= second + 0.2e-9]
    falls = measure.crossings(time, sel, 0.0, rising=False)
    pulses = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            raise BenchError(f"the select pulse from {rise * 1e9:.3f} ns never ends")
        pulses.append((rise, fall - rise))
    held = [max(up, dn) for moment, up, dn in zip(time, table["v(xdut.up)"], table["v(xdut.dn)"])
            if pump_on <= moment <= second - 0.1e-9]
    if not held:
        raise BenchError("no time point between pump_en and the first detector event")
    return {"pulses": pulses, "held_v": max(held), "clear": max(held) < vdd / 2}


def start_lines(run, params, band):
    """Figures and notes of the free-running point and the start of a run started in lock."""
    start = run["start"]
    free = run["free_periods"]
    half = len(free) // 2
    drift = (sum(free[half:]) / (len(free) - half) - sum(free[:half]) / half) * 1e12 if half else float("nan")
    first = run["first"]
    normal = int(first["clear"] and len(first["pulses"]) == 2 and run["skipped_v"] < params.get("vdd", 1.2) / 2
                 and min(width for _, width in first["pulses"]) > RING_PERIOD / 4)
    shown = [("vctrl_lock_v", f"{start['a_lock']:.5f}"),
             ("deck_over_fit", f"{start['a_period'] / tl.model_period(params['ring'], band, start['a_vctrl']):.5f}"),
             ("reference_delay_ns", f"{start['delay_ns']:.4f}"),
             ("first_own_error_ps", f"{run['first_own'] * 1e12:.3f}"),
             ("placement_error_ps", f"{start['placed_ps']:.3f}"),
             ("early_charge_mv", f"{start['early_mv']:.3f}"),
             ("fine_charge_mv", f"{start['fine_mv']:.3f}"),
             ("first_injection_normal", normal)]
    notes = [("preset_code_held", run["code"]),
             ("ring_period_ps", f"{start['a_period'] * 1e12:.3f} at {start['a_vctrl']:.5f} V, "
                                f"{start['f_period'] * 1e12:.3f} before the first injection against "
                                f"{run['target'] * 1e12:.3f} aimed"),
             ("free_period_drift_ps", f"{drift:.3f} from the first half of the segment to the second"),
             ("window_edge_ns", f"{start['w_edge'] * 1e9:.4f}, master {start['w_master'] * 1e9:.4f}, "
                                f"held {start['w_hold'] * 1e9:.4f}, open {start['w_open'] * 1e9:.4f}"),
             ("reference_path_ps", f"{start['d_ref'] * 1e12:.2f} from the source's edge to the multiplexer"),
             ("decision_period_ps", f"{start['w_period'] * 1e12:.3f} over the reference cycle before the delay, "
                                    f"window edge carried to {start['w_ref'] * 1e9:.4f} ns, lag shift "
                                    f"{start['shift'] * 1e12:.3f} ps"),
             ("hold_current_na", f"{start['hold_na']:.1f} into vctrl from the bench's hold before the first "
                                 "injection, pump off"),
             ("slope_ps_per_mv", f"{start['slope_ps_mv']:.5f}"),
             ("first_select_pulses", ", ".join(f"{moment * 1e9:.3f} ns for {width * 1e12:.1f} ps"
                                               for moment, width in first["pulses"])),
             ("up_dn_before_first_event_v", f"{first['held_v']:.3f}"),
             ("thermal_networks", ", ".join(f"Nx {size} {rth / 1e3:.2f} K/mW {tau * 1e9:.2f} ns"
                                            for size, (rth, tau) in sorted(run["networks"].items()))),
             ("thermal_kick_k", "{:.3f} at {}, the largest".format(*run["thermal_deficit"])),
             ("thermal_kick_2_k", "{:.3f} at {}, the largest, after the hold".format(*run["thermal_deficit_2"])),
             ("thermal_drift_k", "{:.4f} at {} over the segment, the largest".format(*run["thermal_drift"])),
             ("thermal_drift_measured_k", "{:.4f} at {} over the measured cycles, the largest".format(
                 *run["thermal_drift_measured"]))]
    return shown, notes
