"""Measurements on simulated records, which refuse missing, garbled or too short input."""

import math
import pathlib

import numpy as np


class RecordError(Exception):
    pass


def _rows(lines, columns, source):
    rows = []
    for number, line in lines:
        fields = line.split()
        if not fields:
            continue
        if len(fields) != columns:
            raise RecordError("%s line %d has %d fields, not %d" % (source, number, len(fields), columns))
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise RecordError("%s line %d is not numeric" % (source, number)) from None
        if not all(math.isfinite(value) for value in values):
            raise RecordError("%s line %d holds a value that is not finite" % (source, number))
        rows.append(values)
    if not rows:
        raise RecordError("%s holds no data" % source)
    return np.array(rows)


def _lines(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise RecordError("%s is missing" % path)
    return list(enumerate(path.read_text().splitlines(), 1))


def read_columns(path, columns):
    """Rows of exactly columns numbers, one row a line."""
    return _rows(_lines(path), columns, path)


def read_wrdata(path, vectors, complex_values=False):
    """Scale and vectors of an ngspice wrdata file, which repeats the scale before each vector."""
    width = 3 if complex_values else 2
    table = read_columns(path, vectors * width)
    scale = table[:, 0]
    out = []
    for index in range(vectors):
        block = table[:, index * width:(index + 1) * width]
        if not np.allclose(block[:, 0], scale, rtol=1e-9, atol=0):
            raise RecordError("%s: the scale of vector %d differs from the first" % (path, index + 1))
        out.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return scale, out


def read_decisions(path):
    """VREF at each bit decision and the record's mean, as the model's long record writes them."""
    lines = [(number, line) for number, line in _lines(path) if line.strip()]
    if not lines:
        raise RecordError("%s is empty" % path)
    last = lines[-1][1].split()
    if len(last) != 3 or last[0] != "mean":
        raise RecordError("%s does not end with the record's mean" % path)
    try:
        mean = float(last[1])
        count = int(last[2])
    except ValueError:
        raise RecordError("%s has a garbled mean line" % path) from None
    if not math.isfinite(mean) or count < 1:
        raise RecordError("%s has no valid mean" % path)
    table = _rows(lines[:-1], 2, path)
    return table[:, 0], table[:, 1], mean


def tone(times, values, frequency):
    """Complex peak amplitude of one tone, fitted with an offset and a drift.

    The least-squares fit against a cosine and a sine is the correlation with
    the tone, made exact for a window that holds no whole number of periods.
    """
    t = np.asarray(times, dtype=float)
    v = np.asarray(values, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise RecordError("times and values differ in length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise RecordError("the record holds a value that is not finite")
    span = t[-1] - t[0] if len(t) else 0.0
    if frequency <= 0 or span * frequency < 2 or len(t) < 16 * span * frequency:
        raise RecordError("the record must span two periods with at least 16 samples each")
    centre = t - 0.5 * (t[0] + t[-1])
    angle = 2 * np.pi * frequency * t
    basis = np.column_stack([np.ones_like(t), centre / span, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, v, rcond=None)[0]
    return complex(coefficients[2], -coefficients[3])


def rejection_db(times, rail, output, frequency):
    """Rail-to-output rejection at one frequency, positive when the output is smaller."""
    rail_tone = abs(tone(times, rail, frequency))
    output_tone = abs(tone(times, output, frequency))
    if rail_tone == 0 or output_tone == 0:
        raise RecordError("the tone is absent from the record")
    return 20 * math.log10(rail_tone / output_tone)


def worst_deviation(values, mean):
    """Index and signed size of the sample farthest from mean."""
    v = np.asarray(values, dtype=float)
    if v.ndim != 1 or len(v) == 0:
        raise RecordError("no samples")
    if not (np.all(np.isfinite(v)) and math.isfinite(mean)):
        raise RecordError("a sample or the mean is not finite")
    index = int(np.argmax(np.abs(v - mean)))
    return index, float(v[index] - mean)


def error_lsb(values, mean, full_scale=1.5, bits=10):
    """Worst deviation from mean in LSB of full_scale / 2**bits."""
    _, deviation = worst_deviation(values, mean)
    return abs(deviation) / (full_scale / 2 ** bits)


def step_misfit(model_times, model_values, reference_times, reference_values, step_time, stop_time, baseline=0.5e-6):
    """Worst difference of two step responses, relative to the reference's largest excursion.

    Each response is taken from its own mean over the baseline before the
    step, and both are compared on the reference's time points.
    """
    def excursion(times, values):
        t = np.asarray(times, dtype=float)
        v = np.asarray(values, dtype=float)
        if t.shape != v.shape or len(t) < 2 or np.any(np.diff(t) <= 0):
            raise RecordError("a step record needs increasing times, one per value")
        before = (t >= step_time - baseline) & (t < step_time)
        if not np.any(before) or t[-1] < stop_time * (1 - 1e-9):
            raise RecordError("a step record must cover the baseline and the whole step")
        return t, v - np.mean(v[before])

    model_t, model_v = excursion(model_times, model_values)
    reference_t, reference_v = excursion(reference_times, reference_values)
    window = (reference_t >= step_time) & (reference_t <= stop_time)
    reference_part = reference_v[window]
    model_part = np.interp(reference_t[window], model_t, model_v)
    peak = np.max(np.abs(reference_part))
    if peak == 0:
        raise RecordError("the reference does not move")
    return float(np.max(np.abs(model_part - reference_part)) / peak)
