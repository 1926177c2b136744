from pathlib import Path

import numpy as np
import pytest

from measure import read_wrdata
from transistor import (END_NODES, LOCK_CYCLES, REF_PERIOD, RUN_MARGIN, TANK_KICK, Runner, earliest_lock, end_state,
                        ending_parts, kicked_nodes, local_gain_fit, lock_point, locked_run, matched_errors, model_cycles,
                        phase_agreement, pre_step_drift, retuned, still_settling, tuning_gains, vctrl_per_phase)

CASES = Path(__file__).resolve().parent / "cases"

VDD = 1.8


def table(step=60e6, centre_band=6, centre=5.0e9, kvco=150e6):
    """Fitted table with band `centre_band` crossing `centre` at the window centre."""
    params = {"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35, "fit_mid_ratio": 1.0}
    for band in range(16):
        mid = centre + (centre_band - band) * step
        params[f"fit_f_b{band}_lo"] = mid - kvco * 0.5
        params[f"fit_f_b{band}_mid"] = mid
        params[f"fit_f_b{band}_hi"] = mid + kvco * 0.5
    return params


def test_lock_point_at_the_centre():
    band, vctrl, slope = lock_point(table(), VDD)
    assert (band, vctrl, slope) == (6, pytest.approx(0.85), pytest.approx(150e6))


@pytest.mark.parametrize("offset, band, vctrl", [(30e6, 6, 0.65), (-20e6, 6, 0.9833), (40e6, 7, 0.9833)])
def test_lock_point_nearest_the_centre(offset, band, vctrl):
    found = lock_point(table(centre=5.0e9 + offset), VDD)
    assert found[0] == band
    assert found[1] == pytest.approx(vctrl, abs=1e-3)


def test_lock_point_uses_the_curve_it_lands_on():
    # band 6's mean slope is 150 MHz/V and its centre slope 0.8 of that, 120 MHz/V, which also joins
    # its centre and top points, so its upper half is straight
    params = table()
    params["fit_mid_ratio"] = 0.8
    params["fit_f_b6_hi"] = 5.0e9 + 50e6
    params["fit_f_b6_lo"] = 5.0e9 - 100e6
    params["fit_f_b6_mid"] = 5.0e9 - 10e6
    band, vctrl, slope = lock_point(params, VDD)
    assert band == 6
    assert slope == pytest.approx(120e6)
    assert vctrl == pytest.approx(0.85 + 10e6 / 120e6)


def test_lock_point_falling_curve():
    params = table(step=-60e6, kvco=-150e6)
    band, vctrl, slope = lock_point(params, VDD)
    assert (band, slope) == (6, pytest.approx(-150e6))


def test_lock_point_of_a_lock_band_fit():
    # band 7's curve alone, with the other bands' centres: the band is the fit's, even where band 6
    # would meet the target nearer the centre
    params = {key: value for key, value in table(centre=5.0e9 + 20e6).items()
              if key.endswith("_mid") or key.startswith("fit_f_b7_") or not key.startswith("fit_f_")}
    params["fit_lock_band"] = 7
    band, vctrl, slope = lock_point(params, VDD)
    assert (band, slope) == (7, pytest.approx(150e6))
    assert vctrl == pytest.approx(0.85 + 40e6 / 150e6)


def test_lock_point_out_of_reach():
    with pytest.raises(ValueError, match="no band of the fitted table reaches"):
        lock_point(table(centre=6.0e9, step=10e6), VDD)
    with pytest.raises(ValueError, match="fit has no fit_f_b0"):
        lock_point({"fit_win_lo": 0.35, "fit_win_mid": 0.85, "fit_win_hi": 1.35, "fit_mid_ratio": 1.0}, VDD)


def model_result(settle_cycles, cycles=160, final=-3e-12):
    edges = 6.4e-9 * (np.arange(cycles) + 0.75)
    errors = np.full(cycles, final)
    errors[:settle_cycles] = final + 40e-12 * (-1.0) ** np.arange(settle_cycles)
    return {"ref_edges": edges, "phase_error": errors}


@pytest.mark.parametrize("settle, expected", [(10, LOCK_CYCLES), (45, 65), (80, 100)])
def test_model_cycles_cover_settling_and_the_lock_window(settle, expected):
    assert model_cycles(model_result(settle), None) == expected + RUN_MARGIN


def test_model_cycles_fail_when_the_model_has_not_settled():
    with pytest.raises(ValueError, match="has not settled"):
        model_cycles(model_result(150), None)
    broken = model_result(10)
    broken["phase_error"] = broken["phase_error"][:-1]
    with pytest.raises(ValueError, match="differ in length"):
        model_cycles(broken, None)


# run length of the whole loop

PERIOD = 6.4e-9


def clock(t, rises, rise_time=20e-12):
    knots, values = [], []
    for edge in rises:
        knots += [edge - rise_time / 2, edge + rise_time / 2,
                  edge + PERIOD / 2 - rise_time / 2, edge + PERIOD / 2 + rise_time / 2]
        values += [0.0, VDD, VDD, 0.0]
    return np.interp(t, knots, values)


def stepped_loop(tau, cycles=90, step=100e-12, final=-5e-12):
    """Reference stepped ahead at its fifth edge, feedback error decaying from the step to `final`."""
    t = np.arange(0.0, (cycles + 5.5) * PERIOD, 2e-12)
    ref_edges = 1e-9 + PERIOD * np.arange(cycles + 5)
    errors = np.full(len(ref_edges), final)
    after = np.arange(len(ref_edges)) >= 4
    elapsed = ref_edges[after] - ref_edges[4]
    errors[after] = final + (step - final) * np.exp(-elapsed / tau)
    ref_edges[after] -= step
    fb_edges = ref_edges + errors
    waves = {"time": t, "v(ref)": clock(t, ref_edges), "v(fb)": clock(t, fb_edges), "v(vctrl)": np.full_like(t, 0.9)}
    return waves, ref_edges[4]


def test_run_goes_on_while_the_error_settles():
    waves, first = stepped_loop(tau=50e-9)
    assert not still_settling(waves, first, VDD)
    waves, first = stepped_loop(tau=300e-9)
    assert still_settling(waves, first, VDD)


def test_run_goes_on_until_the_lock_window_is_there():
    waves, first = stepped_loop(tau=50e-9, cycles=40)
    assert still_settling(waves, first, VDD)


def test_run_goes_on_with_vctrl_outside_the_window():
    waves, first = stepped_loop(tau=50e-9)
    waves["v(vctrl)"] = np.full_like(waves["time"], 1.5)
    assert still_settling(waves, first, VDD)


def settling_errors(counts, first=3e-9):
    """Edge times a period apart from `first` and a phase error of 30 ps at the edges of `counts`,
    2 ps elsewhere."""
    edges = first + REF_PERIOD * np.arange(120)
    errors = np.full(len(edges), 2e-12)
    errors[list(counts)] = 30e-12
    return edges, errors, first


def test_earliest_lock_after_the_last_wide_edge():
    edges, errors, first = settling_errors([10, 64])
    assert earliest_lock(edges, errors, first) == 64 + LOCK_CYCLES + 1
    assert earliest_lock(edges[:70], errors[:70], first) == 64 + LOCK_CYCLES + 1


def test_earliest_lock_reads_a_fall_as_a_rise():
    edges, errors, first = settling_errors([64])
    assert earliest_lock(edges, -errors, first) == 64 + LOCK_CYCLES + 1


def test_earliest_lock_within_the_limit():
    edges, errors, first = settling_errors([64])
    # 28 ps apart is wide, 14 ps (half of it) is not
    assert earliest_lock(edges, 0.5 * errors, first) == LOCK_CYCLES
    assert earliest_lock(edges, errors, first, limit=14e-12) == 64 + LOCK_CYCLES + 1


def test_earliest_lock_counts_from_the_first_edge():
    edges, errors, first = settling_errors([64])
    assert earliest_lock(edges, errors, first + 10 * REF_PERIOD) == 54 + LOCK_CYCLES + 1
    assert earliest_lock(edges, errors, first, cycles=60) == 64 + 60 + 1


@pytest.mark.parametrize("change", ["short", "nan", "empty"])
def test_earliest_lock_fails_on_bad_input(change):
    edges, errors, first = settling_errors([64])
    if change == "short":
        errors = errors[:-1]
    elif change == "nan":
        errors[5] = np.nan
    else:
        first = edges[-1] + 10 * REF_PERIOD
    with pytest.raises(ValueError):
        earliest_lock(edges, errors, first)


# tuning gain of the whole deck

def test_tuning_gain_of_a_lagging_oscillator():
    # vctrl steps by 50 mV at the stepped edge; the oscillator follows with 60 of 150 MHz/V at once
    # and the rest with a 20 ns lag
    step_at, cycles = 5 * PERIOD, 10
    t = np.arange(0.0, (cycles + 7) * PERIOD, 1e-11)
    vctrl = 0.9 + 0.05 * (t >= step_at)
    gain = 60e6 + 90e6 * (1 - np.exp(-np.clip(t - step_at, 0, None) / 20e-9))
    frequency = 5.0e9 + gain * (vctrl - 0.9)
    phase = np.concatenate(([0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(t)))) / 32
    fb_edges = np.interp(np.arange(1, int(phase[-1])), phase, t)
    waves = {"time": t, "v(vctrl)": vctrl, "v(fb)": clock(t, fb_edges)}
    ref_edges = fb_edges[fb_edges >= step_at][:cycles + 1] - 50e-12
    gains = tuning_gains(waves, ref_edges, cycles, VDD)
    assert len(gains) == cycles
    assert np.all(np.diff(gains) > 0)
    assert 60e6 < gains[0] < 100e6
    assert gains[-1] == pytest.approx(150e6, rel=0.05)


# pauses of a run in ngspice's pipe mode

RC_DECK = """* rc charged by a square wave, with the loop deck's breakpoint and vectors
.include "case.spice"
.include "stops.spice"
vin in 0 pulse(0 1 0 1n 1n 50n 100n)
r1 in out 1k
c1 out 0 10p
.tran 1n {tstop}
.control
set num_threads=1
set wave_vectors = ( v(in) v(out) )
save $wave_vectors
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt $wave_vectors
.endc
.end
"""


def test_run_pauses_and_goes_on(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK)
    pauses = []

    def next_stop(waves):
        pauses.append(waves["time"][-1])
        return None if len(pauses) == 3 else pauses[-1] + 200e-9

    runner = Runner(tmp_path)
    waves = runner.run_until(str(deck), "rc", {"tstop": 2e-6}, {}, 300e-9, next_stop)
    assert pauses == [pytest.approx(300e-9, abs=2e-9), pytest.approx(500e-9, abs=2e-9),
                      pytest.approx(700e-9, abs=2e-9)]
    assert waves["time"][-1] == pytest.approx(700e-9, abs=2e-9)
    assert np.all(np.diff(waves["time"]) > 0)
    assert runner.cpu["rc"] >= 0


def test_run_with_a_parameter_error_fails_without_waiting(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "rc.sp"
    deck.write_text(RC_DECK.replace("c1 out 0 10p", "c1 out 0 {missing_value}"))
    with pytest.raises(ValueError, match="ngspice failed in rc"):
        Runner(tmp_path).run_until(str(deck), "rc", {"tstop": 2e-6}, {}, 300e-9, lambda waves: None)


# end state of a chain pass and the presets of the passes after it

def test_end_state_is_the_time_mean_of_the_last_span():
    # the slice carries a 5 GHz swing and ctap falls by 20 mV at 30 ns; the steps are 4 ps from
    # 16 to 20 ns and 20 ps elsewhere, so a mean over the points would weight 16 to 20 ns five times
    record = read_wrdata(CASES / "chain_record.txt")
    state = end_state(record, span=6.4e-9)
    assert set(state) == {"vctrl", "xtop.xfilter.zero", "xtop.xvco.ctap", "xtop.xvco.xvaractor.slice_p1"}
    assert state["xtop.xvco.xvaractor.slice_p1"] == pytest.approx(0.55, abs=1e-6)
    assert state["xtop.xvco.ctap"] == pytest.approx(0.99)
    assert state["vctrl"] == pytest.approx(0.9, abs=1e-5)
    wide = end_state(record, span=24e-9)
    assert wide["xtop.xvco.ctap"] == pytest.approx((14 * 1.01 + 10 * 0.99) / 24, abs=1e-5)


def test_end_state_fails_on_a_short_record_or_a_current():
    record = read_wrdata(CASES / "chain_record.txt")
    with pytest.raises(ValueError, match="shorter than its end span"):
        end_state(record, span=50e-9)
    record["i(vvdd)"] = np.zeros_like(record["time"])
    with pytest.raises(ValueError, match="not a node voltage"):
        end_state(record)


def test_the_first_pass_hands_on_every_node_the_vco_bench_presets():
    import vco

    handed = set(END_NODES)
    for column in vco.SLOW_NODES:
        assert "xtop." + column[2:-1] in handed
    assert {"vctrl", "xtop.xfilter.zero"} <= handed
    assert not any(".xcp." in node or ".xbias." in node or ".xdiv" in node for node in handed)


def test_kicked_nodes_follow_their_taps():
    signs = kicked_nodes(6)
    assert signs["xtop.xvco.xvaractor.slice_p3"] == 1 and signs["xtop.xvco.xvaractor.slice_n3"] == -1
    # the pair's gates are cross-coupled, so gate_p follows tap_n
    assert signs["xtop.xvco.xcore.gate_p"] == -1 and signs["xtop.xvco.xcore.gate_n"] == 1
    # band 6 closes the switches of bits 1 and 2, whose drains then hold no charge of their own
    drains = sorted(node for node in signs if ".xbank." in node)
    assert drains == [f"xtop.xvco.xbank.drain_{side}{bit}" for side in "np" for bit in (0, 3)]
    assert not any(".xbank." in node for node in kicked_nodes(15))
    assert all(node in END_NODES for node in kicked_nodes(0))


def end_of_pass():
    return {"vctrl": 0.9067, "xtop.xfilter.zero": 0.9065, "xtop.xvco.ctap": 0.9928,
            "xtop.xvco.xvaractor.well_low": 0.1479, "xtop.xvco.xvaractor.slice_p1": 0.5512,
            "xtop.xvco.xvaractor.slice_n1": 0.5514, "xtop.xvco.xcore.ci": 1.1737}


def test_retune_moves_vctrl_the_filter_and_the_nodes_that_follow():
    end = end_of_pass()
    presets = retuned(end, 0.002, 0.004, {"xtop.xvco.xvaractor.well_low": 0.0011, "xtop.xvco.ctap": -0.0003})
    assert presets["vctrl"] == pytest.approx(0.9067 + 0.002 - 0.004)
    assert presets["xtop.xfilter.zero"] == pytest.approx(0.9065 + 0.002)
    assert presets["xtop.xvco.xvaractor.well_low"] == pytest.approx(0.1490)
    assert presets["xtop.xvco.xcore.ci"] == end["xtop.xvco.xcore.ci"]
    # the tank is kicked about the moved centre tap, with the phase detector's reset held
    assert presets["xtop.tap_p"] == pytest.approx(0.9925 + TANK_KICK)
    assert presets["xtop.tap_n"] == pytest.approx(0.9925 - TANK_KICK)
    assert presets["xtop.xpfd.rst_b"] == 0.0
    assert end == end_of_pass()


def test_retune_moves_the_kicked_nodes_with_their_taps():
    kicks = {"xtop.xvco.xvaractor.slice_p1": 1, "xtop.xvco.xvaractor.slice_n1": -1}
    presets = retuned(end_of_pass(), 0.0, 0.0, kicks=kicks, kick=0.01)
    assert presets["xtop.xvco.xvaractor.slice_p1"] == pytest.approx(0.5612)
    assert presets["xtop.xvco.xvaractor.slice_n1"] == pytest.approx(0.5414)
    assert presets["vctrl"] == pytest.approx(0.9067)


def test_retune_fails_on_a_node_the_pass_did_not_record():
    with pytest.raises(ValueError, match="no node xtop.xvco.xcore.vgb to move"):
        retuned(end_of_pass(), 0.001, 0.0, {"xtop.xvco.xcore.vgb": 0.001})
    with pytest.raises(ValueError, match="no node xtop.xvco.xbank.drain_p0 to kick"):
        retuned(end_of_pass(), 0.0, 0.0, kicks={"xtop.xvco.xbank.drain_p0": 1})
    short = end_of_pass()
    del short["xtop.xfilter.zero"]
    with pytest.raises(ValueError, match="no node xtop.xfilter.zero"):
        retuned(short, 0.0, 0.0)


# drift before the step

def edges_before(count=12, step_edge=100e-9):
    return step_edge - REF_PERIOD * np.arange(count, 0, -1), step_edge


def test_drift_of_a_straight_walk():
    times, step_edge = edges_before()
    errors = -0.5e-12 * np.arange(len(times)) + 2e-12
    assert pre_step_drift(times, errors, step_edge) == pytest.approx(-0.5e-12, rel=1e-6)
    assert pre_step_drift(times, -errors, step_edge) == pytest.approx(0.5e-12, rel=1e-6)


def test_drift_reads_the_last_four_cycles_only():
    # flat for eight edges, then 0.4 ps a cycle; the stepped edge and those after it are left out
    times, step_edge = edges_before()
    errors = np.concatenate([np.zeros(7), 0.4e-12 * np.arange(1, 6)])
    after = step_edge + REF_PERIOD * np.arange(3)
    times, errors = np.concatenate([times, after]), np.concatenate([errors, [100e-12, 98e-12, 95e-12]])
    assert pre_step_drift(times, errors, step_edge) == pytest.approx(0.4e-12, rel=1e-6)


def test_drift_fails_on_missing_or_garbled_edges():
    times, step_edge = edges_before()
    errors = np.zeros(len(times))
    with pytest.raises(ValueError, match="not a period apart"):
        pre_step_drift(np.delete(times, -2), np.delete(errors, -2), step_edge)
    with pytest.raises(ValueError, match="not a period apart"):
        pre_step_drift(times[:-1], errors[:-1], step_edge)
    with pytest.raises(ValueError, match="needed for the drift"):
        pre_step_drift(times[-3:], errors[-3:], step_edge)
    with pytest.raises(ValueError, match="nan or inf"):
        pre_step_drift(times, np.where(np.arange(len(times)) == 10, np.nan, errors), step_edge)
    with pytest.raises(ValueError, match="differ in shape"):
        pre_step_drift(times, errors[1:], step_edge)


def test_twin_errors_are_taken_at_the_same_edges():
    times, _ = edges_before()
    twin = np.arange(len(times)) * 1e-12
    assert matched_errors(times[3:], np.zeros(9), times, twin) == pytest.approx(twin[3:])
    with pytest.raises(ValueError, match="differ from the stepped run"):
        matched_errors(times + 5e-12, np.zeros(len(times)), times, twin)


# phase-error agreement

def loop_response(pump=1.0, cycles=10, step=100e-12, zero=0.15, integral=0.02):
    """Phase error after a reference step of a charge-pump loop in difference form: the pump's
    charge in each cycle sets vctrl's proportional and integral parts, which advance the feedback
    by the next edge. `pump` scales the current."""
    errors, held = [step], 0.0
    for _ in range(cycles):
        held += pump * integral * errors[-1]
        errors.append(errors[-1] - pump * zero * errors[-1] - held)
    return np.array(errors)


def test_agreement_of_equal_loops_and_a_known_difference():
    response = loop_response()
    assert phase_agreement(response, response, 100e-12) == 0.0
    shifted = response.copy()
    shifted[4] += 5e-12
    # judged against the step, not the largest sample
    assert phase_agreement(response * 0.8, shifted * 0.8, 100e-12) == pytest.approx(4.0)
    assert phase_agreement(shifted, response, 100e-12) == pytest.approx(5.0)


def test_agreement_catches_twice_the_pump_current():
    error = phase_agreement(loop_response(), loop_response(pump=2.0), 100e-12)
    assert 20 < error < 60
    assert phase_agreement(loop_response(pump=2.0), loop_response(), 100e-12) == pytest.approx(error)


def test_agreement_of_a_swapped_sign():
    response = loop_response()
    assert phase_agreement(response, -response, 100e-12) == pytest.approx(200.0)
    assert phase_agreement(response, -response, -100e-12) == pytest.approx(200.0)


def test_agreement_fails_on_garbled_responses():
    response = loop_response()
    with pytest.raises(ValueError, match="differ in shape"):
        phase_agreement(response, response[:-1], 100e-12)
    with pytest.raises(ValueError, match="nan or inf"):
        phase_agreement(response, np.where(np.arange(len(response)) == 3, np.inf, response), 100e-12)
    with pytest.raises(ValueError, match="at least two samples"):
        phase_agreement(response[:1], response[:1], 100e-12)
    with pytest.raises(ValueError, match="the step is"):
        phase_agreement(response, response, 0.0)


# vctrl per unit of phase error

def test_vctrl_per_phase_of_a_known_integrator():
    response = loop_response()
    gain = 4e8
    deviation = gain * np.cumsum(response)[:-1]
    assert vctrl_per_phase(deviation, response) == pytest.approx(gain)
    assert vctrl_per_phase(2 * deviation, response) == pytest.approx(2 * gain)
    assert vctrl_per_phase(-deviation, response) == pytest.approx(-gain)


def test_vctrl_per_phase_fails_on_garbled_input():
    response = loop_response()
    with pytest.raises(ValueError, match="vctrl samples against"):
        vctrl_per_phase(np.ones(len(response) + 1), response)
    with pytest.raises(ValueError, match="nan or inf"):
        vctrl_per_phase(np.full(len(response) - 1, np.nan), response)
    with pytest.raises(ValueError, match="flat"):
        vctrl_per_phase(np.ones(5), np.zeros(6))


# the model on the start's local gain

def lock_band_fit():
    params = {key: value for key, value in table().items()
              if key.endswith("_mid") or key.startswith("fit_f_b6_") or not key.startswith("fit_f_")}
    params.update(fit_lock_band=6, fit_mid_ratio=0.9)
    params.update({f"fit_f_lock_{name}": params[f"fit_f_b6_{name}"] for name in ("lo", "mid", "hi")})
    return params


@pytest.mark.parametrize("vctrl, gain", [(0.85, 127.2e6), (0.91, 127.2e6), (0.78, 160e6)])
def test_local_gain_sets_the_slope_at_the_point(tmp_path, vctrl, gain):
    import loopgain

    params = lock_band_fit()
    changed = local_gain_fit(tmp_path, params, 6, vctrl, gain)
    assert loopgain.vco_point(changed, 6, vctrl)[1] == pytest.approx(gain, rel=1e-9)
    for end in (0.35, 1.35):
        assert loopgain.vco_point(changed, 6, end)[0] == pytest.approx(loopgain.vco_point(params, 6, end)[0])
    assert params["fit_mid_ratio"] == 0.9
    assert f"fit_mid_ratio={changed['fit_mid_ratio']:.9g}" in (tmp_path / "fit.spice").read_text()


def test_local_gain_needs_the_lock_band_fit(tmp_path):
    with pytest.raises(ValueError, match="lock-band fit of band 5"):
        local_gain_fit(tmp_path, lock_band_fit(), 5, 0.85, 127.2e6)
    with pytest.raises(ValueError, match="lock-band fit"):
        local_gain_fit(tmp_path, table(), 6, 0.85, 127.2e6)
    with pytest.raises(ValueError, match="no positive centre slope"):
        local_gain_fit(tmp_path, lock_band_fit(), 6, 0.85, -50e6)


class CaseOnly:
    """A runner that keeps the locked run's parameters and stops before ngspice."""

    def run(self, deck, name, case, presets, record=()):
        self.case = case
        raise RuntimeError("no simulation")

    run_until = None


def locked_case(offset):
    runner = CaseOnly()
    fb = 10e-9 + REF_PERIOD * np.arange(15)
    with pytest.raises(RuntimeError):
        locked_run(runner, VDD, 6, ({}, fb, 0.9, 1e8), 10, "ten_cycles", offset=offset)
    return runner.case, fb


def test_reference_meets_the_feedback_edges_without_an_offset():
    case, fb = locked_case(0.0)
    assert [case[f"fb_e{index}"] for index in range(12)] == pytest.approx(list(fb[-12:]), abs=1e-18)
    assert case["ref_edge"] == pytest.approx(fb[-1], abs=1e-18)
    assert case["step_at"] == pytest.approx(fb[-1] + 0.75 * REF_PERIOD, abs=1e-18)


@pytest.mark.parametrize("offset", [-9e-12, 5e-12])
def test_reference_leads_the_feedback_by_the_static_offset(offset):
    # feedback after reference by `offset` in lock: every reference edge sits offset before the feedback's
    plain, _ = locked_case(0.0)
    case, _ = locked_case(offset)
    for key in [f"fb_e{index}" for index in range(12)] + ["ref_edge", "ref_start", "step_at", "tstop"]:
        assert case[key] - plain[key] == pytest.approx(-offset, abs=1e-18), key


class StoppedPart:
    def __init__(self):
        self.stopped = False

    def stop(self):
        self.stopped = True


def test_a_failing_bench_ends_every_part_it_started():
    parts = [StoppedPart(), StoppedPart()]

    def runs(folder, vdd, params, started):
        started.extend(parts)
        raise OSError("handle is closed")

    with pytest.raises(OSError):
        ending_parts(runs, None, VDD, {})
    assert all(part.stopped for part in parts)


def test_a_bench_that_ends_well_stops_nothing():
    parts = [StoppedPart()]
    ending_parts(lambda folder, vdd, params, started: started.extend(parts), None, VDD, {})
    assert not parts[0].stopped
