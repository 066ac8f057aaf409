# ------------------------------------------------------------------------------
# vectfit.py : common-pole rational fit of sampled transfers
# ------------------------------------------------------------------------------

import numpy as np


class FitError(Exception):
    """The rational fit cannot be formed or gives no finite poles."""


def fit(s, responses, start, iterations=40):
    """Vector fitting with poles common to every response.

    s holds the complex frequencies of the samples, responses the sampled
    transfers, start the starting poles (those with a positive imaginary part
    stand for their pair). Each response is weighted by its own magnitude, so
    the least-squares error is relative. Unstable poles are kept as they come,
    because the fit identifies poles and does not build a stable macromodel.

    Returns (poles, residues, constants, models): poles as a list with one
    entry per real pole or pair, residues a list per response matching the
    poles, the constant term of each response and each model at s.
    """
    s = np.asarray(s, dtype=complex)
    responses = [np.asarray(response, dtype=complex) for response in responses]
    if any(len(response) != len(s) for response in responses):
        raise FitError("responses and frequencies differ in length")
    weights = [1 / np.abs(response) for response in responses]
    if not all(np.all(np.isfinite(weight)) for weight in weights):
        raise FitError("a response is zero or not finite")
    poles = _one_per_pair(np.asarray(start, dtype=complex))

    # pole relocation
    for _ in range(iterations):
        basis = _basis(s, poles)
        order = basis.shape[1]
        if len(s) * 2 < (order + 1) * len(responses) + order:
            raise FitError(f"{len(s)} samples are too few for {order} poles")
        blocks = []
        targets = []
        width = (order + 1) * len(responses) + order
        for number, (response, weight) in enumerate(zip(responses, weights)):
            block = np.zeros((len(s), width), dtype=complex)
            block[:, number * (order + 1):number * (order + 1) + order] = basis
            block[:, number * (order + 1) + order] = 1
            block[:, (order + 1) * len(responses):] = -response[:, None] * basis
            blocks.append(block * weight[:, None])
            targets.append(response * weight)
        solution = _solve(np.vstack(blocks), np.concatenate(targets))
        sigma = solution[(order + 1) * len(responses):]
        state, column = _state_space(poles)
        relocated = np.linalg.eigvals(state - np.outer(column, sigma))
        if not np.all(np.isfinite(relocated)):
            raise FitError("pole relocation gave poles that are not finite")
        poles = _one_per_pair(relocated)

    # residues with the poles held
    basis = np.hstack([_basis(s, poles), np.ones((len(s), 1))])
    residues, constants, models = [], [], []
    for response, weight in zip(responses, weights):
        solution = _solve(basis * weight[:, None], response * weight)
        models.append(basis @ solution)
        constants.append(solution[-1])
        residues.append(_pack(poles, solution[:-1]))
    return poles, residues, constants, models


def _one_per_pair(values, tolerance=1e-9):
    poles = []
    for value in values:
        if abs(value.imag) <= tolerance * abs(value):
            poles.append(complex(value.real, 0))
        elif value.imag > 0:
            poles.append(complex(value))
    return poles


def _basis(s, poles):
    # real-coefficient basis, two columns for each pair
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def _state_space(poles):
    size = sum(1 if pole.imag == 0 else 2 for pole in poles)
    state = np.zeros((size, size))
    column = np.zeros(size)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            state[k, k] = pole.real
            column[k] = 1
            k += 1
        else:
            state[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            column[k] = 2
            k += 2
    return state, column


def _pack(poles, coefficients):
    residues = []
    k = 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(complex(coefficients[k]))
            k += 1
        else:
            residues.append(complex(coefficients[k], coefficients[k + 1]))
            k += 2
    return residues


def _solve(matrix, target):
    # real unknowns from complex equations, columns scaled for conditioning
    real = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(real, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(real / scale, np.concatenate([target.real, target.imag]), rcond=None)
    return solution / scale
