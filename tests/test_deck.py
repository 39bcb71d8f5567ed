import numpy as np

from lotrim import deck


def test_code_pins_are_sign_magnitude_on_the_right_axis():
    levels = deck.code_pins({("i", "i"): -5, ("q", "q"): 33})
    assert [levels[f"cii{bit}"] for bit in range(6, -1, -1)] == [1, 0, 0, 0, 1, 0, 1]
    assert [levels[f"cqq{bit}"] for bit in range(6, -1, -1)] == [0, 1, 0, 0, 0, 0, 1]
    assert not any(levels[f"{prefix}{bit}"] for prefix in ("ciq", "cqi") for bit in range(7))


def test_code_steps_have_real_edges():
    run = deck.Run(813.5e6, [deck.Segment({}, 10), deck.Segment({("i", "i"): 32}, 5)], "steps")
    line = next(line for line in deck.sources(run, 1.2) if line.startswith("Vcii5 "))
    start = run.segments[0].end
    assert line == f"Vcii5 cii5 0 PWL(0 0 {start:.6g} 0 {start + deck.CODE_EDGE:.6g} 1.2)"


def test_main_axis_is_the_switching_lo():
    assert deck.MAIN == {"i": ("i", "i"), "q": ("q", "q")}
    assert deck.SECOND == {"i": ("i", "q"), "q": ("q", "i")}


def test_drift_is_zero_on_a_settled_record_and_seen_on_a_moving_one():
    frequency, periods = 813.5e6, 16
    time = np.linspace(0, periods / frequency, periods * 256 + 1)
    run = deck.Run(frequency, [deck.Segment({}, periods - deck.PERIODS)], "settled")
    steady = np.cos(2 * np.pi * frequency * time)
    growing = (1 + 0.05 * time * frequency / periods) * steady
    for amplitude, expected in ((steady, 0.0), (growing, 0.05 * deck.PERIODS / 2 / periods)):
        table = {"time": time, "sum_i": amplitude, "sum_q": amplitude}
        assert abs(deck.drift(run, table) - expected) < 1e-4


def test_a_resumed_run_steps_from_the_saved_code_at_full_lo():
    saved = deck.Start("/tmp/basis.ic", {("i", "q"): 32})
    run = deck.Run(813.5e6, [deck.Segment({("i", "i"): -33}, deck.RESUME_SETTLE_PERIODS)], "verify", start=saved)
    lines = deck.sources(run, 1.2)
    edge = deck.CODE_EDGE
    assert next(line for line in lines if line.startswith("Vcii5 ")) == f"Vcii5 cii5 0 PWL(0 0 {edge:.6g} 0 {2 * edge:.6g} 1.2)"
    assert next(line for line in lines if line.startswith("Vcii6 ")) == f"Vcii6 cii6 0 PWL(0 0 {edge:.6g} 0 {2 * edge:.6g} 1.2)"
    assert next(line for line in lines if line.startswith("Vciq5 ")) == f"Vciq5 ciq5 0 PWL(0 1.2 {edge:.6g} 1.2 {2 * edge:.6g} 0)"
    assert next(line for line in lines if line.startswith("Vcii4 ")) == "Vcii4 cii4 0 PWL(0 0)"
    assert all(" * 1 * cos(" in line for line in lines if line.startswith("Blo"))


def test_a_step_that_drops_many_unit_cells_settles_longer():
    short = deck.RESUME_SETTLE_PERIODS
    long = short + deck.LEAP_PERIODS
    assert long > short
    cases = [
        ({("i", "q"): 32}, {("i", "i"): -28, ("i", "q"): -1}, long),   # from the basis code
        ({("i", "i"): 32}, {("i", "q"): 32}, long),                     # the basis run's last step
        ({}, {("i", "i"): 32}, short),
        ({("i", "i"): -28}, {("i", "i"): -29}, short),
        ({("i", "i"): -31}, {("i", "i"): -32}, long),                   # 31 cells dropped at the carry
        ({("i", "i"): -32}, {("i", "i"): -31}, long),
        ({("q", "i"): 3}, {("q", "i"): -3}, short),                     # sign only, every leg stays on
        ({("q", "q"): 15}, {}, short),
        ({("q", "q"): 16}, {}, long),
    ]
    for saved, codes, expected in cases:
        assert deck.settle_periods(short, saved, codes) == expected


def test_every_run_ends_on_a_whole_period_and_leaves_its_state():
    period = 1 / 813.5e6
    corner = deck.Corner("* header\n", "cells.spice", ".", 1.2, 27)
    for start in (None, deck.Start("/tmp/basis.ic", {})):
        run = deck.Run(813.5e6, [deck.Segment({}, 5)], "resumed", start=start)
        text = deck.text(run, corner, "resumed.txt")
        stop = float(next(line for line in text.splitlines() if line.startswith(".tran ")).split()[2])
        assert abs(stop / period - (5 + deck.PERIODS)) < 1e-6
        assert "wrnodev resumed.ic" in text
        assert ('.include "/tmp/basis.ic"' in text) == (start is not None)
