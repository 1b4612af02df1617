import math
from pathlib import Path

import numpy as np
import pytest

import measure

CASES = Path(__file__).resolve().parent / "cases"


def band_pass(frequency, f0=1e6, bandwidth=490e3, peak=20e3):
    """|Vz/Iin| of the filter's transfer function, whose peak is exactly f0 and height exactly R."""
    s = 2j * math.pi * frequency
    w0, wb = 2 * math.pi * f0, 2 * math.pi * bandwidth
    return np.abs(peak * wb * s / (s * s + wb * s + w0 * w0))


# FREQUENCY RESPONSE
@pytest.mark.parametrize("f0", [0.8e6, 1.0e6, 1.23e6])
def test_peak_finds_centre_and_height(f0):
    frequency = np.logspace(5, 7, 401)
    centre, height = measure.peak(frequency, band_pass(frequency, f0=f0))
    assert centre == pytest.approx(f0, rel=2e-4)
    assert height == pytest.approx(20e3, rel=1e-4)


def test_bandwidth_of_known_filter():
    frequency = np.logspace(5, 7, 401)
    low, high = measure.bandwidth(frequency, band_pass(frequency, bandwidth=490e3))
    assert high - low == pytest.approx(490e3, rel=2e-3)
    assert low < 1e6 < high
    assert low * high == pytest.approx(1e12, rel=2e-3)


def test_bandwidth_tells_wide_from_narrow():
    frequency = np.logspace(5, 7, 401)
    narrow = measure.bandwidth(frequency, band_pass(frequency, bandwidth=380e3))
    wide = measure.bandwidth(frequency, band_pass(frequency, bandwidth=660e3))
    assert narrow[1] - narrow[0] == pytest.approx(380e3, rel=2e-3)
    assert wide[1] - wide[0] == pytest.approx(660e3, rel=2e-3)


def test_peak_at_sweep_end_fails():
    frequency = np.logspace(5, 6, 50)
    with pytest.raises(measure.MeasureError):
        measure.peak(frequency, frequency)


def test_bandwidth_needs_both_edges():
    frequency = np.logspace(5.9, 6.1, 50)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(frequency, band_pass(frequency))


def test_falling_frequencies_fail():
    frequency = np.logspace(7, 5, 101)
    with pytest.raises(measure.MeasureError):
        measure.peak(frequency, band_pass(frequency))


# SPREAD OVER CODES
def test_code_spread_of_known_bandwidths():
    frequency = np.logspace(5, 7, 401)
    widths = {code: measure.bandwidth(frequency, band_pass(frequency, bandwidth=bw))
              for code, bw in ((0, 470e3), (19, 490e3), (63, 520e3))}
    width = {code: high - low for code, (low, high) in widths.items()}
    spread = measure.code_spread_percent(width[19], [width[0], width[63]])
    assert spread == pytest.approx(100 * (520 / 490 - 1), rel=5e-3)


def test_code_spread_keeps_the_sign_of_the_worse_end():
    assert measure.code_spread_percent(500, [450, 520]) == pytest.approx(-10.0)
    assert measure.code_spread_percent(500, [520, 450]) == pytest.approx(-10.0)
    assert measure.code_spread_percent(500, [480, 560]) == pytest.approx(12.0)
    assert measure.code_spread_percent(500, [560, 480]) == pytest.approx(12.0)


@pytest.mark.parametrize("reference, others", [(500, []), (None, [490]), (500, [None]), (0, [490]),
                                                (500, [float("nan")]), (500, ["wide"])])
def test_code_spread_refuses_missing_or_garbled_values(reference, others):
    with pytest.raises(measure.MeasureError):
        measure.code_spread_percent(reference, others)


# DISTORTION
def test_thd_of_known_harmonics():
    time = np.sort(np.random.default_rng(7).uniform(0, 12e-6, 6000))
    wave = (0.1 * np.sin(2 * math.pi * 1e6 * time) + 0.0005 * np.sin(2 * math.pi * 2e6 * time + 0.3)
            + 0.001 * np.cos(2 * math.pi * 3e6 * time) + 0.9)
    assert measure.thd_percent(time, wave, 1e6, periods=10) == pytest.approx(math.hypot(0.5, 1.0), rel=2e-2)
    amplitudes = measure.harmonics(time, wave, 1e6, count=3, periods=10)
    assert amplitudes[0] == pytest.approx(0.1, rel=1e-3)
    assert amplitudes[1] == pytest.approx(0.0005, rel=3e-2)
    assert amplitudes[2] == pytest.approx(0.001, rel=3e-2)


def test_thd_of_pure_sine_is_small():
    time = np.linspace(0, 10e-6, 20001)
    assert measure.thd_percent(time, np.sin(2 * math.pi * 1e6 * time), 1e6) < 1e-3


def test_thd_needs_enough_periods():
    time = np.linspace(0, 2e-6, 1001)
    with pytest.raises(measure.MeasureError):
        measure.thd_percent(time, np.sin(2 * math.pi * 1e6 * time), 1e6, periods=10)


# SETTLING AND EDGES
def test_settle_time_of_exponential():
    time = np.linspace(0, 50e-6, 50001)
    wave = 1.0 - 0.5 * np.exp(-time / 2e-6)
    expected = 2e-6 * math.log(0.5 / 2e-3)
    assert measure.settle_time(time, wave, 2e-3) == pytest.approx(expected, rel=1e-3)
    assert measure.settle_time(time, wave, 2e-3, start=5e-6) == pytest.approx(expected - 5e-6, rel=1e-3)


def test_settle_time_sees_late_disturbance():
    time = np.linspace(0, 20e-6, 20001)
    wave = np.where((time > 12e-6) & (time < 13e-6), 0.01, 0.0)
    assert measure.settle_time(time, wave, 2e-3) == pytest.approx(13e-6, abs=2e-9)


def test_settle_time_fails_while_moving():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, np.sin(2 * math.pi * 3.3e6 * time), 1e-3)


def test_crossing_time_tells_edges_apart():
    time = np.linspace(0, 4e-6, 4001)
    wave = np.where(time < 1e-6, 1.8, np.where(time < 3e-6, 0.0, 1.8))
    assert measure.crossing_time(time, wave, 0.9, rising=False) == pytest.approx(1e-6, abs=2e-9)
    assert measure.crossing_time(time, wave, 0.9, rising=True) == pytest.approx(3e-6, abs=2e-9)
    with pytest.raises(measure.MeasureError):
        measure.crossing_time(time, wave, 0.9, rising=True, after=3.5e-6)


# DIGITAL AND SUPPLY
def test_code_reads_bit_zero_first():
    assert measure.code_from_levels([1.8, 0, 0, 0, 0, 1.8], 1.8) == 33
    assert measure.code_from_levels([0, 0, 0, 0, 0, 1.8], 1.8) == 32
    assert measure.code_from_levels([1.8, 1.8, 0, 0, 1.8, 0], 1.8) == 19


def test_code_refuses_midlevel():
    with pytest.raises(measure.MeasureError):
        measure.code_from_levels([1.8, 0.9], 1.8)


def test_supply_current_sign_and_window():
    time = np.linspace(0, 10e-6, 1001)
    current = np.where(time < 5e-6, -300e-6, -120e-6)
    assert measure.mean_supply_current(time, current, 6e-6, 10e-6) == pytest.approx(120e-6, rel=1e-6)
    assert measure.mean_supply_current(time, current, 0, 4e-6) == pytest.approx(300e-6, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.mean_supply_current(time, current, 9e-6, 8e-6)


# READING
def test_read_wrdata_good():
    data = measure.read_wrdata(CASES / "response_good.txt", ["frequency", "zt"])
    assert data["zt"][3] == 2.0e4
    assert measure.peak(data["frequency"], data["zt"])[0] == pytest.approx(1e6, rel=0.1)


@pytest.mark.parametrize("name", ["response_garbled.txt", "response_short_row.txt", "no_such_file.txt"])
def test_read_wrdata_refuses_bad_files(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["frequency", "zt"])


def test_read_wrdata_refuses_missing_column():
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / "response_good.txt", ["frequency", "v(z)"])


# FOLLOWER GAIN
def follower_waves(gain, phase_deg, third=0.0, amplitude=0.58, periods=13):
    time = np.sort(np.random.default_rng(11).uniform(0, periods * 1e-6, 200 * periods))
    angle = 2 * math.pi * 1e6 * time
    drive = 0.9 + amplitude * np.sin(angle)
    response = 0.9 + gain * amplitude * np.sin(angle + math.radians(phase_deg)) + third * np.sin(3 * angle)
    return time, drive, response


def test_gain_error_of_known_gain():
    time, drive, response = follower_waves(0.99, -2.0, third=0.004)
    error = measure.gain_error_percent(time, drive, response, 1e6, 0.995, periods=8)
    assert error == pytest.approx(100 * (0.99 / 0.995 - 1), abs=2e-3)


def test_gain_error_sign_follows_the_response():
    time, drive, response = follower_waves(1.004, 0.0)
    assert measure.gain_error_percent(time, drive, response, 1e6, 1.0, periods=8) == pytest.approx(0.4, abs=2e-3)
    assert measure.gain_error_percent(time, response, drive, 1e6, 1.0, periods=8) == pytest.approx(-0.398, abs=2e-3)


def test_fundamental_phasor_of_sine_and_cosine():
    time = np.linspace(0, 5e-6, 5001)
    sine = measure.fundamental_phasor(time, 0.3 * np.sin(2 * math.pi * 1e6 * time), 1e6, periods=4)
    cosine = measure.fundamental_phasor(time, 0.3 * np.cos(2 * math.pi * 1e6 * time), 1e6, periods=4)
    assert sine == pytest.approx(-0.3j, abs=1e-5)
    assert cosine == pytest.approx(0.3, abs=1e-5)


def test_gain_error_refuses_bad_reference_and_flat_drive():
    time, drive, response = follower_waves(1.0, 0.0)
    for reference in (0.0, -1.0, float("nan")):
        with pytest.raises(measure.MeasureError):
            measure.gain_error_percent(time, drive, response, 1e6, reference, periods=8)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_percent(time, np.full_like(time, 0.9), response, 1e6, 1.0, periods=8)


def test_gain_error_needs_the_periods():
    time, drive, response = follower_waves(1.0, 0.0, periods=5)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_percent(time, drive, response, 1e6, 1.0, periods=8)


def test_gain_error_refuses_a_broken_wave():
    time, drive, response = follower_waves(1.0, 0.0)
    response[100] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.gain_error_percent(time, drive, response, 1e6, 1.0, periods=8)


@pytest.mark.parametrize("name", ["follower_garbled.txt", "follower_missing_column.txt"])
def test_follower_wave_files_that_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["time", "v(y)", "v(x)"])


# NOISE SUMMARY
def test_noise_shares_of_known_summary():
    shares = measure.noise_shares(measure.read_noise_summary(CASES / "noise_summary_good.txt"))
    expected = {"noise_pa": 2.9428, "noise_ota_pa": 2.5, "noise_cf_pa": 1.0, "noise_follower_pa": 0.5,
                "noise_bias_pa": 0.5, "noise_r_pa": 0.9, "noise_source_pa": 0.3, "noise_other_pa": 0.1}
    assert shares == pytest.approx(expected, rel=1e-4)


def test_noise_parts_are_not_counted_twice():
    summary = measure.read_noise_summary(CASES / "noise_summary_good.txt")
    assert set(summary["elements"]) == {
        "xdut.xcore.xota.xna_base_1.msky130_fd_pr__nfet_01v8", "xdut.xcore.xota.xrsa_base.rbody",
        "xdut.xcore.xota.xrsa_base.rhead", "xdut.xcore.xftfn.xcf.xmpz.msky130_fd_pr__pfet_01v8",
        "xdut.xcore.xftfn.xvf.xmn1.msky130_fd_pr__nfet_01v8", "xdut.xtail.xref.xmin.msky130_fd_pr__nfet_01v8",
        "xdut.xbias.xrf1.rbody", "xdut.xcore.xr.rbody", "rmix", "rsup"}


def test_noise_summary_that_does_not_add_up_fails(tmp_path):
    text = (CASES / "noise_summary_good.txt").read_text()
    path = tmp_path / "noise_parts.txt"
    path.write_text(text.replace("onoise_spectrum = 5.8855755878e-08", "onoise_spectrum = 1.1771151176e-07"))
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(measure.read_noise_summary(path))


def test_noise_summary_without_total_fails(tmp_path):
    text = (CASES / "noise_summary_good.txt").read_text()
    path = tmp_path / "noise_parts.txt"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("onoise_spectrum")))
    with pytest.raises(measure.MeasureError):
        measure.read_noise_summary(path)


def test_garbled_or_missing_noise_summary_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_noise_summary(CASES / "noise_summary_garbled.txt")
    with pytest.raises(measure.MeasureError):
        measure.read_noise_summary(tmp_path / "absent.txt")


def test_extracted_core_devices_take_their_nets_block():
    devices, ports = measure.read_flat_cell(CASES / "extracted_core_small.spice", "core")
    groups = measure.extracted_groups(devices, ports)
    assert groups == {"x0": "ota", "x1": "ota", "x2": "ota", "x3": "r", "x4": "r", "x5": "follower",
                      "x6": "cf", "x7": "follower", "x8": "follower", "x9": "other"}


def test_noise_shares_on_extracted_core():
    core = measure.read_flat_cell(CASES / "extracted_core_small.spice", "core")
    summary = measure.read_noise_summary(CASES / "noise_summary_extracted.txt")
    shares = measure.noise_shares(summary, core=core)
    expected = {"noise_pa": 1.30096, "noise_ota_pa": 0.65, "noise_cf_pa": 0.8, "noise_follower_pa": 0.5,
                "noise_bias_pa": 0.0, "noise_r_pa": 0.5, "noise_source_pa": 0.3, "noise_other_pa": 0.2}
    assert shares == pytest.approx(expected, rel=1e-4, abs=1e-9)


def test_extracted_element_missing_from_netlist_fails(tmp_path):
    text = (CASES / "extracted_core_small.spice").read_text()
    path = tmp_path / "core.spice"
    path.write_text("\n".join(line for line in text.splitlines() if not line.startswith("X6 ")))
    summary = measure.read_noise_summary(CASES / "noise_summary_extracted.txt")
    with pytest.raises(measure.MeasureError):
        measure.noise_shares(summary, core=measure.read_flat_cell(path, "core"))


def test_schematic_core_is_not_read_as_flat(tmp_path):
    path = tmp_path / "core.sp"
    path.write_text(".subckt core W Z VDD VSS\nxftfn Y X W Z VDD VSS ftfn\n.ends\n")
    assert measure.read_flat_cell(path, "core") is None
    with pytest.raises(measure.MeasureError):
        measure.read_flat_cell(path, "other_cell")
