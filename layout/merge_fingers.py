#!/usr/bin/env python3
"""Merge parallel transistor fingers in an extracted netlist."""

import argparse
import re
import sys
from decimal import Decimal, InvalidOperation

TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
KEPT_DEVICES = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")
KNOWN = {"w", "l", "ad", "as", "pd", "ps", "ng", "pre_layout"}
SCALES = {"t": "1e12", "g": "1e9", "meg": "1e6", "k": "1e3", "m": "1e-3", "u": "1e-6",
          "n": "1e-9", "p": "1e-12", "f": "1e-15", "a": "1e-18", "": "1"}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)


class MergeError(ValueError):
    pass


def value(text):
    """SPICE number with an optional scale suffix, exactly."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"not a number: {text}")
    try:
        return Decimal(match[1]) * Decimal(SCALES[(match[2] or "").lower()])
    except InvalidOperation:
        raise ValueError(f"not a number: {text}") from None


def scaled(number, unit):
    """Number written in micro or pico units."""
    text = format((number / Decimal(SCALES[unit])).normalize(), "f")
    return text + unit


def logical_lines(text):
    """Join continuation lines, keeping the number of each first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines or lines[-1][1].startswith("*") or not lines[-1][1].strip():
                raise MergeError(f"line {number}: continuation with nothing to continue: {line}")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


class Transistor:
    def __init__(self, number, line, fields):
        self.number, self.line = number, line
        self.name = fields[0]
        self.drain, self.gate, self.source, self.bulk = fields[1:5]
        self.model = fields[5]
        self.order, self.parameters = [], {}
        for field in fields[6:]:
            key, equals, text = field.partition("=")
            key = key.lower()
            if not equals or key not in KNOWN or key in self.parameters:
                raise MergeError(f"line {number}: parameter {field!r} not understood: {line}")
            try:
                self.parameters[key] = (text, value(text))
            except ValueError as error:
                raise MergeError(f"line {number}: {error}: {line}") from None
            self.order.append(key)
        missing = [key for key in ("w", "l", "ad", "as", "pd", "ps") if key not in self.parameters]
        if missing:
            raise MergeError(f"line {number}: no {', '.join(missing)}: {line}")

        # Refuse zero areas, because the model then computes its own and the sum would differ
        if not all(self.parameters[key][1] > 0 for key in ("ad", "as", "pd", "ps")):
            raise MergeError(f"line {number}: zero junction area or perimeter: {line}")

    def key(self):
        """Fingers with the same key are in parallel."""
        ends = tuple(sorted((self.drain, self.source)))
        return (self.model, ends, self.gate, self.bulk, self.parameters["l"][1],
                self.parameters.get("pre_layout", ("", None))[1])

    def fingers(self):
        return self.parameters.get("ng", ("1", Decimal(1)))[1]


def merged_line(group):
    """One instance for a group of parallel fingers."""
    first = group[0]
    if len(group) == 1:
        return first.line
    totals = {key: Decimal(0) for key in SUMMED}
    fingers = Decimal(0)
    for finger in group:
        flipped = finger.drain != first.drain
        for key in SUMMED:
            # Take a reversed finger's drain side as the merged source side
            own = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if flipped else key
            totals[key] += finger.parameters[own][1]
        fingers += finger.fingers()

    # Give w as the total of all fingers. The kit's subcircuit takes w/ng as one
    # finger's width and, when as is given, passes ad/as/pd/ps through unscaled.
    units = {"w": "u", "pd": "u", "ps": "u", "ad": "p", "as": "p"}
    fields = [first.name, first.drain, first.gate, first.source, first.bulk, first.model]
    for key in first.order if "ng" in first.order else [*first.order, "ng"]:
        if key in SUMMED:
            fields.append(f"{key}={scaled(totals[key], units[key])}")
        elif key == "ng":
            fields.append(f"ng={fingers}")
        else:
            fields.append(f"{key}={first.parameters[key][0]}")
    return " ".join(fields)


def merge(text):
    """Merged netlist text and counts of what was read and written."""
    entries, groups = [], {}
    counts = {"transistors": 0, "merged": 0, "capacitors": 0, "kept": 0}
    for number, line in logical_lines(text):
        stripped = line.strip()
        fields = stripped.split()
        lower = stripped.lower()

        # Keep blank lines, comments and subcircuit cards
        if not stripped or stripped.startswith("*") or re.match(r"\.(subckt|ends|global)\b", lower):
            entries.append(line)
            continue

        # Keep wiring capacitors
        if lower.startswith("c"):
            if len(fields) != 4:
                raise MergeError(f"line {number}: capacitor not understood: {line}")
            try:
                value(fields[3])
            except ValueError as error:
                raise MergeError(f"line {number}: {error}: {line}") from None
            entries.append(line)
            counts["capacitors"] += 1
            continue

        # Keep other kit devices
        if lower.startswith("x") and len(fields) >= 4 and fields[3].lower() in KEPT_DEVICES:
            entries.append(line)
            counts["kept"] += 1
            continue

        # Group transistors by terminals, model and length
        if lower.startswith("x") and len(fields) >= 6 and fields[5].lower() in TRANSISTORS:
            transistor = Transistor(number, line, fields)
            counts["transistors"] += 1
            group = groups.setdefault(transistor.key(), [])
            if not group:
                entries.append(group)
            group.append(transistor)
            continue

        raise MergeError(f"line {number}: not understood: {line}")

    lines = [merged_line(entry) if isinstance(entry, list) else entry for entry in entries]
    counts["merged"] = len(groups)
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", help="flat netlist from signoff extract")
    parser.add_argument("target", help="merged netlist to write")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            text, counts = merge(handle.read())
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1

    with open(args.target, "w") as handle:
        handle.write(text)
    print(f"merge_fingers: {counts['transistors']} transistors into {counts['merged']}, "
          f"{counts['capacitors']} capacitors and {counts['kept']} other devices kept, "
          f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
