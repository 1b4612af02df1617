#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CALIBRATION_CORNER = "tt_cold"
SWEEP_CORNER = "tt"
TEMPERATURES = (-40, -15, 10, 35, 60, 85)
RESET_CODE = 19
LIMIT_PCT = 3.0

OUT = runs.BUILD / "temperature"
RECORD = Path(__file__).resolve().parent / "temperature.csv"
SUMMARY = Path(__file__).resolve().parent / "temperature.md"
TEMP_FOLDER = re.compile(r"_temp_(-?\d+(?:\.\d+)?)$")


def sweep_figures(out, bench="held"):
    """Figures of every run of a temperature sweep, by temperature; each run must print its own temperature."""
    folders = sorted((Path(out) / "spec" / bench).glob("*_temp_*"))
    if not folders:
        raise runs.RecordError(f"{out} holds no {bench} runs")
    found = {}
    for folder in folders:
        match = TEMP_FOLDER.search(folder.name)
        if not match:
            raise runs.RecordError(f"{folder.name} names no temperature")
        figures = runs.read_figures(folder / "command.log")
        temperature = runs.figure(figures, "temp_c", folder)
        if abs(temperature - float(match.group(1))) > 1e-6:
            raise runs.RecordError(f"{folder.name} ran at {temperature} C")
        for name in ("f0_khz", "f0_err_pct", "code", "half"):
            runs.figure(figures, name, folder)
        found[temperature] = figures
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--reuse-calibration", action="store_true",
                        help="read the calibration run already in build/records/temperature/cal")
    arguments = parser.parse_args()
    date, versions = runs.now(), runs.tool_versions()
    failures, commands = [], []

    # COLD CALIBRATION
    calibration = {}
    if arguments.reuse_calibration:
        if not (OUT / "cal.log").is_file():
            raise SystemExit(f"{OUT / 'cal.log'} is missing, so there is no calibration to read again")
        command, _, text = (OUT / "cal.log").read_text().partition("\n")
        commands.append(f"{command[2:]}   (earlier run, read again)")
        problems = runs.run_problems(1, text, command[2:])
    else:
        status, text, command = runs.signoff_sim(["cal"], CALIBRATION_CORNER, OUT / "cal", jobs=1)
        commands.append(command)
        problems = runs.run_problems(status, text, command)
    try:
        if problems:
            raise runs.RecordError("; ".join(problems[:3]))
        calibration = runs.read_figures(OUT / "cal/spec/cal" / CALIBRATION_CORNER / "command.log")
        for name in ("held_code", "held_half", "f0_khz", "f0_err_pct", "cal_time_us", "f0_pretrim_err_pct"):
            runs.figure(calibration, name, "the cold calibration")
    except runs.RecordError as error:
        failures.append(f"calibration at {CALIBRATION_CORNER}: {error}")

    # HELD CODE AND RESET CODE OVER TEMPERATURE
    sweeps = {}
    settings = {"reset": (RESET_CODE, 0)}
    if calibration.get("held_code") is not None and not failures:
        settings = {"held": (int(calibration["held_code"]), int(calibration["held_half"])), **settings}
    else:
        failures.append("held code: no calibration, so f0 at the held code was not swept")
    temperatures = ",".join(str(value) for value in TEMPERATURES)
    for label, (code, half) in settings.items():
        status, text, command = runs.signoff_sim(["held"], SWEEP_CORNER, OUT / label, jobs=arguments.jobs,
                                                 at=[f"temp={temperatures}", f"code={code}", f"half={half}"])
        commands.append(command)
        try:
            problems = runs.run_problems(status, text, command)
            if problems:
                raise runs.RecordError("; ".join(problems[:3]))
            sweeps[label] = sweep_figures(OUT / label)
            missing = [value for value in TEMPERATURES if float(value) not in sweeps[label]]
            if missing:
                raise runs.RecordError(f"no run at {', '.join(map(str, missing))} C")
        except runs.RecordError as error:
            failures.append(f"{label} code sweep: {error}")

    # CALIBRATION AGAINST THE SWEEP AT -40 C
    held = sweeps.get("held", {})
    cold = held.get(float(TEMPERATURES[0]))
    if cold and calibration and abs(cold["f0_khz"] - calibration["f0_khz"]) > 0.001 * calibration["f0_khz"]:
        failures.append(f"the sweep's f0 at {TEMPERATURES[0]} C ({cold['f0_khz']:.2f} kHz) differs from the "
                        f"calibration's ({calibration['f0_khz']:.2f} kHz)")

    # RECORD
    rows = []
    for value in TEMPERATURES:
        here = held.get(float(value), {})
        reset = sweeps.get("reset", {}).get(float(value), {})
        error = here.get("f0_err_pct")
        held_code, held_half = (None, None) if not calibration else (int(calibration["held_code"]), int(calibration["held_half"]))
        rows.append([value, held_code, held_half,
                     here.get("f0_khz"), error, here.get("bw_khz"), reset.get("f0_khz"), reset.get("f0_err_pct"),
                     "" if error is None else ("met" if abs(error) <= LIMIT_PCT else "missed")])
    header = ["temp_c", "held_code", "held_half", "f0_khz", "f0_err_pct", "bw_khz", "reset_f0_khz", "reset_f0_err_pct",
              "within_3_pct"]
    runs.write_csv(RECORD, header, rows)

    def show(value, form):
        return "" if value is None else format(value, form)

    lines = ["# f0 against temperature after one cold calibration", ""]
    lines += [
        f"The whole circuit calibrates once at {TEMPERATURES[0]} C (typical process, 1.8 V, corner "
        f"`{CALIBRATION_CORNER}`), with the extracted core and the logic in Icarus. The held code and half unit "
        f"are then fixed and f0 is taken from an .ac of the whole circuit at each temperature (corner "
        f"`{SWEEP_CORNER}` with its temperature swept). f0 at the reset code is swept beside it for comparison. "
        "Every figure comes from the extracted core with the other blocks as schematics.",
        "",
        f"Made by `make temperature` on {date} with {versions}.",
        "",
        *(["The calibration was not simulated again in this run. Its figures and waveform are read from the "
           "earlier run of the same command in `build/records/temperature/cal`, whose `signoff sim` exited "
           "with 1 because a row was missed at this corner (noise, which this record does not use).", ""]
          if arguments.reuse_calibration else []),
        "Commands:",
        "",
        *(f"    {command}" for command in commands),
        "",
        "## Calibration",
        "",
    ]
    if calibration:
        lines += [runs.markdown_table(["figure", "value"], [
            ["held code", int(calibration["held_code"])],
            ["half unit", int(calibration["held_half"])],
            ["f0 after calibration", f"{calibration['f0_khz']:.2f} kHz ({calibration['f0_err_pct']:+.2f} %)"],
            ["f0 at the reset code before calibration", f"{calibration['f0_pretrim_err_pct']:+.2f} %"],
            ["calibration time after release", f"{calibration['cal_time_us']:.1f} us"],
        ]), ""]
    else:
        lines += ["The calibration gave no figures.", ""]
    lines += ["## f0 at the held code", "",
              runs.markdown_table(["temperature (C)", "f0 (kHz)", "error (%)", "bandwidth (kHz)", "reset code f0 (kHz)",
                                   "within 3 %"],
                                  [[row[0], show(row[3], ".2f"), show(row[4], "+.2f"), show(row[5], ".1f"),
                                    show(row[6], ".2f"), row[8]] for row in rows]), ""]
    outside = [row for row in rows if row[8] == "missed"]
    if outside:
        lines += ["f0 leaves the specification's 3 % at " + ", ".join(f"{row[0]} C ({row[4]:+.2f} %)" for row in outside)
                  + ". The specification asks for 3 % after calibration at each corner, and this record holds a "
                  "single cold calibration over the whole range.", ""]
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    SUMMARY.write_text("\n".join(lines) + "\n")

    for failure in failures:
        print(f"temperature: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)
    print(f"temperature: held code {int(calibration['held_code'])}, record in {SUMMARY.relative_to(runs.ROOT)}")


if __name__ == "__main__":
    main()
