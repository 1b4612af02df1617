#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

FREQUENCY = 1e6
PERIODS = 8

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
small = measure.read_wrdata(folder / "small_signal.txt", ["frequency", "gain"])
if not small["frequency"][0] <= FREQUENCY <= small["frequency"][-1]:
    raise SystemExit("small_signal.txt does not reach 1 MHz")
gain = float(np.interp(FREQUENCY, small["frequency"], small["gain"]))

figures = {"follower_gain_small_signal": gain}
for name, file in (("follower_gain_error_pct", "large_signal.txt"), ("follower_gain_error_small_pct", "small_transient.txt")):
    wave = measure.read_wrdata(folder / file, ["time", "v(y)", "v(x)"])
    figures[name] = measure.gain_error_percent(wave["time"], wave["v(y)"], wave["v(x)"], FREQUENCY, gain, PERIODS)
for name, value in figures.items():
    print(f"{name} = {value:.5g}")
