#!/usr/bin/env python3
"""Figures from the codes of a whole-circuit run.

The deck writes codes.txt with wrdata: v(valid) v(ovr) v(vin) v(en) v(q10) ... v(q0).
Each rising VALID is one conversion; its CODE and OVR are read 20 ns later.
Its level is the input voltage where EN rose to start it, or at the VALID
where no EN edge came since the last conversion (a wake from PD, or EN held
high). A long conversion at a crossed corner can end after the deck has moved
the input on. The wakeup deck also writes pd.txt, v(pd), for the
times at which the circuit wakes; so does the wakeup_op deck, whose one
level is the run's own.
"""
import os
import sys

import numpy as np

SPAN = (0.40, 0.90)            # input span, V
LEVELS = {"convert": [3, 25, 50, 75, 97], "dc_levels": [3, 50, 97], "core_levels": [3, 50, 97], "wakeup": [3, 97], "power": [50]}
# the overrange deck's inputs lie at least this far outside the span
OUT_OF_SPAN = 0.1
FULL_CODE = 1535
COLUMNS = 15
# the input node sits behind the bench's 100 ohm, a few mV from its level
LEVEL_TOLERANCE = 5e-3


def level_volts(percent):
    return SPAN[0] + (SPAN[1] - SPAN[0]) * percent / 100.0


def read(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"codes: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 * COLUMNS:
        raise SystemExit(f"codes: {path} has {data.shape[1]} columns, not {2 * COLUMNS}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise SystemExit(f"codes: {path} has a garbled time axis or values")
    return data[:, 0], data[:, 1::2]


def strobes(time, columns, threshold):
    """(time, code, ovr, vin) of every conversion."""
    valid = columns[:, 0] > threshold
    enable = columns[:, 3] > threshold
    starts = np.flatnonzero(~enable[:-1] & enable[1:]) + 1
    found = []
    last = -1
    for index in np.flatnonzero(~valid[:-1] & valid[1:]) + 1:
        sample = min(np.searchsorted(time, time[index] + 20e-9), len(time) - 1)
        bits = columns[sample, 4:] > threshold
        code = int(sum(int(bit) << (10 - position) for position, bit in enumerate(bits)))
        started = starts[(starts > last) & (starts < index)]
        volts = columns[started[-1], 2] if len(started) else columns[sample, 2]
        found.append((time[index], code, bool(columns[sample, 1] > threshold), volts))
        last = index
    return found


def at_level(found, volts):
    return [entry for entry in found if abs(entry[3] - volts) < LEVEL_TOLERANCE]


def converted(found, percents):
    """Codes of the levels in order, None where a level has no in-range code."""
    codes = []
    for percent in percents:
        hits = [entry for entry in at_level(found, level_volts(percent)) if not entry[2]]
        codes.append(hits[0][1] if hits else None)
    return codes


def done_in_order(codes):
    done, last = 0, None
    for code in codes:
        if code is None or (last is not None and code <= last):
            continue
        done, last = done + 1, code
    return done


def endpoint_deviation(codes, percents):
    """Largest distance of the codes from the line through the first and last, in LSB of the span.

    One LSB of the span is the run's own code step: the end codes' difference
    over the LSBs between their levels.
    """
    if any(code is None for code in codes) or len(codes) < 3:
        return None
    first, last = codes[0], codes[-1]
    slope = (last - first) / (percents[-1] - percents[0])
    codes_per_lsb = (last - first) / ((percents[-1] - percents[0]) / 100.0 * 1024)
    if codes_per_lsb <= 0:
        return None
    return max(abs(code - (first + slope * (p - percents[0]))) for code, p in zip(codes, percents)) / codes_per_lsb


def pd_edges(path, threshold):
    """Times at which PD falls and rises."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"codes: cannot read {path}: {error}")
    if data.shape[0] < 2 or data.shape[1] != 2 or not np.all(np.isfinite(data)):
        raise SystemExit(f"codes: {path} is not a time and PD column")
    time, high = data[:, 0], data[:, 1] > threshold
    falls = [time[i] for i in np.flatnonzero(high[:-1] & ~high[1:]) + 1]
    rises = [time[i] for i in np.flatnonzero(~high[:-1] & high[1:]) + 1]
    return falls, rises


def wake_figures(found, falls, rises):
    """Wake time at each level, from PD falling to the first code within 2 LSB of the settled code.

    A settled code is one that is not the first after PD falls; the latest of
    each level is taken. One LSB of the span is the settled codes' step from
    3 % to 97 %.
    """
    if not falls:
        raise SystemExit("codes: PD never falls in the run")
    firsts = set()
    for fall in falls:
        after = [entry for entry in found if entry[0] > fall]
        if after:
            firsts.add(after[0][0])
    settled = {}
    for percent in LEVELS["wakeup"]:
        hits = [entry for entry in at_level(found, level_volts(percent))
                if entry[0] not in firsts and not entry[2]]
        settled[percent] = hits[-1][1] if hits else None
    out = {}
    for percent, code in settled.items():
        out[f"code_settled_{percent:02d}"] = code if code is not None else -1
    low, high = LEVELS["wakeup"][0], LEVELS["wakeup"][-1]
    if settled[low] is None or settled[high] is None or settled[high] <= settled[low]:
        out["codes_per_lsb"] = -1
        out["wake_us"] = 999
        return out
    codes_per_lsb = (settled[high] - settled[low]) / ((high - low) / 100.0 * 1024)
    out["codes_per_lsb"] = round(codes_per_lsb, 4)
    times = []
    seen = {}
    for fall in falls:
        after = [entry for entry in found if entry[0] > fall and not entry[2]]
        if not after:
            times.append(None)
            continue
        percent = next((p for p in LEVELS["wakeup"] if abs(after[0][3] - level_volts(p)) < LEVEL_TOLERANCE), None)
        # a second wake at the same level gets its own names
        seen[percent] = seen.get(percent, 0) + 1
        tag = (f"{percent:02d}" if percent is not None else "unknown") + (f"_{seen[percent]}" if seen[percent] > 1 else "")
        out[f"code_first_{tag}"] = after[0][1]
        wake = None
        if percent is not None:
            for entry in after:
                if abs(entry[3] - level_volts(percent)) < LEVEL_TOLERANCE and abs(entry[1] - settled[percent]) <= 2 * codes_per_lsb:
                    wake = entry[0] - fall
                    break
        times.append(wake)
        if percent is not None:
            out[f"wake_{tag}_us"] = round(wake * 1e6, 3) if wake is not None else 999
    out["wake_us"] = max(round(t * 1e6, 3) if t is not None else 999 for t in times)
    in_pd = 0
    for rise in rises:
        later = [fall for fall in falls if fall > rise]
        end = later[0] if later else float("inf")
        in_pd += len([entry for entry in found if rise <= entry[0] < end])
    out["strobes_in_pd"] = in_pd
    out["pd_dropped"] = int(bool(rises) and in_pd == 0)
    return out


def wake_op_figures(found, falls):
    """One wake from the powered-down operating point at the run's level.

    The level is the first conversion's; the fourth conversion at it is the
    settled code. The last conversion, at the far end of the span, gives the
    run's LSB: the two codes' difference over the LSBs between the levels.
    """
    if len(falls) != 1:
        raise SystemExit(f"codes: PD falls {len(falls)} times, not once")
    after = [entry for entry in found if entry[0] > falls[0]]
    if not after:
        raise SystemExit("codes: no conversion after PD falls")
    level = after[0][3]
    here = [entry for entry in after if abs(entry[3] - level) < LEVEL_TOLERANCE]
    there = [entry for entry in after if abs(entry[3] - level) > (SPAN[1] - SPAN[0]) / 2]
    out = {"level_v": round(level, 4)}
    if len(here) < 4 or not there or any(entry[2] for entry in here[:4] + there[-1:]):
        out.update({"code_first": -1, "code_settled": -1, "codes_per_lsb": -1, "wake_us": 999})
        return out
    first, settled, far = here[0][1], here[3][1], there[-1]
    codes_per_lsb = abs(settled - far[1]) / (abs(level - far[3]) / (SPAN[1] - SPAN[0]) * 1024)
    out["code_first"] = first
    out["code_settled"] = settled
    out["codes_per_lsb"] = round(codes_per_lsb, 4)
    out["first_off_lsb"] = round(abs(first - settled) / codes_per_lsb, 3) if codes_per_lsb > 0 else 999
    wake = next((entry[0] - falls[0] for entry in here[:4]
                 if codes_per_lsb > 0 and abs(entry[1] - settled) <= 2 * codes_per_lsb), None)
    out["wake_us"] = round(wake * 1e6, 3) if wake is not None else 999
    return out


def figures(bench, found, pd_path, threshold):
    out = {}
    if bench == "overrange":
        for side, beyond in (("low", lambda volts: volts < SPAN[0] - OUT_OF_SPAN),
                             ("high", lambda volts: volts > SPAN[1] + OUT_OF_SPAN)):
            hits = [entry for entry in found if beyond(entry[3])]
            code, ovr = (hits[0][1], int(hits[0][2])) if hits else (-1, 0)
            out[f"code_{side}"] = code
            out[f"ovr_{side}"] = ovr
            out[f"saturated_{side}"] = int(bool(ovr) and code == (0 if side == "low" else FULL_CODE))
        out["saturated"] = min(out["saturated_low"], out["saturated_high"])
    elif bench in ("convert", "dc_levels", "core_levels"):
        percents = LEVELS[bench]
        codes = converted(found, percents)
        for percent, code in zip(percents, codes):
            out[f"code_{percent:02d}"] = code if code is not None else -1
        out["done"] = done_in_order(codes)
        deviation = endpoint_deviation(codes, percents)
        name = "worst_dev_lsb" if bench == "convert" else "mid_dev_lsb"
        out[name] = round(deviation, 3) if deviation is not None else 999
    elif bench == "wakeup":
        out.update(wake_figures(found, *pd_edges(pd_path, threshold)))
    elif bench == "wakeup_op":
        out.update(wake_op_figures(found, pd_edges(pd_path, threshold)[0]))
    elif bench == "power":
        out["conversions"] = len([entry for entry in found if not entry[2]])
    else:
        raise SystemExit(f"codes: unknown bench {bench}")
    return out


def main():
    if len(sys.argv) not in (2, 3, 4):
        raise SystemExit("usage: codes.py BENCH [CODES [PD]]")
    bench = sys.argv[1]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = sys.argv[2] if len(sys.argv) >= 3 else os.path.join(folder, "codes.txt")
    pd_path = sys.argv[3] if len(sys.argv) == 4 else os.path.join(os.path.dirname(path) or ".", "pd.txt")
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    time, columns = read(path)
    found = strobes(time, columns, threshold)
    for entry in found:
        print(f"conversion at {entry[0] * 1e6:.3f} us: vin {entry[3]:.4f} V code {entry[1]} ovr {int(entry[2])}")
    for name, value in figures(bench, found, pd_path, threshold).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
