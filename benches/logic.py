#!/usr/bin/env python3
import importlib.util
import math
import os
import random
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from measure import MeasureError  # noqa: E402

# The model is loaded from its file, because benches/model.py takes the name model on the path.
_spec = importlib.util.spec_from_file_location("anobiq_model", ROOT / "model/anobiq.py")
anobiq_model = sys.modules["anobiq_model"] = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(anobiq_model)
f0_hz, tail_units = anobiq_model.f0_hz, anobiq_model.tail_units

BENCH = ROOT / "tests/logic/tb_cal_sar.sv"
RTL = ROOT / "rtl/cal_sar.sv"

TARGET_HZ = 1_000_000
NOMINAL_CODE = 19
# Only ratios of f0 matter here, because gm per unit is scaled to the pre-trim f0.
C1, C2, R, FOLLOWER_GAIN = 8.8e-12, 10.3e-12, 20e3, 1.0
BITS = (1, 2, 4, 8, 16, 32)
HALF_UNIT = 0.5

# COMPARATOR STAND-IN MODES
MODEL, STUCK_LOW, STUCK_HIGH, WRONG_VOTE, RESET_DURING = range(5)

FIGURES = ("failures", "unknown_outputs")


def uneven_weights(seed, unit_sigma=0.03):
    """Segment and half-unit weights drawn with a unit sigma that falls as 1/sqrt(units)."""
    draw = random.Random(seed)
    bits = tuple(n * (1 + draw.gauss(0, unit_sigma) / n ** 0.5) for n in BITS)
    half = HALF_UNIT * (1 + draw.gauss(0, unit_sigma) / HALF_UNIT ** 0.5)
    return bits, half


def f0_table(pretrim_pct=0.0, bits=BITS, half_unit=HALF_UNIT):
    """f0 in Hz for {half, code}, scaled so that the nominal code sits pretrim_pct off the target."""
    units = [tail_units(code, half, bits=bits, half_unit=half_unit) for half in (0, 1) for code in range(64)]
    nominal = tail_units(NOMINAL_CODE, 0, bits=bits, half_unit=half_unit)
    f0_nominal = TARGET_HZ * (1 + pretrim_pct / 100)
    gm_per_unit = (2 * math.pi * f0_nominal) ** 2 * C1 * C2 * R / FOLLOWER_GAIN / nominal
    table = [round(f0_hz(gm_per_unit * u, C1, C2, R, FOLLOWER_GAIN)) for u in units]
    if any(high <= low for low, high in zip(table[:63], table[1:64])):
        raise ValueError("f0 table is not monotonic in the code")
    return table


def step_targets(table, code, count):
    """Targets spread evenly across the step above a code."""
    low, high = table[code], table[code + 1]
    return [round(low + (high - low) * (k + 0.5) / count) for k in range(count)]


def cases():
    nominal = f0_table()
    found = []

    # pre-trim spread, from beyond one end of the span to beyond the other
    for pretrim in (-33, -29.5, -29, -25, -20, -10, 0, 10, 20, 25, 32, 34):
        found.append((f"spread_{pretrim:+g}pct", MODEL, 0, TARGET_HZ, f0_table(pretrim)))

    # targets across one step, uneven segment weights
    # The skewed law puts the step from code 31 to 32 at 0.42 units, under its own half unit.
    laws = {"drawn": uneven_weights(11), "skewed": ((1.04, 2.06, 4.08, 8.1, 16.1, 31.8), 0.53)}
    for law, (bits, half) in laws.items():
        table = f0_table(0.0, bits, half)
        for code in (0, 19, 31, 62):
            for k, target in enumerate(step_targets(table, code, 6)):
                found.append((f"step_{law}_{code}_{k}", MODEL, 0, target, table))

    # comparator faults
    found.append(("stuck_low", STUCK_LOW, 0, TARGET_HZ, nominal))
    found.append(("stuck_high", STUCK_HIGH, 0, TARGET_HZ, nominal))
    for vote in range(3):
        for pretrim in (-20, 0, 25):
            found.append((f"wrong_vote_{vote}_{pretrim:+d}pct", WRONG_VOTE, vote, TARGET_HZ, f0_table(pretrim)))

    # reset in the quiet wait, in the first bit, in the last bit and after done
    for clocks in (30, 100, 300, 380):
        found.append((f"reset_after_{clocks}", RESET_DURING, clocks, TARGET_HZ, f0_table(-12)))
    return found


def write_cases(path, entries):
    lines = []
    for name, mode, option, target, table in entries:
        if len(table) != 128 or not re.fullmatch(r"[\w+.-]+", name):
            raise ValueError(f"case {name!r} needs a plain name and 128 f0 values")
        lines.append(f"case {name} {mode} {option} {target}")
        lines.append(" ".join(str(f0) for f0 in table[:64]))
        lines.append(" ".join(str(f0) for f0 in table[64:]))
    Path(path).write_text("\n".join(lines) + "\n")


def parse_output(text, expected_cases):
    """Figures and case lines from the testbench; anything missing, doubled or garbled raises."""
    figures = {}
    for name in FIGURES:
        found = re.findall(rf"(?m)^{name} = (.*)$", text)
        if len(found) != 1 or not re.fullmatch(r"\d+", found[0].strip()):
            raise MeasureError(f"{name} is missing, doubled or garbled")
        figures[name] = int(found[0])
    run = re.findall(r"(?m)^(\d+) cases run$", text)
    case_lines = re.findall(r"(?m)^case \S+: .*$", text)
    if run != [str(expected_cases)] or len(case_lines) != expected_cases:
        raise MeasureError(f"expected {expected_cases} cases, the testbench reported {run} and {len(case_lines)} lines")
    return figures, case_lines


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic_bench")
    folder.mkdir(parents=True, exist_ok=True)
    entries = cases()
    case_file = folder / "logic_cases.txt"
    write_cases(case_file, entries)

    image = folder / "tb_cal_sar.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), str(BENCH), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        sys.exit("iverilog failed")

    run = subprocess.run(["vvp", "-n", str(image), f"+cases={case_file}"], cwd=folder, capture_output=True, text=True)
    (folder / "logic.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        print(run.stdout[-4000:] + run.stderr[-4000:])
        sys.exit(f"vvp failed with status {run.returncode}")

    try:
        figures, _ = parse_output(run.stdout, len(entries))
    except MeasureError as error:
        print(run.stdout[-4000:])
        sys.exit(f"logic bench output unreadable: {error}")
    for line in run.stdout.splitlines():
        if line.startswith(("case ", "  miss ", "unknown output")):
            print(line)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
