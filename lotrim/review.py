import re
import sys
from collections import namedtuple

import numpy as np

from . import deck, devices, spectrum
from .bench import TRIM_FREQUENCY, Trim, say
from .deck import MAIN, SECOND, Run, Segment

# SIGNAL DEVICES OF PATH I
# Each group prints its worst Vds - Vdsat over the LO cycle while it conducts. The groups of
# the drawn core are found by model, gate net and one channel net, so that the schematic and
# the extraction, whose devices are renumbered finger by finger, give the same figures.
CORE_GROUPS = {
    "doubler": ("n", r"xcore_dbl_gate_[pn]", "xcore_dbl_drain"),
    "switch": ("n", r"sw_gate_[pn]", "xcore_dbl_drain"),
    "fold": ("p", "ib_fold", "x_[pn]"),
    "common_gate": ("p", "ib_cas", "s_[pn]"),
    "tuner_pair": ("n", r"sw_gate_[pn]|xtune_gate2_[pn]", r"xtune_xa[ms]_xl\d_src_[sx]"),
    "tuner_cascode": ("n", "ib_casc", r"xtune_xa[ms]_xl\d_tail"),
    "tuner_tail": ("n", "ib_tune", r"xtune_xa[ms]_xl\d_\w+"),  # any node of its leg
}
GAIN_STAGES = 5  # out_stage's gain stages x0 to x4; the output pair is x5
SPLIT_TAILS = 3  # stages x0 to x2 have a tail a side, x3 and x4 one tail a pair
COUPLED = (2, 3)  # gain-stage outputs with a quadrature coupler, G2 and G3
OUTPUT_GROUPS = {
    "sink": ["xkp", "xkn"],
    "gain_pair": [f"x{stage}{side}" for stage in range(GAIN_STAGES) for side in ("p", "n")],
    "gain_tail": [f"x{stage}t{side}" for stage in range(SPLIT_TAILS) for side in ("p", "n")]
    + [f"x{stage}t" for stage in range(SPLIT_TAILS, GAIN_STAGES)] + [f"xc{node}t" for node in COUPLED],
    "coupler_pair": [f"xc{node}{side}" for node in COUPLED for side in ("p", "n")],
    "output_pair": [f"x{GAIN_STAGES}p", f"x{GAIN_STAGES}n"],
    "output_tail": [f"x{GAIN_STAGES}t"],
}
CONDUCTING = 0.1  # share of its own peak current below which a device counts as off
TUNER_NET = re.compile(r"xtune_xa([ms])_xl(\d)_(\w+)")  # axis, leg bit and node of a tuner leg
SIDES = ("s", "x")  # straight and crossed side of a leg, as its pairs and cascodes are named
PROBE_PERIODS = 4

# One probed finger stands for every finger on the same nets: (path, kind, fingers probed, fingers in all, channel)
Member = namedtuple("Member", "path kind fingers total channel")


def groups(netlist):
    """{group: [Member]} of path I, from the netlist that the run simulates."""
    found = {}
    drawn = list(devices.flatten(devices.subcircuits(netlist.read_text()), "core_path"))
    for group, pattern in CORE_GROUPS.items():
        alike = {}
        for device in devices.find(drawn, *pattern):
            key = (device.kind, device.gate, device.channel)
            first, total = alike.get(key, (device, 0))
            alike[key] = (first, total + device.fingers)
        if not alike:
            raise KeyError(f"no device of group {group} in core_path")
        found[group] = [Member(f"xcp.{first.path}", first.kind, first.fingers, total, first.channel)
                        for first, total in alike.values()]
    for group, names in OUTPUT_GROUPS.items():
        found[group] = [Member(f"xout.{name}", "n", 1, 1, frozenset()) for name in names]
    return found


def probe_name(member, quantity):
    return f"@n.xdut.xpi.{member.path}.nsg13_lv_{member.kind}mos[{quantity}]"


def column(member, quantity):
    return re.sub(r"\W", "_", f"{member.path}_{quantity}")


def probed(found):
    return [(member, quantity) for members in found.values() for member in members for quantity in ("ids", "vds", "vdss")]


def probe_deck(run, corner, table, found):
    """The measurement deck with device currents, Vds and Vdsat of path I saved as well."""
    text = deck.text(run, corner, table)
    pairs = probed(found)
    saves = " ".join(probe_name(member, quantity) for member, quantity in pairs)
    lets = [f"let {column(member, quantity)} = {probe_name(member, quantity)}" for member, quantity in pairs]
    names = " ".join(column(member, quantity) for member, quantity in pairs)
    text = text.replace("\n.control\n", f"\n.save {saves}\n.control\n", 1)
    text = text.replace(f"wrdata {table} ", "\n".join(lets) + f"\nrusage all\nwrdata {table} {names} ", 1)
    return text


def leg(member, codes):
    """(axis, bit, selected, side) of the tuner leg that a member is part of, or None.

    The select gates of a leg are high only for a set magnitude bit, the straight pair's for a
    positive code and the crossed pair's for a negative one. side is the node that ties a pair
    or a cascode to one side, or None for a device of the whole leg such as its tail."""
    matches = [TUNER_NET.fullmatch(net) for net in sorted(member.channel)]
    matches = [match for match in matches if match]
    if not matches:
        return None
    axis, bit, _ = matches[0].groups()
    code = codes[MAIN["i"] if axis == "m" else SECOND["i"]]
    on = bool(abs(code) >> int(bit) & 1)
    for match in matches:
        node = match.group(3)
        if node[:4] in ("src_", "cas_"):
            return axis, int(bit), on and node[4:] == SIDES[code < 0], node
    return axis, int(bit), on, None


def selected(member, codes):
    """Whether path I's code selects the tuner leg, and for a pair the side, that a member is
    part of. Other devices always count."""
    found = leg(member, codes)
    return found is None or found[2]


def margins(table, start, found, codes):
    """{group: worst Vds - Vdsat in volts} over the record after start, while each device conducts.

    A device conducts while its current is above CONDUCTING of its own peak. The tuner's legs
    that the code leaves unselected are not judged: their tails sit at VSS and carry only what
    off_leg_share measures.
    """
    inside = table["time"] >= start
    worst_of = {}
    for group, members in found.items():
        currents = {member: np.abs(table[column(member, "ids")][inside]) for member in members if selected(member, codes)}
        worst = np.inf
        for member, current in currents.items():
            headroom = np.abs(table[column(member, "vds")][inside]) - np.abs(table[column(member, "vdss")][inside])
            worst = min(worst, headroom[current >= CONDUCTING * current.max()].min())
        worst_of[group] = float(worst)
    return worst_of


def off_leg_share(table, start, members, codes):
    """Largest peak current per finger in the tail of an unselected tuner leg, in percent of the
    smallest peak per finger of a selected leg's tail, over the record after start.

    Peaks rather than means, because an unselected tail carries no mean current but a 2fo swing,
    of which ids gives the magnitude. The extraction may split a leg's tail fingers over several
    members, so each is scaled by its own fingers.
    """
    inside = table["time"] >= start
    peaks = {True: [], False: []}
    for member in members:
        found = leg(member, codes)
        if found is None:
            raise KeyError(f"tail {member.path} is on no tuner leg")
        current = np.asarray(table[column(member, "ids")])[inside]
        if current.size == 0 or not np.all(np.isfinite(current)):
            raise spectrum.RecordError(f"no finite current of {member.path} in the record")
        peaks[found[2]].append(np.abs(current).max() / member.fingers)
    if not peaks[True]:
        raise KeyError("the code selects no tuner leg of path I")
    if not peaks[False]:
        return 0.0
    return 100.0 * max(peaks[False]) / min(peaks[True])


def current(table, members, side=None):
    """Summed current of a group's fingers, or of those on one side's net."""
    chosen = [member for member in members if side is None or side in member.channel]
    return sum(np.abs(table[column(member, "ids")]) * member.total / member.fingers for member in chosen)


def core_figures(table, start, frequency, found):
    """r = I2/I0 of the doubler, peak current of one core side, and the common-gate current."""
    time = table["time"]
    doubler = current(table, found["doubler"])
    period = 1.0 / frequency
    end = time[-1] - 1e-6 * period
    first, samples = spectrum.window(time, doubler, frequency, PROBE_PERIODS, end)
    phasors = spectrum.harmonics(samples, PROBE_PERIODS, first, frequency)
    inside = time >= start
    side = current(table, found["switch"], "x_p")[inside]
    common_gate = current(table, found["common_gate"], "x_p")[inside]
    fold = current(table, found["fold"], "x_p")[inside]
    return {"r_i2_i0": abs(phasors[2]) / phasors[0].real, "i0_ma": phasors[0].real * 1e3,
            "side_peak_ma": side.max() * 1e3, "side_peak_over_i0": side.max() / phasors[0].real,
            "common_gate_min_ma": common_gate.min() * 1e3, "common_gate_mean_ma": common_gate.mean() * 1e3,
            "fold_ma": fold.mean() * 1e3}


def summing_capacitance(corner):
    """C_S per side and the magnitude of one side's impedance at 3fo, from an AC run with the LO idle.

    Half an ampere enters each side in antiphase, so the differential voltage is one side's impedance.
    """
    name = "review_ac"
    third = 3 * TRIM_FREQUENCY
    lines = deck.preamble(name, corner)
    lines += [f"Vdd vdd 0 {corner.vdd:g}", f"Ven en 0 {corner.vdd:g}"]
    lines += [f"R{pin} lo_mid {pin} {deck.LO_SOURCE_OHMS}" for pin in ("loip", "loin", "loqp", "loqn")]
    lines += [f"Vlo lo_mid 0 {corner.vdd / 2:g}"]
    lines += [f"V{pin} {pin} 0 0" for pin in deck.code_pins({})]
    lines += deck.loads()
    lines += ["Iinjp 0 xdut.xpi.s_p DC 0 AC 0.5", "Iinjn 0 xdut.xpi.s_n DC 0 AC -0.5",
              ".control", f"ac lin 1 {third:.6g} {third:.6g}",
              "let admittance = 1 / (v(xdut.xpi.s_p) - v(xdut.xpi.s_n))",
              "let c_side = imag(admittance) / (2 * pi * frequency)",
              "let z_side = mag(v(xdut.xpi.s_p) - v(xdut.xpi.s_n))",
              'echo "c_side $&c_side"', 'echo "z_side $&z_side"', ".endc", ".end"]
    output = deck.ngspice(corner.folder, name, "\n".join(lines) + "\n")
    values = dict(re.findall(r"(?m)^(c_side|z_side) (\S+)", output))
    if len(values) != 2:
        raise deck.SimulationError(f"the AC run of the summing node printed no impedance; see {name}.log")
    return float(values["c_side"]), float(values["z_side"])


def main():
    corner = deck.Corner.from_environment()
    try:
        trim = Trim(corner)
        codes, centre = trim.run()
        trim.report()
        say("sim_seconds_per_transient", trim.seconds / trim.transients)

        found = groups(corner.netlist)
        run = Run(TRIM_FREQUENCY, [Segment(codes, deck.RESUME_SETTLE_PERIODS)], "review_probe", start=trim.start)
        table_path = corner.folder / "review_probe.txt"
        text = deck.ngspice(corner.folder, "review_probe", probe_deck(run, corner, table_path.name, found))
        table = spectrum.read_table(table_path, [column(member, quantity) for member, quantity in probed(found)])
        start = run.stop - PROBE_PERIODS / TRIM_FREQUENCY

        for name, value in core_figures(table, start, TRIM_FREQUENCY, found).items():
            say(name, value)
        for group, value in margins(table, start, found, codes).items():
            say(f"margin_{group}_mv", value * 1e3)
        say("off_leg_share_pct", off_leg_share(table, start, found["tuner_tail"], codes))
        statistics = dict(re.findall(r"(?m)^(Circuit Equations|Accepted timepoints)\s*=\s*(\d+)", text))
        say("circuit_equations", int(statistics["Circuit Equations"]))
        say("accepted_timepoints", int(statistics["Accepted timepoints"]))

        capacitance, impedance = summing_capacitance(corner)
        say("c_sum_ff", capacitance * 1e15)
        say("z_sum_ohm", impedance)
    except (deck.SimulationError, spectrum.RecordError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
