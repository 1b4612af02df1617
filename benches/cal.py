#!/usr/bin/env python3
"""Whole-circuit calibration bench: power-up, reset release, the search, then .ac, .noise and THD at the held code."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path.cwd()
LOGIC = ROOT / "build/logic/cal_sar.vvp"
TONE_PINS = [f"t{i}" for i in range(14)]
CODE_PINS = [f"d{i}" for i in range(6)]

# TIMING
# The search starts from the operating point with reset held; the startup bench shows power-up.
CLOCK_START = 0.5e-6
RELEASE = 2e-6          # reset released after twelve clock periods
QUIET = 8e-6            # PRE held after release
LIMIT = 48e-6
CLOCK = 125e-9
STOP = RELEASE + LIMIT + 4e-6
F_TARGET = 1e6

def fixture(vdd):
    """The top with its bench loads, supply and reference current."""
    supply = f"dc {vdd}"
    pins = " ".join(["in z iref clk cmp", *CODE_PINS, "h", *TONE_PINS, "ten cen pre vdd 0"])
    return f"""
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/blocks/anobiq.sp

xdut {pins} anobiq

* SUPPLY AND REFERENCE
vsup vsrc 0 {supply}
rsup vsrc vdd 2
iref vdd iref 5u
riref vdd iref 20meg

* MIXER STAND-IN AND LOAD
rmix in 0 200k
cmix in 0 1p
cload z 0 0.5p
"""

def static_inputs(vdd, code, half):
    """Fixed digital levels for the small-signal runs, each through a driver's resistance."""
    levels = {pin: vdd * (code >> i & 1) for i, pin in enumerate(CODE_PINS)}
    levels |= {"h": vdd * half, "ten": 0, "cen": 0, "pre": 0, "clk": 0, **{pin: 0 for pin in TONE_PINS}}
    return "\n".join(f"vs_{pin} s_{pin} 0 {level}\nrs_{pin} s_{pin} {pin} 500" for pin, level in levels.items())

def calibration_deck(vdd):
    outputs = ["done", "pre", "cen", "ten", "h", *reversed(CODE_PINS), *reversed(TONE_PINS)]
    digital = " ".join(f"g_{pin}" for pin in outputs)
    drivers = "\n".join(f"rd_{pin} a_{pin} {pin} 500" for pin in outputs if pin != "done")
    analog = " ".join(f"a_{pin}" if pin != "done" else "done" for pin in outputs)
    return f"""* calibration transient
{fixture(vdd)}
* CLOCK AND RESET
vclk clks 0 pulse(0 {vdd} {CLOCK_START} 1n 1n {CLOCK / 2 - 1e-9} {CLOCK})
rclk clks clk 200
vrst rstn 0 pwl(0 0 {RELEASE} 0 {RELEASE + 1e-9} {vdd})

* LOGIC
* One threshold and no band between: an input inside the band reads as unknown, and
* Icarus takes 0 to x and x to 1 as two rising edges, which clocked the logic twice.
.model to_logic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=50p fall_delay=50p)
.model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=0.5n t_fall=0.5n input_load=1f)
.model cal_sar d_cosim simulation="ivlng" sim_args=["{LOGIC.name}"]
abridge_in [rstn clk cmp] [g_rstn g_clk g_cmp] to_logic
alogic [g_rstn g_clk g_cmp] [{digital}] cal_sar
abridge_out [{digital}] [{analog}] from_logic
{drivers}
rdone done 0 1meg

* Trapezoidal steps are longer than gear's on the search and gave the same decisions at tt.
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(z) v(xdut.x) v(xdut.xcore.y) v(done) v(h) {" ".join(f"v({pin})" for pin in CODE_PINS)} i(vsup)
tran 2n {STOP} 0 20n
wrdata calibration.txt v(z) v(xdut.x) v(xdut.xcore.y) v(done) v(h) {" ".join(f"v({pin})" for pin in CODE_PINS)} i(vsup)
.endc
.end
"""

def small_signal_deck(vdd, code, half, amplitude=0.0, frequency=F_TARGET):
    """.ac at a fixed code; with an amplitude, also .noise at 1 MHz and a sine for THD."""
    later = f"""
noise v(z) iin lin 1 {F_TARGET} {F_TARGET} 1
setplot noise1
print all > noise_parts.txt
tran 2n {17 / frequency} {6 / frequency} 2n
wrdata distortion.txt v(z)
""" if amplitude else ""
    return f"""* small-signal runs at code {code}, half unit {half}
{fixture(vdd)}
{static_inputs(vdd, code, half)}
iin 0 in dc 0 ac 1 sin(0 {amplitude} {frequency})
.options sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 400 200k 5meg
let zt = mag(v(z))
wrdata response.txt zt
{later}.endc
.end
"""

def simulate(name, deck):
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
           or "timestep too small" in line.lower() or "mismatched xspice/co-simulator" in line.lower()]
    if done.returncode != 0 or bad:
        raise SystemExit(f"{name}: ngspice failed ({done.returncode}): {' | '.join(bad[:3])}")
    return folder, log

def response(folder):
    data = measure.read_wrdata(folder / "response.txt", ["frequency", "zt"])
    return data["frequency"], data["zt"]

def main():
    if not LOGIC.is_file():
        raise SystemExit(f"{LOGIC} is missing: run make first")
    vdd = float(os.environ["SIGNOFF_VDD"])

    # ngspice folds the model's strings to lower case, so an absolute path with capitals
    # names no file and the logic loads with no ports. The image is copied beside the deck.
    shutil.copy(LOGIC, Path(os.environ.get("SIGNOFF_DIR", ".")) / LOGIC.name)

    # SEARCH
    folder, _ = simulate("calibration", calibration_deck(vdd))
    names = ["time", "v(z)", "v(xdut.x)", "v(xdut.xcore.y)", "v(done)", "v(h)", *(f"v({pin})" for pin in CODE_PINS), "i(vsup)"]
    wave = measure.read_wrdata(folder / "calibration.txt", names)
    time = wave["time"]
    done_at = measure.crossing_time(time, wave["v(done)"], vdd / 2, rising=True, after=RELEASE)
    code = measure.code_from_levels([wave[f"v({pin})"][-1] for pin in CODE_PINS], vdd)
    half = measure.code_from_levels([wave["v(h)"][-1]], vdd)
    search = (time > RELEASE + QUIET) & (time < done_at)
    if not search.any():
        raise SystemExit("the run does not cover the search")
    idd = measure.mean_supply_current(time, wave["i(vsup)"], done_at + 1e-6, time[-1])

    # HELD CODE
    held = "held"
    folder, _ = simulate(held, small_signal_deck(vdd, code, half))
    f0, height = measure.peak(*response(folder))
    folder, _ = simulate(held, small_signal_deck(vdd, code, half, amplitude=0.1 / height, frequency=f0))
    core = measure.read_flat_cell(os.environ["SIGNOFF_NETLIST"], "core")
    noise = measure.noise_shares(measure.read_noise_summary(folder / "noise_parts.txt"), core=core)
    wave_z = measure.read_wrdata(folder / "distortion.txt", ["time", "v(z)"])
    thd = measure.thd_percent(wave_z["time"], wave_z["v(z)"], f0, periods=10)
    swing = 2 * measure.harmonics(wave_z["time"], wave_z["v(z)"], f0, count=1, periods=10)[0]

    # RESET CODE
    folder, _ = simulate("pretrim", small_signal_deck(vdd, 19, 0))
    f0_pretrim, _ = measure.peak(*response(folder))

    figures = {
        "cal_time_us": (done_at - RELEASE) * 1e6,
        "held_code": code,
        "held_half": half,
        "idd_ua": idd * 1e6,
        "x_min_v": wave["v(xdut.x)"][search].min(),
        "x_max_v": wave["v(xdut.x)"][search].max(),
        "y_min_v": wave["v(xdut.xcore.y)"][search].min(),
        "y_max_v": wave["v(xdut.xcore.y)"][search].max(),
        "z_min_v": wave["v(z)"][search].min(),
        "z_max_v": wave["v(z)"][search].max(),
        "f0_khz": f0 / 1e3,
        "f0_err_pct": 100 * (f0 / F_TARGET - 1),
        "peak_kohm": height / 1e3,
        **noise,
        "thd_pct": thd,
        "thd_swing_mvpp": swing * 1e3,
        "f0_pretrim_err_pct": 100 * (f0_pretrim / F_TARGET - 1),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

if __name__ == "__main__":
    main()
