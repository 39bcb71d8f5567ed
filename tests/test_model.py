import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from lotrim import deck, model, solve, spectrum

FREQUENCY = 813.5e6


def rotated(value, degrees):
    return value * cmath.exp(1j * math.radians(degrees))


# PHASOR REFERENCE

def test_phasor_is_referred_to_the_lo_phase():
    lo = rotated(0.6, 30)
    assert cmath.phase(model.referred(rotated(1e-3, 100), lo, 3)) == pytest.approx(math.radians(10))
    assert cmath.phase(model.referred(rotated(1e-3, 100), lo, 1)) == pytest.approx(math.radians(70))
    assert abs(model.referred(rotated(1e-3, 100), lo, 3)) == pytest.approx(1e-3)


def test_dead_lo_is_refused():
    with pytest.raises(model.FitError):
        model.referred(1e-3, 0j, 1)


def test_fit_steps_go_both_ways_inside_full_scale():
    codes = {("i", "i"): -33, ("i", "q"): 3, ("q", "i"): -4, ("q", "q"): 63}
    steps = model.fit_steps(codes)
    assert [(axis, side) for axis, side, _ in steps] == [("main", "above"), ("main", "below"), ("second", "above"),
                                                          ("second", "below")]
    assert steps[0][2] == {"i": 1, "q": None}
    assert steps[1][2] == {"i": -1, "q": -1}
    assert steps[3][2] == {"i": -1, "q": -1}


HELD = (-33, 3)
# held phasor, then per-LSB vectors (main above, main below, second above, second below)
TUNER = {1: (rotated(40e-3, 150), rotated(1.3e-3, -20), rotated(1.2e-3, -16), rotated(0.7e-3, 70), rotated(0.75e-3, 72)),
         3: (rotated(15e-3, 40), rotated(0.1e-3, 200), rotated(0.2e-3, 190), rotated(0.08e-3, -60), rotated(0.06e-3, -50)),
         5: (rotated(4e-3, -100), rotated(0.05e-3, 30), rotated(0.04e-3, 40), rotated(0.02e-3, 120), rotated(0.03e-3, 110))}


def summing_segment(lo, main_code, second_code):
    """Phasors of one fit segment, linear on each side of HELD, as the FFT gives them."""
    turn = lo / abs(lo)
    phasors = np.zeros(11, complex)
    main, second = main_code - HELD[0], second_code - HELD[1]
    for order, (held, above, below, second_above, second_below) in TUNER.items():
        value = held + main * (above if main >= 0 else below) + second * (second_above if second >= 0 else second_below)
        phasors[order] = value * turn ** order
    phasors[2] = rotated(5e-3, 10) * turn ** 2
    return {"sum_i": phasors, "lo_i": np.array([0, lo])}


STEPS = [("main", "above", 1), ("main", "below", -1), ("second", "above", 1), ("second", "below", -1)]


def fit_segments(lo):
    return [summing_segment(lo, *HELD), summing_segment(lo, HELD[0] + 1, HELD[1]), summing_segment(lo, HELD[0] - 1, HELD[1]),
            summing_segment(lo, HELD[0], HELD[1] + 1), summing_segment(lo, HELD[0], HELD[1] - 1)]


def test_summing_phasors_recover_the_vectors_on_both_sides():
    found = model.summing_phasors(fit_segments(rotated(0.6, -20)), "i", STEPS)
    for order, (held, above, below, second_above, second_below) in TUNER.items():
        assert found[f"sum{order}"] == pytest.approx(held)
        assert found[f"main{order}_above"] == pytest.approx(above)
        assert found[f"main{order}_below"] == pytest.approx(below)
        assert found[f"second{order}_above"] == pytest.approx(second_above)
        assert found[f"second{order}_below"] == pytest.approx(second_below)
    assert found["sum2"] == pytest.approx(rotated(5e-3, 10))


def test_a_step_past_full_scale_takes_the_other_side():
    steps = [(axis, side, None if (axis, side) == ("main", "above") else step) for axis, side, step in STEPS]
    found = model.summing_phasors(fit_segments(rotated(0.6, -20)), "i", steps)
    assert found["main1_above"] == pytest.approx(TUNER[1][2])
    assert found["main1_below"] == pytest.approx(TUNER[1][2])


def test_summing_phasors_refuse_a_garbled_fit_run():
    segments = fit_segments(rotated(0.6, -20))
    with pytest.raises(model.FitError):
        model.summing_phasors(segments[:4], "i", STEPS)
    swapped = [(axis, side, -step) for axis, side, step in STEPS]
    with pytest.raises(model.FitError):
        model.summing_phasors(segments, "i", swapped)
    missing = [(axis, side, None if axis == "second" else step) for axis, side, step in STEPS]
    with pytest.raises(model.FitError):
        model.summing_phasors(segments, "i", missing)


# GAIN ERROR

def result(gain_i, gain_q, dead=False):
    return {"gain_db": min(gain_i, gain_q), "paths": {"i": {"gain_db": gain_i, "dead": dead}, "q": {"gain_db": gain_q, "dead": False}}}


def test_gain_error_is_absolute_in_both_orders():
    assert model.gain_error(result(0.5, 0.7), result(0.2, 0.1)) == pytest.approx(0.4)
    assert model.gain_error(result(0.2, 0.1), result(0.5, 0.7)) == pytest.approx(0.4)


def test_dead_output_fails_the_gain_error():
    assert model.gain_error(result(-100, -100, dead=True), result(-100, -100, dead=True)) == model.DEAD_ERROR_DB
    assert model.gain_error(result(0.5, 0.5), result(-100, -100, dead=True)) == model.DEAD_ERROR_DB


# COMPARISON WITH THE TRANSISTORS

def codes(ii, iq, qi, qq):
    return {("i", "i"): ii, ("i", "q"): iq, ("q", "i"): qi, ("q", "q"): qq}


def test_code_error_is_the_worse_path_per_axis():
    # path I is worse on the main axis, path Q on the second
    assert model.code_error(codes(-30, 3, -4, -33), codes(-33, 2, 1, -32)) == (3, 5)
    # and the reverse, with the signs of the differences swapped
    assert model.code_error(codes(-33, 8, -4, -36), codes(-32, 3, -3, -33)) == (3, 5)
    assert model.code_error(codes(-33, 3, -4, -33), codes(-33, 3, -4, -33)) == (0, 0)


def test_code_error_refuses_a_missing_axis():
    partial = codes(-33, 3, -4, -33)
    del partial[("q", "i")]
    with pytest.raises(model.FitError):
        model.code_error(partial, codes(-33, 3, -4, -33))


def comparison(fo_i, third_i, fo_q, third_q, lo=rotated(0.6, 0)):
    """Phasors of one run at the output and pins, with fo and 3fo given against the LO phase."""
    turn = lo / abs(lo)

    def output(fo, third):
        phasors = np.zeros(11, complex)
        phasors[1], phasors[3] = fo * turn, third * turn ** 3
        return phasors

    return {"out_i": output(fo_i, third_i), "out_q": output(fo_q, third_q), "lo_i": np.array([0, lo])}


def test_fundamental_error_known_answer():
    third = rotated(0.66, -84)
    transistor = comparison(rotated(4e-3, 100), third, rotated(3e-3, -10), third)
    # 6.6 mV off on path I is 40 dB under 3fo
    found = model.fundamental_error(comparison(rotated(4e-3, 100) + rotated(6.6e-3, 17), third, rotated(3e-3, -10), third),
                                    transistor)
    assert found == pytest.approx(-40.0, abs=1e-9)
    # a fundamental of the opposite sign is off by twice its size
    flipped = model.fundamental_error(comparison(-rotated(4e-3, 100), third, rotated(3e-3, -10), third), transistor)
    assert flipped == pytest.approx(20 * math.log10(8e-3 / 0.66), abs=1e-9)


def test_fundamental_error_refers_each_run_to_its_own_lo():
    third = rotated(0.66, -84)
    transistor = comparison(rotated(4e-3, 100), third, rotated(3e-3, -10), third, lo=rotated(0.6, 0))
    turned = comparison(rotated(4e-3, 100), third, rotated(3e-3, -10), third, lo=rotated(0.55, 37))
    assert model.fundamental_error(turned, transistor) < -200


def test_fundamental_error_is_the_worse_path_in_both_orders():
    third = rotated(0.66, -84)
    transistor = comparison(0j, third, 0j, third)
    assert model.fundamental_error(comparison(6.6e-3, third, 0.66e-3, third), transistor) == pytest.approx(-40.0)
    assert model.fundamental_error(comparison(0.66e-3, third, 6.6e-3, third), transistor) == pytest.approx(-40.0)


def test_fundamental_error_refuses_a_missing_or_garbled_run():
    third = rotated(0.66, -84)
    transistor = comparison(0j, third, 0j, third)
    without_q = comparison(0j, third, 0j, third)
    del without_q["out_q"]
    with pytest.raises(model.FitError):
        model.fundamental_error(without_q, transistor)
    with pytest.raises(model.FitError):
        model.fundamental_error(comparison(complex("nan"), third, 0j, third), transistor)
    with pytest.raises(model.FitError):
        model.fundamental_error(comparison(0j, third, 0j, third), comparison(0j, 0j, 0j, third))


def test_labels_name_the_level_with_its_sign():
    assert [model.label(dbm) for dbm in (-6.0, -3, 0.0, 3.0, 6)] == ["m6", "m3", "p0", "p3", "p6"]


# PORTS

def test_pin_admittance_known_answer():
    conductance, capacitance = 0.4e-3, 150e-15
    impedance = 1 / (conductance + 2j * math.pi * FREQUENCY * capacitance)
    pin = 0.316 * impedance / (impedance + deck.LO_SOURCE_OHMS)
    found = model.pin_admittance(2 * pin, 0.316, FREQUENCY)
    assert found == pytest.approx((conductance, capacitance))


def test_own_load_known_answer():
    conductance, capacitance, current = 1 / 780, 35e-15, rotated(1.1e-3, 60)
    omega = 2 * math.pi * FREQUENCY * 3
    out_a = current / (conductance + 1j * omega * (capacitance + 100e-15))
    out_b = current / (conductance + 1j * omega * (capacitance + 150e-15))
    assert model.own_load(out_a, out_b, 100e-15, 150e-15, FREQUENCY) == pytest.approx((conductance, capacitance))
    with pytest.raises(model.FitError):
        model.own_load(out_b, out_a, 100e-15, 150e-15, FREQUENCY)
    with pytest.raises(model.FitError):
        model.own_load(out_a, out_a, 100e-15, 150e-15, FREQUENCY)


def test_mix_turns_with_twice_the_third_and_against_the_fifth():
    found = model.mix(rotated(30e-3, 40), rotated(4e-3, 25))
    assert abs(found) == pytest.approx(4e-3)
    assert math.degrees(cmath.phase(found)) == pytest.approx(2 * 40 - 25)
    with pytest.raises(model.FitError):
        model.mix(0j, rotated(4e-3, 25))


def test_stage_point_separates_gain_and_made_fundamental():
    gain1, conjugate, gain2, gain3, made = rotated(3.5, -163), rotated(0.35, -36), rotated(6.0, 100), rotated(27.0, -84), rotated(7.0, 42)
    drive = {1: rotated(12e-3, 27), 2: rotated(1.5e-3, 35), 3: rotated(24e-3, -70), 5: rotated(5.5e-3, 110)}
    tone = rotated(2.4e-3, 27)

    def output(added):
        first = gain1 * (drive[1] + added) + conjugate * np.conj(added) + made * model.mix(drive[3], drive[5])
        return [0, first, gain2 * drive[2], gain3 * drive[3]]

    point = model.stage_point(output(0), output(tone), output(1j * tone), drive, tone)
    assert point["gain1"] == pytest.approx(gain1)
    assert point["gain2"] == pytest.approx(gain2)
    assert point["gain3"] == pytest.approx(gain3)
    assert point["made"] == pytest.approx(made)

    # the two tones in the wrong order give the conjugate part, not the gain
    swapped = model.stage_point(output(0), output(1j * tone), output(tone), drive, 1j * tone)
    assert swapped["gain1"] != pytest.approx(gain1, rel=0.05)
    with pytest.raises(model.FitError):
        model.stage_point(output(0), output(tone), output(1j * tone), {**drive, 5: 0j}, tone)
    with pytest.raises(model.FitError):
        model.stage_point(output(0), output(tone), output(1j * tone), drive, 0j)


# INTERPOLATION

def test_line_interpolates_and_continues_the_end_segments():
    assert model.line(-3, [-6, 0, 6], [1, 3, 4]) == pytest.approx(2)
    assert model.line(3, [-6, 0, 6], [1, 3, 4]) == pytest.approx(3.5)
    assert model.line(-12, [-6, 0, 6], [1, 3, 4]) == pytest.approx(-1)
    assert model.line(10, [-6, 0, 6], [1, 3, 4]) == pytest.approx(4 + 2 / 3)
    with pytest.raises(model.FitError):
        model.line(0, [0, -6, 6], [1, 3, 4])


def test_angle_is_unwrapped_along_the_levels():
    decibels, degrees = model.polar_series([rotated(0.1, 170), rotated(0.01, -170), rotated(1.0, -150)])
    assert decibels == pytest.approx([-20, -40, 0])
    assert degrees == pytest.approx([170, 190, 210])


# FIT AND EQUATIONS

AMPLITUDES = tuple(0.3 * 10 ** (dbm / 20) for dbm in model.LEVELS_DBM)
STEPPED = tuple(0.3 * 10 ** (dbm / 20) for dbm in model.STEPPED_DBM)
REFERENCES = {("i", "i"): -33, ("i", "q"): 3, ("q", "q"): -32, ("q", "i"): -4}
MAIN_VECTORS = {1: (rotated(1.3e-3, -20), rotated(1.25e-3, -15)), 3: (rotated(0.1e-3, 200), rotated(0.12e-3, 190)),
                5: (rotated(0.03e-3, 15), rotated(0.035e-3, 20))}
SECOND_VECTORS = {1: (rotated(0.7e-3, 70), rotated(0.72e-3, 75)), 3: (rotated(0.05e-3, 10), rotated(0.04e-3, 20)),
                  5: (rotated(0.02e-3, 80), rotated(0.025e-3, 85))}


def synthetic_bases(path_angle):
    """{amplitude: {path: phasors}} whose 3fo grows as the square of the level, with the tuner's
    vectors at the stepped levels only; those grow in proportion to the level."""
    bases = {}
    for amplitude in AMPLITUDES:
        growth = (amplitude / 0.3) ** 2
        phasors = {"sum1": rotated(10e-3 * amplitude / 0.3, 30), "sum2": rotated(5e-3 * growth, 10),
                   "sum3": rotated(15e-3 * growth, 40), "sum5": rotated(4e-3 * growth, -100)}
        orders = {"sum1": 1, "sum2": 2, "sum3": 3, "sum5": 5}
        if any(amplitude == pytest.approx(stepped) for stepped in STEPPED):
            share = amplitude / 0.3
            for axis, vectors in (("main", MAIN_VECTORS), ("second", SECOND_VECTORS)):
                for order, (above, below) in vectors.items():
                    phasors[f"{axis}{order}_above"], phasors[f"{axis}{order}_below"] = above * share, below * share
                    orders[f"{axis}{order}_above"] = orders[f"{axis}{order}_below"] = order
        bases[amplitude] = {path: {name: rotated(value, -90 * orders[name] * (path == "q")) for name, value in phasors.items()}
                            for path in ("i", "q")}
    return bases


def synthetic_stage(compression=True):
    """Stage points at each fit level; the 2fo and 3fo gains fall by 3 dB a dB of level over 0 dBm."""
    points = []
    for dbm in model.LEVELS_DBM:
        squeeze = 10 ** (-3 * max(dbm, 0) / 20) if compression else 1.0
        points.append({"gain1": rotated(3.0, -60), "gain2": rotated(8.0 * squeeze, 90),
                       "gain3": rotated(25.0 * squeeze, -120), "made": rotated(2.0, 45)})
    return points


def parameters(compression=True):
    return {"f_fit": FREQUENCY, **model.fit_levels(synthetic_bases(0)), **model.fit_references(REFERENCES),
            **model.fit_stage(synthetic_stage(compression)),
            "g_out": 1 / 780, "c_out": 30e-15, "c_fit": 100e-15, "i_out": 0.6e-3, "i_rest": 5e-3,
            "g_in": 0.0, "c_in": 0.0}


def test_references_are_each_paths_held_code():
    assert model.fit_references(REFERENCES) == {"i_main_ref": -33.0, "i_second_ref": 3.0,
                                                 "q_main_ref": -32.0, "q_second_ref": -4.0}


def test_equations_at_a_fitted_level_with_a_linear_stage():
    out = model.evaluate(parameters(compression=False), "i", -31, 5, 0.3)
    s1 = rotated(10e-3, 30) + 2 * rotated(1.3e-3, -20) + 2 * rotated(0.7e-3, 70)
    s3 = rotated(15e-3, 40) + 2 * rotated(0.1e-3, 200) + 2 * rotated(0.05e-3, 10)
    s5 = rotated(4e-3, -100) + 2 * rotated(0.03e-3, 15) + 2 * rotated(0.02e-3, 80)
    s2 = rotated(5e-3, 10)
    mix = (s3 / abs(s3)) ** 2 * np.conj(s5)
    assert out[1] == pytest.approx(rotated(3.0, -60) * s1 + rotated(2.0, 45) * mix)
    assert out[2] == pytest.approx(rotated(8.0, 90) * s2)
    assert out[3] == pytest.approx(rotated(25.0, -120) * s3)


def test_held_code_gives_the_held_phasors():
    out = model.evaluate(parameters(compression=False), "i", -33, 3, 0.3)
    mix = (rotated(1, 40) ** 2) * np.conj(rotated(4e-3, -100))
    assert out[1] == pytest.approx(rotated(3.0, -60) * rotated(10e-3, 30) + rotated(2.0, 45) * mix)


def test_codes_below_the_held_code_take_the_vectors_below():
    out = model.evaluate(parameters(compression=False), "i", -35, 1, 0.3)
    s1 = rotated(10e-3, 30) - 2 * rotated(1.25e-3, -15) - 2 * rotated(0.72e-3, 75)
    s3 = rotated(15e-3, 40) - 2 * rotated(0.12e-3, 190) - 2 * rotated(0.04e-3, 20)
    s5 = rotated(4e-3, -100) - 2 * rotated(0.035e-3, 20) - 2 * rotated(0.025e-3, 85)
    mix = (s3 / abs(s3)) ** 2 * np.conj(s5)
    assert out[1] == pytest.approx(rotated(3.0, -60) * s1 + rotated(2.0, 45) * mix)
    assert out[3] == pytest.approx(rotated(25.0, -120) * s3)


def test_stage_gain_follows_the_level():
    fitted = parameters()
    for dbm, expected in ((-3, 25.0), (1, 25.0 * 10 ** (-3 / 20)), (3, 25.0 * 10 ** (-9 / 20))):
        amplitude = 0.3 * 10 ** (dbm / 20)
        third = model.evaluate(fitted, "i", -33, 3, amplitude)[3]
        assert abs(third) / (15e-3 * (amplitude / 0.3) ** 2) == pytest.approx(expected, rel=1e-9)


def test_path_q_follows_the_rotated_phasors():
    fitted = parameters()
    out_i = model.evaluate(fitted, "i", -31, 5, 0.3)
    out_q = model.evaluate(fitted, "q", -30, -2, 0.3)
    assert out_q[3] == pytest.approx(rotated(out_i[3], 90))
    assert out_q[1] == pytest.approx(rotated(out_i[1], -90))


def test_level_interpolation_follows_a_power_law():
    fitted = parameters(compression=False)
    low, middle = (model.evaluate(fitted, "i", -33, 3, amplitude)
                   for amplitude in (AMPLITUDES[0], math.sqrt(AMPLITUDES[0] * AMPLITUDES[3])))
    assert abs(middle[3]) / abs(low[3]) == pytest.approx(10 ** (6 / 20), rel=1e-9)
    assert abs(middle[2]) / abs(low[2]) == pytest.approx(10 ** (6 / 20), rel=1e-9)


def test_fit_refuses_garbled_input():
    bases = synthetic_bases(0)
    with pytest.raises(model.FitError):
        model.fit_levels({amplitude: bases[amplitude] for amplitude in AMPLITUDES[:-1]})
    crowded = dict(bases)
    crowded[AMPLITUDES[1] * 1.01] = crowded.pop(AMPLITUDES[2])
    with pytest.raises(model.FitError):
        model.fit_levels(crowded)
    with pytest.raises(model.FitError):
        model.fit_stage(synthetic_stage()[:-1])
    with pytest.raises(KeyError):
        model.fit_levels({amplitude: {"i": bases[amplitude]["i"]} for amplitude in AMPLITUDES})


def test_fit_refuses_vectors_at_a_single_level():
    bases = synthetic_bases(0)
    for amplitude in STEPPED[1:]:
        for path in ("i", "q"):
            bases[amplitude][path] = {name: value for name, value in bases[amplitude][path].items() if name.startswith("sum")}
    with pytest.raises(model.FitError):
        model.fit_levels(bases)


def test_vectors_between_the_stepped_levels_follow_the_level():
    fitted = model.fit_levels(synthetic_bases(0))
    index = model.LEVELS_DBM.index(-4.0)
    assert fitted[f"i_main1_above_db{index}"] == pytest.approx(20 * math.log10(1.3e-3 * 10 ** (-4 / 20)))
    assert fitted[f"i_main1_above_deg{index}"] == pytest.approx(-20)
    assert fitted[f"i_main1_below_deg{index}"] == pytest.approx(-15)
    assert fitted[f"q_second3_above_deg{index}"] % 360 == pytest.approx((10 - 270) % 360)


def test_include_names_every_parameter_once():
    fitted = parameters()
    text = model.include_text(fitted, "python -m lotrim.model")
    assert text.startswith("* Generated by python -m lotrim.model")
    words = [word.split("=")[0] for line in text.splitlines() if line.startswith("+") for word in line[1:].split()]
    assert sorted(words) == sorted(fitted)
    assert "Nmodel " + model.PINS + " tripler_fit" in text


# COMPILED MODEL
# The Verilog-A model against the same equations in Python, a few periods on ngspice

def test_compiled_model_matches_its_equations(tmp_path):
    fitted = parameters()
    osdi = model.compile_model(tmp_path)
    include = tmp_path / "tripler_model.sp"
    include.write_text(model.include_text(fitted, "tests/test_model.py"))
    corner = deck.Corner(".temp 27\n.param vdd=1.2\n", Path("unused"), tmp_path, 1.2, 27.0)
    codes = {("i", "i"): -30, ("i", "q"): 5, ("q", "q"): -35, ("q", "i"): -3}
    run = deck.Run(FREQUENCY, [deck.Segment(codes, 4)], "model_check")
    deck.ngspice(tmp_path, run.name, model.model_text(run, corner, osdi, include, "model_check.txt"))
    table = spectrum.read_table(tmp_path / "model_check.txt", [name for name, _ in model.MODEL_PROBES])
    found = spectrum.measure(table, ["out_i", "out_q", "lo_i"], FREQUENCY, deck.PERIODS, run.stop)

    assert abs(found["lo_i"][1]) == pytest.approx(2 * deck.LO_AMPLITUDE, rel=1e-4)
    for path, main_code, second_code in (("i", -30, 5), ("q", -35, -3)):
        expected = model.evaluate(fitted, path, main_code, second_code, deck.LO_AMPLITUDE)
        for order in (1, 2, 3):
            assert found[f"out_{path}"][order] == pytest.approx(expected[order], rel=2e-3), (path, order)


def test_summing_node_is_the_fundamental_before_the_stage():
    node, _, _ = model.summing(parameters(compression=False), "i", -31, 5, 0.3)
    assert node[1] == pytest.approx(rotated(10e-3, 30) + 2 * rotated(1.3e-3, -20) + 2 * rotated(0.7e-3, 70))


def test_model_trim_nulls_the_models_summing_node(monkeypatch):
    bench = model.ModelBench.__new__(model.ModelBench)
    bench.parameters, bench.amplitude = parameters(compression=False), 0.3
    node = lambda codes, path, main=0, second=0: model.summing(
        bench.parameters, path, codes[model.MAIN[path]] + main, codes[model.SECOND[path]] + second, 0.3)[0][1]
    results = []

    def measure(codes, name):
        results.append({"hrr1_db": min(-20 * np.log10(abs(node(codes, path))) for path in model.PATHS)})
        return results[-1]

    monkeypatch.setattr(bench, "model_measure", measure)
    codes, result = bench.model_trim()
    for path in model.PATHS:
        for main, second in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            assert abs(node(codes, path)) <= abs(node(codes, path, main, second))
    assert result["hrr1_db"] == max(run["hrr1_db"] for run in results)
