import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import waveform  # noqa: E402

TONE = 13.56e6
LSB = 1.5 / 1024


def ripple_record(amplitude, phase, periods=40.3, step=1e-9):
    times = np.arange(0, periods / TONE, step)
    values = 1.5 + 2e-3 * times / times[-1] + amplitude * np.cos(2 * np.pi * TONE * times + phase)
    return times, values


def test_tone_amplitude_and_phase():
    times, values = ripple_record(0.3e-3, 0.7)
    found = waveform.tone(times, values, TONE)
    assert abs(found) == pytest.approx(0.3e-3, rel=1e-6)
    assert math.atan2(found.imag, found.real) == pytest.approx(0.7, abs=1e-6)


def test_tone_sign_shows_in_phase():
    times, values = ripple_record(-0.3e-3, 0.7)
    found = waveform.tone(times, values, TONE)
    assert abs(found) == pytest.approx(0.3e-3, rel=1e-6)
    assert math.atan2(found.imag, found.real) == pytest.approx(0.7 - math.pi, abs=1e-6)


def test_tone_barely_sees_a_larger_harmonic():
    # the drift term takes up a little of the harmonic, so the bound is loose
    times = np.arange(0, 50 / TONE, 1 / (TONE * 64))
    values = 0.2e-3 * np.sin(2 * np.pi * TONE * times) + 1e-3 * np.sin(4 * np.pi * TONE * times)
    assert abs(waveform.tone(times, values, TONE)) == pytest.approx(0.2e-3, rel=2e-3)


def test_rejection_of_known_ratio():
    times, rail = ripple_record(50e-3, 0.0)
    _, output = ripple_record(0.25e-3, 1.0)
    assert waveform.rejection_db(times, rail, output, TONE) == pytest.approx(46.0206, abs=1e-3)


def test_rejection_falls_6_db_when_the_output_doubles():
    times, rail = ripple_record(50e-3, 0.0)
    _, output = ripple_record(0.5e-3, 1.0)
    assert waveform.rejection_db(times, rail, output, TONE) == pytest.approx(40.0, abs=1e-3)


def test_tone_refuses_a_short_record():
    times = np.arange(0, 1 / TONE, 1e-9)
    with pytest.raises(waveform.RecordError):
        waveform.tone(times, np.ones_like(times), TONE)


def test_tone_refuses_unequal_lengths():
    times, values = ripple_record(1e-3, 0.0)
    with pytest.raises(waveform.RecordError):
        waveform.tone(times, values[:-1], TONE)


def test_tone_refuses_nan():
    times, values = ripple_record(1e-3, 0.0)
    values[10] = np.nan
    with pytest.raises(waveform.RecordError):
        waveform.tone(times, values, TONE)


def test_worst_deviation_picks_the_larger_in_both_orders():
    mean = 1.5
    first = [mean, mean + 2e-4, mean - 3e-4]
    second = [mean, mean - 3e-4, mean + 2e-4]
    assert waveform.worst_deviation(first, mean) == (2, pytest.approx(-3e-4))
    assert waveform.worst_deviation(second, mean) == (1, pytest.approx(-3e-4))
    third = [mean + 3e-4, mean - 2e-4]
    fourth = [mean - 2e-4, mean + 3e-4]
    assert waveform.worst_deviation(third, mean) == (0, pytest.approx(3e-4))
    assert waveform.worst_deviation(fourth, mean) == (1, pytest.approx(3e-4))


def test_error_in_lsb():
    mean = 1.5
    assert waveform.error_lsb([mean, mean + LSB / 2, mean - LSB / 4], mean) == pytest.approx(0.5, rel=1e-9)
    assert waveform.error_lsb([mean, mean - LSB, mean + LSB / 4], mean) == pytest.approx(1.0, rel=1e-9)


def test_worst_deviation_refuses_no_samples_and_nan():
    with pytest.raises(waveform.RecordError):
        waveform.worst_deviation([], 1.5)
    with pytest.raises(waveform.RecordError):
        waveform.worst_deviation([1.5, float("nan")], 1.5)


def step_record(scale, start=2e-6, stop=12e-6, step=1e-9):
    times = np.arange(0, stop + step / 2, step)
    after = np.clip(times - start, 0, None)
    response = -1e-3 * np.exp(-after / 1e-6) * np.sin(after / 0.3e-6) * (times >= start)
    return times, 1.5 + scale * response


def test_step_misfit_of_equal_records_is_zero():
    times, values = step_record(1.0)
    assert waveform.step_misfit(times, values, times, values, 2e-6, 12e-6) == pytest.approx(0, abs=1e-12)


def test_step_misfit_catches_double_and_swapped_sign():
    times, reference = step_record(1.0)
    _, double = step_record(2.0)
    _, swapped = step_record(-1.0)
    assert waveform.step_misfit(times, double, times, reference, 2e-6, 12e-6) == pytest.approx(1.0, rel=1e-6)
    assert waveform.step_misfit(times, swapped, times, reference, 2e-6, 12e-6) == pytest.approx(2.0, rel=1e-6)


def test_step_misfit_ignores_each_records_own_level():
    times, reference = step_record(1.0)
    assert waveform.step_misfit(times, reference + 1e-3, times, reference, 2e-6, 12e-6) == pytest.approx(0, abs=1e-9)


def test_step_misfit_refuses_a_short_record():
    times, values = step_record(1.0, stop=8e-6)
    with pytest.raises(waveform.RecordError):
        waveform.step_misfit(times, values, times, values, 2e-6, 12e-6)


def test_read_columns(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("1 2.5\n\n3 -4e-3\n")
    table = waveform.read_columns(path, 2)
    assert table.tolist() == [[1.0, 2.5], [3.0, -4e-3]]


@pytest.mark.parametrize("text", ["1 2\n3\n", "1 2\n3 abc\n", "1 nan\n", "", "\n\n"])
def test_read_columns_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "record.txt"
    path.write_text(text)
    with pytest.raises(waveform.RecordError):
        waveform.read_columns(path, 2)


def test_read_columns_refuses_a_missing_file(tmp_path):
    with pytest.raises(waveform.RecordError):
        waveform.read_columns(tmp_path / "absent.txt", 2)


def test_read_wrdata_complex(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 10 1 2 10 3 4\n 20 5 6 20 7 8\n")
    scale, (first, second) = waveform.read_wrdata(path, 2, complex_values=True)
    assert scale.tolist() == [10, 20]
    assert first.tolist() == [1 + 2j, 5 + 6j]
    assert second.tolist() == [3 + 4j, 7 + 8j]


def test_read_wrdata_refuses_a_scale_that_differs(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" 10 1 2 11 3 4\n")
    with pytest.raises(waveform.RecordError):
        waveform.read_wrdata(path, 2, complex_values=True)


def test_read_decisions(tmp_path):
    path = tmp_path / "decisions.txt"
    path.write_text("100.0 1.5001\n200.0 1.4998\nmean 1.5000 1000\n")
    times, values, mean = waveform.read_decisions(path)
    assert times.tolist() == [100.0, 200.0]
    assert values.tolist() == [1.5001, 1.4998]
    assert mean == 1.5


@pytest.mark.parametrize("text", [
    "100.0 1.5001\n",
    "100.0 1.5001\nmean 1.5\n",
    "100.0 1.5001\nmean abc 10\n",
    "100.0 1.5001\nmean 1.5 0\n",
    "mean 1.5 10\n",
    "100.0 1.5x01\nmean 1.5 10\n",
])
def test_read_decisions_refuses_garbled_files(tmp_path, text):
    path = tmp_path / "decisions.txt"
    path.write_text(text)
    with pytest.raises(waveform.RecordError):
        waveform.read_decisions(path)
