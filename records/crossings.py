#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runs  # noqa: E402

CORNERS = {
    "ss_hot_low_vdd": "ss, 1.62 V, 85 C, high R and C",
    "ff_hot_low_vdd": "ff, 1.62 V, 85 C, low R and C",
    "ss_cold_low_rc": "ss, 1.62 V, -40 C, low R and C",
    "ff_hot_high_rc": "ff, 1.98 V, 85 C, high R and C",
    "ff_cold_high_vdd": "ff, 1.98 V, -40 C, low R and C",
}
BENCHES = {
    "pm": "core",
    "follower": "FTFN",
    "ota_gm": "OTA",
    "dac": "tail and tone DACs",
    "offset": "phase detector",
    "startup": "bias",
    "bw": "whole filter",
}
SAMPLES = 3
MISMATCH_BENCHES = ("dac", "offset")  # the benches whose rows are judged over seeds
COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

OUT = runs.BUILD / "crossings"
RECORD = Path(__file__).resolve().parent / "crossings.csv"
SUMMARY = Path(__file__).resolve().parent / "crossings.md"


def read_table(path):
    """Rows of the table that `signoff sim` leaves in spec/table.md."""
    path = Path(path)
    if not path.is_file():
        raise runs.RecordError(f"{path} is missing")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != COLUMNS:
        raise runs.RecordError(f"{path} does not start with the table's header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if not line.startswith("|") or len(cells) != len(COLUMNS):
            raise runs.RecordError(f"{path}: unreadable row {line!r}")
        rows.append(dict(zip(COLUMNS, cells)))
    if not rows:
        raise runs.RecordError(f"{path} holds no rows")
    return rows


def unmet(rows):
    """Rows whose status is anything but met."""
    return [row for row in rows if not row["Status"].startswith("met")]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--parallel", type=int, default=1, help="corners run at once, each on its own jobs")
    parser.add_argument("--reuse", default="", help="corners whose earlier runs in build/records/crossings are read again")
    arguments = parser.parse_args()
    reused = [name for name in arguments.reuse.split(",") if name]
    if set(reused) - set(CORNERS):
        raise SystemExit(f"no crossing named {', '.join(sorted(set(reused) - set(CORNERS)))}")
    date, versions = runs.now(), runs.tool_versions()
    failures, commands, record = [], [], []

    # The benches without seeds run once with no samples, and the DAC and offset benches over a few seeds.
    def run_corner(corner):
        calls = [("nominal", [bench for bench in BENCHES if bench not in MISMATCH_BENCHES], 0),
                 ("seeds", list(MISMATCH_BENCHES), SAMPLES)]
        done = []
        for label, benches, samples in calls:
            out = OUT / f"{corner}_{label}"
            status, text, command = runs.signoff_sim(benches, corner, out, samples=samples, jobs=arguments.jobs)
            done.append((out, command, runs.run_problems(status, text, command)))
        return done

    fresh = [corner for corner in CORNERS if corner not in reused]
    with ThreadPoolExecutor(max(1, arguments.parallel)) as pool:
        results = dict(zip(fresh, pool.map(run_corner, fresh)))

    for corner in CORNERS:
        if corner in reused:
            log = OUT / f"{corner}.log"
            if not log.is_file():
                failures.append(f"{corner}: {log} is missing, so there is no earlier run to read")
                continue
            command, _, text = log.read_text().partition("\n")
            commands.append(f"{command[2:]}   (earlier run, read again)")
            runs_of_corner = [(OUT / corner, command[2:], runs.run_problems(1, text, command[2:]))]
        else:
            runs_of_corner = results[corner]
            commands += [command for _, command, _ in runs_of_corner]
        for out, command, problems in runs_of_corner:
            failures += [f"{corner}: {problem}" for problem in problems]
            try:
                rows = read_table(out / "spec/table.md")
            except runs.RecordError as error:
                failures.append(f"{corner}: {error}")
                continue
            record += [{"corner": corner, **row} for row in rows]

    runs.write_csv(RECORD, ["corner", *COLUMNS], ([row["corner"], *(row[name] for name in COLUMNS)] for row in record))

    lines = ["# Block benches at the crossings", ""]
    lines += [
        "Each block's shortest bench runs once at each crossing of the specification's ranges that the sign-off "
        f"corners leave out. The DAC and offset benches run {SAMPLES} fixed mismatch seeds (samples 1 to "
        f"{SAMPLES}, seed n for sample n) in place of the sign-off's 30, and the other benches run once with "
        "no mismatch. The core is the extracted layout in `pm` and `bw`, and the other benches hold schematics. "
        "The status column is the sign-off's own wording, which calls every row of this configuration "
        "\"on the schematic\", also where the bench simulates the extracted core.",
        "",
        *([f"The runs at {', '.join(reused)} are read again from an earlier run of this target, which ran every "
           "bench in one `signoff sim` call and also ran 3 mismatch seeds of `pm`, `follower` and `ota_gm` "
           "there. That run was stopped after its first corner to run the other corners side by side.", ""]
          if reused else []),
        f"Made by `make crossings` on {date} with {versions}.",
        "",
        runs.markdown_table(["corner", "process, supply, temperature, passives"], list(CORNERS.items())),
        "",
        runs.markdown_table(["bench", "block"], [[f"`{bench}`", block] for bench, block in BENCHES.items()]),
        "",
        "Commands:",
        "",
        *(f"    {command}" for command in commands),
        "",
        "## Rows",
        "",
        runs.markdown_table(["corner", "row", "limit", "worst", "unit", "status"],
                            [[row["corner"], row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Status"]]
                             for row in record]),
        "",
        "## Missed",
        "",
    ]
    missed = unmet(record)
    lines += [f"- {row['corner']}: {row['Row']} is {row['Worst']} {row['Unit']} against {row['Limit']} ({row['Status']})."
              for row in missed] if missed else ["Every row is met at every crossing."]
    lines += ["", "## Failures", ""]
    lines += [f"- {failure}" for failure in failures] if failures else ["None."]
    SUMMARY.write_text("\n".join(lines) + "\n")

    for failure in failures:
        print(f"crossings: {failure}", file=sys.stderr)
    if failures:
        sys.exit(1)
    print(f"crossings: {len(record)} rows, {len(missed)} not met, record in {SUMMARY.relative_to(runs.ROOT)}")


if __name__ == "__main__":
    main()
