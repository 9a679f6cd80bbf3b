# ==============================================================================
# reliability.py   Majority reads, masking and authentication error rates
# ==============================================================================

import math
from numbers import Integral, Real

import numpy as np

from citar.metrics import _as_bits, _as_read_stack, intra_hd


# ------------------------------------------------------------------------------
# Majority and masking
# ------------------------------------------------------------------------------

def majority(reads):
    """Return the bit-wise majority of an odd number of reads (reads x bits)."""
    stack = _as_read_stack(reads, "reads")
    count = stack.shape[0]
    if count % 2 == 0:
        raise ValueError(f"a majority needs an odd number of reads, got {count}")
    return (2 * stack.sum(axis=0, dtype=np.int64) > count).astype(np.uint8)


def stable_bits(reads):
    """Return the mask of the bits that read the same in every enrolment read."""
    stack = _as_read_stack(reads, "enrolment reads")
    if stack.shape[0] < 2:
        raise ValueError(f"masking needs at least 2 enrolment reads, got {stack.shape[0]}")
    return np.all(stack == stack[0], axis=0)


def masked_error_rate(reference, reads, mask):
    """Return the mean fraction of the kept bits of each read that differ from the reference."""
    reference = _as_bits(reference, "reference read", 1)
    stack = _as_read_stack(reads, "reads")
    keep = np.asarray(mask)
    if keep.dtype != bool:
        raise ValueError(f"mask must be boolean, got dtype {keep.dtype}")
    if keep.shape != reference.shape:
        raise ValueError(f"mask of shape {keep.shape} does not match reference length {reference.size}")
    if stack.shape[1] != reference.size:
        raise ValueError(f"read length {stack.shape[1]} differs from reference length {reference.size}")
    if not keep.any():
        raise ValueError("the mask keeps no bit")
    return intra_hd(reference[keep], stack[:, keep]).mean


# ------------------------------------------------------------------------------
# Binomial tails
# ------------------------------------------------------------------------------

def _check_binomial(k, n, p):
    if isinstance(n, bool) or not isinstance(n, Integral) or n < 1:
        raise ValueError(f"trial count must be a positive integer, got {n!r}")
    if isinstance(k, bool) or not isinstance(k, Integral) or not 0 <= k <= n:
        raise ValueError(f"count must be an integer in 0..{n}, got {k!r}")
    if isinstance(p, bool) or not isinstance(p, Real) or not 0.0 <= p <= 1.0:
        raise ValueError(f"probability must lie in 0..1, got {p!r}")


def binomial_term(k, n, p):
    """Return P(X = k) for X ~ Binomial(n, p)."""
    _check_binomial(k, n, p)
    if p == 0.0:
        return float(k == 0)
    if p == 1.0:
        return float(k == n)
    return math.exp(math.log(math.comb(n, k)) + k * math.log(p) + (n - k) * math.log1p(-p))


# Each tail is summed over its own terms and never taken as one minus the
# other, because the far tails run down to 1e-13 and below.
def binomial_at_most(limit, n, p):
    """Return P(X <= limit) for X ~ Binomial(n, p)."""
    _check_binomial(limit, n, p)
    return math.fsum(binomial_term(k, n, p) for k in range(0, limit + 1))


def binomial_above(limit, n, p):
    """Return P(X > limit) for X ~ Binomial(n, p)."""
    _check_binomial(limit, n, p)
    return math.fsum(binomial_term(k, n, p) for k in range(limit + 1, n + 1))


# ------------------------------------------------------------------------------
# Authentication
# ------------------------------------------------------------------------------

def false_accept_rate(inter_hd_mean, bits, limit):
    """Return P(X <= limit), X ~ Binomial(bits, inter_hd_mean): another device passes."""
    return binomial_at_most(limit, bits, inter_hd_mean)


def false_reject_rate(intra_hd_mean, bits, limit):
    """Return P(X > limit), X ~ Binomial(bits, intra_hd_mean): the enrolled device fails."""
    return binomial_above(limit, bits, intra_hd_mean)
