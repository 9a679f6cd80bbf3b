# ==============================================================================
# challenges.py   Challenge words, balance and distance helpers
# ==============================================================================

import math
from numbers import Integral

import numpy as np

CHALLENGE_BITS = 16
SIDE_BITS      = 8
FAR_DISTANCE   = 8

CHALLENGE_A  = 0x0F0F
CHALLENGE_B  = 0x0FF0
CHALLENGE_T1 = 0xFF01
CHALLENGE_T0 = 0x01FF

NAMED_CHALLENGES = {
    "A":  CHALLENGE_A,
    "B":  CHALLENGE_B,
    "T1": CHALLENGE_T1,
    "T0": CHALLENGE_T0,
}

_POPCOUNT = np.array([bin(word).count("1") for word in range(1 << CHALLENGE_BITS)],
                     dtype=np.int64)


# ------------------------------------------------------------------------------
# Validation
# ------------------------------------------------------------------------------

def _check_challenge(challenge):
    if isinstance(challenge, bool) or not isinstance(challenge, Integral):
        raise ValueError(f"challenge must be an integer, got {challenge!r}")
    if not 0 <= challenge < (1 << CHALLENGE_BITS):
        raise ValueError(f"challenge {challenge:#x} is outside 16 bits")
    return int(challenge)


def _check_challenge_set(challenges, minimum=1):
    words = np.asarray(challenges)
    if words.ndim != 1:
        raise ValueError(f"challenge set must be one-dimensional, got {words.ndim} dimensions")
    if words.size < minimum:
        raise ValueError(f"challenge set needs at least {minimum} challenges, got {words.size}")
    if words.dtype == bool or not np.issubdtype(words.dtype, np.integer):
        raise ValueError(f"challenge set must hold integers, got dtype {words.dtype}")
    if words.min() < 0 or words.max() >= (1 << CHALLENGE_BITS):
        raise ValueError("challenge set holds a value outside 16 bits")
    return words.astype(np.int64)


def _check_side_weight(weight):
    if isinstance(weight, bool) or not isinstance(weight, Integral):
        raise ValueError(f"side weight must be an integer, got {weight!r}")
    if not 1 <= weight <= SIDE_BITS:
        raise ValueError(f"side weight must lie in 1..{SIDE_BITS}, got {weight}")
    return int(weight)


def _check_distance(distance):
    if isinstance(distance, bool) or not isinstance(distance, Integral):
        raise ValueError(f"distance must be an integer, got {distance!r}")
    if not 0 <= distance <= CHALLENGE_BITS:
        raise ValueError(f"distance must lie in 0..{CHALLENGE_BITS}, got {distance}")
    return int(distance)


# ------------------------------------------------------------------------------
# Bits and balance
# ------------------------------------------------------------------------------

def challenge_bits(challenge):
    """Return CH[0]..CH[15] as a uint8 array, so element i is CH[i]."""
    word = _check_challenge(challenge)
    return np.array([(word >> index) & 1 for index in range(CHALLENGE_BITS)], dtype=np.uint8)


def side_weights(challenge):
    """Return the enabled inverter counts as (left, right), from CH[7:0] and CH[15:8]."""
    word = _check_challenge(challenge)
    left  = int(_POPCOUNT[word & 0xFF])
    right = int(_POPCOUNT[word >> SIDE_BITS])
    return left, right


def is_balanced(challenge):
    left, right = side_weights(challenge)
    return left == right and left >= 1


def balanced_challenges(weight):
    """Return every challenge with exactly `weight` ones on each side, in ascending order."""
    weight = _check_side_weight(weight)
    halves = np.array([byte for byte in range(1 << SIDE_BITS) if _POPCOUNT[byte] == weight],
                      dtype=np.int64)
    words = (halves[:, None] << SIDE_BITS) | halves[None, :]
    return np.sort(words.ravel())


# ------------------------------------------------------------------------------
# Distance
# ------------------------------------------------------------------------------

def challenge_distance(first, second):
    return int(_POPCOUNT[_check_challenge(first) ^ _check_challenge(second)])


def distance_matrix(challenges):
    words = _check_challenge_set(challenges)
    return _POPCOUNT[words[:, None] ^ words[None, :]]


def far_pairs(challenges, distance=FAR_DISTANCE):
    """Return the index pairs (i, j), i < j, of challenges at least `distance` bits apart."""
    distance = _check_distance(distance)
    matrix = distance_matrix(_check_challenge_set(challenges, minimum=2))
    first, second = np.triu_indices(matrix.shape[0], k=1)
    keep = matrix[first, second] >= distance
    return np.column_stack((first[keep], second[keep]))


def far_share(challenges, distance=FAR_DISTANCE):
    """Return the share of all pairs of the set that lie at least `distance` bits apart."""
    words = _check_challenge_set(challenges, minimum=2)
    pair_count = words.size * (words.size - 1) // 2
    return far_pairs(words, distance).shape[0] / pair_count


# ------------------------------------------------------------------------------
# Challenge set selection
# ------------------------------------------------------------------------------

def choose_challenges(count, weight, seed=0, distance=FAR_DISTANCE):
    """Pick `count` balanced challenges of side weight `weight` by a seeded greedy search.

    Each step adds the candidate with the most far partners among those already chosen.
    Ties go to the larger total distance, then to the earlier place in a seeded
    shuffle of the candidates.
    """
    weight   = _check_side_weight(weight)
    distance = _check_distance(distance)
    candidates = balanced_challenges(weight)
    if isinstance(count, bool) or not isinstance(count, Integral):
        raise ValueError(f"count must be an integer, got {count!r}")
    if not 2 <= count <= candidates.size:
        raise ValueError(f"count must lie in 2..{candidates.size} for side weight {weight}, got {count}")

    # Two challenges of equal side weight differ in at most 2*min(k, 8-k) bits per side.
    reach = 4 * min(weight, SIDE_BITS - weight)
    if reach < distance:
        raise ValueError(f"no two challenges of side weight {weight} lie {distance} bits apart "
                         f"(at most {reach})")

    rng = np.random.default_rng(seed)
    candidates = candidates[rng.permutation(candidates.size)]

    far_count = np.zeros(candidates.size, dtype=np.int64)
    total     = np.zeros(candidates.size, dtype=np.int64)
    free      = np.ones(candidates.size, dtype=bool)
    chosen    = []
    pick      = 0

    while True:
        chosen.append(int(candidates[pick]))
        free[pick] = False
        if len(chosen) == count:
            break

        step = _POPCOUNT[candidates ^ candidates[pick]]
        far_count += step >= distance
        total     += step

        # lexsort sorts on its last key first, which puts the best free candidate at the end.
        order = np.lexsort((-np.arange(candidates.size), total, far_count))
        order = order[free[order]]
        pick  = int(order[-1])

    return np.array(chosen, dtype=np.int64)


# ------------------------------------------------------------------------------
# Response distance model
# ------------------------------------------------------------------------------

def predicted_hd(distance, weight):
    """Return the expected response HD of two challenges `distance` bits apart.

    Assumes every enabled inverter adds an independent Gaussian delay of equal variance
    and the response is the sign of the left minus right sum.
    """
    distance = _check_distance(distance)
    weight   = _check_side_weight(weight)

    # Clip at zero correlation because beyond 4k the pair shares no inverter.
    correlation = max(1.0 - distance / (4.0 * weight), 0.0)
    return math.acos(correlation) / math.pi
