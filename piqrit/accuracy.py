import math

# a library value agrees when it lies within 5 % of the ngspice value or 2 ps of it, whichever is larger
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR = 2e-12


def tolerance(ngspice_value):
    return max(TOLERANCE_SHARE * abs(ngspice_value), TOLERANCE_FLOOR)


def agrees(library_value, ngspice_value):
    if not (math.isfinite(library_value) and math.isfinite(ngspice_value)):
        return False
    return abs(library_value - ngspice_value) <= tolerance(ngspice_value)
