import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import search
from agatrickle.comparator_bench import ComparatorBench

RANGE = 80e-3  # the full-scale codes reach 40 mV at the fast corner
STEPS = 13
OVERDRIVE = 1e-3
PRECONDITION = 10e-3  # on the other side of the threshold, so the latch must change state
CODES = (0, 15, -15)


def main(clock="generator"):
    bench = ComparatorBench(clock=clock)
    times, kickback = [], []
    for code in CODES:
        threshold = bench.threshold(code, RANGE, STEPS)
        for sign in (1, -1):
            times.append(bench.resolve_time(threshold + sign * OVERDRIVE, threshold - sign * PRECONDITION, sign > 0, code))
            if code == 0:
                kickback.append(bench.kickback(threshold + sign * OVERDRIVE))
        name = f"{'minus' if code < 0 else 'plus'}{abs(code)}" if code else "zero"
        print(f"threshold_{name}_mv = {threshold * 1e3:.4f}")

    print(f"resolve_ns = {search.slowest(times) * 1e9:.4f}")
    print(f"kickback_uv = {max(kickback, key=abs) * 1e6:.4f}")
    bench.close()


if __name__ == "__main__":
    main()
