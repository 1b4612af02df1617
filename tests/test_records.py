import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "records"))
import crossings  # noqa: E402
import mismatch  # noqa: E402
import runs  # noqa: E402
import temperature  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# BENCH LOGS
def test_figures_read_from_log():
    figures = runs.read_figures(CASES / "records_run_good.log")
    assert figures == {"offset_mv": 2.60178, "gm_set0_us": 70.0212, "tail_set0_ua": 36.7142}


def test_figure_without_number_fails():
    with pytest.raises(runs.RecordError, match="tail_set0_ua"):
        runs.read_figures(CASES / "records_run_garbled.log")


def test_figure_printed_twice_fails():
    with pytest.raises(runs.RecordError, match="twice"):
        runs.read_figures(CASES / "records_run_twice.log")


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RecordError, match="missing"):
        runs.read_figures(tmp_path / "run.log")


def test_figure_not_printed_fails():
    with pytest.raises(runs.RecordError, match="gm_set1_us"):
        runs.figure(runs.read_figures(CASES / "records_run_good.log"), "gm_set1_us", "draws")


# SEEDS
def test_seed_read_from_deck():
    assert runs.read_seed(CASES / "records_deck_seed.sp") == 17


def test_deck_without_seed_fails():
    with pytest.raises(runs.RecordError, match="0 seeds"):
        runs.read_seed(CASES / "records_deck_noseed.sp")


def sample(folder, seed, log):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f".option seed={seed} method=gear\n")
    (folder / "run.log").write_text(log)
    return folder


def test_sample_draws_join_on_seed(tmp_path):
    offset = sample(tmp_path / "offset/tt_sample_3", 3, "offset_mv = -1.25\n")
    draws_log = "".join(f"{name} = {index + 1}\n" for index, name in enumerate(mismatch.DRAW_NAMES[1:]))
    draws = sample(tmp_path / "draws/tt_sample_3", 3, draws_log)
    seed, values = mismatch.sample_draws(offset, draws)
    assert seed == 3
    assert values["offset_mv"] == -1.25
    assert values["tail_set0_ua"] == 1
    assert values["gm_set64_us"] == len(mismatch.DRAW_NAMES) - 1


def test_sample_draws_with_different_seeds_fail(tmp_path):
    offset = sample(tmp_path / "offset/tt_sample_3", 3, "offset_mv = -1.25\n")
    draws = sample(tmp_path / "draws/tt_sample_3", 4, "")
    with pytest.raises(runs.RecordError, match="different seeds"):
        mismatch.sample_draws(offset, draws)


def test_sample_folders_by_number(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "fast_hot_sample_1", "tt_sample_x"):
        (tmp_path / "spec/offset" / name).mkdir(parents=True)
    assert list(runs.sample_folders(tmp_path, "offset", "tt")) == [2, 10]


# MISS COUNT
def seeds(errors):
    return [{"seed": index + 1, "f0_err_pct": error} for index, error in enumerate(errors)]


@pytest.mark.parametrize("errors", [[0.4, 3.5, -4.0, -1.6], [-1.6, -4.0, 3.5, 0.4]])
def test_misses_counted_worst_first(errors):
    results = seeds(errors)
    assert [row["f0_err_pct"] for row in mismatch.misses(results, mismatch.LIMIT_PCT)] == [-4.0, 3.5]
    assert [row["f0_err_pct"] for row in mismatch.misses(results, mismatch.STRETCH_PCT)] == [-4.0, 3.5, -1.6]


@pytest.mark.parametrize("errors", [[2.9, -2.95], [-2.95, 2.9]])
def test_worst_keeps_its_sign(errors):
    assert mismatch.worst(seeds(errors))["f0_err_pct"] == -2.95
    assert mismatch.misses(seeds(errors), mismatch.LIMIT_PCT) == []


def test_limit_edge_is_met():
    assert mismatch.misses(seeds([3.0, -3.0]), mismatch.LIMIT_PCT) == []


def test_worst_of_nothing_fails():
    with pytest.raises(runs.RecordError):
        mismatch.worst([])


def test_draws_file_without_columns_fails():
    with pytest.raises(runs.RecordError, match="no column"):
        mismatch.read_draws(CASES / "records_draws_garbled.csv")


def test_draws_file_with_a_blank_fails(tmp_path):
    path = tmp_path / "draws.csv"
    runs.write_csv(path, ["corner", "sample", "seed", *mismatch.DRAW_NAMES],
                   [["tt", 1, 1, *([1.0] * (len(mismatch.DRAW_NAMES) - 1)), ""]])
    with pytest.raises(runs.RecordError, match=":2"):
        mismatch.read_draws(path)


# SIGNOFF TABLES
def test_table_rows_and_misses():
    rows = crossings.read_table(CASES / "records_table_good.md")
    assert [row["Worst"] for row in rows] == ["71.2", "0.081", "431"]
    assert [row["Worst"] for row in crossings.unmet(rows)] == ["0.081"]
    assert crossings.unmet(list(reversed(rows)))[0]["Status"] == "missed on the schematic"


def test_garbled_table_fails():
    with pytest.raises(runs.RecordError, match="unreadable row"):
        crossings.read_table(CASES / "records_table_garbled.md")


def test_table_without_header_fails():
    with pytest.raises(runs.RecordError, match="header"):
        crossings.read_table(CASES / "records_run_good.log")


# TEMPERATURE SWEEP
def held_run(out, temperature, f0_khz, printed=None):
    folder = out / "spec/held" / f"tt_code_19.0_half_1.0_temp_{float(temperature)}"
    folder.mkdir(parents=True)
    printed = temperature if printed is None else printed
    (folder / "command.log").write_text(
        f"temp_c = {printed}\ncode = 19\nhalf = 1\nf0_khz = {f0_khz}\nf0_err_pct = {f0_khz / 10 - 100}\n")


def test_sweep_keyed_by_temperature(tmp_path):
    held_run(tmp_path, 85, 964.6)
    held_run(tmp_path, -40, 1045.5)
    found = temperature.sweep_figures(tmp_path)
    assert sorted(found) == [-40.0, 85.0]
    assert found[-40.0]["f0_khz"] == 1045.5
    assert found[85.0]["f0_err_pct"] == pytest.approx(-3.54)


def test_sweep_run_at_wrong_temperature_fails(tmp_path):
    held_run(tmp_path, -40, 1045.5, printed=27)
    with pytest.raises(runs.RecordError, match="ran at"):
        temperature.sweep_figures(tmp_path)


def test_empty_sweep_fails(tmp_path):
    with pytest.raises(runs.RecordError, match="no held runs"):
        temperature.sweep_figures(tmp_path)


# SIGNOFF SIM EXIT
def printout(name):
    return (CASES / f"records_signoff_{name}.txt").read_text()


def test_missed_row_is_no_run_problem():
    assert runs.run_problems(1, printout("missed"), "signoff sim") == []
    assert runs.run_problems(0, printout("met"), "signoff sim") == []


def test_failed_runs_are_problems():
    problems = runs.run_problems(1, printout("failed"), "signoff sim")
    assert any("runs failed" in problem for problem in problems)
    assert any("not measured" in problem for problem in problems)


def test_exit_without_missed_row_is_a_problem():
    assert runs.run_problems(1, printout("met"), "signoff sim") == ["`signoff sim` exited with 1 and no row was missed"]
    assert runs.run_problems(2, printout("missed"), "signoff sim") == ["`signoff sim` exited with 2"]


# SEED DRAWS FOR THE MODEL
def draw_row(offset, base, segments):
    row = {"offset_mv": offset, "gm_set0_us": base}
    row |= {f"gm_set{setting}_us": base + value for setting, value in segments.items()}
    return row


def test_drawn_weights_are_spread_about_the_mean():
    import mismatch_model
    nominal = {1: 3.0, 2: 6.0, 4: 12.0, 8: 24.0, 16: 48.0, 32: 96.0, 64: 1.5}
    high = draw_row(3.5, 72.0, {setting: 1.1 * value for setting, value in nominal.items()})
    low = draw_row(1.5, 68.0, {setting: 0.9 * value for setting, value in nominal.items()})
    for rows in ([high, low], [low, high]):
        draws = mismatch_model.drawn_weights(rows)
        first = draws[rows.index(high)]
        assert first["offset"] == pytest.approx(1.0e-3)
        assert first["base"] == pytest.approx(25 * 72 / 70)
        assert first["bits"] == pytest.approx((1.1, 2.2, 4.4, 8.8, 17.6, 35.2))
        assert first["half_unit"] == pytest.approx(0.55)
        assert draws[rows.index(low)]["offset"] == pytest.approx(-1.0e-3)


def test_one_seed_has_no_spread():
    import mismatch_model
    with pytest.raises(runs.RecordError, match="two seeds"):
        mismatch_model.drawn_weights([draw_row(2.0, 70.0, {s: 1.0 for s in (1, 2, 4, 8, 16, 32, 64)})])


def test_model_seeds_read_and_garbled_fails(tmp_path):
    path = tmp_path / "seeds.csv"
    runs.write_csv(path, ["sample", "seed", "held_code", "held_half", "f0_khz", "f0_err_pct"],
                   [[1, 1, 19, 1, 1004.2, 0.42], [2, 2, 21, 1, 968.0, -3.2]])
    found = mismatch.read_seeds(path, "tt")
    assert [row["held_code"] for row in found] == [19, 21]
    assert [row["f0_err_pct"] for row in mismatch.misses(found, mismatch.LIMIT_PCT)] == [-3.2]
    runs.write_csv(path, ["sample", "seed", "held_code"], [[1, 1, "x"]])
    with pytest.raises(runs.RecordError, match=":2"):
        mismatch.read_seeds(path, "tt")
