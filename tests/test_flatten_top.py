import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import flatten_top  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read(name):
    return open(os.path.join(CASES, name)).read()


def test_slices_open_with_their_numbers():
    lines = flatten_top.flatten(read("flatten_top.sp"), read("flatten_slice.sp"), top="top", part="part")
    assert lines == [
        "xbuf in a vdd 0 buffer",
        "xinv0 a en0 q0 vdd 0 inverter w=2u",
        "xwq0 q0 0 cparasitic c=1f",
        "xdrv0 q0 g0 vdd 0 driver",
        "xinv1 a vdd q1 vdd 0 inverter w=2u",
        "xwq1 q1 0 cparasitic c=1f",
        "xdrv1 q1 g1 vdd 0 driver",
        "xcap g0 0 cparasitic c=5f",
    ]


def test_the_product_netlist_opens_into_every_block():
    root = os.path.join(os.path.dirname(__file__), "..")
    top = open(os.path.join(root, "cells", "ocostack.sp")).read()
    part = open(os.path.join(root, "cells", "slice.sp")).read()
    names = [line.split()[0] for line in flatten_top.flatten(top, part)]
    for k in range(8):
        assert {f"xshift{k}", f"xlow{k}", f"xhigh{k}"} <= set(names)
    assert not any(name.startswith("xs") and name[2:].isdigit() for name in names)


def test_a_slice_with_the_wrong_node_count_fails():
    top = read("flatten_top.sp").replace("xs0 a en0 g0 vdd vss part", "xs0 a en0 g0 vss part")
    with pytest.raises(flatten_top.FlattenError, match="4 nodes"):
        flatten_top.flatten(top, read("flatten_slice.sp"), top="top", part="part")


def test_a_missing_subcircuit_fails():
    with pytest.raises(flatten_top.FlattenError, match="no subcircuit part"):
        flatten_top.flatten(read("flatten_top.sp"), "* empty\n", top="top", part="part")
