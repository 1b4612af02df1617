#!/usr/bin/env python3
"""Bandwidth and centre of the responses that benches/bw.sp wrote, and the bandwidth's spread over the codes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FOLDER = Path(os.environ.get("SIGNOFF_DIR", "."))
RESET_CODE = 19

widths = {}
for code in (0, RESET_CODE, 63):
    data = measure.read_wrdata(FOLDER / f"response_code{code}.txt", ["frequency", "zt"])
    low, high = measure.bandwidth(data["frequency"], data["zt"])
    widths[code] = high - low
    if code == RESET_CODE:
        centre, height = measure.peak(data["frequency"], data["zt"])

print(f"bw_khz = {widths[RESET_CODE] / 1e3:.6g}")
print(f"bw_centre_khz = {centre / 1e3:.6g}")
print(f"bw_peak_kohm = {height / 1e3:.6g}")
print(f"bw_code0_khz = {widths[0] / 1e3:.6g}")
print(f"bw_code63_khz = {widths[63] / 1e3:.6g}")
print(f"bw_code_spread_pct = {measure.code_spread_percent(widths[RESET_CODE], [widths[0], widths[63]]):.4g}")
