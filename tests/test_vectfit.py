import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import vectfit  # noqa: E402

FREQS = np.logspace(1, 8, 141)
S = 2j * np.pi * FREQS

# one real pole at 1.6 kHz and a pair near 48 kHz, with a direct and a slope term
REAL = -1e4
PAIR = complex(-1e5, 3e5)


def known(real_residue, pair_residue, direct, slope):
    return (real_residue / (S - REAL) + pair_residue / (S - PAIR) + np.conj(pair_residue) / (S - np.conj(PAIR))
            + direct + slope * S)


def test_recovers_poles_and_residues():
    data = known(2e4, complex(1e5, 2e5), 0.1, 1e-9)
    fit = vectfit.fit(FREQS, [data], 2, slopes=[True])
    assert fit.order == 4
    poles = sorted(fit.poles, key=abs)
    assert any(abs(pole - REAL) < 1e-6 * abs(REAL) for pole in poles)
    assert any(abs(pole - PAIR) < 1e-6 * abs(PAIR) for pole in poles)
    assert fit.direct[0] == pytest.approx(0.1, rel=1e-6)
    assert fit.slope[0] == pytest.approx(1e-9, rel=1e-6)
    assert max(fit.misfit_db(FREQS, [data])) < 1e-6


def test_shared_poles_keep_each_response():
    first = known(2e4, complex(1e5, 2e5), 0.1, 0.0)
    second = known(-5e3, complex(-3e4, 1e4), -0.02, 0.0)
    fit = vectfit.fit(FREQS, [first, second], 2)
    assert max(fit.misfit_db(FREQS, [first, second])) < 1e-6
    model = fit.evaluate(FREQS[[40, 80]])
    assert model[0] == pytest.approx(first[[40, 80]], rel=1e-6)
    assert model[1] == pytest.approx(second[[40, 80]], rel=1e-6)


def test_misfit_sees_double_and_swapped_sign():
    data = known(2e4, complex(1e5, 2e5), 0.1, 0.0)
    fit = vectfit.fit(FREQS, [data], 2)
    # twice the data: the model is off by half of it, 20 log10(1.5)
    assert fit.misfit_db(FREQS, [2 * data])[0] == pytest.approx(20 * np.log10(1.5), abs=1e-4)
    assert fit.misfit_db(FREQS, [-data])[0] == pytest.approx(20 * np.log10(3), abs=1e-4)


def test_misfit_reports_the_worse_response_in_both_orders():
    data = known(2e4, complex(1e5, 2e5), 0.1, 0.0)
    fit = vectfit.fit(FREQS, [data, data], 2)
    good, bad = fit.misfit_db(FREQS, [data, 1.1 * data])
    assert good < 1e-6 < bad
    bad, good = fit.misfit_db(FREQS, [1.1 * data, data])
    assert good < 1e-6 < bad


def test_poles_stay_stable():
    # a right-half-plane pole in the data is reflected, not kept
    data = 1e4 / (S - 2e4) + 0.5
    fit = vectfit.fit(FREQS, [data], 1)
    assert all(pole.real < 0 for pole in fit.poles)


def test_fit_to_target_stops_at_the_smallest_order():
    data = known(2e4, complex(1e5, 2e5), 0.1, 0.0)
    fit = vectfit.fit_to_target(FREQS, [data], 0.01, 6)
    assert fit.order == 4


@pytest.mark.parametrize("freqs, data", [
    (FREQS, np.where(FREQS > 1e5, np.nan, 1.0)),
    (FREQS, np.where(FREQS > 1e5, 0.0, 1.0)),
    (FREQS[::-1], np.ones_like(FREQS)),
    (FREQS, np.ones(len(FREQS) - 1)),
    (FREQS[:3], np.ones(3)),
    (-FREQS, np.ones_like(FREQS)),
])
def test_refuses_garbled_input(freqs, data):
    with pytest.raises(vectfit.FitError):
        vectfit.fit(freqs, [data], 2)
