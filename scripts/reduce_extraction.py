"""Reduce the extracted unit array for the macro's transient benches."""

import re
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_(?:lv|hv)_[np]mos)\s+(.*)$", re.IGNORECASE)
SUMMED = ("ad", "as", "pd", "ps")


class ReduceError(Exception):
    """An extracted netlist that cannot be reduced."""


def fail(message):
    raise ReduceError(message)


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                fail("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parameters(text):
    values = {}
    for word in text.split():
        if "=" not in word:
            fail(f"parameter without a value: {word}")
        key, value = word.split("=", 1)
        values[key.lower()] = value
    return values


def number(text):
    """A SPICE number with an SI suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        fail(f"not a number: {text}")
    value = float(match.group(1))
    if match.group(2) == "meg":
        return value * 1e6
    return value * scale.get(match.group(2), 1.0)


def reduce(text):
    """Drop devices with every terminal on one net, and join parallel fingers into one device.

    A device whose drain, gate, source and body share a net carries no current and adds no
    capacitance between nets, so dropping it is exact. Fingers with the same gate, body, length
    and finger width between the same two nets become one device of their total width with ng
    fingers and the sum of their junction areas and perimeters, which is how the schematic draws them.
    Returns the new text and the counts of devices read, dropped and written.
    """
    output = []
    groups = {}
    order = []
    read = dropped = 0
    for line in join_continuations(text):
        match = MOS.match(line)
        if not match:
            if line.lower().startswith(".ends"):
                for key in order:
                    output.append(joined_device(groups[key]))
            output.append(line)
            continue
        read += 1
        name, drain, gate, source, body, model, rest = match.groups()
        if drain == gate == source == body:
            dropped += 1
            continue
        values = parameters(rest)
        for key in ("w", "l"):
            if key not in values:
                fail(f"{name}: no {key}")
        if values.get("ng", "1") not in ("1", "1.0") or "m" in values:
            fail(f"{name}: already has fingers or a multiplier")
        key = (model.lower(), gate, body, frozenset((drain, source)), number(values["l"]), number(values["w"]))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, body), "model": model, "values": []}
            order.append(key)
        groups[key]["values"].append((drain, source, values))
    if read == 0:
        fail("no MOS devices found")
    if groups and not any(line.lower().startswith(".ends") for line in output):
        fail("no .ends line")
    return "\n".join(output) + "\n", read, dropped, len(order)


def joined_device(group):
    """One device for a group of fingers, its junctions summed on each of its two nets."""
    fingers = group["values"]
    drain, gate, source, body = group["nets"]
    first = fingers[0][2]
    width = sum(number(values["w"]) for _, _, values in fingers)
    junction = {("a", drain): 0.0, ("a", source): 0.0, ("p", drain): 0.0, ("p", source): 0.0}
    for finger_drain, finger_source, values in fingers:
        for kind in ("a", "p"):
            junction[(kind, finger_drain)] += number(values.get(f"{kind}d", "0"))
            junction[(kind, finger_source)] += number(values.get(f"{kind}s", "0"))
    words = [group["name"], drain, gate, source, body, group["model"], f"w={width:.6g}", f"l={first['l']}",
             f"ng={len(fingers)}"]
    if drain != source:
        words += [f"ad={junction[('a', drain)]:.6g}", f"as={junction[('a', source)]:.6g}",
                  f"pd={junction[('p', drain)]:.6g}", f"ps={junction[('p', source)]:.6g}"]
    for key, value in first.items():
        if key not in ("w", "l") + SUMMED:
            words.append(f"{key}={value}")
    return " ".join(words)


def main():
    if len(sys.argv) != 3:
        print("usage: reduce_extraction.py EXTRACTED OUTPUT", file=sys.stderr)
        sys.exit(2)
    source = Path(sys.argv[1])
    if not source.is_file():
        print(f"reduce_extraction: {source}: missing", file=sys.stderr)
        sys.exit(1)
    try:
        text, read, dropped, written = reduce(source.read_text())
    except ReduceError as error:
        print(f"reduce_extraction: {source}: {error}", file=sys.stderr)
        sys.exit(1)
    header = (f"* Generated by scripts/reduce_extraction.py from {source}: {read} devices read, "
              f"{dropped} with every terminal on one net dropped, fingers joined into {written}.\n")
    Path(sys.argv[2]).write_text(header + text)
    print(f"reduce_extraction: {read} devices, {dropped} dropped, {written} written to {sys.argv[2]}", flush=True)


if __name__ == "__main__":
    main()
