#!/usr/bin/env python3
"""Results tables of the README and the datasheet, from the record of one sign-off run."""
import argparse
import csv
import fnmatch
import json
import math
import os
import re
import shutil
import sys
import tomllib
from dataclasses import dataclass, field

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RECORD = "doc/results/record.json"
PENDING = "signoff/pending"
RUNS = "build/signoff"

SAMPLE_RATE = 100e3             # S/s: a 200-clock frame at 20 MHz
SPAN_CODES = 1024               # ideal codes over the 0.40 to 0.90 V span
SPAN_START = 143                # nominal code of 0.40 V, where I_OFS puts the span's bottom
LEVELS = (3, 50, 97)            # dc_levels, percent of the span
NETLISTS = ("schematic", "layout", "configured")

SPAN_V = (0.40, 0.90)            # input span
# prefixes of the power bench's printed figures: the row's level, then mid-span
POWER_LEVELS = ("", "mid_")

# PRINTED FIGURES THAT THE TABLES USE
# bench: (corners, or None for every corner; names, with * for a family)
PRINTED = {
    "power": (["tt"], [f"{prefix}{name}" for prefix in POWER_LEVELS for name in
                       ("vin_v", "vdda_uw", "logic_*_uw", "logic_leakage_nw", "inputs_uw", "vddd_uw", "total_uw")]),
    "dc_levels": (None, [f"code_{percent:02d}" for percent in LEVELS]),
}
POWER_SHARES = {
    "vdda_uw": "VDDA, analog blocks",
    "logic_clock_uw": "VDDD, clock edges of registers and clock gates",
    "logic_switching_uw": "VDDD, output switching with loads, clock tree included",
    "logic_quiet_uw": "VDDD, ignored input edges",
    "logic_outputs_uw": "VDDD, controls into the analog blocks",
    "logic_leakage_nw": "VDDD, leakage",
    "inputs_uw": "CLK, CMP, EN and PD pins and their wires",
}
# shares are printed to four digits
SHARE_TOLERANCE = 2e-3

# WHERE FIGURES COME FROM
# Benches whose cells do not tell: the model's own, and the digital ones.
SOURCES = {
    "model": "model, extracted parameters",
    "agree": "model against the extracted core",
    "logic_bench": "RTL around the model, extracted parameters",
    "gate_level": "the flow's netlist at slow and fast SDF",
    "reset_test": "RTL and the flow's netlist",
    "flow": "OpenROAD flow",
}
LOGIC = {"power": "the flow's routed logic"}

MARKER = re.compile(r"<!-- results(?::(\w+))?:(begin|end) -->")


class Failure(Exception):
    pass


def relative(path):
    return os.path.relpath(os.path.abspath(path), ROOT)


def at_root(path):
    return path if os.path.isabs(path) else os.path.join(ROOT, path)


# CONFIGURATIONS

@dataclass
class Row:
    name: str
    figure: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = ()
    reason: str = ""
    samples: int = 0
    statistic: str = "worst"
    at: dict = field(default_factory=dict)   # parameter: values, each combination run at each corner
    own: bool = False
    config: str = ""

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0.0)


@dataclass
class Config:
    name: str
    path: str
    corners: list
    rows: list
    benches: dict
    cells: dict

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        return None

    def expected(self, row):
        """The corners at which the configuration measures the row."""
        if row.corners:
            return list(row.corners)
        if row.samples:
            typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"
                       and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
            if not typical:
                raise Failure(f"{self.path}: no typical corner for the sampled row {row.name}")
            return typical[:1]
        return [corner["name"] for corner in self.corners]


def read_toml(path):
    try:
        with open(at_root(path), "rb") as stream:
            return tomllib.load(stream)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Failure(f"cannot read {path}: {error}") from None


def load_config(path):
    data = read_toml(path)
    corners, rows, benches, cells = [], [], {}, {}

    def add(entries, own):
        for entry in entries.get("spec", []):
            known = {key: entry[key] for key in Row.__dataclass_fields__ if key in entry and key not in ("own", "config")}
            rows.append(Row(**known, own=own))
        corners.extend(entries.get("corner", []))
        benches.update({entry["name"]: entry for entry in entries.get("bench", [])})
        cells.update({entry["name"]: entry for entry in entries.get("cell", [])})

    def included(entries):
        names = entries.get("include", [])
        for name in [names] if isinstance(names, str) else names:
            inner = read_toml(name)
            included(inner)
            add(inner, own=False)

    included(data)
    add(data, own=True)
    name = data.get("name", os.path.splitext(os.path.basename(path))[0])
    for row in rows:
        row.config = name
        if row.statistic != "worst" and not row.samples:
            raise Failure(f"{path}: row {row.name} takes a statistic without samples")
    if not corners:
        raise Failure(f"{path}: no corners")
    return Config(name, path, corners, rows, benches, cells)


# PENDING

@dataclass
class Pending:
    path: str
    entries: list


def read_pending(path):
    entries = []
    try:
        with open(at_root(path)) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise Failure(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise Failure(f"{path} line {number}: no reason after {parts[0]!r}")
        entries.append((parts[0], parts[1].strip()))
    return Pending(relative(at_root(path)), entries)


def sentence(text):
    return text if text.endswith((".", ")")) else text + "."


def pending_for(pending, config, row):
    for key, reason in pending.entries:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2].split("/")[0]):
            return key, reason
    return None


# VALUES

WHERE = re.compile(r"(?P<corner>\w+)(?P<at>(?: \w+=[^\s,]+)*)"
                   r"(?: sample (?P<sample>\d+)|, (?P<statistic>\S+) of (?P<count>\d+) samples)?")


@dataclass
class Figures:
    """Each corner's values of one row, with the netlist that the record names."""
    row: Row
    values: dict = field(default_factory=dict)
    netlist: str = ""

    def worst(self, corner):
        return min(self.values[corner], key=self.row.margin)


def read_values(path, config):
    """{row name: Figures} from a values CSV in signoff's format, checked against the configuration."""
    try:
        with open(at_root(path), newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, csv.Error) as error:
        raise Failure(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise Failure(f"{path}: the header is not row,where,value,unit,netlist")
    found, samples = {}, {}
    for number, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number}"
        if len(fields) != 5:
            raise Failure(f"{where}: {len(fields)} fields, not 5")
        name, place, text, unit, netlist = fields
        row = config.row(name)
        if row is None:
            raise Failure(f"{where}: {config.path} has no row {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise Failure(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise Failure(f"{where}: value {text!r} is not finite")
        if unit != row.unit:
            raise Failure(f"{where}: unit {unit!r}, where the row has {row.unit!r}")
        if netlist not in NETLISTS:
            raise Failure(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        match = WHERE.fullmatch(place)
        if not match:
            raise Failure(f"{where}: cannot read the point {place!r}")
        corner = match["corner"]
        for pair in match["at"].split():
            key, _, setting = pair.partition("=")
            if key not in row.at or setting not in [str(one) for one in row.at[key]]:
                raise Failure(f"{where}: row {name} is not run at {pair}")
        if corner not in config.expected(row):
            raise Failure(f"{where}: row {name} is not measured at {corner!r} (its corners: {', '.join(config.expected(row))})")
        if row.statistic == "worst" and match["statistic"] or row.statistic != "worst" and (
                match["statistic"] != row.statistic or int(match["count"]) != row.samples):
            raise Failure(f"{where}: {place!r} does not fit the row's {row.statistic} of {row.samples} samples")
        if bool(match["sample"]) != bool(row.samples and row.statistic == "worst"):
            raise Failure(f"{where}: {place!r} and the row's samples ({row.samples}) disagree")
        figures = found.setdefault(name, Figures(row, netlist=netlist))
        if figures.netlist != netlist:
            raise Failure(f"{where}: row {name} is on {figures.netlist} and on {netlist}")
        figures.values.setdefault(corner, []).append(value)
        if match["sample"]:
            samples.setdefault((name, corner), set()).add(int(match["sample"]))
    for (name, corner), seen in samples.items():
        if len(seen) != config.row(name).samples:
            raise Failure(f"{path}: row {name} has {len(seen)} samples at {corner}, not {config.row(name).samples}")
    return found


# SOURCES

def has_layout(config, cell):
    entry = config.cells.get(cell, {})
    return any(entry.get(key) for key in ("layout", "extracted", "parasitics", "netlist"))


def schematics(config, cell):
    files = config.cells.get(cell, {}).get("schematic", [])
    return {files} if isinstance(files, str) else set(files)


def deck_lines(path, seen=()):
    try:
        with open(at_root(path), errors="replace") as stream:
            text = stream.read().replace("$ROOT", ROOT)
    except OSError as error:
        raise Failure(f"cannot read the deck {path}: {error}") from None
    lines = [line.strip() for line in text.split("\n")]
    if not seen:
        lines = lines[1:]
    text = "\n".join(re.sub(r"\s+(\$\s|;).*", "", line) for line in lines if line and line[0] != "*")
    for line in text.replace("\n+", " ").split("\n"):
        include = re.match(r"""\.inc\w*\s+['"]?([^'"\s]+)""", line, re.I)
        if not include:
            yield line
            continue
        name = os.path.join(os.path.dirname(path), include[1])
        if not os.path.exists(at_root(name)):
            name = include[1]
        if os.path.exists(at_root(name)) and name not in seen:
            yield from deck_lines(name, (*seen, path))


def deck_cells(path, known):
    """The configuration's cells that the deck reaches from its top level, as signoff finds them."""
    own = {name.lower(): name for name in known}
    uses, scope = {"": []}, [""]
    for line in deck_lines(path):
        words = re.split(r"(?i)\s+(?:params:|\S+\s*=)", line)[0].split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt" and len(words) > 1:
            scope.append(words[1].lower())
        elif first == ".ends" and len(scope) > 1:
            scope.pop()
        elif first[0] == "x" and scope[-1] not in own:
            uses.setdefault(scope[-1], []).append(words[-1].lower())
    reached, todo = [], list(uses[""])
    while todo:
        name = todo.pop(0)
        if name in own:
            reached.append(own[name])
        elif name in uses:
            todo += uses.pop(name)
    return list(dict.fromkeys(reached))


def bench_cells(config, bench):
    entry = config.benches.get(bench)
    if entry is None:
        return None
    if "cell" in entry:
        return [entry["cell"]] if isinstance(entry["cell"], str) else list(entry["cell"])
    if "deck" in entry:
        return deck_cells(entry["deck"], config.cells)
    return []


def joined(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def source(config, bench, netlist=None):
    """Where a bench's figures come from: the model, schematics or extracted layout."""
    if bench in SOURCES:
        return SOURCES[bench]
    cells = bench_cells(config, bench)
    if cells is None:
        return "no bench yet"
    if not cells:
        raise Failure(f"cannot tell where the figures of bench {bench} come from: it holds no cell of {config.path}")
    drawn = [cell for cell in cells if has_layout(config, cell)]
    inside = set().union(*(schematics(config, cell) for cell in drawn))
    plain = [cell for cell in cells if cell not in drawn and not (schematics(config, cell) and schematics(config, cell) <= inside)]
    if netlist == "schematic" and not plain:
        drawn, plain = [], cells
    elif netlist in ("layout", "configured") and plain:
        raise Failure(f"the record has bench {bench} on the {netlist} netlist, and {joined(plain)} has no layout in {config.path}")
    parts = [f"{word} {joined(names)}" for word, names in (("extracted", drawn), ("schematic", plain)) if names]
    if bench in LOGIC:
        parts.append(LOGIC[bench])
    return "; ".join(parts)


# RECORD

@dataclass
class Record:
    path: str
    run: str
    configs: list
    values: dict                 # config name: {row: Figures}
    verdicts: dict
    figures: dict                # bench: corner: name: value
    added: dict = field(default_factory=dict)   # config name: rows added to it after the run


def load_record(path):
    try:
        with open(at_root(path)) as stream:
            data = json.load(stream)
    except (OSError, ValueError) as error:
        raise Failure(f"cannot read the record {path}: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("run"), str) or not data["run"].strip():
        raise Failure(f"{path}: the record names no run")
    entries = data.get("configurations")
    if not isinstance(entries, list) or not entries:
        raise Failure(f"{path}: the record lists no configuration")
    figures = data.get("figures")
    if not isinstance(figures, dict):
        raise Failure(f"{path}: the record has no printed figures")
    for bench, corners in figures.items():
        named = list(corners.values()) if isinstance(corners, dict) else [None]
        if not all(isinstance(one, dict) and all(isinstance(value, (int, float)) and math.isfinite(value)
                                                 for value in one.values()) for one in named):
            raise Failure(f"{path}: the printed figures of {bench} are not numbers at each corner")
    folder = os.path.dirname(at_root(path))
    configs, values, verdicts = [], {}, {}
    for entry in entries:
        if not isinstance(entry, dict) or not {"config", "values", "verdict"} <= entry.keys():
            raise Failure(f"{path}: a configuration needs config, values and verdict")
        config = load_config(entry["config"])
        if config.name in values:
            raise Failure(f"{path}: the configuration {config.name} is listed twice")
        configs.append(config)
        values[config.name] = read_values(os.path.join(folder, entry["values"]), config)
        verdicts[config.name] = entry["verdict"]
    # Rows that a configuration gained after the run, listed in the record by
    # hand ("added_after"), stand in the table as not run until the next record.
    added = data.get("added_after", {})
    if not isinstance(added, dict):
        raise Failure(f"{path}: added_after is not a table of configurations")
    for name, rows in added.items():
        config = next((config for config in configs if config.name == name), None)
        if config is None or not isinstance(rows, list):
            raise Failure(f"{path}: added_after names {name}, which the record does not list with its rows")
        for row in rows:
            if config.row(row) is None:
                raise Failure(f"{path}: added_after lists {row}, which {config.path} does not have")
            if values[name].get(row):
                raise Failure(f"{path}: added_after lists {row}, which has figures in the record")
    return Record(path, data["run"].strip(), configs, values, verdicts, figures, added)


def printed(folder):
    """Every 'name = number' line of a run folder's logs; the last value of a name wins."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        try:
            with open(os.path.join(folder, log), errors="replace") as stream:
                text = stream.read()
        except FileNotFoundError:
            continue
        for name, value in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", text):
            found[name.lower()] = float(value)
    return found


def make_record(args):
    configs = [load_config(path) for path in args.configs]
    out = at_root(args.out)
    entries, figures, written = [], {}, {}
    for config in configs:
        folder = os.path.join(at_root(args.runs), config.name)
        try:
            with open(os.path.join(folder, "report.json")) as stream:
                report = json.load(stream)
            verdict = report["verdict"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise Failure(f"no report of a run of {config.path} in {folder}: {error}") from None
        if report.get("name") != config.name:
            raise Failure(f"{folder}/report.json is the run of {report.get('name')!r}, not {config.name!r}")
        values = os.path.join(folder, "spec", "values.csv")
        read_values(values, config)
        written[f"{config.name}.values.csv"] = values
        entries.append({"config": relative(at_root(config.path)), "values": f"{config.name}.values.csv", "verdict": verdict})
        for bench, (corners, names) in PRINTED.items():
            if bench not in config.benches:
                continue
            for corner in corners or [corner["name"] for corner in config.corners]:
                run = printed(os.path.join(folder, "spec", bench, re.sub(r"[^\w.+-]", "_", corner)))
                chosen = {}
                for pattern in names:
                    matched = {name: value for name, value in run.items() if fnmatch.fnmatchcase(name, pattern)}
                    if not matched:
                        raise Failure(f"bench {bench} printed no {pattern} at {corner} in {folder}")
                    chosen |= matched
                figures.setdefault(bench, {})[corner] = dict(sorted(chosen.items()))
    if missing := [bench for bench in PRINTED if bench not in figures]:
        raise Failure(f"no configuration runs {', '.join(missing)}, whose printed figures the tables use")
    os.makedirs(out, exist_ok=True)
    for name, source_path in written.items():
        shutil.copyfile(source_path, os.path.join(out, name))
    with open(os.path.join(out, "record.json"), "w") as stream:
        json.dump({"run": args.run, "configurations": entries, "figures": figures}, stream, indent=1)
        stream.write("\n")
    # an older record's files would read as part of this one
    for name in os.listdir(out):
        if name not in written and name != "record.json" and name.endswith((".csv", ".json")):
            os.remove(os.path.join(out, name))
    load_record(os.path.join(out, "record.json"))
    print(f"results: recorded {args.run} in {relative(out)}")


# TABLES

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        text = f"{number(row.min)} to {number(row.max)}{unit}"
    elif row.min is not None:
        text = f">= {number(row.min)}{unit}"
    else:
        text = f"<= {number(row.max)}{unit}"
    if row.statistic != "worst":
        text = f"{row.statistic} of {row.samples} samples {text}"
    elif row.samples:
        text += f", each of {row.samples} samples"
    return text + ", stretch" * row.stretch


def described(config, row):
    about = row.about
    if not about and row.stretch:
        binding = [other.name for other in config.rows if other.figure == row.figure and not other.stretch]
        about = f"stretch bar of {', '.join(binding) or row.figure}"
    about = re.sub(r"^from [^:]{0,40}: ", "", about or row.figure)
    return f"`{row.name}`: {about}".replace("|", r"\|")


class Notes:
    def __init__(self, path):
        self.path = path
        self.keys = []
        self.reasons = {}

    def cite(self, key, reason):
        if key not in self.reasons:
            self.keys.append(key)
            self.reasons[key] = reason
        return f"open item {self.keys.index(key) + 1}"

    def lines(self):
        if not self.keys:
            return []
        return ["", f"Open items ({self.path}):", ""] + [
            f"{index}. `{key}`: {self.reasons[key]}" for index, key in enumerate(self.keys, 1)]


def corners_of(record):
    return list(dict.fromkeys(corner["name"] for config in record.configs for corner in config.corners))


def pending_row(pending, config, row):
    """The open item of a row, or of the binding row that shares a stretch row's figure."""
    found = pending_for(pending, config.name, row.name)
    if found or not row.stretch:
        return found
    for other in config.rows:
        if other.figure == row.figure and not other.stretch and (found := pending_for(pending, config.name, other.name)):
            return found
    return None


def table_line(record, config, row, pending, notes):
    figures = record.values[config.name].get(row.name)
    expected = config.expected(row)
    item = pending_row(pending, config, row)
    cells, missed, waiting = [], [], []
    for corner in corners_of(record):
        if corner not in expected:
            cells.append("–")
        elif figures and corner in figures.values:
            worst = figures.worst(corner)
            cells.append(number(worst))
            if row.margin(worst) < 0:
                missed.append(corner)
        elif item:
            cells.append("pending")
            waiting.append(corner)
        elif row.name in record.added.get(config.name, ()):
            cells.append("not run")
        else:
            raise Failure(f"row {row.name} of {config.path} has no figure at {corner} in {record.path}, and no open item")
    if not figures and not item and row.name in record.added.get(config.name, ()):
        status = "added after this run"
    elif waiting and len(waiting) == len(expected):
        status = "pending"
    elif missed and len(missed) == len(expected):
        status = "missed"
    elif missed or waiting:
        status = "; ".join([f"missed at {', '.join(missed)}"] * bool(missed) + [f"pending at {', '.join(waiting)}"] * bool(waiting))
    else:
        status = "met"
    remarks = ["stretch" + ", gates nothing" * (status != "met")] if row.stretch else []
    if waiting or status not in ("met", "added after this run") and not row.stretch:
        remarks.append(notes.cite(*item) if item else "not on the open list")
    if remarks:
        status += f" ({'; '.join(remarks)})"
    origin = source(config, row.bench, figures.netlist if figures else None)
    run = record.run if figures else "–"
    return f"| {described(config, row)} | {limit(row)} | {' | '.join(cells)} | {origin} | {run} | {status} |"


def verdicts(record):
    if not any(record.verdicts.values()):
        return "not a sign-off run"
    return "signoff's verdicts " + ", ".join(f"{name} {verdict or 'none'}" for name, verdict in record.verdicts.items())


def rows_block(record, pending, target):
    notes = Notes(pending.path)
    corners = corners_of(record)
    lines = [f"Generated by tools/results.py from {relative(at_root(record.path))}, the record of the {record.run} "
             f"({verdicts(record)}). Edit the record, never the table. "
             "The specification's rows come first, then the project's own. A figure is the worst at its corner, "
             "over the mismatch samples where the row has them, and a dash marks a corner that the row does not cover.",
             "",
             f"| row | limit | {' | '.join(corners)} | from | run | status |",
             "|---" * (len(corners) + 5) + "|"]
    for own in (False, True):
        for config in record.configs:
            lines += [table_line(record, config, row, pending, notes) for row in config.rows if row.own == own]
    return lines + notes.lines()


def owner(record, bench):
    for config in record.configs:
        if bench in config.benches:
            return config
    raise Failure(f"no configuration of {record.path} runs bench {bench}")


def row_figures(record, name):
    for config in record.configs:
        if (row := config.row(name)) is not None and not row.stretch:
            return config, row, record.values[config.name].get(name)
    raise Failure(f"no configuration of {record.path} has the row {name}")


def printed_at(record, bench, corner):
    try:
        return record.figures[bench][corner]
    except KeyError:
        raise Failure(f"{record.path} holds no printed figures of {bench} at {corner}") from None


def gain_and_offset(low, high, low_percent=LEVELS[0], high_percent=LEVELS[-1]):
    """Gain error in % from the code span against the ideal, and the low level's code less its ideal."""
    ideal_span = (high_percent - low_percent) / 100 * SPAN_CODES
    if high <= low:
        raise Failure(f"the {high_percent} % code {high} is not above the {low_percent} % code {low}")
    return 100 * ((high - low) / ideal_span - 1), low - (SPAN_START + low_percent / 100 * SPAN_CODES)


def levels_block(record, pending, target):
    config = owner(record, "dc_levels")
    measured = [figures for figures in record.values[config.name].values() if figures.row.bench == "dc_levels"]
    netlist = measured[0].netlist if measured else None
    corners = [corner["name"] for corner in config.corners]
    codes = {corner: [printed_at(record, "dc_levels", corner).get(f"code_{percent:02d}") for percent in LEVELS]
             for corner in corners}
    for corner, found in codes.items():
        if None in found:
            raise Failure(f"{record.path} lacks a dc_levels code at {corner}")
    results = {corner: gain_and_offset(found[0], found[-1]) for corner, found in codes.items()}
    ideal_span = (LEVELS[-1] - LEVELS[0]) / 100 * SPAN_CODES
    return [f"Generated by tools/results.py from the dc_levels codes of the {record.run} "
            f"({source(config, 'dc_levels', netlist)}).",
            "",
            f"| DC levels, untrimmed | {' | '.join(corners)} |",
            "|---" * (len(corners) + 1) + "|",
            f"| codes at {', '.join(map(str, LEVELS[:-1]))} and {LEVELS[-1]} % of the span | "
            + " | ".join(", ".join(number(code) for code in codes[corner]) for corner in corners) + " |",
            f"| code span, {LEVELS[0]} to {LEVELS[-1]} % (ideal {ideal_span:.1f}) | "
            + " | ".join(number(codes[corner][-1] - codes[corner][0]) for corner in corners) + " |",
            "| gain error, % | " + " | ".join(f"{results[corner][0]:+.2f}" for corner in corners) + " |",
            f"| offset of the {LEVELS[0]} % code from its nominal "
            f"{SPAN_START + LEVELS[0] / 100 * SPAN_CODES:.1f}, codes | "
            + " | ".join(f"{results[corner][1]:+.1f}" for corner in corners) + " |"]


def power_shares(record, prefix=""):
    """(label, uW) of each share at tt at one level, checked against its printed totals, and the total."""
    printed_here = printed_at(record, "power", "tt")
    shares = {name[len(prefix):]: value for name, value in printed_here.items()
              if name.startswith(prefix) and not any(name.startswith(p) for p in POWER_LEVELS if len(p) > len(prefix))}
    unknown = [name for name in shares if name.startswith("logic_") and name not in POWER_SHARES]
    if unknown:
        raise Failure(f"the power bench printed shares with no label: {', '.join(prefix + n for n in unknown)}")
    # A record of the bench from before it converted two levels prints neither
    # a level nor mid-span figures.
    two_levels = any(name.startswith(POWER_LEVELS[1]) for name in printed_here)
    wanted = (*POWER_SHARES, "vddd_uw", "total_uw") + (("vin_v",) if two_levels else ())
    missing = [prefix + name for name in wanted if name not in shares]
    if missing:
        raise Failure(f"{record.path} lacks the power shares {', '.join(missing)}")
    values = {name: shares[name] / 1e3 if name.endswith("_nw") else shares[name] for name in POWER_SHARES}
    logic = sum(value for name, value in values.items() if name.startswith("logic_"))
    total = sum(values.values())
    for what, found, printed_value in (("VDDD", logic, shares["vddd_uw"]), ("total", total, shares["total_uw"])):
        if abs(found - printed_value) > SHARE_TOLERANCE * abs(printed_value):
            raise Failure(f"the {what} shares add up to {found:.4g} uW, "
                          f"and the power bench printed {printed_value:.4g} ({prefix}total_uw)")
    return [(POWER_SHARES[name], value) for name, value in values.items()], shares["total_uw"], shares.get("vin_v")


def power_level(volts):
    """An input level as the power tables and plot name it."""
    if volts is None:
        return "input level not printed by that run's bench"
    return f"{round(100 * (volts - SPAN_V[0]) / (SPAN_V[1] - SPAN_V[0]))} % of the span, {volts:.4g} V"


def power_block(record, pending, target):
    printed_here = printed_at(record, "power", "tt")
    levels = [power_shares(record, prefix) for prefix in POWER_LEVELS
              if not prefix or any(name.startswith(prefix) for name in printed_here)]
    (parts, total, vin), others = levels[0], levels[1:]
    if any(other[1] > total for other in others):
        raise Failure(f"the power bench judged {total:.4g} uW, below the total at another level")
    _, _, figures = row_figures(record, "power")
    if figures and "tt" in figures.values and abs(figures.worst("tt") - total) > SHARE_TOLERANCE * total:
        raise Failure(f"the power row is {figures.worst('tt'):.4g} uW and the shares' total {total:.4g}")
    config, _, figures = row_figures(record, "power")
    origin = source(config, "power", figures.netlist if figures else None)

    rows = [f"| {label} | {value:.4g} | " + " | ".join(f"{other[0][index][1]:.4g}" for other in others) + " |"
            for index, (label, value) in enumerate(parts)]
    return [f"Generated by tools/results.py from the power bench's printed shares in the {record.run} ({origin}).",
            "",
            f"| share at tt, uW | {power_level(vin)} (the row) | " + " | ".join(power_level(other[2]) for other in others) + " |",
            "|---|---|" + "---|" * len(others)] + rows + [
            f"| total | {total:.4g} | " + " | ".join(f"{other[1]:.4g}" for other in others) + " |"]


def merit(power_uw, sndr_db, rate=SAMPLE_RATE):
    """(ENOB, joules a conversion step) of the Walden figure P / (2^ENOB fs)."""
    enob = (sndr_db - 1.76) / 6.02
    return enob, power_uw * 1e-6 / (2 ** enob * rate)


def merit_block(record, pending, target):
    power_config, _, power = row_figures(record, "power")
    sndr_config, _, sndr = row_figures(record, "sndr")
    if not power or "tt" not in power.values:
        raise Failure(f"{record.path} has no power figure at tt")
    header = f"Generated by tools/results.py from the power and sndr rows at tt of the {record.run}"
    if not sndr or "tt" not in sndr.values:
        item = pending_for(pending, sndr_config.name, "sndr")
        if not item:
            raise Failure(f"{record.path} has no SNDR at tt and no open item for it")
        return [f"{header}. The figure of merit waits for the model's SNDR at tt, open in {pending.path} "
                f"(`{item[0]}`): {sentence(item[1])}"]
    power_uw, sndr_db = power.worst("tt"), sndr.worst("tt")
    enob, joules = merit(power_uw, sndr_db)
    return [f"{header}.",
            "",
            "| figure of merit at tt | value | from |",
            "|---|---|---|",
            f"| power P, VDDA, VDDD and the logic's input pins | {power_uw:.4g} uW | "
            f"{source(power_config, 'power', power.netlist)} |",
            f"| SNDR, sine at 90 % of full scale | {sndr_db:.4g} dB | {source(sndr_config, 'model', sndr.netlist)} |",
            f"| ENOB, (SNDR - 1.76) / 6.02 | {enob:.3g} bits | |",
            f"| P / (2^ENOB fs), fs {SAMPLE_RATE / 1e3:g} kS/s | {joules * 1e15:.4g} fJ a conversion step | |"]


def model_block(record, pending, target):
    shown = []
    for name in ("sndr", "dnl"):
        config, _, figures = row_figures(record, name)
        if not figures or "tt" not in figures.values:
            item = pending_for(pending, config.name, name)
            if not item:
                raise Failure(f"{record.path} has no {name} figure at tt and no open item for it")
            return [f"Generated by tools/results.py. The DNL and spectrum plots come with the model's run, "
                    f"open in {pending.path} (`{item[0]}`): {sentence(item[1])}"]
    here = os.path.dirname(os.path.abspath(target))
    for name, words in (("dnl", "DNL over the codes"), ("spectrum", "spectrum of the sine")):
        shown.append(f"![{words}, model at tt]({os.path.relpath(os.path.join(ROOT, 'doc', name + '.png'), here)})")
    return [f"Generated by tools/results.py. The model's run at tt in the {record.run}, "
            f"{SOURCES['model']}, with no mismatch sample:", ""] + shown


WRITERS = {"rows": rows_block, "levels": levels_block, "power": power_block, "merit": merit_block, "model": model_block}


def rewrite(text, record, pending, target):
    """The text with every marked block generated anew."""
    out, last, opened = [], 0, None
    for match in MARKER.finditer(text):
        kind = match[1] or "rows"
        if kind not in WRITERS:
            raise Failure(f"{target}: unknown block {match[0]}")
        if match[2] == "begin":
            if opened:
                raise Failure(f"{target}: {match[0]} inside an open block")
            out.append(text[last:match.end()])
            opened = kind
        else:
            if opened != kind:
                raise Failure(f"{target}: {match[0]} closes no open block of its kind")
            out.append("\n" + "\n".join(WRITERS[kind](record, pending, target)) + "\n")
            out.append(match[0])
            opened = None
        last = match.end()
    if opened:
        raise Failure(f"{target}: the block {opened} is never closed")
    if not out:
        raise Failure(f"{target}: no <!-- results:begin --> marker")
    out.append(text[last:])
    return "".join(out)


def write_tables(args):
    record = load_record(args.record)
    pending = read_pending(args.pending)
    stale = []
    updated = {}
    for target in args.files:
        try:
            with open(target) as stream:
                text = stream.read()
        except OSError as error:
            raise Failure(f"cannot read {target}: {error}") from None
        updated[target] = (text, rewrite(text, record, pending, target))
    for target, (old, new) in updated.items():
        if new == old:
            continue
        if args.check:
            stale.append(target)
        else:
            with open(target, "w") as stream:
                stream.write(new)
    if stale:
        raise Failure(f"out of step with {args.record}: {', '.join(stale)} (make tables)")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="results.py")
    commands = parser.add_subparsers(dest="command", required=True)
    making = commands.add_parser("record", help="copy one sign-off run's figures into the record")
    making.add_argument("--run", required=True, help="the run's name, for example 'clean-clone CI of commit abc1234'")
    making.add_argument("--runs", default=RUNS, help="folder of signoff's run folders")
    making.add_argument("--out", default=os.path.dirname(RECORD))
    making.add_argument("configs", nargs="+")
    writing = commands.add_parser("tables", help="rewrite the marked blocks of each file")
    writing.add_argument("--record", default=RECORD)
    writing.add_argument("--pending", default=PENDING)
    writing.add_argument("--check", action="store_true", help="change nothing; fail if a file is out of step")
    writing.add_argument("files", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "record" and not args.run.strip():
        parser.error("--run needs a name")
    try:
        (make_record if args.command == "record" else write_tables)(args)
    except Failure as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
