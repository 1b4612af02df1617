import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_calibration_sequence(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests/logic/tb_cal_sar.sv"),
                    str(ROOT / "rtl/cal_sar.sv")], check=True)
    text = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True, timeout=120).stdout
    figures = dict(re.findall(r"(?m)^(failures|unknown_outputs) = (\d+)$", text))
    assert set(figures) == {"failures", "unknown_outputs"}, text[-2000:]
    assert figures == {"failures": "0", "unknown_outputs": "0"}, text[-2000:]
