import numpy as np
import pytest

from lotrim import spectrum, startup

VDD = 1.2
RAMP, LOW, HIGH, END = 1e-6, 1.6e-6, 1.8e-6, 2.4e-6


def record(start_delay=60e-9, enable_delay=90e-9, final=8e-3, dead=False):
    """A supply current that reaches final with a known delay after the ramp and after EN."""
    time = np.linspace(0, END, 24001)
    supply_voltage = np.clip(time / RAMP, 0, 1) * VDD
    enable = np.where((time > LOW) & (time < HIGH), 0.0, supply_voltage)
    current = np.zeros_like(time)
    if not dead:
        ramp_on = time > 0.95 * RAMP + start_delay
        current[ramp_on & (time < LOW)] = final
        current[(time >= 0.95 * RAMP) & ~ramp_on] = 0.5 * final
        current[time > HIGH + enable_delay] = final
        current[(time >= HIGH) & (time <= HIGH + enable_delay)] = 0.3 * final
    current += 1e-7
    return {"time": time, "supply": current, "supply_voltage": supply_voltage, "enable": enable}


def test_known_settling_times():
    result = startup.measure(record(), 8e-3, VDD, LOW, HIGH, END)
    assert result["t_ramp_ns"] == pytest.approx(60, abs=0.5)
    assert result["t_enable_ns"] == pytest.approx(90, abs=0.5)
    assert result["t_start_ns"] == pytest.approx(90, abs=0.5)


def test_slower_ramp_is_the_worst_in_either_order():
    result = startup.measure(record(start_delay=150e-9, enable_delay=40e-9), 8e-3, VDD, LOW, HIGH, END)
    assert result["t_start_ns"] == pytest.approx(150, abs=0.5)


def test_dead_bias_gives_a_failing_time():
    result = startup.measure(record(dead=True), 8e-3, VDD, LOW, HIGH, END)
    assert result["t_start_ns"] > 200
    assert result["i_ramp_ma"] < 0.01


def test_current_away_from_the_forced_point_fails():
    result = startup.measure(record(final=7e-3), 8e-3, VDD, LOW, HIGH, END)
    assert result["t_start_ns"] > 200


def test_missing_forced_point_fails(tmp_path):
    (tmp_path / "startup_forced.txt").write_text("nothing here\n")
    with pytest.raises(spectrum.RecordError):
        startup.read_forced(tmp_path / "startup_forced.txt")
