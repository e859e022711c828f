#!/usr/bin/env python3
"""Known-answer tests of tools/results.py on the small record in tests/cases/results."""
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile

from harness import case, main

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "tools"))
import results  # noqa: E402

SCRIPT = os.path.join(HERE, "..", "tools", "results.py")
CASES = os.path.join(HERE, "cases", "results")
RECORD = os.path.join(CASES, "record.json")
PENDING = os.path.join(CASES, "pending")
VALUES = os.path.join(CASES, "small.values.csv")
RUN = "test run of commit 0000000"


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def tables(work, record=RECORD, pending=PENDING, *extra):
    page = os.path.join(work, "page.md")
    if not os.path.exists(page):
        shutil.copyfile(os.path.join(CASES, "page.md"), page)
    result = run("tables", "--record", record, "--pending", pending, *extra, page)
    with open(page) as stream:
        return result, stream.read()


def with_values(work, text, figures=None):
    """A record like the small one, on other values or printed figures."""
    with open(RECORD) as stream:
        data = json.load(stream)
    values = os.path.join(work, "values.csv")
    with open(values, "w") as stream:
        stream.write(text)
    data["configurations"][0]["values"] = values
    if figures:
        data["figures"] = figures
    path = os.path.join(work, "record.json")
    with open(path, "w") as stream:
        json.dump(data, stream)
    return path


def small_values():
    with open(VALUES) as stream:
        return stream.read()


def swapped(text, first, second):
    return text.replace(first, "\0").replace(second, first).replace("\0", second)


# THE TABLE

@case
def known_record_gives_the_table_lines():
    with tempfile.TemporaryDirectory() as work:
        result, text = tables(work)
    assert result.returncode == 0, result.stderr
    lines = text.splitlines()
    # worst at tt of a min row printed twice; the worst of two samples of a max row; the sampled
    # rows cover tt alone
    for line in (
        f"| `gain`: open-loop gain | >= 50 dB | 58.3 | 55.04 | 50.5 | extracted core; schematic amp | {RUN} | met |",
        f"| `dnl`: largest \\|DNL\\| | <= 0.8 LSB, each of 2 samples | 0.61 | – | – | model, extracted parameters | {RUN} | met |",
        f"| `power`: average power from every supply | <= 130 uW | 129.1 | – | – | extracted core; schematic amp; "
        f"the flow's routed logic | {RUN} | met |",
        f"| `pulse`: width of the first pulse | 8 to 12 ns | 9.2 | 11.7 | 8.35 | extracted core; schematic amp | {RUN} | met |",
        f"| `offset`: input offset, spread over mismatch samples | sigma of 4 samples <= 1 mV | 0.31 | – | – "
        f"| extracted core; schematic amp | {RUN} | met |",
        "| `sndr`: sine at 90% of full scale | >= 52 dB | pending | pending | pending | model, extracted parameters "
        "| – | pending (open item 2) |",
        "| `sndr_stretch`: stretch bar of sndr | >= 57 dB, stretch | pending | pending | pending "
        "| model, extracted parameters | – | pending (stretch, gates nothing; open item 2) |",
    ):
        assert line in lines, f"{line}\nnot in\n{text}"
    # the specification's rows before the project's own
    assert text.index("`dnl`") < text.index("`pulse`") < text.index("`offset`")
    assert "generated" in text.lower() and "tools/results.py" in text and "tests/cases/results/record.json" in text
    assert "stale table" not in text


@case
def text_outside_the_markers_is_kept():
    with tempfile.TemporaryDirectory() as work:
        result, text = tables(work)
    assert result.returncode == 0, result.stderr
    with open(os.path.join(CASES, "page.md")) as stream:
        page = stream.read()
    blocks = re.compile(r"(<!-- results\S*:begin -->).*?(<!-- results\S*:end -->)", re.S)
    assert blocks.sub(r"\1\2", text) == blocks.sub(r"\1\2", page)
    assert text != page


@case
def unmet_row_shows_its_open_item():
    with tempfile.TemporaryDirectory() as work:
        result, text = tables(work)
    assert result.returncode == 0, result.stderr
    assert (f"| `leak`: held-node leakage | <= 10 nA | 0.8 | 0.02 | 14.2 | extracted core; schematic amp | {RUN} "
            "| missed at fast_hot (open item 1) |") in text, text
    assert "1. `small:spec:leak`: fast_hot: 14.2 nA through the reset switch" in text
    assert "2. `small:spec:sndr`: the model is not built yet" in text


@case
def unmet_row_off_the_open_list_says_so():
    with tempfile.TemporaryDirectory() as work:
        pending = os.path.join(work, "pending")
        with open(PENDING) as stream:
            text = stream.read()
        with open(pending, "w") as stream:
            stream.write(text.replace("small:spec:leak", "small:spec:other"))
        result, text = tables(work, pending=pending)
    assert result.returncode == 0, result.stderr
    assert "| missed at fast_hot (not on the open list) |" in text, text


@case
def worst_is_taken_in_either_order():
    gain = results.Row("gain", min=50)
    leak = results.Row("leak", max=10)
    pulse = results.Row("pulse", min=8, max=12)
    for row, values, worst in ((gain, [61.2, 58.3], 58.3), (leak, [0.8, 14.2], 14.2), (pulse, [7.9, 12.05], 7.9),
                               (pulse, [8.5, 12.05], 12.05)):
        for order in (values, values[::-1]):
            assert results.Figures(row, {"tt": order}).worst("tt") == worst, (row.name, order)
    with tempfile.TemporaryDirectory() as work:
        text = swapped(swapped(small_values(), "58.3", "61.2"), "0.42", "0.61")
        result, page = tables(work, with_values(work, text))
    assert result.returncode == 0, result.stderr
    assert "| `gain`: open-loop gain | >= 50 dB | 58.3 | 55.04 | 50.5 |" in page
    assert "| 0.61 | – | – | model, extracted parameters |" in page


# FAILURES

def fails(result, words, page=None):
    assert result.returncode != 0, result.stdout
    assert words in result.stderr, result.stderr
    if page is not None:
        with open(os.path.join(CASES, "page.md")) as stream:
            assert page == stream.read(), "a failed run changed the file"


@case
def missing_value_fails():
    with tempfile.TemporaryDirectory() as work:
        text = small_values().replace("gain,slow_cold,55.04,dB,schematic\n", "")
        result, page = tables(work, with_values(work, text))
    fails(result, "row gain of tests/cases/results/small.toml has no figure at slow_cold", page)


@case
def garbled_values_fail():
    text = small_values()
    for garbled, words in (
        (text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "the header"),
        (text.replace("55.04", "abc"), "'abc' is not a number"),
        (text.replace("55.04", "nan"), "is not finite"),
        (text.replace("leak,tt,0.8,nA,schematic", "leak,tt,0.8,nA"), "4 fields, not 5"),
        (text.replace("leak,tt,0.8,nA", "leak,tt,0.8,uA"), "unit 'uA'"),
        (text.replace("leak,tt,", "leek,tt,"), "no row 'leek'"),
        (text.replace("leak,tt,", "leak,typical,"), "not measured at 'typical'"),
        (text.replace("leak,tt,", "leak,tt level=0.4,"), "row leak is not run at level=0.4"),
        (text.replace("gain,fast_hot,50.5,dB,schematic", "gain,fast_hot,50.5,dB,drawn"), "netlist 'drawn'"),
        (text.replace("dnl,tt sample 2,0.61", "dnl,tt sample 1,0.61"), "has 1 samples at tt, not 2"),
        (text.replace("tt, sigma of 4 samples", "tt, sigma of 3 samples"), "does not fit"),
        (text.replace("power,tt,129.1,uW,schematic", "power,tt,129.1,uW,schematic\npower,tt sample 1,129.1,uW,schematic"),
         "disagree"),
    ):
        with tempfile.TemporaryDirectory() as work:
            result, page = tables(work, with_values(work, garbled))
        fails(result, words, page)


@case
def missing_record_fails():
    with tempfile.TemporaryDirectory() as work:
        result, page = tables(work, os.path.join(work, "none.json"))
    fails(result, "cannot read the record", page)
    with tempfile.TemporaryDirectory() as work:
        record = with_values(work, "")
        os.remove(os.path.join(work, "values.csv"))
        result, page = tables(work, record)
    fails(result, "values.csv: [Errno 2]", page)
    with tempfile.TemporaryDirectory() as work:
        record = with_values(work, small_values())
        with open(record, "w") as stream:
            stream.write('{"run": "x", "configurations": [')
        result, page = tables(work, record)
    fails(result, "cannot read the record", page)


@case
def pending_row_with_no_open_item_fails():
    with tempfile.TemporaryDirectory() as work:
        pending = os.path.join(work, "pending")
        with open(pending, "w") as stream:
            stream.write("small:spec:leak  a reason\n")
        result, page = tables(work, pending=pending)
    fails(result, "row sndr of tests/cases/results/small.toml has no figure at tt", page)


def list_added_after(record, rows):
    """Lists rows of the small configuration in the record as added after its run."""
    with open(record) as stream:
        data = json.load(stream)
    data["added_after"] = {"small": rows}
    with open(record, "w") as stream:
        json.dump(data, stream)


@case
def row_added_after_the_run_stands_as_not_run():
    with tempfile.TemporaryDirectory() as work:
        text = "".join(line for line in small_values().splitlines(True) if not line.startswith("pulse,"))
        record = with_values(work, text)
        result, page = tables(work, record)
        fails(result, "row pulse of tests/cases/results/small.toml has no figure at tt", page)
        list_added_after(record, ["pulse"])
        result, text = tables(work, record)
    assert result.returncode == 0, result.stderr
    assert "| not run | not run | not run |" in text and "| added after this run |" in text, text


@case
def row_with_figures_listed_as_added_after_the_run_fails():
    with tempfile.TemporaryDirectory() as work:
        record = with_values(work, small_values())
        list_added_after(record, ["leak"])
        result, page = tables(work, record)
    fails(result, "added_after lists leak, which has figures in the record", page)


@case
def open_item_without_a_reason_fails():
    with tempfile.TemporaryDirectory() as work:
        pending = os.path.join(work, "pending")
        shutil.copyfile(PENDING, pending)
        with open(pending, "a") as stream:
            stream.write("small:spec:gain\n")
        result, page = tables(work, pending=pending)
    fails(result, "no reason after 'small:spec:gain'", page)


@case
def unbalanced_or_absent_markers_fail():
    for text, words in (("# Page\n<!-- results:begin -->\n", "never closed"),
                        ("# Page\n<!-- results:end -->\n", "closes no open block"),
                        ("# Page\n<!-- results:power:begin --><!-- results:end -->\n", "closes no open block"),
                        ("# Page\n<!-- results:plot:begin --><!-- results:plot:end -->\n", "unknown block"),
                        ("# Page\n", "no <!-- results:begin --> marker")):
        with tempfile.TemporaryDirectory() as work:
            page = os.path.join(work, "page.md")
            with open(page, "w") as stream:
                stream.write(text)
            result, after = tables(work)
        assert after == text
        fails(result, words)


@case
def check_flags_a_file_out_of_step():
    with tempfile.TemporaryDirectory() as work:
        result, _ = tables(work, RECORD, PENDING, "--check")
        fails(result, "out of step")
        result, _ = tables(work)
        assert result.returncode == 0, result.stderr
        result, _ = tables(work, RECORD, PENDING, "--check")
        assert result.returncode == 0, result.stderr


# DERIVED FIGURES

@case
def gain_and_offset_of_known_codes():
    # 943 codes over 94 % of 1024 is 2.03 % short; the 3 % code's ideal is 30.72
    gain, offset = results.gain_and_offset(167, 1110)
    assert abs(gain - (-2.0321)) < 1e-3 and abs(offset - (-6.72)) < 1e-9, (gain, offset)
    gain, offset = results.gain_and_offset(173.72, 173.72 + 962.56)
    assert abs(gain) < 1e-12 and abs(offset) < 1e-12
    try:
        results.gain_and_offset(1110, 167)
    except results.Failure:
        pass
    else:
        raise AssertionError("a falling code span was taken")
    with tempfile.TemporaryDirectory() as work:
        result, text = tables(work)
    assert "| gain error, % | -2.03 | +8.88 | -11.59 |" in text, text
    assert "| offset of the 3 % code from its nominal 173.7, codes | -6.7 | +92.3 | -88.7 |" in text, text


@case
def figure_of_merit_of_a_known_sndr():
    # 61.96 dB is ten bits: 129.1 uW / (1024 x 100 kS/s) = 1260.7 fJ a step
    enob, joules = results.merit(129.1, 61.96)
    assert abs(enob - 10) < 1e-9 and abs(joules * 1e15 - 1260.74) < 0.01, (enob, joules)
    with tempfile.TemporaryDirectory() as work:
        text = small_values() + "".join(f"sndr,{corner},61.96,dB,schematic\n" for corner in ("tt", "slow_cold", "fast_hot"))
        result, page = tables(work, with_values(work, text))
    assert result.returncode == 0, result.stderr
    assert "| ENOB, (SNDR - 1.76) / 6.02 | 10 bits | |" in page, page
    assert "| P / (2^ENOB fs), fs 100 kS/s | 1261 fJ a conversion step | |" in page, page
    assert "| `sndr`: sine at 90% of full scale | >= 52 dB | 61.96 | 61.96 | 61.96 | model, extracted parameters" in page


@case
def power_shares_must_add_up():
    with open(RECORD) as stream:
        figures = json.load(stream)["figures"]
    with tempfile.TemporaryDirectory() as work:
        result, text = tables(work)
        assert "| VDDD, leakage | 0.33 | 0.33 |" in text and "| total | 129.1 | 126.6 |" in text, text
        assert "| share at tt, uW | 97 % of the span, 0.885 V (the row) | 50 % of the span, 0.65 V |" in text, text
        for name, value, words in (("logic_quiet_uw", 2.82, "VDDD shares add up"), ("vdda_uw", 201.8, "total shares add up"),
                                   ("logic_leakage_nw", 0.33, "VDDD shares add up")):
            changed = json.loads(json.dumps(figures))
            changed["power"]["tt"][name] = value
            result, _ = tables(work, with_values(work, small_values(), changed))
            fails(result, words)
        for name in ("inputs_uw", "mid_inputs_uw", "mid_vin_v", "vin_v"):
            changed = json.loads(json.dumps(figures))
            del changed["power"]["tt"][name]
            result, _ = tables(work, with_values(work, small_values(), changed))
            fails(result, f"lacks the power shares {name}")
        # a record of the one-level bench: one column, its level not printed
        changed = json.loads(json.dumps(figures))
        changed["power"]["tt"] = {name: value for name, value in changed["power"]["tt"].items()
                                  if not name.startswith("mid_") and name != "vin_v"}
        result, text = tables(work, with_values(work, small_values(), changed))
        assert result.returncode == 0, result.stderr
        assert "| share at tt, uW | input level not printed by that run's bench (the row) |" in text, text
        assert "| total | 129.1 |" in text, text
        changed = json.loads(json.dumps(figures))
        changed["power"]["tt"]["mid_vdda_uw"] = 103.9
        changed["power"]["tt"]["mid_total_uw"] = 131.6
        result, _ = tables(work, with_values(work, small_values(), changed))
        fails(result, "below the total at another level")


# RECORD OF A RUN

def record(work, runs):
    out = os.path.join(work, "results")
    return out, run("record", "--run", RUN, "--runs", runs, "--out", out, os.path.join(CASES, "small.toml"))


@case
def record_copies_values_and_printed_figures():
    with tempfile.TemporaryDirectory() as work:
        out, result = record(work, os.path.join(CASES, "runs"))
        assert result.returncode == 0, result.stderr
        with open(os.path.join(out, "record.json")) as stream:
            data = json.load(stream)
        with open(os.path.join(out, "small.values.csv")) as stream:
            assert stream.read() == small_values()
    assert data["run"] == RUN and data["configurations"][0]["verdict"] == "OPEN"
    assert data["configurations"][0]["config"] == "tests/cases/results/small.toml"
    # post.log's code wins over the deck's own line of the same name
    assert data["figures"]["dc_levels"]["tt"] == {"code_03": 160, "code_50": 600, "code_97": 1100}
    assert data["figures"]["dc_levels"]["fast_hot"]["code_97"] == 936
    assert data["figures"]["power"]["tt"]["logic_leakage_nw"] == 330
    assert sorted(data["figures"]["power"]["tt"]) == sorted(
        prefix + name for prefix in ("", "mid_") for name in
        ["vin_v", "vdda_uw", "logic_clock_uw", "logic_switching_uw", "logic_quiet_uw", "logic_outputs_uw",
         "logic_leakage_nw", "inputs_uw", "vddd_uw", "total_uw"])


@case
def record_of_an_incomplete_run_fails():
    for remove, words in (("report.json", "no report of a run"),
                          ("spec/values.csv", "cannot read"),
                          ("spec/dc_levels/slow_cold/post.log", "printed no code_03 at slow_cold"),
                          ("spec/power/tt/command.log", "printed no vin_v at tt")):
        with tempfile.TemporaryDirectory() as work:
            runs = os.path.join(work, "runs")
            shutil.copytree(os.path.join(CASES, "runs"), runs)
            os.remove(os.path.join(runs, "small", remove))
            out, result = record(work, runs)
            fails(result, words)
            assert not os.path.exists(out), "a failed record left files"


if __name__ == "__main__":
    main()
