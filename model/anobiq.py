import math

# TAIL DAC
BASE_UNITS = 25
BIT_UNITS = (1, 2, 4, 8, 16, 32)
HALF_UNIT = 0.5
NOMINAL_CODE = 19
CODES = range(64)

F_TARGET = 1e6


def tail_units(code, half, base=BASE_UNITS, bits=BIT_UNITS, half_unit=HALF_UNIT):
    """Enabled tail units for a code; bits and half_unit may carry each segment's drawn weight."""
    if not 0 <= code < 2 ** len(bits):
        raise ValueError(f"code {code} is outside the tail DAC")
    return base + sum(weight for index, weight in enumerate(bits) if code >> index & 1) + (half_unit if half else 0.0)


def f0_hz(gm, c1, c2, r, follower_gain=1.0):
    """Centre frequency of Vz/Iin = (s/C1) / (s^2 + s/(C1 R) + a gm/(C1 C2 R))."""
    if min(gm, c1, c2, r, follower_gain) <= 0:
        raise ValueError("gm, C1, C2, R and the follower gain must be positive")
    return math.sqrt(follower_gain * gm / (c1 * c2 * r)) / (2 * math.pi)
