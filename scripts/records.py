"""lisca crossing, mismatch, extraction, model, CDM and two-domain records"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ("Row", "Limit", "Status")
FIGURE_LINE = re.compile(r"^\s*(\w+) = (.*?)\s*$")
SAMPLE_FOLDER = re.compile(r"^(.+)_sample_(\d+)$")


class InputError(Exception):
    """an input that is missing or cannot be read"""


# configuration

def load_config(path, depth=0):
    """benches, rows and corners of a configuration and its includes, each corner
    marked with whether the file itself (depth 0) defines it"""
    if depth > 8:
        raise InputError(f"{path}: includes nest too deep")
    try:
        with open(path, "rb") as stream:
            data = tomllib.load(stream)
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}")
    merged = {"bench": [], "spec": [], "corner": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(include, depth + 1)
        for key in merged:
            merged[key] += part[key]
    for key in merged:
        entries = data.get(key, [])
        if not isinstance(entries, list) or not all(isinstance(e, dict) for e in entries):
            raise InputError(f"{path}: {key} is not a list of tables")
        merged[key] += [dict(entry, own=depth == 0) for entry in entries]
    for row in merged["spec"]:
        if not isinstance(row.get("name"), str) or not isinstance(row.get("figure"), str):
            raise InputError(f"{path}: a [[spec]] row lacks a name or a figure")
    return merged


def limit_text(row):
    """a row's bound in words, from its min and max"""
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"from {row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return "no bound"


# signoff's output

def read_values(path):
    """values.csv: row name -> list of (where, value text, unit, netlist)"""
    try:
        lines = list(csv.reader(Path(path).read_text().splitlines()))
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except csv.Error as error:
        raise InputError(f"{path}: {error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise InputError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise InputError(f"{path} line {number}: {len(fields)} fields, "
                             f"expected {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        parsed = finite(value)
        if parsed is None:
            raise InputError(f"{path} line {number}: '{value}' is not a finite number")
        values.setdefault(row, []).append((where, value, unit, netlist))
    return values


def read_table(path):
    """table.md: row label -> its cells by column"""
    try:
        lines = [line.strip() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.startswith("|")]
    if len(lines) < 2:
        raise InputError(f"{path} holds no table")
    header = cells(lines[0])
    missing = [column for column in TABLE_COLUMNS if column not in header]
    if missing:
        raise InputError(f"{path}: the table has no column {', '.join(missing)}")
    if not all(re.fullmatch(r":?-+:?", cell) for cell in cells(lines[1])):
        raise InputError(f"{path}: the table's second line is not its rule")
    table = {}
    for line in lines[2:]:
        fields = cells(line)
        if len(fields) != len(header):
            raise InputError(f"{path}: a line has {len(fields)} cells, the header "
                             f"{len(header)}: {line}")
        entry = dict(zip(header, fields))
        if entry["Row"] in table:
            raise InputError(f"{path}: row '{entry['Row']}' stands twice")
        table[entry["Row"]] = entry
    return table


def cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def finite(text):
    """a finite float, or None"""
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def read_figures(folder, names):
    """name = value lines of one run's deck and post logs: name -> list of texts"""
    found = {name: [] for name in names}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in found:
                found[match.group(1)].append(match.group(2))
    return found


def one_value(found, name, problems, where=""):
    """the finite value printed once under name in found, or None with a problem"""
    texts = found.get(name, [])
    value = finite(texts[0]) if len(texts) == 1 else None
    if len(texts) != 1:
        problems.append(f"{where}{name} printed {len(texts)} times, expected once")
    elif value is None:
        problems.append(f"{where}{name} = {texts[0]}")
    return value


def read_run_header(path):
    """seed and temperature that signoff wrote into a run's deck"""
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    seed = re.search(r"^\.option\b.*\bseed=(\d+)\b", text, re.MULTILINE | re.IGNORECASE)
    temp = re.search(r"^\.temp\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if not seed or not temp or finite(temp.group(1)) is None:
        raise InputError(f"{path} has no .option seed= or no .temp line")
    return int(seed.group(1)), finite(temp.group(1))


# statistics

def statistics(samples):
    """least, greatest, mean and standard deviation (n - 1) of (sample, value) pairs"""
    if not samples:
        raise InputError("no sample gave a value")
    values = [value for _, value in samples]
    least = min(samples, key=lambda pair: pair[1])
    most = max(samples, key=lambda pair: pair[1])
    mean = sum(values) / len(values)
    deviation = None
    if len(values) > 1:
        deviation = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return {"n": len(values), "least": least, "most": most, "mean": mean, "sd": deviation}


# provenance

def provenance():
    """record lines on date, commit and tree state, versions; and the first two in one line"""
    def output(command):
        try:
            result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        except OSError:
            return None
        return result.stdout.strip() if result.returncode == 0 else None
    commit = output(["git", "rev-parse", "--short", "HEAD"])
    status = output(["git", "status", "--porcelain"])
    if commit is None or status is None:
        tree = "unknown: git cannot read the work tree"
    else:
        tree = f"{commit}, tree dirty (uncommitted changes)" if status else f"{commit}, tree clean"
    signoff = output(["signoff", "--version"]) or "signoff: no version printed"
    ngspice = output(["ngspice", "-v"]) or ""
    ngspice = next((line.strip("* ").split(":")[0].strip() for line in ngspice.splitlines()
                    if "ngspice-" in line), "ngspice: no version printed")
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return ([f"- Started: {date}", f"- Commit: {tree}", f"- Tools: {signoff}, {ngspice}"],
            f"started {date}, commit {tree}")


def run_signoff(command, log, again, origin):
    """runs signoff sim with its output in log, or with again reads the log of an
    earlier run; exit status (None if not run here), minutes (None if unknown) and
    when and on what commit the run started"""
    if again:
        text = log.read_text() if log.exists() else ""
        took = re.search(r"^records: signoff sim took (\S+) min", text, re.MULTILINE)
        began = re.search(r"^records: run (.*)$", text, re.MULTILINE)
        return (None, finite(took.group(1)) if took else None,
                began.group(1) if began else f"unknown, {log} does not say")
    log.parent.mkdir(parents=True, exist_ok=True)
    print(f"records: {' '.join(command)}", flush=True)
    start = time.monotonic()
    with open(log, "w") as stream:
        stream.write(f"records: run {origin}\n")
        stream.flush()
        try:
            status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
        except OSError as error:
            stream.write(f"records: cannot start signoff: {error}\n")
            status = 127
        minutes = (time.monotonic() - start) / 60
        stream.write(f"records: signoff sim took {minutes:.2f} min and exited {status}\n")
    return status, minutes, origin


def quoted(command):
    return " ".join(f'"{part}"' if " " in part else part for part in command)


def head(record, args, state, start):
    """a record's title and its lines on command, provenance and run time"""
    return [f"# lisca {record}", "",
            f"Generated by `scripts/records.py {record}` and rewritten by each run; "
            "do not edit by hand.", "",
            f"- Command: `{args.command}`",
            *state,
            f"- Run time: {(time.monotonic() - start) / 60:.1f} min in all"
            + (", reading only" if args.no_run else "")]


# crossings

def crossings(args):
    state, origin = provenance()
    start = time.monotonic()
    config = load_config(args.config)
    benches = [bench["name"] for bench in config["bench"]]
    chosen = args.benches.split() if args.benches else benches
    unknown = [name for name in chosen if name not in benches]
    if unknown or not chosen:
        raise InputError(f"no bench {' '.join(unknown)} in {args.config}; "
                         f"it has {' '.join(benches)}")
    corners = [corner for corner in config["corner"] if corner["own"]]
    if not corners:
        raise InputError(f"{args.config} defines no [[corner]] of its own")
    rows, left = [], []
    for row in config["spec"]:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            left.append((row, f"no bench {bench} in the configuration"))
        elif row.get("samples"):
            left.append((row, "a mismatch row, see runs/mismatch.md"))
        elif bench not in chosen:
            left.append((row, f"bench {bench} not chosen in this run"))
        else:
            rows.append(row)

    problems, missed, sections, times = [], [], [], []
    grid = {row["name"]: [] for row in rows}
    runs = Path(args.runs)
    for corner in corners:
        name = corner["name"]
        folder = runs / name
        command = ["signoff", "sim", args.config, *chosen, "--corner", name,
                   "--at", f"temp={corner['temp']:g}", "--samples", "0",
                   "-j", str(args.jobs), "--out", str(folder)]
        status, minutes, began = run_signoff(command, runs / f"{name}.log", args.no_run, origin)
        if status not in (None, 0, 1):
            problems.append(f"{name}: signoff sim exited {status}, see {runs / name}.log")
        times.append((corner, command, minutes))
        try:
            values = read_values(folder / "spec" / "values.csv")
            table = read_table(folder / "spec" / "table.md")
            for row, entries in values.items():
                for where, *_ in entries:
                    if where.split(" ")[0] != name:
                        raise InputError(f"{folder}/spec/values.csv: row {row} is at "
                                         f"'{where}', not at {name}")
        except InputError as error:
            problems.append(f"{name}: {error}")
            values, table = {}, {}
        lines = [f"## {name}", "", f"Run {began}.", "",
                 "| Row | Figure | Limit | Value | Where | signoff's status | Note |",
                 "| --- | --- | --- | --- | --- | --- | --- |"]
        for row in rows:
            entry = table.get(row.get("about", row["name"]))
            status = entry["Status"] if entry else "not in signoff's table"
            if table and not entry:
                problems.append(f"{name}: {row['name']} is not in signoff's table")
            notes = []
            if row.get("stretch"):
                notes.append("stretch goal")
            if row.get("corners"):
                notes.append(f"specified at {', '.join(row['corners'])} only")
            found = values.get(row["name"], [])
            if not found:
                problems.append(f"{name}: {row['name']} has no figure ({status})")
                lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | "
                             f"NO FIGURE | | {status} | {'; '.join(notes)} |")
                grid[row["name"]].append("NO FIGURE")
                continue
            binding = not notes
            if "missed" in status:
                missed.append((name, row["name"], binding))
                notes.append("MISSED" if binding else "missed, not binding here")
            elif not status.startswith("met"):
                problems.append(f"{name}: {row['name']} has a value but signoff says '{status}'")
            shown = ", ".join(value for _, value, _, _ in found)
            mark = "" if "missed" not in status else " MISSED" if binding else " missed (not binding)"
            grid[row["name"]].append(shown + mark)
            for where, value, unit, netlist in found:
                lines.append(f"| {row['name']} | {row['figure']} | {limit_text(row)} | "
                             f"{value} {unit} | {where}, {netlist} | {status} | "
                             f"{'; '.join(notes)} |")
        sections += lines + [""]

    binding = [f"{row} at {corner}" for corner, row, bound in missed if bound]
    loose = [f"{row} at {corner}" for corner, row, bound in missed if not bound]
    out = head("crossings", args, state, start) + [
           f"- Configuration: `{args.config}`; benches {' '.join(chosen)} "
           f"(of {' '.join(benches)})",
           "- View: as each value's Where says (schematic or extracted)",
           "- Source: " + ("signoff folders of an earlier run, read again; run times from its logs"
                           if args.no_run else "the signoff sim runs below"),
           "", "## Summary", "",
           f"- Missed: {', '.join(binding) or 'none'}",
           f"- Missed where the row is a stretch goal or specified at other corners: "
           f"{', '.join(loose) or 'none'}",
           f"- Without a figure or unread: {'; '.join(problems) or 'none'}",
           "", "| Row | Limit | " + " | ".join(c["name"] for c in corners) + " |",
           "| --- | --- |" + " --- |" * len(corners)]
    out += [f"| {row['name']} | {limit_text(row)} | " + " | ".join(grid[row["name"]]) + " |"
            for row in rows]
    out += ["", "## Crossings", "",
           "| Crossing | Process | Supply | Temperature | Passives | Run time |",
           "| --- | --- | --- | --- | --- | --- |"]
    for corner, command, minutes in times:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt")
                             if key in corner) or "typical"
        spent = "unknown" if minutes is None else f"{minutes:.1f} min"
        out.append(f"| {corner['name']} | {corner.get('process', 'tt')} | "
                   f"{corner.get('vdd', '')} V | {corner['temp']:g} C | {passives} | {spent} |")
    out += ["", "The folders read were made by" if args.no_run else "Each crossing ran as", ""]
    out += [f"    {quoted(command)}" for _, command, _ in times]
    out += ["", "The zap and hold benches are unpowered, so the crossing's supply does not "
            "bear on them. `--at temp=` holds rows with `at = {temp = [...]}` at the "
            "crossing's own temperature.", ""]
    out += sections
    out += ["## Rows not run at the crossings", ""]
    out += [f"- {row['name']} ({row['figure']}): {why}" for row, why in left] or ["- none"]
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(binding)} missed, "
          f"{len(loose)} missed on stretch or other-corner rows, {len(problems)} problems")
    return 1 if binding or problems else 0


# mismatch

def parse_set(text):
    """CORNER:TEMP:SAMPLES"""
    parts = text.split(":")
    if len(parts) != 3 or finite(parts[1]) is None or not parts[2].isdigit() \
            or int(parts[2]) < 1:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER:TEMP:SAMPLES")
    return parts[0], finite(parts[1]), int(parts[2])


def mismatch(args):
    state, origin = provenance()
    start = time.monotonic()
    figures = args.figures.split()
    if not figures:
        raise InputError("no figure named")
    runs = Path(args.runs)
    sections, problems, summary = [], [], []
    for corner, temp, count in args.set:
        folder = runs / corner
        command = ["signoff", "sim", args.config, args.bench, "--corner", corner,
                   "--at", f"temp={temp:g}", "--samples", str(count), "-j", str(args.jobs),
                   "--out", str(folder)]
        if args.seed is not None:
            command += ["--seed", str(args.seed)]
        status, minutes, began = run_signoff(command, runs / f"{corner}.log", args.no_run,
                                             origin)
        if status not in (None, 0, 1):
            problems.append(f"{corner}: signoff sim exited {status}, see {runs / corner}.log")
        spent = "unknown" if minutes is None else f"{minutes:.1f} min"
        lines = [f"## {corner}, {temp:g} C, {count} samples", "", f"    {quoted(command)}", "",
                 f"Run {began}; run time {spent}."]
        try:
            samples = sample_folders(folder / "spec" / args.bench, corner, count)
            headers = [read_run_header(path / "run.sp") for _, path in samples]
        except InputError as error:
            problems.append(f"{corner}: {error}")
            sections += lines + ["", f"NO FIGURES: {error}", ""]
            summary.append(f"{corner}: no figures")
            continue
        seeds = [seed for seed, _ in headers]
        temps = sorted({t for _, t in headers})
        if temps != [temp]:
            problems.append(f"{corner}: the samples ran at {temps} C, not {temp:g} C")
        lines.append(f"Samples {span([n for n, _ in samples])}, ngspice seeds "
                     f"{span(seeds)}, at {', '.join(f'{t:g}' for t in temps)} C "
                     f"(read from each sample's run.sp).")
        lines += ["", "| Figure | Samples with a figure | Least (sample) | Mean | "
                  "Standard deviation | Greatest (sample) |", "| --- | --- | --- | --- | --- | --- |"]
        failures = []
        for figure in figures:
            good, absent = [], []
            for number, path in samples:
                texts = read_figures(path, [figure])[figure]
                if not texts:
                    absent.append(number)
                elif len(texts) > 1:
                    failures.append((figure, number, f"printed {len(texts)} times"))
                elif finite(texts[0]) is None:
                    failures.append((figure, number, f"printed '{texts[0]}'"))
                else:
                    good.append((number, finite(texts[0])))
            if len(absent) == count:
                failures.append((figure, None, "not printed"))
            else:
                failures += [(figure, number, "not printed") for number in absent]
            if not good:
                lines.append(f"| {figure} | 0 of {count} | NO FIGURE | | | |")
                summary.append(f"{corner}: {figure} has no figure in any sample")
                continue
            stats = statistics(good)
            sd = "n/a (one sample)" if stats["sd"] is None else f"{stats['sd']:.4g}"
            lines.append(f"| {figure} | {stats['n']} of {count} | {stats['least'][1]:.6g} "
                         f"({stats['least'][0]}) | {stats['mean']:.6g} | {sd} | "
                         f"{stats['most'][1]:.6g} ({stats['most'][0]}) |")
            summary.append(f"{corner}: {figure} least {stats['least'][1]:.6g}, mean "
                           f"{stats['mean']:.6g}, standard deviation {sd}, "
                           f"{stats['n']} of {count} samples")
        lines += ["", "Samples without a figure:", ""]
        failures.sort(key=lambda failure: (figures.index(failure[0]), failure[1] or 0))
        failures = [(figure, "every sample" if number is None else f"sample {number}", why)
                    for figure, number, why in failures]
        lines += [f"- {figure}, {which}: {why}" for figure, which, why in failures] or ["- none"]
        problems += [f"{corner}: {figure}, {which}: {why}" for figure, which, why in failures]
        sections += lines + [""]
    seed = "signoff's first draw (no --seed)" if args.seed is None else f"--seed {args.seed}"
    out = head("mismatch", args, state, start) + [
           f"- Configuration: `{args.config}`, bench {args.bench}; seeds fixed: {seed}",
           "- Statistics: over the samples that gave a figure; standard deviation with n - 1",
           "- Source: " + ("signoff folders of an earlier run, read again; run times from its logs"
                           if args.no_run else "the signoff sim runs below"),
           "", "## Summary", ""]
    out += [f"- {line}" for line in summary]
    out += [f"- Without a figure or unread: {'; '.join(problems) or 'none'}", ""]
    out += sections
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(problems)} problems")
    return 1 if problems or any("no figure" in line for line in summary) else 0


# schematic against extraction

VIEWS = ("schematic", "extracted")


def run_folder(folder, corner):
    """the one run folder of a bench at a corner"""
    if not folder.is_dir():
        raise InputError(f"no folder {folder}")
    found = [path for path in folder.iterdir()
             if path.is_dir() and path.name.split("_temp_")[0] == corner
             and "_sample_" not in path.name]
    if len(found) != 1:
        raise InputError(f"{folder} holds {len(found)} runs at {corner}, expected 1")
    return found[0]


def view_figures(folder, names):
    """name -> value of one view's run, each printed once as a finite number"""
    figures = read_figures(folder, names)
    values = {}
    for name, texts in figures.items():
        if len(texts) != 1:
            raise InputError(f"{folder}: {name} printed {len(texts)} times, expected once")
        value = finite(texts[0])
        if value is None:
            raise InputError(f"{folder}: {name} = {texts[0]} is not a number")
        values[name] = value
    return values


def compare(args):
    state, origin = provenance()
    start = time.monotonic()
    names = args.figures.split()
    runs = Path(args.runs)
    values, times, problems = {}, [], []
    for view in VIEWS:
        folder = runs / view
        command = ["signoff", "sim", args.config, args.bench, "--corner", args.corner,
                   "--at", f"temp={args.temp:g}", "--samples", "0", "-j", str(args.jobs),
                   "--out", str(folder)] + (["--schematic"] if view == "schematic" else [])
        status, minutes, began = run_signoff(command, runs / f"{view}.log", args.no_run, origin)
        if status not in (None, 0, 1):
            problems.append(f"{view}: signoff sim exited {status}, see {runs / view}.log")
        times.append((view, command, minutes, began))
        try:
            values[view] = view_figures(run_folder(folder / "spec" / args.bench, args.corner),
                                        names)
        except InputError as error:
            problems.append(f"{view}: {error}")

    out = head("compare", args, state, start) + [
           f"- Configuration: `{args.config}`, bench {args.bench}, corner {args.corner} "
           f"at {args.temp:g} C; the extracted view has the drawn slice in all eight "
           f"positions, the power clamps stay schematics",
           f"- Bound: the two views agree within {args.within:g} {args.unit}", ""]
    if len(values) == len(VIEWS):
        out += [f"| Figure | Schematic ({args.unit}) | Extracted ({args.unit}) | "
                f"Extracted less schematic ({args.unit}) |", "| --- | --- | --- | --- |"]
        differences = []
        for name in names:
            a, b = values["schematic"][name], values["extracted"][name]
            differences.append((abs(b - a), name, b - a))
            out.append(f"| {name} | {a:.4f} | {b:.4f} | {b - a:+.4f} |")
        size, name, signed = max(differences)
        verdict = "agree" if size <= args.within else "DISAGREE"
        out += ["", f"- Largest difference: {signed:+.4f} {args.unit} on {name}; the views "
                f"{verdict} within {args.within:g} {args.unit}"]
        if verdict != "agree":
            problems.append(f"{name} differs by {signed:+.4f} {args.unit}, "
                            f"more than {args.within:g}")
    out += [f"- Problems: {'; '.join(problems) or 'none'}", "", "## Runs", ""]
    for view, command, minutes, began in times:
        took = f"{minutes:.1f} min" if minutes is not None else "unknown"
        out += [f"- {view}: run {began}, {took}", f"    {quoted(command)}"]
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(problems)} problems")
    return 1 if problems else 0


# the model against the transistors

MODEL_FIGURES = ("hold_model_ns", "hold_ns", "hold_error_pct", "vbuf_model_pad1", "vbuf_pad1",
                 "ramp_isup_model_ma", "ramp_iclamp_model_ma", "blocks_s", "model_hold_s",
                 "model_zap_s", "model_ramp_s", "hold_s", "zap_s")
RAMP_FIGURES = ("supply_ipeak_ma", "clamp_ipeak_ma")
MODEL_CORNERS = ("tt", "slow_cold", "fast_hot")


def error_pct(model, transistors):
    """the model's error against the transistors, in percent of the latter"""
    if transistors == 0:
        raise InputError("a transistor figure of 0 leaves no error to compute")
    return (model - transistors) / abs(transistors) * 100


def held_at(folder, corner, temp):
    """hold_ns of the hold bench at a corner and temperature, or None if it did not run there"""
    path = folder / f"{corner}_temp_{temp:g}"
    if not path.is_dir():
        return None
    return view_figures(path, ["hold_ns"])["hold_ns"]


def model(args):
    state, origin = provenance()
    start = time.monotonic()
    config = load_config(args.config)
    temps = {corner["name"]: corner.get("temp") for corner in config["corner"]}
    runs = Path(args.runs)
    rows, times, same, problems, commands = [], [], [], [], []
    for corner in args.corners.split():
        if corner not in temps or temps[corner] is None:
            problems.append(f"{corner}: no such corner with a temperature in {args.config}")
            continue
        folder = runs / corner
        command = ["signoff", "sim", args.config, "model", "ramp", "hold", "--corner", corner,
                   "--samples", "0", "-j", str(args.jobs), "--out", str(folder)]
        status, minutes, began = run_signoff(command, runs / f"{corner}.log", args.no_run, origin)
        commands.append((corner, command, minutes, began))
        if status not in (None, 0, 1):
            problems.append(f"{corner}: signoff sim exited {status}, see {runs / corner}.log")
        try:
            m = view_figures(folder / "spec" / "model" / corner, MODEL_FIGURES)
            r = view_figures(folder / "spec" / "ramp" / corner, RAMP_FIGURES)
            held = held_at(folder / "spec" / "hold", corner, temps[corner])
        except InputError as error:
            problems.append(f"{corner}: {error}")
            continue
        where = f"{corner}, {temps[corner]:g} C"
        for figure, unit, mod, tra in (
                ("Hold time", "ns", m["hold_model_ns"], m["hold_ns"]),
                ("Zap on pad 1, peak buffer voltage", "V", m["vbuf_model_pad1"], m["vbuf_pad1"]),
                ("Ramp, peak supply current", "mA", m["ramp_isup_model_ma"], r["supply_ipeak_ma"]),
                ("Ramp, peak clamp current", "mA", m["ramp_iclamp_model_ma"], r["clamp_ipeak_ma"])):
            error = error_pct(mod, tra)
            rows.append(f"| {where} | {figure} | {mod:.4g} {unit} | {tra:.4g} {unit} | {error:+.1f}% |")
            if figure == "Hold time" and abs(error) > args.within:
                problems.append(f"{corner}: the model's hold time is {error:+.1f}% off, "
                                f"beyond {args.within:g}%")
        times.append(f"| {where} | {m['model_hold_s']:.1f} | {m['hold_s']:.1f} | "
                     f"{m['model_zap_s']:.1f} | {m['zap_s']:.1f} | {m['model_ramp_s']:.1f} | "
                     f"{m['blocks_s']:.1f} |")
        if held is None:
            same.append(f"- {where}: the hold bench does not run at this temperature "
                        f"(it runs at -20 and 85 C), so there is nothing to compare")
        else:
            apart = error_pct(m["hold_ns"], held)
            same.append(f"- {where}: model bench {m['hold_ns']:.4f} ns, hold bench "
                        f"{held:.4f} ns ({apart:+.3f}%)")
            if abs(apart) > 0.1:
                problems.append(f"{corner}: the model bench's own hold deck reads {apart:+.3f}% "
                                f"off the hold bench")
    out = head("model", args, state, start) + [
        f"- Configuration: `{args.config}`, benches model, ramp and hold; the transistors "
        f"are the extracted slice in all eight positions with the power clamps as "
        f"schematics; the model's figures come from `model/lisca_model.sv` with "
        f"parameters fitted at the same corner",
        f"- Bound: the model's hold time within {args.within:g}% of the transistors' "
        f"(the specification's model_hold); the other figures are recorded only", "",
        "| Corner | Figure | Model | Transistors | Model error |",
        "| --- | --- | --- | --- | --- |", *rows, "",
        "## Run times (s, one thread each)", "",
        "| Corner | Model hold | Transistor hold | Model zap | Transistor zap, pad 1 | "
        "Model ramp | Block benches and fit |", "| --- | --- | --- | --- | --- | --- | --- |",
        *times, "",
        "## The model bench's hold deck against the hold bench (review W1)", "", *same, "",
        f"- Problems: {'; '.join(problems) or 'none'}", "", "## Runs", ""]
    for corner, command, minutes, began in commands:
        took = f"{minutes:.1f} min" if minutes is not None else "unknown"
        out += [f"- {corner}: run {began}, {took}", f"    {quoted(command)}"]
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(problems)} problems")
    return 1 if problems else 0


# CDM levels

CDM_LEVELS = (125, 250, 500)
CDM_PADS = (1, 8)
CDM_FIGURES = (("vbuf", "Buffer voltage, PAD to local VSS or local VDD to PAD", "V", 6.0),
               ("rail", "Largest local VDD to VSS at any position", "V", 6.0),
               ("jd", "Peak drain current density, output fingers and clamps", "mA/um", None),
               ("ipeak", "Peak tester current", "A", None))


def cdm_name(figure, pad, level):
    return f"cdm_{figure}_pad{pad}_{level if level > 0 else f'm{-level}'}"


def cdm_folder(folder, corner):
    """the one run folder of the cdm bench at a corner; signoff names it by the
    corner and the --at settings, such as tt_cdm_top_500.0_temp_27.0"""
    if not folder.is_dir():
        raise InputError(f"no folder {folder}")
    found = [path for path in folder.iterdir() if path.is_dir()
             and (path.name == corner or path.name.startswith(f"{corner}_"))
             and "_sample_" not in path.name]
    if len(found) != 1:
        raise InputError(f"{folder} holds {len(found)} runs at {corner}, expected 1")
    return found[0]


def cdm(args):
    state, origin = provenance()
    start = time.monotonic()
    runs = Path(args.runs)
    folder = runs / "extracted"
    command = ["signoff", "sim", args.config, "cdm", "--corner", args.corner,
               "--at", f"temp={args.temp:g}", "--at", f"cdm_top={max(CDM_LEVELS)}",
               "--samples", "0", "-j", str(args.jobs), "--out", str(folder)]
    status, minutes, began = run_signoff(command, runs / "extracted.log", args.no_run, origin)
    problems = []
    if status not in (None, 0, 1):
        problems.append(f"signoff sim exited {status}, see {runs / 'extracted.log'}")
    names = [cdm_name(figure, pad, sign * level) for figure, *_ in CDM_FIGURES
             for pad in CDM_PADS for level in CDM_LEVELS for sign in (1, -1)]
    found = {}
    try:
        run = cdm_folder(folder / "spec" / "cdm", args.corner)
        found = read_figures(run, names)
    except InputError as error:
        problems.append(str(error))
    values = {name: one_value(found, name, problems) for name in names}
    rows, missed, highest = [], [], {}
    for figure, about, unit, limit in CDM_FIGURES:
        for pad in CDM_PADS:
            for level in CDM_LEVELS:
                cells = []
                for sign in (1, -1):
                    value = values[cdm_name(figure, pad, sign * level)]
                    if value is None:
                        cells.append("FAILED (no figure)")
                        continue
                    mark = ""
                    if limit is not None and value > limit:
                        mark = " MISSED"
                        missed.append(f"{cdm_name(figure, pad, sign * level)} {value:.3g} {unit}")
                    cells.append(f"{value:.3f}{mark}")
                bound = f"at most {limit:g} {unit}" if limit is not None else "reported"
                rows.append(f"| {about} | {unit} | pad {pad} | {level} V | {cells[0]} | "
                            f"{cells[1]} | {bound} |")
    for level in CDM_LEVELS:
        good = all(values[cdm_name(figure, pad, sign * level)] is not None
                   and values[cdm_name(figure, pad, sign * level)] <= limit
                   for figure, _, _, limit in CDM_FIGURES if limit is not None
                   for pad in CDM_PADS for sign in (1, -1))
        highest[level] = good
    met = [level for level in CDM_LEVELS if highest[level]]
    took = "unknown" if minutes is None else f"{minutes:.1f} min"
    out = head("cdm", args, state, start) + [
        f"- Configuration: `{args.config}`, bench cdm, corner {args.corner} at {args.temp:g} C, "
        "the extracted view: the drawn slice in all eight positions, the power clamps as "
        "schematics",
        "- Levels: the chip charged to each level in both polarities against the field plate, "
        "discharged through pad 1 and then pad 8 (benches/cdm.sp with cdm_top = 500)",
        "- Limit: the buffer voltage and the rail at most 6.0 V at every level; the density "
        "and the tester's peak are reported",
        "", "## Summary", "",
        f"- Levels at which every buffer and rail figure is within 6.0 V: "
        f"{', '.join(f'{level} V' for level in met) or 'none'}",
        f"- Missed: {'; '.join(missed) or 'none'}",
        f"- Without a figure or unread: {'; '.join(problems) or 'none'}",
        "", "| Figure | Unit | Pad | Level | Charged positive | Charged negative | Limit |",
        "| --- | --- | --- | --- | --- | --- | --- |", *rows, "",
        "## Run", "", f"- run {began}, {took}", f"    {quoted(command)}"]
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(missed)} missed, {len(problems)} problems")
    return 1 if problems else 0



# two domains

DOMAIN_PADS = range(1, 9)
DOMAIN_FIGURES = (("xing_gate", "V", 6.0), ("vss_offset", "V", 6.0), ("link_jd", "mA/um", 1.0))
DOMAIN_SUPPLIES = (3.0, 3.6)
SEQUENCE_FIGURES = (("seq_ua", "uA", 1.0), ("seq_clamp_ma", "mA", 1.0))


def domain_zaps():
    """(bench, pin, polarity, name suffix, pad or rail figure) of every cross zap;
    cross_zap takes the zaps whose current crosses from VSS_A to VSS_B"""
    zaps = []
    for bench, sign in (("cross_zap", 1), ("cross_zap_back", -1)):
        for side, label, pol in (("a", "A", sign), ("b", "B", -sign)):
            for pad in DOMAIN_PADS:
                polarity = "pos" if pol > 0 else "neg"
                zaps.append((bench, f"pad {pad} of {label}", polarity, f"{side}{pad}_{polarity}",
                             "vbuf_cross"))
        polarity = "pos" if sign > 0 else "neg"
        zaps.append((bench, "VDD pad of A", polarity, f"vdda_{polarity}", "rail_cross"))
    return zaps


def run_params(folder):
    """the .param values that signoff wrote into a run's deck before the deck's own"""
    path = folder / "run.sp"
    try:
        text = path.read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    params = {}
    for name, value in re.findall(r"^\.param (\w+)=(\S+)\s*$", text, re.MULTILINE):
        params.setdefault(name, value)
    return params


def domains(args):
    state, origin = provenance()
    start = time.monotonic()
    runs = Path(args.runs)
    problems, missed, lines = [], [], []

    # every cross zap on every pad of both banks
    command = ["signoff", "sim", args.config, "cross_zap", "cross_zap_back",
               "--corner", args.corner, "--at", f"temp={args.temp:g}", "--at", "pads=8",
               "--samples", "0", "-j", str(args.jobs), "--out", str(runs / "cross")]
    status, minutes, began = run_signoff(command, runs / "cross.log", args.no_run, origin)
    if status not in (None, 0, 1):
        problems.append(f"cross zaps: signoff sim exited {status}, see {runs / 'cross.log'}")
    zaps = domain_zaps()
    found = {}
    for bench in ("cross_zap", "cross_zap_back"):
        names = [f"{figure}_{suffix}" for b, _, _, suffix, first in zaps if b == bench
                 for figure in (first, *(name for name, _, _ in DOMAIN_FIGURES))]
        try:
            found.update(read_figures(cdm_folder(runs / "cross" / "spec" / bench, args.corner),
                                      names))
        except InputError as error:
            problems.append(str(error))
            found.update({name: [] for name in names})
    zap_rows = []
    for bench, pin, polarity, suffix, first in zaps:
        cells = []
        for figure, unit, limit in ((first, "V", 6.0), *DOMAIN_FIGURES):
            name = f"{figure}_{suffix}"
            value = one_value(found, name, problems)
            if value is None:
                cells.append("FAILED (no figure)")
            elif value > limit:
                missed.append(f"{name} {value:.3g} {unit}")
                cells.append(f"{value:.3f} MISSED")
            else:
                cells.append(f"{value:.3f}")
        back = "A" if "of B" in pin else "B"
        zap_rows.append(f"| {pin} | {'+' if polarity == 'pos' else '-'}1 kV | VSS pad of {back} | "
                        + " | ".join(cells) + " |")
    took = "unknown" if minutes is None else f"{minutes:.1f} min"
    runs_text = [f"- cross zaps: run {began}, {took}", f"    {quoted(command)}"]

    # the sequence at each crossing, both domains at both ends of their supply range
    config = load_config(args.crossings)
    corners = [corner for corner in config["corner"] if corner["own"]]
    if not corners:
        problems.append(f"{args.crossings} defines no [[corner]] of its own")
    supplies = ",".join(f"{supply:g}" for supply in DOMAIN_SUPPLIES)
    seq_rows = []
    for corner in corners:
        name = corner["name"]
        folder = runs / "sequence" / name
        command = ["signoff", "sim", args.crossings, "sequence", "--corner", name,
                   "--at", f"temp={corner['temp']:g}", "--at", f"vdda={supplies}",
                   "--at", f"vddb={supplies}", "--samples", "0", "-j", str(args.jobs),
                   "--out", str(folder)]
        status, minutes, began = run_signoff(command, runs / f"sequence_{name}.log",
                                             args.no_run, origin)
        if status not in (None, 0, 1):
            problems.append(f"{name}: signoff sim exited {status}, see "
                            f"{runs / ('sequence_' + name)}.log")
        took = "unknown" if minutes is None else f"{minutes:.1f} min"
        runs_text += [f"- sequence at {name}: run {began}, {took}", f"    {quoted(command)}"]
        bench = folder / "spec" / "sequence"
        seen = {}
        if bench.is_dir():
            for path in sorted(bench.iterdir()):
                if not path.is_dir() or not (path.name == name or path.name.startswith(f"{name}_")):
                    continue
                try:
                    params = run_params(path)
                    key = (finite(params.get("vdda", "")), finite(params.get("vddb", "")))
                except InputError as error:
                    problems.append(str(error))
                    continue
                seen[key] = path
        for vdda in DOMAIN_SUPPLIES:
            for vddb in DOMAIN_SUPPLIES:
                path = seen.get((vdda, vddb))
                cells = []
                if path is None:
                    problems.append(f"{name}: no sequence run at VDD_A {vdda:g} V, "
                                    f"VDD_B {vddb:g} V in {bench}")
                    figures = {}
                else:
                    figures = read_figures(path, [figure for figure, _, _ in SEQUENCE_FIGURES])
                for figure, unit, limit in SEQUENCE_FIGURES:
                    value = None
                    if path is not None:
                        value = one_value(figures, figure, problems,
                                          f"{name} {vdda:g}/{vddb:g} V: ")
                    if value is None:
                        cells.append("FAILED (no figure)")
                    elif value > limit:
                        missed.append(f"{figure} {value:.3g} {unit} at {name}, "
                                      f"{vdda:g}/{vddb:g} V")
                        cells.append(f"{value:.4g} MISSED")
                    else:
                        cells.append(f"{value:.4g}")
                seq_rows.append(f"| {name} | {corner.get('process', 'tt')} | {corner['temp']:g} C | "
                                f"{vdda:g} V | {vddb:g} V | " + " | ".join(cells) + " |")

    out = head("domains", args, state, start) + [
        f"- Cross zaps: `{args.config}`, benches cross_zap and cross_zap_back with pads = 8, "
        f"corner {args.corner} at {args.temp:g} C, the extracted view: the drawn slice in all "
        "sixteen positions, the power clamps, the link and the receiver as schematics",
        f"- Sequence: `{args.crossings}`, bench sequence at each crossing, VDD_A and VDD_B each "
        f"at {' and '.join(f'{supply:g}' for supply in DOMAIN_SUPPLIES)} V",
        "- Limits: pad, rail, gate and offset at most 6.0 V, the link at most 1.0 mA/um; "
        "seq_ua at most 1 uA, seq_clamp_ma at most 1 mA",
        "", "## Summary", "",
        f"- Missed: {'; '.join(missed) or 'none'}",
        f"- Without a figure or unread: {'; '.join(problems) or 'none'}",
        "", "## Cross zaps", "",
        "Pad or rail: the zapped pad to its local VSS (local VSS to the pad when negative), or "
        "A's VDD to VSS at its VDD pad (VSS to VDD when negative). Gate: the receiver's gate to "
        "B's rails beside it. Offset: VSS_A to VSS_B at the pads and across the boundary. "
        "Link: its current over one direction's junction perimeter.", "",
        "| Zapped pin | Tester | Return | Pad or rail (V) | Gate (V) | Offset (V) | Link (mA/um) |",
        "| --- | --- | --- | --- | --- | --- | --- |", *zap_rows, "",
        "## Sequence", "",
        "| Crossing | Process | Temperature | VDD_A | VDD_B | seq_ua (uA) | seq_clamp_ma (mA) |",
        "| --- | --- | --- | --- | --- | --- | --- |", *seq_rows, "",
        "## Runs", "", *runs_text]
    write(args.out, out)
    for problem in problems:
        print(f"records: {problem}", file=sys.stderr)
    print(f"records: wrote {args.out}: {len(missed)} missed, {len(problems)} problems")
    return 1 if problems else 0



def sample_folders(folder, corner, count):
    """(sample number, folder) of each sample run, in number order"""
    if not folder.is_dir():
        raise InputError(f"no folder {folder}")
    found = []
    for path in folder.iterdir():
        match = SAMPLE_FOLDER.match(path.name)
        if path.is_dir() and match and match.group(1).split("_temp_")[0] == corner:
            found.append((int(match.group(2)), path))
    if len(found) != count:
        raise InputError(f"{folder} holds {len(found)} sample runs at {corner}, "
                         f"expected {count}")
    return sorted(found)


def span(numbers):
    numbers = sorted(numbers)
    if numbers == list(range(numbers[0], numbers[0] + len(numbers))):
        return f"{numbers[0]} to {numbers[-1]}" if len(numbers) > 1 else str(numbers[0])
    return ", ".join(str(number) for number in numbers)


def write(path, lines):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description="lisca crossing, mismatch, extraction and model records")
    commands = parser.add_subparsers(dest="record", required=True)
    for name in ("crossings", "mismatch", "compare", "model", "cdm", "domains"):
        sub = commands.add_parser(name)
        sub.add_argument("--config", required=True)
        sub.add_argument("--out", required=True, help="the record, a .md file")
        sub.add_argument("--runs", required=True, help="folder for signoff's out folders")
        sub.add_argument("--command", required=True, help="the command to write in the record")
        sub.add_argument("-j", "--jobs", type=int, default=2)
        sub.add_argument("--no-run", action="store_true",
                         help="read the signoff folders already in --runs")
    commands.choices["crossings"].add_argument("--benches", default="",
                                               help="bench names, default every bench")
    sub = commands.choices["mismatch"]
    sub.add_argument("--bench", required=True)
    sub.add_argument("--set", type=parse_set, action="append", required=True,
                     help="CORNER:TEMP:SAMPLES, once or more")
    sub.add_argument("--figures", required=True, help="figure names, with spaces")
    sub.add_argument("--seed", type=int)
    sub = commands.choices["compare"]
    sub.add_argument("--bench", required=True)
    sub.add_argument("--corner", required=True)
    sub.add_argument("--temp", type=float, required=True)
    sub.add_argument("--figures", required=True, help="figure names, with spaces")
    sub.add_argument("--within", type=float, required=True, help="largest difference allowed")
    sub.add_argument("--unit", required=True)
    sub = commands.choices["model"]
    sub.add_argument("--corners", default=" ".join(MODEL_CORNERS), help="corner names, with spaces")
    sub.add_argument("--within", type=float, default=10.0, help="hold time error allowed, %%")
    sub = commands.choices["cdm"]
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--temp", type=float, default=27.0)
    sub = commands.choices["domains"]
    sub.add_argument("--corner", default="tt")
    sub.add_argument("--temp", type=float, default=27.0)
    sub.add_argument("--crossings", required=True, help="the crossings' configuration")
    args = parser.parse_args()
    records = {"crossings": crossings, "mismatch": mismatch, "compare": compare, "model": model,
               "cdm": cdm, "domains": domains}
    try:
        status = records[args.record](args)
    except InputError as error:
        sys.exit(f"records: {error}")
    sys.exit(status)


if __name__ == "__main__":
    main()
