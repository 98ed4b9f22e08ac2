"""Finger merge of an extracted core cell"""

import argparse
import re
import sys
from pathlib import Path

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$")
RESISTOR = re.compile(r"r(ppd|high|sil)$")
SUMMED = ("w", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class MergeError(Exception):
    """An extracted netlist that cannot be merged."""


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match[1]) * SCALE[match[2]]


def merge(lines):
    """Lines of an extracted subcircuit with the parallel fingers of each MOS joined into one device.

    Magic writes one device for each finger of a PCell. Fingers with the same
    model, gate, bulk, length and other parameters, between the same two nets
    in either order, become one device with the summed width and junctions
    and ng set to the number of fingers, as the schematic draws it.
    """
    groups, order, kept = {}, [], []
    for line in lines:
        words = line.split()
        if not words or not words[0][0] in "Xx" or len(words) < 6 or not MOS.match(words[5]):
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        values = {}
        for word in words[6:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MergeError(f"{name}: {word!r} is not KEY=VALUE")
            values[key.lower()] = value
        if "w" not in values or "l" not in values:
            raise MergeError(f"{name}: no w or l")
        if values.get("m", "1") != "1":
            raise MergeError(f"{name}: m={values['m']} is not merged")
        ends = tuple(sorted((drain, source)))
        if (drain, source) != ends:
            values = {SWAPPED.get(key, key): value for key, value in values.items()}
        fingers = int(number(values.pop("ng", "1")))
        rest = tuple(sorted((key, value) for key, value in values.items() if key not in SUMMED))
        key = (model, gate, bulk, ends, rest)
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, **{field: 0.0 for field in SUMMED}}
            order.append(key)
        group = groups[key]
        group["fingers"] += fingers
        for field in SUMMED:
            group[field] += number(values.get(field, "0"))

    merged = []
    for key in order:
        model, gate, bulk, (drain, source), rest = key
        group = groups[key]
        sizes = " ".join(f"{field}={group[field]:.6g}" for field in SUMMED)
        others = " ".join(f"{field}={value}" for field, value in rest)
        merged.append(f"{group['name']} {drain} {gate} {source} {bulk} {model} {sizes} ng={group['fingers']} {others}".rstrip())

    # put the merged devices where the subcircuit's elements start
    start = next((index + 1 for index, line in enumerate(kept) if line.lower().startswith(".subckt")), None)
    if start is None:
        raise MergeError("no .subckt line")
    return kept[:start] + merged + kept[start:], len(merged), sum(group["fingers"] for group in groups.values())


def merge_resistors(lines):
    """Lines of an extracted subcircuit with parallel poly resistors joined into one device.

    Units of the same model, body, length and other parameters between the
    same two nets, in either order, become one device with the summed width,
    written where the first unit stood. A resistor with no partner is kept as
    it was. A resistor with both ends on one net (a dummy) carries no current
    and is left out: joined into one device between vdd and vdd it stopped the
    channel's operating point at code 63 at ff_1v32_85 from converging.
    """
    groups, members, kept, dummies = {}, {}, [], 0
    for line in lines:
        words = line.split()
        model = next((index for index, word in enumerate(words) if RESISTOR.match(word)), None)
        if not words or not words[0][0] in "Xx" or model is None or model < 3:
            kept.append(line)
            continue
        name, nodes = words[0], words[1:model]
        values = {}
        for word in words[model + 1:]:
            key, equals, value = word.partition("=")
            if not equals:
                raise MergeError(f"{name}: {word!r} is not KEY=VALUE")
            values[key.lower()] = value
        if "w" not in values or "l" not in values:
            raise MergeError(f"{name}: no w or l")
        if values.get("m", "1") != "1":
            raise MergeError(f"{name}: m={values['m']} is not merged")
        if nodes[0] == nodes[1]:
            dummies += 1
            continue
        width = number(values.pop("w"))
        rest = tuple(sorted(values.items()))
        key = (words[model], tuple(sorted(nodes[:2])), tuple(nodes[2:]), rest)
        if key not in groups:
            groups[key] = {"line": len(kept), "words": words, "model": model, "width": 0.0}
            members[key] = 0
            kept.append(line)
        groups[key]["width"] += width
        members[key] += 1

    for key, group in groups.items():
        if members[key] > 1:
            words, model = group["words"], group["model"]
            values = [word for word in words[model + 1:] if word.partition("=")[0].lower() != "w"]
            kept[group["line"]] = " ".join([*words[:model + 1], f"w={group['width']:.6g}", *values])
    return kept, len(groups), sum(members.values()), dummies


def main(argv=None):
    parser = argparse.ArgumentParser(description="Join the parallel MOS fingers and poly resistors of an extracted netlist.")
    parser.add_argument("source", type=Path)
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text = args.source.read_text()
        lines, devices, fingers = merge(text.splitlines())
        lines, resistors, units, dummies = merge_resistors(lines)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {args.source}: {error}", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    header = f"* generated by layout/merge_fingers.py from {args.source}: parallel fingers and resistors joined"
    args.target.write_text("\n".join([header, *lines]) + "\n")
    print(f"merge_fingers: {args.target}: {fingers} MOS fingers as {devices} devices, {units} resistors as {resistors}, {dummies} dummy resistors left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
