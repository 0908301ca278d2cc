import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

PS = 1e-12
NS = 1e-9


def write_raw(path, vectors, binary=True):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for number, name in enumerate(names):
        header.append(f"\t{number}\t{name}\t{'time' if name == 'time' else 'voltage'}")
    data = np.array([vectors[name] for name in names]).T
    with open(path, "wb") as handle:
        if binary:
            handle.write(("\n".join(header) + "\nBinary:\n").encode())
            handle.write(data.astype("<f8").tobytes())
        else:
            handle.write(("\n".join(header) + "\nValues:\n").encode())
            for row, values in enumerate(data):
                handle.write((f" {row}\t" + "\n\t".join(f"{v:.15e}" for v in values) + "\n").encode())


def trapezoid(time, edges, low, high):
    """Piecewise-linear wave: edges is [(start, duration, rising)], starting at low."""
    points_t, points_v = [time[0]], [low]
    level = low
    for start, duration, rising in edges:
        points_t += [start, start + duration]
        target = high if rising else low
        points_v += [level, target]
        level = target
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def periodic(time, period, high_time, rise, fall, delay, low, high, first, count):
    edges = []
    for k in range(count):
        t0 = first + k * period + delay
        edges.append((t0 - rise / 2, rise, True))
        edges.append((t0 + high_time - fall / 2, fall, False))
    return trapezoid(time, edges, low, high)


TIME = np.arange(0, 9 * NS, 1 * PS)


def driver_waves(out_rise=200 * PS, out_fall=100 * PS, out_high=1.0 * NS, delay=500 * PS, vddh=5.0):
    vin = periodic(TIME, 2 * NS, 1 * NS, 50 * PS, 50 * PS, 0, 0, 1.2, 0.2 * NS, 5)
    # a 10-90 % time of t on a linear edge means a full edge of t / 0.8
    vout = periodic(TIME, 2 * NS, out_high, out_rise / 0.8, out_fall / 0.8, delay, 0, vddh, 0.2 * NS, 5)
    return vin, vout


# PRIMITIVES

def test_crossings_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 2.0, 0.0, 2.0])
    assert measure.crossings(t, v, 1.0, 1) == pytest.approx([0.5, 2.5])
    assert measure.crossings(t, v, 1.0, -1) == pytest.approx([1.5])


# EDGES

def test_edges_known_answer():
    vin, vout = driver_waves()
    figures = measure.edges(TIME, vin, vout, 5.0, 1.2, 4.2 * NS)
    assert figures["rise_ps"] == pytest.approx(200, rel=0.02)
    assert figures["fall_ps"] == pytest.approx(100, rel=0.02)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.5)
    assert figures["duty_error_pct"] == pytest.approx(0, abs=0.2)
    assert figures["delay_ps"] == pytest.approx(500, rel=0.02)
    assert figures["period_ps"] == pytest.approx(2000, rel=0.001)


def test_edges_duty_sign_and_size():
    vin, vout = driver_waves(out_high=1.2 * NS)
    figures = measure.edges(TIME, vin, vout, 5.0, 1.2, 4.2 * NS)
    # 200 ps longer high time in a 2 ns period
    assert figures["duty_error_pct"] == pytest.approx(10, abs=0.3)
    vin, vout = driver_waves(out_high=0.9 * NS)
    figures = measure.edges(TIME, vin, vout, 5.0, 1.2, 4.2 * NS)
    assert figures["duty_error_pct"] == pytest.approx(-5, abs=0.3)


def test_edges_swing_short_of_rail():
    vin, vout = driver_waves()
    vout = 0.2 + vout * 0.9  # 0.2 V to 4.7 V on a 5 V supply
    figures = measure.edges(TIME, vin, vout, 5.0, 1.2, 4.2 * NS)
    assert figures["swing_pct"] == pytest.approx(90, abs=0.2)


@pytest.mark.parametrize("order", [(150, 250), (250, 150)])
def test_edges_takes_worst_rise_in_either_order(order):
    vin = periodic(TIME, 2 * NS, 1 * NS, 50 * PS, 50 * PS, 0, 0, 1.2, 0.2 * NS, 5)
    edges = []
    for k in range(5):
        rise = order[k % 2] * PS / 0.8
        t0 = 0.2 * NS + k * 2 * NS + 500 * PS
        edges += [(t0 - rise / 2, rise, True), (t0 + 1 * NS - 60 * PS, 120 * PS / 0.8, False)]
    vout = trapezoid(TIME, edges, 0, 5.0)
    figures = measure.edges(TIME, vin, vout, 5.0, 1.2, 4.2 * NS)
    assert figures["rise_ps"] == pytest.approx(250, rel=0.02)
    assert figures["fall_ps"] == pytest.approx(120, rel=0.02)


def test_edges_fail_when_output_never_reaches_90_percent():
    vin, vout = driver_waves()
    with pytest.raises(measure.MeasureError):
        measure.edges(TIME, vin, vout * 0.85, 5.0, 1.2, 4.2 * NS)


def test_edges_fail_without_input_edges():
    vin, vout = driver_waves()
    with pytest.raises(measure.MeasureError):
        measure.edges(TIME, np.zeros_like(vin), vout, 5.0, 1.2, 4.2 * NS)


# POWER

def test_power_signs():
    t = np.linspace(0, 4 * NS, 101)
    supplies = {"vddh": (np.full_like(t, 5.0), np.full_like(t, -0.02)),   # delivers 100 mW
                "vmid": (np.full_like(t, 2.5), np.full_like(t, 0.004))}   # sinks 10 mW
    figures = measure.power(t, supplies, 0, 4 * NS)
    assert figures["p_vddh_mw"] == pytest.approx(100)
    assert figures["p_vmid_mw"] == pytest.approx(-10)
    assert figures["power_mw"] == pytest.approx(90)
    assert figures["i_vmid_ma"] == pytest.approx(-4)


# STRESS

def stress_raw():
    t = np.linspace(0, 1 * NS, 11)
    return {"time": t, "v(a)": np.full_like(t, 5.0), "v(b)": np.full_like(t, 2.5),
            "v(c)": np.linspace(0, 3.4, 11), "v(d)": np.full_like(t, 1.0)}


@pytest.mark.parametrize("reverse", [False, True])
def test_stress_names_worst_device_in_either_order(reverse):
    devices = [("n.x1.nsg13_hv_nmos", "a", "b", "d"),    # vds 4.0
               ("n.x2.nsg13_hv_pmos", "c", "d", "0")]    # vds 3.4, vgs 1.0
    if reverse:
        devices.reverse()
    figures = measure.stress(stress_raw(), devices)
    assert figures["peak_v"] == pytest.approx(4.0)
    assert figures["device"] == "n.x1.nsg13_hv_nmos"
    assert figures["pair"] == "ds"


def test_stress_gate_drain_pair():
    devices = [("n.x1.nsg13_hv_nmos", "d", "a", "b")]   # vgs 2.5, vds -1.5, vgd 4.0
    figures = measure.stress(stress_raw(), devices)
    assert figures["pair"] == "gd"
    assert figures["peak_v"] == pytest.approx(4.0)


def test_stress_missing_node_fails():
    with pytest.raises(measure.MeasureError):
        measure.stress(stress_raw(), [("n.x1.nsg13_hv_nmos", "a", "nowhere", "b")])


def test_stress_without_devices_fails():
    with pytest.raises(measure.MeasureError):
        measure.stress(stress_raw(), [])


def test_listing_parser_reads_hv_devices_only():
    listing = "\n".join([
        "   340 : n.xi.xp.nsg13_hv_pmos out in vh vh xi.xp:sg13g2_hv_pmos_psp w= 2e-06 l= 4e-07",
        "   341 : n.xi.xn.nsg13_lv_nmos out in 0 0 xi.xn:sg13g2_lv_nmos_psp w= 1e-06",
        "   342 : n.xj.xn.nsg13_hv_nmos Y A 0 0 xj.xn:sg13g2_hv_nmos_psp w= 1e-06",
        "   343 : .model xi.xn:sg13g2_hv_nmos_psp psp103va type=+1"])
    assert measure.hv_devices(listing) == [("n.xi.xp.nsg13_hv_pmos", "out", "in", "vh"),
                                           ("n.xj.xn.nsg13_hv_nmos", "y", "a", "0")]


# FUNCTION

def func_waves(drop=None, extra=False, short=False):
    t = np.arange(0, 12 * NS, 2 * PS)
    starts = [1, 3, 5.2, 7]
    widths = [1.0, 0.6, 1.4, 0.8]
    vin = trapezoid(t, sum([[(s * NS, 50 * PS, True), ((s + w) * NS, 50 * PS, False)]
                            for s, w in zip(starts, widths)], []), 0, 1.2)
    out = []
    for k, (s, w) in enumerate(zip(starts, widths)):
        if k == drop:
            continue
        out += [((s + 0.6) * NS, 200 * PS, True), ((s + w + 0.6) * NS, 200 * PS, False)]
    if extra:
        out += [(10.5 * NS, 100 * PS, True), (10.8 * NS, 100 * PS, False)]
    vout = trapezoid(t, sorted(out), 0, 5.0)
    if short:
        vout = np.where(t > 4.5 * NS, np.minimum(vout, 4.0), vout)
    return t, vin, vout


def test_function_clean_stream():
    t, vin, vout = func_waves()
    assert measure.function_errors(t, vin, vout, 5.0, 1.2, 0, 1.5 * NS) == {"errors": 0, "pulses": 4}


def test_function_counts_dropped_extra_and_short_pulses():
    t, vin, vout = func_waves(drop=2)
    assert measure.function_errors(t, vin, vout, 5.0, 1.2, 0, 1.5 * NS)["errors"] == 1
    t, vin, vout = func_waves(extra=True)
    assert measure.function_errors(t, vin, vout, 5.0, 1.2, 0, 1.5 * NS)["errors"] == 1
    t, vin, vout = func_waves(short=True)
    assert measure.function_errors(t, vin, vout, 5.0, 1.2, 0, 1.5 * NS)["errors"] == 2


# HOLD

def test_hold_figures():
    t = np.linspace(0, 10e-6, 1001)
    vout = np.where(t < 5e-6, 0.1, 4.6)
    gn = np.where(t < 5e-6, 2.5, 0.0)
    gp = np.where(t < 5e-6, 5.0, 4.8)      # vsg 0 then 0.2 V
    windows = [("powerup", 1e-6, 4.9e-6, 0.0), ("hold", 5.1e-6, 9.9e-6, 5.0)]
    amps = np.full_like(t, -120e-6)
    figures = measure.hold(t, vout, 5.0, windows, {0: (gn, gp)}, [(6e-6, 9e-6)], amps)
    assert figures["powerup_dev_pct"] == pytest.approx(2.0)
    assert figures["hold_dev_pct"] == pytest.approx(8.0)
    assert figures["overlap_v"] == pytest.approx(0.0)
    assert figures["iq_vddh_ua"] == pytest.approx(120)


def test_hold_overlap_when_both_halves_on():
    t = np.linspace(0, 10e-6, 1001)
    gn = np.full_like(t, 1.0)
    gp = np.full_like(t, 3.0)               # vsg 2 V, so the smaller is gn's 1 V
    windows = [("powerup", 1e-6, 4e-6, 0.0), ("hold", 5e-6, 9e-6, 0.0)]
    figures = measure.hold(t, np.zeros_like(t), 5.0, windows, {3: (gn, gp)}, [(1e-6, 2e-6)], np.zeros_like(t))
    assert figures["overlap_v"] == pytest.approx(1.0)


def test_windows_garbled_line_fails(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("powerup 1e-6 2e-6 0\nhold 3e-6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_windows(str(path))


# RAW FILES AND COMMAND LINE

@pytest.mark.parametrize("binary", [True, False])
def test_raw_round_trip(tmp_path, binary):
    t = np.linspace(0, 1e-9, 7)
    path = tmp_path / "x.raw"
    write_raw(path, {"time": t, "v(load)": t * 2e9}, binary)
    raw = measure.read_raw(str(path))
    assert raw["v(load)"] == pytest.approx(t * 2e9)
    assert measure.vector(raw, "load") is raw["v(load)"]


def test_raw_missing_and_cut_short(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(tmp_path / "absent.raw"))
    path = tmp_path / "cut.raw"
    write_raw(path, {"time": np.linspace(0, 1, 50), "v(a)": np.zeros(50)})
    path.write_bytes(path.read_bytes()[:-40])
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))
    path.write_text("Title: x\nNo. Variables: two\n")
    with pytest.raises(measure.MeasureError):
        measure.read_raw(str(path))


def test_command_line_tran(tmp_path, capsys, monkeypatch):
    vin, vout = driver_waves()
    ones = np.ones_like(TIME)
    write_raw(tmp_path / "tran.raw", {"time": TIME, "v(in)": vin, "v(load)": vout, "v(vdd)": 1.2 * ones,
                                      "v(vddh)": 5.0 * ones, "v(vmid_src)": 2.5 * ones,
                                      "i(vvdd)": -0.001 * ones, "i(vvddh)": -0.02 * ones,
                                      "i(vvmid)": 0.002 * ones})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "4.2e-9"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["power_mw"]) == pytest.approx(1.2 + 100 - 5)
    assert float(printed["rise_ps"]) == pytest.approx(200, rel=0.02)


def test_command_line_missing_vector_fails(tmp_path, capsys, monkeypatch):
    write_raw(tmp_path / "tran.raw", {"time": TIME, "v(in)": TIME})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran"]) == 1
    assert "not in the raw file" in capsys.readouterr().err


def test_function_delay_longer_than_pulse_spacing():
    t = np.arange(0, 12 * NS, 2 * PS)
    starts, widths = [1.0, 2.3, 3.6], [0.6, 0.6, 0.6]
    vin = trapezoid(t, sum([[(s * NS, 50 * PS, True), ((s + w) * NS, 50 * PS, False)]
                            for s, w in zip(starts, widths)], []), 0, 1.2)
    vout = trapezoid(t, sum([[((s + 1.4) * NS, 150 * PS, True), ((s + w + 1.4) * NS, 150 * PS, False)]
                             for s, w in zip(starts, widths)], []), 0, 5.0)
    assert measure.function_errors(t, vin, vout, 5.0, 1.2, 0, 2 * NS)["errors"] == 0


# SUPPLY RAMP AND START-UP, THROUGH THE COMMAND LINE

RUN = np.arange(0, 34 * NS, 2 * PS)


def ramped_run(path, first_good=0, vddh=5.0, vdd=1.2, stray=None, delay=1.5 * NS, high=1 * NS):
    """Supplies ramp from 0 over 10 ns, IN pulses at 500 MHz from 10.5 ns, the output follows delay later
    with 200 ps rise and 100 ps fall from pulse first_good on, and stays low before it."""
    ramp = np.clip(RUN / (10 * NS), 0, 1)
    starts = [10.5 * NS + k * 2 * NS for k in range(11)]
    vin = trapezoid(RUN, sum([[(s, 50 * PS, True), (s + 1 * NS, 50 * PS, False)] for s in starts], []), 0, vdd)
    out = []
    for k, s in enumerate(starts):
        if k >= first_good:
            out += [(s + delay - 125 * PS, 250 * PS, True), (s + delay + high - 62.5 * PS, 125 * PS, False)]
    if stray is not None:
        out += [(stray, 100 * PS, True), (stray + 0.5 * NS, 100 * PS, False)]
    vout = trapezoid(RUN, sorted(out), 0, vddh)
    ones = np.ones_like(RUN)
    write_raw(path, {"time": RUN, "v(in)": vin, "v(load)": vout, "v(vdd)": vdd * ramp,
                     "v(vddh)": vddh * ramp, "v(vmid_src)": vddh / 2 * ramp, "i(vvdd)": -0.001 * ones,
                     "i(vvddh)": -0.02 * ones, "i(vvmid)": 0.002 * ones})


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_levels_come_from_the_settled_supplies(tmp_path, capsys, monkeypatch):
    # Averaged over the whole run, ramp included, VDDH reads 4.26 V, which gives a rise of 171 ps and a
    # swing of 117 %.
    ramped_run(tmp_path / "tran.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "24.5e-9"]) == 0
    figures = printed(capsys)
    assert figures["rise_ps"] == pytest.approx(200, rel=0.02)
    assert figures["fall_ps"] == pytest.approx(100, rel=0.02)
    assert figures["swing_pct"] == pytest.approx(100, abs=0.5)


def test_window_on_the_ramp_fails(tmp_path, capsys, monkeypatch):
    ramped_run(tmp_path / "tran.raw")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "8e-9"]) == 1
    assert "not settled" in capsys.readouterr().err


def test_startup_time_from_the_first_correct_edge(tmp_path, capsys, monkeypatch):
    # Pulses 0 to 2 are lost. Pulse 3 starts at 16.5 ns and comes out at 18 ns, 8.1 ns after the
    # supplies come within 1 % of their level at 9.9 ns.
    ramped_run(tmp_path / "tran.raw", first_good=3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "24.5e-9"]) == 0
    assert printed(capsys)["startup_ns"] == pytest.approx(8.1, abs=0.05)


def test_window_before_startup_fails(tmp_path, capsys, monkeypatch):
    ramped_run(tmp_path / "tran.raw", first_good=6)     # first correct edge at 24 ns
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "22.5e-9"]) == 1
    assert "first correct output edge" in capsys.readouterr().err


def test_stray_pulse_moves_the_start(tmp_path, capsys, monkeypatch):
    # A stray output pulse at 21.2 ns is taken for the output of the pulse that starts at 20.5 ns, so
    # that pulse's own output at 22 ns is left over, and the driver is trusted from the next one, out
    # at 24 ns.
    ramped_run(tmp_path / "tran.raw", first_good=0, stray=21.2 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "24.5e-9"]) == 0
    assert printed(capsys)["startup_ns"] == pytest.approx(14.1, abs=0.05)


def test_stress_fails_when_pulses_are_lost(tmp_path, capsys, monkeypatch):
    ramped_run(tmp_path / "tran.raw", first_good=2)
    (tmp_path / "listing.txt").write_text(
        "   1 : n.x1.nsg13_hv_nmos load in 0 0 x1:sg13g2_hv_nmos_psp w= 1e-06\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["stress", "--settle", "10.5e-9"]) == 1
    assert "not reproduced" in capsys.readouterr().err
    ramped_run(tmp_path / "tran.raw", first_good=0)
    assert measure.main(["stress", "--settle", "10.5e-9"]) == 0
    figures = printed(capsys)
    assert figures["peak_v"] == pytest.approx(5.0)
    assert 11.9 <= figures["peak_time_ns"] <= 31


def test_last_pulse_lost_fails():
    t, vin, vout = func_waves(drop=3)
    matches, spare = measure.match_pulses(t, vin, vout, 5.0, 1.2, 1.5 * NS)
    with pytest.raises(measure.MeasureError):
        measure.first_correct_edge(matches, spare)


def test_half_swing_pulse_counts_only_without_full():
    t, vin, vout = func_waves()
    vout = np.where((t > 5.5 * NS) & (t < 7.5 * NS), np.minimum(vout, 3.0), vout)   # the third tops at 3 V
    matches, _ = measure.match_pulses(t, vin, vout, 5.0, 1.2, 1.5 * NS)
    assert [out is None for _, _, out in matches] == [False, False, True, False]
    matches, _ = measure.match_pulses(t, vin, vout, 5.0, 1.2, 1.5 * NS, full=False)
    assert [out is None for _, _, out in matches] == [False, False, False, False]


def test_duty_and_delay_when_the_delay_comes_close_to_a_period(tmp_path, capsys, monkeypatch):
    # With 1.98 ns of delay and a 2 ns period, each output edge lands 20 ps before the next input edge
    # of the same sense. Pairing each input edge with the first output edge after it, as the first
    # build did, reads the falls' delay as 60 ps and the duty error as -94 %.
    ramped_run(tmp_path / "tran.raw", delay=1.98 * NS, high=1.1 * NS)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tran", "--settle", "24.5e-9"]) == 0
    figures = printed(capsys)
    assert figures["delay_rise_ps"] == pytest.approx(1955, abs=5)      # from the input's 50 % point
    assert figures["duty_error_pct"] == pytest.approx(5.0, abs=0.3)
