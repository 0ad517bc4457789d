"""The sequencer's band and pump-code rule, in the integer arithmetic that pll_ctrl uses.

pll_ctrl must give the same band, offset and code as these functions for the same counts.
"""

import math
from dataclasses import dataclass

WINDOW_CYCLES = 1024
N_CAL = 10
LEVELS = tuple(range(11))
BANDS = 8
CODES = 8

STEP_MV = 50
TARGET_MV = 20
# a lock point may lie further below vmid than above it, since the window reaches lower
ACCEPT_BELOW_MV = 130
ACCEPT_ABOVE_MV = 100
K_TOP_PER_V = 7.2
CODE_RATIO = 1.2

LN_BITS = 16
OFFSET_BITS = 8
# the two secants are the slopes at 25 mV either side of vmid
HALF_STEP_Q = (STEP_MV << OFFSET_BITS) // 2
# bounds that keep the second estimate inside pll_ctrl's 36-bit products and 20-bit divisor
GUESS_LIMIT_Q = 256 << OFFSET_BITS
SLOPE_LIMIT = (1 << 19) - 1

# ln(a/b) for a code c is compared with these, the geometric midpoints between codes
CODE_THRESHOLDS = tuple(round(K_TOP_PER_V * STEP_MV * 1e-3 * (1 << LN_BITS) / CODE_RATIO ** (code + 0.5))
                        for code in range(CODES - 1))


class SearchError(ValueError):
    """Counts that the rule cannot be applied to."""


@dataclass(frozen=True)
class Choice:
    level: int
    band: int | None
    offset_q: int | None
    code: int | None

    @property
    def accepted(self):
        return (self.band is not None
                and -(ACCEPT_BELOW_MV << OFFSET_BITS) <= self.offset_q <= ACCEPT_ABOVE_MV << OFFSET_BITS)

    @property
    def offset_mv(self):
        return None if self.offset_q is None else self.offset_q / (1 << OFFSET_BITS)


def divide(numerator, denominator):
    """Integer division truncated toward zero, as SystemVerilog's signed division."""
    if denominator == 0:
        raise SearchError("division by zero")
    quotient = abs(numerator) // abs(denominator)
    return quotient if (numerator >= 0) == (denominator > 0) else -quotient


def ln_q(a, b):
    """ln(a/b) as 2(a - b)/(a + b), in fixed point with LN_BITS fraction bits."""
    if a <= 0 or b <= 0:
        raise SearchError(f"counts must be positive, not {a} and {b}")
    return divide((2 * (a - b)) << LN_BITS, a + b)


def level_n(level):
    if level not in LEVELS:
        raise SearchError(f"level {level} is outside 0 to 10")
    return 10 + level


def check_count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value <= 0:
        raise SearchError(f"{name} must be a positive whole count, not {value!r}")
    return value


def band_offset_q(n, count_mid, count_high, count_low):
    """Predicted lock vctrl of one band for divider ratio n, in mV above vmid (fixed point), or None.

    A first estimate divides by the secant on its side of vmid. The second divides by the slope
    half-way to the first, which is the mean slope over the span when the slope is linear in
    vctrl. The secant alone put level 0 at ff beyond the acceptance, where the ring tunes more
    steeply than between vmid and vcal.
    """
    toward = ln_q(n * WINDOW_CYCLES, N_CAL * count_mid)
    if toward >= 0:
        side = ln_q(count_high, count_mid)
    else:
        side = ln_q(count_mid, count_low)
    if side <= 0:
        return None
    guess = divide((STEP_MV << OFFSET_BITS) * toward, side)
    guess = max(-GUESS_LIMIT_Q, min(GUESS_LIMIT_Q, guess))
    mean = min(lock_slope(guess >> 1, count_mid, count_high, count_low), SLOPE_LIMIT)
    if mean <= 0:
        return None
    return divide((STEP_MV << OFFSET_BITS) * toward, mean)


def lock_slope(offset_q, count_mid, count_high, count_low):
    """ln f against vctrl at the predicted lock point, per 50 mV, in fixed point.

    The slope is taken as linear in vctrl through the two secants. The secant on the lock
    point's side alone reads K low for a lock point beyond vcal, where a ring tunes more
    steeply, and the code then set Icp x K up to 1.7 times its design value.
    """
    above = ln_q(count_high, count_mid)
    below = ln_q(count_mid, count_low)
    return below + divide((above - below) * (offset_q + HALF_STEP_Q), 2 * HALF_STEP_Q)


def pump_code(slope):
    """Code whose current, 1.2 a step, holds Icp x K nearest its design value; a slope of 0 or less takes code 7."""
    return sum(1 for threshold in CODE_THRESHOLDS if slope < threshold)


def choose_level(level, counts_mid, counts_high, counts_low):
    """Band nearest the target offset for one level, ties to the lower band, and its pump code."""
    n = level_n(level)
    target = TARGET_MV << OFFSET_BITS
    best = None
    for band in range(BANDS):
        offset = band_offset_q(n, counts_mid[band], counts_high[band], counts_low[band])
        if offset is None:
            continue
        if best is None or abs(offset - target) < abs(best[1] - target):
            best = (band, offset)
    if best is None:
        return Choice(level, None, None, None)
    band, offset = best
    return Choice(level, band, offset, pump_code(lock_slope(offset, counts_mid[band], counts_high[band],
                                                            counts_low[band])))


def search(counts_mid, counts_high, counts_low, levels=LEVELS):
    """The sequencer's choice for each level from the counts at vmid, vcal above and vcal below."""
    for name, counts in (("counts_mid", counts_mid), ("counts_high", counts_high), ("counts_low", counts_low)):
        if len(counts) != BANDS:
            raise SearchError(f"{name} holds {len(counts)} bands, not {BANDS}")
        for band, value in enumerate(counts):
            check_count(f"{name}[{band}]", value)
    return [choose_level(level, counts_mid, counts_high, counts_low) for level in levels]


def count(frequency_hz, reference_hz=250e6, error=0):
    """div_clk edges counted over the window for a ring frequency, with a counting error of whole edges."""
    if not math.isfinite(frequency_hz) or frequency_hz <= 0:
        raise SearchError(f"ring frequency must be positive, not {frequency_hz!r}")
    return max(1, math.floor(frequency_hz / N_CAL * WINDOW_CYCLES / reference_hz) + error)
