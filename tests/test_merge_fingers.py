import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_fingers_add_up_in_either_orientation():
    lines = open(os.path.join(CASES, "fingers.spice")).read().splitlines()
    merged = merge_fingers.merge(lines)
    devices = [line for line in merged if merge_fingers.MOS.match(line)]
    assert len(devices) == 2
    nmos = next(line for line in devices if "nmos" in line)
    # three fingers of 5 um, one drawn with drain and source swapped
    assert nmos.split()[1:5] == ["drain", "g", "x", "vss"]
    fields = merge_fingers.parameters(" ".join(nmos.split()[6:]))
    assert merge_fingers.value(fields["w"]) == pytest.approx(15e-6)
    assert fields["ng"] == "3"
    assert merge_fingers.value(fields["ad"]) == pytest.approx(0.95e-12 + 1.7e-12 + 0.95e-12)
    assert merge_fingers.value(fields["as"]) == pytest.approx(1.7e-12 + 0.95e-12 + 0.95e-12)
    assert merge_fingers.value(fields["pd"]) == pytest.approx((5.38 + 10.68 + 5.38) * 1e-6)
    # the capacitors and the subcircuit lines pass unchanged
    assert "Cw0 g drain 1.5e-15" in merged
    assert merged[-1] == ".ends"


def test_different_gates_stay_apart():
    lines = [".subckt a d g1 g2 s b",
             "X0 d g1 s b sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u",
             "X1 d g2 s b sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u",
             ".ends"]
    assert len([line for line in merge_fingers.merge(lines) if merge_fingers.MOS.match(line)]) == 2


def test_missing_area_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos pd=5u as=1p ps=5u w=5u l=0.45u"])


def test_multiplier_fails():
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(["X0 d g s b sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=0.45u m=2"])


def test_command_line_reports_a_missing_file(tmp_path, capsys):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "merge_fingers" in capsys.readouterr().err


def test_merged_devices_take_schematic_names_through_one_level():
    schematic = [".subckt leg g drain vss vddh",
                 "xlow drain g x vss sg13_hv_nmos w=15u l=0.45u ng=3",
                 "xhigh drain g vddh vddh sg13_hv_pmos w=5u l=0.4u",
                 ".ends",
                 ".subckt pair g drain vss vddh",
                 "xa g drain vss vddh leg",
                 ".ends"]
    names = merge_fingers.schematic_devices(schematic)
    lines = open(os.path.join(CASES, "fingers.spice")).read().splitlines()
    merged = merge_fingers.merge([line.replace(".subckt part", ".subckt leg") for line in lines], names)
    assert {line.split()[0] for line in merged if merge_fingers.MOS.match(line)} == {"xlow", "xhigh"}
    flat = [line.replace(".subckt part", ".subckt pair").replace(" x ", " xa_x ") for line in lines]
    merged = merge_fingers.merge(flat, names)
    assert {line.split()[0] for line in merged if merge_fingers.MOS.match(line)} == {"xa_xlow", "xa_xhigh"}
