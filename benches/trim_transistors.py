import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from agatrickle import transistor_trim
from agatrickle.cpu import children_seconds
from agatrickle.production_trim import TrimError


def main():
    modulator = transistor_trim.Modulator(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_VDD"])

    # SINGLE RUN
    # --at reading=VOLTS runs the modulator once at that input and code 0, to try the bench.
    try:
        if "SIGNOFF_READING" in os.environ:
            word = modulator.word(0, float(os.environ["SIGNOFF_READING"]))
            print(f"word = {word}")
            lines = []
        else:
            lines = transistor_trim.figures(transistor_trim.trim(modulator.offset))
    except TrimError as error:
        print(f"trim_transistors: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    print(f"simulations = {modulator.runs}")
    print(f"cpu_seconds = {children_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
