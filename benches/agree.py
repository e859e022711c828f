#!/usr/bin/env python3
"""The three DC levels on transistors and in the model at the same corner, and their largest difference."""
import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import codes  # noqa: E402
import power  # noqa: E402
import run as model  # noqa: E402

DECK = os.path.join(HERE, "agree.sp")
PERCENTS = [3, 50, 97]


def fail(message):
    raise SystemExit(f"agree: {message}")


# TRANSISTOR RUN

def transistor_codes(folder, header, netlist):
    path = os.path.join(folder, "agree.sp")
    with open(path, "w") as handle:
        handle.write(power.whole_deck(header, netlist, DECK))
    with open(os.path.join(folder, "agree.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"ngspice failed on agree.sp (exit {result.returncode}); see agree.log")
    time, columns = codes.read(os.path.join(folder, "codes.txt"))
    found = codes.strobes(time, columns, float(os.environ["SIGNOFF_VDD"]) / 2)
    found_codes = codes.converted(found, PERCENTS)
    if None in found_codes:
        fail(f"the transistors gave no in-range code at every level: {found_codes}")
    return found_codes


# MODEL RUN

def model_codes(folder):
    parameters = model.block_parameters(folder)
    levels = os.path.join(folder, "level_inputs.txt")
    with open(levels, "w") as handle:
        handle.write("\n".join(f"{codes.level_volts(p):.4f}" for p in PERCENTS) + "\n")
    records = model.simulate(folder, parameters, "agree_model", ["+mode=levels", f"+levels={levels}"])
    found = []
    with open(records) as handle:
        for line in handle:
            fields = line.split()
            if fields and not fields[0].startswith("#"):
                found.append((int(fields[1]), int(fields[2])))
    if len(found) != len(PERCENTS) or any(ovr for _, ovr in found):
        fail(f"the model gave {found} for the three levels")
    return [code for code, _ in found]


def differences(transistor, modelled):
    """Largest code difference, in LSB of the span at the transistors' own code step."""
    codes_per_lsb = (transistor[-1] - transistor[0]) / ((PERCENTS[-1] - PERCENTS[0]) / 100 * 1024)
    if codes_per_lsb <= 0:
        fail(f"the transistor codes {transistor} do not rise with the input")
    return max(abs(m - t) for m, t in zip(modelled, transistor)) / codes_per_lsb, codes_per_lsb


def main():
    header, netlist, folder = (os.environ[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    transistor = transistor_codes(folder, header, netlist)
    modelled = model_codes(folder)
    worst, codes_per_lsb = differences(transistor, modelled)
    for percent, t, m in zip(PERCENTS, transistor, modelled):
        print(f"level {percent:2d} %: transistors {t}, model {m}")
    print(f"codes_per_lsb = {codes_per_lsb:.4f}")
    print(f"max_diff_lsb = {worst:.3f}")


if __name__ == "__main__":
    main()
