import math
from pathlib import Path

import numpy as np
import pytest

from lotrim import figures, spectrum

CASES = Path(__file__).parent / "cases"
FREQUENCY = 813.5e6
PERIOD = 1 / FREQUENCY
NAMES = ["out_i", "out_q", "lo_i", "lo_q"]


def measured(name, periods=4, end=5 * PERIOD):
    table = spectrum.read_table(CASES / name, NAMES)
    found = spectrum.measure(table, NAMES, FREQUENCY, periods, end)
    return figures.tripler_figures(found["out_i"], found["out_q"], found["lo_i"], found["lo_q"]), found


# KNOWN ANSWERS

def test_known_hrr():
    result, _ = measured("known_hrr.txt")
    assert result["hrr1_db"] == pytest.approx(30.0, abs=0.05)
    assert result["hrr2_db"] == pytest.approx(20.0, abs=0.05)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.3 / 0.6), abs=0.05)
    assert result["phase_err_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["h3_over_others_db"] == pytest.approx(20.0, abs=0.05)


def test_phasor_phase_refers_to_time_zero():
    _, early = measured("known_hrr.txt", periods=3, end=4 * PERIOD)
    _, late = measured("known_hrr.txt", periods=3, end=6 * PERIOD)
    assert abs(early["out_i"][3] - late["out_i"][3]) < 1e-4
    assert math.degrees(np.angle(late["out_i"][3])) == pytest.approx(35.0, abs=0.05)


def test_swapped_iq_reads_reversed_sequence():
    result, _ = measured("swapped_iq.txt")
    assert result["phase_err_deg"] == pytest.approx(180.0, abs=0.1)


def test_angles_straddling_the_wrap():
    result, found = measured("straddle.txt")
    assert math.degrees(np.angle(found["out_i"][3])) == pytest.approx(170.0, abs=0.05)
    assert math.degrees(np.angle(found["out_q"][3])) == pytest.approx(-100.0, abs=0.05)
    assert result["phase_err_deg"] == pytest.approx(0.0, abs=0.05)


def test_phase_error_sign_and_wrap():
    lead = np.exp(1j * math.radians(-178))
    assert figures.phase_error_deg(lead, lead * np.exp(1j * math.radians(93))) == pytest.approx(3.0)
    assert figures.phase_error_deg(lead, lead * np.exp(1j * math.radians(87))) == pytest.approx(3.0)


# FAILING INPUTS

def test_dead_waveform_gives_failing_figures():
    result, _ = measured("dead.txt")
    assert result["hrr1_db"] < 0
    assert result["gain_db"] < -20
    assert result["h3_over_others_db"] < 0
    assert result["phase_err_deg"] == 180.0


def test_weak_but_clean_output_still_fails():
    out = np.zeros(11, complex)
    out[3], out[1] = 1e-3, 1e-5
    lo = np.zeros(11, complex)
    lo[1] = 0.632
    result = figures.tripler_figures(out, out * 1j, lo, lo)
    assert result["gain_db"] < -20 and result["hrr1_db"] < 0 and result["phase_err_deg"] == 180.0


def test_truncated_file_fails():
    with pytest.raises(spectrum.RecordError, match="truncated"):
        spectrum.read_table(CASES / "truncated.txt", NAMES)


def test_short_record_fails():
    table = spectrum.read_table(CASES / "known_hrr.txt", NAMES)
    with pytest.raises(spectrum.RecordError, match="truncated"):
        spectrum.window(table["time"], table["out_i"], FREQUENCY, 4, 9 * PERIOD)
    with pytest.raises(spectrum.RecordError, match="short"):
        spectrum.window(table["time"], table["out_i"], FREQUENCY, 8, 5 * PERIOD)


def test_non_uniform_record_fails():
    time = np.linspace(0, 6 * PERIOD, 601)
    gapped = np.delete(time, range(200, 240))
    with pytest.raises(spectrum.RecordError, match="not uniform"):
        spectrum.window(gapped, np.cos(2 * math.pi * FREQUENCY * gapped), FREQUENCY, 4, 5 * PERIOD)
    backwards = time.copy()
    backwards[300], backwards[301] = backwards[301], backwards[300]
    with pytest.raises(spectrum.RecordError, match="not uniform"):
        spectrum.window(backwards, np.cos(2 * math.pi * FREQUENCY * backwards), FREQUENCY, 4, 5 * PERIOD)


def test_garbled_and_missing_files_fail(tmp_path):
    with pytest.raises(spectrum.RecordError, match="no such"):
        spectrum.read_table(tmp_path / "absent.txt", NAMES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time out_i out_q lo_i lo_q\n0 1 2 3 4\n1e-12 1 nan? 3 4\n")
    with pytest.raises(spectrum.RecordError, match="unparsed"):
        spectrum.read_table(garbled, NAMES)
    with pytest.raises(spectrum.RecordError, match="no column"):
        spectrum.read_table(CASES / "known_hrr.txt", ["out_x"])


# WORST OF

@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_in_both_orders(order):
    runs = [{"hrr1_db": 31.0, "gain_db": -4.0, "phase_err_deg": 0.7},
            {"hrr1_db": 27.5, "gain_db": -6.5, "phase_err_deg": 2.1}][::order]
    assert figures.worst(runs, "hrr1_db") == 27.5
    assert figures.worst(runs, "gain_db") == -6.5
    assert figures.worst(runs, "phase_err_deg") == 2.1


@pytest.mark.parametrize("order", [1, -1])
def test_tripler_takes_the_worse_path_in_both_orders(order):
    lo = np.zeros(11, complex)
    lo[1] = 0.6
    good, poor = np.zeros(11, complex), np.zeros(11, complex)
    good[3], good[1], good[2] = 0.3, 0.003, 0.01
    poor[3], poor[1], poor[2] = 0.2, 0.02, 0.001
    first, second = (good, poor) if order == 1 else (poor, good)
    result = figures.tripler_figures(first, second * 1j, lo, lo)
    assert result["hrr1_db"] == pytest.approx(20.0)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.6))
    assert result["hrr2_db"] == pytest.approx(20 * math.log10(0.3 / 0.01))
