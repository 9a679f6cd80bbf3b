# ==============================================================================
# __init__.py   CITAR response statistics package
# ==============================================================================

from citar.challenges import (
    CHALLENGE_A,
    CHALLENGE_B,
    CHALLENGE_T0,
    CHALLENGE_T1,
    NAMED_CHALLENGES,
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
from citar.metrics import (
    autocorrelation,
    fractional_hd,
    hamming_weight,
    intra_hd,
    mean_inter_hd,
    pair_hd,
    read_bits,
)

__version__ = "0.1.0"
