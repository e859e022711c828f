#!/usr/bin/env python3
"""Known-answer tests of benches/codes.py on waveforms written here."""
import os
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import codes  # noqa: E402
from harness import case, main  # noqa: E402

VDD = 1.2


def waveform(conversions, enables=(), stop=None):
    """Columns as the decks write them: VALID strobes of 50 ns carrying CODE and OVR."""
    stop = stop or max(t for t, *_ in conversions) + 1e-6
    time = np.arange(0.0, stop, 5e-9)
    columns = np.zeros((len(time), codes.COLUMNS))
    vin = np.full(len(time), 0.65)
    for t, code, ovr, volts in conversions:
        window = (time >= t) & (time < t + 50e-9)
        columns[window, 0] = VDD
        hold = time >= t
        columns[hold, 1] = VDD * ovr
        for position in range(11):
            columns[hold, 4 + position] = VDD * ((code >> (10 - position)) & 1)
        vin[time >= t - 2e-6] = volts
    columns[:, 2] = vin
    for index, t in enumerate(enables):
        end = enables[index + 1] - 1e-6 if index + 1 < len(enables) else stop
        columns[(time >= t) & (time < end), 3] = VDD
    return time, columns


def write(time, columns):
    data = np.empty((len(time), 2 * codes.COLUMNS))
    data[:, 0::2] = time[:, None]
    data[:, 1::2] = columns
    handle, path = tempfile.mkstemp(suffix=".txt")
    os.close(handle)
    np.savetxt(path, data)
    return path


def run(bench, *paths):
    result = subprocess.run([sys.executable, os.path.join(HERE, "..", "benches", "codes.py"), bench, *paths],
                            capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return result.returncode, values


def level(percent):
    return codes.level_volts(percent)


@case
def straight_line_and_one_bent_code():
    # codes on a line of 10 codes a percent, the 50 % one 3 LSB above it
    found = [(10e-6 * (k + 1), code, 0, level(p)) for k, (p, code) in
             enumerate(zip([3, 25, 50, 75, 97], [150, 370, 623, 870, 1090]))]
    # the input node sits 1.5 mV off its level behind the bench resistor
    status, values = run("convert", write(*waveform(found)))
    line_50 = 150 + (1090 - 150) * 47 / 94
    codes_per_lsb = (1090 - 150) / (0.94 * 1024)
    assert status == 0, status
    assert values["done"] == 5, values
    assert abs(values["worst_dev_lsb"] - abs(623 - line_50) / codes_per_lsb) < 1e-3, values


@case
def over_and_under_range_saturate():
    # the input node sits 1.5 mV off its level behind the bench resistor
    found = [(2e-6, 1535, 1, 1.1485), (6e-6, 0, 1, 0.2015)]
    status, values = run("overrange", write(*waveform(found)))
    assert status == 0, status
    assert values["code_low"] == 0 and values["ovr_low"] == 1 and values["saturated_low"] == 1, values
    assert values["code_high"] == 1535 and values["saturated_high"] == 1, values
    assert values["saturated"] == 1, values


@case
def range_codes_without_ovr_do_not_saturate():
    # both codes at their bounds but OVR low, in both orders
    for found in ([(2e-6, 1535, 0, 1.1485), (6e-6, 0, 1, 0.2015)],
                  [(2e-6, 1535, 1, 1.1485), (6e-6, 0, 0, 0.2015)]):
        status, values = run("overrange", write(*waveform(found)))
        assert status == 0, status
        assert values["saturated"] == 0, values


@case
def missing_overrange_level_does_not_saturate():
    found = [(2e-6, 1535, 1, 1.1485)]
    status, values = run("overrange", write(*waveform(found)))
    assert values["code_low"] == -1 and values["saturated_low"] == 0 and values["saturated"] == 0, values


@case
def long_conversion_takes_the_level_of_its_enable():
    # as at ss, -40 C, 1.08 V with wcs passives: each VALID comes 0.1 us after
    # the deck has moved the input on, so the level is read at EN's rise
    enables = [10.1e-6, 14.7e-6, 19.3e-6]
    found = [(14.3e-6, 105, 0, 0), (18.9e-6, 537, 0, 0), (23.5e-6, 970, 0, 0)]
    time, columns = waveform(found, enables)
    vin = np.full(len(time), level(3))
    vin[time >= 14.2e-6] = level(50)
    vin[time >= 18.8e-6] = level(97)
    columns[:, 2] = vin
    status, values = run("dc_levels", write(time, columns))
    assert status == 0, status
    assert (values["code_03"], values["code_50"], values["code_97"]) == (105, 537, 970), values
    assert values["done"] == 3 and abs(values["mid_dev_lsb"] - 0.5 / (865 / 962.56)) < 1e-3, values


@case
def codes_out_of_order_are_not_done():
    # the 50 % code below the 25 % one: one of them does not count
    found = [(10e-6 * (k + 1), code, 0, level(p)) for k, (p, code) in
             enumerate(zip([3, 25, 50, 75, 97], [150, 640, 623, 870, 1110]))]
    status, values = run("convert", write(*waveform(found)))
    assert values["done"] == 4, values


@case
def in_range_code_with_ovr_is_not_done():
    found = [(10e-6, 150, 0, level(3)), (20e-6, 623, 1, level(50)), (30e-6, 1110, 0, level(97))]
    status, values = run("dc_levels", write(*waveform(found)))
    assert values["done"] == 2 and values["mid_dev_lsb"] == 999, values


@case
def mid_deviation_both_signs():
    # 960 codes over 0.94 x 1024 LSB: 0.997 codes a LSB
    for mid, expect in ((632, 2.0), (628, 2.0)):
        found = [(10e-6, 150, 0, level(3)), (20e-6, mid, 0, level(50)), (30e-6, 1110, 0, level(97))]
        status, values = run("dc_levels", write(*waveform(found)))
        assert status == 0 and abs(values["mid_dev_lsb"] - expect / (960 / 962.56)) < 1e-3, (mid, values)


@case
def deviation_in_lsb_of_a_steeper_run():
    # 1059 codes over 962.56 LSB, 1.10 codes a LSB as at slow_cold: the mid
    # code 2.5 codes above the line is 2.272 LSB off it
    found = [(10e-6, 200, 0, level(3)), (20e-6, 732, 0, level(50)), (30e-6, 1259, 0, level(97))]
    status, values = run("dc_levels", write(*waveform(found)))
    assert status == 0 and abs(values["mid_dev_lsb"] - 2.272) < 2e-3, values


def write_pd(edges, stop):
    """PD column: high at 0, then toggling at each time in edges."""
    time = np.arange(0.0, stop, 5e-9)
    level = np.full(len(time), VDD)
    for index, t in enumerate(edges):
        level[time >= t] = 0.0 if index % 2 == 0 else VDD
    handle, path = tempfile.mkstemp(suffix=".txt")
    os.close(handle)
    np.savetxt(path, np.column_stack([time, level]))
    return path


def run_wakeup(found, edges, stop=210e-6):
    return run("wakeup", write(*waveform(found, stop=stop)), write_pd(edges, stop))


# PD falls at 0.1 us, rises at 70.9 us and falls again at 131 us
EDGES = [0.1e-6, 70.9e-6, 131.0e-6]


@case
def wake_time_takes_first_code_within_two_lsb():
    # the first 97 % code is 5 LSB off, so the settled one at 68 us is the first within 2 LSB
    found = [(4.4e-6, 1105, 0, level(97)), (68.5e-6, 1110, 0, level(97)),
             (135.2e-6, 151, 0, level(3)), (199.5e-6, 150, 0, level(3))]
    status, values = run_wakeup(found, EDGES)
    assert status == 0, status
    assert abs(values["wake_97_us"] - 68.4) < 0.01 and abs(values["wake_03_us"] - 4.2) < 0.01, values
    assert values["wake_us"] == values["wake_97_us"] and values["pd_dropped"] == 1, values


@case
def wake_time_worst_of_two_levels_both_orders():
    for first_high, first_low, worst in ((1110, 151, "wake_97_us"), (1109, 148, "wake_03_us")):
        found = [(4.4e-6 if worst == "wake_97_us" else 4.2e-6, first_high, 0, level(97)), (68.5e-6, 1110, 0, level(97)),
                 (135.1e-6 if worst == "wake_97_us" else 135.3e-6, first_low, 0, level(3)), (199.5e-6, 150, 0, level(3))]
        status, values = run_wakeup(found, EDGES)
        assert values["wake_us"] == values[worst], (worst, values)


@case
def tolerance_follows_the_runs_own_code_step():
    # a first code 2 codes off: outside 2 LSB at 0.997 codes a LSB, inside at 1.2 codes a LSB
    for settled_high, inside in ((1110, False), (1305, True)):
        found = [(4.4e-6, settled_high - 2, 0, level(97)), (68.5e-6, settled_high, 0, level(97)),
                 (135.2e-6, 150, 0, level(3)), (199.5e-6, 150, 0, level(3))]
        status, values = run_wakeup(found, EDGES)
        assert (values["wake_97_us"] < 5) == inside, (settled_high, values)


@case
def second_wake_at_one_level_is_judged_on_its_own():
    # PD high again from 201.5 to 202.5 us: the first 3 % code after it is 4 codes off
    edges = EDGES + [201.5e-6, 202.5e-6]
    found = [(4.4e-6, 1110, 0, level(97)), (68.5e-6, 1110, 0, level(97)),
             (135.2e-6, 150, 0, level(3)), (199.5e-6, 150, 0, level(3)), (206.9e-6, 146, 0, level(3))]
    status, values = run_wakeup(found, edges, stop=215e-6)
    assert status == 0 and values["code_settled_03"] == 150, values
    assert abs(values["wake_03_us"] - 4.2) < 0.01 and values["code_first_03_2"] == 146, values
    assert values["wake_03_2_us"] == 999 and values["wake_us"] == 999, values
    for first in (149, 151):
        found[-1] = (206.9e-6, first, 0, level(3))
        status, values = run_wakeup(found, edges, stop=215e-6)
        assert abs(values["wake_03_2_us"] - 4.4) < 0.01 and values["wake_us"] == values["wake_03_2_us"], values


def run_wakeup_op(found, stop=46e-6):
    return run("wakeup_op", write(*waveform(found, stop=stop)), write_pd([0.1e-6], stop))


def wake_op_codes(level_percent, codes_here, far_code):
    """Four conversions at one level 10 us apart from 4.7 us on, and one at the far end."""
    far = 97 if level_percent == 3 else 3
    return ([(4.7e-6 + 10e-6 * k, code, 0, level(level_percent)) for k, code in enumerate(codes_here)]
            + [(44.7e-6, far_code, 0, level(far))])


@case
def wake_op_three_codes_off_at_slow_cold_step_is_outside_two_lsb():
    # 1.06 codes a LSB: the first code 3 codes above the fourth misses 2 LSB, the second is within
    found = wake_op_codes(3, [286, 284, 283, 283], 283 + round(1.06 * 962.56))
    status, values = run_wakeup_op(found)
    assert status == 0 and values["code_first"] == 286 and values["code_settled"] == 283, values
    assert abs(values["codes_per_lsb"] - 1.06) < 0.002 and abs(values["wake_us"] - 14.6) < 0.01, values
    found = wake_op_codes(97, [1320, 1319, 1318, 1318], 1318 - round(1.06 * 962.56))
    status, values = run_wakeup_op(found)
    assert abs(values["wake_us"] - 4.6) < 0.01 and values["code_settled"] == 1318, values


@case
def wake_op_without_four_codes_at_its_level_misses():
    found = wake_op_codes(97, [1320, 1319, 1318], 300)
    status, values = run_wakeup_op(found)
    assert status == 0 and values["wake_us"] == 999, values


@case
def wake_op_without_its_pd_file_fails():
    found = wake_op_codes(97, [1318] * 4, 300)
    status, values = run("wakeup_op", write(*waveform(found, stop=46e-6)))
    assert status != 0, (status, values)


@case
def strobe_while_powered_down_is_not_dropped():
    found = [(4.4e-6, 1110, 0, level(97)), (68.5e-6, 1110, 0, level(97)), (72.0e-6, 140, 0, level(3)),
             (135.2e-6, 150, 0, level(3)), (199.5e-6, 150, 0, level(3))]
    status, values = run_wakeup(found, EDGES)
    assert status == 0 and values["strobes_in_pd"] == 1 and values["pd_dropped"] == 0, values


@case
def wakeup_without_its_pd_file_fails():
    found = [(4.4e-6, 1110, 0, level(97)), (68.5e-6, 1110, 0, level(97))]
    status, values = run("wakeup", write(*waveform(found)))
    assert status != 0, (status, values)


@case
def worst_deviation_at_either_end_of_the_middle():
    codes_per_lsb = 940 / 962.56
    for codes_in, expect in (([150, 376, 620, 870, 1090], 6.0), ([150, 370, 620, 866, 1090], 4.0)):
        found = [(10e-6 * (k + 1), code, 0, level(p)) for k, (p, code) in enumerate(zip([3, 25, 50, 75, 97], codes_in))]
        status, values = run("convert", write(*waveform(found)))
        assert abs(values["worst_dev_lsb"] - expect / codes_per_lsb) < 1e-3, (codes_in, values)


@case
def garbled_file_fails():
    handle, path = tempfile.mkstemp(suffix=".txt")
    with os.fdopen(handle, "w") as stream:
        stream.write("0 1 2\nnot numbers\n")
    status, values = run("convert", path)
    assert status != 0 and not values, (status, values)


@case
def missing_file_fails():
    status, values = run("convert", "/nonexistent/codes.txt")
    assert status != 0 and not values


if __name__ == "__main__":
    main()
