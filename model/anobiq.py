import cmath
import math
from dataclasses import dataclass

# TAIL DAC
BASE_UNITS = 25
BIT_UNITS = (1, 2, 4, 8, 16, 32)
HALF_UNIT = 0.5
NOMINAL_CODE = 19
CODES = range(64)

F_TARGET = 1e6
BOLTZMANN = 1.380649e-23

# TONE
UNIT_CURRENT = 1.43e-6
TONE_LEVELS = (0, 5, 7, 5, 0, -5, -7, -5)  # units in each clock step; the strobe falls inside step 0
HARMONICS = (7, 9)

# SEARCH
# The model leaves out REF's error against Z's one-period mean, the comparator's kickback on Z,
# the current follower's own lag (inside the search lag, not in the harmonics), Z's DC shift
# under the tone, and any change of the large-signal shift with code away from the code where
# the search lag was read. The noise holds the current follower, Y-to-X follower and bias terms
# at their reset-code values.
TRIAL = 0b100000
VOTES = 3

# MIXER STAND-IN
MIXER_R = 200e3
MIXER_C = 1e-12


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


def bandwidth_hz(gm, c1, r, follower_gain=1.0, damping=0.0):
    """-3 dB bandwidth (1 + a gm rho)/(2 pi C1 R), where rho is Rlead less the loop's excess lag over C2."""
    if min(c1, r) <= 0:
        raise ValueError("C1 and R must be positive")
    return (1 + follower_gain * gm * damping) / (2 * math.pi * c1 * r)


@dataclass(frozen=True)
class Corner:
    """Small-signal and search parameters of the circuit at one corner, from its block benches."""
    gm_per_unit: tuple          # (units, S per unit) points from the OTA bench, rising in units
    c1: float                   # F at Z, devices and wiring included
    c2: float                   # F at yc
    r: float                    # ohm
    rlead: float                # ohm
    follower_gain: float        # Y to X at 1 MHz, small signal
    damping: float              # ohm, Rlead less the loop's excess lag over C2
    w_impedance: complex = 0j   # ohm, W input at 1 MHz
    search_lag: float = 0.0     # s, Z's fundamental under the tone behind the small-signal model, tone path included
    search_gain: float = 1.0    # Z's fundamental under the tone against the small-signal model
    threshold: float = 0.0      # V, comparator's designed threshold, Z above REF
    sampling_delay: float = 0.0  # s, comparator's effective sampling instant after the falling clock edge
    temperature: float = 27.0   # C
    noise_ota: float = 0.0      # V/rtHz, OTA input noise at the reference units
    noise_units: float = 44.0   # tail units at which noise_ota was taken
    noise_fixed: float = 0.0    # A^2/Hz, input-referred power of the current follower, Y-to-X follower and bias

    def gm(self, units):
        """OTA gm: units times gm per unit, interpolated in units between the bench's codes."""
        points = sorted(self.gm_per_unit)
        if not points or any(value <= 0 for _, value in points):
            raise ValueError("gm per unit needs positive points")
        if units <= points[0][0]:
            return units * points[0][1]
        for (low, g_low), (high, g_high) in zip(points, points[1:]):
            if units <= high:
                return units * (g_low + (g_high - g_low) * (units - low) / (high - low))
        return units * points[-1][1]


# TRANSFER FUNCTION
def w_share(corner, frequency):
    """Share of the input current that the current follower takes from the mixer stand-in."""
    mixer = 1 / (1 / MIXER_R + 2j * math.pi * frequency * MIXER_C)
    return mixer / (mixer + corner.w_impedance)


def transimpedance(corner, units, frequency):
    """Vz/Iin = 1 / (s C1 + (1 + a gm rho)/R + a gm/(s C2 R)), times the W input's share."""
    s = 2j * math.pi * frequency
    gm = corner.gm(units)
    a = corner.follower_gain
    admittance = s * corner.c1 + (1 + a * gm * corner.damping) / corner.r + a * gm / (s * corner.c2 * corner.r)
    return w_share(corner, frequency) / admittance


def centre_hz(corner, units):
    return f0_hz(corner.gm(units), corner.c1, corner.c2, corner.r, corner.follower_gain)


def f0_table(corner, half=0, base=BASE_UNITS, bits=BIT_UNITS, half_unit=HALF_UNIT):
    return [centre_hz(corner, tail_units(code, half, base, bits, half_unit)) for code in CODES]


def bandwidth_of(corner, units):
    return bandwidth_hz(corner.gm(units), corner.c1, corner.r, corner.follower_gain, corner.damping)


def tuning_figures(corner):
    """f0(0)/f0(19), f0(63)/f0(19) and the largest code-to-code step in percent."""
    table = f0_table(corner)
    steps = [100 * (high / low - 1) for low, high in zip(table, table[1:])]
    return table[0] / table[NOMINAL_CODE], table[-1] / table[NOMINAL_CODE], max(steps)


# STAIRCASE
def tone_coefficient(k, unit=UNIT_CURRENT, levels=TONE_LEVELS):
    """Complex Fourier coefficient of the staircase at harmonic k, time zero at the strobe's clock edge.

    Step s spans (s - 1/2) to (s + 1/2) eighths of a period, so step 0 is centred on the falling edge."""
    steps = len(levels)
    total = 0j
    for s, level in enumerate(levels):
        start, stop = (s - 0.5) / steps, (s + 0.5) / steps
        total += level * (cmath.exp(-2j * math.pi * k * stop) - cmath.exp(-2j * math.pi * k * start)) / (-2j * math.pi * k)
    return unit * total


def fundamental_at_z(corner, units):
    """Amplitude (V) and lead (rad) of Z's fundamental at the falling clock edge under the tone."""
    value = 2 * tone_coefficient(1) * transimpedance(corner, units, F_TARGET)
    # i(t) = 2|c1| sin(wt) for the ideal staircase, so the lead is measured from -j
    lead = cmath.phase(value / -1j) - 2 * math.pi * F_TARGET * corner.search_lag
    return abs(value) * corner.search_gain, lead


def harmonic_voltage(corner, units, delay=None, harmonics=HARMONICS):
    """Voltage of the staircase's harmonics on Z at the comparator's sampling instant."""
    delay = corner.sampling_delay if delay is None else delay
    total = 0.0
    for k in harmonics:
        phasor = tone_coefficient(k) * transimpedance(corner, units, k * F_TARGET)
        total += 2 * (phasor * cmath.exp(2j * math.pi * k * F_TARGET * delay)).real
    return total


def seconds_of(corner, units, voltage):
    """A voltage at the strobe as time of Z's fundamental, v/(w A); positive pushes the calibrated f0 up."""
    amplitude, _ = fundamental_at_z(corner, units)
    return voltage / (2 * math.pi * F_TARGET * amplitude)


# PHASE DETECTOR
def strobe_voltage(corner, units, offset=0.0):
    """Z less REF less the comparator's threshold and offset, at its sampling instant."""
    amplitude, lead = fundamental_at_z(corner, units)
    sampled = amplitude * math.sin(lead + 2 * math.pi * F_TARGET * corner.sampling_delay)
    return sampled + harmonic_voltage(corner, units) - corner.threshold - offset


def decides_high(corner, units, offset=0.0):
    """Comparator output: high means f0 above the tone."""
    return strobe_voltage(corner, units, offset) > 0


# SEARCH
def search(decide, bits=len(BIT_UNITS), votes=VOTES):
    """The SAR of the logic: trial 100000, a majority of votes a bit, a high vote clears the trial bit."""
    trial = TRIAL
    trace = []
    for index in reversed(range(bits)):
        high = sum(bool(decide(trial, vote)) for vote in range(votes))
        trace.append((trial, high))
        if 2 * high > votes:
            trial &= ~(1 << index)
        if index:
            trial |= 1 << (index - 1)
    return trial, trace


def calibrate(corner, offset=0.0, bits=BIT_UNITS, half_unit=HALF_UNIT, base=BASE_UNITS):
    """Held code, half unit (on at done) and small-signal f0 after the search, for one comparator offset and drawn weights."""
    def decide(code, vote):
        return decides_high(corner, tail_units(code, 0, base, bits, half_unit), offset)

    code, _ = search(decide, len(bits))
    return code, 1, centre_hz(corner, tail_units(code, 1, base, bits, half_unit))


# SIZING
def threshold_for_harmonics(corner, units):
    """Designed comparator threshold that cancels the harmonics at the strobe."""
    return harmonic_voltage(corner, units)


def boost_for_compression(compression):
    """Tail reference's calibration boost, as a gm ratio, that restores gm lost to compression."""
    if not 0 <= compression < 1:
        raise ValueError("compression must be a share between 0 and 1")
    return 1 / (1 - compression)


def compression_at(compression_ref, amplitude_ref, amplitude):
    """Compression scaled from the bench's amplitude as the square of the amplitude."""
    return compression_ref * (amplitude / amplitude_ref) ** 2


# NOISE
def noise_terms(corner, units, frequency=F_TARGET):
    """Input-referred noise (A/rtHz) at 1 MHz by source: mixer stand-in, R, OTA, the rest."""
    kt4 = 4 * BOLTZMANN * (corner.temperature + 273.15)
    s = 2j * math.pi * frequency
    gm = corner.gm(units)
    reference = corner.gm(corner.noise_units)
    # OTA input noise goes as 1/gm; its current reaches Z through the follower and R
    voltage = corner.noise_ota * math.sqrt(reference / gm)
    ota = voltage * abs(corner.follower_gain * gm * (corner.rlead + 1 / (s * corner.c2)) / corner.r)
    return {"source": math.sqrt(kt4 / MIXER_R), "r": math.sqrt(kt4 / corner.r), "ota": ota,
            "rest": math.sqrt(corner.noise_fixed)}


def noise_total(terms):
    return math.sqrt(sum(value * value for value in terms.values()))
