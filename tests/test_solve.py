import cmath

import numpy as np
import pytest

from lotrim import solve


def synthetic(main_code, second_code, noise=0.0, seed=7):
    """Feedthrough and basis phasors as a basis transient would read them at the summing node."""
    generator = np.random.default_rng(seed)
    main = 2.1e-3 * cmath.exp(1j * 0.35)
    second = 1.0e-3 * cmath.exp(1j * (0.35 + 1.62))
    feedthrough = -(main_code * main + second_code * second)
    jitter = lambda: noise * complex(*generator.normal(size=2))
    zero = feedthrough + jitter()
    return zero, zero + 32 * main + jitter(), zero + 32 * second + jitter()


@pytest.mark.parametrize("codes", [(-23, 11), (47, -5), (0, 0), (-63, 63)])
def test_solver_recovers_known_code(codes):
    vectors = solve.basis(*synthetic(*codes, noise=1e-6))
    solved = solve.solve(*vectors)
    assert [solve.quantise(value)[0] for value in solved] == list(codes)


def test_solution_is_not_a_neighbour():
    vectors = solve.basis(*synthetic(-23, 11))
    assert solve.solve(*vectors) == pytest.approx((-23.0, 11.0), abs=1e-6)


def test_clamp_is_flagged():
    assert solve.quantise(70.2) == (63, True)
    assert solve.quantise(-63.4) == (-63, False)
    assert solve.quantise(-64.0) == (-63, True)


def test_parallel_basis_is_refused():
    main = 1e-3 + 0j
    with pytest.raises(ValueError, match="parallel"):
        solve.solve(0.5e-3 + 0.1e-3j, main, 2 * main)


def test_bits_are_sign_magnitude():
    assert solve.bits(0) == [0, 0, 0, 0, 0, 0, 0]
    assert solve.bits(37) == [0, 1, 0, 0, 1, 0, 1]
    assert solve.bits(-5) == [1, 0, 0, 0, 1, 0, 1]
    assert solve.bits(-63) == [1, 1, 1, 1, 1, 1, 1]
    with pytest.raises(ValueError):
        solve.bits(64)


def test_refine_steps_toward_the_null():
    zero, main, second = solve.basis(*synthetic(-23, 11))
    residual = zero + (-21) * main + 11 * second
    assert solve.refine((-21, 11), residual, main, second) == (-23, 11)
    assert solve.refine((-23, 11), 0.6 * main + 0.4 * second, main, second) == (-24, 11)
    assert solve.refine((-23, 11), 0.2 * main - 0.7 * second, main, second) == (-23, 12)


def test_refine_stands_within_the_rounding_bound():
    _, main, second = solve.basis(*synthetic(-23, 11))
    residual = 0.45 * main - 0.45 * second
    assert abs(residual) <= solve.rounding_bound(main, second)
    assert solve.refine((-23, 11), residual, main, second) is None


def test_stage_separates_coupled_gains_and_made_term():
    gains, made = [5.7 * cmath.exp(2.3j), -1.2 + 0.4j], 4e-3 * cmath.exp(-0.4j)
    sums = [[8.6e-3 * cmath.exp(0.4j), 1e-3], [0.9e-3 * cmath.exp(-3.07j), 1e-3], [8.6e-3 * cmath.exp(0.4j), -2e-3j]]
    outputs = [gains[0] * first + gains[1] * second + made for first, second in sums]
    found, found_made = solve.stage(sums, outputs)
    assert found == [pytest.approx(gains[0]), pytest.approx(gains[1])]
    assert found_made == pytest.approx(made)
