#!/usr/bin/env python3
# Finger merge of an extracted netlist

import argparse
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INPUT = os.path.join(ROOT, "build", "extracted", "integrator.spice")
OUTPUT = os.path.join(ROOT, "build", "extracted", "integrator_merged.spice")

SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$", re.IGNORECASE)
TRANSISTOR = re.compile(r"__[np]fet_")
MIM = re.compile(r"__cap_mim_")


class ParseError(Exception):
    pass


class Transistor:
    def __init__(self, name, drain, gate, source, bulk, model, params):
        self.name = name
        self.drain = drain
        self.gate = gate
        self.source = source
        self.bulk = bulk
        self.model = model
        self.params = [(key, value) for key, value in params if key != "nf"]
        self.fingers = int(number(dict(params).get("nf", "1")))
        self.widths = {self.finger_width()}

    def key(self):
        fixed = tuple((name, value) for name, value in self.params if name not in SUMMED)
        return (self.model, self.gate, self.bulk, frozenset((self.drain, self.source)), fixed)

    def absorb(self, other):
        values = dict(self.params)
        extra = {name: number(value) for name, value in other.params if name in SUMMED}

        # swap the junctions of a finger drawn the other way round
        if other.drain != self.drain:
            extra["ad"], extra["as"] = extra.get("as", 0.0), extra.get("ad", 0.0)
            extra["pd"], extra["ps"] = extra.get("ps", 0.0), extra.get("pd", 0.0)

        for name in SUMMED:
            if name in values:
                values[name] = format_number(number(values[name]) + extra.get(name, 0.0))
        self.params = [(name, values[name]) for name, _ in self.params]
        self.fingers += other.fingers
        self.widths.add(other.finger_width())

    def finger_width(self):
        return number(dict(self.params)["w"]) / self.fingers

    def card(self):
        # Give the finger count, because the kit's models treat a device with no nf as one
        # wide finger, which read the integrator gain 1.7 dB above the unmerged netlist.
        params = self.params + ([("nf", str(self.fingers))] if self.fingers > 1 else [])
        params = " ".join(f"{name}={value}" for name, value in params)
        return f"{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {self.model} {params}"


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def format_number(value):
    return f"{value:.10g}"


def cards(lines):
    """Cards with their first line number, continuation lines joined."""
    joined = []
    for index, line in enumerate(lines, 1):
        text = line.rstrip("\n")
        if text.startswith("+"):
            if not joined:
                raise ParseError(index, text, "continuation with no card before it")
            joined[-1][1] += " " + text[1:].strip()
        else:
            joined.append([index, text])
    return joined


def parse_instance(fields):
    """Nodes, model and parameters of an X card."""
    params = []
    positional = []
    for field in fields[1:]:
        if "=" in field:
            name, _, value = field.partition("=")
            if not name or not value:
                raise ValueError(f"bad parameter {field}")
            params.append((name.lower(), value))
        elif params:
            raise ValueError(f"{field} after the parameters")
        else:
            positional.append(field)
    if len(positional) < 2:
        raise ValueError("no nodes or no model")
    return positional[:-1], positional[-1], params


def merge(lines):
    """Merged lines, counts (transistors before and after, MIM devices, capacitors) and the
    merged transistors whose fingers differ in width."""
    output = []
    groups = {}
    counts = {"transistors": 0, "merged": 0, "mim": 0, "capacitors": 0}
    subckt = None

    for line_number, text in cards(lines):
        stripped = text.strip()
        fields = stripped.split()
        try:
            # comments, blank lines and subcircuit bounds
            if not fields or stripped.startswith("*"):
                output.append(text)
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                subckt = fields[1]
                output.append(text)
                continue
            if keyword in (".ends", ".end"):
                subckt = None
                output.append(text)
                continue

            # capacitors as extracted
            if keyword.startswith("c"):
                if len(fields) != 4 or "$" in stripped:
                    raise ValueError("a capacitor needs a name, two nodes and a value")
                number(fields[3])
                counts["capacitors"] += 1
                output.append(text)
                continue

            if not keyword.startswith("x"):
                raise ValueError("only X devices and C capacitors are expected")
            nodes, model, params = parse_instance(fields)

            # MIM devices as extracted
            if MIM.search(model):
                if len(nodes) != 2:
                    raise ValueError(f"{model} needs two nodes")
                counts["mim"] += 1
                output.append(text)
                continue

            if not TRANSISTOR.search(model) or len(nodes) != 4:
                raise ValueError(f"{model} is neither a MOSFET with four nodes nor a MIM device")
            names = [name for name, _ in params]
            if len(set(names)) != len(names) or "m" in names or "l" not in names or "w" not in names:
                raise ValueError("a transistor needs one w and one l, and no m")
            for name, value in params:
                if name in SUMMED:
                    number(value)
            transistor = Transistor(fields[0], *nodes, model, params)
        except (ValueError, IndexError) as error:
            raise ParseError(line_number, text, str(error)) from None

        # merge fingers into the first of their group
        counts["transistors"] += 1
        key = (subckt, transistor.key())
        if key in groups:
            groups[key].absorb(transistor)
            continue
        groups[key] = transistor
        counts["merged"] += 1
        output.append(transistor)

    lines_out = [item.card() if isinstance(item, Transistor) else item for item in output]
    uneven = [item.name for item in groups.values() if max(item.widths) - min(item.widths) > 1e-6 * max(item.widths)]
    return lines_out, counts, uneven


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the fingers of each transistor in an extracted netlist.")
    parser.add_argument("input", nargs="?", default=INPUT)
    parser.add_argument("output", nargs="?", default=OUTPUT)
    args = parser.parse_args(argv)

    with open(args.input) as handle:
        lines = handle.readlines()
    try:
        merged, counts, uneven = merge(lines)
    except ParseError as error:
        line_number, text, reason = error.args
        print(f"merge_fingers: {args.input}:{line_number}: cannot parse '{text.strip()}': {reason}", file=sys.stderr)

        # drop an older merged netlist, so that no check simulates it
        if os.path.exists(args.output):
            os.remove(args.output)
        return 1

    # mark the title line, which Magic writes as a comment
    if merged and merged[0].startswith("*"):
        merged[0] += ", fingers merged"
    with open(args.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")

    print(f"merge_fingers: {counts['transistors']} transistors merged into {counts['merged']}, "
          f"{counts['mim']} MIM devices and {counts['capacitors']} capacitors kept, "
          f"wrote {os.path.relpath(args.output)}")

    # warn of fingers that nf cannot describe exactly
    if uneven:
        print(f"merge_fingers: warning: fingers of unequal width in {', '.join(uneven)}, simulated at their mean width")
    return 0


if __name__ == "__main__":
    sys.exit(main())
