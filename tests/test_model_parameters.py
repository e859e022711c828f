#!/usr/bin/env python3
"""Known-answer tests of model/parameters.py on spectra, logs and core waveforms written here."""
import math
import os
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "model"))
import parameters  # noqa: E402
from harness import case, main  # noqa: E402

VDD = 1.2
IREF = 30e-6
SLOPE = 2.2e6                   # V/s
STEP = 0.05e-9


def fails(function, *args):
    try:
        function(*args)
    except SystemExit:
        return True
    return False


def close(value, expect, relative=1e-6):
    return abs(value - expect) <= relative * abs(expect)


def written(text, name="file.txt"):
    folder = tempfile.mkdtemp()
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    return path


def table(names, columns):
    rows = [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    return written(" ".join(names) + "\n" + "\n".join(rows) + "\n")


# CORE WAVEFORMS

def level(time, moment, high=VDD):
    """0 before moment, high after, through a 0.1 ns edge."""
    return high * np.clip((time - moment) / 0.1e-9 + 0.5, 0.0, 1.0)


def pulse(time, start, stop, high=VDD):
    return level(time, start, high) - level(time, stop, high)


def core(time, **waves):
    columns = [time] + [waves.get(name, np.zeros_like(time)) for name in parameters.CORE_NAMES]
    return parameters.Core(table(["time"] + parameters.CORE_COLUMNS, columns), VDD, VDD)


def crossing_scene(delay=19e-9, width=9e-9, rst_after=4e-9, early=False, refire=False, kick=2.2e-3):
    """C1 held at 0.25 V, C2 ramping from 5 ns at SLOPE, the pulse resetting C1 to a 40 uV residue
    and taking C2 down by kick."""
    time = np.arange(0.0, 200e-9, STEP)
    cross = 5e-9 + 0.25 / SLOPE
    start = cross + delay if not early else cross - 5e-9
    end = start + width
    reset = max(start, cross)
    c1 = np.where(time < reset, 0.25, 0.0) + np.where(time >= reset + width, 40e-6, 0.0)
    cmp = pulse(time, start, end)
    if refire:
        cmp = cmp + pulse(time, end + 3e-9, end + 6e-9)
    c2 = np.clip(SLOPE * (time - 5e-9), 0.0, None) - kick * np.clip((time - reset) / width, 0.0, 1.0)
    return core(time, c1=c1, c2=c2, cmp=cmp,
                iref=np.full_like(time, IREF), sel=np.full_like(time, VDD), ref_on=level(time, 5e-9),
                rst_cmp=VDD - pulse(time, 10e-9, end + rst_after)), cross


@case
def crossing_gives_delay_to_the_rising_edge_pulse_level_slope_and_residue():
    scene, cross = crossing_scene()
    (release, rise), = scene.armed()
    event = parameters.crossing_event(scene, release, rise, IREF)
    assert close(event["cross"], cross, 1e-9), event
    assert close(event["delay"], 19e-9, 1e-4), event
    assert close(event["pulse"], 9e-9, 1e-4), event
    assert close(event["level"], 0.25, 1e-9), event
    assert close(event["slope"], SLOPE, 1e-6), event
    assert close(event["residue"], 40e-6, 1e-6), event
    assert event["sel"] == 1 and event["held"] == "c1" and not event["half"], event
    assert close(event["kick"], -2.2e-3, 1e-6), event


@case
def a_crossing_at_half_the_bench_current_is_flagged():
    scene, _ = crossing_scene()
    (release, rise), = scene.armed()
    assert parameters.crossing_event(scene, release, rise, 2 * IREF)["half"]


@case
def a_pulse_before_the_crossing_fails():
    scene, _ = crossing_scene(early=True)
    assert fails(parameters.crossing_event, scene, *scene.armed()[0], IREF)


@case
def a_pulse_cut_by_rst_cmp_fails():
    scene, _ = crossing_scene(rst_after=-1e-9)
    assert fails(parameters.crossing_event, scene, *scene.armed()[0], IREF)


@case
def a_second_pulse_before_the_residue_sample_fails():
    scene, _ = crossing_scene(refire=True, rst_after=8e-9)
    assert fails(parameters.crossing_event, scene, *scene.armed()[0], IREF)


def ramp_scene(segments, held=0.9):
    """C1 ramping through segments of (length, current, capacitance) from 5 ns, C2 held."""
    time = np.arange(0.0, 5e-9 + sum(s[0] for s in segments) + 10e-9, 0.1e-9)
    current = np.zeros_like(time)
    rate = np.zeros_like(time)
    begin = 5e-9
    for length, amps, farads in segments:
        inside = (time >= begin) & (time < begin + length)
        current[inside], rate[inside] = amps, amps / farads
        begin += length
    c1 = np.concatenate([[0.0], np.cumsum(rate[:-1] * np.diff(time))])
    return core(time, c1=c1, c2=np.full_like(time, held), iref=current, ref_on=level(time, 5e-9),
                rst_cmp=np.full_like(time, VDD))


@case
def node_capacitance_takes_the_longest_window_at_i_ref_in_either_order():
    short, long = (45e-9, IREF, 14.5e-12), (150e-9, IREF, 13.7e-12)
    boost = (20e-9, 4 * IREF, 13.7e-12)
    for segments in ([short, boost, long], [long, boost, short]):
        farads, window = parameters.node_capacitance(ramp_scene(segments, held=1.5), "c1", IREF)
        assert close(farads, 13.7e-12, 1e-6), (farads, window)


@case
def node_capacitance_needs_the_ramp_below_the_held_node():
    assert fails(parameters.node_capacitance, ramp_scene([(150e-9, IREF, 13.7e-12)], held=0.1), "c1", IREF)


@case
def coupling_is_the_held_nodes_move_over_the_ramps():
    for ratio in (4.1e-4, -2e-4):
        time = np.arange(0.0, 300e-9, 0.1e-9)
        c1 = np.clip(SLOPE * (time - 5e-9), 0.0, None)
        scene = core(time, c1=c1, c2=1e-3 + ratio * c1, iref=np.full_like(time, IREF), ref_on=level(time, 5e-9),
                     rst_cmp=np.full_like(time, VDD))
        found, (start, stop) = parameters.coupling_ratio(scene, "c1", IREF)
        assert close(found, ratio, 1e-6), found
        assert c1[np.searchsorted(time, start)] >= parameters.ABOVE_HELD, start


@case
def hold_droop_and_reset_steps():
    time = np.arange(0.0, 300e-9, 0.5e-9)
    resets = pulse(time, 220e-9, 235e-9)
    c1 = np.where(time < 220e-9, 0.28 - 2e3 * time, np.where(time < 235.3e-9, 0.0, 160e-6))
    c2 = np.where(time < 220e-9, 0.28 + 5e2 * time, np.where(time < 235.3e-9, 0.0, -70e-6))
    scene = core(time, c1=c1, c2=c2, rst1=resets, rst2=resets, rst_cmp=np.full_like(time, VDD))
    (droop1, droop2), hold, window = parameters.hold_droop(scene)
    assert close(droop1, -2e3) and close(droop2, 5e2), (droop1, droop2)
    assert abs(hold - 0.28) < 1e-4 and window[1] < 220e-9, (hold, window)
    step1, step2 = parameters.reset_steps(scene)
    assert close(step1, 160e-6) and close(step2, -70e-6), (step1, step2)


@case
def leakage_is_positive_when_the_node_falls_and_coupling_averages_both_ways():
    assert close(parameters.leakage(13.7e-12, -2e3), 2.74e-8), parameters.leakage(13.7e-12, -2e3)
    assert parameters.leakage(13.7e-12, 5e2) < 0
    # C2 moves 4e-4 of C1's ramp, C1 2e-4 of C2's
    assert close(parameters.coupling(4e-4, 2e-4, 13e-12, 14e-12), (4e-4 * 14e-12 + 2e-4 * 13e-12) / 2)
    assert close(parameters.ktc(300.0, 13.8e-12), math.sqrt(1.380649e-23 * 300.0 / 13.8e-12))


@case
def the_reset_kick_is_a_line_in_the_drop():
    found = [{"level": v, "kick": -(0.9e-3 + 5e-3 * v)} for v in (0.05, 0.25, 0.45, 0.25, 0.29)]
    kick_v, per_volt = parameters.reset_kick(found + [{"level": 0.05, "kick": None}])
    assert close(kick_v, 0.9e-3, 1e-6) and close(per_volt, 5e-3, 1e-6), (kick_v, per_volt)
    assert fails(parameters.reset_kick, found[:3])
    assert fails(parameters.reset_kick, [{"level": 0.25, "kick": -2e-3}] * 5)


# COMPARATOR TABLES

def events(offsets, half_levels=(0.29, 0.25)):
    """Six full-slope crossings and two at half slope, delay = d(level) + offset/slope."""
    found = []
    for sel, offset, half_level in zip((1, 0), offsets, half_levels):
        def delay(lv, slope):
            return 19e-9 + 20e-12 * lv + offset / slope
        for lv in parameters.LEVELS:
            found.append({"sel": sel, "level": lv, "delay": delay(lv, SLOPE), "slope": SLOPE, "half": False})
        found.append({"sel": sel, "level": half_level, "delay": delay(half_level, SLOPE / 2), "slope": SLOPE / 2,
                      "half": True})
    return found


@case
def offsets_follow_delay_against_slope_with_their_sign():
    tables = parameters.comparator_tables(events((1.5e-3, -0.8e-3)))
    assert close(tables[1]["offset"], 1.5e-3, 1e-6), tables[1]
    assert close(tables[0]["offset"], -0.8e-3, 1e-6), tables[0]
    assert np.allclose(tables[1]["levels"], parameters.LEVELS)
    assert close(tables[1]["delays"][2], 19e-9 + 9e-12 + 1.5e-3 / SLOPE, 1e-9), tables[1]


@case
def a_missing_or_misplaced_crossing_fails():
    assert fails(parameters.comparator_tables, events((1e-3, 1e-3))[1:])
    shifted = events((1e-3, 1e-3))
    shifted[1]["level"] = 0.30
    assert fails(parameters.comparator_tables, shifted)
    assert fails(parameters.comparator_tables, events((1e-3, 1e-3), half_levels=(0.5, 0.25)))
    assert fails(parameters.offset, 19e-9, SLOPE / 2, 20e-9, SLOPE)


# SPECTRA

def log_grid(low, high, per_decade=40):
    count = int(round(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


@case
def slow_noise_is_the_excess_over_the_white_median():
    frequency = log_grid(1e3, 1e8)
    density = 2e-24 + np.where(frequency <= 1.000001e6, 3e-19 / frequency, 0.0)
    density[(frequency > 5e6) & (frequency < 6e6)] *= 50
    white = parameters.white_level(frequency, density)
    assert close(white, 2e-24, 1e-12), white
    excess = parameters.excess_rms(frequency, density, white)
    assert close(excess, math.sqrt(3e-19 * math.log(1000)), 1e-9), excess


@case
def comparator_noise_is_the_whole_band_over_the_gain():
    frequency = log_grid(1e6, 1e10)
    density = 4e-16 / (1 + (frequency / 1e8) ** 2)
    band = 4e-16 * 1e8 * (math.atan(100) - math.atan(0.01))
    assert close(parameters.input_noise(frequency, density, 16.0), math.sqrt(band) / 16, 1e-3)


@case
def spectra_are_squared_densities_on_a_rising_scale():
    frequency = log_grid(1e6, 1e7, 10)
    path = table(["frequency", "onoise_spectrum"], [frequency, np.full_like(frequency, 2e-12)])
    _, density = parameters.spectrum(path)
    assert np.allclose(density, 4e-24), density
    falling = table(["frequency", "onoise_spectrum"], [frequency[::-1], np.full_like(frequency, 2e-12)])
    assert fails(parameters.spectrum, falling)
    assert fails(parameters.band_integral, frequency, density, 1e3, 2e3)


# LOGS, FILES AND DECKS

@case
def printed_values_must_be_there_and_finite():
    log = "Doing analysis\ncmp_gain = 1.5758954075e+01\nrppd_ohm = nan\nbad = 3.2e-5volts\n"
    assert parameters.printed(log, "cmp_gain") == 15.758954075
    for name in ("missing", "rppd_ohm", "bad"):
        assert fails(parameters.printed, log, name), name


@case
def columns_must_match_their_names_and_be_numbers():
    good = written(" v-sweep i(VSIN)\n 0.3 1e-6\n 0.31 2e-6\n")
    scale, values = parameters.columns(good, ["v-sweep", "i(VSIN)"])
    assert list(scale) == [0.3, 0.31] and list(values) == [1e-6, 2e-6]
    assert fails(parameters.columns, good, ["v-sweep", "i(VSREF)"])
    assert fails(parameters.columns, written(" v-sweep i(VSIN)\n 0.3 1e-6\n 0.31 x\n"), ["v-sweep", "i(VSIN)"])
    assert fails(parameters.columns, written(" v-sweep i(VSIN)\n 0.3 nan\n 0.31 1e-6\n"), ["v-sweep", "i(VSIN)"])
    assert fails(parameters.columns, "/nonexistent/file.txt", ["v-sweep", "i(VSIN)"])


@case
def the_level_sweep_splits_into_i_ref_and_the_drain_pair():
    levels = np.tile(parameters.IREF_LEVELS, 2)
    drain = np.repeat(parameters.DRAIN_LEVELS, len(parameters.IREF_LEVELS))
    iref = 30e-6 - 1e-8 * levels
    iin = 9e-6 - 3e-10 * drain + 1e-12 * levels
    names = ["v-sweep", "i(VSREF)", "i(VSIN)", "v(nin)"]
    found_iref, found_drain = parameters.level_sweep(table(names, [levels, iref, iin, drain]))
    assert np.allclose(found_iref, iref[:13]), found_iref
    assert np.allclose(found_drain, [9e-6 + 0.25e-12, 9e-6 - 1.35e-10 + 0.25e-12]), found_drain
    assert fails(parameters.level_sweep, table(names, [levels[::-1], iref, iin, drain]))


@case
def decks_take_the_runs_models_and_cells():
    netlist = written(".subckt adc_core A B\nR1 A B 1\n.ends adc_core\n", "cells.spice")
    template = written("title line\n.subckt adc_core A B\nR9 A B 9\n.ends adc_core\n"
                       ".subckt probe A\nR2 A 0 2\n.ends probe\nX1 a b adc_core\n", "deck.sp")
    lines = parameters.complete(template, "/models/header.spice", netlist, {"ibench": 3.0217e-5}).splitlines()
    assert lines[:4] == ["title line", ".include /models/header.spice", f".include {netlist}",
                         ".param ibench = 3.0217e-05"], lines[:4]
    assert "R9 A B 9" not in lines and "R2 A 0 2" in lines and "X1 a b adc_core" in lines, lines


@case
def a_parameter_that_is_not_finite_fails():
    assert parameters.entry(1.5e-9, "s", "deck")["value"] == 1.5e-9
    assert fails(parameters.entry, float("nan"), "s", "deck")
    assert fails(parameters.entry, [1.0, float("inf")], "s", "deck")


if __name__ == "__main__":
    main()
