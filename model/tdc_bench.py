import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from bench_file import BenchError, read_named_values, signoff_folder  # noqa: E402

TAPS = 80
FIGURES = ("half", "period_ps", "span_ps", "stage_ps", "nt")


def read_word_file(path):
    values = read_named_values(path)
    for name in FIGURES + tuple(f"level{k}" for k in range(TAPS)):
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"{path} lacks {name}")
    if int(values["nt"]) != TAPS:
        raise BenchError(f"{path} is for {values['nt']:g} taps, not {TAPS}")
    if values["half"] <= 0 or values["period_ps"] <= 0 or values["stage_ps"] <= 0 or values["span_ps"] <= 0:
        raise BenchError(f"{path} holds impossible values")
    return values


def word_bits(values):
    """Tap levels as bits; a level in the middle third of the swing is undecided."""
    swing = 2 * values["half"]
    bits = []
    for k in range(TAPS):
        level = values[f"level{k}"]
        if swing / 3 < level < 2 * swing / 3:
            raise BenchError(f"tap {k} sits at {level:.3f} V, neither 0 nor 1")
        bits.append(1 if level > values["half"] else 0)
    return bits


def runs(bits):
    """Lengths of the runs of equal bits, first to last."""
    lengths = [1]
    for previous, bit in zip(bits, bits[1:]):
        if bit == previous:
            lengths[-1] += 1
        else:
            lengths.append(1)
    return lengths


def count_bubbles(bits, shortest):
    """Fewest taps to flip so that every inner run is at least shortest taps long.

    The end runs are cut by the word and may be of any length. A dynamic search over
    (bit, run length capped at shortest, still in the first run) gives the exact count.
    """
    if shortest < 1:
        raise BenchError("a run shorter than one tap is allowed, so bubbles can't be told")
    worst = len(bits) + 1
    cost = {}
    for bit in (0, 1):
        cost[(bit, 1, True)] = 0 if bit == bits[0] else 1
    for observed in bits[1:]:
        following = {}
        for (bit, length, first), spent in cost.items():
            steps = [(bit, min(length + 1, shortest), first)]
            if first or length >= shortest:
                steps.append((1 - bit, 1, False))
            for state in steps:
                total = spent + (0 if state[0] == observed else 1)
                if total < following.get(state, worst):
                    following[state] = total
        cost = following
    return min(cost.values())


def judge(values):
    bits = word_bits(values)
    period_stages = values["period_ps"] / values["stage_ps"]
    inner = runs(bits)[1:-1]
    return dict(bubbles=count_bubbles(bits, math.ceil(period_stages / 4)),
                word_edges=len(runs(bits)) - 1,
                least_edges=2 * math.floor(values["span_ps"] / values["period_ps"]),
                longest_run=max(inner) if inner else 0,
                longest_allowed=0.75 * period_stages)


def main():
    folder = signoff_folder("tdc_bench")
    if folder is None:
        return 2
    try:
        result = judge(read_word_file(os.path.join(folder, "tdc_word.txt")))
    except BenchError as error:
        print(f"tdc_bench: {error}", file=sys.stderr)
        return 1

    print(f"bubbles = {result['bubbles']}")
    print(f"word_edges = {result['word_edges']}")
    if result["bubbles"] > 0:
        print(f"tdc_bench: {result['bubbles']} bubbles in the sampled word", file=sys.stderr)
        return 1
    if result["word_edges"] < result["least_edges"]:
        print(f"tdc_bench: the sampled word holds {result['word_edges']} ckv edges where the span holds "
              f"at least {result['least_edges']}", file=sys.stderr)
        return 1
    if result["longest_run"] > result["longest_allowed"]:
        print(f"tdc_bench: an inner run of {result['longest_run']} taps is longer than three quarters of "
              f"a ckv period, so an edge was lost", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
