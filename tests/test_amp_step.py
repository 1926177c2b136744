import numpy as np
import pytest

import amp_step


def stepped_tank(before, after, moment, tau, stop, ring=0.0, frequency=5.3e9, step=4e-12):
    t = np.arange(0.0, stop, step)
    rise = np.where(t >= moment, 1 - np.exp(-(t - moment) / tau) * np.cos(2 * np.pi * ring * (t - moment)), 0.0)
    swing = before + (after - before) * rise
    vd = swing * np.sin(2 * np.pi * frequency * t)
    return {"time": t, "v(tap_p)": 1.0 + vd / 2, "v(tap_n)": 1.0 - vd / 2}


def test_envelope_reads_a_steady_swing():
    starts, swings = amp_step.envelope(stepped_tank(0.6, 0.6, 10e-9, 5e-9, 30e-9))
    assert np.abs(swings - 0.6).max() < 1e-4


def test_first_order_step_has_no_overshoot():
    waves = stepped_tank(0.60, 0.62, 60e-9, 5e-9, 160e-9)
    starts, swings = amp_step.envelope(waves)
    before, final, step, overshoot, settling = amp_step.step_figures(starts, swings, 60e-9, waves["time"][-1])
    assert step == pytest.approx(0.02, rel=0.02)
    assert overshoot < 1
    # within 10% of the step after about 2.3 time constants, read in 1 ns blocks
    assert 10e-9 <= settling <= 14e-9


def test_ringing_step_shows_its_overshoot():
    waves = stepped_tank(0.60, 0.62, 60e-9, 20e-9, 260e-9, ring=125e6)
    starts, swings = amp_step.envelope(waves)
    _, _, _, overshoot, settling = amp_step.step_figures(starts, swings, 60e-9, waves["time"][-1])
    assert overshoot > 40
    assert settling > 30e-9


def test_falling_swing_fails():
    waves = stepped_tank(0.62, 0.60, 60e-9, 5e-9, 160e-9)
    starts, swings = amp_step.envelope(waves)
    with pytest.raises(ValueError):
        amp_step.step_figures(starts, swings, 60e-9, waves["time"][-1])


def test_modulation_of_a_modulated_swing():
    t = np.arange(0.0, 100e-9, 4e-12)
    swing = 0.6 * (1 + 0.005 * np.sin(2 * np.pi * 100e6 * t))
    vd = swing * np.sin(2 * np.pi * 5.3e9 * t)
    starts, swings = amp_step.envelope({"time": t, "v(tap_p)": 1 + vd / 2, "v(tap_n)": 1 - vd / 2})
    assert amp_step.modulation(starts, swings, t[-1]) == pytest.approx(1.0, abs=0.1)
