"""Block fit at one corner: the parameters of the behavioural model, from the corner's own runs."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares
from scipy.signal import lfilter

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))

import iqmeasure  # noqa: E402
from parts import children_cpu, run_parts  # noqa: E402
from measure import column, crossings, read_wrdata  # noqa: E402

BANDS = 16
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
WINDOW_NAMES = ("lo", "mid", "hi")
CONTROL_TOLERANCE = 1e-3

# I/Q run: the divider is driven at 5.0 GHz through half the tank's 173 ohm at the taps, around the
# 1.0 V centre tap, with the swing that the VCO table's run gave in the band nearest 5.0 GHz at the
# window centre.
CLOCK = 5.0e9
TAP_DC = 1.0
TAP_OHMS = 86.5
SWING_SPAN = 4e-9
MIN_SWING = 0.1
TRIM_MID = 16
TRIM_CODES = (16, 24, 8)
TRIM_FIRST = 16e-9
TRIM_DWELL = 5e-9
TRIM_SETTLE = 1.8e-9
TRIM_EDGE = 50e-12

# Tuning lag run: the band nearest 5.0 GHz at the window centre, started from the VCO table's end
# state, once as it is and once with vctrl stepped up behind the filter's R and C2. The difference of
# the two runs cancels the drift that both share after the preset.
LAG_STEP = 0.05
LAG_AT = 12e-9
LAG_EDGE = 100e-12
LAG_STOP = 120e-9
LAG_SAVE = 4e-9
LAG_GRID = 20e-12
# The centre gain as a share of the band's mean slope; outside this the curve would fold
MID_RATIO_RANGE = (0.5, 1.5)
LAG_SMOOTH = 2e-9
LAG_WORST_PS = 1.0
LAG_PRESETS = {"ctap": "v(xvco.ctap)", "vgb": "v(xvco.xcore.vgb)", "ctl": "v(xvco.xcore.ctl)",
               "ci": "v(xvco.xcore.ci)"}

# Run folder of the VCO table and the index of its window-centre control: the tank model's centres,
# or the centres-only run of a lock-band fit
TABLE_RECORD = ("vco_table", 0)
CENTRES_RECORD = ("vco_centres", 0)
LOCK_ENDS = "vco_lock"

# Tank model of the VCO table: every band at the window centre, and these bands at both ends
TANK_ENDS = "vco_table_ends"
TANK_END_BANDS = (0, 15)
TANK_WORST_MHZ = 5.0

# A lock-band fit measures the centres of CENTRE_BANDS first, in one stepped run, and then
# CENTRE_MORE bands further on the side of any neighbour of the nearest band that it has not
# measured. The centres fall by about 50 MHz a band, so the band nearest 5.0 GHz with both
# neighbours measured is the nearest of all 16.
CENTRE_BANDS = range(3, 8)
CENTRE_MORE = 3

# What each bench's fit measures. The settle and loop benches read the band centres, the lock band's
# curve, the pump, the filter and the tuning lag; the model and logic benches read all of it.
SCOPES = ("all", "lock")

# Comparator run: auto-zero for three cycles of clk_cfg, then a differential ramp of 2 mV over 40
# decisions, driven through a copy of the averager's last stage
CMP_PERIOD = 12.8e-9
CMP_EDGE = 100e-12
CMP_AZ_CYCLES = 3
CMP_DECISIONS = 40
CMP_SPAN = 2e-3
CMP_SIDE = 3

# An ngspice run that printed any of these failed, whatever its exit code
FAILED_RUN = re.compile(r"^\s*error\b|\berror:|doanalyses:|simulation\(s\) aborted|timestep too small|"
                        r"no such vector|fatal", re.IGNORECASE | re.MULTILINE)


class Run:
    """One plain deck from benches/, run in the corner's folder with its own setup include."""

    def __init__(self, folder, name, parameters, outputs, includes=()):
        self.folder = Path(folder)
        self.includes = list(includes)
        self.name = name
        self.deck = HERE / f"fit_{name}.sp"
        self.setup = self.folder / f"fit_{name}_setup.spice"
        self.log = self.folder / f"fit_{name}.log"
        self.outputs = [self.folder / output for output in outputs]
        self.parameters = parameters

    def fail(self, reason):
        raise ValueError(f"fit: {reason} (deck {self.deck}, log {self.log})")

    def run(self):
        header = os.environ.get("SIGNOFF_HEADER")
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise ValueError("fit: SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
        lines = [f'.include "{header}"', f'.include "{netlist}"'] + [f'.include "{path}"' for path in self.includes]
        lines += [f".param {name}={value:.9g}" for name, value in self.parameters.items()]
        self.folder.mkdir(parents=True, exist_ok=True)
        self.setup.write_text("\n".join(lines) + "\n")
        for output in self.outputs:
            output.unlink(missing_ok=True)

        with open(self.log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", str(self.deck)], cwd=self.folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        text = self.log.read_text(errors="replace")
        if result.returncode != 0:
            self.fail(f"ngspice exited with {result.returncode}")
        failed = FAILED_RUN.search(text)
        if failed:
            line = text[text.rfind("\n", 0, failed.start()) + 1:text.find("\n", failed.end())]
            self.fail(f"ngspice reported {line.strip()!r}")
        missing = [str(output) for output in self.outputs if not output.is_file()]
        if missing:
            self.fail(f"no output {', '.join(missing)}")
        try:
            return [read_wrdata(str(output)) for output in self.outputs]
        except ValueError as error:
            self.fail(str(error))


def window(vdd):
    top = vdd - WINDOW_TOP_MARGIN
    return (WINDOW_LOW, 0.5 * (WINDOW_LOW + top), top)


def finite(name, value, positive=False):
    value = float(value)
    if not np.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"fit: {name} = {value} is not a {'positive ' if positive else ''}finite number")
    return value


# loop filter

def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2 + s * r * c1 * c2))


def filter_fit(frequency, impedance):
    """R, C1 and C2 of a series R-C1 branch in parallel with C2, by least squares on the
    relative complex error over the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape or len(frequency) < 10:
        raise ValueError(f"fit: filter sweep needs at least 10 points of equal shape, not "
                         f"{frequency.shape} and {impedance.shape}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("fit: nan or inf in the filter sweep")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("fit: filter sweep frequencies must be positive and rising")
    if np.any(impedance.imag >= 0):
        raise ValueError("fit: filter impedance is not capacitive across the sweep")

    # starting point from the asymptotes: all capacitance at the bottom, C2 alone at the top
    total = -1 / (2 * np.pi * frequency[0] * impedance[0].imag)
    c2 = -1 / (2 * np.pi * frequency[-1] * impedance[-1].imag)
    r = float(np.max(impedance.real))
    if not (total > c2 > 0 and r > 0):
        raise ValueError(f"fit: filter sweep does not look second order (C {total:.3g}, C2 {c2:.3g}, R {r:.3g})")
    start = np.log([r, total - c2, c2])

    def residual(logs):
        error = (filter_impedance(frequency, *np.exp(logs)) - impedance) / np.abs(impedance)
        return np.concatenate((error.real, error.imag))

    result = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.05:
        raise ValueError(f"fit: filter model misses the sweep by {100 * worst:.1f}% at worst")
    r, c1, c2 = np.exp(result.x)
    return float(r), float(c1), float(c2), worst


def measure_filter(folder, vdd, tank):
    """R, C1 and C2 at vctrl as the loop has it: C2 takes up the pump's, the monitor's and the
    varactor's capacitance on vctrl (about 0.7 pF at tt)."""
    run = Run(folder, "filter", {"vbias": window(vdd)[1], "vdd": vdd, "tank": tank}, ["fit_filter.txt"])
    (waves,) = run.run()
    impedance = column(waves, "zre") + 1j * column(waves, "zim")
    try:
        r, c1, c2, worst = filter_fit(column(waves, "frequency"), impedance)
    except ValueError as error:
        run.fail(str(error))
    return {"fit_r": r, "fit_c1": c1, "fit_c2": c2}


# window monitor

def threshold(sweep, output, level):
    """The one sweep value at which output crosses level."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float) - level
    if sweep.ndim != 1 or sweep.shape != output.shape or len(sweep) < 2:
        raise ValueError("fit: threshold sweep and output differ in shape or are too short")
    if not (np.all(np.isfinite(sweep)) and np.all(np.isfinite(output))):
        raise ValueError("fit: nan or inf in a threshold sweep")
    index = np.flatnonzero(np.sign(output[:-1]) * np.sign(output[1:]) < 0)
    index = np.concatenate((index, np.flatnonzero(output == 0)))
    if len(index) != 1:
        raise ValueError(f"fit: {len(index)} crossings of {level:g} V in the sweep, expected one")
    i = int(index[0])
    if output[i] == 0:
        return float(sweep[i])
    fraction = output[i] / (output[i] - output[i + 1])
    return float(sweep[i] + fraction * (sweep[i + 1] - sweep[i]))


def measure_monitor(folder, vdd):
    run = Run(folder, "monitor", {}, ["fit_monitor_up.txt", "fit_monitor_down.txt"])
    up, down = run.run()
    figures = {}
    for name, flag in (("fit_vc_low", "v(vc_low)"), ("fit_vc_high", "v(vc_high)")):
        try:
            rising = threshold(column(up, "v-sweep"), column(up, flag), vdd / 2)
            falling = -threshold(column(down, "negated"), column(down, flag), vdd / 2)
        except ValueError as error:
            run.fail(f"{flag}: {error}")
        figures[name] = 0.5 * (rising + falling)
    if not WINDOW_LOW / 2 < figures["fit_vc_low"] < figures["fit_vc_high"] < vdd:
        run.fail(f"thresholds out of order: low {figures['fit_vc_low']:.4f} V, high {figures['fit_vc_high']:.4f} V")
    return figures


# I/Q path and detector

def iq_windows():
    """(code, start, stop) of each trim code's measuring window in the I/Q run."""
    ends = [TRIM_FIRST + index * TRIM_DWELL for index in range(len(TRIM_CODES))]
    return [(code, end - TRIM_DWELL + TRIM_SETTLE, end) for code, end in zip(TRIM_CODES, ends)]


def iq_figures(waves, windows):
    """Phase error and mean XOR output at each trim code, and the fitted trim and detector lines."""
    t = column(waves, "time")
    i_diff = column(waves, "v(oi_p)") - column(waves, "v(oi_n)")
    q_diff = column(waves, "v(oq_p)") - column(waves, "v(oq_n)")
    xor = column(waves, "v(xdet.out_p)") - column(waves, "v(xdet.out_n)")
    codes, errors, means = [], [], []
    for code, start, stop in windows:
        codes.append(code)
        errors.append(iqmeasure.iq_phase_error(t, i_diff, q_diff, start, stop))
        means.append(iqmeasure.cycle_mean(t, xor, iqmeasure.whole_cycles(t, i_diff, start, stop)))
    codes, errors, means = np.array(codes), np.array(errors), np.array(means)
    if TRIM_MID not in codes or len(set(codes)) < 2 or np.ptp(errors) < 0.1:
        raise ValueError(f"fit: trim codes {codes.tolist()} give errors {np.round(errors, 3).tolist()} deg, "
                         f"too little spread for a slope")
    slope = np.polyfit(codes - TRIM_MID, errors, 1)[0]
    gain, offset = np.polyfit(errors, means, 1)
    return {
        "fit_iq_mid": float(errors[codes == TRIM_MID][0]),
        "fit_trim_slope": float(slope),
        "fit_det_gain": float(gain),
        "fit_det_offset": float(offset),
    }, codes, errors, means


def nearest_band(table):
    """The band whose frequency at the window centre is nearest 5.0 GHz; a table of one column holds
    the centres alone."""
    table = np.asarray(table)
    return int(np.argmin(np.abs(table[:, 1 if table.shape[1] > 1 else 0] - CLOCK)))


def tank_dc(folder, table, record=TABLE_RECORD):
    """The centre tap's DC over the end of the VCO table's run in the band nearest 5.0 GHz at the
    window centre, read from the table's own run file."""
    band = nearest_band(table)
    try:
        value = end_state(folder, band, {"ctap": LAG_PRESETS["ctap"]}, record)["ctap"]
    except ValueError as error:
        raise ValueError(f"fit: tank DC of band {band}: {error}") from None
    print(f"fit_tank_dc = {value:.4g}")
    return value


def record_path(folder, band, record=TABLE_RECORD):
    name, control = record
    return Path(folder) / name / f"b{band:02d}_c{control}.txt"


def end_state(folder, band, nodes, record=TABLE_RECORD):
    """Node voltages averaged over the last 2 ns of the VCO table's run of a band at the window
    centre, read from the table's own run file."""
    record = read_wrdata(str(record_path(folder, band, record)))
    t = column(record, "time")
    tail = t >= t[-1] - 2e-9
    return {name: float(column(record, node)[tail].mean()) for name, node in nodes.items()}


def tap_swing(folder, table):
    """Differential peak swing at the taps over the end of the VCO table's run in the band nearest
    5.0 GHz at the window centre. The table's own run files are read, so no VCO run is repeated."""
    band = nearest_band(table)
    path = record_path(folder, band)
    try:
        waves = read_wrdata(str(path))
        t = column(waves, "time")
        tail = t >= t[-1] - SWING_SPAN
        difference = (column(waves, "v(tap_p)") - column(waves, "v(tap_n)"))[tail]
    except ValueError as error:
        raise ValueError(f"fit: tap swing of band {band}: {error}") from None
    swing = 0.5 * float(difference.max() - difference.min())
    if tail.sum() < 100 or swing < MIN_SWING:
        raise ValueError(f"fit: tap swing of band {band} is {swing:.3f} V over {tail.sum()} points of {path}")
    return band, swing


def measure_iq(folder, vdd, swing):
    windows = iq_windows()
    parameters = {"tap_dc": TAP_DC, "swing": swing, "fclk": CLOCK, "rtap": TAP_OHMS, "edge": TRIM_EDGE,
                  "t_b": TRIM_FIRST, "t_c": TRIM_FIRST + TRIM_DWELL, "t_stop": windows[-1][2]}
    parameters.update({f"code_{letter}": code for letter, code in zip("abc", TRIM_CODES)})
    run = Run(folder, "iq", parameters, ["fit_iq.txt"])
    (waves,) = run.run()
    try:
        figures, codes, errors, means = iq_figures(waves, windows)
    except ValueError as error:
        run.fail(str(error))
    for code, error, mean in zip(codes, errors, means):
        print(f"fit_iq_error_code{code} = {error:.6g}")
        print(f"fit_det_mean_code{code} = {mean:.6g}")
    return figures, detector_level(waves, windows[-1])


def detector_level(waves, last_window):
    """Common-mode level of the XOR outputs over the last window, where the averager settles to."""
    t = column(waves, "time")
    _, start, stop = last_window
    inside = (t >= start) & (t <= stop)
    if inside.sum() < 10:
        raise ValueError("fit: too few points in the last I/Q window for the detector level")
    level = 0.5 * (column(waves, "v(xdet.out_p)") + column(waves, "v(xdet.out_n)"))
    return float(level[inside].mean())


# tuning lag

def lowpass(values, step, tau):
    """First-order lag of a signal on a uniform grid, starting from its first value."""
    values = np.asarray(values, dtype=float)
    alpha = step / tau
    out, _ = lfilter([0.0, alpha], [1.0, alpha - 1.0], values, zi=[(1 - alpha) * values[0]])
    out[0] = values[0]
    return out


def lag_figures(still, stepped, step_at):
    """Settled gain (Hz/V), its immediate share and the shares and time constants of two lagged
    parts, fitted to the phase that the stepped run gains on the still one after the step."""
    try:
        edges = [crossings(waves["time"], column(waves, "v(tap_p)") - column(waves, "v(tap_n)"), 0.0, "rise")
                 for waves in (still, stepped)]
        controls = [column(waves, "v(vctrl)") for waves in (still, stepped)]
    except (KeyError, ValueError) as error:
        raise ValueError(f"fit: lag runs unreadable: {error}") from None
    count = min(len(edges[0]), len(edges[1]))
    if count < 100:
        raise ValueError(f"fit: {count} tank edges in the lag runs, too few")
    before = edges[0][:count] < step_at
    if before.sum() < 10 or np.max(np.abs(edges[1][:count][before] - edges[0][:count][before])) > 1e-13:
        raise ValueError("fit: the lag runs differ before the step")
    times = edges[0][:count]
    lead = edges[0][:count] - edges[1][:count]
    frequency = 1 / np.median(np.diff(edges[0][before]))

    # control difference on a uniform grid, averaged over ten tank cycles against the ripple
    grid = np.arange(times[0], times[-1], LAG_GRID)
    difference = np.interp(grid, stepped["time"], controls[1]) - np.interp(grid, still["time"], controls[0])
    width = max(int(round(LAG_SMOOTH / LAG_GRID)), 1)
    padded = np.concatenate((np.zeros(width), difference, np.full(width, difference[-width:].mean())))
    difference = np.convolve(padded, np.ones(width) / width, "same")[width:-width]
    if not np.ptp(difference) > 1e-3:
        raise ValueError(f"fit: vctrl moved {np.ptp(difference) * 1e3:.2f} mV in the lag runs, no step")

    # shares: fast, then the rest split between the short and the long lag
    def parts(values):
        gain, fast, split, short, long = values
        return np.exp(gain), fast, (1 - fast) * split, (1 - fast) * (1 - split), np.exp(short), np.exp(long)

    def predicted(values):
        gain, fast, first, second, short, long = parts(values)
        shift = gain * (fast * difference + first * lowpass(difference, LAG_GRID, short)
                        + second * lowpass(difference, LAG_GRID, long))
        phase = np.concatenate(([0.0], np.cumsum(0.5 * (shift[1:] + shift[:-1])) * LAG_GRID)) / frequency
        return np.interp(times, grid, phase)

    def residual(values):
        return (predicted(values) - lead) * 1e12

    # a few starting points, since the two lags can trade places and shares
    span = times[-1] - step_at
    gain = np.ptp(lead) * frequency / max(np.ptp(difference) * span, 1e-12)
    lower = [np.log(1e6), 0.0, 0.0, np.log(1e-9), np.log(1e-9)]
    upper = [np.log(2e9), 1.0, 1.0, np.log(1e-6), np.log(1e-6)]
    fits = [least_squares(residual, (np.log(gain), 0.4, 0.5, np.log(short), np.log(long)), bounds=(lower, upper),
                          xtol=1e-10, ftol=1e-12, max_nfev=400)
            for short, long in ((5e-9, 40e-9), (15e-9, 80e-9), (30e-9, 150e-9))]
    result = min(fits, key=lambda item: item.cost)
    gain, fast, first, second, short, long = (float(value) for value in parts(result.x))
    if short > long:
        first, second, short, long = second, first, long, short
    worst = float(np.max(np.abs(result.fun)))
    if worst > LAG_WORST_PS:
        raise ValueError(f"fit: lag model misses the phase by {worst:.2f} ps at worst")
    # The long lag may run past the record (about 150 ns at ss, 125 C), but not far past it
    if second > 0.05 and long > 2 * span:
        raise ValueError(f"fit: lag time constant {long * 1e9:.0f} ns is over twice the "
                         f"{span * 1e9:.0f} ns after the step")
    return {"gain": gain, "fast": fast, "short_share": first, "short": short, "long_share": second,
            "long": long, "worst_ps": worst}


def lag_run(folder, vdd, band, controls, record=TABLE_RECORD):
    """The tuning lag of a band at the window centre, from its end state in the VCO table's run."""
    try:
        presets = end_state(folder, band, LAG_PRESETS, record)
    except ValueError as error:
        raise ValueError(f"fit: end state of band {band}: {error}") from None
    parameters = {"vdd": vdd, "control": controls[1], "step": LAG_STEP, "step_at": LAG_AT, "step_edge": LAG_EDGE,
                  "stop": LAG_STOP, "save": LAG_SAVE, "kick": 10e-3}
    parameters.update({f"band{bit}": vdd if band >> bit & 1 else 0.0 for bit in range(4)})
    parameters.update({f"preset_{name}": value for name, value in presets.items()})
    run = Run(folder, "lag", parameters, ["fit_lag_still.txt", "fit_lag_step.txt"],
              includes=[ROOT / "circuits" / "vco.spice"])
    still, stepped = run.run()
    try:
        figures = lag_figures(still, stepped, LAG_AT)
    except ValueError as error:
        run.fail(str(error))
    print(f"fit_lag_band = {band}")
    print(f"fit_lag_kvco = {figures['gain']:.6g}")
    print(f"fit_lag_long_share = {figures['long_share']:.4g}")
    print(f"fit_lag_worst_ps = {figures['worst_ps']:.3g}")
    return figures


def lag_params(figures, band, ends, controls):
    """The lag shares and the settled centre gain against the band's mean slope over the window
    (ends: its frequencies at the low and high end). The tuning curve is flatter at its centre than
    at its ends, which three points alone can't show."""
    chord = (ends[1] - ends[0]) / (controls[2] - controls[0])
    ratio = figures["gain"] / chord if chord > 0 else float("nan")
    if not MID_RATIO_RANGE[0] <= ratio <= MID_RATIO_RANGE[1]:
        raise ValueError(f"fit: centre gain {figures['gain'] * 1e-6:.1f} MHz/V is {ratio:.3g} times band "
                         f"{band}'s mean slope {chord * 1e-6:.1f} MHz/V, outside {MID_RATIO_RANGE}")
    return {"fit_lag_fast": figures["fast"], "fit_lag_short": figures["short_share"],
            "fit_lag_tau_short": figures["short"], "fit_lag_tau_long": figures["long"], "fit_mid_ratio": ratio}


def measure_lag(folder, vdd, table, controls):
    band = nearest_band(table)
    figures = lag_run(folder, vdd, band, controls)
    return lag_params(figures, band, (table[band][0], table[band][2]), controls)


# comparator

def comparator_flip(waves, vdd, first_decision):
    """Differential input at which the comparator's decisions turn from low to high, from the input
    held at each rising clock edge and the output half a period later."""
    t = column(waves, "time")
    clock = column(waves, "v(clk)")
    edges = crossings(t, clock, vdd / 2, "rise")
    edges = edges[(edges > first_decision) & (edges + CMP_PERIOD / 2 < t[-1])]
    if len(edges) < 2 * CMP_SIDE:
        raise ValueError(f"fit: {len(edges)} comparator decisions after auto-zero, expected {CMP_DECISIONS}")
    inputs = np.interp(edges, t, column(waves, "v(in_p)") - column(waves, "v(in_n)"))
    decisions = np.interp(edges + CMP_PERIOD / 2, t, column(waves, "v(out)")) > vdd / 2
    turns = np.flatnonzero(decisions[1:] != decisions[:-1])
    if len(turns) != 1 or decisions[0] or not decisions[-1]:
        raise ValueError(f"fit: comparator decisions {''.join('1' if d else '0' for d in decisions)} "
                         f"do not turn once from low to high across the ramp")
    turn = int(turns[0])
    if turn + 1 < CMP_SIDE or len(decisions) - turn - 1 < CMP_SIDE:
        raise ValueError(f"fit: comparator turns at decision {turn + 1} of {len(decisions)}, too near "
                         f"an end of the ramp")
    return float(0.5 * (inputs[turn] + inputs[turn + 1]))


def measure_comparator(folder, vdd, level):
    parameters = {"period": CMP_PERIOD, "edge": CMP_EDGE, "az_cycles": CMP_AZ_CYCLES,
                  "decisions": CMP_DECISIONS, "span": CMP_SPAN, "cm": level}
    run = Run(folder, "cmp", parameters, ["fit_cmp.txt"])
    (waves,) = run.run()
    try:
        flip = comparator_flip(waves, vdd, CMP_AZ_CYCLES * CMP_PERIOD)
    except ValueError as error:
        run.fail(str(error))
    return {"fit_cmp_offset": flip}


# all of it

def write_params(folder, params):
    lines = ["* Block fit of this corner, from its own runs"]
    lines += [f".param {name}={value:.9g}" for name, value in params.items()]
    (Path(folder) / "fit.spice").write_text("\n".join(lines) + "\n")


def report(params, names):
    for name in names:
        print(f"{name} = {params[name]:.6g}")
    sys.stdout.flush()


def outside(function, folder, *arguments, **options):
    """A measurement of another bench, with its failure named as the fit's."""
    try:
        return function(folder, *arguments, **options)
    except ValueError as error:
        raise ValueError(f"fit: {function.__module__}.{function.__name__} in {folder}: {error}") from None


# VCO table from the tank

def band_bits(band):
    return np.array([band >> bit & 1 for bit in range(4)], dtype=float)


def tank_fit(points):
    """The tank model 1/(2 pi f)^2 = A(vctrl) + sum of bit x D_bit through points (band, window
    position, frequency in Hz), by least squares on the relative error. Returns the table of every
    band at the three window positions (Hz) and the largest miss at the given points (Hz)."""
    rows, targets, measured = [], [], []
    for band, position, frequency in points:
        frequency = finite(f"band {band} at window position {position}", frequency, positive=True)
        if int(band) != band or not 0 <= band < BANDS or position not in range(len(WINDOW_NAMES)):
            raise ValueError(f"fit: no tank point for band {band} at window position {position}")
        control = np.zeros(len(WINDOW_NAMES))
        control[position] = 1
        rows.append(np.concatenate((control, band_bits(int(band)))))
        targets.append((2 * np.pi * frequency) ** -2)
        measured.append(frequency)
    rows, targets, measured = np.array(rows), np.array(targets), np.array(measured)
    if len(rows) == 0 or np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ValueError(f"fit: {len(rows)} tank points do not fix A at the three controls and the four bits")

    # weighted by 1/y, so that each point counts by its relative error
    solution, *_ = np.linalg.lstsq(rows / targets[:, None], np.ones(len(targets)), rcond=None)
    reach, bits = solution[:len(WINDOW_NAMES)], solution[len(WINDOW_NAMES):]
    capacitance = reach[None, :] + np.array([band_bits(band) @ bits for band in range(BANDS)])[:, None]
    if not np.all(capacitance > 0):
        raise ValueError("fit: the tank model gives no frequency for some band")
    table = 1 / (2 * np.pi * np.sqrt(capacitance))
    fitted = np.array([table[int(band), position] for band, position, _ in points])
    return table, float(np.max(np.abs(fitted - measured)))


def vco_table_figures(folder, vdd, controls, presets):
    """Every band at the window centre and the end bands at both ends, and the whole table from the
    tank model through them."""
    import vco
    centres = np.asarray(outside(vco.vco_table, folder, vdd, [controls[1]], name=TABLE_RECORD[0],
                                 presets=presets), dtype=float)
    if centres.shape != (BANDS, 1):
        raise ValueError(f"fit: vco_table gave shape {centres.shape} for the centres, expected {(BANDS, 1)}")
    ends = np.asarray(outside(vco.vco_table, folder, vdd, [controls[0], controls[2]], bands=TANK_END_BANDS,
                              name=TANK_ENDS, presets=presets), dtype=float)
    if ends.shape != (len(TANK_END_BANDS), 2):
        raise ValueError(f"fit: vco_table gave shape {ends.shape} for the ends, expected {(len(TANK_END_BANDS), 2)}")

    points = [(band, 1, centres[band, 0]) for band in range(BANDS)]
    points += [(band, position, ends[row, column]) for row, band in enumerate(TANK_END_BANDS)
               for column, position in enumerate((0, 2))]
    table, worst = tank_fit(points)
    for band, position, frequency in points:
        print(f"fit_tank_b{band}_{WINDOW_NAMES[position]}_mhz = {frequency * 1e-6:.3f}")
    print(f"fit_tank_residual_mhz = {worst * 1e-6:.3f}")
    if worst > TANK_WORST_MHZ * 1e6:
        raise ValueError(f"fit: the tank model misses a measured point by {worst * 1e-6:.2f} MHz")
    return {f"fit_f_b{band}_{name}": float(table[band, position])
            for band in range(BANDS) for position, name in enumerate(WINDOW_NAMES)}


def vco_start_figures(folder, vdd, controls):
    """One start-up from enable, the start-up band at the window centre, run until its frequency has
    settled (the start-up time) and its slow nodes hold (the presets of the tables)."""
    import vco

    def judge(waves, last):
        frequency = vco.settled_judge(waves, last)
        state = vco.state_judge(waves, last)
        if (frequency is not None and state is not None) or last:
            return frequency, state
        return None

    vectors = list(dict.fromkeys(vco.STARTUP_VECTORS + vco.STATE_VECTORS + list(vco.PRESETS.values())))
    try:
        waves, (frequency, state) = vco.startup_run(
            folder / "vco_start", vdd, vco.STARTUP_BAND, controls[1], vco.Q_NOMINAL, judge, vco.STARTUP_FLOOR,
            vco.STARTUP_PAUSE, vco.STARTUP_CEILING, "start", vectors=vectors, keep=False)
        seconds = frequency[0] if frequency else None
        if seconds is None or state is None or state[0] is None:
            raise ValueError(f"band {vco.STARTUP_BAND} at {controls[1]:.3f} V from enable does not settle by "
                             f"{vco.STARTUP_CEILING * 1e9:.0f} ns (swing {vco.final_swing(waves):.3f} V)")
        presets, _ = vco.state_figures(waves, f"band {vco.STARTUP_BAND} from enable")
    except ValueError as error:
        raise ValueError(f"fit: vco start-up in {folder / 'vco_start'}: {error}") from None
    return presets, finite("vco_startup", seconds, positive=True)


def vco_start(folder, vdd):
    """Presets of the VCO's slow nodes from a start-up from enable, for the lock-band fit's tables."""
    import vco
    presets, _ = outside(vco.enable_presets, folder / "vco_start", vdd)
    return presets


def vco_centre_figures(folder, vdd, controls, presets=None, bands=range(BANDS)):
    """Bands at the window centre alone, for a lock-band fit."""
    import vco
    bands = list(bands)
    centres = np.asarray(outside(vco.vco_table, folder, vdd, [controls[1]], bands=bands, name=CENTRES_RECORD[0],
                                 presets=presets), dtype=float)
    if centres.shape != (len(bands), 1):
        raise ValueError(f"fit: vco_table gave shape {centres.shape} for the centres, expected {(len(bands), 1)}")
    return {f"fit_f_b{band}_mid": finite(f"band {band} at {controls[1]:.3f} V", centres[row, 0], positive=True)
            for row, band in enumerate(bands)}


def measured_centres(figures):
    """{band: centre frequency} from the fit_f_bN_mid figures."""
    found = {}
    for name, value in figures.items():
        match = re.fullmatch(r"fit_f_b(\d+)_mid", name)
        if match:
            found[int(match[1])] = value
    return dict(sorted(found.items()))


def lock_band_search(folder, vdd, controls, presets=None):
    """Centres of the bands around the one nearest 5.0 GHz (vco_centre_figures), measured until that
    band's neighbours are in. Fails where the measured centres do not fall from band to band."""
    figures = {}
    bands = list(CENTRE_BANDS)
    while bands:
        figures.update(vco_centre_figures(folder, vdd, controls, presets, bands))
        centres = measured_centres(figures)
        band = min(centres, key=lambda key: (abs(centres[key] - CLOCK), key))
        low, high = min(centres), max(centres)
        if band - 1 >= 0 and band - 1 not in centres:
            bands = list(range(max(0, low - CENTRE_MORE), low))
        elif band + 1 < BANDS and band + 1 not in centres:
            bands = list(range(high + 1, min(BANDS, high + 1 + CENTRE_MORE)))
        else:
            bands = []
    values = list(centres.values())
    if list(centres) != list(range(low, high + 1)) or any(later >= earlier for earlier, later in zip(values, values[1:])):
        raise ValueError(f"fit: the band centres do not fall from band to band: "
                         f"{ {key: round(value * 1e-6, 1) for key, value in centres.items()} } MHz")
    return figures


def lock_end_figures(folder, vdd, controls, band, presets=None):
    """The lock band at the window's two ends."""
    import vco
    ends = np.asarray(outside(vco.vco_table, folder, vdd, [controls[0], controls[2]], bands=[band],
                              name=LOCK_ENDS, presets=presets), dtype=float)
    if ends.shape != (1, 2):
        raise ValueError(f"fit: vco_table gave shape {ends.shape} for band {band}'s ends, expected (1, 2)")
    return {f"fit_f_b{band}_{name}": finite(f"band {band} at {controls[position]:.3f} V", ends[0, index],
                                             positive=True)
            for index, (position, name) in enumerate(((0, "lo"), (2, "hi")))}


def pump_figures(folder, vdd, controls):
    import lockdet
    import pump
    figures = outside(pump.pump_figures, folder, vdd)
    measured = [float(value) for value in figures["controls"]]
    if len(measured) != len(controls) or np.max(np.abs(np.subtract(measured, controls))) > CONTROL_TOLERANCE:
        raise ValueError(f"fit: pump figures at {measured}, expected the window {list(controls)}")
    params = {}
    for key in ("iup", "idn", "idle"):
        values = list(figures[key])
        if len(values) != len(controls):
            raise ValueError(f"fit: pump figure {key} has {len(values)} values, expected {len(controls)}")
        for name, value in zip(WINDOW_NAMES, values):
            params[f"fit_{key}_{name}"] = finite(f"pump {key} {name}", value, positive=key != "idle")
    params["fit_vclamp"] = finite("pump vclamp", figures["vclamp"], positive=True)
    params["fit_rclamp"] = finite("pump rclamp", figures["rclamp"], positive=True)
    params["fit_cp_enable"] = finite("pump enable_s", figures["enable_s"], positive=True)
    params["fit_cp_lag"] = finite("pump lag_s", figures["lag_s"], positive=True)
    params["fit_cp_share"] = finite("pump share_f", figures["share_f"])
    timing = outside(lockdet.fit_timing, folder, vdd)
    params["fit_pfd_reset"] = finite("lockdet reset_s", timing["reset_s"], positive=True)
    params["fit_lock_sample"] = finite("lockdet sample_s", timing["sample_s"], positive=True)
    return params


def filter_figures(folder, vdd, table, record=TABLE_RECORD):
    return measure_filter(folder, vdd, tank_dc(folder, table, record))


def iq_figures_of(folder, vdd, table):
    band, swing = tap_swing(folder, table)
    print(f"fit_iq_band = {band}")
    print(f"fit_iq_swing_v = {swing:.4g}")
    figures, level = measure_iq(folder, vdd, swing)
    figures.update(measure_comparator(folder, vdd, level))
    return figures


def fit(folder, vdd, scope="all"):
    """The model's parameters at the corner, written to folder/fit.spice. scope "lock" measures only
    what the settle and loop benches read: the band centres, the lock band's curve, the pump with the
    phase detector's timing, the filter and the tuning lag."""
    if scope not in SCOPES:
        raise ValueError(f"fit: scope {scope!r} is not one of {SCOPES}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    start = children_cpu()
    controls = window(vdd)
    params = {"fit_vdd": float(vdd)}
    params.update({f"fit_win_{name}": value for name, value in zip(WINDOW_NAMES, controls)})
    report(params, list(params))
    cpu = dict.fromkeys(("own", "pump", "vco", "lag") + (("vco_startup",) if scope == "all" else ()), 0.0)

    def take(results, kinds):
        for part, (figures, seconds) in results.items():
            cpu[kinds.get(part, "own")] += seconds
            params.update(figures)
            report(params, figures)

    # The parts of each step need nothing from each other and run at once; the second step reads
    # the VCO table's run files.
    if scope == "all":
        # One start-up from enable gives the start-up time and the presets of the table's runs
        results = run_parts({"pump": (pump_figures, (folder, vdd, controls)),
                             "start": (vco_start_figures, (folder, vdd, controls)),
                             "monitor": (measure_monitor, (folder, vdd))})
        (presets, startup), cpu["vco_startup"] = results.pop("start")
        params["fit_vco_startup"] = startup
        report(params, ["fit_vco_startup"])
        take(results, {"pump": "pump"})
        take(run_parts({"vco": (vco_table_figures, (folder, vdd, controls, presets))}), {"vco": "vco"})
        table = [[params[f"fit_f_b{band}_{name}"] for name in WINDOW_NAMES] for band in range(BANDS)]
        take(run_parts({"filter": (filter_figures, (folder, vdd, table)),
                        "iq": (iq_figures_of, (folder, vdd, table)),
                        "lag": (measure_lag, (folder, vdd, table, controls))}),
             {"lag": "lag"})
    else:
        # One start-up from enable gives the presets of both tables
        results = run_parts({"pump": (pump_figures, (folder, vdd, controls)), "start": (vco_start, (folder, vdd))})
        presets, cpu_start = results.pop("start")
        cpu["vco"] += cpu_start
        take(results, {"pump": "pump"})
        take(run_parts({"vco": (lock_band_search, (folder, vdd, controls, presets))}), {"vco": "vco"})
        # bands left out never come nearest
        centres = [[params.get(f"fit_f_b{band}_mid", np.inf)] for band in range(BANDS)]
        band = nearest_band(centres)
        params["fit_lock_band"] = band
        report(params, ["fit_lock_band"])
        results = run_parts({"ends": (lock_end_figures, (folder, vdd, controls, band, presets)),
                             "filter": (filter_figures, (folder, vdd, centres, CENTRES_RECORD)),
                             "lag": (lag_run, (folder, vdd, band, controls, CENTRES_RECORD))})
        lag, cpu_lag = results.pop("lag")
        cpu["lag"] += cpu_lag
        take(results, {"ends": "vco"})
        figures = lag_params(lag, band, (params[f"fit_f_b{band}_lo"], params[f"fit_f_b{band}_hi"]), controls)
        params.update(figures)
        report(params, figures)
        # the lock band's curve under names of its own, for the lock-band model files
        lock = {f"fit_f_lock_{name}": params[f"fit_f_b{band}_{name}"] for name in WINDOW_NAMES}
        params.update(lock)
        report(params, lock)

    write_params(folder, params)
    for part, seconds in cpu.items():
        print(f"fit_cpu_{part}_s = {seconds:.1f}")
    print(f"fit_cpu_s = {children_cpu() - start:.1f}")
    return params
