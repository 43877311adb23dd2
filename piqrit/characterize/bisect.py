from dataclasses import dataclass


class BisectionError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bracket:
    passing: float
    failing: float

    @property
    def width(self):
        return abs(self.passing - self.failing)

    @property
    def middle(self):
        return 0.5 * (self.passing + self.failing)


def update(bracket, probe, passed):
    low, high = sorted((bracket.passing, bracket.failing))
    if not low < probe < high:
        raise BisectionError(f"probe {probe} lies outside the bracket {bracket}")
    if passed:
        return Bracket(passing=probe, failing=bracket.failing)
    return Bracket(passing=bracket.passing, failing=probe)


def bisect(probe, passing, failing, resolution, halvings):
    """Search the boundary between a passing and a failing value.

    probe(value) returns True for a pass. Both ends are probed first, so a bracket
    that does not hold a boundary stops the search instead of giving an end value.
    resolution is the width at which the search stops, or a function of the bracket
    that gives it. The result is the passing edge of the final bracket.
    """
    width = resolution if callable(resolution) else lambda bracket: resolution
    bracket = Bracket(passing, failing)
    if not width(bracket) > 0:
        raise BisectionError("resolution must be positive")
    if not probe(passing):
        raise BisectionError(f"the passing end {passing:.6g} fails")
    if probe(failing):
        raise BisectionError(f"the failing end {failing:.6g} passes")
    for _ in range(halvings):
        if bracket.width <= width(bracket):
            break
        middle = bracket.middle
        bracket = update(bracket, middle, probe(middle))
    if bracket.width > width(bracket):
        raise BisectionError(
            f"bracket {bracket.width:.4g} still wider than {width(bracket):.4g} after {halvings} halvings")
    return bracket
