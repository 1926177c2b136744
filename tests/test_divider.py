import numpy as np
import pytest

import divider

HEADER = """* tt
.include /pdk/combined/continuous/parameters_fet_tt.spice
.include /pdk/combined/continuous/parameters_res_nom.spice
.include /pdk/combined/continuous/parameters_cap_nom.spice
.include /pdk/combined/continuous/models_resistors.spice
.include /pdk/combined/rescap/res_typical__cap_typical.spice
.include /pdk/combined/rescap/res_typical__cap_typical__lin.spice
.temp 27
.param vdd=1.8
"""


def chain(ratio=32, tank_hz=5.0e9, stop=40e-9, step=8e-12, vdd=1.8, swings=(0.5, 0.5, 0.5, 0.5), grown=0.0):
    """A tank at tank_hz whose swing grows from nothing until `grown`, four divider outputs at half of
    it with the given swings, and a feedback clock at tank_hz / ratio (none for ratio 0)."""
    t = np.arange(0.0, stop, step)
    envelope = np.clip(t / grown, 0.0, 1.0) if grown else np.ones(len(t))
    tank = 0.3 * envelope * np.sin(2 * np.pi * tank_hz * t)
    waves = {"time": t, "v(tap_p)": 1.0 + tank, "v(tap_n)": 1.0 - tank}
    for (name, shift), swing in zip([("v(i_p)", 0.0), ("v(i_n)", np.pi), ("v(q_p)", np.pi / 2), ("v(q_n)", -np.pi / 2)],
                                    swings):
        waves[name] = 1.5 + 0.5 * swing * np.sin(np.pi * tank_hz * t + shift)
    phase = np.sin(2 * np.pi * tank_hz / ratio * t + 0.3) if ratio else np.full(len(t), -1.0)
    waves["v(fb)"] = np.where(phase > 0, vdd, 0.0)
    return waves


def test_crossed_header_moves_every_passive_line_both_ways():
    low = divider.crossed_header(HEADER, -1)
    assert "parameters_res_low.spice" in low and "parameters_cap_low.spice" in low
    assert "rescap/res_low__cap_low.spice" in low and "rescap/res_low__cap_low__lin.spice" in low
    assert "nom" not in low and "typical" not in low
    high = divider.crossed_header(HEADER, 1)
    assert "parameters_res_high.spice" in high and "rescap/res_high__cap_high__lin.spice" in high
    assert "low" not in high
    assert "parameters_fet_tt.spice" in high and ".temp 27" in high
    assert divider.crossed_header(HEADER, None) == HEADER


def test_crossed_header_moves_a_corner_that_is_already_crossed():
    slow = HEADER.replace("res_nom", "res_high").replace("cap_nom", "cap_high").replace("res_typical__cap_typical",
                                                                                        "res_high__cap_high")
    low = divider.crossed_header(slow, -1)
    assert "high" not in low and low.count("_low") == 6
    typical = divider.crossed_header(slow, 0)
    assert "high" not in typical
    assert "parameters_res_nom.spice" in typical and "parameters_cap_nom.spice" in typical
    assert "rescap/res_typical__cap_typical__lin.spice" in typical


def test_crossed_header_fails_on_a_header_without_its_passive_lines():
    with pytest.raises(ValueError, match="passive corner"):
        divider.crossed_header(HEADER.replace("parameters_cap_nom.spice", "parameters_other.spice"), -1)
    with pytest.raises(ValueError, match="passive corner"):
        divider.crossed_header("* empty\n", 1)
    with pytest.raises(ValueError, match="passives must be"):
        divider.crossed_header(HEADER, 2)


@pytest.mark.parametrize("ratio", [32, 16, 64])
def test_divide_ratio_reads_the_ratio(ratio):
    waves = chain(ratio, stop=70e-9)
    assert divider.divide_ratio(waves, 10e-9, 70e-9, 1.8) == pytest.approx(ratio, abs=0.01)


def test_divide_ratio_is_zero_without_feedback_edges():
    assert divider.divide_ratio(chain(0), 0.0, 40e-9, 1.8) == 0.0


def test_divide_ratio_fails_on_missing_or_short_input():
    waves = chain()
    del waves["v(fb)"]
    with pytest.raises(ValueError, match="no column"):
        divider.divide_ratio(waves, 0.0, 40e-9, 1.8)
    with pytest.raises(ValueError, match="too few points"):
        divider.divide_ratio(chain(), 39.99e-9, 40e-9, 1.8)
    waves = chain()
    waves["v(tap_p)"] = np.full(len(waves["time"]), 1.0)
    waves["v(tap_n)"] = np.full(len(waves["time"]), 1.0)
    with pytest.raises(ValueError, match="rising edges"):
        divider.divide_ratio(waves, 0.0, 40e-9, 1.8)


def test_output_swing_picks_the_smallest_output_in_either_order():
    volts, name = divider.output_swing(chain(swings=(0.5, 0.1, 0.4, 0.3)), 10e-9, 40e-9)
    assert volts == pytest.approx(0.1, rel=0.01) and name == "v(i_n)"
    volts, name = divider.output_swing(chain(swings=(0.3, 0.4, 0.1, 0.5)), 10e-9, 40e-9)
    assert volts == pytest.approx(0.1, rel=0.01) and name == "v(q_p)"


def test_output_swing_fails_on_a_missing_output():
    waves = chain()
    del waves["v(q_n)"]
    with pytest.raises(ValueError, match="no column"):
        divider.output_swing(waves, 10e-9, 40e-9)


def test_judge_waits_for_the_window_after_the_swing_holds():
    judge = divider.Judge()
    assert judge(chain(stop=90e-9, grown=80e-9), False) is None
    assert judge.held_at is None
    assert judge(chain(stop=130e-9, grown=80e-9), False) is None
    assert judge.held_at == pytest.approx(130e-9, abs=10e-12)
    assert judge(chain(stop=150e-9, grown=80e-9), False) is None
    assert judge(chain(stop=165e-9, grown=80e-9), False) == pytest.approx(165e-9, abs=10e-12)


def test_judge_ends_at_the_ceiling_without_a_settled_swing():
    judge = divider.Judge()
    waves = chain(stop=90e-9, grown=80e-9)
    assert judge(waves, True) == pytest.approx(waves["time"][-1])
    assert judge.held_at is None
