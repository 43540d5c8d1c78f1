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


# =============================================================================
# Fitted plant
# =============================================================================

@dataclass
class MeasuredLine:
    """Line delay from measured tap delays and fine delays, per band.

    taps_ps[band][coarse] is tap coarse after the line input, and
    fine_ps[band][fine] the fine path over fine code 0, or None for a band
    whose fine line was not measured. Differences of the fine line's own
    delay between bands are left out.
    """

    taps_ps: list
    fine_ps: list

    def __post_init__(self):
        if len(self.taps_ps) != 4 or any(len(taps) != COARSE_CODES for taps in self.taps_ps):
            raise ValueError("taps_ps needs 16 tap delays for each of 4 bands")
        if len(self.fine_ps) != 4:
            raise ValueError("fine_ps needs an entry for each of 4 bands")
        for band, fine in enumerate(self.fine_ps):
            if fine is not None and (len(fine) != FINE_CODES or fine[0] != 0.0):
                raise ValueError(f"fine_ps of band {band} needs 16 delays starting at 0")

    def has_fine(self, band):
        return self.fine_ps[band] is not None

    def coarse_step_ps(self, band):
        return self.taps_ps[band][-1] / (COARSE_CODES - 1)

    def fine_curve(self, band):
        """Fine delays of a band; a band whose fine line was not measured takes the nearest measured
        band's, scaled by the ratio of their coarse steps.

        The fine units copy the coarse cell's band-switched load, so the fine range over a coarse step
        is the same in every band. Band search fine-searches its sign changes in every band that it
        walks, and only there are unmeasured bands used."""
        if self.has_fine(band):
            return self.fine_ps[band]
        measured = [other for other in range(4) if self.has_fine(other)]
        if not measured:
            raise ValueError(f"no fine delays measured in any band, so band {band} has none")
        nearest = min(measured, key=lambda other: (abs(other - band), other))
        scale = self.coarse_step_ps(band) / self.coarse_step_ps(nearest)
        return [delay * scale for delay in self.fine_ps[nearest]]

    def fine_step_ps(self, band):
        if not self.has_fine(band):
            raise ValueError(f"no fine delays measured in band {band}")
        return self.fine_ps[band][-1] / (FINE_CODES - 1)

    def delay_ps(self, band, coarse, fine):
        if not (0 <= band < 4 and 0 <= coarse < COARSE_CODES and 0 <= fine < FINE_CODES):
            raise ValueError(f"code out of range: band {band}, coarse {coarse}, fine {fine}")
        delay = self.taps_ps[band][coarse]
        if fine:
            delay += self.fine_curve(band)[fine]
        return delay


def gaussian_offsets(sigma_t_ps):
    """Arbiter offsets whose sixteen interchanged thresholds sit at the Gaussian's sixteenths.

    With swap 0 arbiter k switches at -offsets[k], with swap 1 at +offsets[k];
    taking the even quantiles as offsets puts the odd ones, mirrored, on the
    other orientation, so no two thresholds coincide.
    """
    from scipy.special import ndtri

    quantiles = sigma_t_ps * ndtri((np.arange(2 * ARBITERS) + 0.5) / (2 * ARBITERS))
    return tuple(float(value) for value in quantiles[1::2])


class ErfDetector(Detector):
    """The STDC as its erf transfer: arbiter offsets at the Gaussian's quantiles, no noise.

    Each orientation's eight thresholds spread by sigma_T around their own
    centre, skew_ps + split_ps / 2 with swap 0 and skew_ps - split_ps / 2 with
    swap 1, as the fit defines a seed's split (swap-0 centre less swap-1
    centre). decide() gives the staircase of the sixteen thresholds, and
    expected_count() the smooth transfer for small-signal work.

    The orientation with the higher centre always holds the upper (odd)
    sixteenths, so a positive split takes the offsets negated. E then does not
    depend on the split's sign, and the two sets of thresholds part once the
    split passes 2.6 sigma_T, leaving a flat centre of the split less that
    (eight random thresholds a side part at 2.85 sigma_T on average).
    """

    def __init__(self, sigma_t_ps, skew_ps=0.0, split_ps=0.0):
        super().__init__(sigma_t_ps, gaussian_offsets(sigma_t_ps), skew_ps, seed=1)
        if not np.isfinite(split_ps):
            raise ValueError("split_ps must be a finite number")
        self.split_ps = float(split_ps)
        sign = -1.0 if self.split_ps > 0 else 1.0
        self.placed_ps = tuple(sign * offset for offset in self.offsets_ps)

    def centre_ps(self, swap):
        """Delay at which the orientation's own smooth signed count crosses zero."""
        return self.skew_ps + (-0.5 if swap else 0.5) * self.split_ps

    def lead_ps(self, late_ps, swap):
        lead = late_ps - self.centre_ps(swap)
        return -lead if swap else lead

    def decide(self, late_ps, swap):
        bits = (self.lead_ps(late_ps, swap) + np.asarray(self.placed_ps)) > 0
        return int(sum(int(bit) << k for k, bit in enumerate(bits)))

    def count(self, late_ps, swap):
        return bin(self.decide(late_ps, swap)).count("1")

    def expected_count(self, late_ps, swap):
        from scipy.special import erf

        lead = self.lead_ps(late_ps, swap)
        return float(ARBITERS / 2 * (1.0 + erf(lead / (np.sqrt(2.0) * self.sigma_t_ps))))

    def thresholds_ps(self, swap):
        """Delays at which the orientation's arbiters flip, lowest first."""
        offsets = np.asarray(self.placed_ps)
        places = self.centre_ps(swap) - offsets if swap == 0 else self.centre_ps(swap) + offsets
        return sorted(float(value) for value in places)

    def rest_ps(self):
        """Delay at which the smooth E is zero: the two erfs are mirrored about the skew."""
        return self.skew_ps

    def flat_ps(self):
        """Ends of the staircase's flat centre, the 8th and 9th of the sixteen thresholds.

        A loop without dither parks anywhere in it. With no split it is the
        step between the two middle sixteenths, 0.16 sigma_T wide."""
        places = sorted(self.thresholds_ps(0) + self.thresholds_ps(1))
        return places[ARBITERS - 1], places[ARBITERS]

    def slope(self):
        """dE/d(late) at the rest point, per ps.

        Each orientation's erf is half a split away, so the centre slope
        2N sqrt(2 / pi) / sigma_T with 2N = 16 falls by exp(-split^2 / (8 sigma_T^2))."""
        shrink = np.exp(-self.split_ps ** 2 / (8.0 * self.sigma_t_ps ** 2))
        return float(2 * ARBITERS * np.sqrt(2.0 / np.pi) / self.sigma_t_ps * shrink)

    def resolution_ps(self):
        """sqrt(2 pi) sigma_T / 2N, the delay of one arbiter flip (two units of E) at a single erf's centre."""
        return np.sqrt(2.0 * np.pi) * self.sigma_t_ps / (2 * ARBITERS)
