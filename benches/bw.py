#!/usr/bin/env python3
"""Bandwidth and centre of the response that benches/bw.sp wrote."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", "."), "response.txt"), ["frequency", "zt"])
low, high = measure.bandwidth(data["frequency"], data["zt"])
centre, height = measure.peak(data["frequency"], data["zt"])
print(f"bw_khz = {(high - low) / 1e3:.6g}")
print(f"bw_centre_khz = {centre / 1e3:.6g}")
print(f"bw_peak_kohm = {height / 1e3:.6g}")
