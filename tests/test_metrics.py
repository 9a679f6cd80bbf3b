# ==============================================================================
# test_metrics.py   Known-answer tests for the response statistics
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from citar.metrics import (
    autocorrelation,
    fractional_hd,
    hamming_weight,
    hd_by_distance,
    intra_hd,
    mean_inter_hd,
    pair_hd,
    read_bits,
)

CASES = Path(__file__).parent / "cases"


def case(name):
    return read_bits(CASES / name)


# ------------------------------------------------------------------------------
# Bit-stream files
# ------------------------------------------------------------------------------

def test_reader_skips_comments_and_whitespace(tmp_path):
    path = tmp_path / "mixed.bits"
    path.write_text("# header\n01 10\n\t1  # trailing note 111\n\n0\n")
    assert read_bits(path).tolist() == [0, 1, 1, 0, 1, 0]


def test_reader_missing_file():
    with pytest.raises(FileNotFoundError, match="not found"):
        read_bits(CASES / "no_such_case.bits")


@pytest.mark.parametrize("name, line, character", [
    ("garbled_digit.bits",  3, "'2'"),
    ("garbled_letter.bits", 3, "'O'"),
])
def test_reader_rejects_foreign_characters(name, line, character):
    with pytest.raises(ValueError, match=f":{line}:.*{character}"):
        case(name)


def test_reader_empty_stream():
    with pytest.raises(ValueError, match="no bits"):
        case("empty.bits")


# ------------------------------------------------------------------------------
# Hamming weight
# ------------------------------------------------------------------------------

def test_weight_quarter():
    stream = case("weight_quarter.bits")
    assert stream.size == 1000
    assert hamming_weight(stream) == (250, 0.25)
    assert hamming_weight(1 - stream) == (750, 0.75)


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0, -1], [[0, 1], [1, 0]], [0.5, 1], ["0", "1"], [0, np.nan]])
def test_weight_rejects_bad_input(bits):
    with pytest.raises(ValueError):
        hamming_weight(bits)


# ------------------------------------------------------------------------------
# Hamming distance
# ------------------------------------------------------------------------------

def test_fractional_hd_eighth():
    first, second = case("hd_first.bits"), case("hd_second.bits")
    assert fractional_hd(first, second) == 0.125
    assert fractional_hd(second, first) == 0.125
    assert fractional_hd(first, first) == 0.0
    assert fractional_hd(first, 1 - first) == 1.0


def test_fractional_hd_rejects_bad_input():
    with pytest.raises(ValueError, match="lengths differ"):
        fractional_hd([0, 1, 1], [0, 1])
    with pytest.raises(ValueError):
        fractional_hd([], [])
    with pytest.raises(ValueError):
        fractional_hd([0, 1], [0, 3])


def test_mean_inter_hd_three_rows():
    # Pair HDs are 2/8, 4/8 and 2/8.
    responses = [[0, 0, 0, 0, 0, 0, 0, 0],
                 [1, 1, 0, 0, 0, 0, 0, 0],
                 [1, 1, 1, 1, 0, 0, 0, 0]]
    assert mean_inter_hd(responses) == pytest.approx(1 / 3, abs=1e-12)
    assert mean_inter_hd(responses[::-1]) == pytest.approx(1 / 3, abs=1e-12)


def test_mean_inter_hd_matches_pairwise():
    rng = np.random.default_rng(7)
    responses = rng.integers(0, 2, size=(12, 40))
    pairwise = [fractional_hd(responses[i], responses[j])
                for i in range(12) for j in range(i + 1, 12)]
    assert mean_inter_hd(responses) == pytest.approx(np.mean(pairwise), abs=1e-12)


@pytest.mark.parametrize("responses", [[[0, 1, 1]], [0, 1, 1], np.zeros((2, 0)), [[0, 1], [1, 5]]])
def test_mean_inter_hd_rejects_bad_input(responses):
    with pytest.raises(ValueError):
        mean_inter_hd(responses)


def test_pair_hd_cells_by_challenges():
    responses = [[0, 1, 1],
                 [0, 0, 1],
                 [1, 1, 1],
                 [0, 0, 0]]
    assert pair_hd(responses, [(0, 1), (1, 2)]) == (0.25, 2)
    assert pair_hd(responses, [(0, 2)]) == (0.5, 1)
    mean, count = pair_hd(responses, [(0, 1), (0, 2), (1, 2)])
    assert mean == pytest.approx(1 / 3, abs=1e-12) and count == 3


def test_pair_hd_single_cell():
    assert pair_hd([0, 1, 1, 0], [(0, 1), (1, 2), (2, 3), (0, 3)]) == (0.5, 4)
    assert pair_hd([0, 1, 1, 0], [(1, 0), (2, 1), (3, 0), (2, 1)]) == (0.25, 4)


@pytest.mark.parametrize("pairs", [[], [(0, 3)], [(-1, 0)], [(1, 1)], [(0, 1, 2)], [(0.0, 1.0)]])
def test_pair_hd_rejects_bad_pairs(pairs):
    with pytest.raises(ValueError):
        pair_hd([0, 1, 1], pairs)


def test_pair_hd_rejects_bad_responses():
    with pytest.raises(ValueError):
        pair_hd([0, 1, 2], [(0, 1)])
    with pytest.raises(ValueError):
        pair_hd(np.zeros((2, 2, 2)), [(0, 1)])


# ------------------------------------------------------------------------------
# HD by challenge distance
# ------------------------------------------------------------------------------

# Pairs at distance 2 are (0, 1), (0, 3) and (1, 3), at 4 only (1, 2), at 6 (0, 2) and (2, 3).
DISTANCE_CHALLENGES = [0x0101, 0x0303, 0x0F0F, 0x0102]
DISTANCE_RESPONSES  = [[0, 0, 1, 1],
                       [0, 1, 1, 1],
                       [1, 1, 1, 0],
                       [0, 0, 0, 1]]


def test_hd_by_distance_known_answer():
    figures = [hd_by_distance(DISTANCE_RESPONSES, DISTANCE_CHALLENGES, distance) for distance in (2, 4, 6)]
    assert figures == pytest.approx([2 / 3, 0.25, 0.5], abs=1e-12)


def test_hd_by_distance_follows_the_challenge_order():
    order = [2, 0, 3, 1]
    responses  = np.asarray(DISTANCE_RESPONSES)[:, order]
    challenges = np.asarray(DISTANCE_CHALLENGES)[order]
    assert hd_by_distance(responses, challenges, 4) == pytest.approx(0.25, abs=1e-12)

    # The same responses against the challenges in their old order put a different pair at distance 4.
    assert hd_by_distance(responses, DISTANCE_CHALLENGES, 4) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("distance", [8, 16])
def test_hd_by_distance_without_a_pair(distance):
    with pytest.raises(ValueError, match="no challenge pair"):
        hd_by_distance(DISTANCE_RESPONSES, DISTANCE_CHALLENGES, distance)


@pytest.mark.parametrize("responses, challenges, distance", [
    ([[0, 1, 2, 0]],     DISTANCE_CHALLENGES,               2),
    ([0, 1, 1, 0],       DISTANCE_CHALLENGES,               2),
    (DISTANCE_RESPONSES, DISTANCE_CHALLENGES[:3],           2),
    (DISTANCE_RESPONSES, [0x0101, 0x0303, 0x0F0F, 0x10000], 2),
    (DISTANCE_RESPONSES, [0.0, 1.0, 3.0, 7.0],              2),
    (DISTANCE_RESPONSES, DISTANCE_CHALLENGES,               0),
    (DISTANCE_RESPONSES, DISTANCE_CHALLENGES,               17),
    (DISTANCE_RESPONSES, DISTANCE_CHALLENGES,               2.0),
    (DISTANCE_RESPONSES, DISTANCE_CHALLENGES,               True),
])
def test_hd_by_distance_rejects_bad_input(responses, challenges, distance):
    with pytest.raises(ValueError):
        hd_by_distance(responses, challenges, distance)


# ------------------------------------------------------------------------------
# Intra-HD
# ------------------------------------------------------------------------------

def test_intra_hd_mean_and_worst():
    reference = np.zeros(16, dtype=int)
    one_flip = reference.copy()
    one_flip[5] = 1
    three_flips = reference.copy()
    three_flips[[0, 7, 15]] = 1

    assert intra_hd(reference, [one_flip, three_flips]) == (0.125, 0.1875)
    assert intra_hd(reference, [three_flips, one_flip]) == (0.125, 0.1875)
    assert intra_hd(reference, one_flip) == (0.0625, 0.0625)
    assert intra_hd(three_flips, [reference]) == (0.1875, 0.1875)


def test_intra_hd_rejects_bad_input():
    with pytest.raises(ValueError, match="differs"):
        intra_hd([0, 1, 1, 0], [[0, 1, 1]])
    with pytest.raises(ValueError):
        intra_hd([0, 1], np.zeros((0, 2)))
    with pytest.raises(ValueError):
        intra_hd([0, 1], [[0, 2]])
    with pytest.raises(ValueError):
        intra_hd([], [[]])


# ------------------------------------------------------------------------------
# Autocorrelation
# ------------------------------------------------------------------------------

def test_autocorrelation_alternating():
    result = autocorrelation(case("alternating.bits"), 6)
    assert result.lags.tolist() == [1, 2, 3, 4, 5, 6]
    assert result.values == pytest.approx([-1, 1, -1, 1, -1, 1], abs=1e-12)
    assert result.bound == pytest.approx(1.96 / math.sqrt(1000), rel=1e-12)
    assert result.exceeding == [1, 2, 3, 4, 5, 6]


def test_autocorrelation_removes_mean():
    # Pattern 1110 has a mean of +0.5 in +1/-1 form. Lags 1 and 3 are near -1/3 with
    # the mean removed and near 0 without it.
    result = autocorrelation(np.tile([1, 1, 1, 0], 250), 4)
    assert result.values[0] == pytest.approx(-1 / 3, abs=2e-3)
    assert result.values[2] == pytest.approx(-1 / 3, abs=2e-3)
    assert result.values[3] == pytest.approx(1.0, abs=1e-12)


def test_autocorrelation_periodic_single_lag():
    result = autocorrelation(case("periodic_m31.bits"), 40)
    assert result.exceeding == [31]
    assert result.values[30] == pytest.approx(1.0, abs=1e-12)
    others = np.delete(result.values, 30)
    assert np.all(np.abs(others) < 0.04)
    assert result.bound == pytest.approx(1.96 / math.sqrt(992), rel=1e-12)


def test_autocorrelation_rejects_bad_input():
    with pytest.raises(ValueError, match="too few"):
        autocorrelation([0, 1] * 5, 6)
    assert autocorrelation([0, 1] * 5, 5).exceeding == [1, 2, 3, 4, 5]
    with pytest.raises(ValueError, match="constant"):
        autocorrelation([1] * 20, 3)
    for max_lag in (0, -1, 1.5, True):
        with pytest.raises(ValueError):
            autocorrelation([0, 1] * 5, max_lag)
    with pytest.raises(ValueError):
        autocorrelation([0, 1, 2, 1], 1)
    with pytest.raises(ValueError):
        autocorrelation([], 1)
