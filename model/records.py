#!/usr/bin/env python3
"""Records too long for CI: a 2^16-point ramp and sines at several frequencies and amplitudes."""
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import run as model  # noqa: E402

RAMP_POINTS = 2 ** 16
SINE_CYCLES = [127, 1021, 2039]     # of 4096 points at 100 kS/s: 3.1, 24.9 and 49.8 kHz
SINE_SHARES = [0.9, 0.5, 0.1]       # of full scale


def figures(text, names):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", text, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        model.fail(f"the analysis printed no {', '.join(missing)}")
    return [found[name] for name in names]


def main():
    if len(sys.argv) != 4:
        model.fail("usage: records.py PARAMETERS.txt FOLDER NAME")
    parameters, folder, name = os.path.abspath(sys.argv[1]), os.path.abspath(sys.argv[2]), sys.argv[3]
    os.makedirs(folder, exist_ok=True)
    low, high = model.SPAN[0] - 0.01, model.SPAN[1] + 0.01
    lines = [f"Records of the model with the block parameters of {name}, made by model/records.py.", ""]

    ramp = model.simulate(folder, parameters, "ramp", ["+mode=sweep", f"+low={low}", f"+high={high}",
                                                       f"+step={(high - low) / (RAMP_POINTS - 1)}"])
    dnl, code, missing = figures(model.analysis(folder, ["dnl", ramp], "ramp_dnl.log"),
                                 ["dnl_lsb", "dnl_code", "missing_codes"])
    lines += [f"Ramp of {RAMP_POINTS} conversions from {low:.2f} to {high:.2f} V, noise off: "
              f"largest DNL {dnl} LSB at code {code}, {missing} missing codes.", "",
              "| cycles in 4096 | input, kHz | amplitude, share of full scale | SNDR, dB | ENOB | largest spur, dBc |",
              "|---|---|---|---|---|---|"]
    mid = sum(model.SPAN) / 2
    for cycles in SINE_CYCLES:
        for share in SINE_SHARES:
            amplitude = share * (model.SPAN[1] - model.SPAN[0]) / 2
            label = f"sine_{cycles}_{int(share * 100)}"
            records = model.simulate(folder, parameters, label, ["+mode=sine", "+noise", f"+mid={mid}",
                                                                 f"+amplitude={amplitude}", "+points=4096",
                                                                 f"+cycles={cycles}"])
            sndr, enob, spur = figures(model.analysis(folder, ["sndr", records, "--cycles", str(cycles)],
                                                      label + ".log"), ["sndr_db", "enob_bits", "spur_dbc"])
            lines.append(f"| {cycles} | {100 * cycles / 4096:.1f} | {share} | {sndr} | {enob} | {spur} |")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
