# ==============================================================================
# test_reliability.py   Known-answer tests for majority, masking and tails
# ==============================================================================

import math
from fractions import Fraction

import numpy as np
import pytest

from citar.reliability import (
    binomial_above,
    binomial_at_most,
    binomial_term,
    false_accept_rate,
    false_reject_rate,
    majority,
    masked_error_rate,
    stable_bits,
)


def exact_tail(n, p, ks):
    """Tail of Binomial(n, p) over ks in rational arithmetic."""
    p = Fraction(p)
    return float(sum(math.comb(n, k) * p**k * (1 - p)**(n - k) for k in ks))


# ------------------------------------------------------------------------------
# Majority
# ------------------------------------------------------------------------------

def test_majority_of_five_reads():
    reads = [[0, 1, 1, 0, 1, 0],
             [0, 1, 1, 1, 0, 0],
             [1, 1, 0, 1, 1, 0],
             [0, 1, 0, 0, 1, 1],
             [1, 1, 1, 1, 0, 0]]
    assert majority(reads).tolist() == [0, 1, 1, 1, 1, 0]


def test_majority_of_one_read_is_the_read():
    assert majority([1, 0, 1]).tolist() == [1, 0, 1]
    assert majority([[1, 0, 1]]).tolist() == [1, 0, 1]


def test_majority_removes_a_lone_flip():
    rng = np.random.default_rng(3)
    truth = rng.integers(0, 2, size=200)
    reads = np.tile(truth, (5, 1))
    for read, bit in enumerate(rng.choice(200, size=5, replace=False)):
        reads[read, bit] ^= 1
    assert majority(reads).tolist() == truth.tolist()


@pytest.mark.parametrize("reads", [
    [[0, 1], [1, 0]],
    [[0, 1, 1], [1, 0, 1], [0, 0, 2]],
    [[0.5, 1], [1, 0], [0, 0]],
    np.zeros((3, 0)),
    np.zeros((3, 2, 2)),
])
def test_majority_rejects_bad_input(reads):
    with pytest.raises(ValueError):
        majority(reads)


# ------------------------------------------------------------------------------
# Masking
# ------------------------------------------------------------------------------

ENROLMENT = [[0, 1, 1, 0, 1, 0, 1, 1],
             [0, 1, 0, 0, 1, 0, 1, 1],
             [0, 1, 1, 0, 1, 1, 1, 1],
             [0, 1, 1, 0, 1, 0, 1, 0]]
STABLE    = [True, True, False, True, True, False, True, False]


def test_stable_bits_of_the_enrolment():
    assert stable_bits(ENROLMENT).tolist() == STABLE


def test_masked_error_rate_counts_kept_bits_only():
    # Kept bits are 0, 1, 3, 4 and 6, and the reads differ there in 1 and in 2 of them.
    reads = [[1, 1, 0, 0, 1, 1, 1, 0],
             [0, 0, 1, 0, 0, 1, 1, 1]]
    mask = stable_bits(ENROLMENT)
    assert masked_error_rate(ENROLMENT[0], reads, mask) == pytest.approx(0.3, abs=1e-12)
    assert masked_error_rate(ENROLMENT[0], reads[:1], mask) == pytest.approx(0.2, abs=1e-12)


def test_masked_error_rate_of_a_full_mask_is_the_intra_hd():
    reads = [[1, 1, 0, 0, 1, 1, 1, 0]]
    assert masked_error_rate(ENROLMENT[0], reads, np.ones(8, dtype=bool)) == pytest.approx(0.5, abs=1e-12)


def test_stable_bits_rejects_bad_input():
    with pytest.raises(ValueError, match="at least 2"):
        stable_bits([0, 1, 1])
    with pytest.raises(ValueError):
        stable_bits([[0, 1], [1, 3]])


@pytest.mark.parametrize("reference, reads, mask, message", [
    ([0, 1, 1], [[0, 1, 1]],    [1, 1, 0],            "boolean"),
    ([0, 1, 1], [[0, 1, 1]],    [True, False],        "does not match"),
    ([0, 1, 1], [[0, 1]],       [True, True, False],  "read length"),
    ([0, 1, 1], [[0, 1, 1]],    [False, False, False], "keeps no bit"),
    ([0, 1, 2], [[0, 1, 1]],    [True, True, True],   "other than 0 and 1"),
])
def test_masked_error_rate_rejects_bad_input(reference, reads, mask, message):
    with pytest.raises(ValueError, match=message):
        masked_error_rate(reference, reads, np.asarray(mask))


# ------------------------------------------------------------------------------
# Binomial tails
# ------------------------------------------------------------------------------

def test_binomial_terms_of_a_fair_coin():
    assert binomial_term(0, 10, 0.5) == pytest.approx(1 / 1024, rel=1e-14, abs=0)
    assert binomial_term(5, 10, 0.5) == pytest.approx(252 / 1024, rel=1e-14, abs=0)
    assert math.fsum(binomial_term(k, 10, 0.3) for k in range(11)) == pytest.approx(1.0, rel=1e-14, abs=0)


def test_binomial_tails_of_a_fair_coin():
    assert binomial_at_most(2, 10, 0.5) == pytest.approx(56 / 1024, rel=1e-14, abs=0)
    assert binomial_above(2, 10, 0.5) == pytest.approx(968 / 1024, rel=1e-14, abs=0)
    assert binomial_at_most(0, 128, 0.5) == pytest.approx(2.0**-128, rel=1e-13, abs=0)


def test_binomial_tails_at_the_ends():
    assert binomial_at_most(0, 128, 0.0) == 1.0
    assert binomial_above(0, 128, 0.0) == 0.0
    assert binomial_at_most(127, 128, 1.0) == 0.0
    assert binomial_above(127, 128, 1.0) == 1.0
    assert binomial_at_most(128, 128, 0.3) == pytest.approx(1.0, rel=1e-14, abs=0)
    assert binomial_above(128, 128, 0.3) == 0.0


@pytest.mark.parametrize("limit, p", [(32, 0.5), (32, 0.45), (32, 0.054), (32, 0.03), (10, 0.2), (100, 0.7)])
def test_binomial_tails_match_exact_sums(limit, p):
    below = exact_tail(128, p, range(limit + 1))
    above = exact_tail(128, p, range(limit + 1, 129))
    assert binomial_at_most(limit, 128, p) == pytest.approx(below, rel=1e-12, abs=0)
    assert binomial_above(limit, 128, p) == pytest.approx(above, rel=1e-12, abs=0)


def test_far_tail_keeps_its_digits():
    # One minus the other tail would keep about two digits of this one.
    expected = exact_tail(128, 0.054, range(33, 129))
    assert 1e-14 < expected < 1e-13
    assert binomial_above(32, 128, 0.054) == pytest.approx(expected, rel=1e-12, abs=0)


def test_tails_are_symmetric():
    for limit in (0, 20, 64, 100):
        assert binomial_at_most(limit, 128, 0.3) == pytest.approx(
            binomial_above(128 - limit - 1, 128, 0.7), rel=1e-12, abs=0)


@pytest.mark.parametrize("limit, n, p", [
    (2, 10, -0.1), (2, 10, 1.1), (2, 10, float("nan")), (2, 10, "0.5"), (2, 10, True),
    (-1, 10, 0.5), (11, 10, 0.5), (2.0, 10, 0.5), (True, 10, 0.5),
    (0, 0, 0.5), (2, 10.0, 0.5), (2, -3, 0.5),
])
def test_binomial_tails_reject_bad_input(limit, n, p):
    with pytest.raises(ValueError):
        binomial_term(limit, n, p)
    with pytest.raises(ValueError):
        binomial_at_most(limit, n, p)
    with pytest.raises(ValueError):
        binomial_above(limit, n, p)


# ------------------------------------------------------------------------------
# Authentication
# ------------------------------------------------------------------------------

def test_false_accept_and_reject_rates():
    accept = exact_tail(128, 0.5, range(33))
    reject = exact_tail(128, 0.03, range(33, 129))
    assert false_accept_rate(0.5, 128, 32) == pytest.approx(accept, rel=1e-12, abs=0)
    assert false_reject_rate(0.03, 128, 32) == pytest.approx(reject, rel=1e-12, abs=0)
    assert false_accept_rate(0.5, 8, 2) == pytest.approx(37 / 256, rel=1e-14, abs=0)
    assert false_reject_rate(0.5, 8, 2) == pytest.approx(219 / 256, rel=1e-14, abs=0)


def test_rates_move_the_right_way():
    assert false_accept_rate(0.45, 128, 32) > false_accept_rate(0.5, 128, 32)
    assert false_reject_rate(0.06, 128, 32) > false_reject_rate(0.03, 128, 32)
    assert false_reject_rate(0.03, 128, 40) < false_reject_rate(0.03, 128, 32)
