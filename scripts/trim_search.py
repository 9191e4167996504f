"""The production trim search and the offset bisection, on any comparator that can be asked for decisions."""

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
    top = (1 << bits) - 1
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if majority(decide(trial, votes)) == 0:
            code = trial
    if code == top:
        raise TrimError(f"the decision never flips across the trim range: code {top} still decides 0")
    if code == 0 and majority(decide(0, votes)) == 1:
        raise TrimError("the decision never flips across the trim range: code 0 already decides 1")
    return code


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
