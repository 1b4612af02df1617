import csv
import datetime
import math
import re
import shlex
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "records/records.toml"
BUILD = ROOT / "build/records"

FIGURE_LINE = re.compile(r"^([a-z][a-z0-9_]*) =(?: (.*))?$")
SEED_LINE = re.compile(r"^\.option\b.*\bseed=(\d+)", re.IGNORECASE | re.MULTILINE)


class RecordError(ValueError):
    """A run output that gives no trustworthy figure."""


# READING
def read_figures(path):
    """Every `name = number` line of a bench log; a named line without a number is an error."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        text = text or ""
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: {name} has no number ({text!r})") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: {name} is {text}")
        if name in figures and figures[name] != value:
            raise RecordError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def figure(figures, name, where):
    if name not in figures:
        raise RecordError(f"{where} printed no {name}")
    return figures[name]


def read_seed(deck):
    """The mismatch seed that signoff wrote into a sample's deck."""
    deck = Path(deck)
    if not deck.is_file():
        raise RecordError(f"{deck} is missing")
    found = SEED_LINE.findall(deck.read_text(errors="replace"))
    if len(found) != 1:
        raise RecordError(f"{deck} sets {len(found)} seeds, not one")
    return int(found[0])


def sample_folders(out, bench, corner):
    """Sample run folders of one bench at one corner, by sample number."""
    folders = {}
    for folder in (Path(out) / "spec" / bench).glob(f"{corner}_sample_*"):
        number = folder.name.rsplit("_", 1)[1]
        if number.isdigit():
            folders[int(number)] = folder
    return dict(sorted(folders.items()))


# RUNNING
def signoff_sim(benches, corner, out, samples=None, at=(), jobs=1, config=CONFIG):
    """One `signoff sim` call; its printout goes to OUT.log and the exit status is returned with it."""
    out = Path(out)
    shown = out.relative_to(ROOT) if out.is_relative_to(ROOT) else out
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(jobs), "--out", str(shown)]
    if samples is not None:
        command += ["--samples", str(samples)]
    for setting in at:
        command += ["--at", setting]
    out.parent.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = done.stdout + done.stderr
    out.with_suffix(".log").write_text(f"$ {shlex.join(command)}\n{text}")
    return done.returncode, text, shlex.join(command)


def run_problems(status, text, command):
    """Reasons to distrust a `signoff sim` call: a failed run, an unmeasured row, or an exit other than a missed row's."""
    problems = [line.strip() for line in text.splitlines()
                if re.search(r"\bruns? failed\b|\bnot measured\b|Traceback|\bSIGNOFF ERROR\b", line)]
    if status not in (0, 1):
        problems.insert(0, f"`{command}` exited with {status}")
    elif status == 1 and not re.search(r"^row .*\bmissed\b", text, re.MULTILINE):
        problems.insert(0, f"`{command}` exited with 1 and no row was missed")
    return problems


def tool_versions():
    versions = []
    for command in (["signoff", "--version"], ["ngspice", "-v"]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise RecordError(f"{command[0]} can't run: {error}") from None
        lines = [line.strip("* ") for line in (done.stdout + done.stderr).splitlines() if line.strip("* ")]
        if not lines:
            raise RecordError(f"{command[0]} printed no version")
        versions.append(lines[0].split(" : ")[0])
    return ", ".join(versions)


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# WRITING
def write_csv(path, header, rows):
    path = Path(path)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow(["" if value is None else value for value in row])


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "| " + " | ".join("---" for _ in header) + " |"]
    lines += ["| " + " | ".join("" if value is None else str(value) for value in row) + " |" for row in rows]
    return "\n".join(lines)
