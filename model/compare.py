#!/usr/bin/env python3
"""The model's codes at the DC levels beside a transistor run's, with each mid code's distance from its end-point line."""
import re
import sys

PERCENTS = [3, 50, 97]


def fail(message):
    raise SystemExit(f"compare: {message}")


def model_codes(path):
    codes = {}
    try:
        with open(path) as handle:
            for line in handle:
                fields = line.split()
                if fields and not fields[0].startswith("#"):
                    percent = round((float(fields[0]) - 0.40) / 0.5 * 100)
                    codes[percent] = int(fields[1])
    except (OSError, ValueError, IndexError) as error:
        fail(f"cannot read {path}: {error}")
    return [codes.get(percent) for percent in PERCENTS]


def transistor_codes(path):
    try:
        with open(path) as handle:
            found = dict(re.findall(r"^code_(\d+) = (-?\d+)$", handle.read(), re.M))
    except OSError as error:
        fail(f"cannot read {path}: {error}")
    return [int(found[f"{p:02d}"]) if f"{p:02d}" in found else None for p in PERCENTS]


def mid_deviation(codes):
    """Mid code's distance from the end-point line, in LSB at the run's own code step."""
    low, mid, high = codes
    per_lsb = (high - low) / ((PERCENTS[2] - PERCENTS[0]) / 100 * 1024)
    line = low + (high - low) * (PERCENTS[1] - PERCENTS[0]) / (PERCENTS[2] - PERCENTS[0])
    return (mid - line) / per_lsb


def main():
    if len(sys.argv) != 4:
        fail("usage: compare.py MODEL_LEVELS TRANSISTOR_POST_LOG NAME")
    modelled, transistor = model_codes(sys.argv[1]), transistor_codes(sys.argv[2])
    if None in modelled or None in transistor or min(transistor) < 0:
        fail(f"a level is missing: model {modelled}, transistors {transistor}")
    print(f"The model's DC levels against the transistors' (dc_levels) at {sys.argv[3]}, made by model/compare.py.")
    print()
    print("| level, % | transistors | model | model less transistors |")
    print("|---|---|---|---|")
    for percent, t, m in zip(PERCENTS, transistor, modelled):
        print(f"| {percent} | {t} | {m} | {m - t:+d} |")
    print()
    print(f"Mid code from the end-point line: transistors {mid_deviation(transistor):+.2f} LSB, "
          f"model {mid_deviation(modelled):+.2f} LSB.")
    print()


if __name__ == "__main__":
    main()
