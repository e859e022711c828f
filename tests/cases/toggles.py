"""Writes the VCD that the toggle counter's test reads: three signals, four edges apart."""

HEADER = [
    "$timescale 1ps $end",
    "$scope module logic_cells $end",
    "$var wire 1 ! clk $end",
    '$var wire 3 " \\acc.count [2:0] $end',
    "$var wire 1 #a gated $end",
    "$upscope $end",
    "$enddefinitions $end",
]

# time in ps, then the value changes at that time
CHANGES = [
    (0, ["$dumpvars", "0!", 'bx "', "x#a", "$end"]),
    (100, ["1!", 'b101 "', "0#a"]),
    (200, ["0!", 'b100 "', "1#a"]),
    (300, ["1!", 'b11 "']),
    (400, ["0!", "0#a"]),
]


def vcd():
    lines = list(HEADER)
    for time, values in CHANGES:
        lines.append(f"#{time}")
        lines += values
    return "\n".join(lines) + "\n"
