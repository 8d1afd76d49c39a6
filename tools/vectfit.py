"""Rational fits of sampled frequency responses by vector fitting.

The responses of one fit share their poles, so a block with several inputs
and one output needs one state per pole. Complex poles are stored once, as
the member of the pair with positive imaginary part.
"""

import numpy as np


class FitError(Exception):
    pass


class RationalFit:
    """Sum of pole-residue terms, a direct term and a slope term per response."""

    def __init__(self, poles, residues, direct, slope):
        self.poles = np.asarray(poles, dtype=complex)
        self.residues = np.asarray(residues, dtype=complex)
        self.direct = np.asarray(direct, dtype=float)
        self.slope = np.asarray(slope, dtype=float)

    @property
    def real_poles(self):
        return [k for k, pole in enumerate(self.poles) if pole.imag == 0]

    @property
    def pole_pairs(self):
        return [k for k, pole in enumerate(self.poles) if pole.imag != 0]

    @property
    def order(self):
        return len(self.real_poles) + 2 * len(self.pole_pairs)

    def evaluate(self, frequencies):
        s = 2j * np.pi * np.asarray(frequencies, dtype=float)
        out = np.zeros((len(self.residues), len(s)), dtype=complex)
        for index, pole in enumerate(self.poles):
            for response in range(len(self.residues)):
                residue = self.residues[response, index]
                term = residue / (s - pole)
                if pole.imag != 0:
                    term = term + np.conj(residue) / (s - np.conj(pole))
                out[response] += term
        out += self.direct[:, None] + s[None, :] * self.slope[:, None]
        return out

    def misfit_db(self, frequencies, responses):
        """Worst relative misfit of each response, as 20 log10(1 + |error| / |data|)."""
        model = self.evaluate(frequencies)
        data = _as_responses(responses, len(frequencies))
        error = np.abs(model - data) / np.abs(data)
        return [float(np.max(20 * np.log10(1 + row))) for row in error]


def _as_responses(responses, count):
    data = np.atleast_2d(np.asarray(responses, dtype=complex))
    if data.shape[1] != count:
        raise FitError("each response needs one value per frequency")
    if not np.all(np.isfinite(data)):
        raise FitError("a response holds a value that is not finite")
    if np.any(data == 0):
        raise FitError("a response passes through zero, so its relative misfit is undefined")
    return data


def _check_frequencies(frequencies):
    freqs = np.asarray(frequencies, dtype=float)
    if freqs.ndim != 1 or len(freqs) < 4:
        raise FitError("a fit needs at least four frequencies")
    if not np.all(np.isfinite(freqs)) or np.any(freqs <= 0) or np.any(np.diff(freqs) <= 0):
        raise FitError("frequencies must be positive and increasing")
    return freqs


def _basis(s, poles):
    """Real-valued partial-fraction columns: one per real pole, two per pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def _sorted_poles(values):
    """Left-half-plane poles, one member per pair, ordered by magnitude."""
    kept = []
    for value in values:
        value = complex(-abs(value.real), value.imag)
        if abs(value.imag) <= 1e-9 * abs(value):
            kept.append(complex(value.real, 0.0))
        elif value.imag > 0:
            kept.append(value)
    return np.array(sorted(kept, key=abs), dtype=complex)


def _solve(matrix, rhs):
    stacked = np.vstack([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(stacked, axis=0)
    scale[scale == 0] = 1
    solution = np.linalg.lstsq(stacked / scale, target, rcond=None)[0]
    return solution / scale


def _relocate(s, data, weights, poles, slopes):
    """One pole relocation step with the weighting function sigma."""
    phi = _basis(s, poles)
    width = phi.shape[1]
    count = len(data)
    blocks = []
    targets = []
    columns = count * (width + 2) + width
    for index, response in enumerate(data):
        block = np.zeros((len(s), columns), dtype=complex)
        start = index * (width + 2)
        block[:, start:start + width] = phi
        block[:, start + width] = 1
        if slopes[index]:
            block[:, start + width + 1] = s
        block[:, count * (width + 2):] = -response[:, None] * phi
        blocks.append(block * weights[index][:, None])
        targets.append(response * weights[index])
    sigma = _solve(np.vstack(blocks), np.concatenate(targets))[count * (width + 2):]

    # poles of the new fit are the zeros of sigma
    state = np.zeros((width, width))
    feed = np.zeros(width)
    column = 0
    for pole in poles:
        if pole.imag == 0:
            state[column, column] = pole.real
            feed[column] = 1
            column += 1
        else:
            state[column:column + 2, column:column + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            feed[column] = 2
            column += 2
    return _sorted_poles(np.linalg.eigvals(state - np.outer(feed, sigma)))


def _residues(s, data, weights, poles, slopes):
    phi = _basis(s, poles)
    width = phi.shape[1]
    residues = np.zeros((len(data), len(poles)), dtype=complex)
    direct = np.zeros(len(data))
    slope = np.zeros(len(data))
    for index, response in enumerate(data):
        matrix = np.hstack([phi, np.ones((len(s), 1)), s[:, None] if slopes[index] else np.zeros((len(s), 1))])
        solution = _solve(matrix * weights[index][:, None], response * weights[index])
        column = 0
        for number, pole in enumerate(poles):
            if pole.imag == 0:
                residues[index, number] = solution[column]
                column += 1
            else:
                residues[index, number] = solution[column] + 1j * solution[column + 1]
                column += 2
        direct[index] = solution[width]
        slope[index] = solution[width + 1] if slopes[index] else 0.0
    return residues, direct, slope


def fit(frequencies, responses, pairs, slopes=None, iterations=25):
    """Fit responses (rows, complex) sampled at frequencies (Hz) with 2 x pairs shared poles.

    slopes says, for each response, whether it may carry a term proportional
    to s (a capacitance in an admittance). The misfit is weighted relative to
    each response, so responses of very different size fit equally well.
    """
    freqs = _check_frequencies(frequencies)
    data = _as_responses(responses, len(freqs))
    if pairs < 1:
        raise FitError("a fit needs at least one pole pair")
    if slopes is None:
        slopes = [False] * len(data)
    if len(slopes) != len(data):
        raise FitError("slopes needs one entry per response")
    s = 2j * np.pi * freqs
    weights = [1 / np.abs(response) for response in data]

    # starting poles: lightly damped pairs spread over the band
    omegas = 2 * np.pi * np.logspace(np.log10(freqs[0]), np.log10(freqs[-1]), pairs)
    poles = np.array([complex(-omega / 100, omega) for omega in omegas])
    for _ in range(iterations):
        poles = _relocate(s, data, weights, poles, slopes)
    residues, direct, slope = _residues(s, data, weights, poles, slopes)
    result = RationalFit(poles, residues, direct, slope)
    if not np.all(np.isfinite(result.evaluate(freqs))):
        raise FitError("the fit is not finite over the band")
    return result


def fit_to_target(frequencies, responses, target_db, most_pairs, slopes=None):
    """Smallest fit whose worst misfit is within target_db, or the best one tried."""
    best = None
    for pairs in range(1, most_pairs + 1):
        candidate = fit(frequencies, responses, pairs, slopes)
        worst = max(candidate.misfit_db(frequencies, responses))
        if best is None or worst < best[1]:
            best = (candidate, worst)
        if worst <= target_db:
            break
    return best[0]
