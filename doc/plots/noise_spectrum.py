#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402

FREQUENCIES = np.geomspace(200e3, 5e6, 11)


def spectrum_deck(vdd, code, half):
    # Each point is its own one-point noise analysis, so that ngspice keeps every device's part.
    # destroy all leaves the next analysis in noise1 again.
    points = "\n".join(f"""noise v(z) iin lin 1 {frequency:.6g} {frequency:.6g} 1
print all > noise_parts_{index}.txt
destroy all""" for index, frequency in enumerate(FREQUENCIES))
    return f"""* noise spectrum at code {code}, half unit {half}
{cal.fixture(vdd)}
{cal.static_inputs(vdd, code, half)}
iin 0 in dc 0 ac 1
.options sparse

.control
set num_threads=1
{points}
.endc
.end
"""


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(os.environ["SIGNOFF_CODE"]))
    half = int(float(os.environ["SIGNOFF_HALF"]))
    folder, _ = cal.simulate("spectrum", spectrum_deck(vdd, code, half))
    core = measure.read_flat_cell(os.environ["SIGNOFF_NETLIST"], "core")
    rows = []
    for index, frequency in enumerate(FREQUENCIES):
        summary = measure.read_noise_summary(folder / f"noise_parts_{index}.txt")
        if abs(summary["frequency"] / frequency - 1) > 1e-4:
            raise SystemExit(f"noise_parts_{index}.txt is at {summary['frequency']:.6g} Hz, not {frequency:.6g} Hz")
        shares = measure.noise_shares(summary, core=core)
        rows.append({"frequency_hz": frequency, **shares})
    names = list(rows[0])
    lines = [",".join(names)] + [",".join(f"{row[name]:.6g}" for name in names) for row in rows]
    (folder / "noise_spectrum.csv").write_text("\n".join(lines) + "\n")
    one = min(rows, key=lambda row: abs(row["frequency_hz"] - 1e6))
    print(f"noise_points = {len(rows)}")
    print(f"noise_near_1mhz_pa = {one['noise_pa']:.6g}")


if __name__ == "__main__":
    main()
