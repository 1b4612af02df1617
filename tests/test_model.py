import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import anobiq  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
W0 = 2 * math.pi * 1e6


def centred(c1=15e-12, r=20e3, gm=120e-6, **changes):
    """A corner whose code 19 sits exactly on 1 MHz, with gm exactly proportional to the units."""
    units = anobiq.tail_units(19, 0)
    c2 = gm / (c1 * r * W0 * W0)
    corner = anobiq.Corner(gm_per_unit=((units, gm / units),), c1=c1, c2=c2, r=r, rlead=200, follower_gain=1.0,
                           damping=0.0)
    return replace(corner, **changes)


# TUNING LAW
def test_f0_law_known_answer():
    c1, c2, r = 15e-12, 10e-12, 20e3
    gm = W0 * W0 * c1 * c2 * r
    assert anobiq.f0_hz(gm, c1, c2, r) == pytest.approx(1e6, rel=1e-12)
    assert anobiq.f0_hz(2 * gm, c1, c2, r) == pytest.approx(math.sqrt(2) * 1e6, rel=1e-12)
    assert anobiq.f0_hz(gm, c1, c2, r, follower_gain=0.5) == pytest.approx(1e6 / math.sqrt(2), rel=1e-12)


def test_tail_units_and_span():
    assert anobiq.tail_units(0, 0) == 25
    assert anobiq.tail_units(19, 1) == 44.5
    assert anobiq.tail_units(63, 0) == 88
    low, high, step = anobiq.tuning_figures(centred())
    assert low == pytest.approx(math.sqrt(25 / 44), rel=1e-9)
    assert high == pytest.approx(math.sqrt(88 / 44), rel=1e-9)
    assert step == pytest.approx(100 * (math.sqrt(26 / 25) - 1), rel=1e-9)


def test_bandwidth_known_answer_and_damping_sign():
    c1 = 1 / (2 * math.pi * 20e3 * 500e3)
    assert anobiq.bandwidth_hz(120e-6, c1, 20e3) == pytest.approx(500e3, rel=1e-12)
    wider = anobiq.bandwidth_hz(120e-6, c1, 20e3, damping=200)
    assert wider == pytest.approx(500e3 * (1 + 120e-6 * 200), rel=1e-12)
    assert anobiq.bandwidth_hz(120e-6, c1, 20e3, damping=-200) < 500e3


def test_transimpedance_peaks_at_f0_with_height_r():
    corner = centred()
    frequency = np.logspace(5.5, 6.5, 801)
    magnitude = [abs(anobiq.transimpedance(corner, 44, f)) for f in frequency]
    f0, height = measure.peak(frequency, magnitude)
    assert f0 == pytest.approx(1e6, rel=1e-3)
    assert height == pytest.approx(20e3, rel=2e-3)
    low, high = measure.bandwidth(frequency, magnitude)
    assert high - low == pytest.approx(1 / (2 * math.pi * 15e-12 * 20e3), rel=5e-3)


def test_gm_interpolates_per_unit():
    corner = centred(gm_per_unit=((25, 2e-6), (88, 3e-6)))
    assert corner.gm(25) == pytest.approx(50e-6)
    assert corner.gm(88) == pytest.approx(264e-6)
    assert corner.gm(56.5) == pytest.approx(56.5 * 2.5e-6)


# STAIRCASE AND PHASE DETECTOR
def test_staircase_fundamental_and_harmonics():
    fundamental = 2 * anobiq.tone_coefficient(1)
    assert abs(fundamental) == pytest.approx(9.80e-6, rel=2e-3)
    assert fundamental.imag < 0 and abs(fundamental.real) < 1e-12
    assert abs(anobiq.tone_coefficient(7) / anobiq.tone_coefficient(1)) == pytest.approx(1 / 7, rel=0.02)
    assert abs(anobiq.tone_coefficient(9) / anobiq.tone_coefficient(1)) == pytest.approx(1 / 9, rel=0.02)
    assert abs(anobiq.tone_coefficient(3)) < 0.01 * abs(anobiq.tone_coefficient(1))


def test_harmonics_push_z_up_at_the_strobe():
    corner = centred()
    amplitude, lead = anobiq.fundamental_at_z(corner, 44)
    assert amplitude == pytest.approx(0.196, rel=5e-3)
    assert lead == pytest.approx(0, abs=1e-6)
    harmonic = anobiq.harmonic_voltage(corner, 44)
    assert 2.5e-3 < harmonic < 4.5e-3
    # at 7 and 9 MHz Z is C1's, so twice C1 halves the term
    assert anobiq.harmonic_voltage(centred(c1=30e-12), 44) == pytest.approx(harmonic / 2, rel=0.05)
    assert anobiq.threshold_for_harmonics(corner, 44) == harmonic


def test_search_lands_on_last_code_below_target():
    table = [0.75e6 + 0.01e6 * code for code in anobiq.CODES]
    code, trace = anobiq.search(lambda trial, vote: table[trial] > 1e6)
    assert code == 25
    assert trace[0][0] == 0b100000
    assert [high for _, high in trace] == [3, 0, 0, 3, 3, 0]


def test_search_majority_of_votes():
    code, _ = anobiq.search(lambda trial, vote: vote == 0)
    assert code == 63
    code, _ = anobiq.search(lambda trial, vote: vote != 0)
    assert code == 0


def test_calibration_centres_and_offset_moves_the_right_way():
    corner = centred(threshold=anobiq.threshold_for_harmonics(centred(), 44))
    code, half, f0 = anobiq.calibrate(corner)
    assert (code, half) == (19, 1)
    assert f0 == pytest.approx(1e6 * math.sqrt(44.5 / 44), rel=1e-9)
    higher, _, _ = anobiq.calibrate(corner, offset=+10e-3)
    lower, _, _ = anobiq.calibrate(corner, offset=-10e-3)
    assert lower < code < higher


def test_sampling_delay_and_lag_move_the_right_way():
    corner = centred()
    base, _, _ = anobiq.calibrate(corner)
    late, _, _ = anobiq.calibrate(replace(corner, sampling_delay=5e-9))
    lagging, _, _ = anobiq.calibrate(replace(corner, search_lag=10e-9))
    assert late < base < lagging


def test_weights_reach_the_search():
    corner = centred()
    code, _, _ = anobiq.calibrate(corner)
    heavy, _, _ = anobiq.calibrate(corner, bits=(1, 2, 4, 8, 20, 32))
    assert heavy < code


def test_boost_and_compression():
    assert anobiq.boost_for_compression(0.02) == pytest.approx(1 / 0.98)
    assert anobiq.compression_at(0.01, 0.22, 0.11) == pytest.approx(0.0025)
    with pytest.raises(ValueError):
        anobiq.boost_for_compression(1.2)


def test_noise_terms_known_answers():
    terms = anobiq.noise_terms(centred(temperature=27.0, noise_ota=0.0), 44)
    assert terms["source"] * 1e12 == pytest.approx(0.288, rel=3e-3)
    assert terms["r"] * 1e12 == pytest.approx(0.910, rel=3e-3)
    assert terms["ota"] == 0
    loud = anobiq.noise_terms(centred(noise_ota=50e-9), 44)["ota"]
    assert loud == pytest.approx(2 * anobiq.noise_terms(centred(noise_ota=25e-9), 44)["ota"])


# BENCH READINGS
@pytest.mark.parametrize("first, second, worst", [(1.0, -1.5, -1.5), (-1.5, 1.0, -1.5), (0.4, 0.2, 0.4), (0.2, 0.4, 0.4)])
def test_larger_difference_both_orders(first, second, worst):
    assert model.larger_difference(first, second) == worst


def test_larger_difference_refuses_missing():
    with pytest.raises(ValueError):
        model.larger_difference(None, 1.0)
    with pytest.raises(ValueError):
        model.larger_difference(float("nan"), 1.0)


def test_comparator_terms_known_answer():
    delay, threshold = 4e-9, 2e-3
    boundaries = [(a, delay - math.asin(threshold / a) / W0) for a in (0.2, 0.05)]
    found = model.comparator_terms(boundaries)
    assert found[0] == pytest.approx(delay, rel=0.02)
    assert found[1] == pytest.approx(threshold, rel=0.02)
    swapped = model.comparator_terms(boundaries[::-1])
    assert swapped[1] == pytest.approx(threshold, rel=0.02)


def decisions_wave(pattern, vdd=1.8):
    time = np.linspace(0, model.comparator_strobe(model.COMPARATOR_PERIODS) + 200e-9, 200000)
    out = np.zeros_like(time)
    for index, high in enumerate(pattern):
        start = model.comparator_strobe(index) + 5e-9
        out[(time >= start) & (time < start + 8 * model.cal.CLOCK)] = vdd if high else 0
    return time, out


def test_comparator_boundary_from_decisions():
    turn = 20
    time, out = decisions_wave([i >= turn for i in range(model.COMPARATOR_PERIODS)])
    expected = model.COMPARATOR_START - (turn - 0.5) * model.COMPARATOR_SLIDE
    assert model.boundary_seconds(time, out, 1.8) == pytest.approx(expected)


@pytest.mark.parametrize("pattern", ["swapped", "twice", "never"])
def test_comparator_boundary_refuses_bad_decisions(pattern):
    count = model.COMPARATOR_PERIODS
    decisions = {"swapped": [i < 30 for i in range(count)], "twice": [20 <= i < 40 or i > 60 for i in range(count)],
                 "never": [False] * count}[pattern]
    with pytest.raises(model.BenchError):
        model.boundary_seconds(*decisions_wave(decisions), 1.8)


def test_tone_phasor_known_lead(tmp_path):
    lead = 0.03
    time = np.arange(0, 9e-6, 1e-9)
    edge = model.falling_edge(0)
    z = 0.9 + 0.2 * np.sin(W0 * (time - edge) + lead)
    np.savetxt(tmp_path / "tone_7.txt", np.column_stack([time, z]), header="time v(z)", comments="")
    amplitude, found, *_ = model.tone_phasor(tmp_path, 7, 1.8)
    assert amplitude == pytest.approx(0.2, rel=1e-3)
    assert found == pytest.approx(lead, abs=1e-4)


def test_tone_phasor_refuses_garbled(tmp_path):
    (tmp_path / "tone_7.txt").write_text((CASES / "model_tone_garbled.txt").read_text())
    with pytest.raises(measure.MeasureError):
        model.tone_phasor(tmp_path, 7, 1.8)
    with pytest.raises(measure.MeasureError):
        model.tone_phasor(tmp_path, 8, 1.8)


def test_figures_need_every_name():
    log = (CASES / "model_ota_log.txt").read_text()
    found = model.figures_of(log, ["gm_code0_us", "gm_code19_us"])
    assert found["gm_code19_us"] == pytest.approx(124.26)
    with pytest.raises(model.BenchError):
        model.figures_of(log, ["gm_code63_us"])
    with pytest.raises(model.BenchError):
        model.figures_of("gm_code0_us = nan\n", ["gm_code0_us"])


def test_rest_at_strobe_reads_a_known_harmonic(tmp_path):
    time = np.arange(0, 9e-6, 0.5e-9)
    edge = model.falling_edge(0)
    z = 0.9 + 0.2 * np.sin(W0 * (time - edge)) + 3e-3 * np.cos(7 * W0 * (time - edge))
    np.savetxt(tmp_path / "tone_5.txt", np.column_stack([time, z]), header="time v(z)", comments="")
    _, _, time, z, phasor = model.tone_phasor(tmp_path, 5, 1.8)
    assert model.rest_at_strobe(time, z, phasor, 0.0) == pytest.approx(3e-3, rel=0.02)
    assert model.rest_at_strobe(time, z, phasor, 1 / 14e6) == pytest.approx(-3e-3, rel=0.02)


def test_tone_bits_follow_the_staircase():
    runs = model.tone_bits()
    assert runs[0] == (7, 7)
    assert runs[6] == (0, 5)
    assert runs[7] == (1, 3)
    assert runs[13] == (2, 1)


def test_fit_recovers_a_known_corner():
    truth = centred(damping=150.0, follower_gain=0.999, gm_per_unit=((25, 2.8e-6), (44, 2.82e-6), (88, 2.83e-6)))
    results = {"passives": {"r_ohm": truth.r, "rlead_ohm": 200.0, "c1_mim_f": 8e-12, "c2_mim_f": 10e-12},
               "ota": {"ota_noise_code19_nv": 56.0},
               "follower": {"follower_gain_small_signal": truth.follower_gain, "follower_gain_error_pct": -0.08},
               "noise": {f"noise_{group}_pa": 0.5 for group in ("cf", "follower", "bias", "other")}}
    mixer = 1 / (1 / anobiq.MIXER_R + 2j * math.pi * 1e6 * anobiq.MIXER_C)
    w_input = 500 * np.exp(1.7j)
    for code in model.BLOCK_CODES:
        units = anobiq.tail_units(code, 0)
        results["ota"][f"gm_code{code}_us"] = truth.gm(units) * 1e6
        results[code] = {"f0": anobiq.centre_hz(truth, units), "bw": anobiq.bandwidth_of(truth, units),
                         "w": 1 / (1 / w_input + 1 / mixer)}
    boundaries = [(a, 4e-9 - math.asin(2e-3 / a) / W0) for a in model.COMPARATOR_AMPLITUDES]
    corner, figures = model.fit_corner(results, boundaries, 27.0)
    assert corner.c1 == pytest.approx(truth.c1, rel=1e-6)
    assert corner.c2 == pytest.approx(truth.c2, rel=1e-6)
    assert corner.damping == pytest.approx(150.0, rel=1e-4)
    assert abs(corner.w_impedance - w_input) < 1e-6 * abs(w_input)
    assert corner.threshold == pytest.approx(2e-3, rel=0.02)
    assert figures["loop_lag_ns"] == pytest.approx(50 * truth.c2 * 1e9, rel=1e-4)


def test_adapted_deck_takes_the_corner_netlist(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "/corner/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/corner/cells.spice")
    deck = tmp_path / "bench.sp"
    deck.write_text("bench title\n.include blocks/ota.sp\n.include blocks/bias.sp\nr1 a 0 1k\n.end\n")
    text = model.adapted(deck, {"ota"})
    lines = text.splitlines()
    assert lines[0] == "bench title"
    assert ".include /corner/header.spice" in lines and ".include /corner/cells.spice" in lines
    assert f".include {model.ROOT / 'blocks/ota.sp'}" in lines
    assert not any("bias.sp" in line for line in lines)
