# ==============================================================================
# attack.py   Logistic-regression modelling of challenge-response pairs
# ==============================================================================

from numbers import Integral

import numpy as np

from citar.challenges import CHALLENGE_BITS, _check_challenge_set

TARGET_ACCURACY = 0.95


# ------------------------------------------------------------------------------
# Features and fit
# ------------------------------------------------------------------------------

def features(challenges):
    """Each challenge bit as +1 or -1, and a constant column for the offset."""
    words = _check_challenge_set(challenges)
    bits = (words[:, None] >> np.arange(CHALLENGE_BITS)[None, :]) & 1
    return np.hstack([2.0 * bits - 1.0, np.ones((words.size, 1))])


def _check_responses(responses, count):
    values = np.asarray(responses)
    if values.shape != (count,):
        raise ValueError(f"expected {count} responses, got shape {values.shape}")
    if not np.isin(values, (0, 1)).all():
        raise ValueError("responses must be 0 or 1")
    return values.astype(float)


def fit(challenges, responses, iterations=25, ridge=1e-3):
    """Weights of a logistic regression by Newton steps, with a small ridge so
    that a separable training set still gives finite weights."""
    design = features(challenges)
    target = _check_responses(responses, design.shape[0])
    weights = np.zeros(design.shape[1])
    for _ in range(iterations):
        probability = 1.0 / (1.0 + np.exp(-np.clip(design @ weights, -30, 30)))
        gradient = design.T @ (probability - target) + ridge * weights
        hessian = (design * (probability * (1 - probability))[:, None]).T @ design + ridge * np.eye(design.shape[1])
        weights -= np.linalg.solve(hessian, gradient)
    return weights


def predict(weights, challenges):
    return (features(challenges) @ weights > 0).astype(np.int64)


def accuracy(weights, challenges, responses):
    target = _check_responses(responses, len(challenges))
    return float(np.mean(predict(weights, challenges) == target))


# ------------------------------------------------------------------------------
# Learning curve
# ------------------------------------------------------------------------------

def learning_curve(challenges, responses, sizes, test_count):
    """Mean test accuracy over cells for each training size.

    responses is cells x challenges. The first test_count challenges are held
    out for testing, and each training set is drawn from the rest in order.
    """
    words = _check_challenge_set(challenges, minimum=2)
    table = np.asarray(responses)
    if table.ndim != 2 or table.shape[1] != words.size:
        raise ValueError("responses must be cells x challenges")
    if isinstance(test_count, bool) or not isinstance(test_count, Integral) or not 0 < test_count < words.size:
        raise ValueError(f"test_count must lie in 1..{words.size - 1}")
    test, pool = words[:test_count], words[test_count:]
    curve = []
    for size in sizes:
        if not 0 < size <= pool.size:
            raise ValueError(f"training size {size} is outside 1..{pool.size}")
        scores = [accuracy(fit(pool[:size], row[test_count:test_count + size]), test, row[:test_count])
                  for row in table]
        curve.append(float(np.mean(scores)))
    return np.array(curve)


def pairs_needed(sizes, curve, target=TARGET_ACCURACY):
    """The smallest training size whose mean accuracy reaches the target, or None."""
    for size, value in zip(sizes, curve):
        if value >= target:
            return int(size)
    return None
