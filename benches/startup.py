#!/usr/bin/env python3
"""Settling of the filter's quiet nodes after power-up, from the run of benches/startup.sp."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

NODES = {"z": "v(z)", "x": "v(xdut.x)", "vref": "v(xdut.vref)", "pd_ref": "v(xdut.xpd.ref)"}
TOLERANCE = 2e-3

data = measure.read_wrdata(Path(os.environ.get("SIGNOFF_DIR", "."), "startup.txt"), ["time", "v(vdd)", *NODES.values()])
supply = data["v(vdd)"]
powered = measure.crossing_time(data["time"], supply, 0.9 * supply[-1], rising=True)
times = {name: measure.settle_time(data["time"], data[vector], TOLERANCE, start=powered) for name, vector in NODES.items()}
for name, value in times.items():
    print(f"settle_{name}_us = {value * 1e6:.4g}")
print(f"settle_us = {max(times.values()) * 1e6:.4g}")
