#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "records"))
import measure  # noqa: E402
import runs  # noqa: E402

PLOTS = Path(__file__).resolve().parent
OUT = ROOT / "build/datasheet"
CORNERS = ("tt", "slow_cold", "fast_hot")
CODES = (0, 8, 19, 32, 48, 63)
RESPONSE_CODES = (0, 19, 63)
RESET_CODE = 19
CALIBRATION = ROOT / "build/records/temperature/cal/spec/cal/tt_cold"
CODE_PINS = [f"v(d{i})" for i in range(6)]
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
SIZE = (7, 4.5)
PART_OF_BENCH = {"bw": "response", "held": "codes", "noise_spectrum": "noise"}
DPI = 100


JOBS = 3


def simulate(config, bench, out, at=()):
    status, text, command = runs.signoff_sim([bench], ",".join(CORNERS), out, at=at, jobs=JOBS, config=config)
    problems = runs.run_problems(status, text, command)
    if problems:
        raise SystemExit(f"{'; '.join(problems[:3])}, see {out.with_suffix('.log')}")
    print(f"ran {command}")
    return command


def corner_runs(out, bench):
    """Run folders of one bench by corner; the corner is the folder name up to its --at settings."""
    found = {}
    for folder in sorted((out / "spec" / bench).iterdir()):
        # Leave out the supply and temperature points of a row's own grid, which are not plotted.
        if any(folder.name.startswith(name + "_temp_") for name in CORNERS):
            continue
        corner = next((name for name in CORNERS if folder.name == name or folder.name.startswith(name + "_code_")), None)
        if corner is None:
            raise SystemExit(f"{folder} belongs to no corner")
        found.setdefault(corner, []).append(folder)
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise SystemExit(f"{out} has no {bench} run at {', '.join(missing)}")
    return found


def save(figure, name):
    figure.tight_layout()
    path = PLOTS / name
    figure.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    plt.close(figure)
    size = path.stat().st_size
    if size > 80_000:
        raise SystemExit(f"{path} is {size} bytes")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


# RESPONSE AT THREE CODES
def response_plot(rows):
    out = OUT / "bw"
    simulate("signoff/anobiq.toml", "bw", out)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folders in corner_runs(out, "bw").items():
        for code in RESPONSE_CODES:
            data = measure.read_wrdata(folders[0] / f"response_code{code}.txt", ["frequency", "zt"])
            centre, height = measure.peak(data["frequency"], data["zt"])
            low, high = measure.bandwidth(data["frequency"], data["zt"])
            rows.append([corner, "bw", code, 0, f"{centre / 1e3:.2f}", f"{(high - low) / 1e3:.1f}", f"{height / 1e3:.2f}"])
            if corner == "tt":
                axes.semilogx(data["frequency"] / 1e6, 20 * np.log10(data["zt"] / 1e3), label=f"code {code}")
    axes.set(xlabel="frequency (MHz)", ylabel="|Vz/Iin| (dB kohm)", xlim=(0.1, 10), ylim=(0, 30),
             title="Response at codes 0, 19 and 63, tt, extracted core (bw bench)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    save(figure, "response.png")


# F0 AGAINST CODE
def code_plot(rows):
    out = OUT / "codes"
    simulate(runs.CONFIG, "held", out, at=[f"code={','.join(map(str, CODES))}", "half=0"])
    figure, axes = plt.subplots(figsize=SIZE)
    for corner, folders in corner_runs(out, "held").items():
        points = []
        for folder in folders:
            figures = runs.read_figures(folder / "command.log")
            points.append((int(figures["code"]), figures["f0_khz"]))
            rows.append([corner, "held", int(figures["code"]), int(figures["half"]), f"{figures['f0_khz']:.2f}",
                         f"{figures['bw_khz']:.1f}", f"{figures['peak_kohm']:.2f}"])
        points.sort()
        if [code for code, _ in points] != list(CODES):
            raise SystemExit(f"{corner}: codes {[code for code, _ in points]} ran, not {list(CODES)}")
        codes, f0 = zip(*points)
        axes.plot(codes, f0, "o-", color=COLOURS[corner], label=corner)
    axes.axhspan(970, 1030, color="grey", alpha=0.2, label="1 MHz within 3 %")
    axes.set(xlabel="tail DAC code (half unit off)", ylabel="f0 (kHz)", xlim=(0, 63),
             title="f0 against code, extracted core (held bench)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    save(figure, "f0_code.png")


# NOISE SPECTRUM
def noise_plot(rows):
    out = OUT / "noise"
    simulate(runs.CONFIG, "noise_spectrum", out, at=[f"code={RESET_CODE}", "half=0"])
    figure, axes = plt.subplots(figsize=SIZE)
    labels = {"noise_ota_pa": "OTA with its tail", "noise_cf_pa": "current follower",
              "noise_follower_pa": "Y-to-X follower and Rlead", "noise_bias_pa": "bias", "noise_r_pa": "R",
              "noise_source_pa": "mixer stand-in"}
    for corner, folders in corner_runs(out, "noise_spectrum").items():
        path = folders[0] / "noise_spectrum.csv"
        if not path.is_file():
            raise SystemExit(f"{path} is missing")
        with path.open() as handle:
            table = list(csv.DictReader(handle))
        frequency = np.array([float(row["frequency_hz"]) for row in table]) / 1e6
        total = np.array([float(row["noise_pa"]) for row in table])
        one = int(np.argmin(abs(frequency - 1)))
        rows.append([corner, "noise_spectrum", RESET_CODE, 0, "", "", "", f"{total[one]:.3g}"])
        if corner == "tt":
            axes.loglog(frequency, total, "k-", linewidth=2, label="total, tt")
            for name, label in labels.items():
                axes.loglog(frequency, [float(row[name]) for row in table], label=label)
        else:
            axes.loglog(frequency, total, "--", color=COLOURS[corner], label=f"total, {corner}")
    axes.axhline(3.5, color="grey", linestyle=":", label="3.5 pA/rtHz")
    axes.set_xticks([0.2, 0.5, 1, 2, 5], ["0.2", "0.5", "1", "2", "5"])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set(xlabel="frequency (MHz)", ylabel="input noise (pA/rtHz)",
             title="Input noise at the reset code, extracted core (noise_spectrum bench)")
    axes.text(0.01, 0.02, "An estimate from .noise of the clocked circuit held at its state with the tone off,\n"
              "because ngspice has no periodic noise analysis.", transform=axes.transAxes, fontsize=7)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    save(figure, "noise.png")


# CALIBRATION WAVEFORM
def calibration_plot():
    path = CALIBRATION / "calibration.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: run make temperature first")
    names = ["time", "v(z)", "v(done)", "v(h)", *CODE_PINS]
    wave = measure.read_wrdata(path, names)
    vdd = 1.8
    time = wave["time"] * 1e6
    code = sum((wave[pin] > vdd / 2).astype(int) << index for index, pin in enumerate(CODE_PINS))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    upper.plot(time, wave["v(z)"], linewidth=0.4, rasterized=True)
    upper.set(ylabel="Z (V)", title="Calibration at -40 C, tt, 1.8 V, extracted core (temperature record)")
    done = measure.crossing_time(wave["time"], wave["v(done)"], vdd / 2, rising=True) * 1e6
    lower.step(time, code + 0.5 * (wave["v(h)"] > vdd / 2), where="post", label="code with half unit")
    lower.axvline(done, color="tab:red", linestyle="--", label=f"done at {done:.1f} us")
    lower.set(xlabel="time (us)", ylabel="code")
    lower.legend(fontsize=8, loc="lower right")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    save(figure, "calibration.png")


def main():
    global JOBS
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--plots", default="calibration,response,codes,noise", help="some of the plots, with commas")
    arguments = parser.parse_args()
    JOBS = arguments.jobs
    plots = {"calibration": lambda rows: calibration_plot(), "response": response_plot, "codes": code_plot,
             "noise": noise_plot}
    chosen = arguments.plots.split(",")
    unknown = set(chosen) - set(plots)
    if unknown:
        raise SystemExit(f"no plot named {', '.join(sorted(unknown))}")

    # Figures of plots not drawn this time are kept from the last run.
    path = PLOTS / "figures.csv"
    kept = []
    if path.is_file():
        with path.open(newline="") as handle:
            kept = [row for row in list(csv.reader(handle))[1:] if row and PART_OF_BENCH.get(row[1]) not in chosen]
    rows = []
    for name in chosen:
        plots[name](rows)
    rows = kept + rows
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "bench", "code", "half", "f0_khz", "bw_khz", "peak_kohm", "noise_1mhz_pa"])
        writer.writerows(rows)
    print(f"wrote {(PLOTS / 'figures.csv').relative_to(ROOT)}")


if __name__ == "__main__":
    main()
