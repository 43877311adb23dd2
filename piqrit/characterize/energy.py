import math

from piqrit.characterize.cells import implied, parse_state
from piqrit.characterize.testbench import BenchError

WINDOW_SETTLED = 0.01
# energies below an attojoule are noise against the smallest internal energy of a real cell (about a
# femtojoule), so a change smaller than that also closes a window
ENERGY_FLOOR = 1e-18


def state_power(cell, leakage, levels):
    """The settled leakage power of the one leakage state that agrees with the given pin levels."""
    levels = implied(cell, levels)
    matches = []
    for state in cell.leakage:
        named = parse_state(state, cell)
        if all(levels.get(pin) == value for pin, value in named.items()):
            matches.append(state)
    described = " ".join(f"{pin}={value}" for pin, value in sorted(levels.items()))
    if len(matches) != 1:
        found = "none" if not matches else ", ".join(matches)
        raise BenchError(f"{cell.name}: the state {described} needs exactly one leakage state, found {found}")
    if matches[0] not in leakage:
        raise BenchError(f"{cell.name}: no leakage was measured for state {matches[0]}")
    power = leakage[matches[0]]
    if not math.isfinite(power):
        raise BenchError(f"{cell.name}: the leakage of state {matches[0]} is {power}")
    return power


def window_energy(waves, output, start, middle, stop, before, after, load, rising):
    """Supply energy of one edge inside [start, stop] less leakage and, on a rising output, the load's share.

    before and after are the leakage powers of the states on either side of the input's midpoint.
    """
    leakage = before * (middle - start) + after * (stop - middle)
    energy = waves.energy(start, stop) - leakage
    if rising:
        energy -= load * waves.vdd * (waves.at(output, stop) - waves.at(output, start))
    return energy


def window_closed(half, whole):
    return abs(whole - half) <= max(WINDOW_SETTLED * abs(whole), ENERGY_FLOOR)


def settled_energy(waves, output, start, middle, stop, before, after, load, rising):
    """Energy over [start, stop], and whether the window had closed: its first half gives the same within 1 %."""
    half = start + (stop - start) / 2
    if half < middle:
        return None, False
    whole = window_energy(waves, output, start, middle, stop, before, after, load, rising)
    first = window_energy(waves, output, start, middle, half, before, after, load, rising)
    return whole, window_closed(first, whole)
