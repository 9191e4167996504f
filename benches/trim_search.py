import math
from numbers import Real

BITS = 6
VOTES = 63


class TrimError(RuntimeError):
    pass


def majority(decisions):
    decisions = list(decisions)
    if not decisions or len(decisions) % 2 == 0:
        raise TrimError(f"a majority needs an odd number of decisions, got {len(decisions)}")
    if any(decision not in (0, 1) for decision in decisions):
        raise TrimError(f"decisions are 0 or 1, got {decisions}")
    return int(2 * sum(decisions) > len(decisions))


def search(decide, votes=VOTES, bits=BITS):
    """Binary search for the highest code whose majority decision is 0.

    decide(code, votes) returns that many decisions of the comparator with its inputs shorted in test mode.
    A decision of 1 means the code is too high. In test mode the half-step unit moves the flip by half a step,
    so the highest code that still decides 0 is the one nearest zero offset in normal mode.
    """
    steps = CodeSearch(votes, bits)
    while (code := steps.trial()) is not None:
        steps.record(decide(code, votes))
    return steps.code


class CodeSearch:
    """The search of search(), one trial at a time, for a bench that takes its decisions inside a running transient."""

    def __init__(self, votes=VOTES, bits=BITS):
        self.votes, self.bits = votes, bits
        self.code = None
        self._found, self._bit = 0, bits - 1

    def trial(self):
        """The code to try next, or None once the search has ended."""
        if self.code is not None:
            return None
        return self._found | 1 << self._bit if self._bit >= 0 else 0

    def remaining(self):
        """Decisions still planned. A search that ends on code 0 asks for one check more."""
        return 0 if self.code is not None else self.votes * max(self._bit + 1, 1)

    def record(self, decisions):
        trial = self.trial()
        if trial is None:
            raise TrimError("the search has already ended")
        if len(decisions) != self.votes:
            raise TrimError(f"code {trial} needs {self.votes} decisions, got {len(decisions)}")
        verdict = majority(decisions)

        # CODE 0 CHECK
        if self._bit < 0:
            if verdict == 1:
                raise TrimError("the decision never flips across the trim range: code 0 already decides 1")
            self.code = 0
            return

        if verdict == 0:
            self._found = trial
        self._bit -= 1
        if self._bit < 0:
            top = (1 << self.bits) - 1
            if self._found == top:
                raise TrimError(f"the decision never flips across the trim range: code {top} still decides 0")
            if self._found:
                self.code = self._found


def bisect(decide, low, high, resolution):
    """The input at which the decision flips from 0 to 1, between low and high, to within resolution.

    decide(volts) returns one decision with that differential input. It must decide 0 at low and 1 at high.
    """
    if not low < high or resolution <= 0:
        raise TrimError(f"bisection needs low < high and a positive resolution, got {low}, {high}, {resolution}")
    if decide(low) != 0 or decide(high) != 1:
        raise TrimError(f"the decision does not flip between {low * 1e3:.4g} mV and {high * 1e3:.4g} mV")
    steps = 0
    while high - low > resolution:
        middle = 0.5 * (low + high)
        if decide(middle):
            high = middle
        else:
            low = middle
        steps += 1
        if steps > 60:
            raise TrimError("bisection did not converge in 60 steps")
    return 0.5 * (low + high)


def flip(records, resolution=None):
    """The input at which the decision turns from 0 to 1, midway between the highest input that decided 0 and the
    lowest input that decided 1.

    records holds (input, decision) pairs in any order, from a staircase or from the trials of an approximation.
    """
    records = list(records)
    if not records:
        raise TrimError("no decisions to read a flip from")
    for volts, decision in records:
        if isinstance(decision, bool) or not isinstance(decision, int) or decision not in (0, 1):
            raise TrimError(f"decisions are 0 or 1, got {decision!r}")
        if isinstance(volts, bool) or not isinstance(volts, Real) or not math.isfinite(volts):
            raise TrimError(f"inputs are finite numbers, got {volts!r}")
    zeros = [volts for volts, decision in records if decision == 0]
    ones = [volts for volts, decision in records if decision == 1]
    inputs = [volts for volts, _ in records]
    if not zeros or not ones:
        raise TrimError(f"the decision does not flip between {min(inputs) * 1e3:.4g} mV and {max(inputs) * 1e3:.4g} mV")
    below, above = max(zeros), min(ones)
    if below >= above:
        raise TrimError(f"the decisions are not monotonic: 0 at {below * 1e3:.4g} mV and 1 at {above * 1e3:.4g} mV")
    if resolution is not None and above - below > resolution * (1 + 1e-9):
        raise TrimError(f"the flip is known to {(above - below) * 1e6:.3g} uV only, not {resolution * 1e6:.3g} uV")
    return 0.5 * (below + above)


class Approximation:
    """Successive approximation of the flip between low and high, one decision a step, to within resolution."""

    def __init__(self, low, high, resolution):
        if not low < high or resolution <= 0:
            raise TrimError(f"an approximation needs low < high and a positive resolution, got {low}, {high}, {resolution}")
        self.resolution = resolution
        self.steps = self.count(high - low, resolution)
        self.records = []
        self._low, self._high = low, high

    @staticmethod
    def count(width, resolution):
        """Decisions that narrow width down to resolution."""
        return max(1, math.ceil(math.log2(width / resolution) - 1e-9))

    def trial(self):
        return None if len(self.records) >= self.steps else 0.5 * (self._low + self._high)

    def remaining(self):
        return self.steps - len(self.records)

    def record(self, decision):
        volts = self.trial()
        if volts is None:
            raise TrimError("the approximation has already ended")
        if isinstance(decision, bool) or decision not in (0, 1):
            raise TrimError(f"decisions are 0 or 1, got {decision!r}")
        self.records.append((volts, decision))
        if decision:
            self._high = volts
        else:
            self._low = volts

    def bracketed(self):
        """Whether the flip was found inside the window. Equal decisions throughout leave it at or beyond one end."""
        return len({decision for _, decision in self.records}) == 2

    def result(self):
        if self.trial() is not None:
            raise TrimError(f"the approximation has {self.remaining()} decisions to go")
        return flip(self.records, self.resolution)


class Flip:
    """The flip by successive approximation in a window about a guess, widened fourfold while it lies outside."""

    def __init__(self, guess, window, resolution, widest):
        if window <= 0 or widest < window:
            raise TrimError(f"a search window needs 0 < window <= widest, got {window} and {widest}")
        self.guess, self.window, self.resolution, self.widest = guess, window, resolution, widest
        self.decisions = 0
        self._approximation = Approximation(guess - window, guess + window, resolution)

    def trial(self):
        return self._approximation.trial()

    def remaining(self):
        return self._approximation.remaining()

    def record(self, decision):
        self._approximation.record(decision)
        self.decisions += 1
        if self.trial() is None and not self._approximation.bracketed():
            if self.window >= self.widest:
                raise TrimError(f"the decision does not flip within {self.widest * 1e3:g} mV of {self.guess * 1e3:.3g} mV")
            self.window *= 4
            self._approximation = Approximation(self.guess - self.window, self.guess + self.window, self.resolution)

    def result(self):
        return self._approximation.result()
