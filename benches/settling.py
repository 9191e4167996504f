HANDOVER = 16
COARSE_LSB = 8
FINE_LSB = 1
HOLD = 5


class SettlingError(RuntimeError):
    pass


def lsb(target):
    """The step of the range that the target lies in, in uA."""
    return COARSE_LSB if target >= HANDOVER else FINE_LSB


def settle(codes, target, hold=HOLD):
    """(clocks, worst error in LSB) of the codes that follow a step, one a clock.

    codes[0] is the code after the first clock edge that follows the step. The count is the first clock
    after which every code stays within one LSB of the target. At least hold codes must follow it.
    """
    codes = list(codes)
    if not codes or any(not isinstance(code, int) or not 0 <= code <= 255 for code in codes):
        raise SettlingError(f"codes are whole numbers from 0 to 255, got {codes[:8]}")
    if target < 0:
        raise SettlingError(f"the target must be a positive current, got {target}")
    step = lsb(target)
    outside = [index for index, code in enumerate(codes) if abs(code - target) > step]
    first = outside[-1] + 1 if outside else 0
    if len(codes) - first < hold:
        raise SettlingError(f"the code is not settled within one LSB of {target:g} uA for {hold} clocks by the end: {codes[-hold:]}")
    worst = max(abs(code - target) for code in codes[first:]) / step
    return first + 1, worst


def legal_step(before, after):
    """True when the code holds or moves by one LSB of its range. The handover 15 <-> 16 is one LSB."""
    if before == after or {before, after} == {HANDOVER - FINE_LSB, HANDOVER}:
        return True
    if before < HANDOVER and after < HANDOVER:
        return abs(after - before) == FINE_LSB
    if before >= HANDOVER and after >= HANDOVER:
        return abs(after - before) == COARSE_LSB
    return False


def bad_steps(counts, codes):
    """The clocks on which the count moves by anything but 0 or one LSB of its range, holds fine bits from 16 up,
    or CODE is not the upper of the last two counts.

    counts are rebuilt from the DAC's switch gates (8 C + F) and codes read from CODE on the same clocks.
    """
    counts, codes = list(counts), list(codes)
    if len(counts) < 2 or len(codes) != len(counts):
        raise SettlingError(f"steps need two or more counts and a code for each, got {len(counts)} counts and {len(codes)} codes")
    if any(not isinstance(value, int) or not 0 <= value <= 255 for value in counts + codes):
        raise SettlingError(f"counts and codes are whole numbers from 0 to 255, got {counts[:8]} and {codes[:8]}")
    bad = 0
    for index in range(1, len(counts)):
        before, after = counts[index - 1], counts[index]
        fine_part = after >= HANDOVER and after % COARSE_LSB
        bad += not legal_step(before, after) or bool(fine_part) or codes[index] != max(before, after)
    return bad


def count(coarse, fine):
    """The count that the DAC's switch gates hold, 8 uA a coarse unit and 1 uA a fine unit."""
    return COARSE_LSB * word(coarse) + word(fine)


def word(bits):
    """A code from its bits, least significant first."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise SettlingError(f"bits are 0 or 1, got {bits}")
    return sum(bit << index for index, bit in enumerate(bits))


def logic_level(volts, supply):
    """0 or 1 from a pin voltage, which must sit near a rail."""
    if volts < 0.2 * supply:
        return 0
    if volts > 0.8 * supply:
        return 1
    raise SettlingError(f"{volts:.3g} V is neither low nor high on a {supply:g} V supply")
