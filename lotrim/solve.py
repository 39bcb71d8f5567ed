import numpy as np

FULL_SCALE = 63
BASIS_STEP = 32


def basis(zero, main, second, step=BASIS_STEP):
    """Feedthrough and per-LSB tuner vectors from three phasors: code zero, +step main, +step second."""
    return zero, (main - zero) / step, (second - zero) / step


def solve(feedthrough, main, second):
    """Real codes (main, second) that null feedthrough + main * c_main + second * c_second.

    Raises ValueError where the two basis vectors are parallel, so no pair of codes can reach
    every phase.
    """
    matrix = np.array([[main.real, second.real], [main.imag, second.imag]])
    if abs(np.linalg.det(matrix)) < 1e-9 * (abs(main) * abs(second) + 1e-300):
        raise ValueError("tuner basis vectors are parallel; the trim cannot be solved")
    code = np.linalg.solve(matrix, [-feedthrough.real, -feedthrough.imag])
    return float(code[0]), float(code[1])


def quantise(value):
    """(nearest code in -63..63, whether it was clamped)."""
    code = int(np.rint(value))
    return max(-FULL_SCALE, min(FULL_SCALE, code)), abs(code) > FULL_SCALE


def rounding_bound(main, second):
    """Largest residual that rounding alone leaves: half an LSB on each axis."""
    return 0.5 * (abs(main) + abs(second))


def bits(code):
    """Pin levels 6..0 of a signed code: bit 6 is the sign (1 = negative), 5..0 the magnitude."""
    if not -FULL_SCALE <= code <= FULL_SCALE or code != int(code):
        raise ValueError(f"code {code} is outside -63..63")
    magnitude = abs(int(code))
    return [int(code < 0)] + [(magnitude >> bit) & 1 for bit in range(5, -1, -1)]


def refine(code, residual, main, second):
    """The next code to try from a verified residual, or None where the code should stand.

    A fresh solve around the code with the same basis corrects what rounding, leg mismatch and
    the tuner's own nonlinearity left. Where it rounds to no change on both axes, the residual
    is already within the rounding bound and the code stands.
    """
    delta_main, delta_second = solve(residual, main, second)
    step = (int(np.rint(delta_main)), int(np.rint(delta_second)))
    if step == (0, 0):
        return None
    return (quantise(code[0] + step[0])[0], quantise(code[1] + step[1])[0])


def output_null(sum_a, out_a, sum_b, out_b, floor):
    """The summing-node residual at which the output's fundamental is null, from two runs.

    The output's fundamental is gain * sum + made: the output stage's gain at fo on the summing
    node's residual, plus the fundamental that the stage makes itself from 3fo and 5fo. Two runs
    at different codes give both. Where their summing-node residuals differ by less than floor,
    the gain is not known and the target stays at zero.
    """
    if abs(sum_a - sum_b) < floor:
        return 0j
    gain = (out_a - out_b) / (sum_a - sum_b)
    made = out_b - gain * sum_b
    return -made / gain
