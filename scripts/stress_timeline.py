#!/usr/bin/env python3
"""Time line of the stack nodes of segments 0 and 2 around a stress peak of a stress run."""
import argparse
import sys

import numpy as np

sys.path.insert(0, "scripts")
from measure import read_raw, vector  # noqa: E402

NODES = [("gn0", "xdut.gn0"), ("gp0", "xdut.gp0"), ("x0", "xdut.xstack.xseg0_x"), ("y0", "xdut.xstack.xseg0_y"),
         ("gn2", "xdut.gn2"), ("gp2", "xdut.gp2"), ("x2", "xdut.xstack.xseg2_x"), ("y2", "xdut.xstack.xseg2_y"),
         ("drains", "xdut.xstack.drains"), ("cx", "xdut.cx"), ("cy", "xdut.cy"), ("load", "load"),
         ("vbp", "xdut.vbp"), ("ens", "xdut.ens")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run")
    parser.add_argument("--start", type=float, default=33.6e-9)
    parser.add_argument("--around", type=float, help="centre of the table; default the economy peak of mp2 in segment 0")
    parser.add_argument("--step", type=float, default=25e-12)
    parser.add_argument("--before", type=float, default=0.4e-9)
    parser.add_argument("--after", type=float, default=0.5e-9)
    args = parser.parse_args()
    raw = read_raw(f"{args.run}/tran.raw")
    time = raw["time"]
    level = {label: vector(raw, node) for label, node in NODES if node.lower() in raw or f"v({node.lower()})" in raw}
    stress = np.abs(level["y0"] - level["drains"])
    inside = time >= args.start
    index = int(np.argmax(np.where(inside, stress, 0)))
    print(f"mp2 seg0 |Vds| peak after {args.start * 1e9:.1f} ns: {stress[index]:.3f} V at {time[index] * 1e9:.3f} ns")
    stress2 = np.abs(level["y2"] - level["drains"])
    index2 = int(np.argmax(np.where(inside, stress2, 0)))
    print(f"mp2 seg2 |Vds| peak after {args.start * 1e9:.1f} ns: {stress2[index2]:.3f} V at {time[index2] * 1e9:.3f} ns")
    centre = args.around if args.around else time[index]
    labels = list(level)
    print("t_ns    " + " ".join(f"{label:>6}" for label in labels) + "  mp2_0")
    for when in np.arange(centre - args.before, centre + args.after, args.step):
        values = [np.interp(when, time, level[label]) for label in labels]
        print(f"{when * 1e9:7.3f} " + " ".join(f"{v:6.2f}" for v in values)
              + f" {np.interp(when, time, stress):6.2f}")


if __name__ == "__main__":
    main()
