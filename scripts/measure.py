#!/usr/bin/env python3
"""Figures of the Ocostack top-level benches, read from the raw file that each deck writes."""
import argparse
import os
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


# RAW FILES

def read_raw(path):
    """Return {name: array} of the last plot in an ngspice raw file, binary or ASCII, real data only."""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    plots = []
    position = 0
    while position < len(data):
        header_end = -1
        for marker in (b"Binary:\n", b"Values:\n"):
            found = data.find(marker, position)
            if found >= 0 and (header_end < 0 or found < header_end):
                header_end, kind = found, marker
        if header_end < 0:
            break
        header = data[position:header_end].decode("latin-1")
        fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.M))
        try:
            count = int(fields["No. Variables"])
            points = int(fields["No. Points"])
        except (KeyError, ValueError):
            raise MeasureError(f"{path}: raw header without variable and point counts")
        if "complex" in fields.get("Flags", ""):
            raise MeasureError(f"{path}: complex data is not supported")
        listing = re.split(r"^Variables:", header, maxsplit=1, flags=re.M)
        if len(listing) != 2:
            raise MeasureError(f"{path}: raw header without a variable list")
        names = []
        for line in listing[1].strip().splitlines()[:count]:
            parts = line.split()
            if len(parts) < 2:
                raise MeasureError(f"{path}: garbled variable line {line!r}")
            names.append(parts[1].lower())
        if len(names) != count:
            raise MeasureError(f"{path}: {len(names)} variables listed, {count} declared")
        body = header_end + len(kind)
        if kind == b"Binary:\n":
            size = count * points * 8
            if body + size > len(data):
                raise MeasureError(f"{path}: binary data cut short")
            values = np.frombuffer(data[body:body + size], dtype="<f8").reshape(points, count)
            position = body + size
        else:
            text = data[body:].decode("latin-1")
            stop = text.find("Title:")
            chunk = text if stop < 0 else text[:stop]
            numbers = []
            for token in chunk.split():
                try:
                    numbers.append(float(token))
                except ValueError:
                    raise MeasureError(f"{path}: garbled value {token!r}")
            if len(numbers) != points * (count + 1):
                raise MeasureError(f"{path}: {len(numbers)} numbers for {points} points of {count} variables")
            values = np.array(numbers).reshape(points, count + 1)[:, 1:]
            position = body + (len(chunk) if stop >= 0 else len(text))
        plots.append(dict(zip(names, values.T.copy())))
        while position < len(data) and data[position:position + 1] in b"\n\r ":
            position += 1
    if not plots:
        raise MeasureError(f"{path}: no plot found")
    return plots[-1]


def vector(raw, name):
    for key in (name.lower(), f"v({name.lower()})"):
        if key in raw:
            return raw[key]
    raise MeasureError(f"vector {name} is not in the raw file")


# WAVEFORM PRIMITIVES

def crossings(time, value, level, direction):
    """Times where value crosses level going up (+1) or down (-1), by linear interpolation."""
    above = value >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def alternating(rises, falls):
    """Merge rising and falling times into one list of (time, +1/-1) that alternates, dropping ringing repeats."""
    events = sorted([(t, 1) for t in rises] + [(t, -1) for t in falls])
    kept = []
    for event in events:
        if not kept or kept[-1][1] != event[1]:
            kept.append(event)
    return kept


def window_mean(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError(f"no samples between {start:.3e} and {stop:.3e} s")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def window_extreme(time, value, start, stop, pick):
    inside = (time >= start) & (time <= stop)
    points = value[inside]
    # the window's end points by interpolation, so a short window still has a value
    ends = np.interp([start, stop], time, value)
    return pick(np.concatenate([points, ends]))


# TRANSIENT FIGURES

def edges(time, vin, vout, vddh, vdd, start, latency=3e-9):
    """Rise, fall, swing, duty error and delay over the measured window from start to the end of the run."""
    stop = time[-1]
    half_in = vdd / 2
    in_events = [e for e in alternating(crossings(time, vin, half_in, 1), crossings(time, vin, half_in, -1))
                 if e[0] >= start]
    in_rises = [t for t, d in in_events if d > 0]
    if len(in_rises) < 2:
        raise MeasureError("fewer than two input rising edges in the measured window")
    period = float(np.mean(np.diff(in_rises)))

    low, mid, high = 0.1 * vddh, 0.5 * vddh, 0.9 * vddh
    out_events = alternating(crossings(time, vout, mid, 1), crossings(time, vout, mid, -1))
    up10, up90 = crossings(time, vout, low, 1), crossings(time, vout, high, 1)
    down90, down10 = crossings(time, vout, high, -1), crossings(time, vout, low, -1)

    rise, fall = [], []
    for when, direction in out_events:
        if when < start:
            continue
        if direction > 0:
            before, after = up10[up10 <= when], up90[up90 >= when]
            if not len(before) or not len(after):
                raise MeasureError(f"rising edge at {when:.4e} s never reaches 10 % and 90 % of VDDH")
            rise.append(after[0] - before[-1])
        else:
            before, after = down90[down90 <= when], down10[down10 >= when]
            if not len(before) or not len(after):
                raise MeasureError(f"falling edge at {when:.4e} s never reaches 90 % and 10 % of VDDH")
            fall.append(after[0] - before[-1])

    # Pair input edges with output edges in order from the first correct edge on, which holds when
    # the delay comes close to a period, where the nearest output edge belongs to the pulse before.
    matches, spare = match_pulses(time, vin, vout, vddh, vdd, latency)
    ready, first = first_correct_edge(matches, spare)
    in_all = alternating(crossings(time, vin, half_in, 1), crossings(time, vin, half_in, -1))
    in_from = [k for k, (t, d) in enumerate(in_all) if d > 0 and t >= matches[first][0]][0]
    out_from = [k for k, (t, d) in enumerate(out_events) if d > 0 and t >= ready][0]
    delays = {1: [], -1: []}
    matched = []
    for (when, direction), (out, sense) in zip(in_all[in_from:], out_events[out_from:]):
        if sense != direction:
            raise MeasureError(f"the output edge at {out:.4e} s does not follow the input edge at {when:.4e} s")
        if when >= start:
            delays[direction].append(out - when)
            matched.append((when, direction, out))
    duty = []
    for (t_r, d_r, o_r), (t_f, d_f, o_f) in zip(matched, matched[1:]):
        if d_r > 0 and d_f < 0:
            duty.append(((o_f - o_r) - (t_f - t_r)) / period * 100)
    delay = float(np.mean(delays[1] + delays[-1])) if delays[1] or delays[-1] else 0.0

    # swing: the last 20 % of each half period, ending one 10-90 % edge time ahead of the next
    # output edge's 50 % crossing, so that neither the edge nor the dead-time assist before it counts
    leaves = {}
    for when, direction, out in matched:
        before = down90[down90 <= out] if direction < 0 else up10[up10 <= out]
        after = down10[down10 >= out] if direction < 0 else up90[up90 >= out]
        leaves[when] = out - (after[0] - before[-1]) if len(before) and len(after) else out
    highs, lows = [], []
    for (t_a, d_a), (t_b, _) in zip(in_events, in_events[1:]):
        end = leaves.get(t_b, t_b + delay)
        if end > stop:
            break
        segment = (end - 0.2 * (t_b - t_a), end)
        if d_a > 0:
            highs.append(window_extreme(time, vout, *segment, np.min))
        else:
            lows.append(window_extreme(time, vout, *segment, np.max))
    if not highs or not lows:
        raise MeasureError("the measured window holds no complete high and low half period")
    swing = (min(highs) - max(lows)) / vddh * 100

    figures = {"swing_pct": swing, "period_ps": period * 1e12}
    if rise:
        figures["rise_ps"] = max(rise) * 1e12
    if fall:
        figures["fall_ps"] = max(fall) * 1e12
    if duty:
        figures["duty_error_pct"] = max(duty, key=abs)
    if delays[1]:
        figures["delay_rise_ps"] = float(np.mean(delays[1])) * 1e12
    if delays[-1]:
        figures["delay_fall_ps"] = float(np.mean(delays[-1])) * 1e12
    if delays[1] and delays[-1]:
        figures["delay_ps"] = delay * 1e12
    return figures


def power(time, supplies, start, stop):
    """Average power each supply delivers, in mW, with the sum. supplies: {name: (volts, amps into +)}."""
    figures = {}
    total = 0.0
    for name, (volts, amps) in supplies.items():
        delivered = window_mean(time, -volts * amps, start, stop) * 1e3
        figures[f"i_{name}_ma"] = window_mean(time, -amps, start, stop) * 1e3
        figures[f"p_{name}_mw"] = delivered
        total += delivered
    figures["power_mw"] = total
    return figures


def pulses(time, value, level, start=None):
    """(rise, fall) pairs of the high pulses of value at level, after start."""
    events = alternating(crossings(time, value, level, 1), crossings(time, value, level, -1))
    found = []
    for (t_a, d_a), (t_b, d_b) in zip(events, events[1:]):
        if d_a > 0 and d_b < 0 and (start is None or t_a >= start):
            found.append((t_a, t_b))
    return found


def match_pulses(time, vin, vout, vddh, vdd, latency, full=True):
    """Each input pulse as (rise, fall, output rise or None), and the output pulses that no input explains.

    An input pulse takes the earliest output pulse not yet taken that rises within latency of it, since at
    short spacing one input's window can reach the next input's output. With full, it counts only if that
    output pulse reaches 90 % of VDDH and then falls below 10 % before the next one. An input pulse that
    ends less than latency before the end of the run is left out, since its output need not be complete.
    """
    every = pulses(time, vin, vdd / 2)
    inputs = [p for p in every if p[1] + latency <= time[-1]]
    late = every[len(inputs)][0] if len(inputs) < len(every) else time[-1]
    outputs = pulses(time, vout, vddh / 2)
    matches = []
    claimed = set()
    for rise, fall in inputs:
        mine = [k for k, (r, f) in enumerate(outputs) if k not in claimed and rise < r <= rise + latency]
        if not mine:
            matches.append((rise, fall, None))
            continue
        k = mine[0]
        claimed.add(k)
        r, f = outputs[k]
        top = window_extreme(time, vout, r, f, np.max)
        following = outputs[k + 1][0] if k + 1 < len(outputs) else time[-1]
        bottom = window_extreme(time, vout, f, following, np.min)
        whole = top >= 0.9 * vddh and bottom <= 0.1 * vddh
        matches.append((rise, fall, r if whole or not full else None))
    spare = [r for k, (r, f) in enumerate(outputs) if k not in claimed and r <= late]
    return matches, spare


def function_errors(time, vin, vout, vddh, vdd, start, latency):
    """Input pulses after start that do not come out as exactly one full-swing output pulse within latency."""
    matches, spare = match_pulses(time, vin, vout, vddh, vdd, latency)
    mine = [m for m in matches if m[0] >= start]
    if not mine:
        raise MeasureError("no input pulse in the measured window")
    errors = sum(1 for _, _, out in mine if out is None)
    errors += sum(1 for r in spare if r >= mine[0][0])
    return {"errors": errors, "pulses": len(mine)}


def first_correct_edge(matches, spare):
    """Output rise of the first input pulse from which every later pulse is reproduced with no stray pulse."""
    if not matches:
        raise MeasureError("no input pulse in the run")
    good = len(matches)
    while good > 0 and matches[good - 1][2] is not None:
        good -= 1
    following = [out for _, _, out in matches[good:]]
    if not following:
        raise MeasureError(f"the last input pulse, at {matches[-1][0]:.4e} s, is not reproduced at the output")
    if spare:
        following = [out for out in following if out > max(spare)]
        if not following:
            raise MeasureError(f"a stray output pulse at {max(spare):.4e} s follows the last reproduced pulse")
    return following[0], len(matches) - len(following)


# SUPPLY LEVELS

def settled_level(time, value, start, stop, name):
    """Mean of a supply over the measured window, which must hold it within 1 %."""
    level = window_mean(time, value, start, stop)
    inside = (time >= start) & (time <= stop)
    if level <= 0 or np.max(np.abs(value[inside] - level)) > 0.01 * level:
        raise MeasureError(f"{name} is not settled between {start:.3e} and {stop:.3e} s")
    return level


def settle_time(time, supplies):
    """When the last supply comes within 1 % of its settled level for good. supplies: [(value, level)]."""
    last = time[0]
    for value, level in supplies:
        away = np.nonzero(np.abs(value - level) > 0.01 * level)[0]
        if len(away):
            last = max(last, time[min(away[-1] + 1, len(time) - 1)])
    return last


# DEVICE STRESS

DEVICE = re.compile(r"^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*sg13g2_hv_[np]mos\S*)", re.I)


def hv_devices(listing):
    """(name, drain, gate, source) of every hv MOS in an expanded ngspice listing."""
    devices = []
    for line in listing.splitlines():
        line = line.strip()
        if re.match(r"^\d+\s*:", line):
            line = line.split(":", 1)[1].strip()
        match = DEVICE.match(line)
        if match:
            name, drain, gate, source = match.group(1, 2, 3, 4)
            devices.append((name.lower(), drain.lower(), gate.lower(), source.lower()))
    return devices


def stress(raw, devices):
    """The largest |Vgs|, |Vds| or |Vgd| of any device over the run, with the device, the pair and the time."""
    if not devices:
        raise MeasureError("the listing names no hv device")
    time = vector(raw, "time")
    worst = (-1.0, "", "", 0.0)
    cache = {}

    def node(name):
        if name in ("0", "gnd"):
            return np.zeros_like(time)
        if name not in cache:
            cache[name] = vector(raw, name)
        return cache[name]

    for name, drain, gate, source in devices:
        d, g, s = node(drain), node(gate), node(source)
        for pair, difference in (("gs", g - s), ("ds", d - s), ("gd", g - d)):
            index = int(np.argmax(np.abs(difference)))
            peak = float(abs(difference[index]))
            if peak > worst[0]:
                worst = (peak, name, pair, float(time[index]))
    return {"peak_v": worst[0], "peak_time_ns": worst[3] * 1e9, "device": worst[1], "pair": worst[2]}


# HOLD FIGURES

def hold(time, vout, vddh_value, windows, gates, iq_windows, iq_amps):
    """Output deviation from its rail, overlap of the stack halves, and the largest idle VDDH current.

    windows: [(kind, start, stop, rail volts)] with kind powerup or hold; gates: {segment: (gn, gp)}.
    """
    figures = {}
    for kind in ("powerup", "hold"):
        mine = [w for w in windows if w[0] == kind]
        if not mine:
            raise MeasureError(f"no {kind} window")
        worst = 0.0
        for _, start, stop, rail in mine:
            away = window_extreme(time, np.abs(vout - rail), start, stop, np.max)
            worst = max(worst, away / vddh_value * 100)
        figures[f"{kind}_dev_pct"] = worst
    if not gates:
        raise MeasureError("no stack gate voltages")
    overlap = 0.0
    for gn, gp in gates.values():
        both = np.minimum(gn, vddh_value - gp)
        for _, start, stop, _ in windows:
            overlap = max(overlap, window_extreme(time, both, start, stop, np.max))
    figures["overlap_v"] = overlap
    if not iq_windows:
        raise MeasureError("no iq window")
    figures["iq_vddh_ua"] = max(-window_mean(time, iq_amps, start, stop) * 1e6 for start, stop in iq_windows)
    return figures


def read_windows(path):
    windows = []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}")
    for line in lines:
        parts = line.split()
        if not parts:
            continue
        if len(parts) != 4 or parts[0] not in ("powerup", "hold", "iq"):
            raise MeasureError(f"garbled window line {line.strip()!r}")
        try:
            windows.append((parts[0], float(parts[1]), float(parts[2]), float(parts[3])))
        except ValueError:
            raise MeasureError(f"garbled window line {line.strip()!r}")
    return windows


def read_listing(path):
    try:
        return open(path).read()
    except OSError as error:
        raise MeasureError(f"cannot read the listing {path}: {error}")


# COMMAND LINE

def emit(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            print(f"{name}: {value}")
        else:
            print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("kind", choices=["tran", "func", "stress", "hold"])
    parser.add_argument("--raw", default="tran.raw")
    parser.add_argument("--listing", default="listing.txt")
    parser.add_argument("--settle", type=float, default=4e-9, help="seconds before the measured window")
    parser.add_argument("--latency", type=float, default=3e-9, help="longest input-to-output delay")
    parser.add_argument("--windows", default="windows.txt", help="hold windows, one 'kind start stop rail' a line")
    parser.add_argument("--held", action="store_true", help="stress: the input is held, so no pulse is looked for")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = lambda name: name if os.path.isabs(name) else os.path.join(folder, name)
    try:
        raw = read_raw(path(args.raw))
        time = vector(raw, "time")
        vout = vector(raw, "load")
        if args.kind == "hold":
            windows = read_windows(args.windows)
            if not windows:
                raise MeasureError(f"no windows in {args.windows}")
            vddh = settled_level(time, vector(raw, "vddh"), min(w[1] for w in windows), time[-1], "VDDH")
            rails = [(kind, start, stop, rail * vddh) for kind, start, stop, rail in windows if kind != "iq"]
            iq = [(start, stop) for kind, start, stop, _ in windows if kind == "iq"]
            gates = {k: (vector(raw, f"xdut.gn{k}"), vector(raw, f"xdut.gp{k}")) for k in range(8)}
            emit(hold(time, vout, vddh, rails, gates, iq, vector(raw, "i(vvddh)")))
            return 0

        if args.kind == "stress" and args.held:
            emit(stress(raw, hv_devices(read_listing(path(args.listing)))))
            return 0

        # Levels come from the supplies over the measured window, after their ramp.
        start, stop = args.settle, time[-1]
        vddh = settled_level(time, vector(raw, "vddh"), start, stop, "VDDH")
        vdd = settled_level(time, vector(raw, "vdd"), start, stop, "VDD")
        vin = vector(raw, "in")
        if args.kind == "stress":
            # A stress stimulus holds pulses too short for a full swing, so it is enough that the
            # output followed the first one across VDDH/2: the driver had started by then.
            matches, _ = match_pulses(time, vin, vout, vddh, vdd, args.latency, full=False)
            if not matches or matches[0][2] is None:
                raise MeasureError("the first input pulse is not reproduced at the output, "
                                   "so the driver had not started when the stimulus began")
            emit(stress(raw, hv_devices(read_listing(path(args.listing)))))
            return 0
        matches, spare = match_pulses(time, vin, vout, vddh, vdd, args.latency)
        ready, missed = first_correct_edge(matches, spare)

        # The driver must have started before the measured window.
        settled = settle_time(time, [(vector(raw, "vddh"), vddh), (vector(raw, "vdd"), vdd)])
        if ready > start:
            raise MeasureError(f"the first correct output edge comes at {ready:.4e} s, "
                               f"after the measured window starts at {start:.4e} s")
        figures = {"startup_ns": (ready - settled) * 1e9}
        if args.kind == "func":
            figures.update(function_errors(time, vin, vout, vddh, vdd, start, args.latency))
            emit(figures)
            return 0
        figures.update(edges(time, vin, vout, vddh, vdd, start, args.latency))
        supplies = {"vdd": (vector(raw, "vdd"), vector(raw, "i(vvdd)")),
                    "vmid": (vector(raw, "vmid_src"), vector(raw, "i(vvmid)")),
                    "vddh": (vector(raw, "vddh"), vector(raw, "i(vvddh)"))}
        periods = int((stop - start) / (figures["period_ps"] * 1e-12) + 1e-3)
        if periods < 1:
            raise MeasureError("the measured window is shorter than one period")
        figures.update(power(time, supplies, start, start + periods * figures["period_ps"] * 1e-12))
        emit(figures)
        return 0
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
