#!/usr/bin/env python3
"""Figures from the codes of a whole-circuit run.

The deck writes codes.txt with wrdata: v(valid) v(ovr) v(vin) v(en) v(q10) ... v(q0).
Each rising VALID is one conversion; its CODE and OVR are read 20 ns later and
its level is the input voltage at that moment (the input moves only after the
conversion has ended).
"""
import os
import sys

import numpy as np

SPAN = (0.40, 0.90)            # input span, V
LEVELS = {"convert": [3, 25, 50, 75, 97], "dc_levels": [3, 50, 97], "wakeup": [50], "power": [50]}
OUT_OF_RANGE = {"convert": {"low": 0.20, "high": 1.15}}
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
    found = []
    for index in np.flatnonzero(~valid[:-1] & valid[1:]) + 1:
        sample = min(np.searchsorted(time, time[index] + 20e-9), len(time) - 1)
        bits = columns[sample, 4:] > threshold
        code = int(sum(int(bit) << (10 - position) for position, bit in enumerate(bits)))
        found.append((time[index], code, bool(columns[sample, 1] > threshold), columns[sample, 2]))
    return found


def enables(time, columns, threshold):
    high = columns[:, 3] > threshold
    return [time[i] for i in np.flatnonzero(~high[:-1] & high[1:]) + 1]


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


def wake_times(found, enable_times):
    """Time from each enable to its first code within 2 LSB of a settled code of the same level.

    A settled code is any code that is not the first after an enable: the
    circuit was already on when it was converted.
    """
    firsts = set()
    for enable in enable_times:
        after = [entry for entry in found if entry[0] > enable]
        if after:
            firsts.add(after[0][0])
    settled = [entry for entry in found if entry[0] not in firsts and not entry[2]]
    times = []
    for enable in enable_times:
        first = None
        for entry in (entry for entry in found if entry[0] > enable and not entry[2]):
            references = [other for other in settled if other[0] != entry[0] and abs(other[3] - entry[3]) < LEVEL_TOLERANCE]
            if any(abs(other[1] - entry[1]) <= 2 for other in references):
                first = entry[0] - enable
                break
        times.append(first)
    return times


def figures(bench, found, enable_times):
    out = {}
    if bench in ("convert", "dc_levels"):
        percents = LEVELS[bench]
        codes = converted(found, percents)
        for percent, code in zip(percents, codes):
            out[f"code_{percent:02d}"] = code if code is not None else -1
        out["done"] = done_in_order(codes)
        deviation = endpoint_deviation(codes, percents)
        name = "worst_dev_lsb" if bench == "convert" else "mid_dev_lsb"
        out[name] = round(deviation, 3) if deviation is not None else 999
        for side, volts in OUT_OF_RANGE.get(bench, {}).items():
            hits = at_level(found, volts)
            code, ovr = (hits[0][1], int(hits[0][2])) if hits else (-1, 0)
            out[f"code_{side}"] = code
            out[f"ovr_{side}"] = ovr
            out[f"saturated_{side}"] = int(bool(ovr) and code == (0 if side == "low" else FULL_CODE))
    elif bench == "wakeup":
        times = wake_times(found, enable_times)
        if not times:
            raise SystemExit("codes: no enable in the run")
        for index, value in enumerate(times):
            out[f"wake{index + 1}_us"] = round(value * 1e6, 3) if value is not None else 999
        out["wake_us"] = max(out[f"wake{index + 1}_us"] for index in range(len(times)))
    elif bench == "power":
        out["conversions"] = len([entry for entry in found if not entry[2]])
    else:
        raise SystemExit(f"codes: unknown bench {bench}")
    return out


def main():
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: codes.py BENCH [FILE]")
    bench = sys.argv[1]
    path = sys.argv[2] if len(sys.argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "codes.txt")
    threshold = float(os.environ.get("SIGNOFF_VDD", "1.2")) / 2
    time, columns = read(path)
    found = strobes(time, columns, threshold)
    for entry in found:
        print(f"conversion at {entry[0] * 1e6:.3f} us: vin {entry[3]:.4f} V code {entry[1]} ovr {int(entry[2])}")
    for name, value in figures(bench, found, enables(time, columns, threshold)).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
