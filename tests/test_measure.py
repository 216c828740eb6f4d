import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ganlay import measure, tech
from ganlay.measure import MeasureError

CASES = Path(__file__).parent / "cases"
KIT_SPICEINIT = tech.kit_root() / "libs.tech" / "ngspice" / ".spiceinit"
FREQUENCY = 10e6
PERIODS = 8
POINTS = 256


def record(amplitudes, periods=PERIODS, points=POINTS):
    """A record of whole periods with the given peak amplitude at each harmonic, fundamental first."""
    phase = 2 * np.pi * np.arange(periods * points) / points
    return sum(amplitude * np.sin(number * phase + 0.3 * number) for number, amplitude in enumerate(amplitudes, start=1))


def cubic(periods=PERIODS, points=POINTS):
    x = np.sin(2 * np.pi * np.arange(periods * points) / points)
    return x + 0.01 * x ** 2 + 0.004 * x ** 3


def cubic_thd_db():
    # x^2 = (1 - cos 2wt) / 2 and x^3 = (3 sin wt - sin 3wt) / 4
    return 20 * math.log10(math.hypot(0.01 / 2, 0.004 / 4) / (1 + 3 * 0.004 / 4))


def ngspice(deck, folder):
    # the kit's start-up file leaves ngspice on every core
    (folder / ".spiceinit").write_text(KIT_SPICEINIT.read_text() + "\nset num_threads=1\n")
    shutil.copyfile(deck, folder / deck.name)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                            text=True, timeout=120, env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


# harmonics and distortion
def test_harmonics_of_a_hand_made_record():
    amplitudes = [1.0, 0.02, 0.0, 0.003, 0.0, 0.0, 0.0, 0.0, 0.0005]
    assert measure.harmonics(record(amplitudes), PERIODS) == pytest.approx(amplitudes, abs=1e-12)


def test_thd_of_a_cubic():
    assert measure.thd_db(cubic(), PERIODS) == pytest.approx(cubic_thd_db(), abs=1e-9)


def test_thd_of_known_harmonics():
    # sqrt(0.003^2 + 0.004^2) = 0.005 of the fundamental
    assert measure.thd_db(record([2.0, 0.006, 0.0, 0.008]), PERIODS) == pytest.approx(20 * math.log10(0.005), abs=1e-9)


def test_ninth_harmonic_counts_and_tenth_does_not():
    assert measure.thd_db(record([1.0] + [0.0] * 7 + [0.01]), PERIODS) == pytest.approx(-40.0, abs=1e-9)
    assert measure.thd_db(record([1.0] + [0.0] * 8 + [0.01]), PERIODS) < -200


def test_thd_of_a_pure_sine_is_far_down():
    assert measure.thd_db(record([1.0]), PERIODS) < -200


def test_no_fundamental_fails():
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.thd_db(np.zeros(PERIODS * POINTS), PERIODS)


def test_record_length_not_a_power_of_two_fails():
    with pytest.raises(MeasureError, match="power of two"):
        measure.harmonics(record([1.0], periods=6), 6)


def test_harmonic_at_the_nyquist_bin_fails():
    # 8 periods of 8 points: bin 24 of 32 holds, bin 32 does not
    assert len(measure.harmonics(record([1.0], points=8), PERIODS, highest=3)) == 3
    with pytest.raises(MeasureError, match="Nyquist"):
        measure.harmonics(record([1.0], points=8), PERIODS, highest=4)


def test_thd_needs_the_second_harmonic():
    with pytest.raises(MeasureError, match="up to 2"):
        measure.thd_db(record([1.0, 0.1]), PERIODS, highest=1)


def test_non_finite_record_fails():
    samples = record([1.0])
    samples[7] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.thd_db(samples, PERIODS)


# coherent record
def grid(periods=PERIODS, points=POINTS, extra=1):
    return np.arange(periods * points + extra) / (FREQUENCY * points)


def test_record_takes_whole_periods_from_the_grid():
    times = grid()
    values = np.sin(2 * np.pi * FREQUENCY * times)
    samples = measure.coherent_record(times, values, FREQUENCY, PERIODS, POINTS)
    assert len(samples) == PERIODS * POINTS
    assert samples == pytest.approx(values[:-1])


@pytest.mark.parametrize("periods, points", [(6, 256), (8, 255), (0, 256), (8.0, 256)])
def test_counts_that_are_no_power_of_two_fail(periods, points):
    times = grid()
    with pytest.raises(MeasureError, match="power of two"):
        measure.coherent_record(times, np.ones_like(times), FREQUENCY, periods, points)


def test_record_one_sample_short_fails():
    times = grid(extra=-1)
    with pytest.raises(MeasureError, match="fewer than"):
        measure.coherent_record(times, np.ones_like(times), FREQUENCY, PERIODS, POINTS)


def test_step_just_inside_and_just_past_the_tolerance():
    step = 1 / (FREQUENCY * POINTS)
    times = grid()
    times[100:] += 0.5e-4 * step
    measure.coherent_record(times, np.ones_like(times), FREQUENCY, PERIODS, POINTS)
    times[200:] += 1.5e-4 * step
    with pytest.raises(MeasureError, match="apart"):
        measure.coherent_record(times, np.ones_like(times), FREQUENCY, PERIODS, POINTS)


def test_record_at_another_frequency_fails():
    times = grid()
    with pytest.raises(MeasureError, match="apart"):
        measure.coherent_record(times, np.ones_like(times), 2 * FREQUENCY, PERIODS, POINTS)


# against ngspice's fourier
def test_thd_agrees_with_ngspice_fourier_and_by_hand(tmp_path):
    log = ngspice(CASES / "measure_known_harmonics.sp", tmp_path)
    stated = re.search(r"THD:\s*(\S+)\s*%", log)
    assert stated, "ngspice printed no fourier THD"
    fourier = 20 * math.log10(float(stated.group(1)) / 100)
    columns = measure.read_columns(tmp_path / "known_harmonics.txt", ["time", "v(out)"])
    ours = measure.thd_db(measure.coherent_record(columns["time"], columns["v(out)"], FREQUENCY, PERIODS, POINTS), PERIODS)
    assert ours == pytest.approx(fourier, abs=0.02)
    assert ours == pytest.approx(cubic_thd_db(), abs=0.02)


# settling
def exponential(tau, final, start, stop=3e-6, count=3001):
    times = np.linspace(0, stop, count)
    return times, final + (start - final) * np.exp(-times / tau)


def test_differential_settling_of_a_known_exponential():
    tau, final = 50e-9, 0.08
    times, diff = exponential(tau, final, 0.0)
    cm = np.full_like(times, 2.0)
    result = measure.settling(times, diff, cm, final, 2.0, 0.2, 0.01)
    # inside 0.2 dB once exp(-t / tau) < 1 - 10^(-0.2 / 20)
    assert result.time == pytest.approx(tau * math.log(1 / (1 - 10 ** (-0.01))), abs=0.5e-9)
    assert result.settled


def test_common_mode_settling_of_a_known_exponential():
    tau, final = 80e-9, 2.2
    times, cm = exponential(tau, final, 3.0)
    diff = np.full_like(times, 0.05)
    result = measure.settling(times, diff, cm, 0.05, final, 0.2, 0.01)
    assert result.time == pytest.approx(tau * math.log(0.8 / 0.01), abs=0.5e-9)


@pytest.mark.parametrize("diff_tau, cm_tau", [(100e-9, 40e-9), (40e-9, 100e-9)])
def test_the_later_band_sets_the_time_in_either_order(diff_tau, cm_tau):
    times, diff = exponential(diff_tau, 0.08, 0.0)
    _, cm = exponential(cm_tau, 2.2, 3.0)
    result = measure.settling(times, diff, cm, 0.08, 2.2, 0.2, 0.01)
    later = max(diff_tau * math.log(1 / (1 - 10 ** (-0.01))), cm_tau * math.log(0.8 / 0.01))
    assert result.time == pytest.approx(later, abs=0.5e-9)


def test_time_is_counted_from_start():
    times, diff = exponential(50e-9, 0.08, 0.0)
    cm = np.full_like(times, 2.0)
    whole = measure.settling(times, diff, cm, 0.08, 2.0, 0.2, 0.01).time
    assert measure.settling(times, diff, cm, 0.08, 2.0, 0.2, 0.01, start=10e-9).time == pytest.approx(whole - 10e-9)


@pytest.mark.parametrize("error_db, settled", [(0.19, True), (0.21, False)])
def test_differential_band_just_inside_and_just_past(error_db, settled):
    times = np.linspace(0, 3e-6, 301)
    diff = np.full_like(times, 0.08 * 10 ** (error_db / 20))
    result = measure.settling(times, diff, np.full_like(times, 2.0), 0.08, 2.0, 0.2, 0.01)
    assert result.settled == settled
    assert result.diff_db == pytest.approx(error_db)


@pytest.mark.parametrize("error_v, settled", [(0.0095, True), (-0.0105, False), (0.0105, False)])
def test_common_mode_band_just_inside_and_just_past(error_v, settled):
    times = np.linspace(0, 3e-6, 301)
    result = measure.settling(times, np.full_like(times, 0.08), np.full_like(times, 2.0 + error_v), 0.08, 2.0, 0.2, 0.01)
    assert result.settled == settled


def test_output_of_the_wrong_sign_is_outside():
    times = np.linspace(0, 3e-6, 301)
    diff = np.full_like(times, 0.08)
    diff[-5:] = -0.08
    assert not measure.settling(times, diff, np.full_like(times, 2.0), 0.08, 2.0, 0.2, 0.01).settled


def test_entering_the_band_inside_the_last_tenth_is_unsettled():
    times = np.linspace(0, 3e-6, 3001)
    diff = np.where(times < 2.8e-6, 0.07, 0.08)
    result = measure.settling(times, diff, np.full_like(times, 2.0), 0.08, 2.0, 0.2, 0.01)
    assert not result.settled
    assert result.time == pytest.approx(2.8e-6, abs=1.5e-9)


def test_slow_common_mode_tail_is_unsettled():
    # 30 mV decaying with 3 us is still 11 mV off at 3 us
    times, cm = exponential(3e-6, 2.2, 2.23)
    result = measure.settling(times, np.full_like(times, 0.08), cm, 0.08, 2.2, 0.2, 0.01)
    assert not result.settled and result.cm_v > 0.01


def test_leaving_the_band_late_is_found():
    times = np.linspace(0, 3e-6, 3001)
    diff = np.full_like(times, 0.08)
    diff[1500] = 0.07
    result = measure.settling(times, diff, np.full_like(times, 2.0), 0.08, 2.0, 0.2, 0.01)
    assert result.settled
    assert 1.5e-6 < result.time < 1.501e-6


@pytest.mark.parametrize("change, message", [
    (lambda times, diff, cm: (times, diff[:-1], cm), "as many"),
    (lambda times, diff, cm: (times[::-1], diff, cm), "do not rise"),
    (lambda times, diff, cm: (times, np.where(times > 1e-6, np.nan, diff), cm), "not finite"),
    (lambda times, diff, cm: (times[:1], diff[:1], cm[:1]), "two samples"),
])
def test_garbled_waveform_fails(change, message):
    times = np.linspace(0, 3e-6, 301)
    waveform = change(times, np.full_like(times, 0.08), np.full_like(times, 2.0))
    with pytest.raises(MeasureError, match=message):
        measure.settling(*waveform, 0.08, 2.0, 0.2, 0.01)


@pytest.mark.parametrize("final_diff, final_cm", [(0.0, 2.0), (math.nan, 2.0), (0.08, math.inf)])
def test_final_values_that_bound_no_band_fail(final_diff, final_cm):
    times = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="cannot bound"):
        measure.settling(times, np.full_like(times, 0.08), np.full_like(times, 2.0), final_diff, final_cm, 0.2, 0.01)


def test_start_outside_the_run_fails():
    times = np.linspace(0, 3e-6, 301)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.settling(times, np.full_like(times, 0.08), np.full_like(times, 2.0), 0.08, 2.0, 0.2, 0.01, start=3e-6)


# start of a run
@pytest.mark.parametrize("diff_error, cm_error, passes", [
    (0.9e-3, 0, True), (1.1e-3, 0, False), (-1.1e-3, 0, False),
    (0, 0.9e-3, True), (0, 1.1e-3, False), (0, -1.1e-3, False),
])
def test_first_sample_just_inside_and_just_past_the_start_values(diff_error, cm_error, passes):
    diff, cm = np.array([diff_error, 0.08]), np.array([3.3 + cm_error, 2.9])
    if passes:
        measure.check_start(diff, cm, 0.0, 3.3, 1e-3)
    else:
        with pytest.raises(MeasureError, match="differential output" if diff_error else "common mode"):
            measure.check_start(diff, cm, 0.0, 3.3, 1e-3)


def test_only_the_first_sample_is_held_to_the_start_values():
    measure.check_start(np.array([0.0, 0.5, -0.5]), np.array([3.3, 1.0, 2.0]), 0.0, 3.3, 1e-3)


@pytest.mark.parametrize("diff, cm, start_diff, start_cm, tolerance", [
    ([], [3.3], 0.0, 3.3, 1e-3),
    ([math.nan], [3.3], 0.0, 3.3, 1e-3),
    ([0.0], [3.3], 0.0, math.nan, 1e-3),
    ([0.0], [3.3], 0.0, 3.3, 0.0),
])
def test_start_that_cannot_be_compared_fails(diff, cm, start_diff, start_cm, tolerance):
    with pytest.raises(MeasureError, match="cannot be compared"):
        measure.check_start(np.array(diff, float), np.array(cm, float), start_diff, start_cm, tolerance)


# files and logs
def test_columns_by_header_name():
    columns = measure.read_columns(CASES / "measure_one_output_wrdata.txt", ["time", "V(OUTP)"])
    assert list(columns["V(OUTP)"]) == [1.65, 1.66]


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        measure.read_columns(tmp_path / "thd_plain_1.txt", ["time"])


@pytest.mark.parametrize("name, message", [
    ("measure_garbled_wrdata.txt", "not numbers"),
    ("measure_short_wrdata.txt", "1 values for 3 columns|2 values for 3 columns"),
    ("measure_nan_wrdata.txt", "not finite"),
    ("measure_one_output_wrdata.txt", "no column v\\(outn\\)"),
])
def test_garbled_data_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_columns(CASES / name, ["time", "v(outp)", "v(outn)"])


def test_header_alone_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text(" time v(outp) v(outn)\n")
    with pytest.raises(MeasureError, match="no data"):
        measure.read_columns(path, ["time"])


def test_fallback_note_of_a_real_run_is_found(tmp_path):
    notes = measure.fallbacks(ngspice(CASES / "measure_gmin_fallback.sp", tmp_path))
    assert notes and "gmin stepping" in notes[0]


@pytest.mark.parametrize("line", ["Note: Starting source stepping", "Note: Starting true gmin stepping", "Note: Transient op started"])
def test_each_fallback_note_is_found(line):
    assert measure.fallbacks(f"No. of Data Rows : 1\n{line}\nidd_ua = 150\n") == [line]


def test_log_without_fallback_has_no_note():
    assert measure.fallbacks("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\nidd_ua = 150\n") == []


def test_run_folder_must_be_set(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.run_folder()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "absent"))
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        measure.run_folder()


def test_missing_run_log_fails(tmp_path):
    with pytest.raises(MeasureError, match="log not found"):
        measure.run_log(tmp_path)
