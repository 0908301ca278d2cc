#!/usr/bin/env python3
"""Stress peak and load edges of a stress run, split into the fast and the economy part."""
import argparse
import sys

import numpy as np

sys.path.insert(0, "scripts")
from measure import crossings, hv_devices, read_listing, read_raw, vector  # noqa: E402


def peak(raw, devices, time, start, stop):
    inside = (time >= start) & (time < stop)
    worst = (-1.0, "", "", 0.0)
    for name, drain, gate, source in devices:
        level = {n: (np.zeros_like(time) if n in ("0", "gnd") else vector(raw, n)) for n in (drain, gate, source)}
        d, g, s = level[drain], level[gate], level[source]
        for pair, difference in (("gs", g - s), ("ds", d - s), ("gd", g - d)):
            values = np.abs(difference[inside])
            index = int(np.argmax(values))
            if values[index] > worst[0]:
                worst = (float(values[index]), name, pair, float(time[inside][index]))
    return worst


def load_edges(time, vout, vddh, start, stop):
    """10-90 % times of every load edge that completes inside the window; incomplete ones are counted."""
    up10, up90 = crossings(time, vout, 0.1 * vddh, 1), crossings(time, vout, 0.9 * vddh, 1)
    down90, down10 = crossings(time, vout, 0.9 * vddh, -1), crossings(time, vout, 0.1 * vddh, -1)
    rise = [(b - a, a) for a in up10 if start <= a < stop for b in up90[up90 > a][:1]
            if not np.any((down10 > a) & (down10 < b))]
    fall = [(b - a, a) for a in down90 if start <= a < stop for b in down10[down10 > a][:1]
            if not np.any((up90 > a) & (up90 < b))]
    return rise, fall


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder holding tran.raw and listing.txt")
    parser.add_argument("--first", type=float, default=21e-9, help="first input pulse")
    parser.add_argument("--switch", type=float, default=33.6e-9, help="range drops")
    args = parser.parse_args()
    raw = read_raw(f"{args.run}/tran.raw")
    time = raw["time"]
    devices = hv_devices(read_listing(f"{args.run}/listing.txt"))
    vddh = float(np.mean(vector(raw, "vddh")[time > args.first]))
    for label, start, stop in (("fast", args.first, args.switch), ("economy", args.switch, time[-1] + 1)):
        value, name, pair, when = peak(raw, devices, time, start, stop)
        print(f"{label}_peak_v = {value:.4g}  ({name} {pair} at {when * 1e9:.3f} ns)")
        rise, fall = load_edges(time, vector(raw, "load"), vddh, start, stop)
        for kind, found in (("rise", rise), ("fall", fall)):
            text = " ".join(f"{t * 1e12:.0f}@{a * 1e9:.2f}" for t, a in found)
            worst = max(t for t, _ in found) * 1e12 if found else float("nan")
            print(f"{label}_{kind}_ps = {worst:.0f}  [{text}]")


if __name__ == "__main__":
    main()
