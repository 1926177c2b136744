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


def block_response(moment, tau, ring, stop, block=1e-9):
    """Overshoot (%) and settling (s) of the step response 1 - exp(-t / tau) cos(2 pi ring t) read as
    the envelope reads it, from its mean over each whole block of the record."""
    t = np.arange(0.0, stop, 1e-12)
    response = np.where(t >= moment, 1 - np.exp(-(t - moment) / tau) * np.cos(2 * np.pi * ring * (t - moment)), 0.0)
    starts = np.arange(0.0, stop - block + 1e-15, block)
    means = np.array([response[(t >= start) & (t < start + block)].mean() for start in starts])
    after = starts >= moment
    outside = np.flatnonzero(after & (np.abs(means - 1) > amp_step.SETTLE_BAND))
    return 100 * (means[after].max() - 1), starts[outside[-1]] + block - moment


def crest_overshoot(tau, ring):
    """Overshoot (%) of 1 - exp(-t / tau) cos(w t) at its first crest, where tan(w t) = -1 / (w tau)."""
    w = 2 * np.pi * ring
    crest = (np.pi - np.arctan(1 / (w * tau))) / w
    return 100 * np.exp(-crest / tau) * abs(np.cos(w * crest))


def test_ringing_step_known_overshoot():
    # 125 MHz ring with 20 ns: 82.0% at the crest, which the 1 ns blocks read as 75.5%
    waves = stepped_tank(0.60, 0.62, 60e-9, 20e-9, 260e-9, ring=125e6)
    starts, swings = amp_step.envelope(waves)
    _, _, step, overshoot, settling = amp_step.step_figures(starts, swings, 60e-9, waves["time"][-1])
    expected, expected_settling = block_response(60e-9, 20e-9, 125e6, waves["time"][-1])
    assert crest_overshoot(20e-9, 125e6) == pytest.approx(82.0, abs=0.1)
    assert expected == pytest.approx(75.5, abs=0.2)
    assert overshoot == pytest.approx(expected, rel=0.02)
    assert settling == pytest.approx(expected_settling, abs=1e-9)
    assert step == pytest.approx(0.02, rel=0.01)


def test_ringing_step_near_the_row():
    # 25 MHz ring with 9.5 ns: 15.0% at the crest, slow enough that the blocks read it whole
    waves = stepped_tank(0.60, 0.62, 60e-9, 9.5e-9, 360e-9, ring=25e6)
    starts, swings = amp_step.envelope(waves)
    _, _, _, overshoot, settling = amp_step.step_figures(starts, swings, 60e-9, waves["time"][-1])
    expected, expected_settling = block_response(60e-9, 9.5e-9, 25e6, waves["time"][-1])
    assert crest_overshoot(9.5e-9, 25e6) == pytest.approx(15.0, abs=0.1)
    assert overshoot == pytest.approx(crest_overshoot(9.5e-9, 25e6), rel=0.02)
    assert overshoot == pytest.approx(expected, rel=0.02)
    assert settling == pytest.approx(expected_settling, abs=1e-9)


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
