import math

TRIM_RANGE = 15  # sign-magnitude, trim4 carries the sign


class SearchError(ValueError):
    """A search that can't give an answer from what it was handed."""


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SearchError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _decision(value, where):
    if not isinstance(value, bool):
        raise SearchError(f"the decision at {where} is {value!r}, not True or False")
    return value


# THRESHOLD
def threshold(decide, low, high, steps):
    """Input at which decide(input) turns from False to True, by bisection.

    decide must be False at low and True at high. The answer is the middle of the last
    bracket, so it lies within (high - low) / 2 ** (steps + 1) of the true threshold.
    """
    low, high = _finite(low, "low end"), _finite(high, "high end")
    if not low < high:
        raise SearchError(f"empty bracket {low:g} to {high:g}")
    if not isinstance(steps, int) or steps < 1:
        raise SearchError(f"step count {steps!r} must be a positive whole number")
    if _decision(decide(low), low):
        raise SearchError(f"the output is already high at the low end {low:g}")
    if not _decision(decide(high), high):
        raise SearchError(f"the output never goes high up to {high:g}")
    for _ in range(steps):
        middle = (low + high) / 2
        if _decision(decide(middle), middle):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def threshold_from_zero(decide, near, steps):
    """Threshold within near of zero, searched on the side that the decision at zero names.

    The output low at zero puts the threshold between 0 and near, and high between -near and 0.
    Bisection of -near to near with steps + 1 halvings would probe zero first and then halve
    that side, so this gives its answer with one run fewer at each end when decide(0) is
    already known to the caller.
    """
    near = _finite(near, "near end")
    if not near > 0:
        raise SearchError(f"near end {near:g} must be above zero")
    if _decision(decide(0.0), 0.0):
        return threshold(decide, -near, 0.0, steps)
    return threshold(decide, 0.0, near, steps)


class Decisions:
    """decide(differential, code) of one comparator sample, each run once and then recalled.

    A sample's run is deterministic, so the trim searches can share the decisions they repeat.
    """

    def __init__(self, decide):
        self.decide = decide
        self.known = {}

    def __call__(self, differential, code=0):
        key = (_finite(differential, "differential input"), code)
        if key not in self.known:
            self.known[key] = _decision(self.decide(differential, code), differential)
        return self.known[key]


# TRIM CODE
def trim_bits(code):
    """(trim4, trim3, trim2, trim1, trim0) of a signed code. A negative code sets trim4."""
    if isinstance(code, bool) or not isinstance(code, int) or abs(code) > TRIM_RANGE:
        raise SearchError(f"trim code {code!r} is not a whole number from -{TRIM_RANGE} to {TRIM_RANGE}")
    magnitude = abs(code)
    return (int(code < 0), (magnitude >> 3) & 1, (magnitude >> 2) & 1, (magnitude >> 1) & 1, magnitude & 1)


def trim_code(decide_at_zero, offset, polarity=1):
    """Signed code of least magnitude that carries the threshold across zero.

    decide_at_zero(code) is the decision for a zero input at that code, and offset is the
    threshold at code 0. polarity is +1 when a positive code raises the threshold. The codes
    on the cancelling side are searched by bisection on magnitude, and the first that flips
    the code-0 decision is returned. If none flips, the full-scale code is returned and the
    threshold measured afterwards shows what is left.
    """
    offset = _finite(offset, "offset")
    if polarity not in (1, -1):
        raise SearchError(f"polarity {polarity!r} must be +1 or -1")
    if offset == 0:
        return 0
    sign = -polarity if offset > 0 else polarity
    unflipped = offset < 0  # the decision at zero input while the code is short of the offset
    low, high = 0, TRIM_RANGE + 1
    while high - low > 1:
        middle = (low + high) // 2
        if _decision(decide_at_zero(sign * middle), sign * middle) == unflipped:
            low = middle
        else:
            high = middle
    return sign * min(high, TRIM_RANGE)


def nearest(thresholds):
    """Code whose threshold is nearest zero, from {code: threshold}. A tie goes to the smaller magnitude."""
    if not thresholds:
        raise SearchError("no trimmed threshold to choose from")
    checked = {code: _finite(value, f"threshold at code {code}") for code, value in thresholds.items()}
    for code in checked:
        trim_bits(code)
    return min(checked, key=lambda code: (abs(checked[code]), abs(code)))


# RESOLVE TIME
def slowest(times):
    """The largest of a set of resolve times. Any missing or non-finite time raises."""
    times = list(times)
    if not times:
        raise SearchError("no resolve time")
    return max(_finite(time, "resolve time") for time in times)
