"""Waveform and netlist measurements for the gunmetal-iq benches."""

import os
import re

import numpy as np

LOCK_PP_LIMIT = 20e-12
LOCK_PPM_LIMIT = 10.0
LOCK_CYCLES = 50
WINDOW_LOW = 0.35
WINDOW_TOP_MARGIN = 0.45
GROUND_NAMES = ("0", "gnd")


# wrdata tables

def read_wrdata(path):
    if not os.path.isfile(path):
        raise ValueError(f"wrdata file not found: {path}")
    with open(path) as handle:
        lines = [line for line in handle.read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"wrdata file is empty: {path}")

    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: first row holds numbers, not vector names (set wr_vecnames)")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in {names} (set wr_singlescale)")
    if len(lines) < 2:
        raise ValueError(f"{path}: no data rows below the header")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        cells = line.split()
        if len(cells) != len(names):
            raise ValueError(f"{path} line {number}: {len(cells)} cells, header has {len(names)}")
        try:
            rows.append([float(cell) for cell in cells])
        except ValueError:
            raise ValueError(f"{path} line {number}: non-numeric cell in {line.strip()!r}") from None
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        bad = int(np.argwhere(~np.isfinite(table))[0][0]) + 2
        raise ValueError(f"{path} line {bad}: nan or inf in the table")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: {names[0]} goes backwards (more than one run in the file?)")
    return {name: table[:, column] for column, name in enumerate(names)}


def column(waves, name):
    if name not in waves:
        raise ValueError(f"no column {name!r} in the waveforms (have {sorted(waves)})")
    return waves[name]


# edges and frequency

def _check_trace(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError(f"time and signal differ in shape: {t.shape} and {v.shape}")
    if len(t) < 2:
        raise ValueError("a trace needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("nan or inf in a trace")
    return t, v


def crossings(t, v, level, edge="rise"):
    t, v = _check_trace(t, v)
    if edge == "rise":
        index = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    elif edge == "fall":
        index = np.flatnonzero((v[:-1] > level) & (v[1:] <= level))
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    edges = crossings(t, v, level, "rise")
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if len(edges) < 2:
        raise ValueError(f"too few rising edges for a frequency: {len(edges)} at level {level} "
                         f"in [{start}, {stop}]")
    return (len(edges) - 1) / (edges[-1] - edges[0])


# phase and lock

def phase_error(t, ref, fb, level_ref, level_fb):
    ref_edges = crossings(t, ref, level_ref, "rise")
    fb_edges = crossings(t, fb, level_fb, "rise")
    if len(ref_edges) < 2 or len(fb_edges) < 1:
        raise ValueError(f"too few edges for a phase error: {len(ref_edges)} reference, "
                         f"{len(fb_edges)} feedback")

    # A feedback edge more than half a period outside the reference record has its partner
    # edge outside the record too, so it is dropped rather than paired with the wrong edge.
    half_period = 0.5 * np.median(np.diff(ref_edges))
    inside = (fb_edges >= ref_edges[0] - half_period) & (fb_edges <= ref_edges[-1] + half_period)
    fb_edges = fb_edges[inside]
    if len(fb_edges) == 0:
        raise ValueError("too few edges for a phase error: no feedback edge within the reference record")

    after = np.clip(np.searchsorted(ref_edges, fb_edges), 1, len(ref_edges) - 1)
    before = after - 1
    nearest = np.where(fb_edges - ref_edges[before] <= ref_edges[after] - fb_edges, before, after)
    return ref_edges[nearest], fb_edges - ref_edges[nearest]


def control_window(vdd):
    return WINDOW_LOW, vdd - WINDOW_TOP_MARGIN


def lock_figures(t, ref, fb, level_ref, level_fb, vctrl, vdd, cycles=LOCK_CYCLES):
    if cycles < LOCK_CYCLES:
        raise ValueError(f"lock is judged over at least {LOCK_CYCLES} reference cycles, not {cycles}")
    t, vctrl = _check_trace(t, vctrl)
    ref_edges = crossings(t, ref, level_ref, "rise")
    if len(ref_edges) < cycles + 1:
        raise ValueError(f"too few reference edges for {cycles} cycles: {len(ref_edges)}")
    start, stop = ref_edges[-cycles - 1], ref_edges[-1]

    times, errors = phase_error(t, ref, fb, level_ref, level_fb)
    inside = (times >= start) & (times <= stop)
    window = errors[inside]
    if len(window) < 2:
        raise ValueError(f"too few feedback edges in the last {cycles} reference cycles: {len(window)}")
    pp = float(window.max() - window.min())

    # Frequency error from the feedback edges paired with the window's first and last reference
    # edges, so a wander that ends where it began reads no frequency error; without both pairs the
    # feedback has slipped a cycle, and its own edge count gives the error.
    first = errors[times == start]
    last = errors[times == stop]
    if len(first) == 1 and len(last) == 1:
        ppm = ((stop - start) / (stop + last[0] - start - first[0]) - 1.0) * 1e6
    else:
        ppm = (frequency(t, fb, level_fb, start, stop) * (stop - start) / cycles - 1.0) * 1e6

    low, high = control_window(vdd)
    span = (t >= start) & (t <= stop)
    vctrl_min, vctrl_max = float(vctrl[span].min()), float(vctrl[span].max())
    in_window = int(low <= vctrl_min and vctrl_max <= high)
    locked = int(pp <= LOCK_PP_LIMIT and abs(ppm) <= LOCK_PPM_LIMIT and in_window)
    return {"pp_s": pp, "ppm": float(ppm), "vctrl_min": vctrl_min, "vctrl_max": vctrl_max,
            "in_window": in_window, "locked": locked}


def settling_time(times, errors, tolerance, final_samples=20):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError(f"times and errors differ in shape: {times.shape} and {errors.shape}")
    if len(errors) < final_samples:
        raise ValueError(f"too few samples for settling: {len(errors)}, need {final_samples}")
    if not tolerance > 0:
        raise ValueError(f"settling tolerance must be positive, not {tolerance}")

    final = errors[-final_samples:].mean()
    outside = np.flatnonzero(np.abs(errors - final) > tolerance)
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(errors) - final_samples:
        raise ValueError(f"error not settled within {tolerance:g} by the end of the record "
                         f"({times[-1]:g} s)")
    return float(times[outside[-1] + 1] - times[0])


# phase step response

def samples_before(t, v, edges, lead):
    t, v = _check_trace(t, v)
    at = np.asarray(edges, dtype=float) - lead
    if at.ndim != 1 or len(at) == 0:
        raise ValueError("no edges to sample at")
    if at.min() < t[0] or at.max() > t[-1]:
        raise ValueError(f"sample times [{at.min():g}, {at.max():g}] not inside the run [{t[0]:g}, {t[-1]:g}]")
    return np.interp(at, t, v)


def step_response(t, vctrl, ref_edges, period):
    """vctrl a quarter period before each reference edge after the first, less its value a quarter
    period before the first, which is the stepped edge. The pump is idle at those instants."""
    edges = np.asarray(ref_edges, dtype=float)
    if len(edges) < 2:
        raise ValueError(f"a step response needs at least two reference edges, not {len(edges)}")
    samples = samples_before(t, vctrl, edges, period / 4)
    return samples[1:] - samples[0]


def response_error(transistor, model):
    """Largest difference of the two step responses over the largest transistor deviation, in percent."""
    transistor = np.asarray(transistor, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistor.ndim != 1 or transistor.shape != model.shape:
        raise ValueError(f"step responses differ in shape: {transistor.shape} and {model.shape}")
    if len(transistor) < 2:
        raise ValueError("a step response needs at least two samples")
    if not (np.all(np.isfinite(transistor)) and np.all(np.isfinite(model))):
        raise ValueError("nan or inf in a step response")
    scale = np.abs(transistor).max()
    if not scale > 0:
        raise ValueError("the transistor step response is flat")
    return float(100.0 * np.abs(model - transistor).max() / scale)


def edge_count(fb_edges, ref_edges, cycles):
    """Feedback edges from half a period before the first reference edge to half a period before
    the edge `cycles` later, so edges near the reference's are counted once."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    if len(ref_edges) < cycles + 1:
        raise ValueError(f"too few reference edges for {cycles} cycles: {len(ref_edges)}")
    half = 0.5 * np.median(np.diff(ref_edges[:cycles + 1]))
    fb_edges = np.asarray(fb_edges, dtype=float)
    start, stop = ref_edges[0] - half, ref_edges[cycles] - half
    return int(np.count_nonzero((fb_edges >= start) & (fb_edges < stop)))


def correction_sign(deviation, errors, slope):
    """1 when vctrl has moved the oscillator toward the reference by the last edge and the phase error
    there is smaller than at the step. errors: feedback less reference from the stepped edge on;
    slope: the oscillator's frequency change per volt of vctrl at the lock point."""
    deviation = np.asarray(deviation, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if len(deviation) < 1 or len(errors) < 2:
        raise ValueError("too few samples to judge the correction")
    if not (np.all(np.isfinite(deviation)) and np.all(np.isfinite(errors)) and np.isfinite(slope)):
        raise ValueError("nan or inf in the correction")
    if errors[0] == 0 or slope == 0:
        raise ValueError("no phase error or no tuning slope to judge a correction against")

    # A late feedback edge (positive error) needs a faster oscillator
    needed = np.sign(errors[0]) * np.sign(slope)
    return int(np.sign(deviation[-1]) == needed and abs(errors[-1]) < abs(errors[0]))


# supply

def supply_power(t, i_source, volts, start, stop):
    t, current = _check_trace(t, i_source)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), t.shape)
    if not (t[0] <= start < stop <= t[-1]):
        raise ValueError(f"power window [{start}, {stop}] not inside the run [{t[0]}, {t[-1]}]")

    inner = (t > start) & (t < stop)
    grid = np.concatenate(([start], t[inner], [stop]))
    power = -np.interp(grid, t, volts) * np.interp(grid, t, current)
    energy = np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))
    return float(energy / (stop - start))


# netlist flattening

def _strip_comment(line):
    quote = None
    for position, char in enumerate(line):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == ";" or (char == "$" and (position == 0 or line[position - 1] in " \t")):
            return line[:position]
    return line


def _logical_lines(text):
    lines = []
    in_control = False
    for raw in text.splitlines():
        stripped = raw.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped or stripped.startswith("*"):
            continue
        stripped = _strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not lines:
                raise ValueError(f"continuation line with nothing to continue: {raw!r}")
            lines[-1] += " " + stripped[1:]
        elif stripped:
            lines.append(stripped)
    return lines


def _tokens(line):
    # Quoted and braced expressions hold spaces, and "w = 1" is one parameter.
    line = re.sub(r"\s*=\s*", "=", line.lower())
    return re.findall(r"(?:'[^']*'|\"[^\"]*\"|\{[^}]*\}|[^\s'\"{])+", line)


def _positional(tokens):
    return [token for token in tokens if "=" not in token and token != "params:"]


def _subcircuits(lines):
    definitions = {}
    stack = []
    for line in lines:
        tokens = _tokens(line)
        keyword = tokens[0]
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise ValueError(f"subcircuit without a name: {line!r}")
            ports = []
            for token in tokens[2:]:
                if token == "params:" or "=" in token:
                    break
                ports.append(token)
            stack.append((tokens[1], ports, []))
        elif keyword == ".ends":
            if not stack:
                raise ValueError(f".ends without .subckt: {line!r}")
            name, ports, body = stack.pop()
            if name in definitions:
                raise ValueError(f"subcircuit {name} defined twice")
            definitions[name] = (ports, body)
        elif stack:
            stack[-1][2].append(tokens)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return definitions


def netlist_devices(netlist_text, top):
    lines = _logical_lines(netlist_text)
    definitions = _subcircuits(lines)
    global_nodes = set()
    for line in lines:
        tokens = _tokens(line)
        if tokens[0] == ".global":
            global_nodes.update(tokens[1:])

    def vector(node, prefix, mapping):
        if node in mapping:
            return mapping[node]
        if node in GROUND_NAMES:
            return "0"
        if node in global_nodes:
            return f"v({node})"
        return f"v({prefix}{node})"

    devices = []

    def expand(body, prefix, mapping, parents):
        for tokens in body:
            name = tokens[0]
            kind = name[0]
            path = prefix + name
            if name.startswith("."):
                continue
            if kind == "x":
                nodes = _positional(tokens)[1:]
                if len(nodes) < 2:
                    raise ValueError(f"instance {path} has no nodes before its subcircuit name")
                cell, nodes = nodes[-1], nodes[:-1]
                if cell in definitions:
                    ports, inner = definitions[cell]
                    if len(ports) != len(nodes):
                        raise ValueError(f"instance {path} has {len(nodes)} nodes, "
                                         f"subcircuit {cell} has {len(ports)} ports")
                    if cell in parents:
                        raise ValueError(f"subcircuit {cell} instantiates itself through {path}")
                    child = {port: vector(node, prefix, mapping) for port, node in zip(ports, nodes)}
                    expand(inner, path + ".", child, parents | {cell})
                elif cell.startswith("sky130_"):
                    devices.append((path, [vector(node, prefix, mapping) for node in nodes]))
                else:
                    raise ValueError(f"instance {path} uses subcircuit {cell}, which is not defined")
            elif kind in "rcld":
                nodes = _positional(tokens)[1:3]
                if len(nodes) < 2:
                    raise ValueError(f"element {path} has fewer than two nodes")
                devices.append((path, [vector(node, prefix, mapping) for node in nodes]))
            elif kind == "m":
                nodes = _positional(tokens)[1:5]
                if len(nodes) < 4:
                    raise ValueError(f"transistor {path} has fewer than four nodes")
                devices.append((path, [vector(node, prefix, mapping) for node in nodes]))

    if isinstance(top, str):
        name = top.lower()
        if name not in definitions:
            raise ValueError(f"subcircuit {top} not found in the netlist")
        expand(definitions[name][1], "", {}, {name})
    else:
        top_lines = _logical_lines("\n".join(top))
        if not top_lines:
            raise ValueError("no top-level instance lines given")
        expand([_tokens(line) for line in top_lines], "", {}, frozenset())
    if not devices:
        raise ValueError("no devices found below the top level")
    return devices


# terminal stress

def terminal_stress(waves, devices):
    if not devices:
        raise ValueError("no devices to check for terminal stress")
    points = len(column(waves, "time"))

    def trace(node):
        if node == "0":
            return np.zeros(points)
        values = column(waves, node)
        if len(values) != points:
            raise ValueError(f"column {node} has {len(values)} points, time has {points}")
        return values

    worst = (-1.0, None, None)
    for path, nodes in devices:
        if len(nodes) < 2:
            raise ValueError(f"device {path} has fewer than two terminals")
        stack = np.array([trace(node) for node in nodes])
        spread = stack.max(axis=0) - stack.min(axis=0)
        moment = int(np.argmax(spread))
        if spread[moment] > worst[0]:
            high = int(np.argmax(stack[:, moment]))
            low = int(np.argmin(stack[:, moment]))
            first, second = sorted((high, low))
            worst = (float(spread[moment]), path, (nodes[first], nodes[second]))
    return worst
