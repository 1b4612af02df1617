"""Figures that the benches take from ngspice's wrdata output."""
import math
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """An input that gives no trustworthy figure."""


# READING
def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path} is empty")
    header = lines[0].split()
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or len(rows) < 3 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: {len(rows)} rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: a value is not finite")
    found = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path} has no column {name} (it has {' '.join(header)})")
        found[name] = rows[:, header.index(name)]
    return found


# FREQUENCY RESPONSE
def _check_sweep(frequency, magnitude):
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if frequency.shape != magnitude.shape or len(frequency) < 5:
        raise MeasureError("the sweep needs at least five points of frequency and magnitude")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("the sweep's frequencies must rise from above zero")
    if not np.all(np.isfinite(magnitude)) or np.any(magnitude < 0):
        raise MeasureError("the magnitude must be finite and not negative")
    return frequency, magnitude


def peak(frequency, magnitude):
    """Frequency and height of the response's maximum, refined by a parabola in log frequency."""
    frequency, magnitude = _check_sweep(frequency, magnitude)
    top = int(np.argmax(magnitude))
    if top in (0, len(magnitude) - 1):
        raise MeasureError("the maximum lies at an end of the sweep")
    x = np.log(frequency[top - 1:top + 2])
    y = magnitude[top - 1:top + 2]
    a, b, c = np.polyfit(x - x[1], y, 2)
    if a >= 0:
        return float(frequency[top]), float(magnitude[top])
    shift = -b / (2 * a)
    return float(frequency[top] * math.exp(shift)), float(c - b * b / (4 * a))


def bandwidth(frequency, magnitude):
    """Lower and upper -3 dB frequencies around the peak, interpolated in log frequency."""
    frequency, magnitude = _check_sweep(frequency, magnitude)
    _, height = peak(frequency, magnitude)
    level = height / math.sqrt(2)
    top = int(np.argmax(magnitude))
    below = np.nonzero(magnitude[:top] < level)[0]
    above = np.nonzero(magnitude[top:] < level)[0]
    if len(below) == 0 or len(above) == 0:
        raise MeasureError("the sweep does not reach 3 dB below the peak on both sides")

    def crossing(i, j):
        share = (level - magnitude[i]) / (magnitude[j] - magnitude[i])
        return float(math.exp(math.log(frequency[i]) + share * (math.log(frequency[j]) - math.log(frequency[i]))))

    low = below[-1]
    high = top + above[0]
    return crossing(low, low + 1), crossing(high - 1, high)


# DISTORTION
def _fourier_fit(time, signal, fundamental, count, periods):
    """Mean, then cosine and sine amplitudes of harmonics 1..count, over the last whole periods on a uniform grid."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or len(time) < 10 or np.any(np.diff(time) <= 0):
        raise MeasureError("the waveform needs rising times and one value for each")
    if not np.all(np.isfinite(signal)):
        raise MeasureError("a sample of the waveform is not finite")
    if not fundamental > 0:
        raise MeasureError("the fundamental must be positive")
    span = time[-1] - time[0]
    whole = int(span * fundamental) if periods is None else periods
    if whole < 1 or whole / fundamental > span * (1 + 1e-9):
        raise MeasureError("the waveform is shorter than the periods asked for")
    points = max(64 * count * whole, 512)
    grid = np.linspace(time[-1] - whole / fundamental, time[-1], points, endpoint=False)
    sampled = np.interp(grid, time, signal)
    columns = [np.ones_like(grid)]
    for k in range(1, count + 1):
        columns += [np.cos(2 * math.pi * k * fundamental * grid), np.sin(2 * math.pi * k * fundamental * grid)]
    solution, *_ = np.linalg.lstsq(np.array(columns).T, sampled, rcond=None)
    return solution


def harmonics(time, signal, fundamental, count=9, periods=None):
    """Amplitudes of harmonics 1..count over the last whole periods, by least squares on a uniform grid."""
    solution = _fourier_fit(time, signal, fundamental, count, periods)
    return [float(math.hypot(solution[2 * k - 1], solution[2 * k])) for k in range(1, count + 1)]


def fundamental_phasor(time, signal, fundamental, periods=None, count=9):
    """Complex amplitude of the fundamental (cosine part real), fitted beside harmonics 2..count."""
    solution = _fourier_fit(time, signal, fundamental, count, periods)
    return complex(solution[1], -solution[2])


def gain_error_percent(time, drive, response, fundamental, small_signal_gain, periods):
    """Gain of the fundamental from drive to response over the last whole periods, against a small-signal gain, in percent."""
    if not (math.isfinite(small_signal_gain) and small_signal_gain > 0):
        raise MeasureError("the small-signal gain must be a positive number")
    into = fundamental_phasor(time, drive, fundamental, periods)
    out = fundamental_phasor(time, response, fundamental, periods)
    if abs(into) < 1e-9:
        raise MeasureError("the drive has no fundamental")
    return 100 * (abs(out / into) / small_signal_gain - 1)


def thd_percent(time, signal, fundamental, count=9, periods=None):
    """Total harmonic distortion of harmonics 2..count against the fundamental, in percent."""
    amplitudes = harmonics(time, signal, fundamental, count, periods)
    if amplitudes[0] <= 0:
        raise MeasureError("the fundamental is zero")
    return 100 * math.sqrt(sum(a * a for a in amplitudes[1:])) / amplitudes[0]


# SETTLING
def settle_time(time, signal, tolerance, start=0.0):
    """Time after start at which the signal last left a band of tolerance around its final value."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or len(time) < 3:
        raise MeasureError("the waveform needs at least three points")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    outside = np.nonzero(np.abs(signal - signal[-1]) > tolerance)[0]
    if len(outside) and time[outside[-1]] > time[-1] - 0.1 * (time[-1] - time[0]):
        raise MeasureError("the signal is still moving in the last tenth of the run")
    last = time[outside[-1] + 1] if len(outside) else time[0]
    return max(0.0, float(last - start))


def crossing_time(time, signal, level, rising=True, after=0.0):
    """First time after a moment at which the signal crosses a level in the given direction."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or len(time) < 2:
        raise MeasureError("the waveform needs at least two points")
    sign = 1 if rising else -1
    for i in np.nonzero(time >= after)[0][:-1]:
        if sign * (signal[i] - level) < 0 <= sign * (signal[i + 1] - level):
            share = (level - signal[i]) / (signal[i + 1] - signal[i])
            return float(time[i] + share * (time[i + 1] - time[i]))
    raise MeasureError(f"the signal never crosses {level} {'upward' if rising else 'downward'}")


# DIGITAL AND SUPPLY
def code_from_levels(levels, vdd):
    """Binary code from pin voltages listed from bit 0 upward; a pin near mid-supply is undecided."""
    code = 0
    for bit, level in enumerate(levels):
        if abs(level - vdd / 2) < 0.2 * vdd:
            raise MeasureError(f"bit {bit} sits at {level:.3f} V, between the logic levels")
        code |= int(level > vdd / 2) << bit
    return code


def mean_supply_current(time, source_current, start, stop):
    """Mean current drawn from a supply source over a window; ngspice gives a source's current as negative when it delivers."""
    time, source_current = np.asarray(time, float), np.asarray(source_current, float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 3 or stop <= start:
        raise MeasureError("the window holds fewer than three points")
    return float(-np.trapezoid(source_current[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


# SPREAD OVER CODES
def code_spread_percent(reference, others):
    """Worst relative departure of the other values from the reference, in percent, with its sign."""
    values = [reference, *others]
    if not others or any(value is None for value in values):
        raise MeasureError("the spread needs a reference and at least one other value")
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise MeasureError("a value of the spread is not a number") from None
    if not all(math.isfinite(value) for value in values) or values[0] <= 0:
        raise MeasureError("the spread needs finite values and a positive reference")
    departures = [100 * (value / values[0] - 1) for value in values[1:]]
    return max(departures, key=abs)


# NOISE SUMMARY
NOISE_GROUPS = [
    ("bias", ("xdut.xtail.xref.", "xdut.xcore.xftfn.xbias.", "xdut.xbias.")),
    ("ota", ("xdut.xcore.xota.", "xdut.xtail.")),
    ("cf", ("xdut.xcore.xftfn.xcf.",)),
    ("follower", ("xdut.xcore.xftfn.xvf.", "xdut.xcore.xrlead.")),
    ("r", ("xdut.xcore.xr.",)),
    ("source", ("rmix",)),
]
PART_SUFFIXES = ("_thermal", "_1overf")

# An extracted core is flat and its devices are renumbered, so each device takes the block of its
# nets instead, and a resistor strip that meets only unnamed joints takes the block of its chain's ends.
CORE_INSTANCE = "xdut.xcore."
NET_GROUPS = [("cf", "xftfn_xcf_"), ("follower", "xftfn_xvf_"), ("bias", "xftfn_xbias_"), ("ota", "xota_")]
NAMED_NETS = {"y": None, "yc": "follower", "op": "ota"}


def read_noise_summary(path):
    """Each element's output noise (V/rtHz) from a one-point `print all` of ngspice's noise1 plot, with the totals."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            equals = ""
        if not equals or not name.strip():
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}")
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path} has no {name}")
    if values["inoise_spectrum"] <= 0 or values["onoise_spectrum"] <= 0:
        raise MeasureError(f"{path}: the noise totals must be positive")

    names = set(values)

    # An element's parts (a MOS's .id or .1overf, a resistor's _thermal) follow its own total.
    totals = {}
    for name, value in values.items():
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        owner = name.rsplit(".", 1)[0]
        if owner != name and owner in names:
            continue
        if any(name.endswith(end) and name[:-len(end)] in names for end in PART_SUFFIXES):
            continue
        element = name[len("onoise.m."):] if name.startswith(("onoise.m.", "onoise_r.")) else name[len("onoise_"):]
        totals[element] = value
    if not totals:
        raise MeasureError(f"{path} lists no element")
    return {"frequency": values["frequency"], "input": values["inoise_spectrum"],
            "output": values["onoise_spectrum"], "elements": totals}


def read_flat_cell(path, cell):
    """Devices of one flat subcircuit in a SPICE file: instance name (lower case) to (model, nets), and the ports.

    None when the subcircuit holds instances of other subcircuits, as a schematic does."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, ports, inside = {}, None, False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside, ports = True, [word.lower() for word in words[2:] if "=" not in word]
        elif inside and keyword.startswith(".ends"):
            inside = False
        elif inside and keyword[0] in "xm":
            model = next((i for i, word in enumerate(words) if "sky130_fd_pr__" in word.lower()), None)
            if model is None:
                return None
            devices[keyword] = (words[model].lower(), [word.lower() for word in words[1:model]])
    if ports is None:
        raise MeasureError(f"{path} has no subcircuit {cell}")
    return devices, ports


def extracted_groups(devices, ports):
    """Block of each device of a flat extracted core, by its nets."""
    def net_group(net):
        if net in NAMED_NETS:
            return NAMED_NETS[net]
        return next((group for group, prefix in NET_GROUPS if net.startswith(prefix)), None)

    def joints(name):
        return [net for net in devices[name][1] if net not in ports and net not in NAMED_NETS and not net_group(net)]

    groups = {}
    for name, (_, nets) in devices.items():
        found = [net_group(net) for net in nets if net_group(net)]
        if found:
            groups[name] = found[0]

    # through unnamed nets from a device whose block is known
    users = {}
    for name in devices:
        for net in joints(name):
            users.setdefault(net, []).append(name)
    changed = True
    while changed:
        changed = False
        for name in devices:
            if name in groups:
                continue
            found = [groups[other] for net in joints(name) for other in users[net] if other in groups]
            if found:
                groups[name], changed = found[0], True

    # resistor chains between ports only
    for name, (model, nets) in devices.items():
        if name in groups or "res_" not in model:
            continue
        chain, todo, ends = set(), [name], set()
        while todo:
            device = todo.pop()
            if device in chain:
                continue
            chain.add(device)
            ends |= {net for net in devices[device][1][:2] if net in ports or net in NAMED_NETS}
            todo += [other for net in joints(device) for other in users[net] if "res_" in devices[other][0]]
        group = "follower" if "y" in ends else "r" if ends == {"x", "z"} else "other"
        groups |= dict.fromkeys(chain, group)
    return {name: groups.get(name, "other") for name in devices}


def noise_shares(summary, tolerance=0.01, core=None):
    """Input-referred noise in pA/rtHz in all and by block, from read_noise_summary's result.

    core is the flat extracted core's (devices, ports) from read_flat_cell, when it is drawn."""
    gain = summary["output"] / summary["input"]
    power = dict.fromkeys([group for group, _ in NOISE_GROUPS] + ["other"], 0.0)
    drawn = extracted_groups(*core) if core else {}
    if core and not drawn:
        raise MeasureError("the extracted core has no device")
    for element, value in summary["elements"].items():
        group = next((group for group, prefixes in NOISE_GROUPS if element.startswith(prefixes)), None)
        if group is None and drawn and element.startswith(CORE_INSTANCE):
            device = element[len(CORE_INSTANCE):].split(".")[0]
            if device not in drawn:
                raise MeasureError(f"{element} is not a device of the extracted core")
            group = drawn[device]
        power[group or "other"] += value * value
    total = math.sqrt(sum(power.values()))
    if abs(total / summary["output"] - 1) > tolerance:
        raise MeasureError(f"the elements sum to {total:.4g} V/rtHz against the total {summary['output']:.4g}")
    shares = {"noise_pa": summary["input"] * 1e12}
    shares |= {f"noise_{group}_pa": math.sqrt(value) / gain * 1e12 for group, value in power.items()}
    return shares
