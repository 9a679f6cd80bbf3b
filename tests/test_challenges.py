# ==============================================================================
# test_challenges.py   Known-answer tests for the challenge helpers
# ==============================================================================

import math

import numpy as np
import pytest

from citar.challenges import (
    CHALLENGE_A,
    CHALLENGE_B,
    CHALLENGE_T0,
    CHALLENGE_T1,
    balanced_challenges,
    challenge_bits,
    challenge_distance,
    choose_challenges,
    distance_matrix,
    far_pairs,
    far_share,
    is_balanced,
    predicted_hd,
    side_weights,
)


# ------------------------------------------------------------------------------
# Bits and balance
# ------------------------------------------------------------------------------

def test_bit_order():
    assert challenge_bits(0x0001).tolist() == [1] + [0] * 15
    assert challenge_bits(0x8000).tolist() == [0] * 15 + [1]
    assert challenge_bits(CHALLENGE_A).tolist() == [1] * 4 + [0] * 4 + [1] * 4 + [0] * 4


def test_side_weights_left_then_right():
    assert side_weights(CHALLENGE_T1) == (1, 8)
    assert side_weights(CHALLENGE_T0) == (8, 1)
    assert side_weights(0x0703) == (2, 3)


def test_named_challenges_balance():
    assert is_balanced(CHALLENGE_A)
    assert is_balanced(CHALLENGE_B)
    assert not is_balanced(CHALLENGE_T1)
    assert not is_balanced(CHALLENGE_T0)
    assert not is_balanced(0x0000)
    assert is_balanced(0x8001)
    assert not is_balanced(0x0103)


@pytest.mark.parametrize("challenge", [-1, 0x10000, 1.0, "0x0F0F", True])
def test_bad_challenge(challenge):
    with pytest.raises(ValueError):
        challenge_bits(challenge)


@pytest.mark.parametrize("weight, count", [(1, 64), (2, 784), (4, 4900), (7, 64), (8, 1)])
def test_balanced_enumeration(weight, count):
    words = balanced_challenges(weight)
    assert words.size == count
    assert np.unique(words).size == count
    assert all(side_weights(int(word)) == (weight, weight) for word in words)


@pytest.mark.parametrize("weight", [0, 9, 2.0])
def test_balanced_enumeration_bad_weight(weight):
    with pytest.raises(ValueError):
        balanced_challenges(weight)


# ------------------------------------------------------------------------------
# Distance
# ------------------------------------------------------------------------------

def test_challenge_distance():
    assert challenge_distance(CHALLENGE_A, CHALLENGE_B) == 8
    assert challenge_distance(CHALLENGE_T1, CHALLENGE_T0) == 14
    assert challenge_distance(CHALLENGE_T0, CHALLENGE_T1) == 14
    assert challenge_distance(0x0F0F, 0x1E0F) == 2
    with pytest.raises(ValueError):
        challenge_distance(0x0F0F, 0x10000)


def test_far_pairs():
    # Distances: 0-1 8, 0-2 16, 0-3 2, 1-2 8, 1-3 10, 2-3 14.
    words = [0x0F0F, 0x0FF0, 0xF0F0, 0x1E0F]
    assert distance_matrix(words)[1, 3] == 10
    assert far_pairs(words, 8).tolist() == [[0, 1], [0, 2], [1, 2], [1, 3], [2, 3]]
    assert far_pairs(words, 9).tolist() == [[0, 2], [1, 3], [2, 3]]
    assert far_pairs(words, 15).tolist() == [[0, 2]]
    assert far_share(words, 8) == pytest.approx(5 / 6, abs=1e-12)


@pytest.mark.parametrize("words, distance", [([0x0F0F], 8), ([], 8), ([[1, 2]], 8),
                                             ([0x0F0F, 0x10000], 8), ([1, 2], 17), ([1, 2], -1)])
def test_far_pairs_bad_input(words, distance):
    with pytest.raises(ValueError):
        far_pairs(words, distance)


# ------------------------------------------------------------------------------
# Challenge set selection
# ------------------------------------------------------------------------------

def test_choose_challenges_model_set():
    words = choose_challenges(64, 4, seed=1)
    assert words.size == 64
    assert np.unique(words).size == 64
    assert all(side_weights(int(word)) == (4, 4) for word in words)
    assert np.array_equal(words, choose_challenges(64, 4, seed=1))

    # The Plotkin bound allows at most 32 words that are all 8 apart.
    share = far_share(words)
    assert 0.88 < share < 1.0
    assert far_pairs(words).shape[0] == round(share * 64 * 63 / 2)

    rng = np.random.default_rng(1)
    sample = rng.choice(balanced_challenges(4), 64, replace=False)
    assert share > far_share(sample) + 0.1


def test_choose_challenges_small_sets_are_all_far():
    for count in (2, 8, 16):
        assert far_share(choose_challenges(count, 4, seed=3)) == 1.0


@pytest.mark.parametrize("count, weight", [(1, 4), (65, 1), (64, 1), (4, 0), (4, 9), (2.5, 4)])
def test_choose_challenges_bad_input(count, weight):
    with pytest.raises(ValueError):
        choose_challenges(count, weight)


# ------------------------------------------------------------------------------
# Response distance model
# ------------------------------------------------------------------------------

def test_predicted_hd():
    assert predicted_hd(0, 4) == 0.0
    assert predicted_hd(8, 4) == pytest.approx(1 / 3, abs=1e-12)
    assert predicted_hd(16, 4) == pytest.approx(0.5, abs=1e-12)
    assert predicted_hd(4, 2) == pytest.approx(1 / 3, abs=1e-12)
    assert predicted_hd(2, 4) == pytest.approx(math.acos(0.875) / math.pi, abs=1e-12)
    assert predicted_hd(12, 2) == 0.5


@pytest.mark.parametrize("distance, weight", [(-1, 4), (17, 4), (8, 0), (8, 9), (8.0, 4)])
def test_predicted_hd_bad_input(distance, weight):
    with pytest.raises(ValueError):
        predicted_hd(distance, weight)
