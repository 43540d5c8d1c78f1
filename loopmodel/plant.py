# =============================================================================
# plant.py -- line and detector seen by the loop logic
# =============================================================================

from dataclasses import dataclass, field

import numpy as np

ARBITERS    = 8
FINE_CODES  = 16
COARSE_CODES = 16


def gray_to_binary(gray):
    value = 0
    while gray:
        value ^= gray
        gray >>= 1
    return value


@dataclass
class Line:
    """Delay of the line from its input to the tree leaf, per band and code.

    steps_ps holds the coarse step of each band, fine_over_coarse the fine
    range over one coarse step (15 fine codes), and base_ps the delay at
    coarse 0 and fine 0 of each band, tree included.
    """

    steps_ps:         tuple
    fine_over_coarse: float
    base_ps:          tuple = (0.0, 0.0, 0.0, 0.0)

    def fine_step_ps(self, band):
        return self.fine_over_coarse * self.steps_ps[band] / (FINE_CODES - 1)

    def delay_ps(self, band, coarse, fine):
        """coarse is the binary code; the RTL's Gray code goes through gray_to_binary first."""
        if not (0 <= band < 4 and 0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise ValueError(f"code out of range: band {band}, coarse {coarse}, fine {fine}")
        return self.base_ps[band] + coarse * self.steps_ps[band] + fine * self.fine_step_ps(band)


@dataclass
class Detector:
    """Eight arbiters behind the edge interchange.

    Arbiter k decides 1 when its first input leads the second by more than
    -offsets_ps[k] plus a Gaussian draw of sigma_t_ps. skew_ps is the
    uncancelled delay of the reference side ahead of the interchange.
    """

    sigma_t_ps: float
    offsets_ps: tuple = (0.0,) * ARBITERS
    skew_ps:    float = 0.0
    seed:       int = 1
    rng:        np.random.Generator = field(init=False, repr=False)

    def __post_init__(self):
        if len(self.offsets_ps) != ARBITERS:
            raise ValueError(f"{len(self.offsets_ps)} arbiter offsets, not {ARBITERS}")
        if self.sigma_t_ps <= 0:
            raise ValueError("sigma_t_ps must be positive")
        self.rng = np.random.default_rng(self.seed)

    def decide(self, late_ps, swap):
        """arb[7:0] for a feedback late_ps after the reference (negative when early).

        With swap 0 the reference reaches the first input, so a late feedback
        gives ones. With swap 1 the inputs are interchanged.
        """
        lead = late_ps - self.skew_ps
        if swap:
            lead = -lead
        noise = self.rng.normal(0.0, self.sigma_t_ps, ARBITERS)
        bits = (lead + np.asarray(self.offsets_ps) + noise) > 0
        return int(sum(int(bit) << k for k, bit in enumerate(bits)))


def encoder_error(arb_swap0, arb_swap1):
    """E over one interchanged pair, -16 to 16, positive when the feedback is late."""
    ones0 = bin(arb_swap0).count("1")
    ones1 = bin(arb_swap1).count("1")
    return (2 * ones0 - ARBITERS) - (2 * ones1 - ARBITERS)
