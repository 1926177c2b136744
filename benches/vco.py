#!/usr/bin/env python3
"""VCO bench: tuning curve of every band over the control window, and start-up in band 0."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

from measure import crossings, read_wrdata  # noqa: E402

ROOT = HERE.parent
VCO = ROOT / "circuits" / "vco.spice"

BANDS = 16
TARGET_LOW = 4.90e9
TARGET_HIGH = 5.10e9
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
KVCO_STEP = 0.1
Q_NOMINAL = 11
Q_STARTUP = 10

# Each point starts from the operating point, so the run must outlast the
# common-mode loop's recovery from the start-up shift (40 to 60 ns).
RUN = 64e-9
WINDOW = 8e-9
STEP = 4e-12
STARTUP_RUN = 80e-9
# 18 uA for 50 ps leaves about 1 mV across the taps
STARTUP_KICK = 18e-6
STARTUP_KICK_V = 1e-3
KICK_END = 80e-12
MIN_AMPLITUDE = 0.1


def env(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"vco: {name} is not set")
    return value


def bench_circuit(vdd):
    return f"""
vsupply vdd 0 {vdd}
ibias vdd ibias 20u
ven en 0 {vdd}
vband0 band0 0 {{band0}}
vband1 band1 0 {{band1}}
vband2 band2 0 {{band2}}
vband3 band3 0 {{band3}}
.param band0=0 band1=0 band2=0 band3=0 control={vdd / 2}

* control voltage through the loop filter's resistor and shunt capacitor
vcontrol vcontrol 0 {{control}}
rcontrol vcontrol vctrl 10k
ccontrol vctrl 0 1.6p

.param qcoil={Q_NOMINAL}
xvco tap_p tap_n vctrl band0 band1 band2 band3 ibias en vdd 0 vco q={{qcoil}}

* divider load, its own 20 uA unit, outputs into their next stages' input estimate
idiv vdd ibias_div 20u
xdiv tap_p tap_n i_p i_n q_p q_n ibias_div en vdd 0 div2_iq
ci_p i_p 0 40f
ci_n i_n 0 40f
cq_p q_p 0 40f
cq_n q_n 0 40f

* differential kick so the tank leaves its operating point at once
ikick tap_p tap_n pulse(0 {{kick}} 20p 10p 10p 40p)
.param kick=2m
"""


def main():
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    rundir = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    rundir.mkdir(parents=True, exist_ok=True)

    top = vdd - WINDOW_TOP_MARGIN
    centre = 0.5 * (WINDOW_LOW + top)
    controls = [WINDOW_LOW, centre - KVCO_STEP / 2, centre + KVCO_STEP / 2, top]

    runs = []
    control = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
               "save v(tap_p) v(tap_n) v(xvco.ctap)"]
    # alterparam and reset start every point from a fresh operating point, since
    # an operating point solved from the previous run's end state can be wrong
    for band in range(BANDS):
        for bit in range(4):
            level = vdd if band >> bit & 1 else 0
            control.append(f"alterparam band{bit}={level}")
        for index, vc in enumerate(controls):
            path = rundir / f"band{band:02d}_v{index}.txt"
            runs.append((band, index, path))
            control += [f"alterparam control={vc:.4f}",
                        "reset",
                        f"tran {STEP:g} {RUN:g} {RUN - 2 * WINDOW:g} {STEP:g}",
                        f"wrdata {path} v(tap_p) v(tap_n) v(xvco.ctap)",
                        "destroy all"]

    # start-up in band 0 at the window top, coil Q at its low end, 1 mV kick
    startup = rundir / "startup.txt"
    control += [f"alterparam band{bit}=0" for bit in range(4)]
    control += [f"alterparam qcoil={Q_STARTUP}",
                f"alterparam kick={STARTUP_KICK:g}",
                f"alterparam control={top:.4f}",
                "reset",
                f"tran {STEP:g} {STARTUP_RUN:g} 0 {STEP:g}",
                f"wrdata {startup} v(tap_p) v(tap_n)",
                "destroy all",
                "quit"]

    deck = rundir / "vco.sp"
    deck.write_text(f"""* VCO tuning curves and start-up
.include "{header}"
.include "{netlist}"
.include "{VCO}"
{bench_circuit(vdd)}
.control
{chr(10).join(control)}
.endc
.end
""")
    log = rundir / "vco.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=rundir, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"vco: ngspice exited with {result.returncode}, see {log}")

    # frequency, amplitude and settling of every point
    freq = np.zeros((BANDS, len(controls)))
    amplitude = np.zeros((BANDS, len(controls)))
    drift = 0.0
    for band, index, path in runs:
        waves = read_wrdata(path)
        t = waves["time"]
        vd = waves["v(tap_p)"] - waves["v(tap_n)"]
        edges = crossings(t, vd, 0.0)
        late = edges[edges >= t[-1] - WINDOW]
        early = edges[edges < t[-1] - WINDOW]
        swing = np.abs(vd[t >= t[-1] - WINDOW]).max()
        if len(late) < 10 or len(early) < 10 or swing < MIN_AMPLITUDE:
            sys.exit(f"vco: band {band} at {controls[index]:.3f} V does not oscillate ({path})")
        f_late = (len(late) - 1) / (late[-1] - late[0])
        f_early = (len(early) - 1) / (early[-1] - early[0])
        freq[band, index] = f_late
        amplitude[band, index] = swing
        drift = max(drift, abs(f_late - f_early))

    low, below, above, high = (freq[:, i] for i in range(4))
    centre_f = 0.5 * (below + above)
    kvco = (above - below) / KVCO_STEP
    overlap = high[1:] - low[:-1]
    # bands the search can pick: their range touches the target span
    lock = (high >= TARGET_LOW) & (low <= TARGET_HIGH)
    if not lock.any():
        sys.exit("vco: no band reaches the 4.90 to 5.10 GHz span")

    figures = {
        "fmin_ghz": freq.min() / 1e9,
        "fmax_ghz": freq.max() / 1e9,
        "fmin_band": int(np.argmin(low)),
        "overlap_min_mhz": overlap.min() / 1e6,
        "reach_up_mhz": (high - centre_f).min() / 1e6,
        "reach_down_mhz": (centre_f - low).min() / 1e6,
        "reach_up_lock_mhz": (high - centre_f)[lock].min() / 1e6,
        "reach_down_lock_mhz": (centre_f - low)[lock].min() / 1e6,
        "kvco_min_mhz_per_v": kvco.min() / 1e6,
        "kvco_max_mhz_per_v": kvco.max() / 1e6,
        "step_max_mhz": (centre_f[:-1] - centre_f[1:]).max() / 1e6,
        "drift_max_mhz": drift / 1e6,
        "amp_min_v": amplitude.min(),
        "amp_max_v": amplitude.max(),
    }
    for band in range(BANDS):
        figures[f"fcentre_b{band}_ghz"] = centre_f[band] / 1e9
        figures[f"kvco_b{band}_mhz_per_v"] = kvco[band] / 1e6
        figures[f"flow_b{band}_ghz"] = low[band] / 1e9
        figures[f"fhigh_b{band}_ghz"] = high[band] / 1e9

    # start-up: envelope from the kick to 90% of its final value
    waves = read_wrdata(startup)
    t = waves["time"]
    vd = waves["v(tap_p)"] - waves["v(tap_n)"]
    period = 1 / freq[0, 3]
    starts = np.arange(KICK_END, t[-1] - period, period)
    envelope = np.array([np.abs(vd[(t >= a) & (t < a + period)]).max() for a in starts])
    final = envelope[-5:].mean()
    growing = np.nonzero(envelope < 0.9 * final)[0]
    settled = len(growing) > 0 and growing[-1] < len(envelope) - 10
    startup_ok = int(envelope[0] < 3 * STARTUP_KICK_V and final > 2 * MIN_AMPLITUDE and settled)
    figures["startup_kick_mv"] = envelope[0] * 1e3
    figures["startup_amp_v"] = final
    figures["startup_ok"] = startup_ok
    figures["startup_ns"] = (starts[growing[-1] + 1] if len(growing) else 0.0) * 1e9

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"vco: {error}")
