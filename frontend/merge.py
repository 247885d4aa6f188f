"""Parallel MOS fingers of an extracted netlist merged into one device each.

Magic extracts every finger as a device of its own, so the rail clamp's 80 fingers become 80 PSP
instances and the whole front end simulates about three times slower. Fingers with the same
model, length and nets (drain and source in either order) are one device of the summed width
with ng fingers and the summed junction areas and perimeters. Every other line is kept as it is.

python3 -m frontend.merge IN.spice OUT.spice
"""
import argparse
import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class NetlistError(ValueError):
    """A netlist that can't be merged safely."""


def value(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"unreadable number {text!r}")
    number = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return number * SCALE.get(suffix, 1.0)


def parse_device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MOS_MODELS:
        return None
    parameters = OrderedDict()
    for field in fields[6:]:
        if "=" not in field:
            raise NetlistError(f"positional field {field!r} in {line!r}")
        key, text = field.split("=", 1)
        parameters[key.lower()] = text
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError(f"no w or l in {line!r}")
    for key in SUMMED + ("l", "ng"):
        if key in parameters:
            value(parameters[key])
    if "m" in parameters and value(parameters["m"]) != 1:
        raise NetlistError(f"a multiplier in {line!r}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], parameters


def merge_lines(lines):
    """The netlist's lines with parallel fingers merged, inside each subcircuit."""
    out = []
    groups = None
    order = []

    def flush():
        for key in order:
            out.append(merged_line(groups[key]))

    for number, line in enumerate(lines, start=1):
        stripped = line.strip()
        if stripped.startswith("+"):
            raise NetlistError(f"line {number}: continuation lines are not read")
        lower = stripped.lower()
        if lower.startswith(".subckt"):
            if groups is not None:
                raise NetlistError(f"line {number}: nested .subckt")
            groups, order = {}, []
            out.append(line)
            continue
        if lower.startswith(".ends"):
            if groups is None:
                raise NetlistError(f"line {number}: .ends without .subckt")
            flush()
            groups = None
            out.append(line)
            continue
        device = parse_device(stripped) if groups is not None else None
        if device is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        # drain and source are interchangeable, with their areas and perimeters
        if source < drain:
            drain, source = source, drain
            parameters = swap_junctions(parameters)
        kept = tuple((k, v) for k, v in parameters.items() if k not in SUMMED + ("ng", "l"))
        key = (model, drain, gate, source, bulk, value(parameters["l"]), kept)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((name, drain, gate, source, bulk, model, parameters))
    if groups is not None:
        raise NetlistError("a .subckt without .ends")
    return out


def swap_junctions(parameters):
    swapped = OrderedDict(parameters)
    for drain_key, source_key in (("ad", "as"), ("pd", "ps")):
        if drain_key in parameters or source_key in parameters:
            swapped[drain_key] = parameters.get(source_key, "0")
            swapped[source_key] = parameters.get(drain_key, "0")
    return swapped


def merged_line(devices):
    name, drain, gate, source, bulk, model, parameters = devices[0]
    if len(devices) == 1:
        fields = [name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in parameters.items()]
        return " ".join(fields)
    total = OrderedDict(parameters)
    for key in SUMMED:
        if key in parameters:
            total[key] = f"{sum(value(device[6].get(key, '0')) for device in devices):.6g}"
    fingers = sum(int(round(value(device[6].get("ng", "1")))) for device in devices)
    total["ng"] = str(fingers)
    fields = [name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in total.items()]
    return " ".join(fields)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist")
    parser.add_argument("output")
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as handle:
            lines = handle.read().splitlines()
        if not any(line.strip().lower().startswith(".subckt") for line in lines):
            raise NetlistError("no .subckt")
        merged = merge_lines(lines)
    except (OSError, NetlistError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_device(line.strip()))
    after = sum(1 for line in merged if parse_device(line.strip()))
    print(f"merge: {args.netlist}: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
