"""Offset trim search and its figures."""

import math

CODES = 32
MID = 16
TOP = CODES - 1


class TrimError(ValueError):
    """The search can't give a code: the run fails."""


def lsb(offset):
    """Offset step per code from the two end codes. Its sign sets the search's direction."""
    step = (offset(TOP) - offset(0)) / TOP
    if not math.isfinite(step) or step == 0:
        raise TrimError(f"the trim DAC gives no usable step: LSB = {step}")
    return step


def search(offset, step=None):
    """Binary search from the MSB for the code where the offset crosses zero, then the better of it and its neighbour."""
    step = lsb(offset) if step is None else step
    code = 0
    for bit in reversed(range(5)):
        trial = code | (1 << bit)
        if offset(trial) / step <= 0:
            code = trial
    candidates = [code] + [code + 1] * (code < TOP)
    return min(candidates, key=lambda one: (abs(offset(one)), one))


def figures(offset, residual=None):
    """The trim rows' figures in mV and LSB, every one a magnitude. residual(code) is the offset at the row's conditions."""
    step = lsb(offset)
    code = search(offset, step)
    untrimmed = offset(MID)
    reach_up, reach_down = offset(TOP) - untrimmed, offset(0) - untrimmed
    cancelling = reach_up if (reach_up < 0) == (untrimmed > 0) else reach_down
    found = {
        "code": code,
        "lsb_mv": abs(step) * 1e3,
        "untrimmed_mv": untrimmed * 1e3,
        "trimmed_mv": offset(code) * 1e3,
        "offset_lsb": abs(offset(code)) / abs(step),
        "range_mv": min(abs(reach_up), abs(reach_down)) * 1e3,
        "cover_mv": (abs(cancelling) - abs(untrimmed)) * 1e3,
    }
    if residual is not None:
        found["residual_mv"] = abs(residual(code)) * 1e3
    for name, value in found.items():
        if not math.isfinite(value):
            raise TrimError(f"{name} is not finite")
    return found


class Memo:
    """Each code is measured once, so the search and the figures read the same operating points."""

    def __init__(self, measure):
        self.measure, self.known = measure, {}

    def __call__(self, code):
        if not 0 <= code <= TOP or int(code) != code:
            raise TrimError(f"trim code {code} is outside 0 to {TOP}")
        if code not in self.known:
            value = self.measure(int(code))
            if value is None or not math.isfinite(value):
                raise TrimError(f"the offset at code {code} is not a number")
            self.known[code] = value
        return self.known[code]
