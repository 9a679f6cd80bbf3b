# ==============================================================================
# test_attack.py   Logistic-regression modelling with known answers
# ==============================================================================

import numpy as np
import pytest

from citar.attack import accuracy, features, fit, learning_curve, pairs_needed
from citar.challenges import balanced_challenges


def threshold_responses(challenges, weights, bias=0.0):
    signs = features(challenges)[:, :-1]
    return (signs @ weights + bias > 0).astype(int)


def test_features_sign_and_constant():
    table = features([0x0001, 0x8000])
    assert table.shape == (2, 17)
    assert table[0, 0] == 1 and table[0, 1] == -1 and table[0, 15] == -1
    assert table[1, 15] == 1 and table[1, 0] == -1
    assert (table[:, 16] == 1).all()


def test_linear_threshold_learned():
    rng = np.random.default_rng(3)
    challenges = balanced_challenges(4)
    rng.shuffle(challenges)
    weights = rng.normal(size=16)
    responses = threshold_responses(challenges, weights)
    model = fit(challenges[:1000], responses[:1000])
    assert accuracy(model, challenges[1000:3000], responses[1000:3000]) > 0.97


def test_random_responses_not_learned():
    rng = np.random.default_rng(4)
    challenges = balanced_challenges(4)[:3000]
    responses = rng.integers(0, 2, challenges.size)
    model = fit(challenges[:1000], responses[:1000])
    assert accuracy(model, challenges[1000:], responses[1000:]) < 0.6


def test_curve_rises_and_threshold_found():
    rng = np.random.default_rng(5)
    challenges = balanced_challenges(4)
    rng.shuffle(challenges)
    challenges = challenges[:2500]
    table = np.array([threshold_responses(challenges, rng.normal(size=16)) for _ in range(5)])
    sizes = [10, 100, 1000]
    curve = learning_curve(challenges, table, sizes, test_count=1000)
    assert curve[0] < curve[-1]
    assert curve[-1] > 0.95
    assert pairs_needed(sizes, curve) in (100, 1000)
    assert pairs_needed(sizes, [0.5, 0.6, 0.7]) is None


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        fit([0x0F0F, 0x0FF0], [1, 2])
    with pytest.raises(ValueError):
        fit([0x0F0F, 0x10000], [1, 0])
    with pytest.raises(ValueError):
        learning_curve([0x0F0F, 0x0FF0, 0x00FF], np.zeros((2, 2)), [1], test_count=1)
