from model.parameters import CODES, ModelError


def swing_law(tail_ma, code_swings_mvpp):
    """The affine law A = k (I(code) - I0) through two transients: k in mVpp/mA and I0 in mA."""
    (low, low_swing), (high, high_swing) = sorted(code_swings_mvpp.items())
    slope = (high_swing - low_swing) / (tail_ma[high] - tail_ma[low])
    if slope <= 0:
        raise ModelError(f"swing {high_swing:.1f} mVpp at code {high} not above {low_swing:.1f} mVpp at code {low}")
    return slope, tail_ma[low] - low_swing / slope


def swing_mvpp(swing, code):
    if code not in range(CODES):
        raise ModelError(f"amplitude code {code} outside 0 to {CODES - 1}")
    return swing.mv_per_ma * (swing.tail_ma[code] - swing.zero_ma)


def buffer_mvpp(swing, code):
    return swing.buffer_gain * swing_mvpp(swing, code)
