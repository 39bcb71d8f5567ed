import os
import sys
from pathlib import Path

import numpy as np

from . import spectrum

BAND = 0.02            # settled: within 2% of the final supply current
AGREEMENT = 0.05       # final current against the operating point with start-up forced
FINAL_WINDOW = 50e-9   # averaged for the final current


def final_current(time, current, end):
    inside = (time > end - FINAL_WINDOW) & (time < end)
    if inside.sum() < 3:
        raise spectrum.RecordError(f"too few points before {end:.3e} s to average the final current")
    return float(current[inside].mean())


def crossing(time, values, level, after=0.0):
    """First time after a given time where values rise through level."""
    above = (values >= level) & (time >= after)
    if not above.any():
        raise spectrum.RecordError(f"the waveform never reaches {level:.3g}")
    index = int(np.argmax(above))
    if index == 0:
        return float(time[0])
    fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def settling(time, current, event, end, forced):
    """(settling time after event, final current). A final current away from the forced one
    gives the whole observed span as the time, since the supply never reached its operating point."""
    final = final_current(time, current, end)
    if abs(final - forced) > AGREEMENT * abs(forced):
        return end - event, final
    inside = (time >= event) & (time < end)
    outside = np.abs(current[inside] - final) > BAND * abs(final)
    if not outside.any():
        return 0.0, final
    last = time[inside][np.nonzero(outside)[0][-1]]
    return float(last - event), final


def measure(table, forced, vdd, enable_low, enable_high, end):
    """Start-up times after the supply ramp (from VDD at 95%) and after the enable step (from EN at 50%)."""
    time, current = table["time"], table["supply"]
    ramp_event = crossing(time, table["supply_voltage"], 0.95 * vdd)
    enable_event = crossing(time, table["enable"], 0.5 * vdd, after=enable_high - 1e-9)
    ramp, ramp_final = settling(time, current, ramp_event, enable_low, forced)
    enable, enable_final = settling(time, current, enable_event, end, forced)
    return {"t_ramp_ns": ramp * 1e9, "t_enable_ns": enable * 1e9, "t_start_ns": max(ramp, enable) * 1e9,
            "i_forced_ma": forced * 1e3, "i_ramp_ma": ramp_final * 1e3, "i_enable_ma": enable_final * 1e3,
            "i_disabled_ua": final_current(time, current, enable_high) * 1e6}


def read_forced(path):
    """The supply current of the forced operating point, as the deck printed it."""
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0].lower() == "i_forced":
            return float(words[1])
    raise spectrum.RecordError(f"{path}: no i_forced line")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        table = spectrum.read_table(folder / "startup.txt", ["supply", "supply_voltage", "enable", "enable_low", "enable_high"])
        forced = read_forced(folder / "startup_forced.txt")
        result = measure(table, forced, vdd, table["enable_low"][0], table["enable_high"][0], table["time"][-1])
    except (spectrum.RecordError, KeyError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
