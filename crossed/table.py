#!/usr/bin/env python3
# Crossed-corner table

import csv
import datetime
import re
import sys
import tomllib
from pathlib import Path

START = ".. crossed table start"
END = ".. crossed table end"
STATUS = re.compile(r"^row (\S+), (met|missed|measured|not measured)[^:]*:? ?(.*)")


def load(path):
    """Read a configuration and the files it includes, in order."""
    with open(path, "rb") as stream:
        config = tomllib.load(stream)
    merged = {"corner": [], "bench": [], "spec": []}
    included = config.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        for key, entries in load(name).items():
            merged[key] += entries
    for key in merged:
        merged[key] += config.get(key, [])
    return merged


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def read_run(log):
    """Return the values, signoff's verdict of each row and the commit of one run."""
    values, verdicts, exit_code, commit = {}, {}, None, "an unrecorded commit"
    if not log.exists():
        return values, verdicts, "not run", commit
    for line in log.read_text().splitlines():
        if line.startswith("commit "):
            commit = line.split(" ", 1)[1]
        elif match := STATUS.match(line):
            verdicts[match.group(1)] = match.group(2), match.group(3)
        elif line.startswith("exit "):
            exit_code = line.split()[1]
    table = log.with_suffix("") / "spec" / "values.csv"
    if table.exists():
        with open(table, newline="") as stream:
            for record in csv.DictReader(stream):
                values[record["row"]] = float(record["value"])
    return values, verdicts, None if exit_code == "0" else f"exit {exit_code}", commit


def cell(row, values, verdicts):
    name = row["name"]
    if name not in values:
        return "**not measured**"
    text = f"{values[name]:.4g}"
    return f"**{text} miss**" if verdicts.get(name, ("",))[0] == "missed" else text


def describe(corner):
    passives = "/".join(corner.get(key, "typ") for key in ("res", "cap"))
    dvdd = corner.get("params", {}).get("dvdd", "")
    return [corner["name"], corner["process"], f"{corner['vdd']:.1f}", f"{dvdd:.2f}",
            f"{corner['temp']:g}", passives]


def list_table(title, header, body, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for entries in [header] + body:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}" for entry in entries[1:]]
    return lines


def main():
    config_path, out, document = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    config = load(config_path)
    benches = sorted(path.name for path in out.iterdir() if path.is_dir())

    # Take the crossings from this file alone, not from the included sign-off corners
    with open(config_path, "rb") as stream:
        corners = tomllib.load(stream)["corner"]

    # Collect every run's figures and verdicts
    runs = {}
    for bench in benches:
        for corner in corners:
            print(f"crossed table: reading {bench} at {corner['name']}")
            runs[bench, corner["name"]] = read_run(out / bench / f"{corner['name']}.log")

    # Build the figure table, row by row
    body, misses, faults = [], [], []
    rows = [row for row in config["spec"]
            if row["figure"].split(".")[0] in benches and not row.get("samples") and not row.get("stretch")]
    for row in rows:
        bench = row["figure"].split(".")[0]
        entries = [row["name"], limit_text(row)]
        for corner in corners:
            values, verdicts, fault, _ = runs[bench, corner["name"]]
            entries.append(cell(row, values, verdicts))
            verdict, words = verdicts.get(row["name"], (fault or "no verdict", ""))
            if verdict == "missed":
                misses.append(f"{row['name']} at {corner['name']}: {words}")
            elif row["name"] not in values:
                faults.append(f"{row['name']} at {corner['name']}: {verdict}, {words}")
        body.append(entries)
    header = ["Row", "Limit"] + [corner["name"] for corner in corners]
    figures = list_table("Figures by crossing (misses in bold)", header, body, [14, 10] + [8] * len(corners))

    # Describe the crossings
    header = ["Crossing", "Process", "vdd (V)", "dvdd (V)", "Temperature (C)", "Resistors/capacitors"]
    definitions = list_table("Crossings", header, [describe(corner) for corner in corners], [14, 8, 8, 8, 10, 14])

    # Date the run by its newest log and name the commit of its circuits
    logs = [out / bench / f"{corner['name']}.log" for bench in benches for corner in corners]
    newest = max(log.stat().st_mtime for log in logs if log.exists())
    day = datetime.datetime.fromtimestamp(newest, datetime.timezone.utc).strftime("%Y-%m-%d")
    # Group the testbenches by the commit their runs were made from
    commits = {}
    for bench in benches:
        for corner in corners:
            commit = runs[bench, corner["name"]][3]
            commits.setdefault(commit, set()).add(bench)
    parts = [f"commit {commit} ({', '.join(sorted(names))})" for commit, names in sorted(commits.items())]
    stamp = (f"The figures below were simulated until {day} from the schematics, benches and rows "
             f"of {' and '.join(parts)}.")

    # Replace the generated part of the document
    text = document.read_text()
    before, rest = text.split(START + "\n", 1)
    after = rest.split(END + "\n", 1)[1]
    block = [stamp, ""] + definitions + [""] + figures + [""]
    document.write_text(before + START + "\n\n" + "\n".join(block) + "\n" + END + "\n" + after)
    print(f"crossed table: {len(misses)} misses, {len(faults)} rows without a figure, written to {document}")
    for line in misses + faults:
        print(f"  {line}")


if __name__ == "__main__":
    main()
