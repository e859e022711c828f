#!/usr/bin/env python3
"""Known-answer tests of tools/merge_fingers.py on tests/cases/fingers.spice."""
import os
import subprocess
import sys
import tempfile

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import merge_fingers  # noqa: E402
from harness import case, main  # noqa: E402

CASE = os.path.join(HERE, "cases", "fingers.spice")


def merged():
    with open(CASE) as stream:
        return merge_fingers.merge(stream.read().splitlines())


def close(value, expect):
    """Within the six digits that the merged netlist prints."""
    return abs(value - expect) <= 1e-5 * abs(expect)


def device(lines, name):
    for line in lines:
        words = line.split()
        if words and words[0] == name:
            return words[1:5], dict(w.split("=", 1) for w in words[6:])
    raise AssertionError(f"{name} is missing")


@case
def three_fingers_become_one_device_with_their_total_areas():
    lines = merged()
    nets, params = device(lines, "X0")
    assert nets == ["A", "G", "B", "VSS"], nets
    assert params["m"] == "3", params
    # drains on A: 1p, 1p (X1 drawn the other way round: its as) and 1p
    assert close(float(params["ad"]), 1e-12), params
    # sources on B: 2p, 3p, 2p
    assert close(float(params["as"]) * 3, 7e-12), params
    assert close(float(params["ps"]) * 3, 20e-6), params
    assert not any(line.split()[0] in ("X1", "X2") for line in lines if line.strip())


@case
def devices_of_other_length_stay_apart():
    lines = merged()
    for name in ("X3", "X4"):
        _, params = device(lines, name)
        assert "m" not in params, params


@case
def passives_and_wires_pass_through():
    text = "\n".join(merged())
    for line in ("X5 A VSS cap_cmim l=10u w=10u", "X6 A B VSS rppd l=20u w=1u b=0",
                 "Cw0 A B 1.5e-15", ".ends fingers"):
        assert line in text, line


@case
def continuation_lines_are_refused():
    handle, path = tempfile.mkstemp(suffix=".spice")
    with os.fdopen(handle, "w") as stream:
        stream.write("X0 A G B VSS sg13_lv_nmos w=1u\n+ l=0.13u\n")
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "tools", "merge_fingers.py"),
                             path, path + ".out"], capture_output=True, text=True)
    assert result.returncode != 0, result


if __name__ == "__main__":
    main()
