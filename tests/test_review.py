import math

import numpy as np

from lotrim import review

FREQUENCY = 813.5e6
CODES = {("i", "i"): -34, ("i", "q"): 5, ("q", "i"): -4, ("q", "q"): -35}  # path I: legs 5 and 1, then 2 and 0


def record(members, currents, vds, vdsat):
    """A probe table over four LO periods on uneven steps, as a transient writes it."""
    steps = np.random.default_rng(3).uniform(0.3, 1.0, 600) / FREQUENCY / 64
    time = np.concatenate([[0.0], np.cumsum(steps)])
    table = {"time": time[time <= 4 / FREQUENCY]}
    for member, current, drain, saturation in zip(members, currents, vds, vdsat):
        table[review.column(member, "ids")] = current(table["time"])
        table[review.column(member, "vds")] = np.full_like(table["time"], drain)
        table[review.column(member, "vdss")] = np.full_like(table["time"], saturation)
    return table


def member(name, *nets):
    return review.Member(f"xcp.{name}", "n", 2, 2, frozenset(nets))


def test_code_selects_legs_by_magnitude_bit_and_side_by_sign():
    assert review.selected(member("a", "xtune_xam_xl5_tail", "vss"), CODES)
    assert review.selected(member("b", "xtune_xam_xl1_tail", "vss"), CODES)
    assert not review.selected(member("c", "xtune_xam_xl4_tail", "vss"), CODES)
    assert review.selected(member("d", "x_n", "xtune_xam_xl5_src_x"), CODES)      # negative: crossed pair
    assert not review.selected(member("e", "x_p", "xtune_xam_xl5_src_s"), CODES)
    assert review.selected(member("f", "x_p", "xtune_xas_xl2_src_s"), CODES)      # positive: straight pair
    assert not review.selected(member("g", "xtune_xas_xl1_tail", "vss"), CODES)
    assert review.selected(member("h", "xcore_dbl_drain", "x_p"), CODES)         # not the tuner's


def test_unselected_leg_is_not_judged_even_while_it_carries_current():
    on, off = member("on", "xtune_xam_xl5_tail", "vss"), member("off", "xtune_xam_xl4_tail", "vss")
    steady = lambda t: 20e-6 * np.ones_like(t)
    leaking = lambda t: 1.4e-6 * (1 + np.sin(2 * math.pi * 2 * FREQUENCY * t))
    table = record([on, off], [steady, leaking], [0.30, 0.009], [0.10, 0.16])
    worst = review.margins(table, 0.0, {"tuner_tail": [on, off]}, CODES)["tuner_tail"]
    assert math.isclose(worst, 0.20, abs_tol=1e-9)


def test_device_is_judged_only_while_it_conducts():
    pair = member("sw", "xcore_dbl_drain", "x_p")
    half_wave = lambda t: 1e-3 * np.maximum(np.cos(2 * math.pi * FREQUENCY * t), 0.0)
    table = record([pair], [half_wave], [0.25], [0.10])
    vds = table[review.column(pair, "vds")]
    vds[table[review.column(pair, "ids")] < 1e-5] = 0.01  # in triode only while it carries nothing
    worst = review.margins(table, 0.0, {"switch": [pair]}, CODES)["switch"]
    assert math.isclose(worst, 0.15, abs_tol=1e-9)
