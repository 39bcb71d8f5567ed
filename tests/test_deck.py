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
