"""PWL data sources of a code stream, one source a data pin, for the core decks."""

EDGE = "50p"
THERMOMETER = 15


def bit_streams(codes):
    """Thermometer and binary pin levels for each code."""
    streams = {}
    for unit in range(THERMOMETER):
        streams[f"d_t{unit}"] = [1 if unit < code // 4 else 0 for code in codes]
    streams["d_b1"] = [(code >> 1) & 1 for code in codes]
    streams["d_b0"] = [code & 1 for code in codes]
    return streams


def pwl_points(levels):
    """Corner points of one record of a bit stream, periodic, each edge starting on its sample."""
    points = [("0", levels[-1])]
    if levels[0] != levels[-1]:
        points.append((EDGE, levels[0]))
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            points.append((f"{index}*tsample", levels[index - 1]))
            points.append((f"{index}*tsample+{EDGE}", levels[index]))
    points.append((f"{len(levels)}*tsample", levels[-1]))
    return points


def source_line(name, levels):
    words = [f"{{{time}}} {{{level}*vdd}}" for time, level in pwl_points(levels)]
    lines = [f"v{name} {name}_src 0 pwl("]
    for start in range(0, len(words), 6):
        lines.append("+ " + " ".join(words[start:start + 6]))
    lines.append("+ ) td={tlaunch} r=0")
    return "\n".join(lines)
