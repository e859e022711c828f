#!/usr/bin/env python3
"""Model bench: block parameters at this corner and sample, then the model's figures."""
import json
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
MODEL = os.path.join(ROOT, "model")
BINARY = os.path.join(ROOT, "build", "model", "model_bench")
LOGIC_BENCH = os.path.join(ROOT, "build", "model", "logic_bench")

# SPAN AND RECORDS
SPAN = (0.40, 0.90)
SWEEP_STEP = 0.5 / 1024 / 6         # six points a nominal LSB
SINE_POINTS = 4096
SINE_CYCLES = 127                   # prime, so every sample lands on its own phase
SINE_SHARE = 0.9                    # of full scale
LEVELS = [3, 25, 50, 75, 97]        # % of the span, as the transistor decks convert them


def fail(message):
    raise SystemExit(f"model: {message}")


# PARAMETER FILE
# One line a parameter: its name, the count of its values, and the values.

def read_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if not isinstance(parameters, dict) or not parameters:
        fail(f"{path} holds no parameters")
    for name, entry in parameters.items():
        if not isinstance(entry, dict) or "value" not in entry:
            fail(f"parameter {name} has no value")
    return parameters


def parameter_line(name, value):
    values = value if isinstance(value, list) else [value]
    if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        fail(f"parameter name {name!r} is not an identifier")
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        fail(f"parameter {name} is not a finite number or table")
    return " ".join([name, str(len(values))] + [repr(float(v)) for v in values])


def write_parameters(parameters, path):
    with open(path, "w") as handle:
        for name in sorted(parameters):
            handle.write(parameter_line(name, parameters[name]["value"]) + "\n")


# SIMULATION

def run(command, folder, log_name):
    with open(os.path.join(folder, log_name), "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        fail(f"{command[0]} failed (exit {result.returncode}); see {log_name}")
    with open(os.path.join(folder, log_name)) as log:
        text = log.read()
    if re.search(r"\b(error|FATAL)\b", text, re.I):
        fail(f"{command[0]} reported an error; see {log_name}")
    return text


def simulate(folder, parameters, name, arguments):
    records = os.path.join(folder, name + ".txt")
    run([BINARY, f"+parameters={parameters}", f"+out={records}"] + arguments, folder, name + ".log")
    return records


def analysis(folder, arguments, log_name):
    return run([sys.executable, os.path.join(MODEL, "analysis.py")] + arguments, folder, log_name)


def block_parameters(folder):
    """The block decks' parameters of this corner and sample, as the model reads them."""
    result = subprocess.run([sys.executable, os.path.join(MODEL, "parameters.py"),
                             os.path.join(folder, "parameters.json")])
    if result.returncode != 0:
        fail("the block parameters failed")
    if not os.access(BINARY, os.X_OK):
        fail(f"{BINARY} is not built (make model)")
    parameters = os.path.join(folder, "parameters.txt")
    write_parameters(read_parameters(os.path.join(folder, "parameters.json")), parameters)
    return parameters


def level_table(records):
    """Each level's VIN, code, OVR and EN-to-VALID time, as a short table."""
    lines = ["level   VIN (V)   code   OVR   EN to VALID (us)"]
    with open(records) as handle:
        rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if len(rows) != len(LEVELS):
        fail(f"{records} holds {len(rows)} conversions, not {len(LEVELS)}")
    for percent, (vin, code, ovr, valid_ns) in zip(LEVELS, rows):
        lines.append(f"{percent:4d} %   {float(vin):7.4f}   {int(code):4d}   {int(ovr):3d}   {float(valid_ns) / 1e3:16.2f}")
    return "\n".join(lines) + "\n"


def mismatch_sample():
    """A run whose models carry mismatch: its rows judge DNL and missing codes alone."""
    try:
        with open(os.environ["SIGNOFF_HEADER"]) as handle:
            return re.search(r"^\.lib\s.*_mismatch\s*$", handle.read(), re.M) is not None
    except OSError as error:
        fail(f"cannot read the run's header: {error}")


def main():
    folder = os.environ["SIGNOFF_DIR"]
    seed = int(os.environ.get("SIGNOFF_SEED", "1") or 1)
    sample = mismatch_sample()
    parameters = block_parameters(folder)

    # DC levels, noise off
    levels = os.path.join(folder, "level_inputs.txt")
    with open(levels, "w") as handle:
        handle.write("\n".join(f"{SPAN[0] + (SPAN[1] - SPAN[0]) * p / 100:.4f}" for p in LEVELS) + "\n")
    table = level_table(simulate(folder, parameters, "levels", ["+mode=levels", f"+levels={levels}"]))
    with open(os.path.join(folder, "levels_table.txt"), "w") as handle:
        handle.write(table)
    print(table, end="")

    # static transfer: a fine sweep with noise off
    low, high = SPAN[0] - 0.01, SPAN[1] + 0.01
    sweep = simulate(folder, parameters, "sweep", ["+mode=sweep", f"+low={low}", f"+high={high}",
                                               f"+step={SWEEP_STEP}", f"+seed={seed}"])
    print(analysis(folder, ["dnl", sweep, "--csv", os.path.join(folder, "dnl.csv")], "dnl.log"), end="")

    # dynamic: a coherent sine with every noise source on, judged on the
    # nominal models only
    if sample:
        return
    mid, amplitude = sum(SPAN) / 2, SINE_SHARE * (SPAN[1] - SPAN[0]) / 2
    sine = simulate(folder, parameters, "sine", ["+mode=sine", "+noise", f"+mid={mid}", f"+amplitude={amplitude}",
                                             f"+points={SINE_POINTS}", f"+cycles={SINE_CYCLES}", f"+seed={seed}"])
    print(analysis(folder, ["sndr", sine, "--cycles", str(SINE_CYCLES),
                            "--csv", os.path.join(folder, "spectrum.csv")], "sndr.log"), end="")


def logic_bench():
    """The sequencer's self-checking bench around the model, at this corner's parameters."""
    folder = os.environ["SIGNOFF_DIR"]
    parameters = block_parameters(folder)
    if not os.access(LOGIC_BENCH, os.X_OK):
        fail(f"{LOGIC_BENCH} is not built (make model)")
    log = run([LOGIC_BENCH, f"+parameters={parameters}"], folder, "logic_bench.log")
    figures = dict(re.findall(r"^(checks|failures) = (\d+)$", log, re.M))
    if set(figures) != {"checks", "failures"}:
        fail("the logic bench printed no count of checks and failures; see logic_bench.log")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    print(f"checks = {figures['checks']}")
    print(f"failures = {figures['failures']}")


if __name__ == "__main__":
    if sys.argv[1:] == ["logic"]:
        logic_bench()
    elif sys.argv[1:]:
        fail("usage: run.py [logic]")
    else:
        main()
