"""Magic's extraction of the drawn core with its fingers combined, which every run simulates.

Magic extracts every finger of a multi-finger transistor as a device of its own, about 1400 in
one core_path. Fingers that join the same four nets and have the same width, length, junction
areas and perimeters are the same device in parallel, so they become one instance with the
kit's multiplier m, which scales every current and charge of the model exactly. Edge fingers,
whose junctions differ, stay apart. Wiring capacitors and every other line are kept as written.

Without mismatch the combined netlist is the same circuit: on the extracted core at tt it gave
the tripler bench's figures to every printed digit in a fifth of the time. With mismatch it is
the kit's own sampling of a device with m. Its mismatch model (the sg13_lv subcircuits with
mismatch) draws once for the instance, with the threshold and mobility-factor spread scaled by
1/sqrt(m W L), which is the spread of the mean of m fingers drawn apart, while the width and
length draws keep the spread of one finger. A combined device therefore varies as much as its
fingers drawn apart in threshold and mobility, and up to sqrt(m) times more in width and length,
so a mismatch sample of the combined netlist is wider than one of Magic's fingers drawn apart.
"""

TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = ("as", "ad", "ps", "pd")


def device(tokens):
    """(nets, model, parameters) of a kit transistor line, or None for any other line."""
    if len(tokens) < 6 or tokens[0][0] not in "Xx" or tokens[5] not in TRANSISTORS:
        return None
    if not all("=" in token for token in tokens[6:]):  # a trailing comment: kept as written
        return None
    parameters = dict(token.split("=", 1) for token in tokens[6:])
    if "m" in parameters or "ng" in parameters or not all(key in parameters for key in JUNCTIONS):
        return None
    return tokens[1:5], tokens[5], parameters


def oriented(nets, parameters):
    """Drain and source in a fixed order, with their junctions: the model is symmetric."""
    drain, gate, source, bulk = nets
    own = (drain, parameters["ad"], parameters["pd"])
    other = (source, parameters["as"], parameters["ps"])
    if other < own:
        own, other = other, own
    return (own[0], gate, other[0], bulk), {"ad": own[1], "pd": own[2], "as": other[1], "ps": other[2]}


def joined(lines):
    """The lines with continuation lines joined to the line that they continue."""
    whole = []
    for line in lines:
        if line.startswith("+") and whole:
            whole[-1] += " " + line[1:].strip()
        else:
            whole.append(line)
    return whole


def combine(lines):
    """The lines with every group of parallel, identical fingers written once with m."""
    result, groups, circuit = [], {}, ""
    for line in joined(lines):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            circuit = tokens[1]
        found = device(tokens)
        if not found:
            result.append(line)
            continue
        nets, model, parameters = found
        nets, junctions = oriented(nets, parameters)
        rest = {key: value for key, value in parameters.items() if key not in JUNCTIONS}
        key = (circuit, nets, model, tuple(sorted(junctions.items())), tuple(sorted(rest.items())))
        if key not in groups:
            groups[key] = [tokens[0], 0]
            result.append(key)
        groups[key][1] += 1
    written = []
    for item in result:
        if isinstance(item, str):
            written.append(item)
            continue
        _, nets, model, junctions, rest = item
        name, count = groups[item]
        words = [name, *nets, model, *(f"{key}={value}" for key, value in (*junctions, *rest))]
        written.append(" ".join(words + ([f"m={count}"] if count > 1 else [])))
    fingers = sum(count for _, count in groups.values())
    return written, fingers, len(groups)


def write(netlist, folder):
    """The combined copy of netlist in folder, which every run simulates."""
    lines, fingers, devices = combine(netlist.read_text().splitlines())
    target = folder / "cells.fingers.spice"
    header = (f"* Written by lotrim.fingers from {netlist.name}: {fingers} transistor fingers "
              f"as {devices} instances with m")
    target.write_text("\n".join([header, *lines]) + "\n")
    return target
