import math

import numpy as np

DEAD_GAIN_DB = -20.0

# FAILING VALUES
# A dead or misbehaving output prints these, so it never passes a row.
FAIL_HRR_DB = -100.0
FAIL_PHASE_DEG = 180.0
FAIL_DOMINANCE_DB = -100.0
FAIL_GAIN_DB = -100.0


def db(ratio):
    return 20.0 * math.log10(ratio) if ratio > 0 else -math.inf


def path_figures(out, lo):
    """Figures of one path from the harmonic phasors of its differential output and LO.

    out and lo are phasor arrays indexed by harmonic order (0 is DC). A path whose third
    harmonic is not its strongest tone, or whose gain is under DEAD_GAIN_DB, is marked dead.
    """
    out, lo = np.asarray(out), np.asarray(lo)
    third = abs(out[3])
    others = [abs(value) for order, value in enumerate(out) if order not in (0, 3)]
    figures = {
        "hrr1_db": db(third / abs(out[1])) if abs(out[1]) else math.inf,
        "hrr2_db": db(third / abs(out[2])) if abs(out[2]) else math.inf,
        "gain_db": db(third / abs(lo[1])) if abs(lo[1]) else -math.inf,
        "h3_over_others_db": db(third / max(others)) if max(others) else math.inf,
    }
    figures["dead"] = not figures["h3_over_others_db"] > 0 or not figures["gain_db"] >= DEAD_GAIN_DB
    return figures


def phase_error_deg(third_i, third_q):
    """|arg(H3_Q conj(H3_I) exp(-j 90 deg))|: Q should lead I by 90 degrees at 3fo."""
    return abs(math.degrees(np.angle(third_q * np.conj(third_i) * np.exp(-0.5j * math.pi))))


def tripler_figures(out_i, out_q, lo_i, lo_q):
    """Worst-of-paths figures of the tripler at one frequency, with failing values for a dead path."""
    path_i, path_q = path_figures(out_i, lo_i), path_figures(out_q, lo_q)
    figures = {name: min(path_i[name], path_q[name]) for name in ("hrr1_db", "hrr2_db", "gain_db", "h3_over_others_db")}
    figures["phase_err_deg"] = phase_error_deg(out_i[3], out_q[3])
    if path_i["dead"] or path_q["dead"]:
        figures.update(hrr1_db=FAIL_HRR_DB, hrr2_db=FAIL_HRR_DB, gain_db=FAIL_GAIN_DB,
                       phase_err_deg=FAIL_PHASE_DEG, h3_over_others_db=FAIL_DOMINANCE_DB)
    return figures


def worst(runs, name):
    """The worst value of a figure over several runs: the largest phase error, the least of the others."""
    values = [run[name] for run in runs]
    if not values:
        raise ValueError(f"no run gives {name}")
    return max(values) if name == "phase_err_deg" else min(values)


def worst_of(runs):
    return {name: worst(runs, name) for name in runs[0]}
