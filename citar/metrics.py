# ==============================================================================
# metrics.py   Response statistics of PUF bit streams
# ==============================================================================

import math
from numbers import Integral
from pathlib import Path
from typing import NamedTuple

import numpy as np

from citar.challenges import CHALLENGE_BITS, distance_matrix

CONFIDENCE_Z = 1.96


class Weight(NamedTuple):
    ones:     int
    fraction: float


class PairDistance(NamedTuple):
    mean:  float
    count: int


class IntraDistance(NamedTuple):
    mean:  float
    worst: float


class Autocorrelation(NamedTuple):
    lags:      np.ndarray
    values:    np.ndarray
    bound:     float
    exceeding: list


# ------------------------------------------------------------------------------
# Validation
# ------------------------------------------------------------------------------

def _as_bits(values, name, ndim):
    array = np.asarray(values)
    if array.dtype == object or not (array.dtype == bool or np.issubdtype(array.dtype, np.number)):
        raise ValueError(f"{name} must be numeric bits, got dtype {array.dtype}")
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), got {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def _as_read_stack(values, name):
    array = np.asarray(values)
    if array.ndim == 1:
        array = array[None, :]
    return _as_bits(array, name, 2)


# ------------------------------------------------------------------------------
# Hamming weight and distance
# ------------------------------------------------------------------------------

def hamming_weight(bits):
    """Return the count and the fraction of ones (the '1' ratio) of a bit stream."""
    stream = _as_bits(bits, "bit stream", 1)
    ones = int(stream.sum())
    return Weight(ones, ones / stream.size)


def fractional_hd(first, second):
    first  = _as_bits(first, "first vector", 1)
    second = _as_bits(second, "second vector", 1)
    if first.size != second.size:
        raise ValueError(f"vector lengths differ ({first.size} and {second.size})")
    return float(np.count_nonzero(first != second)) / first.size


def mean_inter_hd(responses):
    """Return the mean fractional HD over every pair of rows.

    Rows are devices or cells, columns are the challenges they all answered.
    """
    matrix = _as_bits(responses, "response matrix", 2)
    rows, columns = matrix.shape
    if rows < 2:
        raise ValueError(f"response matrix needs at least 2 rows, got {rows}")

    # A column with c ones contributes c*(rows-c) differing pairs.
    ones = matrix.sum(axis=0, dtype=np.int64)
    differing = int(np.sum(ones * (rows - ones)))
    pair_count = rows * (rows - 1) // 2
    return differing / (pair_count * columns)


def pair_hd(responses, pairs):
    """Return the mean fractional HD over challenge pairs, and the number of pairs.

    `responses` is one cell's response per challenge, or a cells x challenges matrix.
    For a matrix the HD of a pair is the share of cells whose responses differ.
    """
    matrix = np.asarray(responses)
    if matrix.ndim == 1:
        matrix = matrix[None, :]
    matrix = _as_bits(matrix, "responses", 2)

    index = np.asarray(pairs)
    if index.size == 0:
        raise ValueError("pair list is empty")
    if index.ndim != 2 or index.shape[1] != 2:
        raise ValueError(f"pairs must have shape (count, 2), got {index.shape}")
    if index.dtype == bool or not np.issubdtype(index.dtype, np.integer):
        raise ValueError(f"pair indices must be integers, got dtype {index.dtype}")
    challenges = matrix.shape[1]
    if index.min() < 0 or index.max() >= challenges:
        raise ValueError(f"pair index outside 0..{challenges - 1}")
    if np.any(index[:, 0] == index[:, 1]):
        raise ValueError("a pair joins a challenge to itself")

    differing = matrix[:, index[:, 0]] != matrix[:, index[:, 1]]
    return PairDistance(float(differing.mean()), int(index.shape[0]))


def hd_by_distance(responses, challenges, distance):
    """Return the mean fractional HD over all cells of the challenge pairs exactly `distance` bits apart.

    `responses` is a cells x challenges matrix whose columns follow `challenges`.
    """
    matrix = _as_bits(responses, "responses", 2)
    words = np.asarray(challenges)
    if words.ndim != 1 or words.size != matrix.shape[1]:
        raise ValueError(f"challenge set of shape {words.shape} does not match "
                         f"{matrix.shape[1]} response columns")
    if isinstance(distance, bool) or not isinstance(distance, Integral):
        raise ValueError(f"distance must be an integer, got {distance!r}")
    if not 1 <= distance <= CHALLENGE_BITS:
        raise ValueError(f"distance must lie in 1..{CHALLENGE_BITS}, got {distance}")

    distances = distance_matrix(words)
    first, second = np.triu_indices(words.size, k=1)
    keep = distances[first, second] == distance
    if not np.any(keep):
        raise ValueError(f"no challenge pair of the set lies exactly {distance} bits apart")
    return pair_hd(matrix, np.column_stack((first[keep], second[keep]))).mean


def intra_hd(reference, reads):
    """Return the mean and the worst fraction of bits that differ from the reference read."""
    reference = _as_bits(reference, "reference read", 1)
    stack = _as_read_stack(reads, "repeated reads")
    if stack.shape[1] != reference.size:
        raise ValueError(f"read length {stack.shape[1]} differs from reference length {reference.size}")

    per_read = np.count_nonzero(stack != reference[None, :], axis=1) / reference.size
    return IntraDistance(float(per_read.mean()), float(per_read.max()))


# ------------------------------------------------------------------------------
# Autocorrelation
# ------------------------------------------------------------------------------

def autocorrelation(bits, max_lag):
    """Return the normalised autocorrelation of a bit stream at lags 1..max_lag.

    Bits map to +1 and -1 and the stream mean is removed. Lag k averages its N-k
    products and divides by the variance, so an alternating stream gives exactly
    -1 and +1. The bound is 1.96/sqrt(N), and a lag exceeds it when its magnitude
    is larger. The stream must hold at least 2*max_lag bits.
    """
    stream = _as_bits(bits, "bit stream", 1)
    if isinstance(max_lag, bool) or not isinstance(max_lag, Integral) or max_lag < 1:
        raise ValueError(f"max_lag must be a positive integer, got {max_lag!r}")
    length = stream.size
    if length < 2 * max_lag:
        raise ValueError(f"{length} bits are too few for lag {max_lag} (need {2 * max_lag})")

    signed = 2.0 * stream - 1.0
    centred = signed - signed.mean()
    variance = float(np.mean(centred * centred))
    if variance <= 1e-12:
        raise ValueError("bit stream is constant, its autocorrelation is undefined")

    lags = np.arange(1, max_lag + 1)
    values = np.array([np.mean(centred[:-lag] * centred[lag:]) / variance for lag in lags])
    bound = CONFIDENCE_Z / math.sqrt(length)
    exceeding = [int(lag) for lag, value in zip(lags, values) if abs(value) > bound]
    return Autocorrelation(lags, values, bound, exceeding)


# ------------------------------------------------------------------------------
# Bit-stream files
# ------------------------------------------------------------------------------

def read_bits(path):
    """Read a bit-stream file of '0' and '1' characters.

    Whitespace is ignored and '#' starts a comment that runs to the end of the line.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"bit-stream file not found: {path}")

    bits = []
    with path.open(encoding="utf-8", errors="replace") as stream:
        for line_number, line in enumerate(stream, start=1):
            text = line.split("#", 1)[0]
            for column, character in enumerate(text, start=1):
                if character in "01":
                    bits.append(character == "1")
                elif not character.isspace():
                    raise ValueError(f"{path}:{line_number}:{column}: "
                                     f"character {character!r} is not a bit")

    if not bits:
        raise ValueError(f"{path}: the file holds no bits")
    return np.array(bits, dtype=np.uint8)
