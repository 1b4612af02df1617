#!/usr/bin/env python3
import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CORNERS = ("tt", "fast_hot")
SAMPLES = 200
SETTINGS = (0, 1, 2, 4, 8, 16, 32, 64)  # code 0, each bit alone, and 64 for the half unit alone
DRAW_NAMES = ["offset_mv", *(f"tail_set{s}_ua" for s in SETTINGS), *(f"gm_set{s}_us" for s in SETTINGS)]
LIMIT_PCT = 3.0
STRETCH_PCT = 1.5

DRAWS = Path(__file__).resolve().parent / "mismatch_draws.csv"
RECORD = Path(__file__).resolve().parent / "mismatch.csv"
SUMMARY = Path(__file__).resolve().parent / "mismatch.md"


# DRAWS
def sample_draws(offset_folder, draws_folder):
    """One sample's block draws; both decks must have run with the same seed."""
    seed = runs.read_seed(offset_folder / "run.sp")
    if runs.read_seed(draws_folder / "run.sp") != seed:
        raise runs.RecordError(f"{offset_folder.name}: offset and draws ran with different seeds")
    offset = runs.read_figures(offset_folder / "run.log")
    draws = runs.read_figures(draws_folder / "run.log")
    values = {"offset_mv": runs.figure(offset, "offset_mv", offset_folder)}
    for name in DRAW_NAMES[1:]:
        values[name] = runs.figure(draws, name, draws_folder)
    return seed, values


def collect(corner, samples, jobs):
    out = runs.BUILD / "mismatch" / corner
    status, text, command = runs.signoff_sim(["offset", "draws"], corner, out, samples=samples, jobs=jobs)
    offsets = runs.sample_folders(out, "offset", corner)
    draws = runs.sample_folders(out, "draws", corner)
    rows, failures = [], []
    failures += [f"{corner}: {problem}" for problem in runs.run_problems(status, text, command)]
    for sample in range(1, samples + 1):
        if sample not in offsets or sample not in draws:
            failures.append(f"{corner} sample {sample}: no run folder")
            continue
        try:
            seed, values = sample_draws(offsets[sample], draws[sample])
        except runs.RecordError as error:
            failures.append(f"{corner} sample {sample}: {error}")
            continue
        rows.append({"corner": corner, "sample": sample, "seed": seed, **values})
    return rows, failures, command


def write_draws(rows):
    header = ["corner", "sample", "seed", *DRAW_NAMES]
    runs.write_csv(DRAWS, header, ([row[name] for name in header] for row in rows))


def read_draws(path=DRAWS):
    path = Path(path)
    if not path.is_file():
        raise runs.RecordError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"corner", "sample", "seed", *DRAW_NAMES} - set(reader.fieldnames or ())
        if missing:
            raise runs.RecordError(f"{path} has no column {', '.join(sorted(missing))}")
        rows = []
        for line, row in enumerate(reader, start=2):
            try:
                rows.append({"corner": row["corner"], "sample": int(row["sample"]), "seed": int(row["seed"]),
                             **{name: float(row[name]) for name in DRAW_NAMES}})
            except (TypeError, ValueError):
                raise runs.RecordError(f"{path}:{line} is not a full row of numbers") from None
    if not rows:
        raise runs.RecordError(f"{path} holds no draws")
    return rows


# MISSES
def misses(results, limit):
    """Seeds whose calibrated f0 error lies outside +-limit percent, worst first."""
    outside = [row for row in results if abs(row["f0_err_pct"]) > limit]
    return sorted(outside, key=lambda row: -abs(row["f0_err_pct"]))


def worst(results):
    if not results:
        raise runs.RecordError("no seed has a calibrated f0")
    return max(results, key=lambda row: abs(row["f0_err_pct"]))


# MODEL
def read_seeds(path, corner):
    """Held code and f0 of each seed that the model bench wrote at one corner."""
    path = Path(path)
    if not path.is_file():
        raise runs.RecordError(f"{path} is missing")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    results = []
    for line, row in enumerate(rows, start=2):
        try:
            results.append({"corner": corner, "sample": int(row["sample"]), "seed": int(row["seed"]),
                            "held_code": int(row["held_code"]), "held_half": int(row["held_half"]),
                            "f0_khz": float(row["f0_khz"]), "f0_err_pct": float(row["f0_err_pct"])})
        except (KeyError, TypeError, ValueError):
            raise runs.RecordError(f"{path}:{line} is not a full row") from None
    if not results:
        raise runs.RecordError(f"{path} holds no seed")
    return results


def calibrate(draws, jobs):
    """The model's search for every seed, run as a bench at each corner so that its block benches see that corner."""
    out = runs.BUILD / "mismatch" / "model"
    status, text, command = runs.signoff_sim(["mismatch_model"], ",".join(CORNERS), out, jobs=jobs)
    problems = runs.run_problems(status, text, command)
    results, nominal = [], {}
    for corner in CORNERS:
        folder = out / "spec/mismatch_model" / corner
        try:
            seeds = read_seeds(folder / "seeds.csv", corner)
            expected = sorted(row["seed"] for row in draws if row["corner"] == corner)
            if sorted(row["seed"] for row in seeds) != expected:
                raise runs.RecordError(f"{folder / 'seeds.csv'} does not hold the seeds of the draws")
            nominal[corner] = runs.read_figures(folder / "command.log")
            results += seeds
        except runs.RecordError as error:
            problems.append(f"{corner}: {error}")
    return results, nominal, command, problems


# RECORD
def summary(command_lines, versions, date, draws, results, nominal, failures, reused):
    lines = ["# Calibrated f0 over 200 mismatch seeds", ""]
    lines += [
        "This record runs the Python model on transistor draws. Each seed's comparator offset comes from "
        "`benches/offset.sp`, and its tail DAC currents and OTA segment gm from `records/draws.sp` "
        "(the tail DAC into its OTA at code 0, each bit alone and the half unit alone), both simulated "
        "on the schematic by `signoff sim` with that seed. The model's corner comes from its own block "
        "benches (`benches/model.py`) at tt and fast_hot, with the extracted core. Each seed adds its own "
        "spread to that corner: its offset less the mean offset of all seeds, and each segment's gm "
        "against the mean of all seeds, as a weight in tail units. The model's search then gives a held "
        "code and a calibrated f0. The calibration transient itself is not run per seed.",
        "",
        f"Made by `make mismatch` on {date} with {versions}.",
        "",
    ]
    lines += ["Commands:", ""] + [f"    {line}" for line in command_lines] + [""]
    if reused:
        lines += ["The draws were read from `records/mismatch_draws.csv` of an earlier collection, not simulated again.", ""]
    counts = [[corner, sum(row["corner"] == corner for row in draws)] for corner in CORNERS]
    lines += ["Seeds with draws (sample n runs with seed n):", "", runs.markdown_table(["corner", "seeds"], counts), ""]
    if nominal:
        lines += ["The model without mismatch:", "",
                  runs.markdown_table(["corner", "held code", "f0 error (%)"],
                                      [[corner, int(values["nominal_held_code"]), f"{values['nominal_f0_err_pct']:+.2f}"]
                                       for corner, values in nominal.items()]), ""]
    if results:
        table = []
        for corner in CORNERS:
            mine = [row for row in results if row["corner"] == corner]
            if not mine:
                table.append([corner, 0, "", "", "", ""])
                continue
            bad = worst(mine)
            table.append([corner, len(mine), f"{bad['f0_err_pct']:+.2f} % (seed {bad['seed']})",
                          len(misses(mine, LIMIT_PCT)), len(misses(mine, STRETCH_PCT)),
                          f"{min(row['held_code'] for row in mine)} to {max(row['held_code'] for row in mine)}"])
        lines += ["## Results", "",
                  runs.markdown_table(["corner", "seeds", "worst f0 error", "outside 3 %", "outside 1.5 % (stretch)",
                                       "held codes"], table), ""]
        outside = misses(results, STRETCH_PCT)
        if outside:
            lines += ["Seeds outside 1.5 %, worst first:", "",
                      runs.markdown_table(["corner", "seed", "held code", "half", "f0 (kHz)", "error (%)", "beyond 3 %"],
                                          [[row["corner"], row["seed"], row["held_code"], row["held_half"],
                                            f"{row['f0_khz']:.2f}", f"{row['f0_err_pct']:+.3f}",
                                            "yes" if abs(row["f0_err_pct"]) > LIMIT_PCT else "no"] for row in outside]), ""]
        else:
            lines += ["Every seed is within 1.5 %.", ""]
        lines += ["Each seed's code and f0 are in `records/mismatch.csv`.", ""]
    else:
        lines += ["## Results", "", "No calibrated f0 was computed. The draws are in `records/mismatch_draws.csv`.", ""]
    lines += ["## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    SUMMARY.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reuse-draws", action="store_true", help="read records/mismatch_draws.csv instead of simulating")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--samples", type=int, default=SAMPLES)
    arguments = parser.parse_args()

    date, versions = runs.now(), runs.tool_versions()
    failures, command_lines = [], []

    # DRAW COLLECTION
    if arguments.reuse_draws:
        draws = read_draws()
        for corner in CORNERS:
            log = runs.BUILD / "mismatch" / f"{corner}.log"
            if log.is_file():
                command_lines.append(f"{log.read_text().partition(chr(10))[0][2:]}   (earlier collection, read again)")
            else:
                failures.append(f"{corner}: {log} is missing, so the collection's command is unknown")
    else:
        draws = []
        for corner in CORNERS:
            rows, missed, command = collect(corner, arguments.samples, arguments.jobs)
            draws += rows
            failures += missed
            command_lines.append(command)
        write_draws(draws)

    # MODEL SEARCH
    results, nominal, command, problems = calibrate(draws, arguments.jobs)
    command_lines.append(command)
    failures += [f"model: {problem}" for problem in problems]
    if results:
        header = ["corner", "sample", "seed", "held_code", "held_half", "f0_khz", "f0_err_pct"]
        runs.write_csv(RECORD, header, ([row[name] if not isinstance(row[name], float) else f"{row[name]:.6g}"
                                         for name in header] for row in results))

    summary(command_lines, versions, date, draws, results, nominal, failures, arguments.reuse_draws)
    for failure in failures:
        print(f"mismatch: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)
    print(f"mismatch: {len(results)} seeds calibrated by the model, record in {SUMMARY.relative_to(runs.ROOT)}")


if __name__ == "__main__":
    main()
