#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
BOLTZMANN = 1.380649e-23

# SWEEPS THE REFERENCE DECK MUST RETURN
IREF_LEVELS = np.round(np.arange(13) * 0.05, 2)
IIN_VIN = np.round(0.30 + np.arange(71) * 0.01, 2)
DRAIN_LEVELS = np.array([0.0, 0.45])
IREF_NODE = 0.25                # I_REF node level for the core decks' bench current
VIN_MID = 0.65                  # mid-span VIN for the core decks' I_IN

# NOISE BANDS, Hz
WHITE_BAND = (2e6, 20e6)
SLOW_BAND = (1e3, 1e6)
RPPD_NOISE_RATIO = (0.8, 1.25)  # rppd density over sqrt(4kTR)

# CORE WAVEFORM WINDOWS, s and V
HOLD_START = 20e-9              # leakage fit starts after the held nodes leave .ic
INJECT_AFTER = 20e-9
RESIDUE_AFTER = 5e-9
FOLLOW_SETTLE = 2e-9            # after RST_CMP falls, before the held node's follow is read
CUT_GUARD = 0.3e-9              # a CMP pulse must end this long before RST_CMP rises
SLOPE_SPAN = 35e-9              # slope at a crossing: fit over the time before it
SLOPE_GUARD = 2e-9
SLOPE_LEAST = 6e-9              # shortest fit: a 0.05 V ramp of the smaller node at slow_cold lasts about 11 ns
STEP_GUARD = 5e-9               # after a step of the bench current or a control edge
BELOW_HELD = 0.2                # ramp this far below the held node: node capacitance
ABOVE_HELD = 0.3                # at I_REF this far above a node held near 0 V: the comparator pair has settled
MIN_WINDOW = 20e-9
STEADY = 0.05                   # bench current within 5 % of its value: one ramp rate
LEVELS = (0.05, 0.25, 0.45)
LEVEL_TOLERANCE = 0.02

CORE_COLUMNS = ["v(xcore.c1)", "v(xcore.c2)", "v(cmp)", "i(viref)", "v(sel)", "v(ref_on)", "v(rst_cmp)",
                "v(rst1)", "v(rst2)"]
CORE_NAMES = ["c1", "c2", "cmp", "iref", "sel", "ref_on", "rst_cmp", "rst1", "rst2"]


def fail(message):
    raise SystemExit(f"parameters: {message}")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        fail(f"cannot read {path}: {error}")


# DECKS

def without_subcircuits(lines, names):
    kept, skipping = [], False
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and fields and fields[0].lower() == ".ends":
            skipping = False
    return kept


def complete(template, header, netlist, values):
    """A deck template with the run's models and cells, and values as .param lines after the title."""
    supplied = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", read(netlist), re.M | re.I)}
    title, *body = read(template).splitlines()
    settings = [f".param {name} = {value:.9g}" for name, value in values.items()]
    lines = [title, f".include {header}", f".include {netlist}"] + settings + without_subcircuits(body, supplied)
    return "\n".join(lines) + "\n"


def ngspice(folder, name, text):
    """Runs a deck in folder; returns its log and the CPU seconds it took."""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    output = read(os.path.join(folder, name + ".log"))
    if result.returncode != 0 or re.search(r"^\s*error\b", output, re.M | re.I):
        fail(f"ngspice failed on {name}.sp (exit {result.returncode}); see {name}.log")
    return output, seconds


def printed(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.M)
    if not found:
        fail(f"the run printed no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        fail(f"{name} reads {found[-1]!r}")
    if not math.isfinite(value):
        fail(f"{name} is not finite")
    return value


def columns(path, names):
    """The columns of a wrdata file, checked against names (scale first)."""
    lines = read(path).splitlines()
    if not lines or [n.lower() for n in lines[0].split()] != [n.lower() for n in names]:
        fail(f"{path} does not hold {' '.join(names)}")
    try:
        data = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        fail(f"{path} is garbled: {error}")
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(names) or not np.all(np.isfinite(data)):
        fail(f"{path} is garbled")
    return [data[:, index] for index in range(len(names))]


def sweep(path, name, grid):
    scale, values = columns(path, ["v-sweep", name])
    if len(scale) != len(grid) or not np.allclose(scale, grid, atol=1e-6):
        fail(f"{path} does not sweep {grid[0]} to {grid[-1]} V in {len(grid)} steps")
    return values


def level_sweep(path):
    """I_REF against its node level at the first IOUT level, and I_IN at IREF_NODE at each IOUT level."""
    scale, iref, iin, drain = columns(path, ["v-sweep", "i(VSREF)", "i(VSIN)", "v(nin)"])
    count = len(IREF_LEVELS)
    if len(scale) != count * len(DRAIN_LEVELS):
        fail(f"{path} holds {len(scale)} points, not {count * len(DRAIN_LEVELS)}")
    for block, level in enumerate(DRAIN_LEVELS):
        rows = slice(block * count, (block + 1) * count)
        if not np.allclose(scale[rows], IREF_LEVELS, atol=1e-6) or not np.allclose(drain[rows], level, atol=1e-6):
            fail(f"{path} does not sweep the I_REF node at IOUT {level} V")
    node = int(np.flatnonzero(np.isclose(IREF_LEVELS, IREF_NODE))[0])
    return iref[:count], iin[node::count]


# SPECTRA

def band_integral(frequency, density, low, high):
    """Integral of a density over [low, high], trapezoids in log frequency."""
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 3:
        fail(f"the spectrum has too few points from {low:g} to {high:g} Hz")
    f = frequency[inside]
    y = density[inside] * f
    return float(np.sum((y[1:] + y[:-1]) / 2 * np.diff(np.log(f))))


def white_level(frequency, density, band=WHITE_BAND):
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 3:
        fail(f"the spectrum has too few points from {band[0]:g} to {band[1]:g} Hz")
    return float(np.median(density[inside]))


def excess_rms(frequency, density, white, band=SLOW_BAND):
    return math.sqrt(band_integral(frequency, np.maximum(density - white, 0.0), *band))


def spectrum(path):
    frequency, amplitude = columns(path, ["frequency", "onoise_spectrum"])
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        fail(f"{path} has no rising frequency scale")
    return frequency, amplitude ** 2


# WAVEFORMS

def crossings(time, values, level):
    """(time, rising) of every crossing of level, interpolated."""
    above = values > level
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        a, b = values[index], values[index + 1]
        moment = time[index] + (level - a) * (time[index + 1] - time[index]) / (b - a)
        found.append((float(moment), bool(above[index + 1])))
    return found


def at(time, values, moment):
    if not time[0] <= moment <= time[-1]:
        fail(f"no waveform at {moment * 1e9:.2f} ns")
    return float(np.interp(moment, time, values))


def slope(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3 or stop - start <= 0:
        fail(f"too few points to fit from {start * 1e9:.2f} to {stop * 1e9:.2f} ns")
    return float(np.polyfit(time[inside], values[inside], 1)[0])


def intervals(time, mask):
    """(start, stop) of the runs where mask holds."""
    runs, start = [], None
    for index, inside in enumerate(mask):
        if inside and start is None:
            start = time[index]
        if not inside and start is not None:
            runs.append((float(start), float(time[index - 1])))
            start = None
    if start is not None:
        runs.append((float(start), float(time[-1])))
    return runs


# CORE DECKS

class Core:
    """The waveforms of a core deck, with its control edges."""

    def __init__(self, path, vdd, vddd):
        values = columns(path, ["time"] + CORE_COLUMNS)
        self.time = values[0]
        self.wave = dict(zip(CORE_NAMES, values[1:]))
        self.vdd, self.vddd = vdd, vddd
        self.edges = {name: crossings(self.time, self.wave[name], vddd / 2)
                      for name in ("sel", "ref_on", "rst_cmp", "rst1", "rst2")}
        self.edges["cmp"] = crossings(self.time, self.wave["cmp"], vdd / 2)

    def high(self, name, moment):
        return at(self.time, self.wave[name], moment) > self.vddd / 2

    def next_edge(self, name, after, rising=None):
        for moment, up in self.edges[name]:
            if moment > after and (rising is None or up == rising):
                return moment
        return math.inf

    def last_edge(self, before):
        """The last control edge before a moment, of any control."""
        moments = [m for name in ("sel", "ref_on", "rst_cmp", "rst1", "rst2") for m, _ in self.edges[name]
                   if m < before]
        return max(moments, default=self.time[0])

    def armed(self):
        """(release, rise) of every interval with RST_CMP low."""
        spans, start = [], None
        if not self.high("rst_cmp", self.time[0]):
            start = self.time[0]
        for moment, up in self.edges["rst_cmp"]:
            if not up:
                start = moment
            elif start is not None:
                spans.append((start, moment))
                start = None
        if start is not None:
            spans.append((start, float(self.time[-1])))
        return spans

    def ramps(self, node):
        """Intervals in which node ramps at one rate: REF_ON high, SEL on it, no reset, steady current."""
        current = self.wave["iref"]
        target = self.wave["sel"] > self.vddd / 2 if node == "c2" else self.wave["sel"] < self.vddd / 2
        quiet = ((self.wave["ref_on"] > self.vddd / 2) & target & (self.wave["rst1"] < self.vddd / 2)
                 & (self.wave["rst2"] < self.vddd / 2))
        steady = np.ones_like(current, dtype=bool)
        steps = np.flatnonzero(np.abs(np.diff(current)) > STEADY * np.abs(current[:-1]))
        for index in steps:
            near = np.abs(self.time - self.time[index]) <= STEP_GUARD
            steady &= ~near
        spans = []
        for start, stop in intervals(self.time, quiet & steady):
            start = max(start, self.last_edge(start + 1e-15) + STEP_GUARD)
            stop -= STEP_GUARD
            if stop > start:
                spans.append((start, stop))
        return spans


def other(node):
    return "c1" if node == "c2" else "c2"


def crossing_event(core, release, rise, ibench):
    """Delay, pulse, level, slope and residue of the crossing in an armed interval."""
    time, wave = core.time, core.wave
    ramp = "c2" if core.high("sel", release + 1e-9) else "c1"
    held = other(ramp)
    found = [m for m, up in crossings(time, wave[ramp] - wave[held], 0.0) if up and release < m < rise]
    if not found:
        fail(f"no crossing between {release * 1e9:.1f} and {rise * 1e9:.1f} ns")
    cross = found[0]
    pulses = [(m, up) for m, up in core.edges["cmp"] if release < m <= rise + 1e-9]
    rises = [m for m, up in pulses if up]
    if not rises or rises[0] < cross:
        fail(f"CMP did not first rise after the crossing at {cross * 1e9:.2f} ns")
    start = rises[0]
    falls = [m for m, up in pulses if not up and m > start]
    if not falls or (rise < time[-1] and falls[0] > rise - CUT_GUARD):
        fail(f"the CMP pulse at {start * 1e9:.2f} ns did not end before RST_CMP rose at {rise * 1e9:.2f} ns")
    end = falls[0]
    if len(rises) > 1 and rises[1] < end + RESIDUE_AFTER:
        fail(f"CMP fired twice after the crossing at {cross * 1e9:.2f} ns")

    # the reset node stays put until the next swap or its own reset
    residue = None
    sample = end + RESIDUE_AFTER
    reset = "rst1" if held == "c1" else "rst2"
    if core.next_edge("sel", end) > sample and core.next_edge(reset, end, True) > sample and sample <= time[-1]:
        residue = at(time, wave[held], sample)

    # slope of the ramp just before the crossing, at one ramp rate
    runs = [a for a, b in core.ramps(ramp) if a < cross - SLOPE_GUARD <= b]
    if not runs:
        fail(f"the ramp changes rate just before the crossing at {cross * 1e9:.2f} ns")
    begin = max(cross - SLOPE_SPAN, runs[0])
    if cross - SLOPE_GUARD - begin < SLOPE_LEAST:
        fail(f"the ramp runs at one rate for less than {SLOPE_LEAST * 1e9:.0f} ns before the crossing "
             f"at {cross * 1e9:.2f} ns")
    current = at(time, wave["iref"], cross)
    return {"sel": int(ramp == "c2"), "held": held, "level": at(time, wave[held], cross), "cross": cross,
            "delay": start - cross, "pulse": end - start, "fall": end, "residue": residue,
            "slope": slope(time, wave[ramp], begin, cross - SLOPE_GUARD), "half": current < 0.75 * ibench,
            "kick": ramp_kick(core, ramp, begin, cross - SLOPE_GUARD, sample),
            "follow": (at(time, wave[held], cross) - at(time, wave[held], release + FOLLOW_SETTLE),
                       at(time, wave[ramp], cross) - at(time, wave[ramp], release + FOLLOW_SETTLE))}


def ramp_kick(core, ramp, begin, stop, sample):
    """The ramp's move at sample off its line fitted over [begin, stop], or None if its rate changes before."""
    time, wave = core.time, core.wave
    if sample > time[-1]:
        return None
    span = (time >= begin) & (time <= sample)
    current = wave["iref"][span]
    if np.ptp(current) > STEADY * np.max(np.abs(current)):
        return None
    if any(begin < m <= sample for name in ("sel", "ref_on", "rst1", "rst2") for m, _ in core.edges[name]):
        return None
    fit = (time >= begin) & (time <= stop)
    line = np.polyfit(time[fit], wave[ramp][fit], 1)
    return at(time, wave[ramp], sample) - float(np.polyval(line, sample))


def reset_kick(events):
    """Fall of the ramping node over a CMP reset of the held node, as a + b times the held node's level."""
    drops = np.array([e["level"] for e in events if e["kick"] is not None])
    falls = np.array([-e["kick"] for e in events if e["kick"] is not None])
    spread = float(np.ptp(drops)) if len(drops) else 0.0
    if len(drops) < 4 or spread < 0.2:
        fail(f"{len(drops)} CMP resets show the ramping node's kick, over drops of {spread:.3f} V")
    per_volt, at_zero = np.polyfit(drops, falls, 1)
    return float(at_zero), float(per_volt)


def pair_follow(events):
    """Rise of the held node while the other ramps up to it, as a + b times the ramp's rise."""
    rises = np.array([e["follow"][0] for e in events])
    ramps = np.array([e["follow"][1] for e in events])
    if len(ramps) < 4 or float(np.ptp(ramps)) < 0.2:
        fail(f"{len(ramps)} crossings show the held node's follow, over ramps of {float(np.ptp(ramps)):.3f} V")
    per_volt, at_zero = np.polyfit(ramps, rises, 1)
    return float(at_zero), float(per_volt)


def reference_windows(core, node, ibench, select):
    """Windows of at least MIN_WINDOW where node ramps at I_REF and select(node, held) holds."""
    time, wave = core.time, core.wave
    windows = []
    for start, stop in core.ramps(node):
        inside = (time >= start) & (time <= stop)
        if abs(np.mean(wave["iref"][inside]) / ibench - 1) > STEADY:
            continue
        for a, b in intervals(time, select(wave[node], wave[other(node)]) & inside):
            if b - a >= MIN_WINDOW:
                windows.append((b - a, a, b))
    if not windows:
        return None
    _, a, b = max(windows)
    return a, b


def node_capacitance(core, node, ibench):
    """Bench current over the ramp slope, at I_REF with the ramp well below the held node."""
    window = reference_windows(core, node, ibench, lambda ramp, held: held - ramp >= BELOW_HELD)
    if window is None:
        fail(f"no ramp of {node} at I_REF {BELOW_HELD} V below the held node for {MIN_WINDOW * 1e9:.0f} ns")
    inside = (core.time >= window[0]) & (core.time <= window[1])
    return float(np.mean(core.wave["iref"][inside])) / slope(core.time, core.wave[node], *window), window


def coupling_ratio(core, node, ibench):
    """Move of the held node over the move of node, ramping at I_REF well above it."""
    window = reference_windows(core, node, ibench, lambda ramp, held: ramp - held >= ABOVE_HELD)
    if window is None:
        fail(f"no ramp of {node} at I_REF {ABOVE_HELD} V above the held node for {MIN_WINDOW * 1e9:.0f} ns")
    time, wave = core.time, core.wave
    return slope(time, wave[other(node)], *window) / slope(time, wave[node], *window), window


def hold_droop(core):
    """Slopes of C1 and C2 held with every switch off, from the start to the first reset, and their level."""
    stop = min(core.next_edge("rst1", 0.0, True), core.next_edge("rst2", 0.0, True)) - 2e-9
    if not math.isfinite(stop) or stop - HOLD_START < 100e-9:
        fail("the ramp deck holds its nodes for less than 100 ns")
    time, wave = core.time, core.wave
    inside = (time >= HOLD_START) & (time <= stop)
    level = float(np.mean(np.concatenate([wave["c1"][inside], wave["c2"][inside]])))
    droops = (slope(time, wave["c1"], HOLD_START, stop), slope(time, wave["c2"], HOLD_START, stop))
    return droops, level, (HOLD_START, stop)


def reset_steps(core):
    """Step on each node when its first reset releases: 20 ns after less just before."""
    steps = []
    for node, reset in (("c1", "rst1"), ("c2", "rst2")):
        release = core.next_edge(reset, 0.0, False)
        if not math.isfinite(release):
            fail(f"{reset} never releases")
        steps.append(at(core.time, core.wave[node], release + INJECT_AFTER) - at(core.time, core.wave[node], release))
    return steps


# COMPARATOR

def offset(delay_full, slope_full, delay_half, slope_half):
    """Offset from delay = d + offset/slope at two slopes."""
    span = 1 / slope_half - 1 / slope_full
    if span <= 0:
        fail("the half-slope crossing is not slower than the full-slope one")
    return (delay_half - delay_full) / span


def comparator_tables(events):
    """Levels, delays by SEL and the offsets, from six full-slope crossings and two at half slope."""
    tables = {}
    for sel in (1, 0):
        full = sorted((e for e in events if e["sel"] == sel and not e["half"]), key=lambda e: e["level"])
        half = [e for e in events if e["sel"] == sel and e["half"]]
        if len(full) != len(LEVELS) or len(half) != 1:
            fail(f"SEL {sel} has {len(full)} full-slope and {len(half)} half-slope crossings, "
                 f"not {len(LEVELS)} and 1")
        levels = np.array([e["level"] for e in full])
        if np.any(np.abs(levels - np.array(LEVELS)) > LEVEL_TOLERANCE):
            fail(f"SEL {sel} crossed at {np.round(levels, 4).tolist()} V, not at {list(LEVELS)}")
        delays = np.array([e["delay"] for e in full])
        slopes = np.array([e["slope"] for e in full])
        lone = half[0]
        if not levels[0] <= lone["level"] <= levels[-1]:
            fail(f"the half-slope crossing at {lone['level']:.4f} V is outside the full-slope levels")
        tables[sel] = {"levels": levels, "delays": delays, "slopes": slopes,
                       "offset": offset(float(np.interp(lone["level"], levels, delays)),
                                        float(np.interp(lone["level"], levels, slopes)),
                                        lone["delay"], lone["slope"])}
    return tables


# CONVERSIONS

def leakage(capacitance, droop):
    """Current leaving a held node, positive when the node falls."""
    return -capacitance * droop


def coupling(ratio12, ratio21, c1, c2):
    """Coupling capacitance from both directions: each held node's move per ramp volt times its capacitance."""
    return (ratio12 * c2 + ratio21 * c1) / 2


def ktc(temperature, capacitance):
    return math.sqrt(BOLTZMANN * temperature / capacitance)


def input_noise(frequency, density, gain):
    """Rms over the whole spectrum, referred back through gain."""
    return math.sqrt(band_integral(frequency, density, frequency[0], frequency[-1])) / gain


def mean_residue(events, node):
    values = [e["residue"] for e in events if e["held"] == node and e["residue"] is not None]
    if not values:
        fail(f"no CMP pulse left {node} held for {RESIDUE_AFTER * 1e9:.0f} ns after it")
    return float(np.mean(values))


# OUTPUT

def entry(value, unit, source):
    values = value if isinstance(value, list) else [value]
    if not values or not all(isinstance(v, float) and math.isfinite(v) for v in values):
        fail(f"a value from {source!r} is not finite")
    return {"value": value, "unit": unit, "source": source}


def shown(value):
    if isinstance(value, list):
        return "[" + ",".join(f"{v:.6g}" for v in value) + "]"
    return f"{value:.6g}"


def main():
    if len(sys.argv) != 2:
        fail("usage: parameters.py OUTPUT.json")
    output = sys.argv[1]
    try:
        header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
        vdd, vddd = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError) as error:
        fail(f"run it from signoff: {error}")
    cpu = {}

    def run(name, values):
        text = complete(os.path.join(DECKS, name + ".sp"), header, netlist, values)
        log, cpu[name] = ngspice(folder, name, text)
        return log

    # REFERENCE AND INPUT
    log = run("reference", {})
    temperature = printed(log, "temperature_c") + 273.15
    iref, drain = level_sweep(os.path.join(folder, "iref_level.txt"))
    iin = sweep(os.path.join(folder, "iin_vin.txt"), "i(VSIN)", IIN_VIN)
    iref_noise = spectrum(os.path.join(folder, "iref_noise.txt"))
    iin_noise = spectrum(os.path.join(folder, "iin_noise.txt"))
    ibench = float(iref[np.flatnonzero(np.isclose(IREF_LEVELS, IREF_NODE))[0]])
    iin_bench = float(iin[np.flatnonzero(np.isclose(IIN_VIN, VIN_MID))[0]])

    # COMPARATOR NOISE
    log = run("comparator_noise", {})
    ratio = printed(log, "rppd_v2_hz") / (4 * BOLTZMANN * temperature * printed(log, "rppd_ohm"))
    if not RPPD_NOISE_RATIO[0] <= ratio <= RPPD_NOISE_RATIO[1]:
        fail(f"rppd makes {ratio:.3g} of its thermal noise power, so every noise figure would be wrong")
    frequency, density = spectrum(os.path.join(folder, "cmp_noise.txt"))
    cmp_noise = input_noise(frequency, density, printed(log, "cmp_gain"))

    # CORE: HOLD, RESETS, C1 AND THE TIMING CROSSING
    log = run("core_caps", {"ibench": ibench, "iin_bench": iin_bench})
    cnode1, cnode2 = printed(log, "cnode1"), printed(log, "cnode2")
    if not (0 < cnode1 < 1e-9 and 0 < cnode2 < 1e-9):
        fail(f"core_caps gave node capacitances of {cnode1:.4g} and {cnode2:.4g} F")
    log = run("core_ramps", {"ibench": ibench, "iin_bench": iin_bench, "cnode1": cnode1, "cnode2": cnode2})
    ramps = Core(os.path.join(folder, "core_ramps.txt"), vdd, vddd)
    armed = ramps.armed()
    if len(armed) != 1:
        fail(f"the ramp deck has {len(armed)} armed intervals, not 1")
    timing = crossing_event(ramps, *armed[0], ibench)
    tfall = timing["fall"] - printed(log, "crossing_s")
    c1, c1_window = node_capacitance(ramps, "c1", ibench)
    ratio12, window12 = coupling_ratio(ramps, "c1", ibench)
    ratio21, window21 = coupling_ratio(ramps, "c2", ibench)
    (droop1, droop2), hold_level, hold_window = hold_droop(ramps)
    inject1, inject2 = reset_steps(ramps)

    # CORE: THE OTHER SEVEN CROSSINGS
    run("core_crossings", {"ibench": ibench, "iin_bench": iin_bench, "cnode1": c1, "cnode2": cnode2,
                           "tfall": tfall})
    crossings_run = Core(os.path.join(folder, "core_crossings.txt"), vdd, vddd)
    events = [crossing_event(crossings_run, *span, ibench) for span in crossings_run.armed()]
    if len(events) != 7:
        fail(f"the crossings deck has {len(events)} crossings, not 7")
    events.append(timing)
    c2, c2_window = node_capacitance(crossings_run, "c2", ibench)
    tables = comparator_tables(events)
    kick_v, kick_per_volt = reset_kick(events)
    follow_v, follow_per_volt = pair_follow(events)

    def ns(window):
        return f"{window[0] * 1e9:.0f}-{window[1] * 1e9:.0f} ns"

    at_iref = "at I_REF from the reference deck"
    residues = {node: sum(e["held"] == node and e["residue"] is not None for e in events) for node in ("c1", "c2")}
    span = f"{(SLOPE_SPAN - SLOPE_GUARD) * 1e9:.0f} ns"
    parameters = {
        "iref_level_v": entry([float(v) for v in IREF_LEVELS], "V", "reference: dc sweep of the held node"),
        "iref_a": entry([float(v) for v in iref], "A",
                        "reference: I_REF out of IREF_SW into the held node through one on steering switch, "
                        "the other two off, IREF 5 uA with 100 Mohm, EN_REF high, BYP and PD low"),
        "iin_vin_v": entry([float(v) for v in IIN_VIN], "V", "reference: dc sweep of VIN"),
        "iin_a": entry([float(v) for v in iin], "A",
                       "reference: I_IN out of IOUT into 0.20 V, I_OFS and VSET from ref_mirror"),
        "iin_drain_a_per_v": entry(float((drain[1] - drain[0]) / (DRAIN_LEVELS[1] - DRAIN_LEVELS[0])), "A/V",
                                   "reference: I_IN at IOUT 0.45 V less at 0 V, over 0.45 V, VIN 0.65 V"),
        "iref_white_a2_hz": entry(white_level(*iref_noise), "A^2/Hz",
                                  "reference: .noise of I_REF into 0.25 V, median 2-20 MHz"),
        "iref_slow_a": entry(excess_rms(*iref_noise, white_level(*iref_noise)), "A",
                             "reference: .noise of I_REF, rms of the excess over white, 1 kHz-1 MHz"),
        "iin_white_a2_hz": entry(white_level(*iin_noise), "A^2/Hz",
                                 "reference: .noise of I_IN into 0.20 V at VIN 0.65 V, median 2-20 MHz"),
        "iin_slow_a": entry(excess_rms(*iin_noise, white_level(*iin_noise)), "A",
                            "reference: .noise of I_IN, rms of the excess over white, 1 kHz-1 MHz"),
        "cmp_noise_v": entry(cmp_noise, "V",
                             "comparator_noise: noise 1 MHz-10 GHz at the gain/latch diode pair over the gain "
                             "to it at 1 MHz, both inputs at 0.25 V"),
        "c1_f": entry(c1, "F", f"core_ramps: bench current over the C1 slope, {ns(c1_window)}, I_REF, "
                               f"C1 at least {BELOW_HELD} V below C2"),
        "c2_f": entry(c2, "F", f"core_crossings: bench current over the C2 slope, {ns(c2_window)}, I_REF, "
                               f"C2 at least {BELOW_HELD} V below C1"),
        "coupling_f": entry(coupling(ratio12, ratio21, c1, c2), "F",
                            f"core_ramps: held node's move over the ramp's, times its capacitance, ramp at "
                            f"I_REF {ABOVE_HELD} V above the node held after its reset: C1 ramping "
                            f"{ns(window12)}, C2 ramping {ns(window21)}, mean"),
        "leak_level_v": entry(hold_level, "V", "core_ramps: mean of C1 and C2 while held"),
        "leak1_a": entry(leakage(c1, droop1), "A",
                         f"core_ramps: C1 droop times c1_f, every switch off, {ns(hold_window)}"),
        "leak2_a": entry(leakage(c2, droop2), "A",
                         f"core_ramps: C2 droop times c2_f, every switch off, {ns(hold_window)}"),
        "reset_inject1_v": entry(inject1, "V", f"core_ramps: C1 20 ns after RST1 releases less at release, "
                                               f"reset from {hold_level:.2f} V"),
        "reset_inject2_v": entry(inject2, "V", f"core_ramps: C2 20 ns after RST2 releases less at release, "
                                               f"reset from {hold_level:.2f} V"),
        "cmp_level_v": entry([float(v) for v in (tables[1]["levels"] + tables[0]["levels"]) / 2], "V",
                             "core_crossings and core_ramps: held node at the crossing, mean of SEL high and low"),
        "cmp_delay_sel1_s": entry([float(v) for v in tables[1]["delays"]], "s",
                                  f"core_crossings: C2 crossing C1 to CMP rising at VDD/2, C2 ramping {at_iref}"),
        "cmp_delay_sel0_s": entry([float(v) for v in tables[0]["delays"]], "s",
                                  f"core_crossings and core_ramps (0.45 V): the same, C1 ramping {at_iref}"),
        "cmp_offset_sel1_v": entry(tables[1]["offset"], "V",
                                   "core_crossings: delay at half I_REF against the full-slope delay at its "
                                   "level, delay taken as d + offset/slope, SEL high"),
        "cmp_offset_sel0_v": entry(tables[0]["offset"], "V", "core_crossings: the same, SEL low"),
        "cmp_slope_v_per_s": entry(float(np.mean(np.concatenate([tables[1]["slopes"], tables[0]["slopes"]]))),
                                   "V/s", f"core_crossings and core_ramps: ramp slope over the {span} before "
                                          f"each full-slope crossing, mean of the six"),
        "reset_kick_v": entry(kick_v, "V",
                              "core_crossings and core_ramps: fall of the ramping node 5 ns after a CMP pulse off "
                              "its line before the crossing, fitted against the reset node's drop: at zero drop"),
        "reset_kick_per_volt": entry(kick_per_volt, "V/V", "the same fit: per volt of drop"),
        "pair_follow_v": entry(follow_v, "V",
                               "core_crossings and core_ramps: rise of the held node from RST_CMP's fall to "
                               "the crossing, fitted against the ramping node's rise: at zero rise"),
        "pair_follow_per_volt": entry(follow_per_volt, "V/V", "the same fit: per volt of the ramp"),
        "pulse_s": entry(float(np.mean([e["pulse"] for e in events])), "s",
                         f"core_crossings and core_ramps: CMP rise to fall at VDD/2, mean of {len(events)} pulses"),
        "pulse_residue1_v": entry(mean_residue(events, "c1"), "V",
                                  f"core_crossings: C1 5 ns after a CMP pulse that reset it, mean of "
                                  f"{residues['c1']}"),
        "pulse_residue2_v": entry(mean_residue(events, "c2"), "V",
                                  f"core_crossings and core_ramps: C2 5 ns after a CMP pulse that reset it, mean "
                                  f"of {residues['c2']}"),
        "ktc1_v": entry(ktc(temperature, c1), "V", "sqrt(kT/c1_f) at the reference deck's temperature"),
        "ktc2_v": entry(ktc(temperature, c2), "V", "sqrt(kT/c2_f) at the reference deck's temperature"),
    }

    with open(output, "w") as handle:
        json.dump(parameters, handle, indent=1)
        handle.write("\n")
    for name, item in parameters.items():
        print(f"param {name} {shown(item['value'])} {item['unit']}  ({item['source']})")
    for name, seconds in cpu.items():
        print(f"cpu {name} {seconds:.1f} s")


if __name__ == "__main__":
    main()
