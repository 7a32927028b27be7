COUNT_MODULUS = 256


def _check_bits(bits, name):
    values = list(bits)
    if not values:
        raise ValueError(f"{name} is empty")
    for value in values:
        if isinstance(value, bool) or value not in (0, 1):
            raise ValueError(f"{name} holds {value!r}, not a bit")
    return values


def _check_positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number")
    if not value > 0 or value != value or value == float("inf"):
        raise ValueError(f"{name} must be a positive finite number")
    return float(value)


def stages_since_rise(tdc_q, high_stages):
    """Stages from the last CKV rising edge to the sampling instant."""
    bits = _check_bits(tdc_q, "tdc_q")
    high = _check_positive(high_stages, "high_stages")
    level = bits[0]

    first = next((i for i in range(1, len(bits)) if bits[i] != level), None)
    if first is None:
        raise ValueError("no CKV edge in the TDC word")
    if level == 1:
        return float(first)

    second = next((i for i in range(first + 1, len(bits)) if bits[i] == level), None)
    if second is not None:
        return float(second)
    return first + high


def decode(tdc_q, vpa_q, vpa_sel, period_stages, high_stages):
    """Return (phi_v, eps) for one reference cycle.

    period_stages is P, the CKV period in stages, and high_stages is H, the
    CKV high time in stages, used only when the word holds a falling edge
    but no rising edge before it.
    """
    bits = _check_bits(tdc_q, "tdc_q")
    period = _check_positive(period_stages, "period_stages")
    if isinstance(vpa_q, bool) or not isinstance(vpa_q, int) or not 0 <= vpa_q < COUNT_MODULUS:
        raise ValueError(f"vpa_q {vpa_q!r} is not an 8-bit count")
    if isinstance(vpa_sel, bool) or vpa_sel not in (0, 1):
        raise ValueError(f"vpa_sel {vpa_sel!r} is not a bit")

    since_rise = stages_since_rise(bits, high_stages)
    eps = 1.0 - since_rise / period

    # with the falling edge chosen and ckv high at tap 0, no rising edge lies
    # between the sample and ckr, so the count lacks the edge eps is measured to
    count = vpa_q + (1 if vpa_sel == 0 and bits[0] == 1 else 0)
    return count - eps, eps


def wrap_count(value):
    """Read a count difference modulo 2^8 as a signed number."""
    return (value + COUNT_MODULUS / 2) % COUNT_MODULUS - COUNT_MODULUS / 2
