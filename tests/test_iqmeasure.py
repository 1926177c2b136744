import numpy as np
import pytest

from iqmeasure import cycle_mean, duty, iq_phase_error, whole_cycles

PERIOD = 400e-12
STEP = 1e-12


def clock(t, delay=0.0, high_share=0.5, swing=0.4, edge=20e-12):
    """A trapezoidal clock crossing zero upwards at delay and downwards high_share of a period later."""
    starts = delay + PERIOD * np.arange(-1, int(t[-1] / PERIOD) + 2)
    knots = np.ravel([[s - edge / 2, s + edge / 2, s + high_share * PERIOD - edge / 2,
                       s + high_share * PERIOD + edge / 2] for s in starts])
    values = np.tile([-swing, swing, swing, -swing], len(starts))
    return np.interp(t, knots, values)


def smooth_clock(t, delay=0.0, swing=0.4):
    return swing * np.tanh(3.0 * np.sin(2 * np.pi * (t - delay) / PERIOD))


def quadrature(error_deg, cycles=12):
    t = np.arange(0.0, cycles * PERIOD, STEP)
    i = smooth_clock(t, 13e-12)
    q = smooth_clock(t, 13e-12 + (90.0 + error_deg) / 360.0 * PERIOD)
    return t, i, q


# phase error

@pytest.mark.parametrize("error", [0.0, 2.0, -2.0, 6.5, -0.4])
def test_known_error(error):
    t, i, q = quadrature(error)
    assert iq_phase_error(t, i, q) == pytest.approx(error, abs=0.01)


def test_sign_and_scale():
    t, i, q = quadrature(3.0)
    late = iq_phase_error(t, i, q)
    t, i, q = quadrature(-3.0)
    early = iq_phase_error(t, i, q)
    assert late == pytest.approx(3.0, abs=0.01)
    assert early == pytest.approx(-3.0, abs=0.01)


def test_swapped_i_and_q_read_180_off():
    t, i, q = quadrature(2.0)
    swapped = iq_phase_error(t, q, i)
    assert swapped == pytest.approx(178.0, abs=0.01)
    assert abs(swapped - iq_phase_error(t, i, q)) == pytest.approx(176.0, abs=0.02)
    t, i, q = quadrature(0.0)
    assert abs(iq_phase_error(t, q, i)) == pytest.approx(180.0, abs=0.01)


def test_inverted_q_reads_180_off():
    t, i, q = quadrature(1.0)
    assert iq_phase_error(t, i, -q) == pytest.approx(-179.0, abs=0.01)


def test_window_of_whole_cycles():
    t, i, q = quadrature(1.5, cycles=20)
    assert iq_phase_error(t, i, q, start=3.3 * PERIOD, stop=11.7 * PERIOD) == pytest.approx(1.5, abs=0.01)


def test_square_edges_with_unequal_rise_and_fall():
    t = np.arange(0.0, 10 * PERIOD, STEP)
    knots = np.arange(-PERIOD, 11 * PERIOD, PERIOD / 2)

    def square(delay):
        values = np.where(np.arange(len(knots)) % 2 == 0, -0.4, 0.4)
        return np.interp(t, knots + delay + np.where(values > 0, 30e-12, 0.0), values)

    i = square(10e-12)
    q = square(10e-12 + PERIOD / 4 + 4e-12)
    assert iq_phase_error(t, i, q) == pytest.approx(3.6, abs=0.05)


def test_flat_q_fails():
    t, i, _ = quadrature(0.0)
    with pytest.raises(ValueError, match="fundamental"):
        iq_phase_error(t, i, np.full_like(t, 0.01))


def test_q_at_another_frequency_fails():
    t, i, _ = quadrature(0.0)
    with pytest.raises(ValueError, match="fundamental"):
        iq_phase_error(t, i, smooth_clock(t * 0.5))


def test_missing_or_garbled_input_fails():
    t, i, q = quadrature(0.0)
    with pytest.raises(ValueError):
        iq_phase_error([], [], [])
    with pytest.raises(ValueError):
        iq_phase_error(t, i, q[:-5])
    bad = q.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError, match="nan"):
        iq_phase_error(t, i, bad)
    with pytest.raises(ValueError, match="rising edges"):
        iq_phase_error(t, i, q, start=0, stop=1.2 * PERIOD)
    with pytest.raises(ValueError, match="rising edges"):
        iq_phase_error(t, np.zeros_like(t), q)


def test_missing_cycle_fails():
    t, i, q = quadrature(0.0)
    i[(t > 4 * PERIOD) & (t < 6 * PERIOD)] = -0.4
    with pytest.raises(ValueError, match="missing edges"):
        iq_phase_error(t, i, q)


# duty

@pytest.mark.parametrize("share", [0.5, 0.45, 0.53])
def test_known_duty(share):
    t = np.arange(0.0, 10 * PERIOD, STEP)
    p = clock(t, 7e-12, share)
    assert duty(t, p, -p) == pytest.approx(share, abs=0.002)
    assert duty(t, p, np.zeros_like(t)) == pytest.approx(share, abs=0.002)


def test_duty_sides_swapped():
    t = np.arange(0.0, 10 * PERIOD, STEP)
    p = clock(t, 7e-12, 0.46)
    assert duty(t, -p, p) == pytest.approx(0.54, abs=0.002)


def test_duty_over_a_window():
    t = np.arange(0.0, 20 * PERIOD, STEP)
    p = clock(t, 7e-12, 0.47)
    assert duty(t, p, -p, start=2.5 * PERIOD, stop=15.2 * PERIOD) == pytest.approx(0.47, abs=0.002)


def test_duty_garbled_fails():
    t = np.arange(0.0, 10 * PERIOD, STEP)
    p = clock(t, 7e-12, 0.5)
    glitch = p.copy()
    glitch[(t > 3.1 * PERIOD) & (t < 3.15 * PERIOD)] *= -1
    with pytest.raises(ValueError):
        duty(t, glitch, -glitch)
    with pytest.raises(ValueError):
        duty(t, p, p)
    with pytest.raises(ValueError):
        duty(t[:10], p[:10], -p[:10])


# whole cycles and means

def test_whole_cycles_and_mean():
    t = np.arange(0.0, 10 * PERIOD, STEP)
    i = smooth_clock(t, 50e-12)
    edges = whole_cycles(t, i)
    assert edges[0] == pytest.approx(50e-12, abs=1e-14)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, PERIOD), abs=1e-14)
    ripple = 0.012 + 0.3 * np.sin(4 * np.pi * t / PERIOD + 0.7)
    assert cycle_mean(t, ripple, edges) == pytest.approx(0.012, abs=1e-5)
    assert cycle_mean(t, -ripple, edges) == pytest.approx(-0.012, abs=1e-5)


def test_mean_outside_trace_fails():
    t = np.arange(0.0, 10 * PERIOD, STEP)
    with pytest.raises(ValueError):
        cycle_mean(t, np.ones_like(t), [0.5 * PERIOD, 12 * PERIOD])
    with pytest.raises(ValueError):
        cycle_mean(t, np.ones_like(t), [PERIOD])
