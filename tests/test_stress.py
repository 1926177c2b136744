import numpy as np
import pytest

import stress


def tank_record(step, peak=1.9, frequency=5e9, stop=4e-9):
    """A drain riding 0.6 V about 1.3 V against a grounded gate, its crests half a step from the
    samples, and a quiet device beside it."""
    t = np.arange(0.0, stop, step)
    phase = np.pi / 2 - np.pi * frequency * step
    return {"time": t, "drain": 1.3 + (peak - 1.3) * np.sin(2 * np.pi * frequency * t + phase),
            "gate": np.zeros(len(t)), "quiet": np.full(len(t), 0.9)}


DEVICES = [("xvco.xbank.m1", ["drain", "gate", "0", "0"]), ("xvco.r1", ["quiet", "0"])]


@pytest.mark.parametrize("step", [4e-12, 8e-12])
def test_crest_stress_reads_the_peak_between_samples(step):
    volts, path, pair = stress.crest_stress(tank_record(step), DEVICES)
    assert volts == pytest.approx(1.9, abs=0.1e-3)
    assert path == "xvco.xbank.m1"
    assert set(pair) == {"drain", "gate"} or set(pair) == {"drain", "0"}


def test_crest_stress_is_not_below_the_samples():
    waves = tank_record(8e-12)
    samples = waves["drain"].max()
    volts, _, _ = stress.crest_stress(waves, DEVICES)
    assert samples < volts < samples + 5e-3


def test_crest_stress_picks_the_worse_device_in_either_order():
    waves = tank_record(8e-12)
    waves["quiet"] = np.full(len(waves["time"]), 1.95)
    for devices in (DEVICES, DEVICES[::-1]):
        volts, path, _ = stress.crest_stress(waves, devices)
        assert path == "xvco.r1" and volts == pytest.approx(1.95)


def test_crest_stress_reads_a_record_that_ends_on_its_largest_value():
    waves = tank_record(8e-12)
    waves["quiet"] = np.linspace(0.0, 1.92, len(waves["time"]))
    volts, path, _ = stress.crest_stress(waves, DEVICES)
    assert path == "xvco.r1" and volts == pytest.approx(1.92)


def test_crest_stress_fails_on_a_missing_or_short_column():
    waves = tank_record(8e-12)
    with pytest.raises(ValueError, match="no column"):
        stress.crest_stress(waves, [("xvco.m2", ["drain", "missing"])])
    waves["gate"] = waves["gate"][:-1]
    with pytest.raises(ValueError, match="points"):
        stress.crest_stress(waves, DEVICES)
    with pytest.raises(ValueError, match="no devices"):
        stress.crest_stress(tank_record(8e-12), [])


def test_partition_judges_the_tank_divider_and_detector_enable_only():
    devices = [("xvco.xbank.xm10", ["a", "b"]), ("xdiv.xm3", ["a", "b"]), ("xdiv2.xm3", ["a", "b"]),
               ("xdet.xm24", ["a", "b"]), ("xdet.xm33", ["a", "b"]), ("xbias.xm7", ["a", "b"]),
               ("xtspc.xm5", ["a", "b"])]
    for order in (devices, devices[::-1]):
        judged, other = stress.partition(order)
        assert sorted(path for path, _ in judged) == ["xdet.xm24", "xdiv.xm3", "xvco.xbank.xm10"]
        assert sorted(path for path, _ in other) == ["xbias.xm7", "xdet.xm33", "xdiv2.xm3", "xtspc.xm5"]
