"""Parallel-unit merge of an extracted netlist.

Magic extracts every drawn unit of an array as its own transistor, which
makes the whole-driver transients several times slower than the schematic.
This writes the same circuit with each set of equal parallel transistors as
one instance with m=N mult=N, the form the kit needs for the mismatch of an
N-unit array, and drops dummies whose four terminals share one net.
Junction areas and perimeters are summed over the set and given per unit,
so the node capacitances are kept. Capacitors and resistors pass unchanged.

    python3 -m mysdra.merge build/extracted/mult.spice build/merged/mult.spice
"""
import re
import sys
from collections import OrderedDict

TRANSISTOR = re.compile(r"sky130_fd_pr__[np]fet_")
JUNCTION = ("ad", "as", "pd", "ps")


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """Join continuation lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_transistor(line):
    """Name, terminals, model and parameters of one transistor line."""
    words = line.split()
    if len(words) < 6:
        raise NetlistError(f"short transistor line: {line}")
    name, drain, gate, source, body, model = words[:6]
    parameters = OrderedDict()
    for word in words[6:]:
        if "=" not in word:
            raise NetlistError(f"unparsed word {word!r} in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"transistor without {key}: {line}")
    if "m" in parameters or "mult" in parameters:
        raise NetlistError(f"transistor already multiplied: {line}")
    return name, [drain, gate, source, body], model, parameters


def canonical(terminals, parameters):
    """Drain and source in name order, junctions swapped with them."""
    drain, gate, source, body = terminals
    parameters = OrderedDict(parameters)
    if drain > source:
        drain, source = source, drain
        parameters["ad"], parameters["as"] = parameters.get("as", "0"), parameters.get("ad", "0")
        parameters["pd"], parameters["ps"] = parameters.get("ps", "0"), parameters.get("pd", "0")
    return [drain, gate, source, body], parameters


def number(text):
    return float(text)


def merge(text):
    """Return the merged netlist and a count of what changed."""
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    others = []
    dummies = 0
    units = 0
    position = None
    for line in lines:
        words = line.split()
        if words and words[0][0] in "Xx" and len(words) > 5 and TRANSISTOR.match(words[5]):
            name, terminals, model, parameters = parse_transistor(line)
            units += 1
            if len(set(terminals)) == 1:
                dummies += 1
                continue
            terminals, parameters = canonical(terminals, parameters)
            shape = tuple((key, value) for key, value in parameters.items() if key not in JUNCTION)
            key = (model, tuple(terminals), shape)
            if key not in groups:
                groups[key] = {"name": name, "count": 0, "junction": dict.fromkeys(JUNCTION, 0.0)}
            group = groups[key]
            group["count"] += 1
            for item in JUNCTION:
                group["junction"][item] += number(parameters.get(item, "0"))
            if position is None:
                position = len(others)
        else:
            others.append(line)
    if position is None:
        raise NetlistError("no transistor in the netlist")
    merged = []
    for (model, terminals, shape), group in groups.items():
        count = group["count"]
        words = [group["name"], *terminals, model]
        words += [f"{item}={group['junction'][item] / count:.6g}" for item in JUNCTION]
        words += [f"{key}={value}" for key, value in shape]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        merged.append(" ".join(words))
    result = others[:position] + merged + others[position:]
    summary = {"units": units, "dummies": dummies, "instances": len(merged)}
    return "\n".join(result) + "\n", summary


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m mysdra.merge EXTRACTED MERGED")
    source, target = arguments
    with open(source) as handle:
        text, summary = merge(handle.read())
    with open(target, "w") as handle:
        handle.write(text)
    print(f"merge: {source}: {summary['units']} transistors, {summary['dummies']} dummies dropped, "
          f"{summary['instances']} instances written to {target}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (NetlistError, OSError) as error:
        raise SystemExit(f"merge: error: {error}")
