import math

import numpy as np
import pytest

from lotrim import devices, review, spectrum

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


def test_cascode_counts_only_on_the_side_that_the_sign_selects():
    assert review.selected(member("a", "xtune_xam_xl5_tail", "xtune_xam_xl5_cas_x"), CODES)      # negative: crossed
    assert not review.selected(member("b", "xtune_xam_xl5_cas_s", "xtune_xam_xl5_tail"), CODES)
    assert review.selected(member("c", "xtune_xas_xl2_cas_s", "xtune_xas_xl2_tail"), CODES)      # positive: straight
    assert not review.selected(member("d", "xtune_xas_xl2_tail", "xtune_xas_xl2_cas_x"), CODES)
    assert not review.selected(member("e", "xtune_xam_xl4_tail", "xtune_xam_xl4_cas_x"), CODES)  # leg off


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


def tail(axis, bit, fingers):
    return review.Member(f"xcp.t{axis}{bit}_{fingers}", "n", fingers, fingers, frozenset({f"xtune_xa{axis}_xl{bit}_tail", "vss"}))


def steady(value):
    return lambda t: np.full_like(t, value)


def flat_top(peak, harmonic):
    """A swing that clips at exactly peak, so that the sampled maximum is peak."""
    return lambda t: peak * np.clip(1.5 * np.sin(2 * math.pi * harmonic * FREQUENCY * t), -1.0, 1.0)


def test_tail_node_of_any_name_belongs_to_its_leg():
    assert not review.selected(member("a", "xtune_xam_xl4_sink", "vss"), CODES)
    assert review.selected(member("b", "xtune_xam_xl5_sink", "vss"), CODES)
    assert review.leg(member("c", "xtune_xas_xl3_src_x", "x_n"), CODES) == ("s", 3, False, "src_x")


def test_tail_group_finds_tails_on_any_node_of_their_leg_but_not_the_reference():
    text = """.subckt core_path ib_tune c_m4 vss
XREF ib_tune ib_tune vss vss sg13_lv_nmos w=12u l=0.5u ng=12
X0 xtune_xam_xl5_tail ib_tune vss vss sg13_lv_nmos w=1u l=0.5u
X1 xtune_xam_xl4_sink ib_tune xtune_xam_xl4_foot vss sg13_lv_nmos w=1u l=0.5u
X2 xtune_xam_xl4_tail c_m4 xtune_xam_xl4_sink vss sg13_lv_nmos w=1.2u l=0.13u
.ends
"""
    drawn = list(devices.flatten(devices.subcircuits(text), "core_path"))
    found = devices.find(drawn, *review.CORE_GROUPS["tuner_tail"])
    assert sorted(device.path for device in found) == ["x0", "x1"]


def test_off_leg_share_is_the_peak_per_finger_against_a_selected_tail():
    on, off = tail("m", 5, 4), tail("m", 4, 1)
    table = record([on, off], [steady(4 * 10e-6), flat_top(0.5e-6, 2)], [0.3, 0.005], [0.1, 0.1])
    share = review.off_leg_share(table, 0.0, [on, off], CODES)
    assert math.isclose(share, 5.0, rel_tol=1e-9)


def test_off_leg_share_counts_split_fingers_of_one_leg_apart():
    on, edge, inner = tail("m", 1, 2), tail("m", 3, 1), tail("m", 3, 7)
    table = record([on, edge, inner], [steady(2 * 8e-6), flat_top(0.2e-6, 2), flat_top(7 * 0.4e-6, 2)],
                   [0.3, 0.005, 0.005], [0.1, 0.1, 0.1])
    assert math.isclose(review.off_leg_share(table, 0.0, [on, edge, inner], CODES), 5.0, rel_tol=1e-9)


def test_off_leg_share_takes_largest_off_and_smallest_selected_in_either_order():
    members = [tail("m", 5, 32), tail("s", 2, 4), tail("m", 4, 16), tail("s", 1, 2)]
    currents = [steady(32 * 10e-6), steady(4 * 8e-6),
                flat_top(16 * 0.3e-6, 2), flat_top(2 * 0.6e-6, 2)]
    table = record(members, currents, [0.3] * 4, [0.1] * 4)
    assert math.isclose(review.off_leg_share(table, 0.0, members, CODES), 7.5, rel_tol=1e-9)
    assert math.isclose(review.off_leg_share(table, 0.0, members[::-1], CODES), 7.5, rel_tol=1e-9)


def test_off_leg_share_is_zero_when_every_leg_is_selected():
    on = tail("m", 5, 32)
    table = record([on], [steady(32 * 10e-6)], [0.3], [0.1])
    assert review.off_leg_share(table, 0.0, [on], CODES) == 0.0


def test_off_leg_share_refuses_missing_or_garbled_input():
    on, off = tail("m", 5, 4), tail("m", 4, 1)
    table = record([on, off], [steady(4 * 10e-6), flat_top(0.5e-6, 2)], [0.3, 0.005], [0.1, 0.1])
    with pytest.raises(KeyError):
        review.off_leg_share({key: value for key, value in table.items() if key != review.column(off, "ids")}, 0.0, [on, off], CODES)
    garbled = dict(table)
    garbled[review.column(off, "ids")] = np.where(table["time"] > 1e-9, np.nan, 0.0)
    with pytest.raises(spectrum.RecordError):
        review.off_leg_share(garbled, 0.0, [on, off], CODES)
    with pytest.raises(spectrum.RecordError):
        review.off_leg_share(table, 1.0, [on, off], CODES)
    stray = review.Member("xcp.t", "n", 1, 1, frozenset({"xtune_xam_xlx_tail", "vss"}))
    table[review.column(stray, "ids")] = table[review.column(off, "ids")]
    with pytest.raises(KeyError):
        review.off_leg_share(table, 0.0, [on, stray], CODES)
    with pytest.raises(KeyError):
        review.off_leg_share(table, 0.0, [on, off], {("i", "i"): 0, ("i", "q"): 0})
