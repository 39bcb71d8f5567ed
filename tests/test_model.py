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


def test_summing_phasors_recover_the_basis():
    lo = rotated(0.6, -20)
    feed, main, second = rotated(40e-3, 150), rotated(1.3e-3, -20), rotated(0.7e-3, 70)
    core3, main3 = rotated(15e-3, 40), rotated(0.1e-3, 200)

    def segment(main_code, second_code):
        phasors = np.zeros(11, complex)
        phasors[1] = (feed + main_code * main + second_code * second) * (lo / abs(lo))
        phasors[2] = rotated(5e-3, 10) * (lo / abs(lo)) ** 2
        phasors[3] = (core3 + main_code * main3) * (lo / abs(lo)) ** 3
        common = np.zeros(11, complex)
        common[2] = rotated(30e-3, -40) * (lo / abs(lo)) ** 2
        return {"sum_i": phasors, "lo_i": np.array([0, lo]), "common_i": common}

    found = model.summing_phasors([segment(0, 0), segment(32, 0), segment(0, 32)], "i")
    assert found["feed"] == pytest.approx(feed)
    assert found["main1"] == pytest.approx(main)
    assert found["second1"] == pytest.approx(second)
    assert found["core3"] == pytest.approx(core3)
    assert found["main3"] == pytest.approx(main3)
    assert found["second3"] == pytest.approx(0, abs=1e-12)
    assert found["core2"] == pytest.approx(rotated(5e-3, 10))
    assert found["common2"] == pytest.approx(rotated(30e-3, -40))


# GAIN ERROR

def result(gain_i, gain_q, dead=False):
    return {"gain_db": min(gain_i, gain_q), "paths": {"i": {"gain_db": gain_i, "dead": dead}, "q": {"gain_db": gain_q, "dead": False}}}


def test_gain_error_is_absolute_in_both_orders():
    assert model.gain_error(result(0.5, 0.7), result(0.2, 0.1)) == pytest.approx(0.4)
    assert model.gain_error(result(0.2, 0.1), result(0.5, 0.7)) == pytest.approx(0.4)


def test_dead_output_fails_the_gain_error():
    assert model.gain_error(result(-100, -100, dead=True), result(-100, -100, dead=True)) == model.DEAD_ERROR_DB
    assert model.gain_error(result(0.5, 0.5), result(-100, -100, dead=True)) == model.DEAD_ERROR_DB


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


def test_stage_point_separates_gain_and_made_fundamental():
    gain1, gain2, gain3, made = rotated(2.0, -80), rotated(6.0, 100), rotated(9.0, -150), rotated(4e-3, 30)
    drive = {2: rotated(20e-3, 35), 3: rotated(30e-3, -70)}
    common = rotated(40e-3, 80)
    mix = drive[3] * np.conj(common) / abs(drive[3])
    tone = rotated(1.5e-3, 120)

    def output(sign):
        return [0, gain1 * sign * tone + made * mix, gain2 * drive[2], gain3 * drive[3]]

    point = model.stage_point(output(1), output(-1), drive, common, tone)
    assert point["gain1"] == pytest.approx(gain1)
    assert point["gain2"] == pytest.approx(gain2)
    assert point["gain3"] == pytest.approx(gain3)
    assert point["made"] == pytest.approx(made)
    swapped = model.stage_point(output(-1), output(1), drive, common, tone)
    assert swapped["made"] == pytest.approx(made)
    with pytest.raises(model.FitError):
        model.stage_point(output(1), output(-1), drive, 0j, tone)
    assert swapped["gain1"] == pytest.approx(-gain1)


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

AMPLITUDES = (0.15, 0.3, 0.6)


def synthetic_bases(path_angle):
    """{amplitude: {path: phasors}} whose 3fo grows as the square of the level."""
    bases = {}
    for amplitude in AMPLITUDES:
        growth = (amplitude / 0.3) ** 2
        phasors = {"feed": rotated(40e-3 * amplitude / 0.3, 150), "main1": rotated(1.3e-3, -20),
                   "second1": rotated(0.7e-3, 70), "core3": rotated(15e-3 * growth, 40), "main3": rotated(0.1e-3, 200),
                   "second3": rotated(0.05e-3, 10), "core2": rotated(5e-3 * growth, 10),
                   "common2": rotated(30e-3 * growth, -40)}
        bases[amplitude] = {path: {name: rotated(value, -90 * order * (path == "q"))
                                   for (name, value), order in zip(phasors.items(), (1, 1, 1, 3, 3, 3, 2, 2))}
                            for path in ("i", "q")}
    return bases


def synthetic_stage(compression=True):
    points = []
    for size in (2e-3, 5e-3, 10e-3, 20e-3, 40e-3):
        squeeze = 1 / (1 + size / 20e-3) if compression else 1.0
        points.append((size, {"gain1": rotated(3.0, -60), "gain2": rotated(8.0 * squeeze, 90),
                              "gain3": rotated(25.0 * squeeze, -120), "made": rotated(2e-3, 45)}))
    return points


def parameters(compression=True):
    return {"f_fit": FREQUENCY, **model.fit_levels(synthetic_bases(0)), **model.fit_stage(synthetic_stage(compression)),
            "g_out": 1 / 780, "c_out": 30e-15, "c_fit": 100e-15, "i_out": 0.6e-3, "i_rest": 5e-3,
            "g_in": 0.0, "c_in": 0.0}


def test_equations_at_a_fitted_level_with_a_linear_stage():
    out = model.evaluate(parameters(compression=False), "i", -20, 5, 0.3)
    s1 = rotated(40e-3, 150) - 20 * rotated(1.3e-3, -20) + 5 * rotated(0.7e-3, 70)
    s3 = rotated(15e-3, 40) - 20 * rotated(0.1e-3, 200) + 5 * rotated(0.05e-3, 10)
    s2 = rotated(5e-3, 10)
    mix = s3 * np.conj(rotated(30e-3, -40)) / abs(s3)
    assert out[1] == pytest.approx(rotated(3.0, -60) * s1 + rotated(2e-3, 45) * mix)
    assert out[2] == pytest.approx(rotated(8.0, 90) * s2)
    assert out[3] == pytest.approx(rotated(25.0, -120) * s3)


def test_stage_compresses_between_its_drives():
    fitted = parameters()
    small, large = (abs(model.evaluate(fitted, "i", 0, 0, amplitude)[3]) / (15e-3 * (amplitude / 0.3) ** 2)
                    for amplitude in (0.3 * math.sqrt(0.1 / 0.3) ** 0.5, 0.3))
    assert 20 * math.log10(large) == pytest.approx(20 * math.log10(25 / (1 + 15e-3 / 20e-3)), abs=0.3)
    assert small > large


def test_path_q_follows_the_rotated_phasors():
    fitted = parameters()
    out_i = model.evaluate(fitted, "i", -20, 5, 0.3)
    out_q = model.evaluate(fitted, "q", -20, 5, 0.3)
    assert out_q[3] == pytest.approx(rotated(out_i[3], 90))
    assert out_q[1] == pytest.approx(rotated(out_i[1], -90))


def test_level_interpolation_follows_a_power_law():
    fitted = parameters(compression=False)
    low, middle = (model.evaluate(fitted, "i", 0, 0, amplitude) for amplitude in (0.15, math.sqrt(0.15 * 0.3)))
    assert abs(middle[3]) / abs(low[3]) == pytest.approx(2, rel=1e-9)
    assert abs(middle[2]) / abs(low[2]) == pytest.approx(2, rel=1e-9)


def test_fit_refuses_garbled_input():
    bases = synthetic_bases(0)
    with pytest.raises(model.FitError):
        model.fit_levels({amplitude: bases[amplitude] for amplitude in AMPLITUDES[:2]})
    with pytest.raises(model.FitError):
        model.fit_levels({0.3: bases[0.3], 0.301: bases[0.6], 0.6: bases[0.15]})
    with pytest.raises(model.FitError):
        model.fit_stage(synthetic_stage()[:4])
    with pytest.raises(KeyError):
        model.fit_levels({amplitude: {"i": bases[amplitude]["i"]} for amplitude in AMPLITUDES})


def test_include_names_every_parameter_once():
    fitted = parameters()
    text = model.include_text(fitted, "python -m lotrim.model")
    assert text.startswith("* Generated by python -m lotrim.model")
    words = [word.split("=")[0] for line in text.splitlines() if line.startswith("+") for word in line[1:].split()]
    assert sorted(words) == sorted(fitted)
    assert "Nmodel " + model.PINS + " tripler_fit" in text


# COMPILED MODEL
# The Verilog-A model against the same equations in Python, a few periods on ngspice. The step is
# cut to an eighth of the benches' own, because gear's error on the output capacitance at 3fo is
# 2% at 64 steps a period.

def test_compiled_model_matches_its_equations(tmp_path, monkeypatch):
    monkeypatch.setattr(deck, "STEPS_PER_PERIOD", 512)
    fitted = parameters()
    osdi = model.compile_model(tmp_path)
    include = tmp_path / "tripler_model.sp"
    include.write_text(model.include_text(fitted, "tests/test_model.py"))
    corner = deck.Corner(".temp 27\n.param vdd=1.2\n", Path("unused"), tmp_path, 1.2, 27.0)
    codes = {("i", "i"): -20, ("i", "q"): 5, ("q", "q"): 11, ("q", "i"): -3}
    run = deck.Run(FREQUENCY, [deck.Segment(codes, 4)], "model_check")
    deck.ngspice(tmp_path, run.name, model.model_text(run, corner, osdi, include, "model_check.txt"))
    table = spectrum.read_table(tmp_path / "model_check.txt", [name for name, _ in model.MODEL_PROBES])
    found = spectrum.measure(table, ["out_i", "out_q", "lo_i"], FREQUENCY, deck.PERIODS, run.stop)

    assert abs(found["lo_i"][1]) == pytest.approx(2 * deck.LO_AMPLITUDE, rel=1e-4)
    for path, main_code, second_code in (("i", -20, 5), ("q", 11, -3)):
        expected = model.evaluate(fitted, path, main_code, second_code, deck.LO_AMPLITUDE)
        for order in (1, 2, 3):
            assert found[f"out_{path}"][order] == pytest.approx(expected[order], rel=2e-3), (path, order)
