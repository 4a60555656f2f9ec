"""Extracted fingers merged into multiplied devices"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
FINGER_KEYS = ("w", "l", "ad", "as", "pd", "ps")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class BadNetlist(Exception):
    pass


def number(text):
    """Value of a SPICE number such as 2.5u."""
    try:
        if text[-1].lower() in SUFFIXES:
            return float(text[:-1]) * SUFFIXES[text[-1].lower()]
        return float(text)
    except (ValueError, IndexError):
        raise BadNetlist(f"'{text}' is not a number") from None


def parameters(words, where):
    found = {}
    for word in words:
        if "=" not in word:
            raise BadNetlist(f"{where}: '{word}' is not a key=value pair")
        key, value = word.split("=", 1)
        found[key.lower()] = value
    return found


def subcircuit(path):
    """Name, header line and body lines of the one subcircuit in a netlist."""
    path = Path(path)
    if not path.is_file():
        raise BadNetlist(f"{path}: no such file")
    lines = path.read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BadNetlist(f"{path}: expected exactly one .subckt ... .ends")
    header = lines[starts[0]]
    return header.split()[1], lines[:starts[0]], header, lines[starts[0] + 1:ends[0]], lines[ends[0]:]


def mos_line(line):
    """Terminals, model and parameters of a MOS instance line, or None for another element."""
    words = line.split()
    if len(words) < 6 or words[5] not in MOS_MODELS or not words[0].upper().startswith("X"):
        return None
    return words[1:5], words[5], words[6:]


def signature(model, drain, gate, source, bulk, length, finger):
    """What identifies a schematic device: its nets, with drain and source unordered, and its finger."""
    return (model, frozenset((drain, source)), gate, bulk, round(length * 1e9), round(finger * 1e9))


def schematic_instances(path):
    """Finger count of every schematic instance, listed under its device signature.

    Each instance line is one mismatch draw, whatever its m, because copies made with m share
    the draw of their line.
    """
    _, _, _, body, _ = subcircuit(path)
    instances = defaultdict(list)
    for line in body:
        parsed = mos_line(line)
        if parsed is None:
            continue
        (drain, gate, source, bulk), model, words = parsed
        values = parameters(words, line)
        fingers = int(number(values.get("ng", "1")))
        copies = int(number(values.get("m", "1")))
        key = signature(model, drain, gate, source, bulk, number(values["l"]), number(values["w"]) / fingers)
        instances[key].append(fingers * copies)
    return instances


def mean_value(texts):
    """One value for a parameter of several fingers: the text itself where all agree, else the mean."""
    if len(set(texts)) == 1:
        return texts[0]
    return f"{sum(number(text) for text in texts) / len(texts):.6g}"


def merge(extracted, schematic):
    """Netlist text in which the fingers of each schematic instance become one multiplied device."""
    name, before, header, body, after = subcircuit(extracted)
    instances = schematic_instances(schematic)

    # Sort the fingers by the schematic device that they belong to
    fingers = defaultdict(list)
    kept = []
    for line in body:
        parsed = mos_line(line)
        if parsed is None:
            kept.append(line)
            continue
        (drain, gate, source, bulk), model, words = parsed
        values = parameters(words, line)
        missing = [key for key in FINGER_KEYS if key not in values]
        if missing:
            raise BadNetlist(f"{name}: '{line}' has no {', '.join(missing)}")
        if "m" in values or "ng" in values:
            raise BadNetlist(f"{name}: '{line}' is already more than one finger")
        unknown = sorted(set(values) - set(FINGER_KEYS) - {"pre_layout"})
        if unknown:
            raise BadNetlist(f"{name}: '{line}' has {', '.join(unknown)}, which the merge would drop")

        # Put the drain and source in one order, so that a mirrored finger joins its twin
        if drain > source:
            drain, source = source, drain
            values["ad"], values["as"], values["pd"], values["ps"] = values["as"], values["ad"], values["ps"], values["pd"]
        key = signature(model, drain, gate, source, bulk, number(values["l"]), number(values["w"]))
        if key not in instances and drain != source:
            raise BadNetlist(f"{name}: '{line}' matches no device of the schematic")
        fingers[key].append((model, drain, gate, source, bulk, values))

    # Give each schematic instance one device line, and so one mismatch draw, with its finger count
    # as m and the mean junction geometry of its share of the fingers, which keeps every area and
    # perimeter of the drawing. A finger with its drain on its source (an end dummy) has no instance
    # and is kept as one line.
    merged = []
    for key, group in fingers.items():
        counts = instances.get(key, [len(group)])
        if sum(counts) != len(group):
            raise BadNetlist(f"{name}: {len(group)} fingers of {group[0][0]} {' '.join(group[0][1:5])} against "
                             f"{sum(counts)} in the schematic's {len(counts)} instances")
        start = 0
        for count in counts:
            share = group[start:start + count]
            start += count
            model, drain, gate, source, bulk, _ = share[0]
            settings = " ".join(f"{item}={mean_value([values[item] for *_, values in share])}" for item in FINGER_KEYS)
            merged.append(f"XF{len(merged)} {drain} {gate} {source} {bulk} {model} {settings} m={count} pre_layout=0")

    total = sum(len(group) for group in fingers.values())
    text = before + [header] + merged + kept + after
    return "\n".join(text) + "\n", total, len(merged)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted cell into multiplied devices")
    parser.add_argument("extracted", help="netlist written by signoff extract")
    parser.add_argument("schematic", help="the cell's schematic netlist, which gives the mismatch instances")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        text, total, devices = merge(args.extracted, args.schematic)
    except (BadNetlist, KeyError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    print(f"{args.output}: {total} fingers merged into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
