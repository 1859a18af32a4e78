"""Figures of the decimator benches, counted from the lines that the Icarus runs print."""

import re
from dataclasses import dataclass

FULL_SCALE = 167 ** 2  # the sinc2 gain, the word of an all-ones window
UNKNOWN_WORD = re.compile(r"[0-9]*[xXzZ][0-9xXzZ]*")
BITS = re.compile(r"[01xXzZ]+")


class LogicError(ValueError):
    """Simulator output that can't give the decimator's figures."""


@dataclass
class Run:
    checks: int = 0     # words compared with the reference
    failures: int = 0   # words that differ or are missing, and strobes where no word is due
    unknown: int = 0    # falling edges with x or z on dout or valid
    edges: int = 0      # falling edges checked, from the end line


def _count(field, what, number):
    if not field.isdigit():
        raise LogicError(f"line {number}: {what} is not a whole number: {field!r}")
    return int(field)


def parse(text):
    """Count the word, strobe and unknown lines of one run, which must close with its end line."""
    run = Run()
    last_edge = 0
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if ended:
            raise LogicError(f"line {number}: output after the end line: {line.strip()[:60]!r}")
        kind = fields[0]
        sizes = {"word": 4, "strobe": 2, "unknown": 4, "end": 2}
        if kind not in sizes or len(fields) != sizes[kind]:
            raise LogicError(f"line {number}: not a bench line: {line.strip()[:60]!r}")
        edge = _count(fields[1], "the edge", number)
        if edge < last_edge or edge == 0:
            raise LogicError(f"line {number}: edge {edge} comes after edge {last_edge}")
        last_edge = edge

        if kind == "word":
            expected = _count(fields[2], "the expected word", number)
            if expected > FULL_SCALE:
                raise LogicError(f"line {number}: expected word {expected} is above full scale ({FULL_SCALE})")
            got = fields[3]
            run.checks += 1
            if got.isdigit():
                run.failures += int(got) != expected
            elif got == "none" or UNKNOWN_WORD.fullmatch(got):
                run.failures += 1
            else:
                raise LogicError(f"line {number}: dout is neither a number, unknown nor none: {got!r}")
        elif kind == "strobe":
            run.failures += 1
        elif kind == "unknown":
            if not (BITS.fullmatch(fields[2]) and len(fields[2]) == 16 and BITS.fullmatch(fields[3]) and len(fields[3]) == 1):
                raise LogicError(f"line {number}: dout and valid are not 16 bits and 1: {line.strip()[:60]!r}")
            run.unknown += 1
        else:
            run.edges = edge
            ended = True
    if not ended:
        raise LogicError("the run has no end line, so it stopped early")
    return run


def figures(bench, reset):
    """Figures of the logic bench from the parsed reference run and reset run."""
    if bench.checks == 0:
        raise LogicError("the reference run compared no output word")
    if reset.edges == 0:
        raise LogicError("the reset run checked no edge")
    return {
        "failures": bench.failures + reset.failures,
        "checks": bench.checks,
        "unknown_outputs": bench.unknown + reset.unknown,
    }
