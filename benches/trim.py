import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import search
from agatrickle.comparator_bench import ComparatorBench

RANGE = 40e-3  # five sigma of the untrimmed offset
STEPS = 12  # 20 uV resolution
NEAR = 4e-3  # a trimmed threshold lies within about one LSB of zero
NEAR_STEPS = 8
POLARITY = 1  # a positive code loads dp and raises the threshold


def main():
    bench = ComparatorBench()
    decide = search.Decisions(bench.decide)

    def trimmed(code):
        # The code search has run this code at zero input, or the untrimmed search has for code 0.
        try:
            return search.threshold_from_zero(lambda differential: decide(differential, code), NEAR, NEAR_STEPS - 1)
        except search.SearchError:
            return search.threshold(lambda differential: decide(differential, code), -RANGE, RANGE, STEPS)

    # UNTRIMMED
    before = search.threshold(lambda differential: decide(differential, 0), -RANGE, RANGE, STEPS)

    # CODE SEARCH
    code = search.trim_code(lambda candidate: decide(0.0, candidate), before, POLARITY)
    candidates = {code}
    if code:
        candidates.add(code - (1 if code > 0 else -1))
    after = {candidate: trimmed(candidate) for candidate in sorted(candidates)}
    best = search.nearest(after)

    # FIGURES
    print(f"offset_before_mv = {before * 1e3:.4f}")
    print(f"offset_after_mv = {after[best] * 1e3:.4f}")
    print(f"code = {best}")
    print(f"within_1p5mv = {int(abs(after[best]) <= 1.5e-3)}")
    print(f"within_1p0mv = {int(abs(after[best]) <= 1.0e-3)}")
    print(f"simulations = {bench.runs}")
    bench.close()


if __name__ == "__main__":
    main()
