#!/usr/bin/env python3
import os
import statistics
import sys
from pathlib import Path

RECORDS = Path(__file__).resolve().parent
ROOT = RECORDS.parent
sys.path.insert(0, str(RECORDS))
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402
import model as blocks  # noqa: E402  benches/model.py
import runs  # noqa: E402

anobiq = blocks.anobiq
BITS = tuple(1 << index for index in range(len(anobiq.BIT_UNITS)))


def drawn_weights(rows):
    """Each seed's offset (V) and tail weights (units), as its own draw against the mean of all seeds.

    The mean is the corner's nominal, which the model already holds, so only the spread is added."""
    if len(rows) < 2:
        raise runs.RecordError("a spread needs at least two seeds")

    def segment(row, setting):
        return row[f"gm_set{setting}_us"] - row["gm_set0_us"]

    offset_mean = statistics.fmean(row["offset_mv"] for row in rows)
    base_mean = statistics.fmean(row["gm_set0_us"] for row in rows)
    means = {setting: statistics.fmean(segment(row, setting) for row in rows) for setting in (*BITS, 64)}
    if base_mean <= 0 or any(value <= 0 for value in means.values()):
        raise runs.RecordError("a segment's mean gm is not positive")
    draws = []
    for row in rows:
        bits = tuple(nominal * segment(row, setting) / means[setting] for nominal, setting in zip(anobiq.BIT_UNITS, BITS))
        draws.append({"offset": (row["offset_mv"] - offset_mean) * 1e-3,
                      "base": anobiq.BASE_UNITS * row["gm_set0_us"] / base_mean,
                      "bits": bits,
                      "half_unit": anobiq.HALF_UNIT * segment(row, 64) / means[64]})
    return draws


def main():
    corner_name = os.environ["SIGNOFF_CORNER"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = [row for row in mismatch.read_draws() if row["corner"] == corner_name]
    if not rows:
        raise SystemExit(f"records/mismatch_draws.csv has no seed at {corner_name}")

    corner, _, _ = blocks.block_benches(folder / "blocks", workers=1)
    nominal_code, _, nominal_f0 = anobiq.calibrate(corner)

    results = []
    for row, draw in zip(rows, drawn_weights(rows)):
        code, half, f0 = anobiq.calibrate(corner, offset=draw["offset"], bits=draw["bits"],
                                          half_unit=draw["half_unit"], base=draw["base"])
        results.append([row["sample"], row["seed"], code, half, f"{f0 / 1e3:.6g}", f"{100 * (f0 / 1e6 - 1):.6g}"])
    runs.write_csv(folder / "seeds.csv", ["sample", "seed", "held_code", "held_half", "f0_khz", "f0_err_pct"], results)

    errors = [float(row[5]) for row in results]
    print(f"seeds = {len(results)}")
    print(f"nominal_held_code = {nominal_code}")
    print(f"nominal_f0_err_pct = {100 * (nominal_f0 / 1e6 - 1):.6g}")
    print(f"worst_f0_err_pct = {max(errors, key=abs):.6g}")
    print(f"outside_3pct = {sum(abs(error) > mismatch.LIMIT_PCT for error in errors)}")
    print(f"outside_1p5pct = {sum(abs(error) > mismatch.STRETCH_PCT for error in errors)}")


if __name__ == "__main__":
    main()
