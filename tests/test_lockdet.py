import re
from pathlib import Path

import numpy as np
import pytest

from lockdet import (case_figure, cycle_charge, delays_after, held_level, lock_timing, overlaps, renewal_figures,
                     renewals, static_offset)

VDD = 1.8
PERIOD = 6.4e-9
STEP = 5e-12


def pulses(t, starts, width, rise=30e-12):
    knots, values = [0.0], [0.0]
    for start in starts:
        knots += [start - rise / 2, start + rise / 2, start + width - rise / 2, start + width + rise / 2]
        values += [0.0, VDD, VDD, 0.0]
    knots.append(t[-1] + 1)
    values.append(0.0)
    return np.interp(t, knots, values)


def lock_waves(up_delay=0.35e-9, dn_delay=0.35e-9, reset_end=0.70e-9, sample=1.20e-9, fb_offset=0.0,
               phase_ok=None, cycles=7):
    t = np.arange(0, cycles * PERIOD, STEP)
    edges = 1e-9 + PERIOD * np.arange(cycles - 1)
    waves = {"time": t,
             "v(ref)": pulses(t, edges, PERIOD / 2),
             "v(fb)": pulses(t, edges + fb_offset, PERIOD / 2),
             "v(up)": pulses(t, edges + up_delay, reset_end - up_delay),
             "v(dn)": pulses(t, edges + fb_offset + dn_delay, reset_end - fb_offset - dn_delay),
             "v(xlock.sample_up)": pulses(t, edges + sample, 1e-9),
             "v(xlock.sample_dn)": pulses(t, edges + fb_offset + sample, 1e-9)}
    waves["v(phase_ok)"] = np.full_like(t, VDD) if phase_ok is None else phase_ok(t)
    return waves


# levels

def test_held_level():
    t = np.linspace(0, 10e-9, 101)
    assert held_level(t, np.full_like(t, VDD), VDD / 2, 2e-9) == 1
    assert held_level(t, np.zeros_like(t), VDD / 2, 2e-9) == 0
    assert held_level(t, np.where(t > 5e-9, VDD, 0), VDD / 2, 2e-9) is None
    assert held_level(t, np.where(t > 5e-9, VDD, 0), VDD / 2, 6e-9) == 1
    with pytest.raises(ValueError):
        held_level(t, np.zeros_like(t), VDD / 2, 20e-9)


def test_case_figure_toggling_fails_either_way():
    toggling = lambda t: np.where((t % PERIOD) > PERIOD / 2, VDD, 0.0)  # noqa: E731
    assert case_figure(lock_waves(phase_ok=toggling), VDD, 1) == 0
    assert case_figure(lock_waves(phase_ok=toggling), VDD, 0) == 1
    assert case_figure(lock_waves(), VDD, 1) == 1
    assert case_figure(lock_waves(phase_ok=lambda t: np.zeros_like(t)), VDD, 0) == 0


# reset pulse and sample delay

def test_overlaps_known_width_either_order():
    t = np.arange(0, 20e-9, STEP)
    up = pulses(t, [1e-9, 7.4e-9], 0.6e-9)
    dn = pulses(t, [1.2e-9, 7.6e-9], 0.4e-9)
    assert overlaps(t, up, dn, VDD / 2, 0) == pytest.approx([0.4e-9, 0.4e-9], abs=2e-12)
    assert overlaps(t, dn, up, VDD / 2, 0) == pytest.approx([0.4e-9, 0.4e-9], abs=2e-12)
    with pytest.raises(ValueError):
        overlaps(t, up, np.zeros_like(t), VDD / 2, 0)


def test_delays_after():
    assert delays_after([1e-9, 7.4e-9], [2.2e-9, 8.6e-9], 0) == pytest.approx([1.2e-9, 1.2e-9])
    with pytest.raises(ValueError):
        delays_after([5e-9], [2e-9], 0)
    with pytest.raises(ValueError):
        delays_after([1e-9], [2e-9], 3e-9)


def test_lock_timing_known_answer():
    timing = lock_timing(lock_waves(), VDD)
    assert timing["reset_s"] == pytest.approx(0.35e-9, abs=3e-12)
    assert timing["sample_up_s"] == pytest.approx(1.20e-9, abs=3e-12)
    assert timing["sample_dn_s"] == pytest.approx(1.20e-9, abs=3e-12)
    assert timing["margin_s"] == pytest.approx(0.50e-9, abs=3e-12)


def test_lock_timing_worst_side_either_way():
    for offset in (40e-12, -40e-12):
        timing = lock_timing(lock_waves(fb_offset=offset, reset_end=0.70e-9 + max(offset, 0)), VDD)
        assert timing["margin_s"] == pytest.approx(0.50e-9 - abs(offset), abs=3e-12)


def test_lock_timing_missing_column():
    waves = lock_waves()
    del waves["v(xlock.sample_dn)"]
    with pytest.raises(ValueError):
        lock_timing(waves, VDD)


# charge a cycle and the static offset

def charge_waves(charge_per_cycle, cycles=8):
    t = np.arange(0, cycles * PERIOD, STEP)
    edges = 1e-9 + PERIOD * np.arange(cycles - 1)
    width = 0.4e-9
    current = pulses(t, edges, width) / VDD * charge_per_cycle / width
    return {"time": t, "v(ref)": pulses(t, edges, PERIOD / 2), "i(vmeter)": current}


def test_cycle_charge_known_answer_and_sign():
    assert cycle_charge(charge_waves(10e-15), VDD) == pytest.approx(10e-15, rel=0.01)
    assert cycle_charge(charge_waves(-4e-15), VDD) == pytest.approx(-4e-15, rel=0.01)


def test_cycle_charge_too_short():
    waves = charge_waves(10e-15, cycles=4)
    with pytest.raises(ValueError):
        cycle_charge(waves, VDD)


def test_cycle_charge_reads_nothing_after_the_last_edge():
    waves = charge_waves(10e-15)
    waves["i(vmeter)"] = waves["i(vmeter)"] * (1 + waves["time"] / PERIOD)
    last_edge = 1e-9 + PERIOD * 6
    full = cycle_charge(waves, VDD)
    cut = waves["time"] <= last_edge + 0.2e-9
    assert cycle_charge({name: values[cut] for name, values in waves.items()}, VDD) == full
    early = waves["time"] <= last_edge - 0.2e-9
    assert abs(cycle_charge({name: values[early] for name, values in waves.items()}, VDD) - full) > 0.1 * full


def test_static_offset():
    # 400 uA a second of offset, 8 fC of extra up charge at zero offset: the feedback must lead by 20 ps
    assert static_offset(8e-15, 8e-15 + 400e-6 * 20e-12, 20e-12) == pytest.approx(-20e-12)
    assert static_offset(-8e-15, -8e-15 + 400e-6 * 20e-12, 20e-12) == pytest.approx(20e-12)
    with pytest.raises(ValueError):
        static_offset(8e-15, 0.0, 20e-12)


# phase_ok's renewal against clk_cfg

def renewal_waves(change_after_ref, changes=(2, 4), clock_delay=0.4e-9, cycles=7):
    """Reference, clk_cfg toggling clock_delay after each rising reference edge, and phase_ok
    changing change_after_ref after the rising reference edges of the given cycles."""
    t = np.arange(0, cycles * PERIOD, STEP)
    edges = 1e-9 + PERIOD * np.arange(cycles - 1)
    level, knots, values = 0.0, [0.0], [0.0]
    for edge in edges:
        knots += [edge + clock_delay - 15e-12, edge + clock_delay + 15e-12]
        values += [level, VDD - level]
        level = VDD - level
    clock = np.interp(t, knots, values)
    level, knots, values = VDD, [0.0], [VDD]
    for index in changes:
        change = edges[index] + change_after_ref
        knots += [change - 15e-12, change + 15e-12]
        values += [level, VDD - level]
        level = VDD - level
    knots.append(t[-1] + 1)
    values.append(level)
    return {"time": t, "v(ref)": pulses(t, edges, PERIOD / 2), "v(clk_cfg)": clock,
            "v(phase_ok)": np.interp(t, knots, values)}


def test_renewal_on_the_falling_edge():
    # renewed 0.25 ns after the falling reference edge: 3.45 ns after the rising edge, 3.05 ns
    # after its clk_cfg edge and 3.35 ns before the next one
    found = renewals(renewal_waves(PERIOD / 2 + 0.25e-9), VDD)
    assert found["margin_s"] == pytest.approx([3.05e-9, 3.05e-9], abs=3e-12)
    assert found["after_fall_s"] == pytest.approx([0.25e-9, 0.25e-9], abs=3e-12)
    assert found["clock_s"] == pytest.approx(0.4e-9, abs=3e-12)


def test_renewal_on_the_rising_edge_fails_the_margin():
    # renewed 1.1 ns after the same rising edge as clk_cfg, as the cell did before
    found = renewals(renewal_waves(1.1e-9), VDD)
    assert found["margin_s"] == pytest.approx([0.7e-9, 0.7e-9], abs=3e-12)


def test_renewal_figures_smallest_of_either_order():
    early = renewal_waves(PERIOD / 2 + 0.25e-9)
    late = renewal_waves(PERIOD / 2 + 1.5e-9)
    for cases in ({"swing": early, "lock": late}, {"swing": late, "lock": early}):
        assert renewal_figures(cases, VDD)["margin_s"] == pytest.approx(2.1e-9, abs=3e-12)
        assert renewal_figures(cases, VDD)["changes"] == 4


def test_renewal_figures_need_changes_in_the_swing_case():
    with pytest.raises(ValueError):
        renewal_figures({"swing": renewal_waves(PERIOD / 2, changes=(3,))}, VDD)
    with pytest.raises(ValueError):
        renewal_figures({"lock": renewal_waves(PERIOD / 2)}, VDD)


def test_renewal_needs_a_running_clk_cfg():
    waves = renewal_waves(PERIOD / 2)
    waves["v(clk_cfg)"] = np.zeros_like(waves["time"])
    with pytest.raises(ValueError):
        renewals(waves, VDD)
    del waves["v(clk_cfg)"]
    with pytest.raises(ValueError):
        renewals(waves, VDD)


# run lengths of the decks

def deck_runs(name):
    text = (Path(__file__).resolve().parent.parent / "benches" / name).read_text()
    values = dict(re.findall(r"(\w+)=([\d.]+)n\b", text.split(".control")[0]))
    stops = [float(stop) * 1e-9 for stop in re.findall(r"^tran 20p ([\d.]+)n$", text, re.MULTILINE)]
    return float(values["period"]) * 1e-9, float(values["first"]) * 1e-9, stops


@pytest.mark.parametrize("name, runs, after", [("lockdet.sp", 9, 2e-9), ("lockdet_offset.sp", 2, 0.2e-9)])
def test_runs_end_after_the_last_edge_they_read(name, runs, after):
    period, first, stops = deck_runs(name)
    assert len(stops) == runs
    for stop in stops:
        last_edge = first + period * np.floor((stop - first) / period + 1e-9)
        assert last_edge == pytest.approx(40.4e-9)
        assert stop - last_edge == pytest.approx(after, abs=1e-15)
