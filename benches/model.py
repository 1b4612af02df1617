#!/usr/bin/env python3
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
import anobiq  # noqa: E402
import cal  # noqa: E402
import measure  # noqa: E402
import noise  # noqa: E402

BLOCK_CODES = (0, anobiq.NOMINAL_CODE, 63)
OTA_AMPLITUDE = 0.22        # V peak at which benches/ota_gm.sp reads the compression
COMPARATOR_AMPLITUDES = (0.2, 0.05)
COMPARATOR_SLIDE = 0.3e-9   # s of Z's crossing against the strobe, a period
COMPARATOR_PERIODS = 100
COMPARATOR_START = 18e-9    # s, Z's first crossing after the strobe
Z_SOURCE = (100, 15e-12)    # ohm and F of the comparator bench's Z stand-in
TONE_PERIODS = 9            # the last three are fitted
FIT_PERIODS = 3
BRIDGE_DELAY = 0.05e-9
BRIDGE_EDGE = 0.5e-9
WORKERS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$")

CHILD = "import sys; sys.path.insert(0, sys.argv[1]); import cal; cal.simulate(sys.argv[2], sys.stdin.read())"


class BenchError(RuntimeError):
    """A block bench that gave no usable figure."""


# RUNS
def simulate(folder, name, deck):
    """One ngspice run in its own folder, through the calibration bench's runner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    done = subprocess.run([sys.executable, "-c", CHILD, str(BENCHES), name], input=deck, text=True,
                          capture_output=True, env=env, cwd=ROOT)
    if done.returncode != 0:
        raise BenchError(f"{name}: {(done.stderr or done.stdout).strip()[-400:]}")
    return folder, (folder / f"{name}.log").read_text()


def figures_of(text, names=None):
    """name = value lines of a log or of a script's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    for name in names or ():
        if name not in found or not math.isfinite(found[name]):
            raise BenchError(f"no figure {name}")
    return found


def includes():
    return f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"


def adapted(deck_path, own_blocks):
    """A deck of benches/ with the corner's header and netlist in place of its block includes."""
    lines = deck_path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1].startswith("blocks/"):
            if Path(words[1]).stem in own_blocks:
                body.append(f".include {ROOT / words[1]}")
            continue
        body.append(line)
    return "\n".join([lines[0], includes(), *body]) + "\n"


# DECKS
def passives_deck():
    devices = {}
    for line in (ROOT / "blocks/core.sp").read_text().splitlines():
        words = line.split()
        if words and words[0] in ("xr", "xrlead", "xc1", "xc2"):
            devices[words[0]] = " ".join(words[4:] if words[0] in ("xr", "xrlead") else words[3:])
    if len(devices) != 4:
        raise BenchError("blocks/core.sp lacks one of xr, xrlead, xc1 and xc2")
    return f"""* filter passives alone
{includes()}
vr r 0 1
xr r 0 0 {devices['xr']}
vrl rl 0 1
xrl rl 0 0 {devices['xrlead']}
vc1 c1 0 dc 0 ac 1
xc1 c1 0 {devices['xc1']}
vc2 c2 0 dc 0 ac 1
xc2 c2 0 {devices['xc2']}
.control
set num_threads=1
op
let r = -1/i(vr)
let rl = -1/i(vrl)
echo "r_ohm = $&r"
echo "rlead_ohm = $&rl"
ac lin 1 1meg 1meg
let c1 = -imag(i(vc1))/(2*pi*1e6)
let c2 = -imag(i(vc2))/(2*pi*1e6)
echo "c1_mim_f = $&c1"
echo "c2_mim_f = $&c2"
.endc
.end
"""


def ac_deck(vdd, code, half, tag):
    return f"""* filter response at code {code}, half unit {half}
{cal.fixture(vdd)}
{cal.static_inputs(vdd, code, half)}
iin 0 in dc 0 ac 1
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 400 200k 5meg
let zt = mag(v(z))
wrdata response_{tag}.txt zt
ac lin 3 0.999meg 1.001meg
let zr = real(v(z))
let zi = imag(v(z))
let wr = real(v(in))
let wi = imag(v(in))
wrdata point_{tag}.txt zr zi wr wi
.endc
.end
"""


def tone_bits():
    """Each tone bit's single run of high steps in a period, as (first step, length)."""
    counts = [level + 7 for level in anobiq.TONE_LEVELS]
    steps = len(counts)
    runs = []
    for bit in range(14):
        high = [count > bit for count in counts]
        starts = [s for s in range(steps) if high[s] and not high[s - 1]]
        if len(starts) != 1:
            raise BenchError(f"tone bit {bit} is not one run of steps a period")
        length = next(n for n in range(1, steps + 1) if not high[(starts[0] + n) % steps])
        runs.append((starts[0], length))
    return runs


def tone_deck(vdd, code):
    """The whole circuit held at one code with the staircase running, as the search sees it."""
    driven = {"clk", "ten", *cal.TONE_PINS}
    held = [line for line in cal.static_inputs(vdd, code, 0).splitlines()
            if line.split()[0].split("_", 1)[1] not in driven]
    step = cal.CLOCK
    drivers = []
    for bit, (first, length) in enumerate(tone_bits()):
        start = cal.CLOCK_START + BRIDGE_EDGE + BRIDGE_DELAY + first * step
        width = length * step - BRIDGE_EDGE
        drivers.append(f"vt_{bit} st_{bit} 0 pulse(0 {vdd} {start:.6g} {BRIDGE_EDGE} {BRIDGE_EDGE} {width:.6g} {8 * step:.6g})")
        drivers.append(f"rt_{bit} st_{bit} t{bit} 500")
    stop = cal.CLOCK_START + TONE_PERIODS * 8 * step
    return f"""* staircase at code {code}
{cal.fixture(vdd)}
{chr(10).join(held)}
vclk clks 0 pulse(0 {vdd} {cal.CLOCK_START} 1n 1n {step / 2 - 1e-9} {step})
rclk clks clk 200
vten sten 0 {vdd}
rten sten ten 500
{chr(10).join(drivers)}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(z)
tran 1n {stop:.6g} 0 2n
wrdata tone_{code}.txt v(z)
.endc
.end
"""


def comparator_deck(vdd, amplitude, tag):
    """Phase detector alone. Z's crossing slides across the strobe by a fixed step each period."""
    resistance, capacitance = Z_SOURCE
    period = 8 * cal.CLOCK - COMPARATOR_SLIDE
    lag = math.atan(2 * math.pi * cal.F_TARGET * resistance * capacitance) / (2 * math.pi * cal.F_TARGET)
    first = comparator_strobe(0) + COMPARATOR_START - lag
    stop = comparator_strobe(COMPARATOR_PERIODS) + 100e-9
    return f"""* comparator decision against Z's crossing, {amplitude} V peak
{includes()}
.param vcm={{0.57*vdd}}
vsup vdd 0 {vdd}

* Z STAND-IN
vz zs 0 dc {{vcm}} sin({{vcm}} {amplitude} {1 / period:.9g} {first:.9g} 0 0)
rz zs z {resistance}
cz z 0 {capacitance}

* CLOCK, STROBE ENABLE AND PRECHARGE
vclk clks 0 pulse(0 {vdd} {cal.CLOCK_START} 1n 1n {cal.CLOCK / 2 - 1e-9} {cal.CLOCK})
rclk clks clk 200
ven ens 0 pulse(0 {vdd} {cal.CLOCK_START + BRIDGE_EDGE + BRIDGE_DELAY:.6g} {BRIDGE_EDGE} {BRIDGE_EDGE} {cal.CLOCK - BRIDGE_EDGE:.6g} {8 * cal.CLOCK:.6g})
ren ens en 500
vpre pres 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rpre pres pre 500

xpd z clk en pre out vdd 0 phase_detector
cout out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)
tran 0.1n {stop:.9g} 0 0.5n
wrdata comparator_{tag}.txt v(out)
.endc
.end
"""


# STROBE TIMING
COMPARATOR_FIRST = 5    # period of the first decision, after precharge


def falling_edge(period):
    """Mid-point of the clock source's falling edge inside step 0 of a period."""
    return cal.CLOCK_START + cal.CLOCK / 2 + period * 8 * cal.CLOCK


def comparator_strobe(index):
    return falling_edge(COMPARATOR_FIRST + index)


# READINGS
def boundary_seconds(time, out, vdd):
    """Crossing time after the strobe at which the decisions turn from low to high, from a comparator run."""
    decisions = []
    for index in range(COMPARATOR_PERIODS):
        read = comparator_strobe(index) + 100e-9
        decisions.append(float(np.interp(read, time, out)) > vdd / 2)
    turns = [i for i in range(1, len(decisions)) if decisions[i] != decisions[i - 1]]
    if len(turns) != 1 or decisions[0] or not decisions[-1]:
        raise BenchError(f"the comparator's decisions do not turn once from low to high ({''.join('1' if d else '0' for d in decisions)})")
    crossing = [COMPARATOR_START - i * COMPARATOR_SLIDE for i in (turns[0] - 1, turns[0])]
    return sum(crossing) / 2


def comparator_terms(boundaries):
    """Sampling instant (s) and threshold (V) from the boundary at two amplitudes: t = delay - asin(V/A)/w."""
    (a1, t1), (a2, t2) = boundaries
    w = 2 * math.pi * cal.F_TARGET
    threshold = w * (t2 - t1) / (1 / a1 - 1 / a2)
    return t1 + math.asin(threshold / a1) / w, threshold


def tone_phasor(folder, code, vdd):
    """Z's fundamental under the tone: amplitude, lead at the falling edge, and the rest of Z at the strobe."""
    wave = measure.read_wrdata(folder / f"tone_{code}.txt", ["time", "v(z)"])
    time, z = wave["time"], wave["v(z)"]
    w = 2 * math.pi * cal.F_TARGET
    phasor = measure.fundamental_phasor(time, z, cal.F_TARGET, FIT_PERIODS)
    lead = math.remainder(math.atan2(phasor.imag, phasor.real) + w * falling_edge(0) + math.pi / 2, 2 * math.pi)
    return abs(phasor), lead, time, z, phasor


def rest_at_strobe(time, z, phasor, delay):
    """Z less its mean and fundamental at the sampling instant, averaged over the fitted periods."""
    w = 2 * math.pi * cal.F_TARGET
    span = FIT_PERIODS / cal.F_TARGET
    grid = np.linspace(time[-1] - span, time[-1], 4096, endpoint=False)
    mean = float(np.mean(np.interp(grid, time, z)))
    first = math.ceil((time[-1] - span - falling_edge(0)) * cal.F_TARGET)
    values = []
    for period in range(first, first + FIT_PERIODS):
        t = falling_edge(period) + delay
        values.append(float(np.interp(t, time, z)) - mean - (phasor * complex(math.cos(w * t), math.sin(w * t))).real)
    return sum(values) / len(values)


def response_of(folder, tag):
    data = measure.read_wrdata(folder / f"response_{tag}.txt", ["frequency", "zt"])
    f0, height = measure.peak(data["frequency"], data["zt"])
    low, high = measure.bandwidth(data["frequency"], data["zt"])
    point = measure.read_wrdata(folder / f"point_{tag}.txt", ["frequency", "zr", "zi", "wr", "wi"])
    middle = len(point["frequency"]) // 2
    z = complex(point["zr"][middle], point["zi"][middle])
    w = complex(point["wr"][middle], point["wi"][middle])
    return {"f0": f0, "height": height, "bw": high - low, "z": z, "w": w}


def run_ac(folder, vdd, code, half=0):
    tag = f"code{code}_half{half}"
    simulate(folder / tag, tag, ac_deck(vdd, code, half, tag))
    return response_of(folder / tag, tag)


# BLOCK BENCHES
def block_benches(folder, workers=WORKERS):
    """Every block bench at the corner of the environment, without the transistors' own calibration.

    Returns the model's corner, the figures that it rests on and the block benches' own results."""
    folder = Path(folder)
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))

    def passives():
        _, log = simulate(folder / "passives", "passives", passives_deck())
        return figures_of(log, ["r_ohm", "rlead_ohm", "c1_mim_f", "c2_mim_f"])

    def ota():
        _, log = simulate(folder / "ota", "ota", adapted(BENCHES / "ota_gm.sp", {"ota"}))
        names = [f"gm_code{code}_us" for code in BLOCK_CODES] + ["ota_noise_code19_nv"]
        names += [f"gm_compression_code{code}_pct" for code in BLOCK_CODES]
        return figures_of(log, names)

    def follower():
        sub, _ = simulate(folder / "follower", "follower", adapted(BENCHES / "follower.sp", {"ftfn"}))
        done = subprocess.run([sys.executable, str(BENCHES / "follower.py")], capture_output=True, text=True,
                              env={**os.environ, "SIGNOFF_DIR": str(sub)}, cwd=ROOT)
        if done.returncode != 0:
            raise BenchError(f"follower: {done.stderr.strip()[-400:]}")
        return figures_of(done.stdout, ["follower_gain_small_signal", "follower_gain_error_pct"])

    def parts():
        sub, _ = simulate(folder / "noise", "noise", noise.noise_deck(vdd, anobiq.NOMINAL_CODE, 0))
        summary = measure.read_noise_summary(sub / "noise_parts.txt")
        core = measure.read_flat_cell(os.environ["SIGNOFF_NETLIST"], "core")
        return measure.noise_shares(summary, core=core)

    def comparator(amplitude):
        tag = f"{amplitude * 1e3:.0f}mv"
        sub, _ = simulate(folder / f"comparator_{tag}", f"comparator_{tag}", comparator_deck(vdd, amplitude, tag))
        wave = measure.read_wrdata(sub / f"comparator_{tag}.txt", ["time", "v(out)"])
        return amplitude, boundary_seconds(wave["time"], wave["v(out)"], vdd)

    with ThreadPoolExecutor(workers) as pool:
        jobs = {"passives": pool.submit(passives), "ota": pool.submit(ota), "follower": pool.submit(follower)}
        jobs |= {code: pool.submit(run_ac, folder, vdd, code) for code in BLOCK_CODES}
        jobs["noise"] = pool.submit(parts)
        jobs["comparator"] = [pool.submit(comparator, amplitude) for amplitude in COMPARATOR_AMPLITUDES]
        results = {key: job.result() for key, job in jobs.items() if key != "comparator"}
        boundaries = [job.result() for job in jobs["comparator"]]

    corner, figures = fit_corner(results, boundaries, temperature)

    # DESCRIBING FUNCTION NEAR THE BOUNDARY
    # The large-signal shift is read under the tone at the model's own small-signal boundary,
    # and read once more if the anchored model then lands more than two codes away.
    reference, _, _ = anobiq.calibrate(corner)
    for _ in range(2):
        corner, figures = anchor(folder, vdd, corner, figures, reference, results)
        landed, _, _ = anobiq.calibrate(corner)
        if abs(landed - reference) <= 2:
            break
        reference = landed
    return corner, figures, results


def fit_corner(results, boundaries, temperature):
    """C1 and the damping from the bandwidth over codes, C2 from f0 at the reset code, gm per unit from the OTA."""
    passive, ota = results["passives"], results["ota"]
    a = results["follower"]["follower_gain_small_signal"]
    r = passive["r_ohm"]
    units = {code: anobiq.tail_units(code, 0) for code in BLOCK_CODES}
    points = tuple((units[code], ota[f"gm_code{code}_us"] * 1e-6 / units[code]) for code in BLOCK_CODES)
    gm = {code: units[code] * value for code, (_, value) in zip(BLOCK_CODES, points)}

    # 2 pi R BW = 1/C1 + (a rho/C1) gm
    slope, intercept = np.polyfit([gm[code] for code in BLOCK_CODES],
                                  [2 * math.pi * r * results[code]["bw"] for code in BLOCK_CODES], 1)
    if intercept <= 0:
        raise BenchError("the bandwidth over codes gives no positive C1")
    c1 = 1 / intercept
    damping = slope * c1 / a
    nominal = anobiq.NOMINAL_CODE
    c2 = a * gm[nominal] / (c1 * r * (2 * math.pi * results[nominal]["f0"]) ** 2)

    mixer = 1 / (1 / anobiq.MIXER_R + 2j * math.pi * cal.F_TARGET * anobiq.MIXER_C)
    w_impedance = 1 / (1 / results[nominal]["w"] - 1 / mixer)
    delay, threshold = comparator_terms(boundaries)

    shares = results["noise"]
    rest = sum((shares[f"noise_{group}_pa"] * 1e-12) ** 2 for group in ("cf", "follower", "bias", "other"))
    corner = anobiq.Corner(gm_per_unit=points, c1=c1, c2=c2, r=r, rlead=passive["rlead_ohm"], follower_gain=a,
                           damping=damping, w_impedance=w_impedance, threshold=threshold, sampling_delay=delay,
                           temperature=temperature, noise_ota=results["ota"]["ota_noise_code19_nv"] * 1e-9,
                           noise_units=units[nominal], noise_fixed=rest)
    figures = {"c1_pf": c1 * 1e12, "c1_mim_pf": passive["c1_mim_f"] * 1e12, "c2_pf": c2 * 1e12,
               "c2_mim_pf": passive["c2_mim_f"] * 1e12, "r_kohm": r / 1e3, "rlead_ohm": passive["rlead_ohm"],
               "damping_ohm": damping, "loop_lag_ns": (passive["rlead_ohm"] - damping) * c2 * 1e9,
               "follower_gain": a, "follower_gain_error_pct": results["follower"]["follower_gain_error_pct"]}
    figures |= {f"gm_per_unit_code{code}_us": value * 1e6 for code, (_, value) in zip(BLOCK_CODES, points)}
    figures["w_impedance_ohm"] = abs(w_impedance)
    figures["w_phase_deg"] = math.degrees(math.atan2(w_impedance.imag, w_impedance.real))
    figures["comparator_delay_ns"] = delay * 1e9
    figures["comparator_threshold_mv"] = threshold * 1e3
    for amplitude, seconds in boundaries:
        figures[f"comparator_boundary_{amplitude * 1e3:.0f}mv_ns"] = seconds * 1e9
    return corner, figures


def anchor(folder, vdd, corner, figures, code, results):
    """Sets the model's search lag and gain from the whole circuit held at a code under the tone."""
    with ThreadPoolExecutor(2) as pool:
        tone = pool.submit(simulate, folder / f"tone_{code}", f"tone_{code}", tone_deck(vdd, code))
        small = results.get(code) or pool.submit(run_ac, folder, vdd, code).result()
        tone.result()
    results[code] = small
    amplitude, lead, time, z, phasor = tone_phasor(folder / f"tone_{code}", code, vdd)

    w = 2 * math.pi * cal.F_TARGET
    units = anobiq.tail_units(code, 0)
    base = replace(corner, search_lag=0.0, search_gain=1.0)
    model_amplitude, model_lead = anobiq.fundamental_at_z(base, units)
    ac_lead = cmath.phase(2 * anobiq.tone_coefficient(1) * small["z"] / -1j)
    corner = replace(corner, search_lag=(model_lead - lead) / w, search_gain=amplitude / model_amplitude)
    figures = {**figures, "anchor_code": code, "search_amplitude_v": amplitude,
               "search_lag_ns": corner.search_lag * 1e9,
               "model_against_ac_lag_ns": (model_lead - ac_lead) / w * 1e9,
               "tone_path_and_large_signal_ns": (ac_lead - lead) / w * 1e9,
               "harmonic_transistor_mv": rest_at_strobe(time, z, phasor, corner.sampling_delay) * 1e3}
    return corner, figures


# TRANSISTOR CALIBRATION
def transistor_calibration(folder, vdd):
    """The whole circuit's own search with the logic, then .ac at its held code."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not cal.LOGIC.is_file():
        raise BenchError(f"{cal.LOGIC} is missing: run make first")
    # ngspice folds the model's strings to lower case, so the logic's image goes beside the deck
    shutil.copy(cal.LOGIC, folder / cal.LOGIC.name)
    simulate(folder, "calibration", cal.calibration_deck(vdd))
    names = ["time", "v(done)", "v(h)", *(f"v({pin})" for pin in cal.CODE_PINS)]
    wave = measure.read_wrdata(folder / "calibration.txt", names)
    measure.crossing_time(wave["time"], wave["v(done)"], vdd / 2, rising=True, after=cal.RELEASE)
    code = measure.code_from_levels([wave[f"v({pin})"][-1] for pin in cal.CODE_PINS], vdd)
    half = measure.code_from_levels([wave["v(h)"][-1]], vdd)
    return code, half, run_ac(folder, vdd, code, half)["f0"]


# FIGURES
def larger_difference(first, second):
    """The larger in magnitude of two differences, with its sign."""
    values = [first, second]
    if any(value is None or not math.isfinite(value) for value in values):
        raise ValueError("both differences must be finite numbers")
    return max(values, key=abs)


def percent(value, reference=anobiq.F_TARGET):
    return 100 * (value / reference - 1)


def model_figures(corner, figures, results):
    w = 2 * math.pi * cal.F_TARGET
    nominal = anobiq.NOMINAL_CODE
    code, half, f0 = anobiq.calibrate(corner)
    units = anobiq.tail_units(code, 0)
    ratio_low, ratio_high, step = anobiq.tuning_figures(corner)
    harmonic = anobiq.harmonic_voltage(corner, units)
    amplitude, _ = anobiq.fundamental_at_z(corner, units)
    compression = results["ota"][f"gm_compression_code{nominal}_pct"] / 100
    searched = anobiq.compression_at(compression, OTA_AMPLITUDE, amplitude)
    terms = anobiq.noise_terms(corner, anobiq.tail_units(nominal, 0))
    held_terms = anobiq.noise_terms(corner, anobiq.tail_units(code, 1))

    out = dict(figures)
    out |= {"f0_ratio_code0": ratio_low, "f0_ratio_code63": ratio_high, "f0_step_max_pct": step,
            "ac_f0_ratio_code0": results[0]["f0"] / results[nominal]["f0"],
            "ac_f0_ratio_code63": results[63]["f0"] / results[nominal]["f0"]}
    for key in BLOCK_CODES:
        out[f"bw_code{key}_khz"] = anobiq.bandwidth_of(corner, anobiq.tail_units(key, 0)) / 1e3
        out[f"ac_bw_code{key}_khz"] = results[key]["bw"] / 1e3
    out |= {"harmonic_mv": harmonic * 1e3, "harmonic_ns": -harmonic / (w * amplitude) * 1e9,
            "threshold_for_harmonics_mv": anobiq.threshold_for_harmonics(corner, units) * 1e3,
            "threshold_ns": corner.threshold / (w * amplitude) * 1e9,
            "sampling_ns": -corner.sampling_delay * 1e9}
    out |= {"ota_gm_large_ratio_0p22v": 1 - compression, "ota_gm_large_ratio_search": 1 - searched,
            "boost_gm_ratio": anobiq.boost_for_compression(searched)}
    out |= {f"noise_model_{name}_pa": value * 1e12 for name, value in terms.items()}
    out["noise_model_pa"] = anobiq.noise_total(terms) * 1e12
    out["noise_model_held_pa"] = anobiq.noise_total(held_terms) * 1e12
    out |= {f"noise_ac_{key[6:]}": value for key, value in results["noise"].items()}
    out |= {"model_f0_pretrim_err_pct": percent(anobiq.centre_hz(corner, anobiq.tail_units(nominal, 0))),
            "ac_f0_pretrim_err_pct": percent(results[nominal]["f0"]),
            "model_held_code": code, "model_held_half": half, "model_f0_err_pct": percent(f0)}
    return out, (code, half, f0)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The transistors' own search is the longest run, so it starts first and the blocks run beside it.
    with ThreadPoolExecutor(1) as background:
        own = background.submit(transistor_calibration, folder / "calibration", vdd)
        # One block at a time beside the search, so that the sign-off's other benches keep their cores.
        corner, figures, results = block_benches(folder, workers=1)
        figures_out, (code, half, f0) = model_figures(corner, figures, results)
        held = run_ac(folder, vdd, code, half)
        cal_code, cal_half, cal_f0 = own.result()

    model_f0_at_code = anobiq.centre_hz(corner, anobiq.tail_units(code, half))
    at_code = percent(model_f0_at_code, held["f0"])
    calibrated = percent(f0, cal_f0)
    figures_out |= {"ac_held_f0_err_pct": percent(held["f0"]), "model_against_ac_pct": at_code,
                    "cal_held_code": cal_code, "cal_held_half": cal_half, "cal_f0_err_pct": percent(cal_f0),
                    "model_against_cal_pct": calibrated, "f0_agree_pct": larger_difference(at_code, calibrated)}
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
