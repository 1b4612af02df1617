import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from measure import MeasureError  # noqa: E402


# F0 TABLES
def test_table_follows_square_root_of_units():
    table = logic.f0_table()
    assert table[19] == 1_000_000
    assert table[0] / table[19] == pytest.approx(math.sqrt(25 / 44), rel=1e-5)
    assert table[63] / table[19] == pytest.approx(math.sqrt(88 / 44), rel=1e-5)
    assert table[64 + 19] / table[19] == pytest.approx(math.sqrt(44.5 / 44), rel=1e-5)


def test_pretrim_scales_every_code():
    low, high = logic.f0_table(-20), logic.f0_table(25)
    assert low[19] == 800_000 and high[19] == 1_250_000
    assert high[40] / low[40] == pytest.approx(1.25 / 0.8, rel=1e-5)


def test_uneven_table_must_stay_monotonic():
    with pytest.raises(ValueError):
        logic.f0_table(0.0, bits=(1, 2, 4, 8, 16, 29), half_unit=0.5)


def test_step_targets_lie_inside_the_step():
    table = logic.f0_table()
    targets = logic.step_targets(table, 31, 4)
    assert targets == sorted(targets)
    assert table[31] < targets[0] and targets[-1] < table[32]


def test_case_file_layout(tmp_path):
    path = tmp_path / "cases.txt"
    logic.write_cases(path, [("one", 3, 2, 1_000_000, list(range(128)))])
    lines = path.read_text().splitlines()
    assert lines[0] == "case one 3 2 1000000"
    assert lines[1].split() == [str(i) for i in range(64)]
    assert lines[2].split() == [str(i) for i in range(64, 128)]


@pytest.mark.parametrize("name, table", [("two words", list(range(128))), ("short", list(range(127)))])
def test_case_file_rejects_bad_cases(tmp_path, name, table):
    with pytest.raises(ValueError):
        logic.write_cases(tmp_path / "cases.txt", [(name, 0, 0, 1_000_000, table)])


# TESTBENCH OUTPUT
def test_parse_output_known_answer():
    figures, lines = logic.parse_output((CASES / "logic_output_good.txt").read_text(), 2)
    assert figures == {"failures": 1, "unknown_outputs": 3}
    assert lines[1].startswith("case stuck_high:")


@pytest.mark.parametrize("name", ["logic_output_missing.txt", "logic_output_garbled.txt", "logic_output_short.txt"])
def test_parse_output_rejects_bad_output(name):
    with pytest.raises(MeasureError):
        logic.parse_output((CASES / name).read_text(), 2)


def test_parse_output_rejects_doubled_figure():
    text = (CASES / "logic_output_good.txt").read_text() + "failures = 0\n"
    with pytest.raises(MeasureError):
        logic.parse_output(text, 2)


# WHOLE BENCH
def test_logic_bench_passes(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/logic.py")], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    assert "failures = 0\n" in result.stdout and "unknown_outputs = 0\n" in result.stdout


def test_testbench_fails_on_short_table(tmp_path):
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(logic.BENCH), str(logic.RTL)], check=True)
    cases = tmp_path / "cases.txt"
    cases.write_text("case short 0 0 1000000\n1 2 3\n")
    result = subprocess.run(["vvp", "-n", str(image), f"+cases={cases}"], capture_output=True, text=True)
    assert result.returncode != 0
