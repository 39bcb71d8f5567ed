import re
import sys

import numpy as np

from . import deck, spectrum
from .bench import TRIM_FREQUENCY, Trim, say
from .deck import Run, Segment

# SIGNAL DEVICES OF PATH I
# Groups of (instance path under xdut.xpi, kit model); each prints its worst Vds - Vdsat
# over the LO cycle while it conducts.
GROUPS = {
    "doubler": [("xcore.xm1", "n"), ("xcore.xm2", "n")],
    "switch": [("xcore.xm3", "n"), ("xcore.xm4", "n")],
    "tail": [("xcore.xmt", "n")],
    "fold": [("xbuf.xmf1", "p"), ("xbuf.xmf2", "p")],
    "common_gate": [("xbuf.xmc1", "p"), ("xbuf.xmc2", "p")],
    "tuner_pair": [(f"xtune.{axis}.xl5.{device}", "p") for axis in ("xai", "xaq") for device in ("xps1", "xps2", "xpx1", "xpx2")],
    "tuner_tail": [(f"xtune.{axis}.xl5.xt", "p") for axis in ("xai", "xaq")],
    "tuner_dump": [(f"xtune.{axis}.xl5.{device}", "p") for axis in ("xai", "xaq") for device in ("xpd1", "xpd2")],
    "sink": [("xout.xkp", "n"), ("xout.xkn", "n")],
    "gain_pair": [(f"xout.x{stage}{side}", "n") for stage in range(3) for side in ("p", "n")],
    "gain_tail": [(f"xout.x{stage}t{side}", "n") for stage in range(3) for side in ("p", "n")],
    "output_pair": [("xout.x3p", "n"), ("xout.x3n", "n")],
    "output_tail": [("xout.x3t", "n")],
}
CONDUCTING = 0.1  # share of a device's peak current below which it counts as off
PROBE_PERIODS = 4


def probe_name(device, kind, quantity):
    return f"@n.xdut.xpi.{device}.nsg13_lv_{kind}mos[{quantity}]"


def column(device, quantity):
    return re.sub(r"\W", "_", f"{device}_{quantity}")


PROBED = [(device, kind, quantity) for members in GROUPS.values() for device, kind in members for quantity in ("ids", "vds", "vdss")]


def probe_deck(run, corner, table):
    """The measurement deck with device currents, Vds and Vdsat of path I saved as well."""
    text = deck.text(run, corner, table)
    saves = " ".join(probe_name(device, kind, quantity) for device, kind, quantity in PROBED)
    lets = [f"let {column(device, quantity)} = {probe_name(device, kind, quantity)}" for device, kind, quantity in PROBED]
    names = " ".join(column(device, quantity) for device, _, quantity in PROBED)
    text = text.replace("\n.control\n", f"\n.save {saves}\n.control\n", 1)
    text = text.replace(f"wrdata {table} ", "\n".join(lets) + f"\nrusage all\nwrdata {table} {names} ", 1)
    return text


def margins(table, start):
    """{group: worst Vds - Vdsat in volts} over the record after start, while each device conducts.

    A device conducts while its current is above CONDUCTING of its own peak; a device whose
    peak is under CONDUCTING of its group's is left out.
    """
    inside = table["time"] >= start
    found = {}
    for group, members in GROUPS.items():
        currents = {device: np.abs(table[column(device, "ids")][inside]) for device, _ in members}
        peak = max(current.max() for current in currents.values())
        worst = np.inf
        for device, current in currents.items():
            if current.max() < CONDUCTING * peak:
                continue  # the unselected pair of a leg carries no current
            headroom = np.abs(table[column(device, "vds")][inside]) - np.abs(table[column(device, "vdss")][inside])
            worst = min(worst, headroom[current >= CONDUCTING * current.max()].min())
        found[group] = float(worst)
    return found


def core_figures(table, start, frequency):
    """r = I2/I0 of the doubler, peak current of one core side, and the common-gate current."""
    time = table["time"]
    doubler = np.abs(table[column("xcore.xm1", "ids")]) + np.abs(table[column("xcore.xm2", "ids")])
    period = 1.0 / frequency
    end = time[-1] - 1e-6 * period
    first, samples = spectrum.window(time, doubler, frequency, PROBE_PERIODS, end)
    phasors = spectrum.harmonics(samples, PROBE_PERIODS, first, frequency)
    inside = time >= start
    side = np.abs(table[column("xcore.xm3", "ids")][inside])
    common_gate = np.abs(table[column("xbuf.xmc1", "ids")][inside])
    fold = np.abs(table[column("xbuf.xmf1", "ids")][inside])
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

        run = Run(TRIM_FREQUENCY, [Segment(codes, deck.FIRST_SETTLE_PERIODS)], "review_probe")
        table_path = corner.folder / "review_probe.txt"
        text = deck.ngspice(corner.folder, "review_probe", probe_deck(run, corner, table_path.name))
        table = spectrum.read_table(table_path, [column(device, quantity) for device, _, quantity in PROBED])
        start = run.stop - PROBE_PERIODS / TRIM_FREQUENCY

        for name, value in core_figures(table, start, TRIM_FREQUENCY).items():
            say(name, value)
        for group, value in margins(table, start).items():
            say(f"margin_{group}_mv", value * 1e3)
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
