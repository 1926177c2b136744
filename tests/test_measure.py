import os

import numpy as np
import pytest

from measure import (column, crossings, frequency, lock_figures, netlist_devices, phase_error,
                     read_wrdata, settling_time, supply_power, terminal_stress)

CASES = os.path.join(os.path.dirname(__file__), "cases")
REF_PERIOD = 6.4e-9
VDD = 1.8


def clock(t, rises, high, rise_time=20e-12):
    knots, values = [], []
    for edge in rises:
        knots += [edge - rise_time / 2, edge + rise_time / 2,
                  edge + high - rise_time / 2, edge + high + rise_time / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots, values)


def reference_pair(offsets, cycles=30, period=REF_PERIOD):
    t = np.arange(0.0, (cycles + 1) * REF_PERIOD, 2e-12)
    ref_edges = 1e-9 + REF_PERIOD * np.arange(cycles)
    fb_edges = 1e-9 + period * np.arange(cycles) + offsets
    return t, clock(t, ref_edges, REF_PERIOD / 2), clock(t, fb_edges, REF_PERIOD / 2), ref_edges


def write_case(tmp_path, text):
    path = tmp_path / "case.txt"
    path.write_text(text)
    return str(path)


# ngspice wrdata file

@pytest.fixture(scope="module")
def ngspice_waves():
    return read_wrdata(os.path.join(CASES, "wrdata_clock.txt"))


def test_reader_keeps_ngspice_names(ngspice_waves):
    assert list(ngspice_waves) == ["time", "v(ref)", "v(fb)", "v(vdd)", "v(xload.n)", "i(vdd)"]
    assert ngspice_waves["time"][-1] == pytest.approx(1.2e-9, rel=1e-9)


def test_ngspice_clock_edges_and_frequency(ngspice_waves):
    t, ref = ngspice_waves["time"], ngspice_waves["v(ref)"]
    assert crossings(t, ref, 0.9, "rise") == pytest.approx([10e-12, 410e-12, 810e-12], abs=1e-16)
    assert crossings(t, ref, 0.9, "fall") == pytest.approx([210e-12, 610e-12, 1010e-12], abs=1e-16)
    assert frequency(t, ref, 0.9) == pytest.approx(2.5e9, rel=1e-6)


def test_ngspice_phase_and_power(ngspice_waves):
    t = ngspice_waves["time"]
    times, errors = phase_error(t, ngspice_waves["v(ref)"], ngspice_waves["v(fb)"], 0.9, 0.9)
    assert times == pytest.approx([10e-12, 410e-12, 810e-12], abs=1e-16)
    assert errors == pytest.approx([30e-12] * 3, abs=1e-16)
    assert supply_power(t, ngspice_waves["i(vdd)"], ngspice_waves["v(vdd)"], 0, 1.2e-9) == \
        pytest.approx(6e-3, rel=1e-6)


def test_ngspice_stress_through_subcircuit(ngspice_waves):
    with open(os.path.join(CASES, "wrdata_clock.cir")) as handle:
        devices = netlist_devices(handle.read(), ["xload vdd divider"])
    assert devices == [("xload.r1", ["v(vdd)", "v(xload.n)"]), ("xload.r2", ["v(xload.n)", "0"])]
    vmax, path, pair = terminal_stress(ngspice_waves, devices)
    assert (path, pair) == ("xload.r1", ("v(vdd)", "v(xload.n)"))
    assert vmax == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("time v(a)\n", "no data rows"),
    ("time v(a)\n0 1\n1e-9 x\n", "line 3: non-numeric"),
    ("time v(a)\n0 1\n1e-9\n", "line 3: 1 cells"),
    ("0 1\n1e-9 2\n", "set wr_vecnames"),
    ("time v(a) time v(b)\n0 1 0 2\n", "set wr_singlescale"),
    ("time v(a)\n0 1\n1e-9 nan\n", "nan or inf"),
    ("time v(a)\n0 1\n1e-9 2\n0 1\n", "goes backwards"),
])
def test_reader_rejects_garbled_tables(tmp_path, text, message):
    with pytest.raises(ValueError, match=message):
        read_wrdata(write_case(tmp_path, text))


def test_reader_missing_file_and_column(tmp_path):
    with pytest.raises(ValueError, match="not found"):
        read_wrdata(str(tmp_path / "absent.txt"))
    waves = read_wrdata(write_case(tmp_path, "time v(a)\n0 1\n1e-9 2\n"))
    with pytest.raises(ValueError, match=r"no column 'v\(b\)'"):
        column(waves, "v(b)")


# edges and frequency

def test_sine_frequency_exact():
    f = 4.9731e9
    t = np.arange(0.0, 10e-9, 1e-12)
    assert frequency(t, 0.9 + 0.3 * np.sin(2 * np.pi * f * t), 0.9) == pytest.approx(f, rel=1e-6)


def test_rise_and_fall_are_not_swapped():
    period = 400e-12
    t = np.arange(0.0, 2e-9, 1e-12)
    v = clock(t, 100e-12 + period * np.arange(4), 0.3 * period)
    assert crossings(t, v, 0.9, "rise") == pytest.approx(100e-12 + period * np.arange(4), abs=1e-16)
    assert crossings(t, v, 0.9, "fall") == pytest.approx(220e-12 + period * np.arange(4), abs=1e-16)
    with pytest.raises(ValueError, match="'rise' or 'fall'"):
        crossings(t, v, 0.9, "up")


def test_frequency_window_uses_only_its_edges():
    t = np.arange(0.0, 20e-9, 1e-12)
    slow = 1e-9 * np.arange(10)
    fast = 10e-9 + 0.5e-9 * np.arange(19)
    v = clock(t, np.concatenate((slow, fast)), 0.2e-9)
    assert frequency(t, v, 0.9, start=10.2e-9) == pytest.approx(2e9, rel=1e-9)
    assert frequency(t, v, 0.9, stop=9.5e-9) == pytest.approx(1e9, rel=1e-9)


def test_too_few_edges():
    t = np.arange(0.0, 2e-9, 1e-12)
    one_edge = clock(t, [0.5e-9], 0.4e-9)
    with pytest.raises(ValueError, match="too few rising edges"):
        frequency(t, one_edge, 0.9)
    with pytest.raises(ValueError, match="too few rising edges"):
        frequency(t, np.zeros_like(t), 0.9)
    with pytest.raises(ValueError, match="too few edges for a phase error"):
        phase_error(t, clock(t, [0.2e-9, 1.2e-9], 0.4e-9), np.zeros_like(t), 0.9, 0.9)


def test_trace_shape_mismatch():
    with pytest.raises(ValueError, match="differ in shape"):
        crossings(np.arange(5.0), np.arange(4.0), 1.0)


# phase error and lock

@pytest.mark.parametrize("delay", [37e-12, -37e-12])
def test_phase_error_sign(delay):
    t, ref, fb, ref_edges = reference_pair(delay, cycles=10)
    times, errors = phase_error(t, ref, fb, 0.9, 0.9)
    assert times == pytest.approx(ref_edges, abs=1e-16)
    assert errors == pytest.approx(np.full(10, delay), abs=1e-16)


def test_phase_error_drops_edge_past_the_record():
    t = np.arange(0.0, 4 * REF_PERIOD - 20e-12, 2e-12)
    ref = clock(t, REF_PERIOD * np.arange(1, 4), REF_PERIOD / 2)
    fb = clock(t, REF_PERIOD * np.arange(1, 5) - 50e-12, REF_PERIOD / 2)
    times, errors = phase_error(t, ref, fb, 0.9, 0.9)
    assert errors == pytest.approx([-50e-12] * 3, abs=1e-16)


def test_clean_loop_reads_locked():
    t, ref, fb, _ = reference_pair(15e-12)
    figures = lock_figures(t, ref, fb, 0.9, 0.9)
    assert figures["locked"] == 1
    assert figures["pp_s"] < 1e-15 and abs(figures["ppm"]) < 1


@pytest.mark.parametrize("offset", [200.0, -200.0])
def test_frequency_offset_reads_unlocked(offset):
    t, ref, fb, _ = reference_pair(15e-12, period=REF_PERIOD / (1 + offset * 1e-6))
    figures = lock_figures(t, ref, fb, 0.9, 0.9)
    assert figures["locked"] == 0
    assert figures["ppm"] == pytest.approx(offset, abs=1)


@pytest.mark.parametrize("amplitude, locked", [(15e-12, 0), (7.5e-12, 1)])
def test_wander_sets_lock(amplitude, locked):
    cycle = np.arange(30)
    t, ref, fb, _ = reference_pair(5e-12 + amplitude * np.sin(2 * np.pi * cycle / 20))
    figures = lock_figures(t, ref, fb, 0.9, 0.9)
    assert figures["pp_s"] == pytest.approx(2 * amplitude, abs=1e-16)
    assert abs(figures["ppm"]) < 100
    assert figures["locked"] == locked


def test_lock_needs_enough_cycles():
    t, ref, fb, _ = reference_pair(15e-12, cycles=10)
    with pytest.raises(ValueError, match="too few reference edges for 20 cycles"):
        lock_figures(t, ref, fb, 0.9, 0.9)


# settling

def decaying_errors(samples=150, tau=100e-9, final=3e-12):
    times = REF_PERIOD * np.arange(samples)
    return times, final + 200e-12 * np.exp(-times / tau) * (-1.0) ** np.arange(samples)


def test_settling_time_of_decaying_oscillation():
    times, errors = decaying_errors()
    tolerance = 200e-12 * np.exp(-72.5 * REF_PERIOD / 100e-9)
    assert settling_time(times, errors, tolerance) == pytest.approx(73 * REF_PERIOD, rel=1e-12)
    assert settling_time(times + 1e-6, errors, tolerance) == pytest.approx(73 * REF_PERIOD, rel=1e-9)
    assert settling_time(times, errors, 300e-12) == 0.0


def test_settling_fails_on_short_or_unsettled_records():
    times, errors = decaying_errors()
    with pytest.raises(ValueError, match="not settled"):
        settling_time(times[:60], errors[:60], 2e-12)
    with pytest.raises(ValueError, match="too few samples"):
        settling_time(times[:10], errors[:10], 2e-12)


# supply

def test_supply_power_sign_and_window():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, -1e-3, -3e-3)
    assert supply_power(t, current, VDD, 0, 10e-9) == pytest.approx(3.6e-3, rel=1e-3)
    assert supply_power(t, current, VDD, 6e-9, 10e-9) == pytest.approx(5.4e-3, rel=1e-9)
    assert supply_power(t, current, np.full_like(t, VDD), 1e-9, 4e-9) == pytest.approx(1.8e-3, rel=1e-9)
    assert supply_power(t, -current, VDD, 6e-9, 10e-9) == pytest.approx(-5.4e-3, rel=1e-9)
    with pytest.raises(ValueError, match="not inside the run"):
        supply_power(t, current, VDD, 5e-9, 11e-9)


# netlist and terminal stress

NETLIST = """** sch_path: leaf.sch
.subckt leaf a b vdd
*.PININFO a:I b:O vdd:B
XM1 b a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
* a comment inside a continued line
+ as='int((nf+2)/2) * W/nf * 0.29' mult=1 m=1
XM2 b a GND GND sky130_fd_pr__nfet_01v8 L = 0.15 W = 1
C1 b 0 5f
.ends
.subckt coil p n ct q=11
L1 p mid 0.5n
R1 mid ct {2*3.14159*5e9*0.5n/q}
L2 ct n 0.5n
K1 L1 L2 0.6
.ends coil
.subckt pair in out vdd vss
x1 in mid vdd leaf
x2 mid out vdd leaf param=1
XR1 out tail vss sky130_fd_pr__res_high_po W=0.35 L=2 ; wire
x3 tail vss vss vdd vdd nout sky130_fd_sc_hd__inv_1
xcoil out nout vdd coil
.ends
"""


def test_two_level_netlist_mapping():
    devices = dict(netlist_devices(NETLIST, ["xdut clk q VDD 0 pair"]))
    assert devices == {
        "xdut.x1.xm1": ["v(xdut.mid)", "v(clk)", "v(vdd)", "v(vdd)"],
        "xdut.x1.xm2": ["v(xdut.mid)", "v(clk)", "0", "0"],
        "xdut.x1.c1": ["v(xdut.mid)", "0"],
        "xdut.x2.xm1": ["v(q)", "v(xdut.mid)", "v(vdd)", "v(vdd)"],
        "xdut.x2.xm2": ["v(q)", "v(xdut.mid)", "0", "0"],
        "xdut.x2.c1": ["v(q)", "0"],
        "xdut.xr1": ["v(q)", "v(xdut.tail)", "0"],
        "xdut.x3": ["v(xdut.tail)", "0", "0", "v(vdd)", "v(vdd)", "v(xdut.nout)"],
        "xdut.xcoil.l1": ["v(q)", "v(xdut.xcoil.mid)"],
        "xdut.xcoil.r1": ["v(xdut.xcoil.mid)", "v(vdd)"],
        "xdut.xcoil.l2": ["v(vdd)", "v(xdut.nout)"],
    }


def test_netlist_top_by_subcircuit_name():
    assert netlist_devices(NETLIST, "leaf") == [
        ("xm1", ["v(b)", "v(a)", "v(vdd)", "v(vdd)"]),
        ("xm2", ["v(b)", "v(a)", "0", "0"]),
        ("c1", ["v(b)", "0"]),
    ]


@pytest.mark.parametrize("top, message", [
    (["xdut clk q vdd pair"], "has 3 nodes, subcircuit pair has 4 ports"),
    (["xdut clk q vdd 0 ring"], "subcircuit ring, which is not defined"),
    ("ring", "subcircuit ring not found"),
])
def test_netlist_errors(top, message):
    with pytest.raises(ValueError, match=message):
        netlist_devices(NETLIST, top)


STRESS_WAVES = {
    "time": np.array([0.0, 1e-9, 2e-9]),
    "v(a)": np.array([0.0, 1.0, 0.5]),
    "v(c)": np.array([0.0, 1.9, 0.3]),
    "v(d)": np.array([0.0, 0.1, -0.4]),
}
MILD = ("xm1", ["v(a)", "v(d)", "0", "0"])
WORST = ("xm2", ["v(a)", "v(c)", "v(d)", "0"])


@pytest.mark.parametrize("devices", [[WORST, MILD], [MILD, WORST]])
def test_terminal_stress_picks_worst_in_either_order(devices):
    assert terminal_stress(STRESS_WAVES, devices) == (pytest.approx(1.9), "xm2", ("v(c)", "0"))


NEGATIVE = ("xc1", ["0", "v(d)"])
POSITIVE = ("xc2", ["v(a)", "0"])


@pytest.mark.parametrize("devices", [[NEGATIVE, POSITIVE], [POSITIVE, NEGATIVE]])
def test_terminal_stress_below_ground(devices):
    waves = dict(STRESS_WAVES, **{"v(d)": np.array([0.0, 0.1, -2.1])})
    assert terminal_stress(waves, devices) == (pytest.approx(2.1), "xc1", ("0", "v(d)"))


def test_terminal_stress_missing_node():
    with pytest.raises(ValueError, match=r"no column 'v\(e\)'"):
        terminal_stress(STRESS_WAVES, [MILD, ("xm3", ["v(a)", "v(e)"])])
