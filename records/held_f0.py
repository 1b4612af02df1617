#!/usr/bin/env python3
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import cal  # noqa: E402
import measure  # noqa: E402


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = int(float(os.environ["SIGNOFF_CODE"]))
    half = int(float(os.environ["SIGNOFF_HALF"]))
    if not 0 <= code < 64 or half not in (0, 1):
        raise SystemExit(f"code {code} with half unit {half} is not a tail DAC setting")

    folder, _ = cal.simulate("held", cal.small_signal_deck(vdd, code, half))
    frequency, magnitude = cal.response(folder)
    f0, height = measure.peak(frequency, magnitude)
    low, high = measure.bandwidth(frequency, magnitude)
    print(f"temp_c = {float(os.environ['SIGNOFF_TEMP']):.6g}")
    print(f"code = {code}")
    print(f"half = {half}")
    print(f"f0_khz = {f0 / 1e3:.6g}")
    print(f"f0_err_pct = {100 * (f0 / cal.F_TARGET - 1):.6g}")
    print(f"bw_khz = {(high - low) / 1e3:.6g}")
    print(f"peak_kohm = {height / 1e3:.6g}")


if __name__ == "__main__":
    main()
