"""Parallel copies in an extracted netlist merged into one device with m, for simulation.

Magic extracts every finger as its own device, so the vco's replicas, eight stage halves wide,
would hold over a thousand devices and every bench on the drawn vco would run several times
slower. Devices whose terminals, model and every parameter agree are exact parallel copies, so
each such group becomes one line with m set to the group's total. Drain and source are put in
name order first, since alternate fingers are drawn both ways round. Fingers at a device's ends
have other diffusion areas than the inner ones and stay separate lines. Capacitors and every
other line pass through unchanged.

    python layout/merge.py build/extracted/vco.spice build/layout/vco_merged.spice
"""

import sys
from pathlib import Path


RESISTORS = {"rppd", "rsil", "rhigh"}


class MergeError(Exception):
    pass


def parse_device(line):
    """(name, nets, model, params) of an X line of four nets and a model; params keep their order."""
    words = line.split()
    fields = [word for word in words[1:] if "=" not in word]
    params = [word for word in words[1:] if "=" in word]
    if len(fields) != 5 or words[1 + len(fields):] != params:
        raise MergeError(f"not a four-terminal device line: {line!r}")
    for param in params:
        key, _, value = param.partition("=")
        if not key or not value:
            raise MergeError(f"a garbled parameter {param!r} in {line!r}")
    return words[0], tuple(fields[:4]), fields[4], params


SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def canonical(nets, params):
    """Drain and source in name order, with their areas and perimeters: a MOSFET of the kit's
    PSP model is symmetric, so alternate fingers, drawn source-drain and drain-source, match."""
    drain, gate, source, body = nets
    if drain <= source:
        return nets, params
    values = {}
    for param in params:
        key, _, value = param.partition("=")
        values[SWAPPED.get(key.lower(), key.lower())] = value
    result = []
    for param in params:
        key = param.partition("=")[0]
        result.append(f"{key}={values[key.lower()]}")
    return (source, gate, drain, body), result


def merge(text):
    """The netlist with exact parallel copies merged; returns (text, devices before, lines after)."""
    lines = text.splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise MergeError("no .subckt in the netlist")
    if any(line.startswith("+") for line in lines):
        raise MergeError("continuation lines are not read")

    groups, out, before = {}, [], 0
    for line in lines:
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            out.append(line)
            continue
        fields = [word for word in words[1:] if "=" not in word]
        if len(fields) == 4 and fields[3].lower() in RESISTORS:
            out.append(line)
            continue
        name, nets, model, params = parse_device(line)
        multiplier = 1.0
        kept = []
        for param in params:
            key, _, value = param.partition("=")
            if key.lower() == "m":
                try:
                    multiplier = float(value)
                except ValueError:
                    raise MergeError(f"m is not a number in {line!r}") from None
            else:
                kept.append(param)
        nets, kept = canonical(nets, kept)
        key = (nets, model.lower(), tuple(kept))
        if key not in groups:
            groups[key] = [name, 0.0]
            out.append(key)
        groups[key][1] += multiplier
        before += multiplier

    text_out = []
    for item in out:
        if isinstance(item, tuple):
            name, count = groups[item]
            nets, model, params = item
            words = [name, *nets, model, *params]
            if count != 1:
                words.append(f"m={count:g}")
            text_out.append(" ".join(words))
        else:
            text_out.append(item)
    return "\n".join(text_out) + "\n", before, len(groups)


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).write_text(text)
    print(f"{source}: {before:g} devices in {after} lines")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge.py EXTRACTED MERGED")
    try:
        sys.exit(main(sys.argv[1], sys.argv[2]))
    except (MergeError, OSError) as error:
        sys.exit(f"merge.py: {error}")
