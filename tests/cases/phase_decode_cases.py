"""Write phase_decode_cases.csv, the decode cases that tb/tb_pd.sv runs against the logic.

Each case places a CKV waveform (period, high time) at a known distance from the sample and
builds the tap word a chain of NT stages would hold. The expected values come from the decode
rules applied to that word here, without the logic: the last rising edge is the first
high-after-low transition going back along the chain, a word that shows only a falling edge adds
the high time, and a count retimed on a falling edge with CKV high at tap 0 lacks one edge.

Run from the repository root: python3 tests/cases/phase_decode_cases.py > tests/cases/phase_decode_cases.csv
"""

import math
import sys

NT = 80

# name, fcw, p_ref, high fraction, stages since the last rising edge at tap 0, vpa_q, vpa_sel
CASES = [
    ("rise_high_early", 18.0, 1000.0, 0.5, 5.5, 38, 1),
    ("rise_high_late", 18.0, 1000.0, 0.5, 25.5, 38, 1),
    ("fall_low_with_rise", 18.0, 1000.0, 0.5, 38.5, 201, 0),
    ("fall_low_near_rise", 18.0, 1000.0, 0.5, 53.5, 13, 0),
    ("just_after_rise", 18.0, 1000.0, 0.5, 0.5, 100, 0),
    ("just_after_fall", 18.0, 1000.0, 0.5, 28.5, 101, 1),
    ("low_no_rise_9", 9.0, 1000.0, 0.5, 106.055556, 65, 0),
    ("low_no_rise_9_late", 9.0, 1000.0, 0.5, 61.5, 65, 0),
    ("high_9", 9.0, 1000.0, 0.5, 44.5, 65, 1),
    ("duty45_low_no_rise", 9.37, 1000.0, 0.45, 98.525614, 8, 0),
    ("duty55_low_no_rise", 9.37, 1000.0, 0.55, 103.197972, 8, 0),
    ("duty55_high", 9.37, 1000.0, 0.55, 32.5, 8, 1),
    ("wrap_count", 18.0, 1000.0, 0.5, 44.5, 0, 0),
    ("wrap_plus_one", 18.0, 1000.0, 0.5, 1.5, 255, 0),
    ("fast_stage_18", 18.0, 1333.3125, 0.5, 24.5, 91, 1),
    ("slow_stage_9", 9.0, 640.0, 0.5, 59.5, 151, 0),
]


def taps(since_rise, period, high):
    return [1 if (since_rise - i) % period < high else 0 for i in range(NT)]


def transitions(word):
    level = word[0]
    first = next((i for i in range(1, NT) if word[i] != level), -1)
    if first < 0:
        return -1, -1
    second = next((i for i in range(first + 1, NT) if word[i] == level), -1)
    return first, second


def expected(word, period, high, vpa_q, vpa_sel):
    v = word[0]
    k1, k2 = transitions(word)
    if k1 < 0:
        raise ValueError("no edge in the chain")
    if v == 1:
        delta_r = float(k1)
    elif k2 >= 0:
        delta_r = float(k2)
    else:
        delta_r = k1 + high
    epsilon = 1.0 - delta_r / period
    r_v = (vpa_q + (1 if vpa_sel == 0 and v == 1 else 0)) % 256
    phi_v = (r_v - epsilon) % 256.0
    return v, k1, k2, delta_r, epsilon, r_v, phi_v


def rows():
    yield "name,fcw,p_ref,high,vpa_q,vpa_sel,taps,v,k1,k2,delta_r,epsilon,r_v,phi_v"
    for name, fcw, p_ref, duty, since_rise, vpa_q, vpa_sel in CASES:
        period = p_ref / fcw
        high = duty * period
        word = taps(since_rise, period, high)
        v, k1, k2, delta_r, epsilon, r_v, phi_v = expected(word, period, high, vpa_q, vpa_sel)
        if math.isclose(phi_v, 256.0):
            phi_v = 0.0
        bits = "".join(str(b) for b in word)
        yield (f"{name},{fcw:.6f},{p_ref:.6f},{high:.6f},{vpa_q},{vpa_sel},{bits},{v},{k1},{k2},"
               f"{delta_r:.6f},{epsilon:.6f},{r_v},{phi_v:.6f}")


if __name__ == "__main__":
    sys.stdout.write("\n".join(rows()) + "\n")
