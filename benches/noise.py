#!/usr/bin/env python3
"""Input-referred noise at 1 MHz at the reset code, with each block's share from ngspice's noise summary."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal  # noqa: E402
import measure  # noqa: E402

RESET_CODE = 19


def noise_deck(vdd, code, half):
    return f"""* noise summary at code {code}, half unit {half}
{cal.fixture(vdd)}
{cal.static_inputs(vdd, code, half)}
iin 0 in dc 0 ac 1
.options sparse

.control
set num_threads=1
noise v(z) iin lin 1 {cal.F_TARGET} {cal.F_TARGET} 1
setplot noise1
print all > noise_parts.txt
.endc
.end
"""


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder, _ = cal.simulate("noise", noise_deck(vdd, RESET_CODE, 0))
    parts = measure.read_noise_summary(folder / "noise_parts.txt")
    core = measure.read_flat_cell(os.environ["SIGNOFF_NETLIST"], "core")
    for name, value in measure.noise_shares(parts, core=core).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
