"""Merge the parallel fingers of an extracted netlist into multi-finger devices."""

import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

MOS = re.compile(r"^(sg13_(lv|hv)_[np]mos)$")
SUMMED = ("w", "ad", "as", "pd", "ps")


class NetlistError(Exception):
    pass


def value(text):
    """A SPICE number with its scale suffix, in SI units."""
    scales = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    return float(match[1]) * scales.get(match[2] or "", 1.0)


def parse_device(line):
    """Split a MOS instance into its nodes, model and parameters, or None for any other line."""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() != "x" or not MOS.match(words[5]):
        return None
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"parameter without a value in: {line}")
        key, text = word.split("=", 1)
        parameters[key.lower()] = text
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"device without {key}: {line}")
    return words[0], tuple(words[1:5]), words[5], parameters


def merge(lines):
    """Return the lines with every set of parallel MOS fingers written as one device."""
    groups = OrderedDict()
    output = []
    inside = False
    for line in lines:
        lowered = line.strip().lower()
        if lowered.startswith("+"):
            raise NetlistError("continuation lines are not expected in an extracted netlist")
        if lowered.startswith(".subckt"):
            inside = True
        device = parse_device(line) if inside else None
        if device is None:
            if lowered.startswith(".ends"):
                output.extend(write(groups))
                groups.clear()
                inside = False
            output.append(line.rstrip("\n"))
            continue
        name, (drain, gate, source, bulk), model, parameters = device

        # Put drain and source in one order, since a finger may be drawn either way round.
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in parameters and second in parameters:
                    parameters[first], parameters[second] = parameters[second], parameters[first]
        others = tuple((key, text) for key, text in parameters.items() if key not in SUMMED and key != "ng")
        key = (drain, gate, source, bulk, model, others)
        fingers = int(value(parameters.get("ng", "1")))
        if key not in groups:
            groups[key] = {"name": name, "ng": 0, **{field: 0.0 for field in SUMMED}}
        group = groups[key]
        group["ng"] += fingers
        for field in SUMMED:
            group[field] += value(parameters.get(field, "0"))
    if groups:
        raise NetlistError("devices outside a closed .subckt")
    return output


def write(groups):
    """The merged devices of one subcircuit, one line each."""
    lines = []
    for (drain, gate, source, bulk, model, others), group in groups.items():
        words = [group["name"], drain, gate, source, bulk, model]
        words += [f"w={group['w'] * 1e6:.6g}u"]
        words += [f"{key}={text}" for key, text in others]
        words += [f"ng={group['ng']}"]
        words += [f"ad={group['ad'] * 1e12:.6g}p", f"as={group['as'] * 1e12:.6g}p",
                  f"pd={group['pd'] * 1e6:.6g}u", f"ps={group['ps'] * 1e6:.6g}u"]
        lines.append(" ".join(words))
    return lines


def main():
    parser = argparse.ArgumentParser(description="merge the parallel fingers of an extracted netlist")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args()
    try:
        lines = args.source.read_text().splitlines()
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 2
    before = sum(parse_device(line) is not None for line in lines)
    after = sum(parse_device(line) is not None for line in merged)
    if before == 0:
        print(f"merge_fingers: no MOS device in {args.source}", file=sys.stderr)
        return 2
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text("\n".join(merged) + "\n")
    print(f"{args.source}: {before} fingers merged into {after} devices, written to {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
