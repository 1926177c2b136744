import os

import numpy as np
import pytest

from measure import (column, correction_sign, crossings, edge_count, frequency, lock_figures, netlist_devices,
                     phase_error, read_wrdata, response_error, samples_before, settling_time, step_response,
                     supply_power, terminal_stress)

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


def reference_pair(offsets, cycles=60, period=REF_PERIOD):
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


def lock(t, ref, fb, vctrl=0.9, **options):
    return lock_figures(t, ref, fb, 0.9, 0.9, np.full_like(t, vctrl) if np.isscalar(vctrl) else vctrl, VDD, **options)


def test_clean_loop_reads_locked():
    t, ref, fb, _ = reference_pair(15e-12)
    figures = lock(t, ref, fb)
    assert figures["locked"] == 1
    assert figures["pp_s"] < 1e-15 and abs(figures["ppm"]) < 1
    assert figures["in_window"] == 1


@pytest.mark.parametrize("offset", [200.0, -200.0])
def test_frequency_offset_reads_unlocked(offset):
    t, ref, fb, _ = reference_pair(15e-12, period=REF_PERIOD / (1 + offset * 1e-6))
    figures = lock(t, ref, fb)
    assert figures["locked"] == 0
    assert figures["ppm"] == pytest.approx(offset, abs=1)


@pytest.mark.parametrize("offset", [50.0, -50.0])
def test_slow_slip_reads_unlocked(offset):
    # 0.32 ps a cycle stays inside the 20 ps peak to peak over 50 cycles, so only the frequency catches it
    t, ref, fb, _ = reference_pair(15e-12, period=REF_PERIOD / (1 + offset * 1e-6))
    figures = lock(t, ref, fb)
    assert figures["pp_s"] < 20e-12
    assert figures["ppm"] == pytest.approx(offset, abs=0.5)
    assert figures["locked"] == 0


@pytest.mark.parametrize("offset", [5.0, -5.0])
def test_small_offset_reads_locked(offset):
    t, ref, fb, _ = reference_pair(15e-12, period=REF_PERIOD / (1 + offset * 1e-6))
    figures = lock(t, ref, fb)
    assert figures["ppm"] == pytest.approx(offset, abs=0.5)
    assert figures["locked"] == 1


@pytest.mark.parametrize("amplitude, locked", [(15e-12, 0), (7.5e-12, 1)])
def test_wander_sets_lock(amplitude, locked):
    cycle = np.arange(60)
    t, ref, fb, _ = reference_pair(5e-12 + amplitude * np.sin(2 * np.pi * cycle / 25))
    figures = lock(t, ref, fb)
    assert figures["pp_s"] == pytest.approx(2 * amplitude, rel=0.02)
    assert abs(figures["ppm"]) < 1
    assert figures["locked"] == locked


@pytest.mark.parametrize("vctrl, locked", [(0.34, 0), (0.36, 1), (VDD - 0.46, 1), (VDD - 0.44, 0)])
def test_lock_needs_vctrl_inside_window(vctrl, locked):
    t, ref, fb, _ = reference_pair(15e-12)
    figures = lock(t, ref, fb, vctrl)
    assert figures["in_window"] == locked
    assert figures["locked"] == locked


def test_window_is_judged_over_the_lock_cycles_only():
    t, ref, fb, ref_edges = reference_pair(15e-12)
    early = np.where(t < ref_edges[5], 0.2, 0.9)
    assert lock(t, ref, fb, early)["locked"] == 1
    late = np.where(t > ref_edges[-3], VDD - 0.3, 0.9)
    figures = lock(t, ref, fb, late)
    assert figures["vctrl_max"] == pytest.approx(VDD - 0.3)
    assert figures["locked"] == 0


def test_lock_needs_enough_cycles():
    t, ref, fb, _ = reference_pair(15e-12, cycles=40)
    with pytest.raises(ValueError, match="too few reference edges for 50 cycles"):
        lock(t, ref, fb)
    t, ref, fb, _ = reference_pair(15e-12)
    with pytest.raises(ValueError, match="at least 50 reference cycles"):
        lock(t, ref, fb, cycles=20)


# phase step response

def synthetic_loop(icp, step=200e-12, cycles=10, kvco=150e6, points=64):
    """vctrl of a charge-pump loop with the planned filter after the reference steps ahead. Each pump
    pulse is an impulse of charge onto C2, and the filter relaxes exactly between pulses."""
    resistor, c1, c2, fvco, v0 = 10e3, 24e-12, 1.6e-12, 5e9, 0.9
    tau = resistor * c1 * c2 / (c1 + c2)
    dt = REF_PERIOD / points
    v1 = v2 = v0
    error = step
    time, wave, errors = [], [], []
    for cycle in range(cycles + 1):
        errors.append(error)
        v2 += icp * error / c2
        charge = c1 * v1 + c2 * v2
        final = charge / (c1 + c2)
        start = v2
        mean = 0.0
        for point in range(points):
            time.append(cycle * REF_PERIOD + point * dt)
            v2 = final + (start - final) * np.exp(-point * dt / tau)
            wave.append(v2)
            mean += v2 / points
        v2 = final + (start - final) * np.exp(-REF_PERIOD / tau)
        v1 = (charge - c2 * v2) / c1
        error -= REF_PERIOD * kvco * (mean - v0) / fvco
    # a cycle in lock ahead of the step
    time = np.concatenate((dt * np.arange(points), REF_PERIOD + np.array(time)))
    wave = np.concatenate((np.full(points, v0), wave))
    edges = REF_PERIOD * np.arange(1, cycles + 2)
    return time, wave, edges, np.array(errors)


def test_step_response_samples_before_the_pulse():
    t = np.linspace(0.0, 10e-9, 1001)
    v = 0.5 + 1e7 * t
    edges = np.array([2e-9, 4e-9, 8e-9])
    assert samples_before(t, v, edges, 1e-9) == pytest.approx([0.51, 0.53, 0.57], abs=1e-12)
    assert step_response(t, v, edges, 4e-9) == pytest.approx([0.02, 0.06], abs=1e-12)
    with pytest.raises(ValueError, match="not inside the run"):
        samples_before(t, v, [0.5e-9, 4e-9], 1e-9)


def test_model_error_of_equal_responses_is_zero():
    t, wave, edges, _ = synthetic_loop(400e-6)
    response = step_response(t, wave, edges, REF_PERIOD)
    assert response.max() > 10e-3
    assert response_error(response, response) == 0.0


@pytest.mark.parametrize("factor, low, high", [(2.0, 60, 120), (0.5, 40, 60), (1.1, 5, 15)])
def test_model_error_catches_pump_current(factor, low, high):
    t, wave, edges, _ = synthetic_loop(400e-6)
    transistor = step_response(t, wave, edges, REF_PERIOD)
    t, wave, edges, _ = synthetic_loop(400e-6 * factor)
    model = step_response(t, wave, edges, REF_PERIOD)
    assert low < response_error(transistor, model) < high


def test_model_error_catches_a_swapped_sign():
    t, wave, edges, _ = synthetic_loop(400e-6)
    transistor = step_response(t, wave, edges, REF_PERIOD)
    assert response_error(transistor, -transistor) == pytest.approx(200.0)


@pytest.mark.parametrize("transistor, model, message", [
    ([1e-3, 2e-3], [1e-3], "differ in shape"),
    ([1e-3], [1e-3], "at least two samples"),
    ([1e-3, np.nan], [1e-3, 2e-3], "nan or inf"),
    ([0.0, 0.0], [1e-3, 2e-3], "flat"),
])
def test_model_error_rejects_bad_responses(transistor, model, message):
    with pytest.raises(ValueError, match=message):
        response_error(transistor, model)


@pytest.mark.parametrize("error, count", [(0.0, 10), (-17e-12, 10), (3.0e-9, 10)])
def test_edge_count_in_lock(error, count):
    ref_edges = 10e-9 + REF_PERIOD * np.arange(12)
    assert edge_count(ref_edges + error, ref_edges, 10) == count


def test_edge_count_sees_a_missing_and_an_extra_edge():
    ref_edges = 10e-9 + REF_PERIOD * np.arange(12)
    assert edge_count(np.delete(ref_edges, 4), ref_edges, 10) == 9
    assert edge_count(np.sort(np.append(ref_edges, ref_edges[4] + 2e-9)), ref_edges, 10) == 11
    with pytest.raises(ValueError, match="too few reference edges"):
        edge_count(ref_edges, ref_edges[:8], 10)


@pytest.mark.parametrize("slope", [150e6, -150e6])
def test_correction_sign_follows_the_tuning_slope(slope):
    t, wave, edges, errors = synthetic_loop(400e-6)
    deviation = step_response(t, wave, edges, REF_PERIOD)
    assert deviation[-1] > 0 and abs(errors[-1]) < errors[0]
    assert correction_sign(deviation, errors, slope) == int(slope > 0)
    assert correction_sign(-deviation, errors, slope) == int(slope < 0)
    assert correction_sign(-deviation, -errors, slope) == int(slope > 0)


def test_correction_sign_needs_a_shrinking_error():
    assert correction_sign([0.01], [100e-12, 120e-12], 150e6) == 0
    assert correction_sign([0.01], [100e-12, 80e-12], 150e6) == 1
    with pytest.raises(ValueError, match="no phase error"):
        correction_sign([0.01], [0.0, 0.0], 150e6)
    with pytest.raises(ValueError, match="too few"):
        correction_sign([], [1e-12, 1e-12], 150e6)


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
